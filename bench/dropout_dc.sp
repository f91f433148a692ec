* gloam-rail dropout at 50 mA from operating points, vin 1.8 V down to 1.4 V
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
VSUP VS 0 DC 1.8
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 50m
.nodeset v(vout)=1.2

.control
set num_threads=1
dc VSUP 1.8 1.4 -0.05
let last = length(v(vout)) - 1
let v18 = v(vout)[0]
let v14 = v(vout)[last]
let drop_pct = (v18 - v14)/v18*100
echo "vout_1v8_v = $&v18"
echo "drop_pct = $&drop_pct"
.endc
.end
