Design review of the plan
=========================

Before design work the plan was reviewed by reviewers who had only the requirements and the plan;
they worked cases by hand (no simulation) and reported the faults they could show. A second review
of the plan added three cases (S1 to S3). A review of the first cut and of the plan's next stages
added eight more (T1 to T8); it read every circuit and bench and ran the crossings and the parasitic
case on the first cut's schematic. The table keeps each case, its severity, what was done,
and the test or run that covers it. Figures are from the schematic (transistor netlists with
estimated wire loads); **run A** is the whole ``signoff run signoff/ldo.toml`` on the design as
committed in 80222d7, 2026-12-24 (the configuration CI runs); block figures come from the block benches named.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Phase margin: the source's light-load equations put the non-dominant pole p2 ~ 600 Hz at
       0 mA with 22 uF against a 212 kHz crossover, and the zero z1 = gmf/(Cf + Cc) above the
       crossover at 50 mA (16 to 34 deg).
     - serious
     - Held. The first integrated loop confirmed it (-13 to -51 deg at the V1 break, an
       oscillation at 1.29 MHz at 50 mA; doc/failures.rst, item 4). The compensation was rebuilt
       from the loop equations (items 5 and 6): Cc onto V1 through its own zero resistor Rzc, Cf
       into CFN through Rzf. Run A: all 36 points met, worst 49.1 deg at tt, 45.6 deg at ss_cold,
       46.9 deg at ff_hot (thin at the two corners).
     - stability bench, row phase_margin, 12 points, every corner, both breaks
   * - R2
     - Driver reach: M7B carries Ip/k1, so N x I1 = 20 uA caps the load at 10 to 20 mA.
     - serious
     - Held for the plan; sized out: N x I1 = 80 uA (I1 = 8 uA, N = 10) against 1.2 x 50 mA/k1 +
       I2 + 10 uA = 72 uA. Case run: 50 mA at tt regulates, \|VOUT - 1.200 V\| = 1.23 mV after
       power-up into 50 mA at tt with either capacitor; at every corner dropout -0.003 %, PSR at
       1 kHz >= 65.8 dB (run A).
     - rows regulation, dropout, psr_1k, load_step at 50 mA
   * - R3
     - Load step: at 0.5 mA with 4.7 uF a 23 to 37 kHz crossover gives 46 to 58 mV.
     - serious
     - 0.5 mA is one of the stability points. The crossover there is 27 kHz at tt (run A, FB
       break), short of the plan's 45 kHz, yet the step stays within its row: 11.2 mV at tt,
       13.8 mV at worst (ff_hot, 4.7 uF), run A.
     - row load_step (both capacitors, every corner); stability at 0.5 mA
   * - R4
     - Gate-pole rule gm(Ms1)/CG >= 2 x UGF would need ~4 mA at no load; the Cf loop splits that
       pole, so the rule tests the wrong pole.
     - serious as written
     - Rule dropped; the loop runs read the poles directly (the stability bench breaks the loop at
       V1 too, where the gate pole sits inside the inner loop). M7A >= 0.1 uA at zero load
       (0.2 uA with I2 = 2 uA, N = 10).
     - stability at 0 mA, both capacitors
   * - R5
     - Start-up at zero load: with V1 at its low rail, VOUT overshoots 19 to 52 mV and only the
       divider's 4 uA pulls it back (16 to 90 ms).
     - serious
     - Held in part. A low clamp holds V1 near M6's threshold, a 22 uA bleeder is fixed, and an
       active pull-down on VOUT (1000 x the high clamp's diode, in ldo_pass) sinks while the loop
       has turned the pass device off and V1 sits at its high clamp. Power-up at no load, tt:
       overshoot 9.9 mV with 4.7 uF, settled 31 us after VIN; with 22 uF 6.1 mV above the final
       value and 6.92 mV from 1.200 V at the 2 ms read; worst corner ff_hot, 22 uF: 9.71 mV
       (run A; the pull-down took this point from 11.4 to 7.0 mV before the last compensation
       change, failures item 6, raised it again). The last millivolts still bleed slowly with 22 uF
       (the pull-down fades as the amplifier leaves saturation); soft start is later work.
     - startup bench, rows regulation_typical and regulation at 0 mA
   * - R6
     - Dropout: VSD/ID near the triode edge is 1.4 to 1.5 x the small-signal R_on.
     - serious as written
     - Mp sized on VSD: 0.121 V at 50 mA, VIN = 1.4 V, ss, -40 C (block bench out_drop, before the
       driver change; VG 0.375 V there after it, operating point of the loop runs). VOUT at 1.4 V lies 0.003 % above its value at 1.8 V at every corner (run A).
     - row dropout at every corner
   * - R7
     - Zero load at 3.3 V, ff, 85 C: Mp's off current can exceed the divider's 4.4 uA.
     - serious
     - Off current measured 0.158 uA (block bench out_dc, ff_hot, VG = VIN); the bleeder sinks
       22 uA. Case run: power-up at ff_hot, no load: 1.04 mV (4.7 uF) and 9.71 mV (22 uF, the start-up overshoot still bleeding); the trim bench's 85 C, 3.3 V, no-load points lie within the row's worst of 4.22 mV (run A).
     - rows regulation and trimmed_accuracy at ff_hot, 0 mA
   * - R8
     - Pair headroom at gm/Id = 20 leaves the tail 0.07 to 0.12 V at 1.4 V, ss, -40 C.
     - minor
     - Pair at gm/Id = 30.6 at ss, -40 C (block bench ea_ol); the common source sits at 1.10 V,
       leaving the tail 0.30 V at VIN = 1.4 V.
     - row dropout at ss_cold; block bench ea_ol at ss_cold, VIN 1.4 V
   * - R9
     - CI budget undercounted.
     - minor
     - Counted per bench: run A took 2 min 54 s on 8 cores (trim: 60 command runs of ~17 s).
     - CI run time
   * - S1
     - Cc returning to V1 cancels the zero that the budget relies on: above p2 the loop keeps
       ~2 deg.
     - serious
     - Held for that wiring. The suggested fix (Cf and Cc joined at one node, one rppd into CFN)
       was built first and failed another way: through the cascode, V1 integrates the Cc current,
       so the inner loop V1 -> VG -> BUF -> Cc -> V1 held two integrators (items 4 and 5). Cc now
       returns to V1 through its own series rppd Rzc (zero 1/(Rzc Cc) ~ 5 kHz, bypassed by 0.12 pF
       near 0.8 MHz), and Cf returns through Rzf into CFN; the zero is the Cc branch's own, so it
       does not cancel.
     - stability bench, row phase_margin
   * - S2
     - Breaking the loop only at FB can report a good margin for a loop that oscillates through
       V1 -> VG -> BUF -> Cc -> V1.
     - serious
     - Held: the first loop showed 47 deg at FB and -16 deg at V1 at 0 mA, 4.7 uF, and oscillated
       at 1.29 MHz at 50 mA (item 4). The stability bench breaks the loop at FB and at V1 (M6's
       gate) and reports the worst margin over every unity crossing of both.
     - stability bench (pm_fb_deg, pm_v1_deg, pm_deg)
   * - S3
     - V1 has no high-side clamp, so a second step soon after a release dips ~100 mV.
     - serious
     - High clamp on V1 in ldo_drv (sinks from V1 once M6 would carry ~2 x I1; leaks pA at the
       operating point; V1 passes it by 105 mV at most when the amplifier drives 2 uA into it,
       block bench out_clamp, tt). The load-step bench steps up again 100 us after the release, while the
       overshoot decays, and counts it in dv_mv: 11.2 mV at tt, where the second up-step is the
       largest, 13.8 mV at worst (ff_hot, 4.7 uF), run A.
     - row load_step

Review of the first cut
-----------------------

Figures in this table are from the design as committed in fa13410 with the five leaves drawn and
extracted (capacitance only), ldo_pass and ldo_div as schematics and the wire loads between blocks
estimated, unless a line names another source. **Run B** is the whole ``signoff run`` of every
configuration in a clean clone (the run CI makes, README); the crossings come from ``make
crossings`` (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - T1
     - Layout adds ~0.25 pF on V1 that no schematic run held: Cc's bottom plates on CXC, which Cc
       ties to V1 above a few kHz, and the V1 strap; 0.25 pF took the 0 mA, 4.7 uF margin to
       33.5 deg at ss_cold.
     - serious
     - Held (failures item 23: 33.1 deg at ss_cold with the estimates in place). The loop was
       re-made with the estimates in place (items 25 to 27), then the array was drawn with a
       Metal1 shield on BUF under the Cc group, so the bottom plates' 315 fF go to BUF and 30 fF
       stay on CXC (item 28). Cc is one 6 x 8 group on the array's west edge, beside V1's exit.
       The extracted core: worst 56.5 deg at tt, 58.7 at ss_cold, 55.2 at ff_hot.
     - row phase_margin on the extracted leaves, every corner; ldo_caps' own configuration prints
       the CXC and V1 capacitances
   * - T2
     - Crossings at 41.6 to 45.7 deg, power-up error 10.1 mV at ff, 85 C, 1.6 V; the split rppd
       and MIM case missing.
     - serious
     - Held: on 053df6c the crossings failed at two phase-margin points and four power-up points
       (doc/crossings.rst). Twelve crossings, splits included, run by ``make crossings``; on the
       final design every point passes, worst phase margin 53.3 deg (ff, 85 C, 1.6 V, 0 mA, 22 uF)
       and worst power-up error 6.5 mV (ss, 85 C, 1.6 V, 22 uF). The failed cases are rows of
       signoff/crossings.toml, run by CI.
     - signoff/crossings.toml: phase_margin at every crossing, regulation_crossings
   * - T3
     - The zero-load points part with temperature: K ~ gm1 gm8 falls 2.4 x from -40 to 85 C
       against a fixed Rzc; the recorded levers trade the two points.
     - serious
     - Held (item 26: 0 mA, 22 uF at 64.8 / 54.2 / 45.1 deg over ss_cold / tt / ff_hot against
       0 mA, 4.7 uF at 48.9 / 53.6 / 59.0). A MOS Rzc was tried and failed on headroom (item 24).
       The bias now comes from a delta-VGS cell over an rppd, so every weak-inversion gm of the
       loop goes as 1/R, as the zero's 1/Rzc does (item 27). The spread of the worst point over
       the three corners fell from 8.5 to 4.2 deg (extracted).
     - row phase_margin at every corner and crossing; mismatch configuration
   * - T4
     - The pull-down detector sits within 2 x of its threshold at no load; a few % of parts would
       turn MPD on.
     - serious
     - Held. M6H is a quarter of M6 on M6's finger and sits among M6's fingers in one row with
       M6L and dummies; MPX : MPY = 6 : 1 and IDY, IDW are single NB units, so the clamp and the
       pull-down act at 3 x I1 by a ratio of matched devices (ldo_drv's own row: 2.90 to 2.95).
       No-load current over 20 mismatch samples at 1.8 and 3.3 V: 51.3 to 58.4 uA; zero-load
       phase margin over the same samples: 52.5 deg at worst (signoff/mismatch.toml, run B).
     - ldo_drv configuration (clamp_ratio); signoff/mismatch.toml
   * - T5
     - The planned model omits the clamps, the pull-down, the floors of the pass and replica
       currents and the current limits, which set the transistors' load step.
     - serious
     - Held. model/ldo.va writes these as smooth functions: the pass and replica currents as EKV
       currents of VSG, M7A's current as a softplus of I1 - I6(V1), the amplifier's output as its
       pair and folds with their limits, the low clamp as a logistic step at its knee, the high
       clamp and MPD from the detector's excess current with MPD's gate pole. Each is fitted to
       block runs on the extracted leaves, and the model bench runs the load-step bench's whole
       sequence on model and transistors: 3.4 to 7.6 % apart over the corners and capacitors
       (run M, doc/failures.rst items 33 to 39).
     - model_load_step at both capacitors
   * - T6
     - The low clamp does not clamp at ss and -40 C (V1 falls to ~0.55 V at 1.6 V).
     - minor
     - Shown in the block bench: with the amplifier sinking 2 uA, out_dc holds V1 at 0.665 V at
       ss_cold (1.6 V, -40 C), 241 mV below the zero-load V1 (``bench/blocks/run
       bench/blocks/out_dc.sp ss_cold``, on fa13410), and at 0.69 V at ss, -40 C, 3.3 V (``make
       crossings``). The smaller M6 (failures item 25) raised V1's operating point, so the follower
       MCL has the headroom the case found missing. Start-up and dropout pass at every corner and
       crossing.
     - block bench out_dc at the crossings; rows regulation, dropout
   * - T7
     - The gain margin is read above the first crossing only; the 0 mA, 22 uF loop sits near
       -180 deg below its zero (conditional stability).
     - minor
     - Held: the stability bench prints pm_below_deg, the least margin below the first crossing
       (gloam.loopgain, with tests). In run B it reads 5.3 to 39 deg at the V1 break, the two
       integrators of the inner loop below its crossover, and 35.9 deg or more at the FB break.
     - stability bench (pm_below_fb_deg, pm_below_v1_deg)
   * - T8
     - Mp's source strap drops ~5 mV at 50 mA, so the replicas carry 2 to 4 % more than Ip/k1
       unless their sources are Kelvin-connected.
     - minor
     - The sense block's sources leave on one VIN strap, and ldo_top ties ldo_sense to the pass
       device's source node VINP, not to the analog branch VINA.
     - rows psr_1k and load_step at 50 mA

Review of the modes stage and of the drawn core
-----------------------------------------------

A review of the plan's modes stage (M1 to M5) and a reading of the landed design with about 60
short runs on its extracted leaves (D1 to D5) added these cases. Figures are from single-bench
``signoff sim signoff/ldo.toml BENCH`` runs (five leaves extracted, ldo_drv redrawn with its
degeneration; ldo_pass, ldo_div and the five mode blocks as schematics): **run P** is the
stability bench on commit aa19044, **run Q** the limit, reverse, thermal, soft-start, enable and
line-step benches on commit 18d9a64, **run S** the reverse and enable benches on the commit
after it (XMB widened, the enable bench's solver options), and **run R** ``signoff sim signoff/mismatch.toml
dropout_limit`` at each corner (20 samples each) on commit 220e5bc, before the driver's
degeneration. **Run T** is the whole configuration, ``signoff run signoff/ldo.toml``, as CI runs it on a clean
clone of commit 5d6546f, after the operating points were seeded from a solved point
(doc/failures.rst, item 68), ldo_rev's XMB went back to 200 um with a coupling capacitor (item
69) and ON gained 50 fF (item 70); where its figures differ from the earlier runs they are
given below. D3 and D4 belong to the supply-rejection stage and stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - The driver's reach is the present limit (VOUT at 1.1 V at 61.1 mA at ss_cold); a 75 mA
       limit and a 55 mA floor in dropout cannot come from a limit block alone.
     - serious
     - Held. N from 10 to 26 (M7B 26 fingers of M7A's 1 um at l = 0.6 um), I1 = 8 uA; ldo_ilim
       then sets the current: 86.4 / 95.5 / 107.8 mA at VOUT = 1.1 V (ss_cold / tt / ff_hot), 90.0 / 98.5 / 112.1 mA into 10 mohm and 84.1 / 91.9 / 98.2 mA at 1.1 V with VIN at 1.4 V; the release from the short overshoots 10.8 / 15.2 / 20.0 mV (run Q). With the limit's output cut the driver reaches 1.66 / 1.99 / 2.71 x the limit at the corner's VIN and 1.41 / 1.50 / 1.57 x at 1.4 V (run Q). The
       larger driver gain took the V1 loop to 41.4 deg; M6 and its replicas now sit on 10 kohm
       rppd units (failures item 60). Run P read 48.8 deg worst from operating points that the
       transient fallback left unsettled; with converged points run T found 38.8 deg (ff_hot,
       0 mA, 22 uF) from ldo_rev's leak, and after its repair (item 69) and the bleeder's 15 units (item
       74) 47.5 deg worst (ff_hot, 0 mA, 22 uF, FB break) over the 36 points (run T).
     - ilim bench: rows current_limit, short_circuit, current_limit_dropout, driver_reach,
       driver_reach_dropout; mismatch rows current_limit_mismatch, short_circuit_mismatch
   * - M2
     - A soft start that restarts from 0 after a brown-out or a short EN low pulls a charged
       output down (545 mV; 0.96 to 0.27 V at 50 mA).
     - serious
     - Held in part. While reset, SS follows FB (XSWE), so the ramp restarts from the present
       VOUT; MPD is held off while SS is below one diode; an EN edge holds the ramp ~7 us, not
       the power-up timer's 60 us, and once SS is up a VIN step no longer sets the timer (items
       50, 52, 62). At no load the output falls 0.1 to 0.2 mV after an EN edge and up to 13.2 mV after a brown-out (ff_hot, 4.7 uF) after the edge. Under load it still falls
       while the hold and the loop's recovery from V1's clamp pass: 11.9 to 37.7 mV after an EN edge at 50 mA, and after a brown-out at 3.3 V up to 584 mV (ff_hot, 4.7 uF; the thermal comparator pulses for 5 to 8 us as VIN steps back and sets the timer) (run Q). Run T: at no load 0.1 to 6.6 mV, 21.1 mV at ff_hot with 4.7 uF; at 50 mA 11.9 to 26.8 mV at tt and ss_cold, 138 and 584 mV at ff_hot. The row
       softstart_dip (5 mV) stays in signoff/pending with run T's figures.
     - softstart bench: brown-out and EN low 100 us at 0 and 50 mA, both capacitors (row
       softstart_dip; 10 mA is run by ``make crossings-modes``)
   * - M3
     - A trip that acts as EN low also turns off the bias that feeds the sensor: chatter or a
       latch.
     - serious
     - Held. A trip lifts VG (XMPG in ldo_tsd) and resets the soft start through the timer
       (XMDH); the bias and the PTAT cell stay on. Transients started tripped 1 C above the
       release and started cold 1 C below the trip hold their state for 1 ms: no flip at any corner, HOT still set at the end of the tripped case (run Q).
     - tsd bench: rows tsd_hold_above_release, tsd_hold_below_trip
   * - M4
     - A trip of 140 to 170 C cannot be met with a MOS threshold (174 C at ss, 135 C at ff).
     - serious
     - Window widened to 130 to 180 C. Trip 138.5 / 156.5 / 170.5 C (ff_hot / tt / ss_cold), release 27 C lower (run Q); over 20
       mismatch samples at ss_cold and ff_hot the lowest trip is 136.5 C (``signoff sim
       signoff/mismatch.toml tsd_trip``, run earlier in this stage before the limit and the
       driver's change; ldo_tsd unchanged since).
     - tsd_trip bench: rows tsd_trip, tsd_release; mismatch row tsd_no_trip_mismatch
   * - M5
     - A 0.2 ms rise into 22 uF needs 106 mA; a T/R current into MIM spreads 2.25 : 1; 24 ohm at
       ss_cold exceeds the driver's reach.
     - serious as written
     - Window 0.36 to 1.0 ms. The ramp current comes from IBIAS through twenty half fingers in
       series (items 45 and 46): rise 0.564 to 0.602 ms over the corners, loads and capacitors, inrush 38.5 to 48.8 mA into 22 uF, the 24 ohm start (50 mA
       at 1.2 V) included (run Q).
     - softstart bench: rows softstart_rise, inrush, softstart_monotonic at 0 mA and 24 ohm
   * - D1
     - 22 uF charged, VIN 1.8 -> 0 V in 1 us: Mp conducts backwards, 0.45 A peak; the drain
       junction passes 6.9 mA forward.
     - serious
     - ldo_rev: a comparator against a copy of VIN lifts VG to VOUT once VOUT passes VIN, and
       moves the well of Mp and of the limit's replica to VOUT (items 48, 49). Peak current out of
       VIN: 18.4 / 27.4 / 37.7 mA (ff_hot / tt / ss_cold) with XMB at 600 um (run S; 66 to 74 mA with the 200 um of run Q, failures item 65). The 600 um device leaked from VG into VOUT at no load and cost the loop 10 deg (item 69); with 200 um and 2 pF from VIN to GA, so that GA falls with VIN, 20.9 / 26.7 / 27.5 mA (run T).
     - reverse bench, row reverse_current
   * - D2
     - Driver reach in dropout over mismatch: at ss_cold 1.4 V the 3-sigma part fails the dropout
       row near 47 mA; 115 mA into a short at ff_hot.
     - serious
     - With M1: N x I1 = 208 uA. Dropout at 50 mA and 1.4 V over 20 samples: VOUT -0.103 to
       -0.006 % from its 1.8 V value at ss_cold (above it in every sample), and the limit at
       VOUT 1.1 V 79.4 to 92.0 mA, into a short 82.6 to 95.7 mA (run R). The short at ff_hot
       draws 112.1 mA, 371 mW (run Q).
     - mismatch rows dropout_mismatch, current_limit_mismatch, short_circuit_mismatch
       (bench/dropout_limit.sp)
   * - D3
     - VIN 3.3 -> 1.6 V in 1 us pulls FB 62 mV through the mux gates.
     - moderate to serious
     - Open: the supply-rejection stage sizes this path.
     - (next stage)
   * - D4
     - Phase margin 46.8 deg at 3.3 uF, 37.5 deg at 2.5 uF (ss_cold, 50 mA).
     - moderate
     - Open: the supply-rejection stage.
     - (next stage)
   * - D5
     - Undriven trim pins: TRIM4 at VIN/2 raises the supply current 64.6 -> 105.8 uA; the code is
       undefined.
     - moderate
     - Weak pull-downs XPD0 to XPD4 in ldo_div (0.5/20 um on NB, ~1/40 of an NB unit), so an
       open pin reads 0. With each pin open at ff_hot VOUT moves 0.019 mV and the supply current
       0.003 uA (``signoff sim signoff/ldo.toml trim_open --corner ff_hot``, run earlier in this stage
       before the limit and the driver's change; ldo_div unchanged since).
     - trim_open bench: rows trim_open, trim_open_current

Review of the landed modes and of the whole-macro plan
------------------------------------------------------

Three readers ran short benches on the extracted leaves of the landed modes (F1 to F3: protections
through supply steps; L1, L2: the loop at the cold 3.3 V crossings; C1: the model's margin at
ff_hot; P1: the supply rejection at 100 kHz split by path), and one reader checked the plan of the
whole-macro stage by reading (W1 to W5). **Run V** is the run of every configuration that CI runs
(``python3 -m gloam.benchtime run`` with CI's configurations, the same runs as ``make benchtime``)
on commit 2986389, 2026-12-25, with the five drawn leaves extracted and the other blocks as
schematics; ``make crossings-modes`` ran beside it (doc/crossings.rst). The commits after it change
the enable deck's step limit, the current-limit deck's trtol, the stability bench's points per
decade and the thermal bench's sweep range, and are covered by the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - VIN 1.6 -> 3.3 V in 1 us at ff_hot, 50 mA, 4.7 uF: G lags VIN, HOT pulses and the hold
       turns the pass device off under load; VOUT falls 584 mV.
     - serious
     - 4 pF from VIN to G (failures item 81). Run V: line_step_fast 18.2 to 18.7 mV at 50 mA and
       30.3 to 30.7 mV at no load over the three corners (limit 40 mV), HOT stays low, the soft
       start does not reset; the brown-out dip at 50 mA is at most 1.15 mV (584 mV before).
     - line_step_fast at every corner; softstart_dip_brownout; bench/blocks/tsd_step.sp
   * - F2
     - VOUT held at 1.2 V by another supply with VIN at 0 V: 7.6 mA (tt) to 8.6 mA (ff_hot) out of
       VIN through wells and pull-up channels on VIN.
     - serious
     - Open. Moving every such well and the pull-ups' sources onto VW met the row (18 to 25 uA)
       but stopped the enable and reverse benches on "timestep too small"; not kept (failures
       item 83). Run V: 7.0 to 8.6 mA; listed in signoff/pending.
     - reverse_hold at every corner
   * - F3
     - A line step within ~1 ms of any start sets the soft-start hold again (264 mV at ss_cold).
     - serious
     - XMDK follows RSTB through 1 Mohm and 1 pF, so the timer stays low once the hold ends
       (item 82). Run V: the first edge of line_step_fast lands 0.49 to 0.55 ms after VOUT reaches
       90 %, and the soft start does not reset at any corner.
     - line_step_fast; bench/blocks/ss_ramp.sp (a HOT pulse still sets the hold)
   * - L1
     - ss, -40 C, 3.3 V, 0.5 mA: M7B's DIBL runs the mirror at 68 : 1, node A's pole falls onto the
       V1 loop's crossing; 36.5 deg.
     - serious
     - Open. A cascode lost the operating point at 3.3 V; a 1.5 um mirror met the row (46.8 deg)
       but made every operating point at ff_hot step through gmin and source stepping, past
       CI's time (items 84, 85). The comment on M6's degeneration now gives the measured
       gm6 x Rs. Run V: 36.5 deg; listed in signoff/pending.
     - crossings row phase_margin
   * - L2
     - The Metal1 shield on BUF puts 1.54 pF on BUF, a pole near 5.4 MHz.
     - serious
     - Open. The shield on VSS or on Metal3 cost ss_cold at 50 mA more than it gained (item 86).
     - crossings row phase_margin
   * - L3
     - VIN 3.3 V near 1 mA: the V1 break is below 45 deg at -40 C (every process) and 27 C
       (typical), loads and a process the crossings row lacks.
     - serious
     - Open, as L1 (item 90).
     - none in CI
   * - C1
     - The model counts M7B's output conductance twice; its margin reads 26.0 deg at ff_hot.
     - serious
     - The factor is referred to the block run's VG; node A's pole and BUF's shield
       capacitance are fitted (items 76 to 79). Run V: model_phase_margin 52.6 deg worst
       (ff_hot, 22 uF), model_load_step 2.2 to 3.7 %; the bleeder fault now fails the row at
       every corner (39.6, 42.1 and 38.8 deg, ``signoff sim ... model_margin`` on a patched copy).
     - rows model_phase_margin, model_load_step; fault bleeder_unit
   * - P1
     - psr_100k 28.4 / 26.9 dB (tt / ss_cold, 4.7 uF): the trim mux's switch gates carry VIN into
       FB.
     - serious for the stretch row
     - Open: the supply-rejection stage.
     - psr_100k (stretch)
   * - W1 to W5
     - The whole-macro stage's plan: simulation cost of a drawn pass leaf, the macro's own LVS
       netlist, the Kelvin sense and star ground, replicas inside the array, the thermal design
       case.
     - serious
     - Open: the whole-macro stage.
     - (that stage)
