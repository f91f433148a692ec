* ldo_caps: compensation array, written by circuit/gen_caps.py
.subckt ldo_caps VOUT BUF CXC CFN V1 VSS

* cf: 144 units, top plates on cxf
XCF1 CXF VOUT cap_cmim w=25u l=25u
XCF2 CXF VOUT cap_cmim w=25u l=25u
XCF3 CXF VOUT cap_cmim w=25u l=25u
XCF4 CXF VOUT cap_cmim w=25u l=25u
XCF5 CXF VOUT cap_cmim w=25u l=25u
XCF6 CXF VOUT cap_cmim w=25u l=25u
XCF7 CXF VOUT cap_cmim w=25u l=25u
XCF8 CXF VOUT cap_cmim w=25u l=25u
XCF9 CXF VOUT cap_cmim w=25u l=25u
XCF10 CXF VOUT cap_cmim w=25u l=25u
XCF11 CXF VOUT cap_cmim w=25u l=25u
XCF12 CXF VOUT cap_cmim w=25u l=25u
XCF13 CXF VOUT cap_cmim w=25u l=25u
XCF14 CXF VOUT cap_cmim w=25u l=25u
XCF15 CXF VOUT cap_cmim w=25u l=25u
XCF16 CXF VOUT cap_cmim w=25u l=25u
XCF17 CXF VOUT cap_cmim w=25u l=25u
XCF18 CXF VOUT cap_cmim w=25u l=25u
XCF19 CXF VOUT cap_cmim w=25u l=25u
XCF20 CXF VOUT cap_cmim w=25u l=25u
XCF21 CXF VOUT cap_cmim w=25u l=25u
XCF22 CXF VOUT cap_cmim w=25u l=25u
XCF23 CXF VOUT cap_cmim w=25u l=25u
XCF24 CXF VOUT cap_cmim w=25u l=25u
XCF25 CXF VOUT cap_cmim w=25u l=25u
XCF26 CXF VOUT cap_cmim w=25u l=25u
XCF27 CXF VOUT cap_cmim w=25u l=25u
XCF28 CXF VOUT cap_cmim w=25u l=25u
XCF29 CXF VOUT cap_cmim w=25u l=25u
XCF30 CXF VOUT cap_cmim w=25u l=25u
XCF31 CXF VOUT cap_cmim w=25u l=25u
XCF32 CXF VOUT cap_cmim w=25u l=25u
XCF33 CXF VOUT cap_cmim w=25u l=25u
XCF34 CXF VOUT cap_cmim w=25u l=25u
XCF35 CXF VOUT cap_cmim w=25u l=25u
XCF36 CXF VOUT cap_cmim w=25u l=25u
XCF37 CXF VOUT cap_cmim w=25u l=25u
XCF38 CXF VOUT cap_cmim w=25u l=25u
XCF39 CXF VOUT cap_cmim w=25u l=25u
XCF40 CXF VOUT cap_cmim w=25u l=25u
XCF41 CXF VOUT cap_cmim w=25u l=25u
XCF42 CXF VOUT cap_cmim w=25u l=25u
XCF43 CXF VOUT cap_cmim w=25u l=25u
XCF44 CXF VOUT cap_cmim w=25u l=25u
XCF45 CXF VOUT cap_cmim w=25u l=25u
XCF46 CXF VOUT cap_cmim w=25u l=25u
XCF47 CXF VOUT cap_cmim w=25u l=25u
XCF48 CXF VOUT cap_cmim w=25u l=25u
XCF49 CXF VOUT cap_cmim w=25u l=25u
XCF50 CXF VOUT cap_cmim w=25u l=25u
XCF51 CXF VOUT cap_cmim w=25u l=25u
XCF52 CXF VOUT cap_cmim w=25u l=25u
XCF53 CXF VOUT cap_cmim w=25u l=25u
XCF54 CXF VOUT cap_cmim w=25u l=25u
XCF55 CXF VOUT cap_cmim w=25u l=25u
XCF56 CXF VOUT cap_cmim w=25u l=25u
XCF57 CXF VOUT cap_cmim w=25u l=25u
XCF58 CXF VOUT cap_cmim w=25u l=25u
XCF59 CXF VOUT cap_cmim w=25u l=25u
XCF60 CXF VOUT cap_cmim w=25u l=25u
XCF61 CXF VOUT cap_cmim w=25u l=25u
XCF62 CXF VOUT cap_cmim w=25u l=25u
XCF63 CXF VOUT cap_cmim w=25u l=25u
XCF64 CXF VOUT cap_cmim w=25u l=25u
XCF65 CXF VOUT cap_cmim w=25u l=25u
XCF66 CXF VOUT cap_cmim w=25u l=25u
XCF67 CXF VOUT cap_cmim w=25u l=25u
XCF68 CXF VOUT cap_cmim w=25u l=25u
XCF69 CXF VOUT cap_cmim w=25u l=25u
XCF70 CXF VOUT cap_cmim w=25u l=25u
XCF71 CXF VOUT cap_cmim w=25u l=25u
XCF72 CXF VOUT cap_cmim w=25u l=25u
XCF73 CXF VOUT cap_cmim w=25u l=25u
XCF74 CXF VOUT cap_cmim w=25u l=25u
XCF75 CXF VOUT cap_cmim w=25u l=25u
XCF76 CXF VOUT cap_cmim w=25u l=25u
XCF77 CXF VOUT cap_cmim w=25u l=25u
XCF78 CXF VOUT cap_cmim w=25u l=25u
XCF79 CXF VOUT cap_cmim w=25u l=25u
XCF80 CXF VOUT cap_cmim w=25u l=25u
XCF81 CXF VOUT cap_cmim w=25u l=25u
XCF82 CXF VOUT cap_cmim w=25u l=25u
XCF83 CXF VOUT cap_cmim w=25u l=25u
XCF84 CXF VOUT cap_cmim w=25u l=25u
XCF85 CXF VOUT cap_cmim w=25u l=25u
XCF86 CXF VOUT cap_cmim w=25u l=25u
XCF87 CXF VOUT cap_cmim w=25u l=25u
XCF88 CXF VOUT cap_cmim w=25u l=25u
XCF89 CXF VOUT cap_cmim w=25u l=25u
XCF90 CXF VOUT cap_cmim w=25u l=25u
XCF91 CXF VOUT cap_cmim w=25u l=25u
XCF92 CXF VOUT cap_cmim w=25u l=25u
XCF93 CXF VOUT cap_cmim w=25u l=25u
XCF94 CXF VOUT cap_cmim w=25u l=25u
XCF95 CXF VOUT cap_cmim w=25u l=25u
XCF96 CXF VOUT cap_cmim w=25u l=25u
XCF97 CXF VOUT cap_cmim w=25u l=25u
XCF98 CXF VOUT cap_cmim w=25u l=25u
XCF99 CXF VOUT cap_cmim w=25u l=25u
XCF100 CXF VOUT cap_cmim w=25u l=25u
XCF101 CXF VOUT cap_cmim w=25u l=25u
XCF102 CXF VOUT cap_cmim w=25u l=25u
XCF103 CXF VOUT cap_cmim w=25u l=25u
XCF104 CXF VOUT cap_cmim w=25u l=25u
XCF105 CXF VOUT cap_cmim w=25u l=25u
XCF106 CXF VOUT cap_cmim w=25u l=25u
XCF107 CXF VOUT cap_cmim w=25u l=25u
XCF108 CXF VOUT cap_cmim w=25u l=25u
XCF109 CXF VOUT cap_cmim w=25u l=25u
XCF110 CXF VOUT cap_cmim w=25u l=25u
XCF111 CXF VOUT cap_cmim w=25u l=25u
XCF112 CXF VOUT cap_cmim w=25u l=25u
XCF113 CXF VOUT cap_cmim w=25u l=25u
XCF114 CXF VOUT cap_cmim w=25u l=25u
XCF115 CXF VOUT cap_cmim w=25u l=25u
XCF116 CXF VOUT cap_cmim w=25u l=25u
XCF117 CXF VOUT cap_cmim w=25u l=25u
XCF118 CXF VOUT cap_cmim w=25u l=25u
XCF119 CXF VOUT cap_cmim w=25u l=25u
XCF120 CXF VOUT cap_cmim w=25u l=25u
XCF121 CXF VOUT cap_cmim w=25u l=25u
XCF122 CXF VOUT cap_cmim w=25u l=25u
XCF123 CXF VOUT cap_cmim w=25u l=25u
XCF124 CXF VOUT cap_cmim w=25u l=25u
XCF125 CXF VOUT cap_cmim w=25u l=25u
XCF126 CXF VOUT cap_cmim w=25u l=25u
XCF127 CXF VOUT cap_cmim w=25u l=25u
XCF128 CXF VOUT cap_cmim w=25u l=25u
XCF129 CXF VOUT cap_cmim w=25u l=25u
XCF130 CXF VOUT cap_cmim w=25u l=25u
XCF131 CXF VOUT cap_cmim w=25u l=25u
XCF132 CXF VOUT cap_cmim w=25u l=25u
XCF133 CXF VOUT cap_cmim w=25u l=25u
XCF134 CXF VOUT cap_cmim w=25u l=25u
XCF135 CXF VOUT cap_cmim w=25u l=25u
XCF136 CXF VOUT cap_cmim w=25u l=25u
XCF137 CXF VOUT cap_cmim w=25u l=25u
XCF138 CXF VOUT cap_cmim w=25u l=25u
XCF139 CXF VOUT cap_cmim w=25u l=25u
XCF140 CXF VOUT cap_cmim w=25u l=25u
XCF141 CXF VOUT cap_cmim w=25u l=25u
XCF142 CXF VOUT cap_cmim w=25u l=25u
XCF143 CXF VOUT cap_cmim w=25u l=25u
XCF144 CXF VOUT cap_cmim w=25u l=25u
XRZF CXF CFN VSS rppd w=1u l=173u b=0                       $ rzf 45 kohm

* cc: 48 units, top plates on v1
XCC1 V1 CXC cap_cmim w=25u l=25u
XCC2 V1 CXC cap_cmim w=25u l=25u
XCC3 V1 CXC cap_cmim w=25u l=25u
XCC4 V1 CXC cap_cmim w=25u l=25u
XCC5 V1 CXC cap_cmim w=25u l=25u
XCC6 V1 CXC cap_cmim w=25u l=25u
XCC7 V1 CXC cap_cmim w=25u l=25u
XCC8 V1 CXC cap_cmim w=25u l=25u
XCC9 V1 CXC cap_cmim w=25u l=25u
XCC10 V1 CXC cap_cmim w=25u l=25u
XCC11 V1 CXC cap_cmim w=25u l=25u
XCC12 V1 CXC cap_cmim w=25u l=25u
XCC13 V1 CXC cap_cmim w=25u l=25u
XCC14 V1 CXC cap_cmim w=25u l=25u
XCC15 V1 CXC cap_cmim w=25u l=25u
XCC16 V1 CXC cap_cmim w=25u l=25u
XCC17 V1 CXC cap_cmim w=25u l=25u
XCC18 V1 CXC cap_cmim w=25u l=25u
XCC19 V1 CXC cap_cmim w=25u l=25u
XCC20 V1 CXC cap_cmim w=25u l=25u
XCC21 V1 CXC cap_cmim w=25u l=25u
XCC22 V1 CXC cap_cmim w=25u l=25u
XCC23 V1 CXC cap_cmim w=25u l=25u
XCC24 V1 CXC cap_cmim w=25u l=25u
XCC25 V1 CXC cap_cmim w=25u l=25u
XCC26 V1 CXC cap_cmim w=25u l=25u
XCC27 V1 CXC cap_cmim w=25u l=25u
XCC28 V1 CXC cap_cmim w=25u l=25u
XCC29 V1 CXC cap_cmim w=25u l=25u
XCC30 V1 CXC cap_cmim w=25u l=25u
XCC31 V1 CXC cap_cmim w=25u l=25u
XCC32 V1 CXC cap_cmim w=25u l=25u
XCC33 V1 CXC cap_cmim w=25u l=25u
XCC34 V1 CXC cap_cmim w=25u l=25u
XCC35 V1 CXC cap_cmim w=25u l=25u
XCC36 V1 CXC cap_cmim w=25u l=25u
XCC37 V1 CXC cap_cmim w=25u l=25u
XCC38 V1 CXC cap_cmim w=25u l=25u
XCC39 V1 CXC cap_cmim w=25u l=25u
XCC40 V1 CXC cap_cmim w=25u l=25u
XCC41 V1 CXC cap_cmim w=25u l=25u
XCC42 V1 CXC cap_cmim w=25u l=25u
XCC43 V1 CXC cap_cmim w=25u l=25u
XCC44 V1 CXC cap_cmim w=25u l=25u
XCC45 V1 CXC cap_cmim w=25u l=25u
XCC46 V1 CXC cap_cmim w=25u l=25u
XCC47 V1 CXC cap_cmim w=25u l=25u
XCC48 V1 CXC cap_cmim w=25u l=25u
XCS CXC BUF cap_cmim w=13u l=13u                            $ cs bypasses rzc above ~0.5 MHz
.ends ldo_caps
