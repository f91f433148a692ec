* div_mux: ldo_div mux resistance per level and thevenin resistance at fb
.include kit.inc
.include @ROOT@/circuit/ldo_div.sp

VIN  vin  0 {vdd}
VOUT vout 0 1.2
* trim code as a bench voltage, bits through 1 kohm
VCODE code 0 16
BT0 s0 0 V = v(vin) * (floor((v(code)+0.25)/1)  - 2*floor((v(code)+0.25)/2))
BT1 s1 0 V = v(vin) * (floor((v(code)+0.25)/2)  - 2*floor((v(code)+0.25)/4))
BT2 s2 0 V = v(vin) * (floor((v(code)+0.25)/4)  - 2*floor((v(code)+0.25)/8))
BT3 s3 0 V = v(vin) * (floor((v(code)+0.25)/8)  - 2*floor((v(code)+0.25)/16))
BT4 s4 0 V = v(vin) * (floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
RT0 s0 trim0 1k
RT1 s1 trim1 1k
RT2 s2 trim2 1k
RT3 s3 trim3 1k
RT4 s4 trim4 1k
* pull-down bias, one nb unit from its own supply
VNB vnb 0 {vdd}
INB vnb nb 1u
XNBD nb nb 0 0 sg13_hv_nmos w=1u l=2u ng=1
XDIV vin 0 vout fb trim0 trim1 trim2 trim3 trim4 nb ldo_div
* the test current is 1 A ac at 1 Hz with no dc part, because a dc current would lift the taps
* (1 uA x 73 kohm = 73 mV) and read a weaker switch. each level reads as the drop across its switch.
ITEST 0 fb dc 0 ac 1

.control
set num_threads=1
* code 16, taps at 0.4 V, path t16 a08 b04 c02 d01 fb
alter vcode dc = 16
ac lin 1 1 1
let n0 = real(v(xdiv.t16))
let n1 = real(v(xdiv.a08))
let n2 = real(v(xdiv.b04))
let n3 = real(v(xdiv.c02))
let n4 = real(v(xdiv.d01))
let n5 = real(v(fb))
let rl0 = n1 - n0
let rl1 = n2 - n1
let rl2 = n3 - n2
let rl3 = n4 - n3
let rl4 = n5 - n4
let rth = n5
echo "c16_r_lv0 = $&rl0"
echo "c16_r_lv1 = $&rl1"
echo "c16_r_lv2 = $&rl2"
echo "c16_r_lv3 = $&rl3"
echo "c16_r_lv4 = $&rl4"
echo "c16_rth_fb = $&rth"
* code 15, path t15 a07 b03 c01 d00 fb
alter vcode dc = 15
ac lin 1 1 1
let n0 = real(v(xdiv.t15))
let n1 = real(v(xdiv.a07))
let n2 = real(v(xdiv.b03))
let n3 = real(v(xdiv.c01))
let n4 = real(v(xdiv.d00))
let n5 = real(v(fb))
let rl0 = n1 - n0
let rl1 = n2 - n1
let rl2 = n3 - n2
let rl3 = n4 - n3
let rl4 = n5 - n4
let rth = n5
echo "c15_r_lv0 = $&rl0"
echo "c15_r_lv1 = $&rl1"
echo "c15_r_lv2 = $&rl2"
echo "c15_r_lv3 = $&rl3"
echo "c15_r_lv4 = $&rl4"
echo "c15_rth_fb = $&rth"
* code 0, path t00 a00 b00 c00 d00 fb
alter vcode dc = 0
ac lin 1 1 1
let n0 = real(v(xdiv.t00))
let n5 = real(v(fb))
let rmux = n5 - n0
let rth = n5
echo "c0_r_mux = $&rmux"
echo "c0_rth_fb = $&rth"
* code 31, path t31 a15 b07 c03 d01 fb
alter vcode dc = 31
ac lin 1 1 1
let n0 = real(v(xdiv.t31))
let n5 = real(v(fb))
let rmux = n5 - n0
let rth = n5
echo "c31_r_mux = $&rmux"
echo "c31_rth_fb = $&rth"
* code 16 at vin 1.4 V
alter vin dc = 1.4
alter vcode dc = 16
ac lin 1 1 1
let n0 = real(v(xdiv.t16))
let n1 = real(v(xdiv.a08))
let n2 = real(v(xdiv.b04))
let n3 = real(v(xdiv.c02))
let n4 = real(v(xdiv.d01))
let n5 = real(v(fb))
let rl0 = n1 - n0
let rl1 = n2 - n1
let rl2 = n3 - n2
let rl3 = n4 - n3
let rl4 = n5 - n4
echo "vin1p4_c16_r_lv0 = $&rl0"
echo "vin1p4_c16_r_lv1 = $&rl1"
echo "vin1p4_c16_r_lv2 = $&rl2"
echo "vin1p4_c16_r_lv3 = $&rl3"
echo "vin1p4_c16_r_lv4 = $&rl4"
.endc
.end
