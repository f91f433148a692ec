* ldo_pass: pass device, bleeder and output pull-down
.subckt ldo_pass VIN VSS VG VOUT NB PD VW
XMP VOUT VG VIN VW sg13_hv_pmos w=20000u l=0.5u ng=1000    $ 1000 x ms1's finger; vsd 0.12 V at 50 mA, ss, -40 C, 1.4 V
XMBL VOUT NB VSS VSS sg13_hv_nmos w=15u l=2u ng=15          $ 15 uA: zero-load pass current for the loop, >> mp's 0.16 uA off current
XMPD VOUT PD VSS VSS sg13_hv_nmos w=3000u l=2u ng=3000      $ 3000 x mnw: drains an overshoot once v1 sits in its high clamp
.ends ldo_pass
