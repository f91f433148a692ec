* gloam-rail load step between 0.5 mA and 50 mA
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
VSUP VS 0 PWL(0 0 10u 0 110u {vdd})
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
* 1 us edges, and a second step 100 us after the release while its overshoot still decays
ILOAD VOUT 0 PWL(0 0 200u 0 300u 0.5m 2m 0.5m 2.001m 50m 3m 50m 3.001m 0.5m 3.1m 0.5m 3.101m 50m 3.6m 50m 3.601m 0.5m 4.2m 0.5m)
.control
set num_threads=1
tran 0.2u 4.2m 0 1u
wrdata loadstep.txt v(vout)
.endc
.end
