* ldo_en: enable pin, bias and gate shutdown, output discharge
.subckt ldo_en VIN VSS EN IBIAS PB NB VG VOUT ON OFF

* pin pull-down, 300 um of channel with its gate on vin: <= 1 uA at 3.3 V, ~0.1 uA at 1.6 V
XPD0 EN VIN PD1 VSS sg13_hv_nmos w=0.5u l=100u ng=1
XPD1 PD1 VIN PD2 VSS sg13_hv_nmos w=0.5u l=100u ng=1
XPD2 PD2 VIN VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1

* threshold: mn1 against a weak load, so en switches near vgs(mn1) and not at vin/2
XMN1 X EN VSS VSS sg13_hv_nmos w=1u l=1u ng=1              $ weak inversion at the load current
* load while enabled, ten units in series: ~0.1 uA at 1.8 V
XLA0 X VSS LA1 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA1 LA1 VSS LA2 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA2 LA2 VSS LA3 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA3 LA3 VSS LA4 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA4 LA4 VSS LA5 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA5 LA5 VSS LA6 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA6 LA6 VSS LA7 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA7 LA7 VSS LA8 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA8 LA8 VSS LA9 VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLA9 LA9 VSS VIN VIN sg13_hv_pmos w=0.5u l=10u ng=1
XLB X ON VIN VIN sg13_hv_pmos w=0.5u l=10u ng=1             $ one unit, 10 x the load while disabled: the hysteresis
XCX X VSS cap_cmim w=8u l=8u                                $ 0.1 pf: the flip takes ~0.2 us, not a step

* logic on vin
XI1P ON X VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XI1N ON X VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XCON ON VSS cap_cmim w=6u l=6u                              $ 50 ff: on turns within ~10 ns, not in one solver step
XI2P OFF ON VIN VIN sg13_hv_pmos w=1u l=4u ng=1             $ long: the discharge switch turns on softly
XI2N OFF ON VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* shutdown
XSIB IBIAS OFF VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XSNB NB OFF VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XSPB PB ON VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XSVG VG ON VIN VIN sg13_hv_pmos w=1u l=1u ng=1              $ vg to vin, mp off; small, as vg is loop load
XSDO VOUT OFF VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4        $ ~100 ohm at 0.1 V, vin 1.6 V: 22 uF to 0.1 V in < 10 ms
.ends ldo_en
