* ldo_wireload: estimated wire loads of gloam-rail's schematic (hand-written), instantiated by
* ldo_core, never inside a leaf. A drawn block's wire loads are deleted once its layout is listed.
* Estimates: Metal1/2 signal wires at ~0.1 fF/um; the power straps as sheet resistance of stacked
* upper metals.
.subckt ldo_wireload VIN VINA VINP VOUT VOUTP VG V1 FB CFN BUF CXC VSS
* VIN pin to the pass device's source strap, ~400 um of 40 um wide TopMetal (~10 mohm/sq, 10 sq)
RVINP VIN VINP 0.1
* VIN pin to the analog blocks' supply (a narrow branch off the pin, carries < 0.3 mA)
RVINA VIN VINA 2
* pass device's drain strap to the VOUT pin, same build as the VIN strap
RVOUT VOUTP VOUT 0.1
* VG: the gate bus across the 2 mm wide pass array (~2 mm of Metal2) and its run to Ms1/Ms2
CVG VG VSS 0.3p
* V1, FB, CFN: short runs inside the amplifier/driver block, ~300 um each
CV1 V1 VSS 120f
CFB FB VSS 30f
CCFN CFN VSS 30f
* BUF: run from the buffer to the Cc units, ~300 um
CBUF BUF VSS 30f
* Cc's bottom plates: 20 units of Metal5 over substrate, ~7.8 fF each
CCXC CXC VSS 160f
.ends ldo_wireload
