* gloam-rail output against input through dropout at 50 mA
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
VSUP VS 0 DC 3.3
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 50m
.control
set num_threads=1
* downwards from 3.3 V, so the sweep starts from a regulating operating point
dc vsup 3.3 1.2 -10m
wrdata vin_sweep.txt v(vout) v(vin)
meas dc vout_3v3_v find v(vout) at=3.3
meas dc vout_1v4_v find v(vout) at=1.4
.endc
.end
