* gloam-rail dropout at 50 mA, then the current limit at vdd, in one power-up
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
VSUP VS 0 DC 0 PWL(0 0 10u 0 110u 1.8 1.3m 1.8 1.4m 1.4 1.5m 1.4 1.55m {vdd})
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VPIN VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
VPIN VPIN VOUT 0

* 50 mA above 1.1 V, a resistor below it for the power-up
BLOAD VOUT 0 I = 50m * min(V(VOUT)/1.1, 1)
* vout held through 100 S: 1.2 to 1.0 V at 1 mV/us, then 0 V
VGL GL 0 PWL(0 0 1.6m 0 1.601m 100)
VVF VF 0 PWL(0 1.2 1.65m 1.2 1.85m 1.0 1.86m 1.0 1.87m 0)
BHOLD VOUT 0 I = V(GL) * (V(VOUT) - V(VF))

.control
set num_threads=1
tran 1u 1.95m 0 2u
let tend = time[length(time) - 1]
if tend < 1.94e-3
  echo "dropout_limit: the transient stopped at $&tend s"
  quit 1
end
meas tran v18 avg v(vout) from=1.25m to=1.3m
meas tran v14 avg v(vout) from=1.45m to=1.5m
meas tran ilim find i(VPIN) when v(vout)=1.1 fall=1 from=1.65m to=1.85m
meas tran ishort avg i(VPIN) from=1.9m to=1.95m
let drop_pct = (v18 - v14)/v18*100
let ilim_1v1_ma = ilim*1e3
let ishort_ma = ishort*1e3
echo "vout_1v8_v = $&v18"
echo "drop_pct = $&drop_pct"
echo "ilim_1v1_ma = $&ilim_1v1_ma"
echo "ishort_ma = $&ishort_ma"
.endc
.end
