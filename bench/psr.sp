* gloam-rail supply rejection at 50 mA, vin 1.8 V
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
* supply fixed at every corner, not vdd
.param vps={1.8+0}
VSUP VS 0 DC {vps} AC 1
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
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
ac dec 20 10 10meg
meas ac g1k find vdb(vout) at=1k
meas ac g100k find vdb(vout) at=100k
let psr_1k_db = -g1k
let psr_100k_db = -g100k
echo "psr_1k_db = $&psr_1k_db"
echo "psr_100k_db = $&psr_100k_db"
* the spectrum for the datasheet
wrdata psr.txt v(vout)
.endc
.end
