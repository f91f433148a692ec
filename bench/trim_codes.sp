* gloam-rail output at one trim code, 1 mA, vin 1.8 V
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
* supply fixed at every corner, not vdd; code 16 unless a run sets it
.param vps={1.8+0} code=16
VSUP VS 0 DC {vps}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code={code} cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 1m
.control
set num_threads=1
op
echo "vout_v = $&v(vout)"
.endc
.end
