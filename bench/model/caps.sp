* model block run: compensation network and rzc
.include @HEADER@
.include @NETLIST@
VIN vin 0 @VDD@
XC vout buf cxc cfn v1 0 ldo_caps
VOUT vout 0 DC 1.2 AC 0
VBUF buf 0 DC 0.6 AC 0
VCXC cxc 0 DC 0.6 AC 0
VCFN cfn 0 DC 0.3 AC 0
VV1 v1 0 DC 0.6 AC 0

* rzc with the buffer's current source off
XB vin 0 bufb cxcb vin ldo_buf
VBUFB bufb 0 0.5
VCXCB cxcb 0 0.6

.control
set num_threads=1
op
echo "rzc_current = $&i(vcxcb)"
alter @vout[acmag] = 1
ac dec 20 1k 100meg
wrdata caps_vout.txt i(vout) i(vcfn)
alter @vout[acmag] = 0
alter @vv1[acmag] = 1
ac dec 20 1k 100meg
wrdata caps_v1.txt i(vv1) i(vcxc)
alter @vv1[acmag] = 0
alter @vcxc[acmag] = 1
ac dec 20 1k 100meg
wrdata caps_cxc.txt i(vcxc) i(vbuf) i(vv1)
alter @vcxc[acmag] = 0
alter @vbuf[acmag] = 1
ac dec 20 1k 100meg
wrdata caps_buf.txt i(vbuf) i(vcxc) i(vv1)
.endc
.end
