* gloam-rail soft start: en rising after power-up, en low for 100 us, a brown-out to 1.0 V
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.param iload=0 cout=22u

* vin: 100 us ramp, then 1.0 V for 50 us at 2.6 ms with 1 us edges
VSUP VS 0 PWL(0 0 10u 0 110u {vdd} 2.6m {vdd} 2.601m 1.0 2.651m 1.0 2.652m {vdd})

* the fixture's own en output is left open
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 ENF ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
* load as a resistor drawing iload at 1.2 V
BLOAD VOUT 0 I = V(VOUT) * {iload/1.2}

* en follows vin through 1 kohm: low until 0.3 ms, and from 1.6 to 1.7 ms, with 1 us edges
VEG EG 0 PWL(0 0 0.3m 0 0.301m 1 1.6m 1 1.601m 0 1.7m 0 1.701m 1)
BENS ENS 0 V = V(VIN) * V(EG)
REN ENS EN 1k

* 1 nS across each junction: with the default 1 pS the enable edges stopped some runs on
* "timestep too small"
.option gmin=1e-9

.control
set num_threads=1
save all @c.xf.cin[i] @b.xf.bibs[i] @r.xf.rbs[i] @bload[i]
tran 0.5u 3.5m 0 2u

* vin pin current less the load's, as enable.sp takes the pin current
let ivin = -i(vsup) - @c.xf.cin[i] - @b.xf.bibs[i] - @r.xf.rbs[i]
let iover = ivin - @bload[i]
wrdata softstart.txt v(vout) iover
.endc
.end
