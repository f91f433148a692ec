* ldo_sense: ms2/ms1 current ratio with ms1 at 50 uA

* sns2 held at 0.9 V
VIN vin 0 {vdd}
I1 vg 0 50u
VS2 sns2 0 0.9
XS vin vg sns2 ldo_sense

* sns2 at vg, both replicas at one vsd
IM1 mvg 0 50u
EM2 msns2 0 mvg 0 1
XM vin mvg msns2 ldo_sense

.control
set num_threads=1
op
let i2 = i(vs2)
let ratio = i2/50u
let vsg_v = v(vin) - v(vg)
let ratio_equal_vsd = i(em2)/50u
echo "ratio = $&ratio"
echo "vsg_v = $&vsg_v"
echo "ratio_equal_vsd = $&ratio_equal_vsd"
.endc
.end
