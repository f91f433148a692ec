* gloam-rail reverse current: vin collapses under a charged output
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
* supply levels fixed at every corner, not vdd
.param vhi={1.8+0} cout=22u
VSUP VS 0 PWL(0 0 10u 0 110u {vhi} 2m {vhi} 2.001m 0)
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
* the macro's own vin current, positive into the pin
VMI VIN VINM 0
XDUT VINM 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
.control
set num_threads=1
tran 0.5u 2.3m 0 1u
meas tran vout_before find v(vout) at=1.99m
meas tran irev_peak min i(vmi) from=1.99m to=2.3m
let reverse_ma = -irev_peak*1e3
echo "reverse_ma = $&reverse_ma"
meas tran irev_end avg i(vmi) from=2.2m to=2.3m
let reverse_end_ma = -irev_end*1e3
echo "reverse_end_ma = $&reverse_end_ma"
meas tran vout_end find v(vout) at=2.3m
echo "vout_end_v = $&vout_end"
wrdata rev.txt i(vmi) v(vin) v(vout) v(xdut.xcore.vg) v(xdut.xcore.xrev.ga)
.endc
.end
