* gloam-rail reverse hold: vout held at 1.2 V by another supply while vin is taken slowly down
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/opguess.sp
.param cout=22u
* supply levels fixed at every corner, not vdd
VSUP VS 0 0.5
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
* the macro's own vin current, positive into the pin
VMI VIN VINM 0
XDUT VINM 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
* the other supply
VEXT VX 0 1.2
REXT VX VOUT 1

.control
set num_threads=1
save v(vin) v(vout) i(vmi) v(xdut.xcore.vg) v(xdut.xcore.vw)

* steady state at each level: 0 V continues from the 0.5 V point, as a slow ramp would; the same
* figures came from a sweep down from 1.8 V in 50 mV steps at ten times the cost
dc vsup 0.5 0 -0.5
let iout = -i(vmi)*1e6
meas dc iout_0v5 find iout at=0.5
meas dc iout_0v0 find iout at=0
meas dc vg_0v0 find v(xdut.xcore.vg) at=0
meas dc vw_0v0 find v(xdut.xcore.vw) at=0
echo "reverse_hold_0v5_ua = $&iout_0v5"
echo "reverse_hold_0v0_ua = $&iout_0v0"
let worst = iout_0v0
if iout_0v5 gt worst
  let worst = iout_0v5
end
echo "reverse_hold_ua = $&worst"
echo "reverse_hold_vg_v = $&vg_0v0"
echo "reverse_hold_vw_v = $&vw_0v0"
.endc
.end
