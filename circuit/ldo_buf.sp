* ldo_buf: inverting adaptive buffer. M8 is a diode that takes Ms2's replica current, so BUF's
* output resistance is 1/gm8 and tracks the load; BUF drives Cc (ldo_caps).
* Ports: VIN (supply), VSS (ground), BUF (M8's drain = gate; Ms2's drain SNS2 lands on this net),
*        PB (PMOS bias: the unit sg13_hv_pmos w=2u l=2u sources 1.0 uA).
* Junction areas: as/ad left at 0; the kit computes them from w and ng.
.subckt ldo_buf VIN VSS BUF CXC PB
* M8: W/L = 5 (one 5 um x 1 um finger): weak inversion on the 3 uA floor (gm8 ~ I/nUT, as at
* W/L = 20), but deeper into moderate/strong inversion at 100 uA (50 mA load), so gm8 there
* grows as sqrt(I) and not as I. That lowers the heavy-load gain of the buffer path
* beta gm1 (Mp/Ms2) gm8 and the inner loop's crossover at 50 mA, where they sat on the
* high-frequency poles (ss_cold 50 mA / 4.7 uF: V1-break margin 40.8 -> 54.5 deg), and it
* frees the 1.2x larger Rzc that the 0 mA / 22 uF point needs at ff_hot (ldo_caps).
* W/L 20 -> 10 -> 5 in the loop runs: ss_cold 0 mA / 4.7 uF V1 break 41.6 -> 47.3 -> 45.5 (with Rzc x1.2).
* VGS at 100 uA (50 mA) rises with the smaller W/L: see BUF in the op check of the compensation
* note (Ms2's VSD at VIN = 1.4 V). L = 1 um (VDS can reach VIN).
XM8 BUF BUF VSS VSS sg13_hv_nmos w=5u l=1u ng=1
* Floor: 3 x the PB unit = 3 uA into BUF. It sets gm8 at zero load, and so two things that pull
* apart: the light-load Cc-Miller gain K = beta gm1 (Mp/Ms2) gm8 (the zero 1/(Rzc Cc) must sit well
* below K Rzc / (2 pi CL) at 22 uF), and the inner loop V1 -> VG -> BUF -> Cc -> V1, whose gain
* goes as gm(Ms2)/gm8 and must stay closed past the 4.7 uF crossover at zero load. 3 uA is the
* balance of the loop runs (6 uA: 0 mA / 4.7 uF V1-break margin ~21 deg short; 2 uA: 22 uF short).
XMF BUF PB VIN VIN sg13_hv_pmos w=6u l=2u ng=3
* Rzc: 1.68 Mohm, minimum-width rppd (0.5 um, 6462 sq: least area and parasitic per ohm),
* on the buffer side so its distributed capacitance loads BUF and CXC, not V1.
XRZC BUF CXC VSS rppd w=0.5u l=3230.8u b=0
.ends ldo_buf
