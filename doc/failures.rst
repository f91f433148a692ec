Design failures
===============

Each failure met while designing gloam-rail: what failed, its cause, its fix. Figures are from the
schematic (transistor netlists with estimated wire loads) unless a line says otherwise; the run that
made a figure is named beside it.

Regulator (integration)
-----------------------

1. **Start-up transient stopped at VIN = 0.79 V** ("timestep too small", node of the supply's
   10 nH source inductance), ``signoff sim ... startup --corner tt`` at 4.7 uF, no load. Cause: not
   isolated; the stop came as the pass device began to conduct through the bench's series
   inductance. Fix: the fixture's supply impedance is 0.1 ohm with the application's 1 uF input
   capacitor, no inductance; the message still came at other points, see item 7.
2. **Noise analysis aborted** ("Too many iterations without convergence", no noise2 plot) although
   the operating point converged just before. Cause: ngspice's noise analysis refuses an input
   source with no AC value (its warning said so; the abort message named convergence). Fix: the
   noise bench's supply source carries ``AC 1``, which adds no noise.
3. **The trim bench rejected good runs**: its error check failed on ngspice's "Warning: singular
   matrix" lines, which gmin stepping prints on its way to a converged operating point. Fix: the
   check fails on errors, aborted or interrupted analyses and time-step failures, and on any figure
   the procedure asked for and did not get, not on warnings.
4. **Loop oscillated at 50 mA** (attempt 1 of the phase-margin row). First integrated loop, tt:
   the V1-break margin was -13 to -51 deg over the 12 points, and a transient at 50 mA, 4.7 uF
   showed a 1.29 MHz oscillation of 1 mV at VG and 0.9 mV at V1, 7 uV at VOUT (invisible in the
   regulation figures). Cause: the inner loop V1 -> M7A -> VG -> BUF -> Cc -> CX -> Rz -> CFN -> V1
   crosses unity far above the driver's poles, because V1's own capacitance was only ~50 fF and the
   Cc branch is resistive above z1. Fix in part: 1 pF (one cap_cmim unit) on V1, Rz cut from 260 to
   130 kohm, the buffer floor raised from 2 to 6 uA (a small grid over Rz, the V1 capacitor, Cc and
   the floor, tt, six load/capacitor points). 50 mA then had 55/50 deg (4.7 uF) and 39/70 deg
   (22 uF) at the FB/V1 breaks; light loads stayed short (worst -70 deg at 0.1 mA, 4.7 uF, FB break,
   and -8 deg at 0.5 to 1 mA, V1 break; the whole sign-off run then gave -100.4 deg at ss_cold,
   0.1 mA, 4.7 uF).
5. **Compensation rebuilt** (attempt 2 of the phase-margin row). Cause of item 4, found from the
   loop equations checked against the simulated Bode plots: through the cascode M4B, the V1 node
   integrates the Cc current, so the inner loop V1 -> VG -> BUF -> Cc -> V1 held two integrators
   (V1 and the low VG pole) inside its crossover, whatever Rz, the V1 capacitor, Cc or the floor;
   and at light load the outer loop is set by the Cc branch (T ~ beta gm1 (Mp/Ms2) gm8
   (Rzc + 1/sCc) / (s CL)), so its zero has to come from a resistor in series with Cc. Fix: Cc
   (14 units) lands on V1 through its own rppd Rzc = 1.4 Mohm (zero ~9 kHz), bypassed by 0.12 pF so
   that Rzc's pole with V1 does not eat the inner loop's phase; Cf (42 units, Cf = 3 Cc) reaches CFN
   through Rzf = 60 kohm; the V1 capacitor is gone; I1 = 8 uA with N = 10 (M7A's node pole 4x
   higher, same reach); I2 = 2 uA; buffer floor 3 uA; bleeder 22 uA. Loop runs at tt on the
   stability bench's deck: worst 47.0 deg (0 mA, 22 uF, FB break), every point one crossing; ss_cold
   worst 41.3 deg (0 mA, 4.7 uF, V1 break), ff_hot worst 38.5 deg (0 mA, 22 uF, FB break). Trials
   that failed on the way: Cc straight onto V1 through 0.3 to 1 Mohm with 5 units (zero above the
   crossover, 1 to 20 deg at 22 uF); 3 Mohm (0.5 mA pushed into the driver's poles, -53 deg);
   10 units with 1.4 to 2 Mohm and no bypass (9 to 23 deg at 0.5 and 10 mA, Rzc's pole); a 12 uA
   floor with a 4 uA bleeder and Ms2 at one unit (the zero-load inner loop opened, 10 to 25 deg);
   a 2 uA floor with 2.1 Mohm (34 to 36 deg at 50 mA); I1 = 10 uA; M8 at W/L = 40; a 32 uA bleeder
   (+10 deg at zero load, but the quiescent current over 60 uA). Cf is now 39.5 pF, above the
   plan's 15 to 30 pF band, and the crossover at 0.5 mA, 4.7 uF is 35 kHz against the plan's
   45 kHz (the load-step row is met all the same). Four points stayed short: item 6.

6. **Four points still short after the rebuild** (attempt 3 of the phase-margin row). Whole
   sign-off run on the rebuilt loop: 32 of 36 points met; ff_hot 0 mA and 0.1 mA with 22 uF at
   38.5 and 42.8 deg (FB break), ss_cold 0 mA and 50 mA with 4.7 uF at 41.3 and 40.8 deg. Cause:
   the 0 mA, 22 uF point wants the Cc branch's zero low (K Rzc^2 Cc / CL large, with K = beta gm1
   (Mp/Ms2) gm8), and it is worst at ff_hot, where the weak-inversion gm1 and gm8 fall with
   temperature and rppd sits at its low corner; the 4.7 uF points at ss_cold want a small Rzc and
   a weak buffer path at 50 mA, and rppd sits at its high corner there. Fix: Rzc 1.4 -> 1.68 Mohm and
   Cc 14 -> 20 units (Cf 42 -> 60, still 3 Cc) for the 22 uF points; M8 from W/L = 20 to W/L = 5,
   which keeps it in weak inversion on the 3 uA floor but lowers gm8 at 50 mA (it grows as the
   square root of the current there), for the ss_cold points. Loop runs on the stability bench's
   deck: all 36 points at or above 45 deg, worst 45.6 deg (ss_cold, 0 mA, 4.7 uF). Costs: the
   capacitor array grows to 80 units (~50,000 um2, Cf 56.4 pF against the plan's 15 to 30 pF), the
   loop gain at 1 kHz and 50 mA falls to 36 to 38 dB (35 dB needed), and the power-up error at
   ff_hot, 0 mA, 22 uF rises from 7.0 to ~9.7 mV. Variants that failed on the way: a larger
   amplifier gm1 (tail 7 to 8 uA: +3 deg at ff_hot, 22 uF, but ss_cold 50 mA fell to 28 deg);
   Rzc alone (each 10 % moves the two critical points ~5 and ~3.4 deg in opposite directions);
   a larger Cs (0.25 to 0.94 pF: ss_cold 50 mA fell to 19 to 35 deg); floors of 2 and 4 uA;
   Rzf of 40 and 80 kohm; more driver gain (M6 2x or 4x, I1 = 10 uA: V1 break 29 to 44 deg);
   M8 at W/L = 40, 80, 3.3 and 2.5.
7. **Lost runs in the first whole sign-off run**: "timestep too small" at node VIN in power-up
   transients (start-up at ss_cold, 4.7 uF, no load; dropout at ss_cold; the quiescent-current
   bench at every corner once it ran 8 ms) and a NaN operating point at 27 C, 1.6 V, no load in one
   mismatch sample of the trim bench (tt, sample 19). Cause: numerical; each run went through with
   a smaller time step or with a shunt conductance, and nothing in the waveforms jumps there.
   Fix: every simulation runs with trtol=1 and rshunt = 1 Tohm (1.2 pA a node at 1.2 V).
8. **Quiescent current read 26 uA instead of 49 uA**: the bench averaged 1.9 to 2.1 ms after
   power-up, while the start-up overshoot (10 mV) was still bleeding away through 20 uA with the
   pass device off. Fix: the bench reads at 7.8 to 8 ms. The overshoot itself (R5 of the design
   review) is now pulled down actively (ldo_pass, MPD): see doc/design_review.rst.

9. **The active pull-down slowed the V1 high clamp**: its 1000 x gate hung on the clamp's own
   node Y, and the block bench out_clamp (tt) showed V1 overshooting the high clamp by 959 mV
   (161 mV with the driver's first sizes and no pull-down). Fix: the pull-down's gate PD is a second copy of the clamp's detector
   (MPW, IDW, MNW in ldo_drv), so Y is unloaded: 105 mV (same bench).

Error amplifier (ldo_ea)
------------------------

10. **Tail current off**: a half-width bias unit (w = 0.5 um) gave 0.65 to 0.75 uA instead of
    0.5 uA (narrow-width effect); the tail rose to 8 to 9 uA. Fix: tail, sinks and the PMOS cascode
    bias mirror one long sink finger, so their ratio is set by geometry.
11. **PMOS cascode bias**: a W/L = 0.1 diode pulled its gate near 0 V at -40 C; a W/L = 1 diode left
    the mirror in triode. Fix: w = 1 um, l = 4 um.
12. **Sink headroom**: W/L = 3 sinks needed 0.26 to 0.30 V. Fix: W/L = 4 with the NMOS cascode bias
    diode at l = 8 um (0.07 V of margin).
13. **Sink flicker noise** equalled the pair's at 256 um2. Fix: 48 um x 12 um sinks (576 um2):
    10 Hz noise 643 -> 572 nV/rtHz, 10 Hz to 100 kHz 10.3 -> 9.9 uVrms input-referred (block bench
    ea_ol, tt).
14. **Start-up bench**: an ideal 1 uA source into IBIAS with VIN near 0 gave an impossible operating
    point. Fix: the bench's bias source has real compliance (the regulator's fixture too).

Divider (ldo_div)
-----------------

15. **Mux read 35 % high** (1.66 to 1.71 kohm a level): a 1 uA DC test current through the
    divider's Thevenin lifted the tap from 0.40 to 0.47 V. Fix: small-signal measurement at the
    real operating point (1.22 kohm at ss_cold, VIN = 1.6 V).
16. **Ratios 12 ppm off** at tt: rounding the top and bottom unit lengths to the grid shifted the
    total. Fix: the generator picks the two lengths together, then cuts each segment to its
    cumulative target.
17. **Switch too weak**: w = 2 um read 3.1 kohm a level at ss_cold, VIN = 1.6 V. Fix: w = 6 um,
    ng = 2 (1.22 kohm).
18. **Flicker integral overstated** in the block bench (0.86 uV): subtracting the 100 kHz floor
    folded in the 1 pF pole's roll-off. Fix: the excess at 10 Hz extended as 1/f.

Output stage (ldo_drv, ldo_pass, ldo_sense, ldo_buf)
----------------------------------------------------

19. **High clamp, version 1** (PMOS follower on V1) sat at the follower's VSG, 0.73 to 0.77 V, not
    at its detector's level. Fix: a current-mode sink.
20. **High clamp, version 2** (mirror with a gain of 10, nodes resting at the rails) broke into a
    relaxation oscillation on V1. Fix: gain 4, a mirror node that is always biased, the threshold
    subtracted at a diode node.
21. **M7A below 0.1 uA** at zero load (0.068 uA at ff_hot) with I2 = 2 uA: M7B's channel-length
    modulation and I2's low VSD took a third of I2/N. Fix: I2 = 3 uA.
22. **Block bench picked the wrong zero-load V1**: interpolating a swept V1 on a 0.6 A/V slope.
    Fix: bisection on the load current.

Loop with the layout's capacitance
----------------------------------

Figures in this section are from ``signoff sim signoff/ldo.toml stability`` at the corner named,
on the commit named, unless a line says otherwise. "Schematic with estimates" means every leaf as a
schematic with estimated wire loads; "extracted" means the drawn leaves extracted (capacitance only)
and the pass device and divider as schematics.

23. **The layout's capacitance on V1 took the zero-load margin below the row** (schematic with
    estimates, on d1cac9b): with 160 fF for Cc's bottom plates on CXC and 90 fF more for the V1
    strap, the V1-break margin at 0 mA, 4.7 uF fell to 38.0 deg at tt and 33.1 deg at ss_cold, and
    ff_hot reached 40.2 deg at 0.1 mA. Cause: above the zero 1/(Rzc Cc), Cc ties CXC to V1, so CXC's
    capacitance and Rzc put a pole inside the inner loop V1 -> VG -> BUF -> Cc -> V1, whose crossover
    sat near 130 kHz. Fixes: items 25 to 28.
24. **Rzc as a MOS resistor that tracks 1/gm** (attempt 1 of a zero that follows the loop over
    temperature; not kept). Four series NMOS in weak-inversion triode, their gate one VGS of a
    diode at 1/64 of their density above BUF, fed 1 uA. Schematic with estimates: 50 mA became
    unstable at tt (-22 deg) and ss_cold failed 10 of 12 points. Cause: BUF rises to 0.92 V at
    10 mA and 1.24 V at 50 mA (M8 at W/L 5 on Ms2's current), so the diode's gate, BUF + 0.74 V,
    reaches VIN and the resistor opens. Fix: none in this form; Rzc stays an rppd, and the
    tracking went into the bias instead (item 27).
25. **A false improvement from the driver alone.** Shrinking M6 from 8 fingers to 2 gave 94 to
    108 deg at light load, because the high clamp's replica, still on the old ratio, now fired at
    zero load and loaded V1. Fix: M6 at W/L 2 (four 0.5 um x 1 um fingers) with the replicas on
    the same finger (M6L = M6/2, M6H = M6/4), MPX : MPY = 6 : 1 and IDY one NB unit, so the
    clamp acts at 3 x I1 by a ratio of matched devices. The honest gain was 4 deg at the
    zero-load V1 break (tt 38.0 -> 42.8).
26. **Attempt 2 (kept in part): Cs, Cc and Rzc.** On 053df6c with the estimates: Cs 9 -> 13 um,
    Cc 20 -> 32 units (Cf 96), Rzc 1.68 -> 1.27 Mohm, which keeps K Rzc^2 Cc and raises Rzc's pole.
    Worst 52.2 deg (tt), 47.6 (ss_cold), 45.0 (ff_hot); extracted on 7429e96: 53.6, 48.9, 45.05
    deg. The two zero-load points still parted with temperature: 0 mA, 22 uF at 64.8 / 54.2 /
    45.1 deg (ss_cold / tt / ff_hot, FB break) against 0 mA, 4.7 uF at 48.9 / 53.6 / 59.0 deg
    (V1 break). Cause: the Cc-Miller gain K = beta gm1 (Mp/Ms2) gm8 goes as 1/T^2 in weak inversion
    against a fixed Rzc.
27. **Attempt 3 (kept): a bias current that goes as T/R.** The bias now comes from IBIAS through a
    delta-VGS cell: ma carries IBIAS, mb at 8 x its density holds n UT ln 8 across a 79 kohm rppd,
    and PB and NB carry that current (1 uA at 27 C). Every weak-inversion gm of the loop then goes
    as 1/R(rppd), as the zero's 1/Rzc does. An ideal PTAT IBIAS at the bench had first shown the
    gain (schematic with estimates: ff_hot 0 mA, 22 uF 38.2 -> 42.3 deg). With the bleeder cut to
    16 uA (the quiescent current fell from 57.4 to 53.3 uA at tt, schematic), extracted on cd08781:
    worst 51.7 (tt), 50.1 (ss_cold), 47.5 deg (ff_hot).
28. **Cc's bottom plates shielded onto BUF** (kept): a Metal1 plate on BUF under the Cc group takes
    CXC's 315 fF to substrate down to 30 fF (extracted ldo_caps at 48 units, ``signoff run
    signoff/ldo_caps.toml``), as 402 fF from CXC to BUF, a low-impedance node, where it adds to Cs.
    With V1's load gone, Cc could grow to 48 units (Cf 144) at the same Rzc, which lifts the
    0 mA, 22 uF point. Extracted on 3c6d290: worst 59.0 (tt), 59.7 (ss_cold), 55.5 deg (ff_hot).
    Cost: the array grows to 572 x 430 um (2.5 x 10^5 um2).
29. **Power-up error at ff_hot, 22 uF, no load, 12.16 mV** (schematic, after item 27's bleeder
    cut, ``signoff sim ... startup --corner ff_hot --schematic``): VOUT was still draining its
    overshoot at the 2 ms read. Cause: the bleeder fell from 22 to 16 uA, and the pull-down MPD
    now waits for V1 to reach 3 x I1 instead of 2 x I1 (item 25). Fix: MPD at 3000 x MNW instead of
    1000: 4.37 mV at ff_hot, 4.17 mV at tt.

Layout
------

30. **Sense mirror row at ff_hot**: Ms2/Ms1 read 2.097 with SNS2 held at 0.9 V and VIN at 3.3 V
    (limit 1.96 to 2.04). Cause: channel-length modulation at L = 0.5 um, 2.4 V across Ms2 against
    0.78 V across the diode Ms1; the schematic reads the same, so it is not the drawing. Fix: the
    kind-analog row judges the ratio with both replicas at one VSD (2.000 at every corner), which is
    what the common-centroid row sets; the ratio at 0.9 V is printed beside it.
31. **rppd PCell with bends dropped a pSD rectangle**: the kit's PCell raised an error in its pSD
    notch fill for b >= 2 with ps between about 0.36 and 0.67 um, and KLayout went on. Fix: Rzc is
    drawn with ps = 0.18 um (60 stripes of 40.95 um, b = 59), and the schematic carries the same
    b, l and ps. A straight l = 2500 um had read 1 % long in LVS (each bend counts 1.18 um there and
    0.73 um in the model).
32. **CXF shorted to V1 in ldo_caps** (LVS): with Cc four columns wide it filled the array's west
    side, and the CXF strap landed on a Cc unit. Fix: Cc six columns wide, one compact group in the
    south-west.

Behavioural model
-----------------

Figures in this section are from the model bench (``signoff sim signoff/ldo.toml model``) at tt
with 4.7 uF on the extracted leaves, model against transistors, unless a line says otherwise.

33. **Model operating point at VOUT = 24 V**: the stability and PSR decks on the model converged to
    VOUT = 24.09 V with VIN at 1.8 V. Cause: the pass current's channel-length factor
    (1 + lambda VSD) crosses zero at VSD = -22 V, which made a second, false solution. Fix: the
    factor takes a softplus of VSD, so it never falls below 1; the operating point is 1.20124 V
    against the transistors' 1.20126 V.
34. **Model load regulation 3.4 mV worse than the transistors'**: VOUT at 50 mA was 1.1978 V
    against 1.2012 V, and the release excursions read 16.45 against 14.17 mV (16 % error). Cause:
    the low V1 clamp was fitted as a straight line with a 20 mV softplus knee, which leaked 56 nA
    into V1 at 0.76 V, where the loop sits at 50 mA. The transistors' clamp is a switch: zero at
    0.595 V, 13 uA at 0.590 V. Fix: the clamp is a logistic step of the follower's current at the
    fitted knee (2 mV wide) plus its slope below; the release steps then read 14.05 against 14.17 mV.
35. **M6's EKV fit collapsed to a square law**: the fit returned vn = 6 uV and a specific current
    of 1e-14 A, which fits the data as well but gives the model a knee 10 uV wide. Fix: vn is held
    between 20 and 300 mV in every EKV fit.
36. **Model margin 24 deg above the transistors'** (79.0 against 56.5 deg at 0 mA). Cause: the
    model could be broken only at FB, while the transistors' worst margin is at the V1 break (the
    inner loop through Cc and the buffer). Fix: the model brings V1 out as a pair, amplifier side and
    driver side, as ldo_core does; at the V1 break it reads 54.7 against 56.5 deg.
37. **Model PSR 40 dB too good at low frequency** (-120 against -81 dB at 10 Hz). Cause: the
    amplifier's output conductance was tied to ground, while the block run shows it is to VIN
    (2.43 of 2.53 nS). Fix: a VIN-controlled current into V1 with its conductance and rate terms
    from the amplifier's supply run, and M7B's output conductance from the driver's run; 10 Hz then
    reads -80.8 dB.
38. **Model PSR at 100 kHz 38 dB too good** (65.6 against 27.7 dB). With V1 held by 1 uF, model
    and transistors agreed within 1 dB from 10 Hz to 100 kHz, so the missing path entered inside
    the loop. Cause: the divider's trim inverters, on VIN, drive the mux gates, whose channel
    capacitance couples VIN onto FB (0.022 V/V at 100 kHz through the divider's 72 kohm, an
    equivalent 0.50 pF); the amplifier then carries it to V1 with its full gain. The divider's block
    run held VIN at DC. Fix: the divider's block run drives VIN with the trim pins following it,
    and the model carries that current onto FB; the model then reads 26.7 against 27.7 dB at
    100 kHz and 67.8 against 73.3 dB at 1 kHz (``make`` dev run at tt, 4.7 uF, before the corner
    runs).
39. **Model VOUT 56 mV high at no load and VIN = 3.3 V** (tt fit; 157 mV with the ss_cold fit),
    where the transistors hold 1.20111 to 1.20126 V from 1.8 to 3.3 V (model records,
    ``python3 doc/figures.py model_line_regulation``). Cause: the driver's supply dependence was
    fitted at the block run's VIN as an added sink on VG, linear in VIN. Far above that VIN it
    exceeded I2, and the driver, whose M7A current is floored at zero, could not take it back, so
    the pass device stayed on. Fix: I1 and I2 scale with VIN by one factor fitted from the same run
    (2.4 %/V at tt), so the sink vanishes with M7A's current; the model then reads 1.20127, 1.20119
    and 1.20111 V at 1.6, 2.4 and 3.3 V, no load.
40. **Line-step excursion read against a drifting reference** (first cut of bench/linestep.sp, tt,
    0 mA): with the first VIN edge a few hundred microseconds after power-up, VOUT was still 2.3 mV
    high and bleeding its start-up overshoot, so the 1 us reference before the edge was no settled
    value. Fix: the rising edge comes at 1.5 ms and the falling one at 1.8 ms, after the overshoot
    has bled away through the bleeder.
41. **Block runs stopped on "no such plot named noise1"** (bench/model/div.sp and ea.sp, tt): the
    noise plots' numbers depend on how many analyses ran before (after two operating points the
    spectrum was noise2). Fix: ``setplot previous`` right after the noise analysis, which is the
    spectrum whatever its number.
42. **The line-transient row was not judged in the first full run** (run C): signoff reported it
    "not measured" because its bench fixes VIN at 1.6 and 3.3 V and never uses the corner's vdd.
    Fix: the row gives that reason, as the dropout and PSR rows do; runs L and D judge it.

Modes (ldo_en, ldo_ss, ldo_tsd, ldo_rev)
----------------------------------------

Figures in this section are from the schematic of the new blocks with the five drawn leaves
extracted, ``signoff sim signoff/ldo.toml BENCH --corner C``, unless a line names a block bench.

43. **Soft start jumped at bias start** (first cut of ldo_ss, power-up, tt). The ramp left 0 V with
    a step: while VIN ramped, the amplifier's tail node rose with it and coupled into SS through
    M1C's gate capacitance. Fix: the ramp is held at FB for ~60 us after VIN settles, by a 1 pF
    timer hung from VIN and discharged by ~15 nA from eight half fingers of the bias diode.
44. **Inrush pulse as the bias started** (same run). PB dipped and I1 ran high for a few
    microseconds, so M7B pulled VG down and Mp conducted before the ramp had begun. Fix: while the
    soft start is held, an 80 um PMOS holds VG at VIN; it beats M7B's sink.
45. **Ramp current spread 1.87 : 1 over the corners** with one long device mirroring IBIAS (block
    bench ``bench/blocks/ss_ramp.sp``). Cause: a single long channel does not share the bias
    diode's threshold. Fix: twenty half fingers of the bias diode in series, whose threshold
    follows the diode's, and a 2 : 1 PMOS mirror; spread 1.09 : 1.
46. **Operating point found the soft start held** (tt, the ``.op`` of the stability bench). With
    the timer capacitor to ground the Newton solution was the reset state, and VOUT read 0.23 V
    through ngspice's transient fallback. Fix: the capacitor hangs from VIN, so the DC solution is
    the released state; the operating point then converged by gmin or source stepping at every
    corner.
47. **Operating point fell to the transient fallback again** once ldo_rev's well switch was in
    (floating well node VW between two off switches), and once the thermal reset was a switch from
    SS to FB gated by HOT. Fix: 100 kohm of rppd from VW to VIN, and the thermal reset moved onto
    the timer (a PMOS from VIN to the timer node, gated by the inverted HOT).
48. **Reverse current 450 mA** with VIN falling 1.8 to 0 V in 1 us under a charged 22 uF (tt, the
    landed design). Cause: the loop had already pulled VG to 0.10 V, so Mp conducted backwards.
    First fix, a comparator that lifts VG once VOUT exceeds VIN: the channel turned off, but the
    drain-to-well junction of Mp then carried a sustained 72 mA. Fix: the pass well moves to the
    higher of VIN and VOUT through two 20 um switches (ldo_rev), peak 24 mA at tt.
49. **Gate-lift transistor forward-biased** (first cut of ldo_rev): its well was on VOUT, so in
    normal operation, with VG above VOUT, its drain-to-well junction conducted. Fix: its well is on
    VIN.
50. **A charged output fell 98 mV after EN returned** (softstart bench, tt, 50 mA, 22 uF, EN low
    for 100 us). Cause: an EN edge started the 60 us power-up timer, and the load drained the
    output while VG was held at VIN. Second attempt, no hold on an EN edge: the driver started
    with V1 low, VG fell to 0.82 V within 1.4 us, 77 mA flowed and the transient stopped
    ("timestep too small") at 4.7 uF, no load. Third attempt: a 7 us hold after EN rises (a 0.5 pF
    node discharged by ~60 nA of the bias), since the bias settles within 2 us once VIN is up. The
    fall is 0.16 mV at no load and 9 to 37 mV at 10 and 50 mA over the corners; the rest is the
    loop's recovery from V1's high clamp, as after a load step, and stays listed in
    ``signoff/pending``.
51. **Transient stopped as EN fell** (softstart bench, ff_hot, 50 mA, 22 uF, "timestep too small"
    at EN 0.75 V). Cause: the enable comparator's positive feedback flipped node X with almost no
    capacitance on it. Fix: 0.1 pF (cap_cmim) on X; the flip takes ~0.2 us.
52. **Brown-out at 3.3 V read as a power-up** (softstart bench, ff_hot, VIN 3.3 to 1.0 V for 50 us).
    The thermal comparator's output pulsed high for 5 to 8 us as VIN stepped back, which set the
    timer to VIN; a deglitch on HOT (1 pF discharged by ~60 nA, ~15 us at 1.8 V) removed the pulse.
    The 2.3 V step itself still charges the timer through its 1 pF, so the ramp restarts from FB
    after a hold of ~100 us, and the output falls 3.7 to 12 mV at no load and 76 to 587 mV at 10
    and 50 mA before the ramp takes it back. Listed in ``signoff/pending``.
53. **Transient stopped on an EN edge** (enable bench, first cuts of the pin pull-down). A single
    300 um long device, or ten of 30 um, stopped the transient; three devices of 100 um in series
    run. A first VG shutdown switch of w = 4 um stopped the ss_cold run; w = 1 um, l = 1 um runs. A
    0 V ammeter in the VIN lead stopped the tt power-up, so the bench computes the pin current from
    the supply's less the fixture's input capacitor and bias source.
54. **Thermal trip above 200 C** (first sizes of ldo_tsd, tt), then a hysteresis of 11 C and a
    window off centre. A PTAT drop made by a PB current straight into rppd was rejected, because
    the bias cell's 3 % mismatch alone moves the trip by ~5 C. The bias-off detector's pull-up was
    too strong, and HOT stood at 0.22 V during power-up. Fix: the PTAT drop comes from a
    delta-VGS cell (1 : 8 NMOS pair with rppd degeneration) into a long rppd below VIN, read by a
    weak-inversion PMOS against ~1/8 uA; the hysteresis adds a share of the cell's current while
    tripped. The trip then lies at 139, 157 and 171 C (ff_hot, tt, ss_cold) with 26 to 29 C of
    hysteresis (tsd bench).
55. **Open trim pin read with a wrong operating point** (first cut of bench/trim_open.sp, ff_hot).
    A 1e15 ohm series resistor for the open pin sent the operating point to ngspice's transient
    fallback (VOUT 0.17 V), and a DC sweep to exactly zero conductance landed on a wrong code. Fix:
    the pin's conductance is swept from 1 S to 1 pS, continuing from the driven solution, with a
    nodeset of 1.2 V on VOUT.
56. **The driver's reach was the current limit** (landed design: VOUT at 1.1 V at 61.1 mA at ss_cold,
    53.3 mA in dropout at 1.4 V). A limit block alone could not raise it. Fix: N from 10 to 26
    (M7B 26 fingers of M7A's 1 um at l = 0.6 um; a first cut of 30 x at l = 1 um had four times the
    gate area on node A). With the limit's output cut, the driver reaches 1.41 to 1.57 x the limit
    at 1.4 V and 1.66 to 2.71 x at the corner's VIN (ilim bench, three corners).
57. **Limit bench stuck in DC sweeps** (first cut of bench/ilim.sp: load conductance swept at the
    top level). The tt run had not finished its first sweep after 8 minutes, with the divider's
    resistors warning of vmax on every iteration. Fix: VOUT is pulled down through 100 S to a
    forcing source at 1 mV/us inside the transient; the figures agree with the finished DC sweeps
    (86.43 against 86.41 mA at ss_cold, 107.82 against 107.82 mA at ff_hot).
58. **Operating point with VOUT held at 1.1 V found the soft start in reset** (first cut of
    bench/ilim_dc.sp, tt): 0.045 mA out of VOUT. The operating point fell to ngspice's transient
    fallback, which starts the hold timer charged, so the ramp sat at FB; a nodeset on SS did not
    change it. Fix: the bench powers up with VOUT already held and reads the limit 0.35 ms later.
59. **Dropout read from operating points lost two of 20 samples** (bench/dropout_dc.sp, mismatch
    at ss_cold, after the limit was in): VOUT at -0.87 V in samples 8 and 9, the operating point
    having fallen to the transient fallback with the soft start in reset and the ideal 50 mA sink
    pulling the output below ground. Fix: bench/dropout_limit.sp powers up under a load that is
    50 mA above 1.1 V and a resistor below it, steps VIN to 1.4 V and back, then reads the limit
    in the same run; the operating-point benches bench/dropout_dc.sp and bench/ilim_dc.sp are gone.
60. **The V1 loop lost its margin with N = 26** (stability bench, extracted leaves): 41.4 deg at
    ss_cold and 1 mA, 42.7 deg at ff_hot and 10 mA, at the V1 break, with the crossover of the
    loop through the driver and the buffer at 2 to 6 MHz. Cause: in weak inversion gm6 is
    I6/(n Ut) with I6 ~ I1, so the driver's gain N gm6 grows with its reach N x I1. Tried on the
    schematic driver at 0.5, 1 and 10 mA: M7A and M7B at l = 0.45 um (+2 to +4 deg), I2 raised to
    5 uA (-1 to +1 deg), source degeneration of M6 and its replicas with 5, 10 and 15 kohm
    (+6, +11 and +14 deg at the worst point). Fix: 10 kohm rppd units under M6, 20 under M6L and 40
    under M6H, so the clamp and detector ratios hold (2.90 to 2.96 x I1 in ldo_drv's own run). The
    price is V1's range: the high clamp's onset moves to 1.39 / 1.49 / 1.58 V (ff_hot / tt /
    ss_cold), so at ss_cold and 1.6 V it sits at the amplifier's reach; the load step then
    recovers through the loop alone (load-step row met).
61. **Operating points fell to ngspice's transient fallback** (stability bench at tt and ff_hot, 0
    and 0.1 mA, after the limit and the driver changes): VOUT -0.34 to 0.25 V, the soft start still
    held, because the fallback runs only 10 us from rest while the hold timer takes ~60 us. Newton
    failed with the thermal comparator's gate node G on 2 Mohm: gmin stepping pulls G to ground,
    reads hot, turns the gate pull-up on, and the flip back to cold is a jump the stepping cannot
    follow (with ldo_tsd's input device removed every operating point converged). The thermal
    deglitch on HOTB (a starved inverter) made it worse and is gone: it removed a 5 to 8 us HOT
    pulse on a brown-out at 3.3 V, but the timer's coupling from VIN starts the same hold there
    anyway (brown-out dips 13.2 mV at no load and 598 mV at 50 mA with 4.7 uF, against 11.7 and
    587 mV with it). Fix in the benches, not the circuit: the fallback transient runs 2 ms
    (``optran 1 1 1 1u 2m 0``), the power-up and the soft start, and the loop benches refuse an
    operating point more than 50 mV from 1.2 V; the fixture gives Newton VOUT = 1.2 V as its first
    guess.
62. **A line step reset the soft start** (line-transient row, 253 mV at ss_cold and 50 mA in the
    first full run with the modes; 13.4 mV before them): VIN 1.6 to 3.3 V in 10 us coupled ~0.17 uA
    through the timer's 1 pF, set the ~100 us hold and held the pass device off under load. A
    timer set by a bias-off flag (NB at VSS) instead of the coupling fixed the step but set the
    60 us hold after every EN edge, since EN low turns the bias off (EN-edge dip 164 mV at 50 mA);
    gated by the delayed ONB it let the power-up through unheld (inrush 118 to 128 mA at ss_cold).
    A stack of two diode-connected sinks under the timer, gated by SS, left DLY at the NOR's
    threshold (178 mV). Fix: one 5 um NMOS from DLY to VSS with its gate on SS, so once the ramp
    is far above VREF a VIN step's charge drains at once; at power-up, after EN and after a trip
    SS has been pulled to FB, the sink is off and the hold runs (line transient 15.8 mV worst,
    inrush 37 to 48 mA). A supply loss short enough to leave SS charged above the sink's
    threshold would skip the hold; no bench runs that case.
63. **Transients stopped on EN edges** ("timestep too small" at node VIN: the softstart bench at
    tt, 22 uF, 0 mA, 2.4 us into EN's rise; the enable bench at ss_cold as EN fell through its
    threshold). 50 Newton iterations a time point changed nothing, reltol 1e-3 stopped both
    earlier, abstol 1e-10 with vntol 1e-5 stopped the enable bench at 70 us; the trapezoidal rule
    and a gmin of 0.1 nS each ran the ss_cold case through, but the tt case then stopped as EN
    rose through its threshold; a gmin of 1 nS ran both with the same thresholds to 0.01 mV. The
    softstart bench sets ``.option gmin=1e-9``.
64. **The whole configuration outgrew CI's time** (``signoff run signoff/ldo.toml`` on 18d9a64,
    stopped): the trim bench's operating points, 12 a mismatch sample, each went through gmin and
    source stepping (~1 min each), so 20 samples at tt took more than 9 minutes on 8 cores, and
    the stability bench's fallbacks cost 73 CPU-minutes. Tried: every node of the sample's first
    operating point as the later decks' nodesets (every point still stepped); source stepping
    without gmin stepping (32 s against 41 s); the transient fallback alone at 10 us steps
    (13.5 s; at 20 us it stopped). Cause, found by cutting paths: Newton's first guess puts the
    thermal comparator's gate at 0 V, so it reads hot and turns the regulator off through the
    gate pull-up XMPG and through the timer; with either path alone Newton still failed, with both
    cut it converged at once, and nodesets on the comparator's nodes did not help. Open: a
    comparator whose state under gmin is cold (an NMOS input against a PTAT drop above VSS), or
    benches that continue from one operating point by DC sweeps.
65. **Reverse current back above its row** (66 to 74 mA peak out of VIN, reverse bench, after the
    driver went to N = 26): the driver's larger sink held VG down against ldo_rev's gate lift as
    VIN fell. XMB at 2 x (400 um) gave 41.7 mA at tt but 50.2 mA at ss_cold; at 3 x (600 um) the
    peak is 18.4 to 37.7 mA over the corners.
    The enable bench at ss_cold keeps stopping at 15.39 ms as EN falls through its threshold,
    whatever the options: with the defaults, with a gmin of 1 nS, with 1 nS and the trapezoidal
    rule, and with 0.1 nS and 50 iterations a time point (which it now sets), while single runs
    with 0.1 nS alone, or with the trapezoidal rule alone, went through; the rows it feeds at
    ss_cold are listed in signoff/pending. The shutdown current rose from 0.014 to 0.073 uA at tt
    with the wider XMB.
66. **The driver's clamp row gave no value** (ldo_drv's own configuration, after the degeneration):
    bench/cells/drv_clamp.sp reads M6's current from an undegenerated replica and swept V1 only to
    1.5 V, so at ss_cold the clamp's knee was never reached. Fix: the replica has its own 10 kohm
    unit and V1 is swept to 2.0 V; the ratio reads 2.90 to 2.96 x I1 and the row passes.
67. **The redrawn driver failed DRC, then LVS** (layout/drv.py, first cuts of the resistor column):
    Metal2 spacing of 0.20 um where the degeneration nets' outputs met their spines' vias at like
    heights, then S6H's output drawn from a point below its resistor's pad, which left that pad
    and one M6H source open. Fix: the three degeneration spines 1.2 um apart, each output moved
    clear of the vias east of it, and S6H's jog drawn from the pad itself.
68. **Operating points still stepped, and CI's run ran past its time** (``signoff run
    signoff/ldo.toml`` on 8bd74c6, fresh clone: 3744 s for the spec group alone; the trim bench
    gave no value in 41 of 60 runs, "timestep too small" in the transient fallback). Cutting the
    thermal comparator's paths (item 64) was not the whole cause: with the five mode blocks
    replaced by sources Newton still needed source stepping, and with the exact solution as
    nodesets on the core's nodes, the enable load chain and the amplifier's mirror nodes were
    each needed. What worked: the node voltages of one solved point as nodesets. From the no-load
    solution, ops at 1 mA and more still stepped; from the solution at 50 mA and ss_cold, every
    op tried converged directly in a few tens of iterations: three corners, -40, 27 and 85 C,
    VIN 1.6 and 3.3 V, 0 and 50 mA, and the trim bench's mismatch samples. Fix:
    bench/opguess.sp, generated by ``make opguess`` (gloam/opguess.py) from bench/opdump.sp,
    included by every operating-point bench, the trim bench and the model's op block; the
    stability bench holds ldo_core one level down so that the names match. The 36 stability runs
    take 39 s on 8 cores (they took 73 CPU-minutes). Tried on the way: a DC sweep of VIN from 0
    to each trim point (every point gave a value, 11 minutes a sample), the KLU solver (slower
    and stepped), skipping gmin stepping (3 to 7 s an op, but the model's op then went to
    -163 V at ss_cold, so the fallback keeps it).
69. **Phase margin 38.8 deg at ff_hot, 22 uF, no load** (stability bench with a converged DC
    operating point; the earlier 48.8 deg came from ops that the transient fallback left
    unsettled): ldo_rev's XMB at 600 um leaks from VG into VOUT once VG sits within ~0.25 V of
    VIN, its VG end then acting as the source against GA, and that path's gm works against the
    pass device's. A 5 x weaker GA sink gave 53.2 deg but 65.0 mA of reverse current, a 5 x wider
    GA diode 52.2 deg and 57.6 mA, XMB at 400 um with a coupling cap 43.3 deg. Cause of the
    reverse current: as VIN falls in 1 us, GA follows it only through its 0.1 uA sink, so XMB
    turns on late; the 600 um device had bought its speed with width. Fix: XMB back to 200 um
    and 2 pF from VIN to GA, so GA falls with a fast VIN: 48.5 deg at that point, reverse
    current 20.9 to 30.4 mA over the corners (reverse bench).
70. **The enable bench still stopped at ss_cold** (13.77 ms, "timestep too small" at VIN, as EN
    rose through its threshold): the step failed at the instant ON began to rise, with X and ON
    in their regenerative loop and ON carrying only its devices' capacitance. Removing the
    bench's solver options also ran it through, by chance as before (item 63). Fix: 50 fF of
    MIM on ON, so the flip takes ~10 ns; the bench runs at all three corners with its options
    (EN 0.708 to 0.774 V rising, 0.555 to 0.666 V falling).
71. **The model's rows gave no value at ff_hot** ("ekv fit did not converge", then "negative
    capacitance"): the model's op block took the regulator off (V1 0.50 V, VG 3.27 V at 0.5 mA)
    with no check, and M6's EKV fit ran over V1 to 3.3 V, where the 10 kohm degeneration makes
    the current linear (worst log error 0.53). Fix: the op block has the nodesets and the
    regulation check, and M6 is fitted where the loop runs it and 0.1 V past the high clamp's
    onset, the clamp's gain over the whole sweep. The model's own margin at ff_hot then reads
    26.0 deg at 50 mA, at the V1 break, which crosses near 21 MHz where the transistors' crosses
    at 4.7 MHz with 85.2 deg; with M6 fitted to V1 = 2.0 V it read 28.8 deg, to 1.6 V 26.7 deg,
    so the fit's range is not the cause; listed in signoff/pending.
72. **The dropout benches cost a fifth of CI** (``signoff run signoff/ldo.toml`` and
    ``signoff/mismatch.toml`` on c70ca0a): bench/dropout.sp and bench/dropout_limit.sp powered the
    regulator up and stepped VIN in a 2 to 2.6 ms transient, ~5 minutes a run (13 400 time
    points, a third of them rejected, 12 Newton iterations each); the mismatch bench runs 20
    samples. Every figure of both is a static one. Fix: both read operating points, seeded by
    bench/opguess.sp: VOUT at 50 mA at 1.8 and 1.4 V, the ground current at 1.8 V, and VOUT
    held at 1.1 V and at 0 V through 100 S for the limit and the short; 2 s a run for the
    dropout bench, 10 to 20 s a sample for the other. The dropout reads -0.0032 to -0.0034 %
    as the transient did (-0.0033 %).
73. **Phase margin at the crossings** (``signoff run signoff/crossings.toml`` on c70ca0a): the
    V1 break reads 36.5 deg at ss_cold_hv (ss, -40 C, 3.3 V, 0.5 mA, both capacitors, crossing
    near 2.4 MHz) and 41.2 deg at ff_cold_hv at 0.5 mA; the FB break holds 75 deg there. The
    driver's N = 26 raised the V1 loop's gain; M6's 10 kohm degeneration (item 60) was sized at
    the three sign-off corners, and cold with 3.3 V is past them. Not yet attempted; listed in
    signoff/pending.
74. **Quiescent current over mismatch** (``signoff run signoff/mismatch.toml`` on c70ca0a):
    60.21 uA at tt, 3.3 V in one of 40 samples, against the 60 uA design target (52.14 uA the
    lowest). The five mode blocks take 1.4 uA at tt and 3.3 V (op with each block cut: enable
    0.47, thermal 0.51, limit 0.27, reverse 0.09, soft start 0.04 uA). Fix: the bleeder, an
    existing branch, from 16 to 15 NB units; the worst sample reads 58.36 uA
    (``signoff sim signoff/mismatch.toml iq --corner tt --at vdd=3.3``), and the zero-load phase
    margin, which the bleeder sets, 47.5 deg worst (ff_hot, 22 uF; it was 48.5).
75. **Mode benches that gave no figure at the crossings** (``bench/crossings_modes`` without the
    soft start, on 4d27827; doc/crossings.rst, "Mode benches"): the enable bench stopped with
    "timestep too small" at VIN as EN crossed its threshold at ff_hot_lv, sf_cold_lv and
    ss_pass_bcs, the same stop that 50 fF on ON cured at the three sign-off corners (item 70);
    at ss_hot_lv VOUT did not fall below 0.1 V after EN went low, so no discharge time; at
    ff_pass_wcs and split_rw_cb_ff the thermal bench's downward sweep found no release. Causes not
    yet found; not fixed.

Repairs after the modes
-----------------------

Figures in this section are from ``signoff sim`` runs of the benches named, at the corner named,
with the five drawn leaves extracted and the other blocks as schematics.

76. **The model's margin read 26.0 deg at ff_hot** (model_margin, 50 mA, both capacitors). Cause:
    M7B's output conductance was counted twice. The fit takes i7a from M7B's current at the block
    run's VG, which already holds it, and model/ldo.va multiplied by (1 + lam7 VG) again; lam7
    fits to 3.19 /V at ff_hot. Fix: the factor is referred to the block run's VG,
    (1 + lam7 VG) / (1 + lam7 vgq). The worst margin is then 52.6 deg (ff_hot, 0 mA, 22 uF).
77. **The first fit of node A's pole failed at ff_hot** (model bench). Cause: the pole rises only
    3.9 times for 18 times the current from 0.5 to 50 mA, because node A's capacitance grows with
    inversion, which no fixed capacitor follows. Fix: M7A's specific current and node A's
    capacitance are fitted to the poles at both points, with a floor of i1d/400 on the current;
    the 50 mA pole reads ~37 MHz against 28.7 MHz on the transistors (122 MHz before).
78. **fit.dlnekv was wrong above x = 80.** Cause: it clipped x at 80 in both of its terms. Fix:
    the x/2 branch, as in fit.ekv.
79. **The model's margin at 0.5 and 1 mA read 10 to 22 deg above the transistors'** once item 76
    was fixed (tt, 4.7 uF: 82.6 and 80.6 against 65.1 and 58.4 deg). Cause: the Metal1 shield under
    Cc puts 1.54 pF from BUF to VSS inside the extracted ldo_caps, and bench/model/caps.sp never
    drove BUF. Fix: an AC run on BUF, added into the model's BUF capacitance (75.1 and 70.2 deg).
80. **Transients lost at ngspice's trtol of 7** (enable, soft-start, start-up and discharge
    benches): "timestep too small" at VIN as EN falls (enable, tt, 2.40 ms), as EN rises (soft
    start, tt, 0.30 and 1.707 ms, also at trtol 3), as the discharge bench's EN falls (ss_cold)
    and on the power-up ramp (start-up, ss_cold, 22 uF, 50 mA, 70 us). The project runs every deck
    at trtol = 1, which takes the time step of every transient down by two to three times; at
    50 mA the solver's own microvolt noise on BUF, VG and the limit's detector sets the step.
    Neither a smooth bias sink in the fixture nor 100 Newton iterations a point cured it. Fix:
    trtol = 1 stays for every deck; the decks that start from an operating point and have no
    enable edge (load step, line step, quiescent current, thermal hold) set 7. The current-limit
    deck ran at 7 on the earlier circuits but stopped at ss_cold and at ss_cold_hv once F1 and F3
    were in, so it runs at 1 again. Against
    trtol = 1 that moved the load step by 0.02 mV, the line step by 0.03 mV and the overshoot after a
    short by 0.08 mV at most, 0.4 % of each figure, over the three corners (``signoff run
    signoff/ldo.toml`` with every deck at 7, against the same run at 1).
81. **A fast line step tripped the thermal comparator** (line_step_fast, ff_hot, 50 mA, 4.7 uF: VOUT
    fell 994.6 mV; F1 of the fifth review). Cause: ldo_tsd's node G hangs from VIN through the
    2 Mohm RPTAT with ~0.3 pF to VSS, so it lags a 1 us edge, MCP's VSG rises and HOT starts the
    hold with the pass device off. Fix: 4 pF from VIN to G; 2 pF still let VSG rise 123 mV on a
    1.7 V step at ff_hot, 4 pF 82 mV, and HOT stays low (bench/blocks/tsd_step.sp).
82. **A line step soon after any start reset the soft start** (F3). Cause: CDL couples the step
    into DLY, and XMDK drained DLY only once SS was well above its threshold. Fix: XMDK's gate
    follows RSTB through 1 Mohm and 1 pF, so the timer is held low once the hold has ended and only
    power-up, EN and HOT start a hold (bench/blocks/ss_ramp.sp: a 10 us HOT pulse after the ramp
    still sets it). The ~1 us delay keeps the latch from closing at the gates' threshold, where a
    trial without it stopped the soft-start bench on "timestep too small".
83. **Current out of VIN with VOUT held by another supply** (reverse_hold, 22 uF, VIN at 0 V:
    7.6 mA at tt; F2). Cause: PMOS devices with a terminal on VG or VOUT keep their wells on VIN,
    so their junctions forward-bias, and the VG pull-ups' channels conduct from VG into the
    collapsed VIN because their VIN-powered gates sit at 0 V. Tried: every such well on VW (XMB,
    XMVG, both XMPG, XSVG, XI2, MS1 and the limit mirror), the pull-ups' sources on VW, then the
    soft-start hold from VIN through a switch that the reverse flag opens; the row then reads
    21.2 / 18.1 / 24.7 uA (tt / ss_cold / ff_hot). But with those changes the enable bench stops
    on "timestep too small" as EN crosses its threshold at tt and ss_cold, and the reverse bench
    at its falling edge at ss_cold; in shutdown the reverse comparator loses its NB bias, so RV,
    which now switches the pull-ups' supply, floats. A weak VIN-gated pull-down on RV moved the
    stop to the rising threshold. Not fixed; the blocks stay as they were and reverse_hold is
    listed in signoff/pending.
84. **A cascode on M7B** (L1 of the fifth review: 52/0.6 um from two stacked diodes on 1/8 uA):
    63.4 deg at ss_cold_hv, 0.5 mA, but Newton no longer found the operating point at 3.3 V, even
    from the exact solution, and the AC runs at ff_cold_hv (0 mA, 4.7 uF) and ff_hot (0.5 mA,
    22 uF) gave no figure. Cause: the cascode takes away VG's conductance to ground, which M7B's
    DIBL had supplied (an ideal bias source failed the same way). Not kept.
85. **M7A and M7B at l = 1.5 um** (L1): the crossings' phase margin rose from 36.5 to 46.8 deg
    (ss_cold_hv, 0.5 mA, 22 uF), 50.5 deg at ff_cold_hv, gain margin 9.27 dB; drawn, LVS clean.
    But at ff_hot every operating point then needed gmin and source stepping, 1 to 2 minutes a
    point, and a seed written at ff_hot made ss_cold step instead (61 s against 9 s for one
    stability point), which the trim bench's twenty samples and thirteen points each cannot
    afford in CI. Not kept; the 0.6 um mirror stays and the crossings' row stays pending.
86. **The Metal1 shield under Cc moved off BUF** (L2). On VSS: 70.0 deg at the cold crossing but
    46.2 deg and 8.2 dB at ss_cold, 50 mA, 4.7 uF, because CXC's 0.40 pF to ground loads V1
    through Cc. On Metal3 (estimated 0.6 pF BUF to VSS, 0.8 pF BUF to CXC): ss_cold, 50 mA, 4.7 uF
    fell from 60.0 to 49.3 deg, the extra BUF-to-CXC capacitance adding to Cs. Neither drawn; the
    shield stays on BUF.
87. **Enable thresholds from DC sweeps** (enable bench, to avoid the threshold flip in a
    transient): with VIN held at its supply in DC, the first point, the regulator disabled, failed
    gmin and source stepping at tt, and the run was stopped. Not kept; the thresholds stay on the
    2 ms EN ramps of the transient.
88. **The enable deck at a 10 us step limit** stopped with "timestep too small" at ss_cold as EN
    crossed its threshold on the ramp, once items 81 and 82 were in; a 2 us limit, as the deck
    had before, runs at the three corners. At sf_cold_lv, ff_hot_lv and ss_pass_bcs the same stop
    remains (doc/crossings.rst), so a DC measure of the thresholds is still wanted (item 87).
89. **CI past a two-core machine's budget**: every configuration that CI runs took 218 CPU minutes
    on ae4858e (``python3 -m gloam.benchtime run`` with CI's configurations, other simulations
    sharing the cores), against 130. Cause: power-ups ahead of figures that an operating point
    gives (load step, line step, current limit, quiescent current and its 40 mismatch samples, 8 ms
    of which 0.2 ms was read), trtol = 1 on decks that need no such step, the model bench's fits and
    transistor runs that no row reads, a 16.5 ms enable record at a 2 us step for a discharge that
    takes 3 to 12 ms, and AC sweeps at 40 points a decade. Fix: those decks start from their
    operating points, trtol 7 where no enable edge or power-up is simulated, the model bench's
    extras behind GLOAM_MODEL_DATASHEET, the discharge in its own deck, 20 points a decade (items
    76 to 80, 88); doc/bench_time.rst gives each bench's share (run V, 143.7 CPU minutes with the
    crossing runs of the mode benches beside it), and the CI run on c65f67e took 122.4 CPU minutes
    with nothing beside it.
90. **The crossings' phase margin listed as 36.5 deg worst** (signoff/pending, README): the
    crossings row runs 0, 0.1, 0.5 and 50 mA and has no corner with typical transistors, while the
    locked row also runs 1 and 10 mA. Near 1 mA at VIN 3.3 V the V1 break's margin is lower than at
    0.5 mA. **Run X** is the stability bench at 1 mA on commit 7db8c14, 2026-12-26: ``signoff sim
    signoff/crossings.toml stability --corner C --at iload=1e-3`` at ss_cold_hv and ff_cold_hv, and
    ``signoff sim signoff/ldo.toml stability --corner tt --at iload=1e-3 --at vdd=3.3``, once at
    27 C and once with ``--at temp=-40``. It reads 29.5 deg at ss_cold_hv, 32.9 deg at ff_cold_hv,
    30.7 deg with typical transistors at -40 C and 44.5 deg with typical transistors at 27 C, 4.7
    and 22 uF within 0.03 deg of each other. Cause: the row's load list leaves out 1 and 10 mA, and
    the worst of its points was written as the worst of the crossings; the loss of margin itself is
    L1's, M7B's mirror ratio running with VG through DIBL. Fix: the pending row and the README say
    where the margin fails and at which loads 36.5 deg and the 1.5 um mirror's 46.8 deg were read;
    the row's loads are unchanged and it stays pending.
91. **The datasheet's ground current from before the current limit** (run G on 1c69db9): 202.1 uA
    typical at 50 mA and 1.8 V, taken before ldo_ilim, whose replica MR, one of the pass device's
    1000 fingers, passes 1/1000 of the load from VIN to VSS, about 50 uA at 50 mA; the section's
    caveat named only the margins as changed. Fix: the ground current and current efficiency rows
    take the dropout bench's figures from run Y (doc/datasheet.rst), 244.6 to 262.1 uA.
92. **make sim on a new machine** stopped in the layout step: layout/core.py imports gdstk, which
    only .ci/run installed. Fix: ``make deps`` installs the Python packages that the benches, the
    rule script and the layout script import; ``make sim`` runs it first and .ci/run calls it.
93. **CI past its CPU budget** (runs Y, Z and P in the README): 229.9, 241.3 and 202.3 CPU minutes,
    the last pinned to two cores, against 130, where the same benches took 112.7 on 7db8c14 the day
    before. Cause, as far as measured, the machine: no file that CI simulates changed, and one
    stability point took 5.8 s of ngspice CPU on one core and 7.5 s with eight busy, against 4.75 s
    a run in doc/bench_time.rst. Saving only the soft-start bench's read vectors instead of ``save
    all`` (its largest bench, 119 s a point at tt) saved nothing (119.0 s of ngspice CPU either
    way). Not fixed: the budget would need over a third of CI's simulation cut.
