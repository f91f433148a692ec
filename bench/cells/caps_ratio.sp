* ldo_caps: Cf/Cc at 1 kHz by ac, with the capacitance of CXC and V1 to VSS
* Cf is read through Rzf as a series RC, C = -1/(w Im(V/I)), so Rzf's corner does not enter.
* The other figures are the current into a held plate or into VSS, C = Im(I)/w.

* ports: VOUT BUF CXC CFN V1 VSS
VFA fa_vout 0 dc 0 ac 1
VFB fa_cfn 0 0
XF fa_vout 0 0 fa_cfn 0 0 ldo_caps

VCA cc_v1 0 dc 0 ac 1
VCB cc_cxc 0 0
XC 0 0 cc_cxc 0 cc_v1 0 ldo_caps

VXA px_cxc 0 dc 0 ac 1
VXB px_vss 0 0
XX 0 0 px_cxc 0 0 px_vss ldo_caps

VVA pv_v1 0 dc 0 ac 1
VVB pv_vss 0 0
XV 0 0 0 0 pv_v1 pv_vss ldo_caps

.control
set num_threads=1
ac lin 1 1k 1k
let w = 2*pi*1e3
let cf = -1/(w*imag(1/i(vfb)))
let cc = imag(i(vcb))/w
let ratio = cf/cc
let cf_pf = cf*1e12
let cc_pf = cc*1e12
let cxc_vss_ff = imag(i(vxb))/w*1e15
let v1_vss_ff = imag(i(vvb))/w*1e15
echo "cf_pf = $&cf_pf"
echo "cc_pf = $&cc_pf"
echo "ratio = $&ratio"
echo "cxc_vss_ff = $&cxc_vss_ff"
echo "v1_vss_ff = $&v1_vss_ff"
.endc
.end
