* div_noise: ldo_div noise at fb, code 16, 10 Hz to 100 kHz
.include kit.inc
.include @ROOT@/circuit/ldo_div.sp

VIN  vin  0 {vdd}
VOUT vout 0 dc 1.2 ac 0
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 {vdd}
RT0 t0s trim0 1k
RT1 t1s trim1 1k
RT2 t2s trim2 1k
RT3 t3s trim3 1k
RT4 t4s trim4 1k
* pull-down bias, one nb unit from its own supply
VNB vnb 0 {vdd}
INB vnb nb 1u
XNBD nb nb 0 0 sg13_hv_nmos w=1u l=2u ng=1
XDIV vin 0 vout fb trim0 trim1 trim2 trim3 trim4 nb ldo_div
CFB fb 0 1p   ; ea input pair gate
ITEST 0 fb dc 0 ac 1

.control
set num_threads=1
* thevenin resistance at fb for the white-noise check
ac lin 1 1 1
let rth = real(v(fb))
echo "rth_fb_ohm = $&rth"
alter itest ac = 0
noise v(fb) vout dec 50 10 100k 1
setplot noise1
let d10 = onoise_spectrum[0]*1e9
let nlast = length(onoise_spectrum) - 1
let d100k = onoise_spectrum[nlast]*1e9
let d1k = onoise_spectrum[100]*1e9
* flicker part as the 10 Hz excess over the 10 kHz floor, extended as 1/f (bfn = 0.996)
let fl10 = onoise_spectrum[0]^2 - onoise_spectrum[150]^2
let vfl = sqrt(fl10*10*ln(1e5/10))*1e6
let fc = fl10*10/onoise_spectrum[150]^2
echo "fb_density_10hz_nv = $&d10"
echo "fb_density_1khz_nv = $&d1k"
echo "fb_density_100khz_nv = $&d100k"
echo "fb_flicker_corner_hz = $&fc"
setplot noise2
let vfb = onoise_total*1e6
* output-referred with 1/beta = 3
let vout3 = 3*onoise_total*1e6
echo "fb_noise_uvrms = $&vfb"
echo "out_noise_uvrms = $&vout3"
* white part as the 10 kHz floor over the band, to compare with 4kT rth at tt
let vwh = noise1.onoise_spectrum[150]*sqrt(1e5-10)*1e6
let d4ktr = sqrt(4*1.380649e-23*(27+273.15)*ac1.rth)*1e9
let vfl3 = 3*noise1.vfl
echo "fb_white_uvrms = $&vwh"
echo "fb_4ktr_27c_density_nv = $&d4ktr"
echo "fb_flicker_uvrms = $&noise1.vfl"
echo "out_flicker_uvrms = $&vfl3"
.endc
.end
