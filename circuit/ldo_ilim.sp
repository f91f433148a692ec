* ldo_ilim: output current limit, a replica of the pass device against a fixed reference
.subckt ldo_ilim VIN VSS VG VOUT IBIAS VW

* replica and its drain follower
* mc copies vout onto dr through mx, so mr keeps mp's vsd from regulation into dropout
XMR DR VG VIN VW sg13_hv_pmos w=20u l=0.5u ng=1             $ one finger of mp, ir = ip/1000
XMX GC GC VOUT VOUT sg13_hv_pmos w=1u l=2u ng=1             $ level shift below vout
XMXS GC IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1           $ one ibias finger, 0.25 uA from vout
XMC C GC DR DR sg13_hv_pmos w=200u l=1u ng=20               $ mx's density at ir = 100 uA

* current comparison
* mnr draws only what the replica gives it, so the reference costs nothing at no load
XMNR C IBIAS VSS VSS sg13_hv_nmos w=352u l=2u ng=88         $ 352 ibias fingers, iref = 88 uA
XMND C C VSS VSS sg13_hv_nmos w=2u l=1u ng=1                $ takes the excess ir - iref
XMNE P C VSS VSS sg13_hv_nmos w=4u l=1u ng=2

* excess onto vg
XMPA P P VIN VIN sg13_hv_pmos w=5u l=0.5u ng=1
XMPG VG P VIN VIN sg13_hv_pmos w=20u l=0.5u ng=4            $ 8 x the excess toward vin
.ends ldo_ilim
