* ldo_caps: cf/cc ratio and the cxc and v1 capacitance to vss at 1 kHz

* cf, vout driven and cfn held
VFA fa_vout 0 dc 0 ac 1
VFB fa_cfn 0 0
XF fa_vout 0 0 fa_cfn 0 0 ldo_caps

* cc, v1 driven and cxc held
VCA cc_v1 0 dc 0 ac 1
VCB cc_cxc 0 0
XC 0 0 cc_cxc 0 cc_v1 0 ldo_caps

* cxc to vss
VXA px_cxc 0 dc 0 ac 1
VXB px_vss 0 0
XX 0 0 px_cxc 0 0 px_vss ldo_caps

* v1 to vss
VVA pv_v1 0 dc 0 ac 1
VVB pv_vss 0 0
XV 0 0 0 0 pv_v1 pv_vss ldo_caps

.control
set num_threads=1
ac lin 1 1k 1k
let w = 2*pi*1e3
* cf is read through rzf as a series rc, so the corner of rzf does not enter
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
