* gloam-rail loop stability with tian probes at fb and v1
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
VSUP VS 0 DC {vdd}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
* the core one level down, as in ldo_top, so that bench/opguess.sp names its nodes
.subckt ldo_open VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FBD FBA V1A V1D
XCORE VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FBD FBA V1A V1D ldo_core
.ends ldo_open
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN FBD FBA V1A V1D ldo_open
* break at fb, divider side fbd, amplifier side fba
VPFB FBA FBD DC 0 AC 0
IPFB 0 FBD DC 0 AC 0
* break at v1, amplifier side v1a, m6 gate side v1d
* every feedback path crosses v1, the cf/cc path too, so this break sees the whole loop
VPV1 V1D V1A DC 0 AC 0
IPV1 0 V1A DC 0 AC 0
ILOAD VOUT 0 {iload}
.control
set num_threads=1
op
echo "vout_op_v = $&v(vout)"
if abs(v(vout) - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)"
  quit 1
end
echo "v1_op_v = $&v(v1a)"
* voltage then current injection, ac1 and ac2 at fb, ac3 and ac4 at v1
alter @vpfb[acmag] = 1
ac dec 20 1 100meg
alter @vpfb[acmag] = 0
alter @ipfb[acmag] = 1
ac dec 20 1 100meg
alter @ipfb[acmag] = 0
alter @vpv1[acmag] = 1
ac dec 20 1 100meg
alter @vpv1[acmag] = 0
alter @ipv1[acmag] = 1
ac dec 20 1 100meg
wrdata loop_fb.txt ac1.v(fbd) ac1.v(fba) ac2.i(vpfb)
wrdata loop_v1.txt ac3.v(v1a) ac3.v(v1d) ac4.i(vpv1)
.endc
.end
