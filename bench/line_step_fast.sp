* gloam-rail fast line step: 1 us edges soon after power-up and again once settled
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
* supply levels fixed at every corner, not vdd
.param vlo={1.6+0} vhi={3.3+0} cout=4.7u iload=0

* the first pair lands ~0.5 ms after vout reaches 90 % (~0.75 ms), while the soft start's timer
* and ramp are still near their thresholds; the second pair after the first has settled
VSUP VS 0 PWL(0 0 10u 0 110u {vlo} 1.25m {vlo} 1.251m {vhi} 1.45m {vhi} 1.451m {vlo}
+ 1.85m {vlo} 1.851m {vhi} 2.05m {vhi} 2.051m {vlo})
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
* load ramps in after power-up, so vout is never pulled below ground
ILOAD VOUT 0 PWL(0 0 200u 0 300u {iload})

.control
set num_threads=1
save v(vout) v(vin) v(xdut.xcore.hot) v(xdut.xcore.xss.rst)
tran 0.5u 2.25m 0 5u

* vout 90 % on power-up, and the first edge's distance from it
meas tran t90 when v(vout)=1.08 rise=1
let lead_ms = (1.25e-3 - t90)*1e3
echo "edge_after_90pct_ms = $&lead_ms"

* excursion from the value just before each edge, up to the next
let worst = 0
foreach te 1.25e-3 1.45e-3 1.85e-3 2.05e-3
  let tb = $te - 1e-6
  let tend = $te + 0.199e-3
  meas tran vb find v(vout) at=$&tb
  meas tran vhi max v(vout) from=$te to=$&tend
  meas tran vlo min v(vout) from=$te to=$&tend
  let dv = max(abs(vhi - vb), abs(vb - vlo))*1e3
  if dv > worst
    let worst = dv
  end
end
echo "line_step_fast_mv = $&worst"

* hot and the soft-start reset after the ramp, printed beside the figure
meas tran hot_peak max v(xdut.xcore.hot) from=1.0m to=2.25m
meas tran rst_peak max v(xdut.xcore.xss.rst) from=1.0m to=2.25m
let ss_reset = rst_peak gt 0.8
echo "hot_peak_v = $&hot_peak"
echo "softstart_reset = $&ss_reset"
.endc
.end
