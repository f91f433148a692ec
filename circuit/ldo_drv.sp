* ldo_drv: non-inverting load-tracking gate driver with v1 clamps
.subckt ldo_drv VIN VSS V1 VG PB NB PD

* main path
XI1 A PB VIN VIN sg13_hv_pmos w=16u l=2u ng=8               $ i1 = 8 uA; n x i1 = 208 uA for the reach
XM6 A V1 S6 VSS sg13_hv_nmos w=2u l=1u ng=4                 $ w/l 2: low gm6 and gate load on v1
XM7A A A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1              $ m7b's unit; short l: small gate load on a
XM7B VG A VSS VSS sg13_hv_nmos w=26u l=0.6u ng=26           $ n = 26: reach 1.35 x the limit at 1.4 V
XI2 VG PB VIN VIN sg13_hv_pmos w=4u l=2u ng=2               $ i2 = 2 uA: m7a ~i2/n at no load

* low clamp: holds v1 where m6l carries idl
XM6L DL V1 S6L VSS sg13_hv_nmos w=1u l=1u ng=2              $ m6/2, m6's finger
XIDL DL PB VIN VIN sg13_hv_pmos w=2u l=16u ng=1             $ ~1/8 uA
XMCL VIN DL V1 VSS sg13_hv_nmos w=10u l=1u ng=2             $ wide follower for headroom at 1.4 V

* high clamp: acts once m6 would carry 3 x i1
* m6h is a quarter of m6 on its finger, mpx:mpy = 6:1 and idy is one nb unit, so the threshold is
* a ratio of matched devices: i6 = 24 x idy = 3 x i1.
XM6H X V1 S6H VSS sg13_hv_nmos w=0.5u l=1u ng=1             $ m6/4
XMPX X X VIN VIN sg13_hv_pmos w=12u l=2u ng=6
XMPY Y X VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XIDY Y NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1               $ nb unit, 1 uA
XMNY Y Y VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMNZ V1 Y VSS VSS sg13_hv_nmos w=4u l=2u ng=4               $ 4 x the excess; l = 2 um keeps its leakage at pA

* pull-down gate: a second copy of the detector, so that mpd's large gate does not slow the clamp
XMPW PD X VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XIDW PD NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMNW PD PD VSS VSS sg13_hv_nmos w=1u l=2u ng=1              $ unit of mpd

* source degeneration of m6 and its replicas, 10 kohm units in their ratios
* gm6 x rs is only 0.74 at ss, -40 C, 3.3 V, 0.5 mA and 0.58 at ss, -40 C, 1.6 V, 50 mA, so rs takes
* about 40 % off gm6 and the v1 loop's gain still grows with n
XR6 S6 VSS VSS rppd w=0.5u l=20u b=0                        $ rs
XR6L1 S6L L1 VSS rppd w=0.5u l=20u b=0                      $ 2 rs for m6/2
XR6L2 L1 VSS VSS rppd w=0.5u l=20u b=0
XR6H1 S6H H1 VSS rppd w=0.5u l=20u b=0                      $ 4 rs for m6/4
XR6H2 H1 H2 VSS rppd w=0.5u l=20u b=0
XR6H3 H2 H3 VSS rppd w=0.5u l=20u b=0
XR6H4 H3 VSS VSS rppd w=0.5u l=20u b=0
.ends ldo_drv
