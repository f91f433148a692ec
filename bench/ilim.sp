* gloam-rail current limit: a short and its release, then vout pulled down to 1.0 V at vdd and at 1.4 V
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
.param cout=4.7u
VSUP VS 0 PWL(0 {vdd} 1.3m {vdd} 1.35m 1.4)
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VPIN VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
VPIN VPIN VOUT 0

* load: a conductance gl to a forcing voltage vf
* from the operating point at no load
* short: 10 mohm to ground from 0.05 to 0.35 ms, faded in over 1 us in three steps
* limit: vout forced 1.2 to 1.0 V at 1 mV/us, at vdd from 1.0 ms and at 1.4 V from 1.5 ms
VGL GL 0 PWL(0 0 50u 0 50.2u 1 50.5u 10 51u 100 0.35m 100 0.351m 0
+ 0.95m 0 0.951m 100 1.25m 100 1.251m 0 1.45m 0 1.451m 100)
VVF VF 0 PWL(0 0 0.85m 0 0.9m 1.2 1.0m 1.2 1.2m 1.0 1.25m 1.2 1.5m 1.2 1.7m 1.0)
BLOAD VOUT 0 I = V(GL) * (V(VOUT) - V(VF))

.control
set num_threads=1
set numdgt=5

tran 0.5u 1.75m 0 1u
let iout = i(VPIN)
let tend = time[length(time) - 1]
if tend < 1.74e-3
  echo "ilim: the transient stopped at $&tend s"
  quit 1
end
if abs(v(vout)[0] - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)[0]"
  quit 1
end
meas tran vout_pre avg v(vout) from=0 to=50u
meas tran ishort avg iout from=0.25m to=0.35m
meas tran ishort_pp pp iout from=0.25m to=0.35m
meas tran isup avg i(VSUP) from=0.25m to=0.35m
meas tran vin_sh avg v(vin) from=0.25m to=0.35m
meas tran vout_sh avg v(vout) from=0.25m to=0.35m
meas tran vout_rel max v(vout) from=0.351m to=0.9m
meas tran ilim find iout when v(vout)=1.1 fall=1 from=1.0m to=1.2m
meas tran ilim14 find iout when v(vout)=1.1 fall=1 from=1.5m to=1.7m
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
tran 0.5u 1.75m 0 1u
let iout = i(VPIN)
let tend = time[length(time) - 1]
if tend < 1.74e-3
  echo "ilim: the transient without the limit stopped at $&tend s"
  quit 1
end
meas tran reach find iout when v(vout)=1.1 fall=1 from=1.0m to=1.2m
meas tran reach14 find iout when v(vout)=1.1 fall=1 from=1.5m to=1.7m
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
