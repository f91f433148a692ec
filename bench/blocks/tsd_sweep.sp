* tsd_sweep: thermal shutdown trip and release on a temperature sweep
.include kit.inc
.include @ROOT@/circuit/ldo_ea.sp
.include @ROOT@/circuit/ldo_sense.sp
.include @ROOT@/circuit/ldo_tsd.sp

* bias from the amplifier's own cell
VIN VIN 0 {vdd}
IB VIN IBIAS 1u
VREF VREF 0 0.4
XEA VIN 0 VREF VREF V1 CFN IBIAS PB NB ldo_ea

* vg with the sense diode and the driver's worst sink
XSNS VIN VG SNS ldo_sense
VSNS SNS 0 0.6
ISINK VG 0 400u
XTSD VIN 0 PB NB VG HOT ldo_tsd

.control
set num_threads=1
dc temp 100 200 0.5
let hn = v(hot)/v(vin)
meas dc trip_c when hn=0.5 rise=1
set trip = "$&trip_c"
let vptat_up = v(vin) - v(xtsd.g)
wrdata tsd_up.txt v(hot) vptat_up v(xtsd.x) v(xtsd.sb) v(xtsd.na)
dc temp 200 100 -0.5
let hn = v(hot)/v(vin)
meas dc release_c when hn=0.5 fall=1
let vgap = v(vin) - v(vg)
meas dc vin_less_vg_200 find vgap at=200
let hyst = $trip - release_c
echo "tsd_trip_c = $trip"
echo "tsd_release_c = $&release_c"
echo "tsd_hyst_c = $&hyst"
.endc
.end
