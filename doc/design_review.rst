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
