* gloam-rail dropout at 50 mA, then the current limit at vdd, as operating points
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
VSUP VS 0 DC 1.8
* the corner's vin, for the limit
VDDR VDDR 0 DC {vdd}
RDDR VDDR 0 1meg
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VPIN VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
VPIN VPIN VOUT 0
* 50 mA above 1.1 V, a resistor below it
BLOAD VOUT 0 I = 50m * min(V(VOUT)/1.1, 1)
* vout held through 100 S once gl is up: at 1.1 V, then at 0 V
VGL GL 0 DC 0
VVF VF 0 DC 1.2
BHOLD VOUT 0 I = V(GL) * (V(VOUT) - V(VF))
.control
set num_threads=1
* op1 at 1.8 V, op2 at 1.4 V, op3 with vout held at 1.1 V and op4 at 0 V, both at vdd
op
alter vsup dc=1.4
op
let vddv = op2.v(vddr)
alter vsup dc=$&vddv
alter vgl dc=100
alter vvf dc=1.1
op
alter vvf dc=0
op
let v18 = op1.v(vout)
let v14 = op2.v(vout)
let drop_pct = (v18 - v14)/v18*100
let ilim_1v1_ma = op3.i(vpin)*1e3
let ishort_ma = op4.i(vpin)*1e3
let vhold = op3.v(vout)
echo "vout_1v8_v = $&v18"
echo "vout_1v4_v = $&v14"
echo "vout_held_v = $&vhold"
echo "drop_pct = $&drop_pct"
echo "ilim_1v1_ma = $&ilim_1v1_ma"
echo "ishort_ma = $&ishort_ma"
.endc
.end
