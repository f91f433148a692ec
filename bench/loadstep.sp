* gloam-rail load step between 0.5 mA and 50 mA
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
* ngspice's trtol of 7: from the operating point, with no enable edge, it halves the run's time
.option trtol=7
VSUP VS 0 DC {vdd}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top

* from the operating point at 0.5 mA; 1 us edges, and a second step 100 us after the release
* while its overshoot still decays
ILOAD VOUT 0 PWL(0 0.5m 50u 0.5m 51u 50m 1.05m 50m 1.051m 0.5m 1.15m 0.5m 1.151m 50m 1.65m 50m
+ 1.651m 0.5m 2.25m 0.5m)

.control
set num_threads=1
tran 0.2u 2.25m 0 1u
if abs(v(vout)[0] - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)[0]"
  quit 1
end
wrdata loadstep.txt v(vout)
.endc
.end
