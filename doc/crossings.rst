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

``bench/crossings_modes -b enable -b ilim -b tsd -b tsd_trip -b reverse -b trim_open`` on commit
4d27827 (the circuits of the CI run, run U in the README), 2026-12-25, 43 min on 3 cores: every
mode bench but the soft start, at all twelve crossings, each judged against its own rows of
signoff/ldo.toml. The soft-start bench was not run at the crossings (about 3 CPU-hours); it is
still to be run with ``make crossings-modes``. No figure that was printed is past its limit. What
could not be read:

- enable: the bench stopped with "timestep too small" at VIN as EN crossed its threshold at
  ff_hot_lv (13.50 ms), sf_cold_lv (15.41 ms) and ss_pass_bcs (13.77 ms), as it once did at
  ss_cold (doc/failures.rst, items 63 and 70); at ss_hot_lv VOUT never fell below 0.1 V after EN
  went low, so the discharge time and the figures after it were not printed;
- tsd_trip: at ff_pass_wcs and split_rw_cb_ff the swept-down release was not found, so neither
  trip nor release was printed there;
- tsd: its end-state figures are printed as ranges over the bench's two cases, which the script
  reads as unparsed; its rows were read.

Reverse current is highest at ff_cold_hv (43.4 mA, limit 50) and sf_cold_lv (36.8 mA); the
driver's reach in dropout is least at ss_hot_lv (1.365 x, limit 1.35).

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
     - -
     - -
     - 0.8225
     - -
     - 0.7897
     - -
     - 0.774
     - 0.7603
     - 0.7604
     - 0.7739
     - 0.774
   * - en_falling
     - at least 0.4 V
     - 0.7371
     - -
     - -
     - 0.6474
     - -
     - 0.5721
     - -
     - 0.5544
     - 0.6661
     - 0.6656
     - 0.5546
     - 0.5544
   * - en_hysteresis
     - at least 50 mV
     - 176.1
     - -
     - -
     - 175
     - -
     - 217.7
     - -
     - 219.6
     - 94.2
     - 94.85
     - 219.3
     - 219.6
   * - en_pin_current
     - at most 1 uA
     - 0.6058
     - -
     - -
     - 0.7861
     - -
     - 0.454
     - -
     - 0.4821
     - 0.06878
     - 0.06878
     - 0.4821
     - 0.4821
   * - shutdown_current
     - at most 1 uA
     - 0.003784
     - -
     - -
     - 0.02437
     - -
     - 0.1232
     - -
     - 0.4055
     - 0.00216
     - 0.002164
     - 0.3912
     - 0.4063
   * - discharge_time
     - at most 30 ms
     - 2.555
     - -
     - -
     - 2.143
     - -
     - 3.471
     - -
     - 3.324
     - 8.471
     - 8.47
     - 3.324
     - 3.324
   * - reverse_current
     - at most 50 mA
     - 27.52
     - 12.64
     - 20.91
     - 43.42
     - 36.77
     - 16.97
     - 35.9
     - 17.86
     - 26.73
     - 33.5
     - 20.72
     - 17.92
   * - current_limit
     - 75 to 150 mA
     - 93.28 to 93.28
     - 96.84 to 96.84
     - 101.3 to 101.3
     - 98.27 to 98.27
     - 88.38 to 88.38
     - 105.1 to 105.1
     - 89.66 to 89.66
     - 103.5 to 103.5
     - 86.43 to 86.43
     - 89.66 to 89.66
     - 103.5 to 103.5
     - 107.8 to 107.8
   * - short_circuit
     - 75 to 150 mA
     - 97.78 to 97.78
     - 101.5 to 101.5
     - 105.6 to 105.6
     - 102.8 to 102.8
     - 91.93 to 91.93
     - 109.3 to 109.3
     - 93.53 to 93.53
     - 107.7 to 107.7
     - 89.98 to 89.98
     - 93.53 to 93.53
     - 107.7 to 107.7
     - 112.1 to 112.1
   * - limit_release
     - at most 40 mV
     - 10.27
     - 17.27
     - 19.28
     - 11.03
     - 11.12
     - 19.18
     - 12.47
     - 17.75
     - 11.36
     - 11.94
     - 18.09
     - 19.65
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
     - 1.629
     - 1.548
     - 1.432
     - 1.489
     - 1.514
     - 1.41
     - 1.489
     - 1.514
     - 1.571
   * - tsd_trip
     - 130 to 180 C
     - 168.5 to 168.5
     - 170.5 to 170.5
     - 141.5 to 141.5
     - 138.5 to 138.5
     - 147.5 to 147.5
     - 162.5 to 162.5
     - 175.5 to 175.5
     - -
     - 170.5 to 170.5
     - 175.5 to 175.5
     - -
     - 138.5 to 138.5
   * - tsd_release
     - 15 to 35 C
     - 29 to 29
     - 27 to 27
     - 26 to 26
     - 27 to 27
     - 27 to 27
     - 27 to 27
     - 26 to 26
     - -
     - 27 to 27
     - 26 to 26
     - -
     - 27 to 27
   * - tsd_hold_above_release
     - at most 0.5 edges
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
     - at most 0.5 edges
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
   * - trim_open
     - at most 0.5 mV
     - 0.0003875
     - 1.124e-06
     - 1.274e-05
     - 0.0003883
     - 6.606e-07
     - 5.527e-05
     - 1.422e-05
     - 6.62e-08
     - 0.0001003
     - 1.422e-05
     - 6.62e-08
     - 2.051e-05
   * - trim_open_current
     - at most 1 uA
     - 1.108e-06
     - 5.684e-08
     - 2.043e-07
     - 2.302e-06
     - 6.928e-08
     - 2.132e-08
     - 6.573e-08
     - 1.066e-07
     - 5.933e-07
     - 6.573e-08
     - 1.066e-07
     - 2.274e-07
