* gloam-rail thermal shutdown: trip and release on a temperature sweep, then the tripped state held
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
* ngspice's trtol of 7: from the operating point, with no enable edge, it halves the run's time
.option trtol=7
.param cout=4.7u iload=1m
VSUP VS 0 {vdd}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
RLOAD VOUT 0 {iload > 0 ? 1.2/iload : 1e12}

* the transients start tripped; .ic holds the comparator's logic only for their operating point
.ic v(xdut.xcore.xtsd.x)={vdd} v(xdut.xcore.xtsd.xb)=0 v(xdut.xcore.hot)={vdd}

.control
set num_threads=1

* up then down, each point continuing from the last
dc temp 100 185 1
let hn = v(xdut.xcore.hot)/v(vin)
meas dc trip_c when hn=0.5 rise=1
set trip = "$&trip_c"
dc temp 185 90 -1
let hn = v(xdut.xcore.hot)/v(vin)
meas dc release_c when hn=0.5 fall=1
set release = "$&release_c"
let hyst = $trip - $release
echo "tsd_trip_c = $trip"
echo "tsd_release_c = $release"
echo "tsd_hyst_c = $&hyst"

* 1 ms tripped just above the release and just below the trip
let t_above = $release + 3
let t_below = $trip - 3
set t_above = "$&t_above"
set t_below = "$&t_below"
echo "tsd_temp_above_release_c = $t_above"
echo "tsd_temp_below_trip_c = $t_below"
set side = above_release
foreach tc $t_above $t_below
  option temp=$tc
  tran 1u 1m 0 5u
  let hb = v(xdut.xcore.hot)/v(vin) gt 0.5
  let n = length(hb)
  let steps = abs(hb[1,n-1] - hb[0,n-2])
  let flips = mean(steps)*(n-1)
  let hot_end = hb[n-1]
  meas tran vg_end find v(xdut.xcore.vg) at=1m
  meas tran vout_end find v(vout) at=1m
  meas tran vin_end find v(vin) at=1m
  let vg_gap = (vin_end - vg_end)*1e3
  echo "tsd_flips_$side = $&flips"
  echo "tsd_hot_end_$side = $&hot_end"
  echo "tsd_vg_end_$side = $&vg_end"
  echo "tsd_vin_less_vg_mv_$side = $&vg_gap"
  echo "tsd_vout_end_$side = $&vout_end"
  set side = below_trip
end
.endc
.end
