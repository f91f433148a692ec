* gloam-rail enable: shutdown current, enable time, pin current and en thresholds
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.param cout=22u iload=0
VSUP VS 0 PWL(0 0 10u 0 110u {vdd})
* the fixture's own en output is left open; en has its own source below
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 ENF ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
RLOAD VOUT 0 {iload > 0 ? 1.2/iload : 1e12}

* en: low through power-up, a step to 3.3 V at 1.5 ms, back to 0 at 3.3 ms, then a slow ramp to
* 1.2 V and down again for the thresholds
VENS ENS 0 PWL(0 0 1.5m 0 1.501m 3.3 3.3m 3.3 3.301m 0 3.5m 0 5.5m 1.2 7.5m 0)
REN ENS EN 1k

* 0.1 nS across each junction and 50 iterations a time point: with the defaults the enable edges
* stopped some runs on "timestep too small"
.option gmin=1e-10 itl4=50

.control
set num_threads=1
save v(vout) v(vin) v(en) v(xdut.xcore.on) i(vens) i(vsup) @c.xf.cin[i] @b.xf.bibs[i] @r.xf.rbs[i]
tran 1u 7.5m 0 2u

* vin pin current: the supply's less the fixture's input capacitor and bias source
* a 0 V ammeter in the vin lead stopped the transient at power-up, so the pin current is computed
let ivin = -i(vsup) - @c.xf.cin[i] - @b.xf.bibs[i] - @r.xf.rbs[i]
wrdata enable.txt v(vout) v(en) v(xdut.xcore.on) ivin

* shutdown current, settled at the end of power-up
let iq_avg = 0
meas tran iq_avg avg ivin from=1.3m to=1.5m
let iq_shutdown_ua = iq_avg*1e6
echo "iq_shutdown_ua = $&iq_shutdown_ua"

* enable time to within 2 % of the final value
meas tran vfinal find v(vout) at=3.25m
meas tran vpeak max v(vout) from=1.5m to=3.3m
let band_lo = 0.98*vfinal
let band_hi = 1.02*vfinal
let t_in = 0
meas tran t_in when v(vout)=$&band_lo rise=1 td=1.5m
if t_in > 1.5m
  let t_enable_ms = (t_in - 1.5m)*1e3
  if vpeak > band_hi
    let t_out = 0
    meas tran t_out when v(vout)=$&band_hi fall=1 td=1.5m
    let t_enable_ms = (t_out - 1.5m)*1e3
  end
  echo "t_enable_ms = $&t_enable_ms"
  echo "vout_enabled_v = $&vfinal"
end

* en pin current at 3.3 V
let ien_avg = 0
meas tran ien_avg avg i(vens) from=3.1m to=3.3m
let ien_ua = -ien_avg*1e6
echo "ien_ua = $&ien_ua"

* thresholds where on crosses vin/2
meas tran vin_now find v(vin) at=3.5m
let half = vin_now/2
let rise_at = 0
let fall_at = 0
meas tran rise_at find v(en) when v(xdut.xcore.on)=$&half rise=1 td=3.5m
meas tran fall_at find v(en) when v(xdut.xcore.on)=$&half fall=1 td=5.5m
if rise_at > 0
  if fall_at > 0
    let en_rise_v = rise_at
    let en_fall_v = fall_at
    let en_hyst_mv = (rise_at - fall_at)*1e3
    echo "en_rise_v = $&en_rise_v"
    echo "en_fall_v = $&en_fall_v"
    echo "en_hyst_mv = $&en_hyst_mv"
  end
end
.endc
.end
