* ldo_wireload: wire loads between the blocks, runs measured on layout/plan.py's floorplan
.subckt ldo_wireload VIN VINA VINP VOUT VOUTP VG V1 FB CFN BUF CXC VSS

* power straps, ~400 um of 40 um wide top metal
RVINP VIN VINP 0.1
RVOUT VOUTP VOUT 0.1
RVINA VIN VINA 2                                            $ narrow branch to the analog blocks

* signal runs at ~0.1 fF/um
CVG VG VSS 0.3p                                             $ gate bus across the 2 mm pass array
CV1 V1 VSS 45f                                              $ 430 um, amplifier to driver to cc group
CFB FB VSS 30f                                              $ 300 um from the divider
CCFN CFN VSS 20f                                            $ 180 um
CBUF BUF VSS 10f                                            $ 54 um and the sense run
CCXC CXC VSS 5f                                             $ 45 um
.ends ldo_wireload
