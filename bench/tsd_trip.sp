* gloam-rail thermal shutdown trip, temperature swept up
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
VSUP VS 0 {vdd}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
RLOAD VOUT 0 1.2k

.control
set num_threads=1
dc temp 110 190 1
let hn = v(xdut.xcore.hot)/v(vin)
meas dc tsd_trip_c when hn=0.5 rise=1
.endc
.end
