ea_start: ldo_ea start-up on a 100 us vin ramp
.include kit.inc
.include @ROOT@/circuit/ldo_ea.sp
.option method=gear reltol=1e-4

Vins vins 0 pwl(0 0 100u 'vdd')
Rvin vins vin 1
Vmeas vin vina 0
* 1 uA bias with real compliance, so it gives nothing at vin = 0 instead of forcing 1 uA
Bibias vina ibias I = 1u*max(0, 1 - exp(-(v(vina)-v(ibias))/0.04))
Vref vref 0 0.4
* soft-start input at the top of its ramp, above vref
VSSR ssr 0 1.0
Xea vina 0 vref fb v1 cfn ibias pb nb ssr ldo_ea
Cl v1 0 3p
* next-stage loads on nb and pb
Xnl nbl nb 0 0 sg13_hv_nmos w=4u l=2u ng=4
Vnl nbl 0 0.6
Xpl pbl pb vin vin sg13_hv_pmos w=8u l=2u ng=4
Vpl pbl 0 0.6
* static feedback closes a slow loop, crossing over near 0.02 x gbw, so v1 settles near 0.6 V
Bfb fb 0 V = v(vref) - 0.02*(v(v1) - 0.6)

.control
set num_threads=1
save v(v1) v(fb) v(vref) v(vin) i(vmeas) @n.xea.xmt.nsg13_hv_pmos[ids] @n.xea.xm4b.nsg13_hv_nmos[ids]
tran 0.2u 400u 0 0.5u
let it = @n.xea.xmt.nsg13_hv_pmos[ids]*1e6
let ib = @n.xea.xm4b.nsg13_hv_nmos[ids]*1e6
let iq = i(vmeas)*1e6
let vid = (v(fb)-v(vref))*1e3
* settled when the 200 us and 400 us readings agree
meas tran v1_200us_v find v(v1) at=200u
meas tran v1_400us_v find v(v1) at=400u
meas tran vid_400us_mv find vid at=400u
meas tran itail_200us_ua find it at=200u
meas tran itail_400us_ua find it at=400u
meas tran ibranch_400us_ua find ib at=400u
meas tran iq_200us_ua find iq at=200u
meas tran iq_400us_ua find iq at=400u
meas tran v1_peak_v max v(v1) from=0 to=400u
let err = abs(v(v1) - v1_400us_v)
meas tran t_v1_within_10mv_s when err=0.01 fall=last
.endc
.end
