* gloam-rail quiescent current at no load
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
* ngspice's trtol of 7: from the operating point, with no enable edge, it halves the run's time
.option trtol=7
VSUP VS 0 DC {vdd}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top

* a transient from the operating point, so that a metastable state left by the solver shows as
* drift; the fixture's 1 uA bias comes from vin and is counted
.control
set num_threads=1
tran 1u 300u 0 5u
if abs(v(vout)[0] - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)[0]"
  quit 1
end
meas tran iq_avg avg i(vsup) from=200u to=300u
meas tran iq_early avg i(vsup) from=0 to=100u
let iq_ua = -iq_avg*1e6
let iq_drift_ua = (iq_early - iq_avg)*1e6
echo "iq_ua = $&iq_ua"
echo "iq_drift_ua = $&iq_drift_ua"
meas tran vout_v find v(vout) at=300u
.endc
.end
