* gloam-rail line step between 1.6 V and 3.3 V, 10 us edges
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
* supply levels fixed at every corner, not vdd; 4.7 uF unless a row sets cout
* ngspice's trtol of 7: from the operating point, with no enable edge, it halves the run's time
.option trtol=7
.param vlo={1.6+0} vhi={3.3+0} cout=4.7u
* from the operating point at 1.6 V, so vout has settled before the first edge
VSUP VS 0 PWL(0 {vlo} 50u {vlo} 60u {vhi} 0.35m {vhi} 0.36m {vlo})
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 {iload}
.control
set num_threads=1
tran 0.2u 0.65m 0 1u
if abs(v(vout)[0] - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)[0]"
  quit 1
end
wrdata linestep.txt v(vout) v(vin)
.endc
.end
