* gloam-rail line step between 1.6 V and 3.3 V, 10 us edges
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
* supply levels fixed at every corner, not vdd; 4.7 uF unless a row sets cout
.param vlo={1.6+0} vhi={3.3+0} cout=4.7u
* the first edge waits until 1.5 ms because at no load the start-up overshoot bleeds away with a
* time constant of about 0.2 ms, and the edge is referred to vout settled before it
VSUP VS 0 PWL(0 0 10u 0 110u {vlo} 1.5m {vlo} 1.51m {vhi} 1.8m {vhi} 1.81m {vlo})
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
* load ramps in after power-up, so vout is never pulled below ground
ILOAD VOUT 0 PWL(0 0 200u 0 300u {iload})
.control
set num_threads=1
tran 0.2u 2.1m 0 1u
wrdata linestep.txt v(vout) v(vin)
.endc
.end
