* out_drop: output stage in dropout at vin 1.4 V and 50 mA
.include kit.inc
.include @ROOT@/circuit/ldo_pass.sp
.include @ROOT@/circuit/ldo_sense.sp
.include @ROOT@/circuit/ldo_drv.sp
.include @ROOT@/circuit/ldo_buf.sp
.param vdrop=1.4
* bias
VINB vinb 0 {vdrop}
XPBD PB PB vinb vinb sg13_hv_pmos w=2u l=2u ng=1
IPB PB 0 1u
XNBD NB NB 0 0 sg13_hv_nmos w=1u l=2u ng=1
INB vinb NB 1u
VIN1 vin1 0 {vdrop}
* saturated ea sinking 2 uA, so the low clamp holds v1
IEA v1 0 2u
XDRV vin1 0 v1 vg PB NB pd ldo_drv
XSNS vin1 vg buf ldo_sense
XPASS vin1 0 vg vout NB pd vin1 ldo_pass
XBUF vin1 0 buf cxc PB ldo_buf
* the divider's 4 uA is inside the margin
ILOAD vout 0 50m
.control
set num_threads=1
op
let vsd = v(vin1) - v(vout)
let vsg = v(vin1) - v(vg)
let ims1 = @n.xsns.xms1.nsg13_hv_pmos[ids]
let i7b = @n.xdrv.xm7b.nsg13_hv_nmos[ids]
let i6 = @n.xdrv.xm6.nsg13_hv_nmos[ids]
let vdsat7b = @n.xdrv.xm7b.nsg13_hv_nmos[vdss]
let ivin = -i(VIN1)
let iq_drop = ivin - 50m
echo "drop_vsd_v = $&vsd"
echo "drop_vout_v = $&vout"
echo "drop_vsg_v = $&vsg"
echo "drop_vg_v = $&vg"
echo "drop_v1_v = $&v1"
echo "drop_ims1 = $&ims1"
echo "drop_i7b = $&i7b"
echo "drop_i6 = $&i6"
echo "drop_vds7b = $&vg"
echo "drop_vdsat7b = $&vdsat7b"
echo "drop_iq_a = $&iq_drop"
* reach margin at 60 mA
alter ILOAD dc = 60m
op
let vsd60 = v(vin1) - v(vout)
echo "drop_vsd_60ma_v = $&vsd60"
.endc
.end
