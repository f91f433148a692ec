* ldo_caps: the compensation array of gloam-rail (hand-written).
* Two branches, both from identical 25 um x 25 um cap_cmim units (Cf = 3 Cc holds over process):
*  Cf branch (VOUT -> CFN): Cf = 60 units, then Rzf into CFN, the source of the error amplifier's
*    output cascode M4B (Ahuja-style current-buffer Miller; Rzf sets z1 = 1/(Rzf Cf) ~ 47 kHz).
*  Cc branch (BUF -> V1): Rzc (bypassed by Cs) then Cc = 20 units straight onto V1, M6's gate.
*    Cc lands on V1 (not on CX/CFN): through the cascode the V1 node integrates the Cc current, so
*    the inner loop V1 -> VG -> BUF -> Cc -> V1 had two integrators (VG pole + V1) inside its
*    crossover; onto V1 the Cc branch is a capacitive divider against V1's ~0.25 pF, one pole only.
*    Rzc gives the light-load zero 1/(Rzc Cc) ~ 5 kHz that the outer loop needs at 0 mA with 22 uF
*    (there the loop is Cc-Miller: T ~ beta gm1 (Mp/Ms2) gm8 (Rzc + 1/sCc) / (s CL)).
*    Cs (0.12 pF) across Rzc restores the divider above 1/(2 pi Rzc Cs) ~ 0.8 MHz, so Rzc's pole with
*    V1's capacitance (and the rppd's own distributed capacitance) does not eat the inner loop's
*    phase at 0.5 to 50 mA (V1-break margin at 0.5 mA: 39 -> 77 deg in the tt runs).
* Unit: 625 um2 x 1.5 fF/um2 + 100 um x 40 aF/um = 0.94 pF. Cf 56.4 pF, Cc 18.8 pF: above the plan's
* 15 to 30 pF band (area 80 units ~ 50,000 um2); loop gain at 1 kHz, 50 mA 36 to 38 dB (>= 35 dB).
* Sizing (loop runs, 36 points): the 0 mA / 22 uF point (Cc-Miller, above) wants the zero low
* against K Rzc/(2 pi CL), i.e. K Rzc^2 Cc / CL large; it is worst at ff_hot, where the weak-
* inversion gm1 and gm8 fall as 1/T and rppd sits at its low corner. The 4.7 uF points at ss_cold
* (0 mA inner loop, 50 mA) want a small Rzc. Rzc x1.2 and Cc 14 -> 20 units buy the 22 uF point
* (ff_hot 38.5 -> 46.9 deg); ldo_buf's smaller M8 pays the ss_cold 4.7 uF points back (45.6, 54.5).
* Plates: bottom plates (MINUS) on the low-impedance side (VOUT; CXC behind Rzc), tops on CXF, V1.
.subckt ldo_caps VOUT BUF CXC CFN V1 VSS
* Cf: 60 units = 56.4 pF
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
* Rzf: 60 kohm, 1 um wide rppd (231 sq); z1 = 1/(2 pi Rzf Cf) ~ 67 kHz. Lower than the 130 kohm
* first cut: lifts the 50 mA / 4.7 uF margin (its crossover ~200 kHz) by ~15 deg.
XRZF CXF CFN VSS rppd w=1u l=230.8u b=0
* Cc: 20 units = 18.8 pF = Cf / 3, top plates on V1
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
* Cs: 9 um x 9 um cap_cmim, ~0.12 pF across Rzc (pole-zero 1/(2 pi Rzc Cs) ~ 0.8 MHz; a larger Cs
* helps the 0 mA / 4.7 uF inner loop but costs 10 to 25 deg at 50 mA / 4.7 uF, ss_cold).
XCS CXC BUF cap_cmim w=9u l=9u
* No V1 capacitor: it would lower Rzc's pole with V1 (1/(Rzc (C1 || Cc))) and cost phase.
.ends ldo_caps
