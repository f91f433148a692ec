* ss_ramp: soft-start ramp slope, top and pull-down hold, fb held at 0.1 V
.include kit.inc
.include @ROOT@/circuit/ldo_ss.sp
VIN vin 0 {vdd}
* bias as ldo_ea makes it
XMNB ib ib 0 0 sg13_hv_nmos w=4u l=2u ng=4
IB vin ib 1u
XPBD PB PB vin vin sg13_hv_pmos w=2u l=2u ng=1
IPB PB 0 1u
VFB fb 0 0.02
XNBD NB NB 0 0 sg13_hv_nmos w=1u l=2u ng=1
INB vin NB 1u
VON on 0 PWL(0 0 10u 0 10.1u {vdd})
* a 10 us thermal pulse after the ramp must start the hold again
VHOT hot 0 PWL(0 0 4.05m 0 4.051m {vdd} 4.06m {vdd} 4.061m 0)
XPDD pd pd 0 0 sg13_hv_nmos w=1u l=2u ng=1
IPD vin pd 2u
XSS vin 0 ib PB NB fb ss pd vg on hot ldo_ss
RVG vin vg 1meg
.control
set num_threads=1
tran 1u 4.4m 0 2u
meas tran t1 when v(ss)=0.15 rise=1
meas tran t2 when v(ss)=0.35 rise=1
let slope_v_per_ms = 0.2/(t2-t1)/1000
echo "ss_slope_v_per_ms = $&slope_v_per_ms"
let rise_ms = 0.32/slope_v_per_ms
echo "ss_rise_est_ms = $&rise_ms"
meas tran sstop find v(ss) at=4m
echo "ss_top_v = $&sstop"
meas tran pdlo find v(pd) at=100u
meas tran pdhi find v(pd) at=4m
echo "pd_held_v = $&pdlo"
echo "pd_free_v = $&pdhi"
meas tran tpd when v(pd)=0.3 rise=1
let sspd = 0
meas tran sspd find v(ss) at=tpd
echo "ss_at_pd_release_v = $&sspd"
meas tran iq avg i(VIN) from=3.5m to=4m
let iq_na = -iq*1e9
echo "iq_vin_na = $&iq_na"
meas tran rst_hot max v(xss.rst) from=4.05m to=4.4m
let hot_sets_hold = rst_hot gt 0.8
echo "hot_sets_hold = $&hot_sets_hold"
meas tran t_release when v(xss.rst)=0.8 fall=last
let hold_after_hot_us = (t_release - 4.06m)*1e6
echo "hold_after_hot_us = $&hold_after_hot_us"
.endc
.end
