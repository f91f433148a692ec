* ldo_sense: load-current replicas of the pass device
.subckt ldo_sense VIN VG SNS2
* ms1, one finger of mp (k1 = 1000), diode on vg so vg tracks vin
XMS1 VG VG VIN VIN sg13_hv_pmos w=20u l=0.5u ng=1
* ms2, two fingers into m8, twice the ms1 current lifts gm8 and p2
XMS2 SNS2 VG VIN VIN sg13_hv_pmos w=40u l=0.5u ng=2
* dummies at both ends of the ms1/ms2 row, held off
XMD1 VIN VIN VIN VIN sg13_hv_pmos w=20u l=0.5u ng=1
XMD2 VIN VIN VIN VIN sg13_hv_pmos w=20u l=0.5u ng=1
.ends ldo_sense
