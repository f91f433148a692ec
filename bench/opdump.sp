* gloam-rail operating point at full load, written whole for bench/opguess.sp
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
VSUP VS 0 DC {vdd}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 50m
.control
set num_threads=1
op
echo "vout_op_v = $&v(vout)"
if abs(v(vout) - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)"
  quit 1
end
print all > op_nodes.txt
.endc
.end
