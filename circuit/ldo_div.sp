* ldo_div: trim divider, written by circuit/gen_div.py

* tap ratios fb/vout at tt, 27 C
*  c00 0.3444568  c01 0.3437167  c02 0.3429799  c03 0.3422463
*  c04 0.3415159  c05 0.3407877  c06 0.3400638  c07 0.3393420
*  c08 0.3386246  c09 0.3379094  c10 0.3371974  c11 0.3364875
*  c12 0.3357820  c13 0.3350786  c14 0.3343785  c15 0.3336805
*  c16 0.3329869  c17 0.3322943  c18 0.3316061  c19 0.3309200
*  c20 0.3302372  c21 0.3295576  c22 0.3288801  c23 0.3282048
*  c24 0.3275328  c25 0.3268640  c26 0.3261974  c27 0.3255340
*  c28 0.3248728  c29 0.3242148  c30 0.3235589  c31 0.3229064

.subckt ldo_div VIN VSS VOUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NB

* string from vss upward
* 1/3 of the head resistance lies below the mid tap, so the ratios hold over corners
XRB0 nb1 VSS VSS rppd w=2u l=93.405u b=0   ; r(31) rtot / 8, 12105.2 ohm
XRB1 nb2 nb1 VSS rppd w=2u l=93.405u b=0   ; r(31) rtot / 8, 12105.2 ohm
XRB2 nb3 nb2 VSS rppd w=2u l=93.405u b=0   ; r(31) rtot / 8, 12105.2 ohm
XRB3 nb4 nb3 VSS rppd w=2u l=93.405u b=0   ; r(31) rtot / 8, 12105.2 ohm
XRB4 nb5 nb4 VSS rppd w=2u l=93.405u b=0   ; r(31) rtot / 8, 12105.2 ohm
XRB5 nb6 nb5 VSS rppd w=2u l=93.405u b=0   ; r(31) rtot / 8, 12105.2 ohm
XRB6 nb7 nb6 VSS rppd w=2u l=93.405u b=0   ; r(31) rtot / 8, 12105.2 ohm
XRB7 t31 nb7 VSS rppd w=2u l=93.405u b=0   ; r(31) rtot / 8, 12105.2 ohm
XRS30 t30 t31 VSS rppd w=4u l=2.750u b=0   ; (r(30) - r(31)) rtot, 195.7 ohm
XRS29 t29 t30 VSS rppd w=4u l=2.765u b=0   ; (r(29) - r(30)) rtot, 196.7 ohm
XRS28 t28 t29 VSS rppd w=4u l=2.775u b=0   ; (r(28) - r(29)) rtot, 197.3 ohm
XRS27 t27 t28 VSS rppd w=4u l=2.790u b=0   ; (r(27) - r(28)) rtot, 198.3 ohm
XRS26 t26 t27 VSS rppd w=4u l=2.800u b=0   ; (r(26) - r(27)) rtot, 199.0 ohm
XRS25 t25 t26 VSS rppd w=4u l=2.815u b=0   ; (r(25) - r(26)) rtot, 199.9 ohm
XRS24 t24 t25 VSS rppd w=4u l=2.825u b=0   ; (r(24) - r(25)) rtot, 200.6 ohm
XRS23 t23 t24 VSS rppd w=4u l=2.840u b=0   ; (r(23) - r(24)) rtot, 201.5 ohm
XRS22 t22 t23 VSS rppd w=4u l=2.855u b=0   ; (r(22) - r(23)) rtot, 202.5 ohm
XRS21 t21 t22 VSS rppd w=4u l=2.865u b=0   ; (r(21) - r(22)) rtot, 203.2 ohm
XRS20 t20 t21 VSS rppd w=4u l=2.875u b=0   ; (r(20) - r(21)) rtot, 203.8 ohm
XRS19 t19 t20 VSS rppd w=4u l=2.890u b=0   ; (r(19) - r(20)) rtot, 204.8 ohm
XRS18 t18 t19 VSS rppd w=4u l=2.905u b=0   ; (r(18) - r(19)) rtot, 205.8 ohm
XRS17 t17 t18 VSS rppd w=4u l=2.915u b=0   ; (r(17) - r(18)) rtot, 206.4 ohm
XRS16 t16 t17 VSS rppd w=4u l=2.935u b=0   ; (r(16) - r(17)) rtot, 207.7 ohm
XRS15 t15 t16 VSS rppd w=4u l=2.940u b=0   ; (r(15) - r(16)) rtot, 208.0 ohm
XRS14 t14 t15 VSS rppd w=4u l=2.960u b=0   ; (r(14) - r(15)) rtot, 209.3 ohm
XRS13 t13 t14 VSS rppd w=4u l=2.970u b=0   ; (r(13) - r(14)) rtot, 210.0 ohm
XRS12 t12 t13 VSS rppd w=4u l=2.985u b=0   ; (r(12) - r(13)) rtot, 210.9 ohm
XRS11 t11 t12 VSS rppd w=4u l=2.995u b=0   ; (r(11) - r(12)) rtot, 211.6 ohm
XRS10 t10 t11 VSS rppd w=4u l=3.015u b=0   ; (r(10) - r(11)) rtot, 212.9 ohm
XRS09 t09 t10 VSS rppd w=4u l=3.025u b=0   ; (r(9) - r(10)) rtot, 213.5 ohm
XRS08 t08 t09 VSS rppd w=4u l=3.040u b=0   ; (r(8) - r(9)) rtot, 214.5 ohm
XRS07 t07 t08 VSS rppd w=4u l=3.050u b=0   ; (r(7) - r(8)) rtot, 215.2 ohm
XRS06 t06 t07 VSS rppd w=4u l=3.070u b=0   ; (r(6) - r(7)) rtot, 216.5 ohm
XRS05 t05 t06 VSS rppd w=4u l=3.080u b=0   ; (r(5) - r(6)) rtot, 217.1 ohm
XRS04 t04 t05 VSS rppd w=4u l=3.100u b=0   ; (r(4) - r(5)) rtot, 218.4 ohm
XRS03 t03 t04 VSS rppd w=4u l=3.110u b=0   ; (r(3) - r(4)) rtot, 219.0 ohm
XRS02 t02 t03 VSS rppd w=4u l=3.125u b=0   ; (r(2) - r(3)) rtot, 220.0 ohm
XRS01 t01 t02 VSS rppd w=4u l=3.140u b=0   ; (r(1) - r(2)) rtot, 221.0 ohm
XRS00 t00 t01 VSS rppd w=4u l=3.155u b=0   ; (r(0) - r(1)) rtot, 222.0 ohm
XRT00 nt1 t00 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT01 nt2 nt1 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT02 nt3 nt2 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT03 nt4 nt3 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT04 nt5 nt4 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT05 nt6 nt5 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT06 nt7 nt6 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT07 nt8 nt7 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT08 nt9 nt8 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT09 nt10 nt9 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT10 nt11 nt10 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT11 nt12 nt11 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT12 nt13 nt12 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT13 nt14 nt13 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT14 nt15 nt14 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT15 nt16 nt15 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT16 nt17 nt16 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT17 nt18 nt17 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT18 nt19 nt18 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT19 nt20 nt19 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT20 nt21 nt20 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT21 nt22 nt21 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT22 nt23 nt22 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT23 nt24 nt23 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm
XRT24 VOUT nt24 VSS rppd w=2u l=60.585u b=0   ; (1 - r(0)) rtot / 25, 7864.1 ohm

* open trim pins read 0
XPD0 TRIM0 NB VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1   ; ~1/40 of an nb unit, tens of nA
XPD1 TRIM1 NB VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1   ; ~1/40 of an nb unit, tens of nA
XPD2 TRIM2 NB VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1   ; ~1/40 of an nb unit, tens of nA
XPD3 TRIM3 NB VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1   ; ~1/40 of an nb unit, tens of nA
XPD4 TRIM4 NB VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1   ; ~1/40 of an nb unit, tens of nA

* trim bit complements
XINV0 VIN VSS TRIM0 TRIM0B ldo_div_inv
XINV1 VIN VSS TRIM1 TRIM1B ldo_div_inv
XINV2 VIN VSS TRIM2 TRIM2B ldo_div_inv
XINV3 VIN VSS TRIM3 TRIM3B ldo_div_inv
XINV4 VIN VSS TRIM4 TRIM4B ldo_div_inv

* mux, code c selects tap t<c> and a higher code gives a higher vout
* switches 1.23 kohm at vin 1.6 V, ss, -40 C, limit 2 kohm a level
* l 0.6 um because vgs reaches 2.9 V at vin 3.3 V
* fb drives only gates, so the mux adds noise and a pole but no ratio error. below vin ~1.2 V
* the switches do not conduct and fb is held only by the ea gate capacitance.
* level 0, trim0 selects the odd input of each pair
XS0_00 a00 TRIM0B t00 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_01 a00 TRIM0 t01 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_02 a01 TRIM0B t02 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_03 a01 TRIM0 t03 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_04 a02 TRIM0B t04 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_05 a02 TRIM0 t05 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_06 a03 TRIM0B t06 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_07 a03 TRIM0 t07 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_08 a04 TRIM0B t08 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_09 a04 TRIM0 t09 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_10 a05 TRIM0B t10 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_11 a05 TRIM0 t11 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_12 a06 TRIM0B t12 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_13 a06 TRIM0 t13 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_14 a07 TRIM0B t14 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_15 a07 TRIM0 t15 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_16 a08 TRIM0B t16 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_17 a08 TRIM0 t17 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_18 a09 TRIM0B t18 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_19 a09 TRIM0 t19 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_20 a10 TRIM0B t20 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_21 a10 TRIM0 t21 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_22 a11 TRIM0B t22 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_23 a11 TRIM0 t23 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_24 a12 TRIM0B t24 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_25 a12 TRIM0 t25 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_26 a13 TRIM0B t26 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_27 a13 TRIM0 t27 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_28 a14 TRIM0B t28 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_29 a14 TRIM0 t29 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_30 a15 TRIM0B t30 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS0_31 a15 TRIM0 t31 VSS sg13_hv_nmos w=6u l=0.6u ng=2
* level 1, trim1 selects the odd input of each pair
XS1_00 b00 TRIM1B a00 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_01 b00 TRIM1 a01 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_02 b01 TRIM1B a02 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_03 b01 TRIM1 a03 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_04 b02 TRIM1B a04 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_05 b02 TRIM1 a05 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_06 b03 TRIM1B a06 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_07 b03 TRIM1 a07 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_08 b04 TRIM1B a08 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_09 b04 TRIM1 a09 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_10 b05 TRIM1B a10 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_11 b05 TRIM1 a11 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_12 b06 TRIM1B a12 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_13 b06 TRIM1 a13 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_14 b07 TRIM1B a14 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS1_15 b07 TRIM1 a15 VSS sg13_hv_nmos w=6u l=0.6u ng=2
* level 2, trim2 selects the odd input of each pair
XS2_00 c00 TRIM2B b00 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS2_01 c00 TRIM2 b01 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS2_02 c01 TRIM2B b02 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS2_03 c01 TRIM2 b03 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS2_04 c02 TRIM2B b04 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS2_05 c02 TRIM2 b05 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS2_06 c03 TRIM2B b06 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS2_07 c03 TRIM2 b07 VSS sg13_hv_nmos w=6u l=0.6u ng=2
* level 3, trim3 selects the odd input of each pair
XS3_00 d00 TRIM3B c00 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS3_01 d00 TRIM3 c01 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS3_02 d01 TRIM3B c02 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS3_03 d01 TRIM3 c03 VSS sg13_hv_nmos w=6u l=0.6u ng=2
* level 4, trim4 selects the odd input of each pair
XS4_00 FB TRIM4B d00 VSS sg13_hv_nmos w=6u l=0.6u ng=2
XS4_01 FB TRIM4 d01 VSS sg13_hv_nmos w=6u l=0.6u ng=2
.ends ldo_div

* ldo_div_inv: trim bit inverter on vin, small for at most 16 switch gates (~0.3 pF)
.subckt ldo_div_inv VIN VSS IN OUT
XMP OUT IN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1    ; l for vgs up to 3.3 V
XMN OUT IN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1  ; l for vgs up to 3.3 V
.ends ldo_div_inv
