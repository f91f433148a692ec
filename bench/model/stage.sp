* model block run: driver, sense, pass device and buffer, vout held at 1.2 V
.include @HEADER@
.include @NETLIST@
VIN vin 0 DC @VDD@ AC 0
VREF vref 0 0.4

* bias from the amplifier, its output held
IB vin ib 1u
* soft-start input at the top of its ramp, above vref
VSSR ssr 0 1.0
XEA vin 0 vref vref v1e cfne ib PB NB ssr ldo_ea
VV1E v1e 0 @V1OP@

* copy a: driver with vg held, its pull-down gate on a pass device that is off
VV1A v1a 0 DC @V1OP@ AC 0
XDA vin 0 v1a vga PB NB pda ldo_drv
VVGA vga 0 DC @VGOP@ AC 0
XPA vin 0 vin voa NB pda vin ldo_pass
VOA voa 0 1.2

* copy c: pass device, sense and buffer with vg held; vprb reads the ms1 current
VVGC vgc 0 DC @VGOP@ AC 0
VPRB vgc vgs 0
XSC vin vgs bufc ldo_sense
XPC vin 0 vgc voc NB pdc vin ldo_pass
VPDC pdc 0 DC 0 AC 0
VOC voc 0 DC 1.2 AC 0
XBC vin 0 bufc cxcc PB ldo_buf
IBUF 0 bufc DC 0 AC 0

.control
set num_threads=1
dc vv1a 0 @VDD@ 0.005
wrdata stage_drv.txt i(vvga) i(vv1a) i(voa) v(pda)
dc vvgc @VGLO@ @VDD@ 0.005
wrdata stage_pass.txt i(voc) i(vprb) v(bufc)
alter vvgc dc=@VG50@
dc voc 0 @VDD@ 0.01
wrdata stage_vsd.txt i(voc)
alter voc dc=1.2
alter vvgc dc=@VDD@
dc vpdc 0 1.5 0.005
wrdata stage_pd.txt i(voc)
alter vpdc dc=0
alter vvgc dc=@VGOP@
alter @vv1a[acmag] = 1
ac dec 20 1k 1g
wrdata stage_ac_v1.txt i(vvga) i(vv1a)
alter vv1a dc=@V150@
alter vvga dc=@VG50@
ac dec 20 1k 1g
wrdata stage_ac_v1_50.txt i(vvga) i(vv1a)
alter vv1a dc=@V1OP@
alter vvga dc=@VGOP@
alter @vv1a[acmag] = 0
alter @vvga[acmag] = 1
ac dec 20 1k 1g
wrdata stage_ac_vga.txt i(vvga)
alter @vvga[acmag] = 0
alter @vin[acmag] = 1
ac dec 20 1k 1g
wrdata stage_ac_supply.txt i(vvga) i(vvgc)
alter @vin[acmag] = 0
alter @vvgc[acmag] = 1
ac dec 20 1k 1g
wrdata stage_ac_vg05.txt i(vvgc)
alter vvgc dc=@VG50@
ac dec 20 1k 1g
wrdata stage_ac_vg50.txt i(vvgc)
alter @vvgc[acmag] = 0
alter @voc[acmag] = 1
ac dec 20 1k 1g
wrdata stage_ac_cgd.txt i(vvgc)
alter @voc[acmag] = 0
alter vvgc dc=@VDD@
alter vpdc dc=0.8
alter @vpdc[acmag] = 1
ac dec 20 1k 1g
wrdata stage_ac_pd.txt i(vpdc)
alter @vpdc[acmag] = 0
alter vpdc dc=0
alter vvgc dc=@VGOP@
alter @ibuf[acmag] = 1
ac dec 20 1k 1g
wrdata stage_ac_buf.txt v(bufc)
.endc
.end
