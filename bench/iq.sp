* gloam-rail quiescent current at no load
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
VSUP VS 0 PWL(0 0 10u 0 110u {vdd})
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
.control
set num_threads=1
tran 0.5u 8m 0 5u
* averaged over the last 200 us because the pass device stays off, and the current reads low,
* until the start-up overshoot has bled away. the fixture's 1 uA bias comes from vin and is counted.
meas tran iq_avg avg i(vsup) from=7.8m to=8m
let iq_ua = -iq_avg*1e6
echo "iq_ua = $&iq_ua"
meas tran vout_v find v(vout) at=8m
.endc
.end
