* ldo_ss: soft-start ramp into the amplifier's third input
.subckt ldo_ss VIN VSS IBIAS PB NB FB SS PD VG ON HOT

* ramp current from the constant bias
* twenty half fingers of the ibias diode in series carry 1/40 of a finger, and keep its threshold
XMR00 RD IBIAS RS1 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR01 RS1 IBIAS RS2 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR02 RS2 IBIAS RS3 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR03 RS3 IBIAS RS4 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR04 RS4 IBIAS RS5 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR05 RS5 IBIAS RS6 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR06 RS6 IBIAS RS7 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR07 RS7 IBIAS RS8 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR08 RS8 IBIAS RS9 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR09 RS9 IBIAS RS10 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR10 RS10 IBIAS RS11 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR11 RS11 IBIAS RS12 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR12 RS12 IBIAS RS13 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR13 RS13 IBIAS RS14 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR14 RS14 IBIAS RS15 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR15 RS15 IBIAS RS16 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR16 RS16 IBIAS RS17 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR17 RS17 IBIAS RS18 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR18 RS18 IBIAS RS19 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMR19 RS19 IBIAS VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMRP RD RD VIN VIN sg13_hv_pmos w=1u l=4u ng=2               $ 2:1 down, ~3 nA
XMRS SS RD VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1

* ramp capacitor
XCSS SS VSS cap_cmim w=64.3u l=64.3u                        $ 6.2 pF: fb 0.04 to 0.36 V in ~0.6 ms

* top of the ramp, two diodes, so ss ends well above vref whatever vin does
XMK1 SS SS SK VSS sg13_hv_nmos w=1u l=2u ng=1
XMK2 SK SK VSS VSS sg13_hv_nmos w=1u l=2u ng=1

* ramp held ~60 us after the bias starts, because the tail node's rise couples into ss through m1c
* the timer cap hangs from vin, so it starts charged at power-up and the operating point finds it
* discharged, the released state
XCDL VIN DLY cap_cmim w=26u l=26u                           $ 1 pF: 60 us at tt, 110 us at 3.3 V
* once the hold has ended, a vin step's charge on the timer drains to vss; rstb latches the timer
* low, so only power-up (cdl), hot (xmdh) or en (onb) can start a hold
* xmdk's gate follows rstb ~1 us late, so the hold still ends on the slow drain through xmd0-7 and
* the latch closes only once rstb is high
XMDK DLY DK VSS VSS sg13_hv_nmos w=1u l=2u ng=1              $ sinks ~1.7 uA for a 1.7 V step in 1 us; xmdh wins while hot
XRDK RSTB DK VSS rppd w=0.5u l=1950u b=0                     $ 1 Mohm
XCDK DK VSS cap_cmim w=26u l=26u                             $ 1 pF
* eight half fingers of the ibias diode in series, ~15 nA: pb and nb overshoot while the bias starts
XMD0 DLY IBIAS DS1 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMD1 DS1 IBIAS DS2 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMD2 DS2 IBIAS DS3 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMD3 DS3 IBIAS DS4 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMD4 DS4 IBIAS DS5 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMD5 DS5 IBIAS DS6 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMD6 DS6 IBIAS DS7 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMD7 DS7 IBIAS VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMDH DLY HOTB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1         $ held while tripped

XIHP HOTB HOT VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XIHN HOTB HOT VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* reset while the timer runs, while disabled and ~7 us after en rises
* once vin is up the bias starts within ~2 us, so an en edge needs only a short hold and the
* load does not drain the output while the ramp waits
XIOP ONB ON VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XION ONB ON OS1 VSS sg13_hv_nmos w=1u l=0.6u ng=1
XIO1 OS1 IBIAS OS2 VSS sg13_hv_nmos w=0.5u l=2u ng=1          $ two half fingers, ~60 nA
XIO2 OS2 IBIAS VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XCON ONB VSS cap_cmim w=18u l=18u                            $ 0.5 pf: onb crosses vin/2 ~7 us after en
XIRP RSTB DLY RQ VIN sg13_hv_pmos w=1u l=0.5u ng=1
XIRQ RQ ONB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XIRN RSTB DLY VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XIRM RSTB ONB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XIDP RST RSTB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XIDN RST RSTB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* pass device held off while held, since the driver starts before the amplifier
XMVG VG RSTB VIN VIN sg13_hv_pmos w=80u l=0.5u ng=8        $ beats m7b while the bias starts, when pb dips and i1 runs high

* ss follows fb while held, disabled or tripped, so a restart ramps from where vout is
XSWE SS RST FB VSS sg13_hv_nmos w=1u l=0.6u ng=1

* output pull-down held off while the ramp is low
XMHL HL PB VIN VIN sg13_hv_pmos w=0.5u l=20u ng=1           $ ~1/40 of a pb unit
XMHN HL SS VSS VSS sg13_hv_nmos w=1u l=2u ng=1              $ one diode of the top: trips well below it
XMHP PD HL VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1            $ beats the detector's few uA into pd
.ends ldo_ss
