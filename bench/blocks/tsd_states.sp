* tsd_states: supply current, bias off and power-up
.include kit.inc
.include @ROOT@/circuit/ldo_ea.sp
.include @ROOT@/circuit/ldo_sense.sp
.include @ROOT@/circuit/ldo_tsd.sp

* copy 1: biased, its own supply source for the current
VIN VIN 0 {vdd}
IB VIN IBIAS 1u
VREF VREF 0 0.4
XEA VIN 0 VREF VREF V1 CFN IBIAS PB NB ldo_ea
VT VT 0 {vdd}
XSNS VIN VG SNS ldo_sense
VSNS SNS 0 0.6
ISINK VG 0 400u
XTSD VT 0 PB NB VG HOT ldo_tsd

* copy 2: bias off as the enable block leaves it
VIN2 VIN2 0 {vdd}
VS2 VS2 0 {vdd}
XSNS2 VS2 VG2 SNS2 ldo_sense
VSNS2 SNS2 0 0.6
ISINK2 VG2 0 400u
XTSD2 VIN2 0 VIN2 0 VG2 HOT2 ldo_tsd

* copy 3: power-up, vin and the bias ramp together in 100 us
VR VR 0 PWL(0 0 10u 0 110u {vdd})
RR VR VIN3 0.1
IB3 VIN3 IBIAS3 1u
VREF3 VREF3 0 0.4
XEA3 VIN3 0 VREF3 VREF3 V13 CFN3 IBIAS3 PB3 NB3 ldo_ea
XSNS3 VIN3 VG3 SNS3 ldo_sense
VSNS3 SNS3 0 0.3
ISINK3 VG3 0 400u
XTSD3 VIN3 0 PB3 NB3 VG3 HOT3 ldo_tsd

.control
set num_threads=1
op
let itsd = -i(VT)*1e6
echo "tsd_supply_ua = $&itsd"
echo "tsd_hot_v = $&v(hot)"
echo "tsd_hot_off_v = $&v(hot2)"
let ioff = -i(VIN2)*1e9
echo "tsd_supply_off_na = $&ioff"
dc temp -40 200 5
meas dc hot_off_max max v(hot2)
tran 0.2u 300u
meas tran hot_max_powerup max v(hot3)
meas tran g_end_v find v(xtsd3.g) at=300u
.endc
.end
