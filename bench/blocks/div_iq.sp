* div_iq: ldo_div supply currents and a code change, vout held at 1.2 V
.include kit.inc
.include @ROOT@/circuit/ldo_div.sp
.option method=gear reltol=1e-4

VIN  vin  0 {vdd}
VOUT vout 0 1.2
* code 16, then 15 from 2 us to 12 us so that every bit toggles, 100 ns edges
VT4 t4s 0 PWL(0 {vdd} 2u {vdd} 2.1u 0 12u 0 12.1u {vdd})
VT3 t3s 0 PWL(0 0 2u 0 2.1u {vdd} 12u {vdd} 12.1u 0)
VT2 t2s 0 PWL(0 0 2u 0 2.1u {vdd} 12u {vdd} 12.1u 0)
VT1 t1s 0 PWL(0 0 2u 0 2.1u {vdd} 12u {vdd} 12.1u 0)
VT0 t0s 0 PWL(0 0 2u 0 2.1u {vdd} 12u {vdd} 12.1u 0)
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

.control
set num_threads=1
save vin#branch vout#branch fb
tran 5n 20u
let ivout = -vout#branch
let ivin = -vin#branch
* static currents at codes 15 and 16
meas tran iout15 avg ivout from=8u to=10u
meas tran iin15 avg ivin from=8u to=10u
meas tran iout16 avg ivout from=18u to=20u
meas tran iin16 avg ivin from=18u to=20u
* inverter switching charge
meas tran qin integ ivin from=1.9u to=4u
meas tran fb15 avg v(fb) from=8u to=10u
meas tran fb16 avg v(fb) from=18u to=20u
* fb settled within 0.1 mV, 1/25 of a code step
let dfb = abs(v(fb) - fb15)
meas tran tset15 when dfb=1e-4 fall=last from=2u to=10u
let iout_ua = iout16*1e6
let iin_pa = iin16*1e12
let iout15_ua = iout15*1e6
let iin15_pa = iin15*1e12
let q_pc = qin*1e12
let tset_us = (tset15 - 2u)*1e6
echo "i_vout_code16_ua = $&iout_ua"
echo "i_vin_code16_pa = $&iin_pa"
echo "i_vout_code15_ua = $&iout15_ua"
echo "i_vin_code15_pa = $&iin15_pa"
echo "q_vin_switch_pc = $&q_pc"
echo "fb_code15_v = $&fb15"
echo "fb_code16_v = $&fb16"
echo "fb_settle_us = $&tset_us"
.endc
.end
