* out_clamp: v1 clamps in the time domain, vout held at 1.2 V
.include kit.inc
.include @ROOT@/circuit/ldo_pass.sp
.include @ROOT@/circuit/ldo_sense.sp
.include @ROOT@/circuit/ldo_drv.sp
.include @ROOT@/circuit/ldo_buf.sp
.option method=gear reltol=1e-4
* bias
VINB vinb 0 {vdd}
XPBD PB PB vinb vinb sg13_hv_pmos w=2u l=2u ng=1
IPB PB 0 1u
XNBD NB NB 0 0 sg13_hv_nmos w=1u l=2u ng=1
INB vinb NB 1u
VIN1 vin1 0 {vdd}
* saturated ea, +2 uA into the high clamp and -2 uA into the low clamp, 100 ns edges
* ictl is in uA, with 50 mV soft compliance at both rails as the ea output cascodes have
VCTL ictl 0 PWL(0 0 1u 0 1.1u 2 20u 2 20.1u -2 40u -2 40.1u 2 60u 2)
BEA 0 v1 I = 1e-6*v(ictl)*(v(ictl) > 0 ? 1 - exp(-(vdd - v(v1))/0.05) : 1 - exp(-v(v1)/0.05))
REA v1 vmid 100meg
VMID vmid 0 0.6
CEA v1 0 100f
XDRV vin1 0 v1 vg PB NB pd ldo_drv
XSNS vin1 vg buf ldo_sense
XPASS vin1 0 vg vout NB pd vin1 ldo_pass
XBUF vin1 0 buf cxc PB ldo_buf
VO vout 0 1.2
.control
set num_threads=1
tran 10n 60u
* settled levels and peak excursion past each, which shows ringing
meas tran v1_hi_settled find v(v1) at=19.5u
meas tran v1_hi_peak max v(v1) from=1u to=20u
meas tran v1_lo_settled find v(v1) at=39.5u
meas tran v1_lo_peak min v(v1) from=20u to=40u
meas tran v1_hi2_peak max v(v1) from=40u to=60u
meas tran v1_hi2_settled find v(v1) at=59.5u
meas tran vg_hi find v(vg) at=19.5u
meas tran vg_lo find v(vg) at=39.5u
* the low clamp's detector node starts at vss, so v1 first falls to the amplifier's floor and the
* recovery is timed to within 10 mV of the clamp level
let vlo_band = v1_lo_settled - 0.01
meas tran t_lo_in when v(v1)=vlo_band rise=1 from=20.1u
let t_lo_rec = (t_lo_in - 20.1u)*1e9
echo "clamp_lo_recovery_ns = $&t_lo_rec"
let hov = (v1_hi_peak - v1_hi_settled)*1e3
let lov = (v1_lo_settled - v1_lo_peak)*1e3
let hov2 = (v1_hi2_peak - v1_hi2_settled)*1e3
echo "clamp_hi_overshoot_mv = $&hov"
echo "clamp_lo_overshoot_mv = $&lov"
echo "clamp_hi2_overshoot_mv = $&hov2"
.endc
.end
