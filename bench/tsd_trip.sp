* gloam-rail thermal shutdown trip and release, temperature swept up and down
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
.param down=1
.csparam down={down}
VSUP VS 0 {vdd}
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
RLOAD VOUT 0 1.2k

.control
set num_threads=1

* each point continues from the last, from below every release seen (106.5 C at ff with the rppd
* at wcs), so that the first point cannot land tripped
dc temp 100 185 1
let hn = v(xdut.xcore.hot)/v(vin)
meas dc tsd_trip_c when hn=0.5 rise=1
set trip = "$&tsd_trip_c"

if down > 0
  dc temp 185 90 -1
  let hn = v(xdut.xcore.hot)/v(vin)
  meas dc tsd_release_c when hn=0.5 fall=1
  let tsd_hyst_c = $trip - tsd_release_c
  echo "tsd_hyst_c = $&tsd_hyst_c"
end
.endc
.end
