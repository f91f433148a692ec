* gloam-rail output noise at 10 mA, 10 Hz to 100 kHz
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
* ac 1 only because .noise needs an ac value on its input source, it adds no noise
VSUP VS 0 DC {vdd} AC 1
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 10m
.control
set num_threads=1
op
echo "vout_op_v = $&v(vout)"
if abs(v(vout) - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)"
  quit 1
end
* klu stays off because it breaks .noise
noise v(vout) vsup dec 50 10 100k 1
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
* per-device sources for gloam.noise_share
print all > noise_contrib.txt
* the output density for the datasheet
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
