* gloam-rail output discharge after en falls, from regulation
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
.param cout=22u
VSUP VS 0 DC {vdd}
* the fixture's own en output is left open; en follows vin through 1 kohm and falls at 10 us
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 ENF ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
VEG EG 0 PWL(0 1 10u 1 11u 0)
BENS ENS 0 V = V(VIN) * V(EG)
REN ENS EN 1k

.control
set num_threads=1
save v(vout)
tran 1u 30m 0 50u
if abs(v(vout)[0] - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)[0]"
  quit 1
end

* en falling to vout below 0.1 V; no figure if it stays above within the 30 ms record
let t_low = 0
meas tran t_low when v(vout)=0.1 fall=1
if t_low > 10u
  let discharge_ms = (t_low - 10u)*1e3
  echo "discharge_ms = $&discharge_ms"
end
meas tran vout_end find v(vout) at=30m
.endc
.end
