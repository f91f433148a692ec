* ldo_wireload: estimated wire loads between the blocks
.subckt ldo_wireload VIN VINA VINP VOUT VOUTP VG V1 FB CFN BUF CXC VSS

* power straps, ~400 um of 40 um wide top metal
RVINP VIN VINP 0.1
RVOUT VOUTP VOUT 0.1
RVINA VIN VINA 2                                            $ narrow branch to the analog blocks

* signal runs
CVG VG VSS 0.3p                                             $ gate bus across the 2 mm pass array
CV1 V1 VSS 30f                                              $ ~300 um run from the amplifier to the driver and the cc group
CFB FB VSS 30f
CCFN CFN VSS 30f
CBUF BUF VSS 30f
.ends ldo_wireload
