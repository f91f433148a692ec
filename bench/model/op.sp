* model block run: the regulator's operating points at 0.5 and 50 mA
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/ldo_top.sp
.include @ROOT@/circuit/wireload.sp
.include @ROOT@/bench/fixture.sp
.include @ROOT@/bench/optran.sp
.include @ROOT@/bench/opguess.sp
VSUP VS 0 DC @VDD@
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 DC 0.5m
.control
set num_threads=1
op
echo "vout_05 = $&v(vout)"
if abs(v(vout) - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)"
  quit 1
end
echo "v1_05 = $&v(xdut.v1)"
echo "vg_05 = $&v(xdut.xcore.vg)"
echo "buf_05 = $&v(xdut.xcore.buf)"
alter iload dc=50m
op
echo "vout_50 = $&v(vout)"
if abs(v(vout) - 1.2) > 0.05
  echo "operating point off regulation: vout = $&v(vout)"
  quit 1
end
echo "v1_50 = $&v(xdut.v1)"
echo "vg_50 = $&v(xdut.xcore.vg)"
echo "buf_50 = $&v(xdut.xcore.buf)"
.endc
.end
