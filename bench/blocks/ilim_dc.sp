* ilim_dc: output stage with the limit, vout forced from 1.2 V to 0, v1 in its low clamp
.include kit.inc
.include @ROOT@/circuit/ldo_ea.sp
.include @ROOT@/circuit/ldo_drv.sp
.include @ROOT@/circuit/ldo_sense.sp
.include @ROOT@/circuit/ldo_pass.sp
.include @ROOT@/circuit/ldo_buf.sp
.include @ROOT@/circuit/ldo_ilim.sp
.option gmin=1e-15
VIN vin 0 {vdd}
IBS vin ibias 1u
VREF vref 0 0.4
VFB fb 0 0.3
VSOFT ss 0 1.3
XEA vin 0 vref fb v1 cfn ibias PB NB ss ldo_ea
XDRV vin 0 v1 vg PB NB pd ldo_drv
XSNS vin vg buf ldo_sense
XPASS vin 0 vg vout NB pd vin ldo_pass
XBUF vin 0 buf cxc PB ldo_buf
XLIM vin 0 vg vout ibias vin ldo_ilim
VO vout 0 1.2
.control
set num_threads=1
op
echo "v1_v = $&v(v1)"
dc VO 1.2 0 -0.01
let iout = i(VO)
meas dc ilim_1v1 find iout when v(vout)=1.1
meas dc ishort find iout when v(vout)=0.001
meas dc vg_1v1 find v(vg) when v(vout)=1.1
meas dc vc_1v1 find v(xlim.c) when v(vout)=1.1
meas dc vdr_1v1 find v(xlim.dr) when v(vout)=1.1
let ilim_1v1_ma = ilim_1v1*1e3
let ishort_ma = ishort*1e3
echo "ilim_1v1_ma = $&ilim_1v1_ma"
echo "ishort_ma = $&ishort_ma"
echo "vg_1v1 = $&vg_1v1"
echo "vc_1v1 = $&vc_1v1"
echo "vdr_1v1 = $&vdr_1v1"
wrdata ilim_dc.txt iout v(vg) v(xlim.dr) v(xlim.c)
* limit off
alter @n.xlim.xmpg.nsg13_hv_pmos[mult] = 1e-6
dc VO 1.2 0 -0.01
let iout = i(VO)
meas dc reach find iout when v(vout)=1.1
let reach_ma = reach*1e3
echo "reach_ma = $&reach_ma"
.endc
.end
