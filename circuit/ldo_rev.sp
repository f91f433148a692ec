* ldo_rev: reverse-current comparator, lifts vg and moves the pass well once vout passes vin
.subckt ldo_rev VIN VSS VG VOUT NB VW

* vin copy, one small diode
XMA GA GA VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1
XMS GA NB VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1            $ ~0.1 uA, a tenth of an nb unit

* vout side, 800 x ma: ~0.1 uA at 0.2 V of headroom, and mA to hold vg against the driver
* and mp's gate charge as vin falls; wider leaks from vg into vout at no load and costs the loop
* its well stays on vin: on vout, vg at vin - 0.6 V would forward its drain junction
XMB VG GA VOUT VIN sg13_hv_pmos w=200u l=0.5u ng=20
XCGA VIN GA cap_cmim w=36u l=36u                            $ 2 pF, 3 x mb's gate: ga falls with a fast vin

* reverse flag, high once vout passes vin
XMC RV GA VOUT VW sg13_hv_pmos w=5u l=1u ng=1               $ 10 x ma against a 0.1 uA sink
XMRS RV NB VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1

* pass well at vin, or at vout while reversed, so mp's drain junction never forwards
XMW1 VW RV VIN VW sg13_hv_pmos w=20u l=0.5u ng=2            $ fully on while forward: vsg is vin
XMW2 VW VIN VOUT VW sg13_hv_pmos w=20u l=0.5u ng=2
XRW VW VIN VSS rppd w=0.5u l=190u b=0                      $ ~100 kohm: the well never floats while the switches hand over
.ends ldo_rev
