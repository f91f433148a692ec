* div_ratio: ldo_div ratio r(c) = fb/vout over the 32 codes, vout held at 1.2 V
.include kit.inc
.include @ROOT@/circuit/ldo_div.sp

VIN  vin  0 {vdd}
VOUT vout 0 1.2
* trim code as a swept bench voltage, bits through 1 kohm
VCODE code 0 0
BT0 s0 0 V = {vdd} * (floor((v(code)+0.25)/1)  - 2*floor((v(code)+0.25)/2))
BT1 s1 0 V = {vdd} * (floor((v(code)+0.25)/2)  - 2*floor((v(code)+0.25)/4))
BT2 s2 0 V = {vdd} * (floor((v(code)+0.25)/4)  - 2*floor((v(code)+0.25)/8))
BT3 s3 0 V = {vdd} * (floor((v(code)+0.25)/8)  - 2*floor((v(code)+0.25)/16))
BT4 s4 0 V = {vdd} * (floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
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
CFB fb 0 1p   ; ea input pair gate

.control
set num_threads=1
dc vcode 0 31 1
let r = v(fb)/v(vout)
let vo = 0.4/r
* target vout, 2.5 mV a code around 1.2 V
let vt = 1.2 + (v(code)-15.5)*2.5e-3
* tap ratios from circuit/gen_div.py at tt, 27 C
compose rh values 0.3444568 0.3437167 0.3429799 0.3422463 0.3415159 0.3407877 0.3400638 0.3393420 0.3386246 0.3379094 0.3371974 0.3364875 0.3357820 0.3350786 0.3343785 0.3336805 0.3329869 0.3322943 0.3316061 0.3309200 0.3302372 0.3295576 0.3288801 0.3282048 0.3275328 0.3268640 0.3261974 0.3255340 0.3248728 0.3242148 0.3235589 0.3229064
let i = 0
while i < 32
  let ri = r[i]
  let vi = vo[i]*1e3
  let di = (r[i]/(0.4/vt[i]) - 1)*1e6
  echo "r_$&i = $&ri"
  echo "r_err_ppm_$&i = $&di"
  echo "vout_mv_$&i = $&vi"
  let i = i + 1
end
* steps, worst error, 1/3 crossing and distance from the hand table
let st = vo[1,31] - vo[0,30]
let sterr = vecmax(abs(st - 2.5e-3))*1e3
let stmin = vecmin(st)*1e3
let stmax = vecmax(st)*1e3
let verr = vecmax(abs(vo - vt))*1e3
let cx = 15 + (r[15] - 1/3)/(r[15] - r[16])
let dev = vecmax(abs(r/rh - 1))*1e6
let r15 = r[15]
let r16 = r[16]
echo "step_min_mv = $&stmin"
echo "step_max_mv = $&stmax"
echo "step_err_mv = $&sterr"
echo "vout_err_max_mv = $&verr"
echo "third_cross_code = $&cx"
echo "dev_from_hand_ppm = $&dev"
.endc
.end
