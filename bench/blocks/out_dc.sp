* out_dc: output stage dc and small signal, vout held at 1.2 V
.include kit.inc
.include @ROOT@/circuit/ldo_pass.sp
.include @ROOT@/circuit/ldo_sense.sp
.include @ROOT@/circuit/ldo_drv.sp
.include @ROOT@/circuit/ldo_buf.sp
.option gmin=1e-15
* bias, 1 uA in each unit diode
VINB vinb 0 {vdd}
XPBD PB PB vinb vinb sg13_hv_pmos w=2u l=2u ng=1
IPB PB 0 1u
XNBD NB NB 0 0 sg13_hv_nmos w=1u l=2u ng=1
INB vinb NB 1u
* copy 1: v1 from a source, vv1 reads the v1 pin current
VIN1 vin1 0 {vdd}
V1S v1s 0 0.6
VV1 v1s v1 0
XDRV vin1 0 v1 vg PB NB pd ldo_drv
XSNS vin1 vg buf ldo_sense
XPASS vin1 0 vg vout NB pd vin1 ldo_pass
XBUF vin1 0 buf cxc PB ldo_buf
VO vout 0 1.2
IVG 0 vg 0
* copy 2: v1 from a current, as a saturated ea drives it
VIN2 vin2 0 {vdd}
ICL 0 v1c 0
XDRV2 vin2 0 v1c vgc PB NB pdc ldo_drv
XSNS2 vin2 vgc bufc ldo_sense
XPASS2 vin2 0 vgc voutc NB pdc vin2 ldo_pass
XBUF2 vin2 0 bufc cxc2 PB ldo_buf
VOC voutc 0 1.2
* copy 3: mp held off, with the bleeder beside it
VIN3 vin3 0 {vdd}
XPASS3 vin3 0 vin3 voff NB 0 vin3 ldo_pass
VOFF voff 0 1.2
.control
set num_threads=1
set numdgt=10
* off current and bleeder
op
let ibleed = @n.xpass3.xmbl.nsg13_hv_nmos[ids]
set ibl = "$&ibleed"
let ioff = i(VOFF) + ibleed
let ioff_ua = ioff*1e6
let ibleed_ua = ibleed*1e6
echo "ibleed_ua = $&ibleed_ua"
echo "mp_off_ua = $&ioff_ua"
let ratio_bleed_off = ibleed/ioff
echo "bleed_over_off = $&ratio_bleed_off"
* clamps, ea sinking then sourcing 2 uA and 0.2 uA
alter ICL dc = -2u
op
let v1clo = v(v1c)
set v1lo = "$&v1clo"
echo "v1_clamp_lo_2u = $&v1clo"
alter ICL dc = 2u
op
let v1chi = v(v1c)
let vgchi = v(vgc)
set v1hi = "$&v1chi"
echo "v1_clamp_hi_2u = $&v1chi"
echo "vg_at_clamp_hi = $&vgchi"
alter ICL dc = -0.2u
op
let v1clo2 = v(v1c)
echo "v1_clamp_lo_0u2 = $&v1clo2"
alter ICL dc = 0.2u
op
let v1chi2 = v(v1c)
echo "v1_clamp_hi_0u2 = $&v1chi2"
* load points 0 to 50 mA plus the divider's 4 uA, v1 found by bisection
set n = 0
foreach tgt 4e-6 104e-6 504e-6 1.004e-3 10.004e-3 50.004e-3
  set lo = 0.2
  set hi = 1.3
  repeat 40
    let mid = ($lo + $hi)/2
    set smid = "$&mid"
    alter V1S dc = $smid
    op
    let il = i(VO)
    if il > $tgt
      set lo = "$smid"
    else
      set hi = "$smid"
    end
  end
  let il = i(VO)
  let v1op = v(v1)
  let ipmp = @n.xpass.xmp.nsg13_hv_pmos[ids]
  let gm6 = @n.xdrv.xm6.nsg13_hv_nmos[gm]
  let i6 = @n.xdrv.xm6.nsg13_hv_nmos[ids]
  let i7a = @n.xdrv.xm7a.nsg13_hv_nmos[ids]
  let i7b = @n.xdrv.xm7b.nsg13_hv_nmos[ids]
  let vdsat7b = @n.xdrv.xm7b.nsg13_hv_nmos[vdss]
  let gms1 = @n.xsns.xms1.nsg13_hv_pmos[gm] + @n.xsns.xms1.nsg13_hv_pmos[gds]
  let ims1 = @n.xsns.xms1.nsg13_hv_pmos[ids]
  let gmp = @n.xpass.xmp.nsg13_hv_pmos[gm]
  let gdsp = @n.xpass.xmp.nsg13_hv_pmos[gds]
  let gm8 = @n.xbuf.xm8.nsg13_hv_nmos[gm]
  let i8 = @n.xbuf.xm8.nsg13_hv_nmos[ids]
  let vbuf = v(buf)
  let gdrv = gm6*10/gms1
  let iv1 = i(VV1)
  let ivin = -i(VIN1)
  let ivin_x = ivin - ipmp
  let vgv = v(vg)
  let dlo = (v1op - $v1lo)*1e3
  let dhi = ($v1hi - v1op)*1e3
  echo "iload_pt$n = $&il"
  echo "v1_pt$n = $&v1op"
  echo "clamp_lo_below_mv_pt$n = $&dlo"
  echo "clamp_hi_above_mv_pt$n = $&dhi"
  echo "vg_pt$n = $&vgv"
  echo "ip_pt$n = $&ipmp"
  echo "i6_pt$n = $&i6"
  echo "i7a_pt$n = $&i7a"
  echo "i7b_pt$n = $&i7b"
  echo "ims1_pt$n = $&ims1"
  echo "vdsat7b_pt$n = $&vdsat7b"
  echo "gm6_pt$n = $&gm6"
  echo "gms1_pt$n = $&gms1"
  echo "gdrv_gm_pt$n = $&gdrv"
  echo "gmp_pt$n = $&gmp"
  echo "gdsp_pt$n = $&gdsp"
  echo "gm8_pt$n = $&gm8"
  echo "i8_pt$n = $&i8"
  echo "vbuf_pt$n = $&vbuf"
  echo "i_v1pin_pt$n = $&iv1"
  echo "ivin_total_pt$n = $&ivin"
  echo "ivin_less_mp_pt$n = $&ivin_x"
  * driver gain at 10 Hz and vg capacitance at 1 MHz
  alter V1S ac = 1
  alter IVG ac = 0
  ac lin 1 10 10
  let gdrv_ac = mag(v(vg))
  echo "gdrv_ac_pt$n = $&gdrv_ac"
  alter V1S ac = 0
  alter IVG ac = 1
  ac lin 1 1e6 1e6
  let cvg = imag(1/v(vg))/(2*pi*1e6)
  echo "cvg_pt$n = $&cvg"
  alter IVG ac = 0
  let nn = $n + 1
  set n = "$&nn"
end
.endc
.end
