* gloam-rail dropout at 50 mA, vin 1.8 V then 1.4 V, as operating points
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
* supply levels fixed at every corner, not vdd
VSUP VS 0 DC 1.8
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 DC 50m
.control
set num_threads=1
* op1 at 1.8 V, op2 at 1.4 V
op
alter vsup dc=1.4
op
let v18 = op1.v(vout)
let v14 = op2.v(vout)
echo "vout_1v8_v = $&v18"
echo "vout_1v4_v = $&v14"
* no figure when vout at 1.8 V is out of regulation, since it is then no reference
let drop_pct = (v18 - v14)/v18*100
if abs(v18 - 1.2) < 0.05
  echo "drop_pct = $&drop_pct"
  * ground current at 50 mA and 1.8 V, the fixture's 1 uA bias included
  let ignd_ua = (-op1.i(vsup) - 0.05)*1e6
  echo "ignd_50ma_ua = $&ignd_ua"
else
  echo "dropout: vout at 1.8 V is $&v18 V, not regulated"
end
.endc
.end
