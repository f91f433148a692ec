* ldo_ea: pmos-input folded-cascode error amplifier with its bias
.subckt ldo_ea VIN VSS VREF FB V1 CFN IBIAS PB NB SS

* bias from ibias
* ma carries ibias and mb, at 8 x its density, holds n ut ln 8 across rpt, so pb and nb carry a
* current that goes as t/r: every weak-inversion gm of the loop then follows 1/r, as rzc's zero does
* the tail and both fold sinks mirror the one sink diode, so the 2 uA branch current, 5 uA less
* half of 6 uA, holds over the corners
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=4     $ ma, four nb-sized fingers
XMNP PB IBIAS SB VSS sg13_hv_nmos w=32u l=2u ng=32       $ mb, 8 x ma
XRPT SB VSS VSS rppd w=0.5u l=155u b=0                   $ 79 kohm: 1 uA at 27 C
XMPB PB PB VIN VIN sg13_hv_pmos w=2u l=2u ng=1           $ pb unit diode, 1 uA
XMPN NB PB VIN VIN sg13_hv_pmos w=2u l=2u ng=1           $ pb unit into the nb diode
XMNN NB NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1           $ nb unit diode
XMNT VTB VNS VSS VSS sg13_hv_nmos w=4.8u l=12u ng=1      $ one sink finger, 0.5 uA into the tail diode
XMPT VTB VTB VIN VIN sg13_hv_pmos w=20u l=1u ng=2        $ 1/12 of the tail, weak inversion like it
XMPS VNS PB VIN VIN sg13_hv_pmos w=1u l=2u ng=1          $ half unit, 0.5 uA into the sink diode
XMNS VNS VNS VSS VSS sg13_hv_nmos w=4.8u l=12u ng=1      $ sink diode, one finger of a fold sink
XMPC VCN PB VIN VIN sg13_hv_pmos w=1u l=2u ng=1          $ half unit, 0.5 uA for vcn
XMCN VCN VCN VSS VSS sg13_hv_nmos w=1u l=8u ng=1         $ strong inversion, vcn ~0.25 V above vgs(m4)
XMNC VCP VNS VSS VSS sg13_hv_nmos w=4.8u l=12u ng=1      $ one sink finger, 0.5 uA for vcp
XMCP VCP VCP VIN VIN sg13_hv_pmos w=1u l=4u ng=1         $ strong inversion, vsd(m5) 0.2 to 0.28 V

* input pair and tail
* fb drains to the mirror's diode side, so v1 rises with fb
XMT CS VTB VIN VIN sg13_hv_pmos w=240u l=1u ng=24        $ tail 6 uA, weak inversion, vdsat ~0.09 V
XM1A FA FB CS CS sg13_hv_pmos w=400u l=1u ng=40          $ w/l 400, 400 um2 against flicker, ic ~0.08 at ss, -40 C
XM1B CFN VREF CS CS sg13_hv_pmos w=400u l=1u ng=40       $ vref side, drains into cfn
XM1C CFN SS CS CS sg13_hv_pmos w=400u l=1u ng=40         $ soft start: the lower of vref and ss leads; m1b's size, so fb follows ss without offset

* fold sinks and cascodes
XM3A FA VNS VSS VSS sg13_hv_nmos w=48u l=12u ng=10       $ 5 uA, w/l 4 for vdsat ~0.17 V, 576 um2 against flicker
XM3B CFN VNS VSS VSS sg13_hv_nmos w=48u l=12u ng=10      $ output side
XM4A DA VCN FA VSS sg13_hv_nmos w=40u l=1u ng=4          $ 2 uA, weak inversion to fit under da at 1.4 V
XM4B V1 VCN CFN VSS sg13_hv_nmos w=40u l=1u ng=4         $ gm 45 to 63 uS takes the cf/cc current at cfn

* low-voltage cascode mirror
XM5A XA DA VIN VIN sg13_hv_pmos w=20u l=4u ng=2          $ 2 uA, moderate inversion for 1.4 V, gm well below gm1
XM5B XB DA VIN VIN sg13_hv_pmos w=20u l=4u ng=2
XM6A DA VCP XA VIN sg13_hv_pmos w=20u l=1u ng=2          $ weak inversion, vsdsat ~0.1 V
XM6B V1 VCP XB VIN sg13_hv_pmos w=20u l=1u ng=2          $ keeps 60 dB gain up to vin - 0.25 V
.ends ldo_ea
