* gloam-rail dropout at 50 mA, vin 1.8 V then 1.4 V
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
* supply levels fixed at every corner, not vdd
.param vhi={1.8+0} vlo={1.4+0}
VSUP VS 0 PWL(0 0 10u 0 110u {vhi} 1.5m {vhi} 1.6m {vlo})
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
* load ramps in before vin falls
ILOAD VOUT 0 PWL(0 0 300u 0 400u 50m)
.control
set num_threads=1
tran 0.5u 2.6m 0 2u
* vout at 1.8 V and at 1.4 V
meas tran v18 find v(vout) at=1.5m
meas tran v14 find v(vout) at=2.6m
* ground current at 50 mA and 1.8 V, the fixture's 1 uA bias included
meas tran isup18 avg i(vsup) from=1.4m to=1.5m
* no figure when vout at 1.8 V is out of regulation, since it is then no reference
let drop_pct = (v18 - v14)/v18*100
if abs(v18 - 1.2) < 0.05
  echo "drop_pct = $&drop_pct"
  let ignd_ua = (-isup18 - 0.05)*1e6
  echo "ignd_50ma_ua = $&ignd_ua"
else
  echo "dropout: vout at 1.8 V is $&v18 V, not regulated"
end
.endc
.end
