* gloam-rail start-up on a 100 us vin ramp
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
VSUP VS 0 PWL(0 0 10u 0 110u {vdd})
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
* load as a resistor drawing iload at 1.2 V, so the output can rise from 0
RLOAD VOUT 0 {iload > 0 ? 1.2/iload : 1e12}
.control
set num_threads=1
tran 0.5u 2.11m 0 5u
wrdata startup.txt v(vout) v(vin)
meas tran vout_final_v find v(vout) at=2.11m
.endc
.end
