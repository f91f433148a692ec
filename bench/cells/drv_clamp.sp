ldo_drv: high-clamp threshold as a multiple of i1

vin vin 0 {vdd}
xpb pb pb vin vin sg13_hv_pmos w=2u l=2u ng=1
ipb pb 0 1u
xnb nb nb 0 0 sg13_hv_nmos w=1u l=2u ng=1
inb vin nb 1u

vs v1s 0 0.6
vv1 v1s v1 0
xdrv vin 0 v1 vg pb nb pd ldo_drv

* replicas read the currents that the block does not bring out
* m6's sits at m6h's drain voltage, i1's at node a
xr6 r6 v1 r6d 0 sg13_hv_nmos w=2u l=1u ng=4
xrr6 r6d 0 0 rppd w=0.5u l=20u b=0
er6 r6s 0 xdrv.x 0 1
vm6 r6s r6 0
xr1 r1 pb vin vin sg13_hv_pmos w=16u l=2u ng=8
er1 r1s 0 xdrv.a 0 1
vm1 r1 r1s 0

* v1's own load below the high clamp, on a second copy
vt v1t 0 dc 0.6 ac 1
xload vin 0 v1t vgt pb nb pdt ldo_drv

.control
set num_threads=1
dc vs 0.3 2.0 1m
meas dc v1_onset_v find v(v1) when i(vv1)=1u
meas dc i6_1u find i(vm6) when i(vv1)=1u
meas dc i6_2u find i(vm6) when i(vv1)=2u
meas dc i1_at_1u find i(vm1) when i(vv1)=1u
meas dc i6_0u1 find i(vm6) when i(vv1)=0.1u
* the clamp current grows as i6/6 past onset, so two points find the knee
let knee = 2*i6_1u - i6_2u
let ratio = knee/i1_at_1u
let ratio_0u1 = i6_0u1/i1_at_1u
let i1 = i1_at_1u*1e6
echo "i1_ua = $&i1"
echo "ratio = $&ratio"
echo "ratio_at_0u1 = $&ratio_0u1"
let v1_free = v1_onset_v - 0.25
alter vt dc = $&v1_free
ac lin 1 1e6 1e6
let v1_load_ff = -imag(i(vt))/(2*pi*1e6)*1e15
echo "v1_load_ff = $&v1_load_ff"
.endc
.end
