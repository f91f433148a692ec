* gloam-rail one trim pin left open, against the same code with that pin low, no load
.include $ROOT/circuit/ldo_top.sp
.include $ROOT/circuit/wireload.sp
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/optran.sp
.include $ROOT/bench/opguess.sp
.param pin=0
VSUP VS 0 DC {vdd}

* every other pin high, so the open pin alone sets the difference
XF VS VIN 0 VOUT VREF IBIAS D0 D1 D2 D3 D4 EN ldo_fixture code={31 - 2**pin} cout=4.7u
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top

* the chosen pin's conductance follows VC, 1 S when driven and 1 pS when open; the sweep goes from
* driven to open so that the open pin starts from a solution
VC C 0 DC 1
.nodeset v(vout)=1.2
BC0 D0 T0 I = (V(D0) - V(T0)) * ({pin == 0} * V(C) + {pin == 0 ? 0 : 1})
BC1 D1 T1 I = (V(D1) - V(T1)) * ({pin == 1} * V(C) + {pin == 1 ? 0 : 1})
BC2 D2 T2 I = (V(D2) - V(T2)) * ({pin == 2} * V(C) + {pin == 2 ? 0 : 1})
BC3 D3 T3 I = (V(D3) - V(T3)) * ({pin == 3} * V(C) + {pin == 3 ? 0 : 1})
BC4 D4 T4 I = (V(D4) - V(T4)) * ({pin == 4} * V(C) + {pin == 4 ? 0 : 1})

.control
set num_threads=1
dc VC 1 1e-12 -0.999999999999
let last = length(v(vout)) - 1
let vout_low = v(vout)[0]
let vout_open_v = v(vout)[last]
let iq_low = i(vsup)[0]
let iq_open = i(vsup)[last]
let trim_open_dv_mv = abs(vout_open_v - vout_low)*1e3
let iq_open_ua = -iq_open*1e6
let iq_rise_ua = (iq_low - iq_open)*1e6
echo "vout_open_v = $&vout_open_v"
echo "trim_open_dv_mv = $&trim_open_dv_mv"
echo "iq_open_ua = $&iq_open_ua"
echo "iq_rise_ua = $&iq_rise_ua"
.endc
.end
