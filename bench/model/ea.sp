* model block run: error amplifier, transconductance, cfn, output admittance and noise
.include @HEADER@
.include @NETLIST@
VREF vref 0 0.4
VIN vin 0 DC @VDD@ AC 0
IB vin ib 1u
* soft-start input at the top of its ramp, above vref
VSSR ssr 0 1.0
XEA vin 0 vref fb v1 cfn ib pb nb ssr ldo_ea
VFB fb 0 DC 0.4 AC 0
IINJ 0 cfn DC 0 AC 0
* v1 held through rl, which is raised to 100 kohm for the noise run
RL v1 v1s 1m
VV1 v1s 0 DC @V1OP@ AC 0

.control
set num_threads=1
op
echo "iq_ea = $&i(vin)"
dc vfb 0.25 0.55 0.002
wrdata ea_dc.txt i(vv1)
dc iinj -10u 10u 0.2u
wrdata ea_inj.txt i(vv1) v(cfn)
alter @vfb[acmag] = 1
ac dec 20 1k 100meg
wrdata ea_gm.txt i(vv1) i(vfb)
alter @vfb[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 100meg
wrdata ea_cfn.txt v(cfn) i(vv1)
alter @iinj[acmag] = 0
alter @vv1[acmag] = 1
ac dec 20 1k 100meg
wrdata ea_yout.txt i(vv1)
alter @vv1[acmag] = 0
alter @vin[acmag] = 1
ac dec 20 1k 100meg
wrdata ea_supply.txt i(vv1)
alter @vin[acmag] = 0
alter rl = 100k
alter @vfb[acmag] = 1
noise v(v1) vfb dec 10 10 1meg
setplot previous
wrdata ea_noise.txt inoise_spectrum
.endc
.end
