* tsd_step: the comparator's gate drive through a 1 us vin step, and g's tracking of vin
.include kit.inc
.include @ROOT@/circuit/ldo_ea.sp
.include @ROOT@/circuit/ldo_sense.sp
.include @ROOT@/circuit/ldo_tsd.sp
.option reltol=1e-4 method=gear

* bias from the amplifier's own cell
VIN VIN 0 DC 1.6 AC 1 PWL(0 1.6 50u 1.6 51u 3.3 150u 3.3 151u 1.6)
IB VIN IBIAS 1u
VREF VREF 0 0.4
XEA VIN 0 VREF VREF V1 CFN IBIAS PB NB VIN ldo_ea

* vg with the sense diode and the driver's worst sink
XSNS VIN VG SNS ldo_sense
VSNS SNS 0 0.6
ISINK VG 0 400u
XTSD VIN 0 PB NB VG HOT ldo_tsd

.control
set num_threads=1

* share of a vin swing that reaches g once rptat no longer matters
ac dec 2 1meg 1meg
let track = mag(v(xtsd.g))
echo "g_tracking_1mhz = $&track"

tran 0.2u 250u 0 1u
let vsg = v(vin) - v(xtsd.g)
meas tran vsg_rest find vsg at=49u
meas tran vsg_peak max vsg from=50u to=150u
meas tran vsg_low min vsg from=150u to=250u
let rise_mv = (vsg_peak - vsg_rest)*1e3
let fall_mv = (vsg_rest - vsg_low)*1e3
echo "vsg_rest_v = $&vsg_rest"
echo "vsg_rise_mv = $&rise_mv"
echo "vsg_fall_mv = $&fall_mv"
meas tran hot_peak max v(hot) from=50u to=250u
echo "hot_peak_v = $&hot_peak"
.endc
.end
