* model block run: divider at code 16, ratio, resistance and noise at fb
.include @HEADER@
.include @NETLIST@
VIN vin 0 DC @VDD@ AC 0
VOUT vout 0 DC 1.2 AC 1
* trim pins through 1 kohm, code 16, following vin as the application's do
ET4 t4s 0 vin 0 1
RT4 t4s t4 1k
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
* pull-down bias, one nb unit from its own supply
VNB vnb 0 @VDD@
INB vnb nb 1u
XNBD nb nb 0 0 sg13_hv_nmos w=1u l=2u ng=1
XD vin 0 vout fb t0 t1 t2 t3 t4 nb ldo_div
IFB 0 fb DC 0
.control
set num_threads=1
op
echo "fb_v = $&v(fb)"
echo "div_current = $&i(vout)"
alter ifb dc=1u
op
echo "fb_inj_v = $&v(fb)"
alter ifb dc=0
alter @vin[acmag] = 1
alter @vout[acmag] = 0
ac dec 10 10 10meg
wrdata div_supply.txt v(fb)
alter @vin[acmag] = 0
alter @vout[acmag] = 1
noise v(fb) vout dec 10 10 100k
setplot previous
wrdata div_noise.txt onoise_spectrum
.endc
.end
