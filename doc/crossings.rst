Range crossings
===============

The sign-off corners pair the ends of the specification's ranges in one way only: slow transistors
with cold and 1.6 V (ss_cold), fast transistors with hot and 3.3 V (ff_hot). The crossings take
the ends against each other, and take the rppd and cap_cmim corners against the transistors' and
against each other. Before the corners count as closed, the regulator's loop and start-up and the
shortest bench of each block are run once at every crossing.

``make crossings`` runs them outside CI and takes about 25 minutes on 3 cores. The regulator's
benches run through ``signoff sim signoff/crossings.toml BENCH --corner C``, the block benches
through ``bench/blocks/run DECK C``. Benches run three at a time, one core each. A failed run does
not stop the others, and the command exits non-zero, naming each run, when a simulation crashed or a
figure is missing. A point past its limit is listed in the summary but does not change the exit
status. ``bench/crossings CORNER ...`` runs some corners alone.

Corners
-------

The design holds no bipolar device, so hbt stays typical at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 12 12

   * - Corner
     - Transistors
     - Temp. (C)
     - VIN (V)
     - rppd
     - cap_cmim
   * - ss_cold_hv
     - ss
     - -40
     - 3.3
     - wcs
     - wcs
   * - ss_hot_lv
     - ss
     - 85
     - 1.6
     - wcs
     - wcs
   * - ff_hot_lv
     - ff
     - 85
     - 1.6
     - bcs
     - bcs
   * - ff_cold_hv
     - ff
     - -40
     - 3.3
     - bcs
     - bcs
   * - sf_cold_lv
     - sf
     - -40
     - 1.6
     - typ
     - typ
   * - fs_hot_hv
     - fs
     - 85
     - 3.3
     - typ
     - typ
   * - ss_pass_bcs
     - ss
     - -40
     - 1.6
     - bcs
     - bcs
   * - ff_pass_wcs
     - ff
     - 85
     - 3.3
     - wcs
     - wcs
   * - split_rw_cb_ss
     - ss
     - -40
     - 1.6
     - wcs
     - bcs
   * - split_rb_cw_ss
     - ss
     - -40
     - 1.6
     - bcs
     - wcs
   * - split_rw_cb_ff
     - ff
     - 85
     - 3.3
     - wcs
     - bcs
   * - split_rb_cw_ff
     - ff
     - 85
     - 3.3
     - bcs
     - wcs

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Bench
     - Points
     - Figures in the summary
   * - stability (regulator)
     - iload 0, 0.1, 0.5 and 50 mA with 4.7 and 22 uF (the row phase_margin of
       ``signoff/crossings.toml``)
     - worst pm_deg over both loop breaks, with its point and break
   * - startup (regulator)
     - iload 0 and 50 mA with 4.7 and 22 uF (the points of the row regulation)
     - worst vout_err_mv, with its point
   * - ea_ol (ldo_ea)
     - open loop at the corner's VIN and at 1.4 V
     - a0_db, pm_3p_deg, sat_margin_min_v at both supplies, iq_ua
   * - out_dc (output stage)
     - six load points, 0 to 50 mA
     - V1 clamp levels at 2 uA, the least room from V1 to each clamp over the load points, the
       load reached at the 50 mA point
   * - out_clamp (V1 clamps)
     - +2, -2, +2 uA steps into V1
     - overshoot past each clamp, low-clamp recovery time
   * - div_ratio (ldo_div)
     - the 32 trim codes
     - worst VOUT error over the codes, least and largest trim step

The limits applied in the summary are the phase-margin row's 45 deg and the regulation row's 12 mV.
The block benches have no limits here.

Each run leaves its log in ``build/crossings/CORNER/BENCH.log`` and its folder beside it. Every
figure printed at a corner is collected in ``build/crossings/CORNER/figures.csv``, and
``build/crossings/summary.md`` holds a row for each corner, the points past their limits and the runs
that could not be run.

Results
-------

The figures below are from ``make crossings`` on commit fa13410 (the README and the last wire-load
and comment commits after it change no device). The five drawn leaves are simulated from their
extracted netlists (capacitance only), ldo_pass and ldo_div from their schematics, with the wire loads
between blocks estimated. All 72 runs completed, every figure was printed, and no point is past its
limit. The worst phase margin is 53.3 deg (ff_hot_lv, 0 mA, 22 uF, FB break), short of the 55 deg
design target, and the least gain margin 12.6 dB (ff_cold_hv, 50 mA, 4.7 uF).

Regulator, worst point of each corner:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Worst PM (deg)
     - Worst start-up error (mV)
   * - ss_cold_hv
     - 55.6 at 50 mA, 4.7 uF, FB
     - 2.64 at 0 mA, 22 uF
   * - ss_hot_lv
     - 55.6 at 0 mA, 4.7 uF, V1
     - 6.53 at 0 mA, 22 uF
   * - ff_hot_lv
     - 53.3 at 0 mA, 22 uF, FB
     - 5.29 at 0 mA, 22 uF
   * - ff_cold_hv
     - 60.3 at 0 mA, 4.7 uF, V1
     - 1.93 at 0 mA, 22 uF
   * - sf_cold_lv
     - 58.6 at 0 mA, 4.7 uF, V1
     - 3.01 at 0 mA, 22 uF
   * - fs_hot_hv
     - 55.8 at 0 mA, 4.7 uF, V1
     - 5.28 at 0 mA, 22 uF
   * - ss_pass_bcs
     - 60.3 at 0 mA, 4.7 uF, V1
     - 3.02 at 0 mA, 22 uF
   * - ff_pass_wcs
     - 56.1 at 0 mA, 4.7 uF, V1
     - 5.18 at 0 mA, 22 uF
   * - split_rw_cb_ss
     - 58.0 at 0 mA, 4.7 uF, V1
     - 3.50 at 0 mA, 22 uF
   * - split_rb_cw_ss
     - 61.0 at 0 mA, 4.7 uF, V1
     - 3.06 at 0 mA, 22 uF
   * - split_rw_cb_ff
     - 56.1 at 0 mA, 4.7 uF, V1
     - 5.19 at 0 mA, 22 uF
   * - split_rb_cw_ff
     - 59.1 at 0 mA, 4.7 uF, V1
     - 4.59 at 0 mA, 22 uF

Error amplifier and divider. The amplifier's phase margin is that of the bench's 3 pF load, not of
the regulator's loop. The saturation margin is the least VDS - VDSsat over the amplifier's devices.

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 12 16 16

   * - Corner
     - EA A0 (dB) / PM 3 pF (deg)
     - EA sat. margin, vdd / 1.4 V (mV)
     - EA Iq (uA)
     - Divider VOUT error (mV)
     - Trim step min / max (mV)
   * - ss_cold_hv
     - 89.7 / 29.3
     - 65.9 / 60.3
     - 14.1
     - 0.0804
     - 2.49 / 2.5
   * - ss_hot_lv
     - 86.9 / 37.9
     - 73.1 / 72.2
     - 16.1
     - 0.515
     - 2.46 / 2.48
   * - ff_hot_lv
     - 87 / 33
     - 76.5 / 75.7
     - 18.4
     - 0.132
     - 2.5 / 2.51
   * - ff_cold_hv
     - 89.9 / 24.4
     - 68.7 / 63.7
     - 16.2
     - 0.663
     - 2.53 / 2.54
   * - sf_cold_lv
     - 89.6 / 29.2
     - 64.3 / 63.3
     - 14.4
     - 0.254
     - 2.51 / 2.52
   * - fs_hot_hv
     - 87.2 / 33.9
     - 77.5 / 72.5
     - 17.7
     - 0.224
     - 2.48 / 2.49
   * - ss_pass_bcs
     - 89.7 / 29.1
     - 67.6 / 65.9
     - 15.4
     - 0.663
     - 2.53 / 2.54
   * - ff_pass_wcs
     - 87.1 / 33.9
     - 73.2 / 68.4
     - 16.7
     - 0.515
     - 2.46 / 2.48
   * - split_rw_cb_ss
     - 89.3 / 32.2
     - 61.8 / 60.3
     - 13.4
     - 0.0804
     - 2.49 / 2.5
   * - split_rb_cw_ss
     - 89.7 / 29.1
     - 67.6 / 65.9
     - 15.4
     - 0.663
     - 2.53 / 2.54
   * - split_rw_cb_ff
     - 87.1 / 33.9
     - 73.2 / 68.4
     - 16.7
     - 0.515
     - 2.46 / 2.48
   * - split_rb_cw_ff
     - 87.3 / 30.8
     - 80.9 / 75.7
     - 19.1
     - 0.132
     - 2.5 / 2.51

Output stage and V1 clamps. The room to a clamp is the least distance from V1 to that clamp's level
over out_dc's six load points. The 50 mA point was reached at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 12 22 14

   * - Corner
     - V1 clamps lo / hi (V)
     - V1 room to clamps lo / hi (mV)
     - Load at pt5 (mA)
     - Clamp overshoot hi / lo / hi2 (mV)
     - Low-clamp recovery (ns)
   * - ss_cold_hv
     - 0.69 / 1.13
     - 145 / 223
     - 50
     - 157 / 689 / 189
     - 245
   * - ss_hot_lv
     - 0.58 / 1.28
     - 173 / 377
     - 50
     - 184 / 579 / 191
     - 238
   * - ff_hot_lv
     - 0.485 / 1.14
     - 175 / 342
     - 50
     - 144 / 485 / 175
     - 211
   * - ff_cold_hv
     - 0.594 / 1.01
     - 144 / 206
     - 50
     - 136 / 593 / 173
     - 220
   * - sf_cold_lv
     - 0.656 / 1.13
     - 125 / 254
     - 50
     - 161 / 655 / 189
     - 278
   * - fs_hot_hv
     - 0.51 / 1.14
     - 210 / 309
     - 50
     - 148 / 509 / 177
     - 205
   * - ss_pass_bcs
     - 0.665 / 1.17
     - 136 / 263
     - 50
     - 168 / 664 / 195
     - 309
   * - ff_pass_wcs
     - 0.485 / 1.1
     - 212 / 302
     - 50
     - 137 / 485 / 172
     - 200
   * - split_rw_cb_ss
     - 0.665 / 1.17
     - 136 / 263
     - 50
     - 168 / 664 / 195
     - 309
   * - split_rb_cw_ss
     - 0.665 / 1.17
     - 136 / 263
     - 50
     - 168 / 664 / 195
     - 309
   * - split_rw_cb_ff
     - 0.485 / 1.1
     - 212 / 302
     - 50
     - 137 / 485 / 172
     - 200
   * - split_rb_cw_ff
     - 0.485 / 1.1
     - 212 / 302
     - 50
     - 137 / 485 / 172
     - 200

The low-clamp overshoot is large at every corner because the clamp's detector node starts at VSS,
so V1 first falls to the amplifier's floor. The recovery time measures that.

First run
---------

On commit 053df6c, before the PTAT bias, the shielded Cc group and the larger pull-down, the
crossings were run from the schematic with estimated wire loads, and six points were past their
limits. They are kept as rows of signoff/crossings.toml (the phase margin at every crossing, and
the power-up error at the four hot crossings), which CI runs.

.. list-table::
   :header-rows: 1
   :widths: 20 22 18 40

   * - Corner
     - Point
     - Figure
     - Remark
   * - ss_cold_hv
     - 0 mA, 4.7 uF
     - phase margin 43.9 deg
     - V1 break, crossover 139 kHz; ss_cold (1.6 V) gives 47.6 deg here
   * - ff_hot_lv
     - 0 mA, 22 uF
     - phase margin 42.3 deg
     - FB break, crossover 4.3 kHz; ff_hot (3.3 V) gives 45.0 deg here
   * - ff_hot_lv
     - 0 mA, 22 uF
     - start-up error 13.96 mV
     - overshoot still decaying at the read time
   * - fs_hot_hv
     - 0 mA, 22 uF
     - start-up error 13.05 mV
     - overshoot still decaying at the read time
   * - split_rb_cw_ff
     - 0 mA, 22 uF
     - start-up error 13.53 mV
     - overshoot still decaying at the read time
   * - ss_hot_lv
     - 0 mA, 22 uF
     - start-up error 12.88 mV
     - overshoot still decaying at the read time

The four start-up errors are not a DC error. The stability bench's operating point at the same
corners puts VOUT at 1.2011 to 1.2013 V with no load. In the start-up waveforms VOUT is 20 to 23 mV
high 0.4 ms after VIN settles and falls by about 3.5 mV/ms, so it is still 13 to 14 mV high when
read 2 ms after VIN settles. Every failing start-up case is hot with 22 uF and no load, where only the
bleeder and the active pull-down remove the overshoot's charge. Three more phase margins are within
1.2 deg of the limit: ff_cold_hv at 0 mA, 4.7 uF (45.8 deg, V1 break), split_rw_cb_ss at 0 mA,
4.7 uF (46.1 deg, V1 break) and ff_hot_lv at 0.1 mA, 22 uF (46.1 deg, FB break).

Mode benches
------------

``make crossings-modes`` writes build/crossings_modes.toml with ``bench/crossings_modes`` from the
corners and cells of signoff/crossings.toml and the mode benches and rows of signoff/ldo.toml, and
``signoff run`` judges it. It ran on commit 2986389 (run V in doc/design_review.rst), 2026-12-25,
with every mode bench but the soft start (``bench/crossings_modes enable discharge ilim tsd
tsd_trip reverse reverse_hold line_step_fast trim_open``); the soft-start bench has not been run
at the crossings (about 4 CPU-hours). The verdict was SIGNOFF FAIL, for the rows listed below.

- enable: the bench stopped with "timestep too small" at VIN as EN crossed its threshold on the
  ramp at sf_cold_lv, ss_pass_bcs and split_rw_cb_ss, so signoff took no figure of that run;
  ff_hot_lv, which stopped in the earlier run, now gives its figures. That run's deck had a 10 us
  step limit; the deck as committed has 2 us (doc/failures.rst, item 88) and has not been run
  again at the crossings. The pin and shutdown currents printed before the stop are in the table.
- ilim: at ss_cold_hv the current-limit deck, then at trtol 7, stopped at 1.52 ms; with trtol 1,
  as committed, ``signoff sim build/crossings_modes.toml ilim --corner ss_cold_hv`` gives the
  figures in the table.
- reverse_hold: 7.0 to 8.6 mA at every crossing against 100 uA, as at the three corners (F2 of
  the design review, open).

Every other row holds at every crossing. The output discharge, which did not reach 0.1 V within the
earlier bench's 8 ms at ss_hot_lv, takes 12.3 ms there in the discharge bench's 30 ms record. The
thermal release, which the earlier sweep down to 110 C missed at ff_pass_wcs and split_rw_cb_ff, is
read at every crossing from the sweep down to 90 C. Reverse current is highest at ff_cold_hv
(43.4 mA, limit 50 mA), and the driver's reach in dropout is least at ss_hot_lv (1.365 x, limit
1.35 x). The table gives the worst figure of each crossing over the row's points.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_hv
     - ss_hot_lv
     - ff_hot_lv
     - ff_cold_hv
     - sf_cold_lv
     - fs_hot_hv
     - ss_pass_bcs
     - ff_pass_wcs
     - split_rw_cb_ss
     - split_rb_cw_ss
     - split_rw_cb_ff
     - split_rb_cw_ff
   * - en_rising
     - at most 1 V
     - 0.9132
     - 0.6781
     - 0.599
     - 0.8225
     - no figure
     - 0.7897
     - no figure
     - 0.774
     - no figure
     - 0.7604
     - 0.7739
     - 0.774
   * - en_falling
     - at least 0.4 V
     - 0.7371
     - 0.5384
     - 0.4595
     - 0.6475
     - no figure
     - 0.5721
     - no figure
     - 0.5544
     - no figure
     - 0.6656
     - 0.5546
     - 0.5544
   * - en_hysteresis
     - at least 50 mV
     - 176.1
     - 139.7
     - 139.6
     - 175
     - no figure
     - 217.7
     - no figure
     - 219.6
     - no figure
     - 94.85
     - 219.3
     - 219.6
   * - en_pin_current
     - at most 1 uA
     - 0.6058
     - 0.05699
     - 0.07656
     - 0.7861
     - 0.075
     - 0.454
     - 0.06878
     - 0.4821
     - 0.06878
     - 0.06878
     - 0.4821
     - 0.4821
   * - shutdown_current
     - at most 1 uA
     - 0.003785
     - 0.09026
     - 0.2198
     - 0.02437
     - 0.00252
     - 0.1231
     - 0.002196
     - 0.4054
     - 0.00216
     - 0.002162
     - 0.3911
     - 0.406
   * - discharge_time
     - at most 30 ms
     - 2.555
     - 12.33
     - 9.418
     - 2.143
     - 7.819
     - 3.471
     - 8.47
     - 3.324
     - 8.47
     - 8.47
     - 3.324
     - 3.324
   * - current_limit
     - 75 to 150 mA
     - 93.28
     - 96.84
     - 101.3
     - 98.27
     - 88.38
     - 105.1
     - 89.66
     - 103.6
     - 86.43
     - 89.66
     - 103.6
     - 107.8
   * - short_circuit
     - 75 to 150 mA
     - 97.78
     - 101.5
     - 105.6
     - 102.8
     - 91.93
     - 109.3
     - 93.53
     - 107.7
     - 89.98
     - 93.53
     - 107.7
     - 112.1
   * - limit_release
     - at most 40 mV
     - 10.27
     - 16.84
     - 19.23
     - 11.03
     - 11.12
     - 18.95
     - 12.48
     - 17.08
     - 11.36
     - 11.94
     - 18.01
     - 18.96
   * - current_limit_dropout
     - at least 55 mA
     - 84.12
     - 93.49
     - 98.18
     - 88.45
     - 86.42
     - 95.08
     - 87.21
     - 94.33
     - 84.12
     - 87.21
     - 94.33
     - 98.18
   * - driver_reach
     - at least 1.35 x
     - 2.322
     - 1.747
     - 1.988
     - 2.626
     - 1.796
     - 2.55
     - 1.822
     - 2.482
     - 1.664
     - 1.822
     - 2.482
     - 2.708
   * - driver_reach_dropout
     - at least 1.35 x
     - 1.41
     - 1.365
     - 1.571
     - 1.628
     - 1.548
     - 1.432
     - 1.489
     - 1.515
     - 1.41
     - 1.489
     - 1.515
     - 1.571
   * - reverse_current
     - at most 50 mA
     - 27.41
     - 12.64
     - 20.95
     - 43.41
     - 36.76
     - 16.96
     - 35.9
     - 17.85
     - 26.5
     - 33.48
     - 20.71
     - 17.9
   * - reverse_hold
     - at most 100 uA
     - 6993
     - 7443
     - 8586
     - 8473
     - 8078
     - 7693
     - 6996
     - 8580
     - 6993
     - 6996
     - 8580
     - 8586
   * - tsd_trip
     - 130 to 180 C
     - 168.5
     - 170.5
     - 141.5
     - 138.5
     - 147.5
     - 162.5
     - 175.5
     - 134.5
     - 170.5
     - 175.5
     - 134.5
     - 138.5
   * - tsd_release
     - 15 to 35 C
     - 29
     - 27
     - 26
     - 27
     - 27
     - 27
     - 26
     - 28
     - 27
     - 26
     - 28
     - 27
   * - tsd_hold_above_release
     - at most 0.5
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - tsd_hold_below_trip
     - at most 0.5
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - line_step_fast
     - at most 40 mV
     - 30.48
     - 31.48
     - 30.32
     - 29.46
     - 30.42
     - 30.74
     - 30.84
     - 31.46
     - 31.14
     - 29.98
     - 31.48
     - 30.34
   * - trim_open
     - at most 0.5 mV
     - 2.018e-06
     - 1.148e-06
     - 1.091e-05
     - 1.041e-05
     - 6.767e-07
     - 2.576e-06
     - 1.353e-05
     - 1.01e-07
     - 9.264e-06
     - 1.353e-05
     - 1.01e-07
     - 4.693e-07
   * - trim_open_current
     - at most 1 uA
     - 9.237e-08
     - 2.132e-08
     - 9.77e-08
     - 9.237e-08
     - 1.172e-07
     - 1.35e-07
     - 8.704e-08
     - 2.487e-07
     - 2.22e-07
     - 8.704e-08
     - 2.487e-07
     - 2.132e-07
