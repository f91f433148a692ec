* gloam-rail current limit: a short and its release, then vout pulled down to 1.0 V at vdd and at 1.4 V
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.param cout=4.7u
VSUP VS 0 DC 0 PWL(0 0 10u 0 110u {vdd} 2.85m {vdd} 2.9m 1.4)
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VPIN VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
VPIN VPIN VOUT 0

* load: a conductance gl to a forcing voltage vf
* short: 10 mohm to ground from 1.6 to 1.9 ms, faded in over 1 us in three steps
* limit: vout forced 1.2 to 1.0 V at 1 mV/us, at vdd from 2.55 ms and at 1.4 V from 3.05 ms
VGL GL 0 PWL(0 0 1.6m 0 1.6002m 1 1.6005m 10 1.601m 100 1.9m 100 1.901m 0
+ 2.5m 0 2.501m 100 2.8m 100 2.801m 0 3.0m 0 3.001m 100)
VVF VF 0 PWL(0 0 2.4m 0 2.45m 1.2 2.55m 1.2 2.75m 1.0 2.8m 1.2 3.05m 1.2 3.25m 1.0)
BLOAD VOUT 0 I = V(GL) * (V(VOUT) - V(VF))

.control
set num_threads=1
set numdgt=5

tran 0.5u 3.3m 0 1u
let iout = i(VPIN)
let tend = time[length(time) - 1]
if tend < 3.29e-3
  echo "ilim: the transient stopped at $&tend s"
  quit 1
end
meas tran vout_pre avg v(vout) from=1.5m to=1.6m
meas tran ishort avg iout from=1.8m to=1.9m
meas tran ishort_pp pp iout from=1.8m to=1.9m
meas tran isup avg i(VSUP) from=1.8m to=1.9m
meas tran vin_sh avg v(vin) from=1.8m to=1.9m
meas tran vout_sh avg v(vout) from=1.8m to=1.9m
meas tran vout_rel max v(vout) from=1.901m to=2.45m
meas tran ilim find iout when v(vout)=1.1 fall=1 from=2.55m to=2.75m
meas tran ilim14 find iout when v(vout)=1.1 fall=1 from=3.05m to=3.25m
let ishort_ma = ishort*1e3
let ishort_ripple_ma = ishort_pp*1e3
let pshort_mw = (-isup*vin_sh - ishort*vout_sh)*1e3
let limit_release_mv = (vout_rel - vout_pre)*1e3
let ilim_1v1_ma = ilim*1e3
let ilim_1v4_ma = ilim14*1e3
echo "vout_pre_v = $&vout_pre"
echo "ishort_ma = $&ishort_ma"
echo "ishort_ripple_ma = $&ishort_ripple_ma"
echo "pshort_mw = $&pshort_mw"
echo "limit_release_mv = $&limit_release_mv"
echo "ilim_1v1_ma = $&ilim_1v1_ma"
echo "ilim_1v4_ma = $&ilim_1v4_ma"
set lim = "$&ilim"
set lim14 = "$&ilim14"
wrdata ilim.txt v(vout) iout v(vin)

* the driver alone: the limit's output mirror cut to a millionth
alter @n.xdut.xcore.xlim.xmpg.nsg13_hv_pmos[mult] = 1e-6
tran 0.5u 3.3m 0 1u
let iout = i(VPIN)
let tend = time[length(time) - 1]
if tend < 3.29e-3
  echo "ilim: the transient without the limit stopped at $&tend s"
  quit 1
end
meas tran reach find iout when v(vout)=1.1 fall=1 from=2.55m to=2.75m
meas tran reach14 find iout when v(vout)=1.1 fall=1 from=3.05m to=3.25m
let reach_ma = reach*1e3
let reach_1v4_ma = reach14*1e3
let reach_over_limit = reach/$lim
let reach_over_limit_1v4 = reach14/$lim14
echo "reach_ma = $&reach_ma"
echo "reach_1v4_ma = $&reach_1v4_ma"
echo "reach_over_limit = $&reach_over_limit"
echo "reach_over_limit_1v4 = $&reach_over_limit_1v4"
.endc
.end
