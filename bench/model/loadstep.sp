* gloam-rail load step for the model bench, from the 0.5 mA operating point
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
VSUP VS 0 DC {vdd}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top

* trtol back to ngspice's 7: the project's trtol=1 is for power-ups, and from the operating
* point it halves the run's time while the steps move by 0.6 % at most (4.7 uF, every corner)
.option trtol=7

* bench/loadstep.sp's four steps 1.9 ms earlier, ending 100 us after the last release
* the bench adds the 1.9 ms back to the record's time so that both read alike
ILOAD VOUT 0 PWL(0 0.5m 100u 0.5m 101u 50m 1.1m 50m 1.101m 0.5m 1.2m 0.5m 1.201m 50m 1.7m 50m 1.701m 0.5m 1.8m 0.5m)
.control
set num_threads=1
tran 0.2u 1.8m 0 1u
wrdata loadstep.txt v(vout)
.endc
.end
