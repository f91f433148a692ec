* ldo_tsd: thermal shutdown
.subckt ldo_tsd VIN VSS PB NB VG HOT

* local ptat drop: mb runs at 1/13 of ma's current density, so rs holds ~n ut ln 13 and the drop
* across rptat is that times rptat/rs; an error in the pb current reaches it divided by ~3.5, where
* a pb current straight into rptat would carry the bias cell's 3 % mismatch whole
XMPA NA PB VIN VIN sg13_hv_pmos w=2u l=8u ng=1              $ 0.23 uA into ma at 27 C
XMA NA NA VSS VSS sg13_hv_nmos w=20u l=5u ng=2              $ 100 um2 against offset
XMB G NA SB VSS sg13_hv_nmos w=160u l=5u ng=16              $ 8 x ma, 0.14 uA at 27 C
XRS SB VSS VSS rppd w=0.5u l=1000u b=0                      $ rs, 0.51 Mohm
XRPT VIN G VSS rppd w=0.5u l=3990u b=0                      $ rptat, sets the trip; 0.29 V below vin at 27 C
* g follows a fast vin edge: through rptat alone it lags, and mcp trips on a 1 us step
XCG G VIN cap_cmim w=52u l=52u                              $ 4 pF against g's ~0.3 pF to vss: mcp sees ~5 % of a step

* comparator: mcp turns on once the ptat drop exceeds its vsg
XMCP X G VIN VIN sg13_hv_pmos w=80u l=10u ng=8              $ weak inversion, 800 um2 against offset
XMCL X NB VSS VSS sg13_hv_nmos w=1u l=16u ng=1              $ ~1/8 uA threshold current

* hysteresis: a share of the ma current added to rptat while tripped
XMH XH NA VSS VSS sg13_hv_nmos w=2.5u l=5u ng=1             $ ma/8, same length
XMHS G HOT XH VSS sg13_hv_nmos w=1u l=1u ng=1

* bias-off detector: d is high while nb sits at vss, so x is held low
XMDP D NB VIN VIN sg13_hv_pmos w=0.5u l=200u ng=1           $ weak: 5 nA at 1.8 V, 0.12 uA at 3.3 V
XMDN D NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1               $ nb unit
XMXD X D VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* logic
XI1P XB X VIN VIN sg13_hv_pmos w=2u l=2u ng=1               $ long to limit crossbar current near the trip
XI1N XB X VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XI2P HOT XB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XI2N HOT XB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* gate pull-up: beats the driver's 400 uA sink with vsd well under mp's threshold
XMPG VG XB VIN VIN sg13_hv_pmos w=100u l=0.5u ng=10
.ends ldo_tsd
