# gloam-rail

A trimmed, low-noise **1.2 V, 50 mA low-dropout regulator**, a hard macro on IHP SG13G2 (3.3 V
sg13_hv devices, rppd resistors, cap_cmim capacitors) for a Wi-Fi module's core rail. VIN 1.6 to
3.3 V (1.4 V in dropout), -40 to 85 C, 0 to 50 mA, 4.7 to 22 uF off chip with low ESR. Five static
trim pins move the output in 2.5 mV steps over +/-38.75 mV. The loop is held by **adaptive
positive-feedback compensation** (after Jiang et al., "A High-Loop-Gain Low-Dropout Regulator with
Adaptive Positive Feedback Compensation Handling 1-A Load Current", Electronics, 2022): a
load-tracking non-inverting driver, an inverting adaptive buffer in series with Cc, and Cf = 3 Cc,
so no ESR zero is needed.

Status: every block is transistors; the error amplifier, driver, buffer, sense mirror and
compensation array are drawn (gdstk on the kit's PCells, `layout/`) and pass DRC and LVS in their own
configurations, and every locked row is met at the three corners with those five leaves
extracted, the behavioural model's row included. The pass device and the divider stay schematics.
The modes (enable with output discharge, soft start, current limit, thermal shutdown and
reverse-current protection) are transistor blocks, still schematics, held by project rows at
every corner, and ride through 1 us supply steps. Open, in `signoff/pending`, which CI prints:
the current out of a collapsed VIN while another supply holds VOUT, the soft start's dip after an
EN edge at load and after a brown-out at no load, and the phase margin at VIN 3.3 V near 1 mA
(every process at -40 C, and typical transistors at 27 C). The datasheet is `doc/datasheet.rst`.

![drawn core](doc/core.png)

## Block diagram

```
 VREF (0.4 V) ─►┐ ldo_ea: PMOS-input folded cascode                                 VIN
 FB ───────────►┤  pair ─► fold ─ M4B ─► V1 ─► ldo_drv ─► VG ─► ldo_pass: Mp (1000 units) ─► VOUT ─► load, COUT
 IBIAS (1 uA) ─►┘  (PTAT PB, NB)    ▲         ▲  M6 on 10 kohm    │      + 15 uA bleeder            │
                                  CFN         │  steals I1 from   ├─► ldo_sense Ms1 (diode on VG)  │
                                    │         │  M7A; M7B = 26 x  └─► ldo_sense Ms2 (2 units)      │
                                    │         │                         │                        │
                                    │         │                         ▼                        │
                                    │         └── Cc ── Rzc ∥ Cs ── BUF ◄── ldo_buf: M8 diode    │
                                    │            (48 units)                  + 3 uA floor        │
                                    └── Rzf ── Cf (144 units = 3 Cc)────────────────────────────┘
                                        (ldo_caps: Cf, Cc, Rzf, Cs; ldo_buf: Rzc)
 VOUT ─► ldo_div: rppd string, 32 taps, 5-level NMOS tree mux, 5 inverters on VIN, TRIM4..0 ─► FB
                 (weak pull-downs: an open trim pin reads 0)

 modes, a few static gates on VIN:
 EN ─► ldo_en: MN1's threshold with hysteresis, 300 um pull-down ─► ON, OFF: bias off, VG to VIN,
       VOUT to VSS through XSDO
 FB ─► ldo_ss: 6.2 pF ramp from FB into the amplifier's third input SS; held ~60 us after the bias
       starts, ~7 us after EN rises and while HOT; MPD off while SS is low
 VG ◄─ ldo_ilim: MR, one pass finger, against 88 uA from IBIAS; its excess lifts VG (86 to 108 mA)
 VG ◄─ ldo_tsd: PTAT drop on 2 Mohm against a weak-inversion PMOS ─► HOT: VG to VIN, SS reset
 VG ◄─ ldo_rev: VOUT above VIN lifts VG to VOUT and moves the pass well VW from VIN to VOUT
```

The driver is non-inverting (V1 up, VG up) and tracks the load through the Ms1 replica; the buffer
is inverting (VG up, BUF down) with an output resistance 1/gm8 that tracks the load through Ms2.
Cc returns the buffer's signal to V1 (a Miller loop around the driver that splits the gate pole),
with its own zero 1/(Rzc Cc); Cf returns VOUT to the amplifier's cascode node CFN through Rzf.
The bias currents come from IBIAS through a delta-VGS cell over an rppd, so they go as T/R and the
loop's weak-inversion gm follows 1/R as the zero does. A Metal1 plate on BUF under the Cc group
takes Cc's bottom-plate capacitance off V1.

## Results

**Run W** is `.ci/run` in a clean clone of commit c65f67e (an empty HOME, a copy of the shared
folder beside it), 2026-12-25, on this machine's 8 cores with nothing else running: exit 0 in 19 min 3 s, 120.5 min
user and 1.9 min sys, so 122.4 core-minutes of CPU (the budget is 130); 309 tests passed; ldo
SIGNOFF OPEN (its rows in `signoff/pending`), the five drawn leaves SIGNOFF PASS, crossings SIGNOFF
OPEN (the phase margin at the cold 3.3 V crossings, pending), mismatch SIGNOFF PASS.
**Run Y** is `.ci/run` the same way on commit 9b1205c, 2026-12-26: exit 0 in 35 min 1 s, 229.9
core-minutes (227.6 user, 2.3 sys); the datasheet's ground current comes from it. **Run Z** is the same on
commit 839af5d, 2026-12-26, under `env -i` with only PATH, PDK_ROOT and an empty HOME: exit 0 in
37 min 4 s, 241.3 core-minutes (238.9 user, 2.4 sys). **Run P** is run Z's command pinned to two
cores (`taskset -c 0,1`): exit 0 in 102 min 47 s, 202.3 core-minutes (200.5 user, 1.8 sys). All
three passed 309 tests with run W's verdicts, and all three are past the 130 core-minute budget,
which is not met now. The commits after 7db8c14, whose clean-clone `.ci/run` took 112.7 core-minutes
on 2026-12-25, change only how the Python packages are installed (Makefile, .ci/run), documents and
the reasons of pending rows; on this machine on 2026-12-26 one point of the ldo stability bench at
tt took 5.8 s of ngspice CPU on one core, 6.1 s on two and 7.5 s spread over eight, against 4.75 s a
run over three corners in doc/bench_time.rst (doc/failures.rst item 93).
The tables give run W's figures. **Run V** ran the same configurations on commit 2986389, with
`make crossings-modes` beside it, and measured each bench's CPU time (doc/bench_time.rst); the
figures of earlier designs and the runs that made them are in doc/datasheet.rst and
doc/design_review.rst. Source "extracted" means the five drawn leaves from their extracted
netlists (capacitance only) with the other blocks as schematics and the wire loads between blocks
estimated (signoff labels such runs "schematic" because not every block is drawn); "model" means
the Verilog-A model fitted to that corner's block runs. "All corners" is the worst over tt,
ss_cold (ss, 1.6 V, -40 C) and ff_hot (ff, 3.3 V, 85 C).

| Row | Limit | tt | All corners | Source | Status |
|---|---|---|---|---|---|
| regulation_typical: \|VOUT - 1.200 V\| after power-up, code 16 | <= 12 mV | 1.27 mV (0 mA, 4.7 uF) | (tt only) | extracted, run W | met |
| regulation: the same at every corner | <= 12 mV | 1.27 mV | 1.29 mV (ss_cold, 0 mA, 4.7 uF) | extracted, run W | met |
| trimmed_accuracy: after trim, 20 mismatch samples | <= 12 mV | 1.42 mV | 1.45 mV (ff_hot) | extracted, run W | met |
| untrimmed_spread: code 16, 27 C, 3 sigma about the mean | datasheet | -1.87 to +4.43 mV | -1.91 to +4.44 mV | extracted, run W | stretch, printed |
| dropout at 50 mA, 1.4 V against 1.8 V | <= 1 % | -0.003 % | -0.003 % (ss_cold) | extracted, run W | met |
| phase_margin: 0 to 50 mA, 4.7 and 22 uF, breaks at FB and V1 | >= 45 deg | 58.3 deg (1 mA, 22 uF) | 47.5 deg (ff_hot, 0 mA, 22 uF) | extracted, run W | met |
| noise: 10 Hz to 100 kHz at 10 mA | <= 80 uVrms | 34.8 uV | 36.1 uV (ff_hot, 4.7 uF) | extracted, run W | met |
| noise_stretch | <= 60 uVrms | 34.8 uV | 36.1 uV | extracted, run W | met (stretch) |
| psr_1k: 1 kHz, 50 mA, 1.8 V | >= 50 dB | 71.0 dB | 70.8 dB (ss_cold, 22 uF) | extracted, run W | met |
| psr_100k | >= 40 dB | 28.4 dB | 26.9 dB (ss_cold, 4.7 uF) | extracted, run W | missed (stretch) |
| load_step: 0.5 -> 50 -> 0.5 mA and a second step | <= 40 mV | 15.5 mV | 16.0 mV (ff_hot, 22 uF) | extracted, run W | met |
| quiescent: no load, from a transient | <= 60 uA | 53.1 uA | (tt only) | extracted, run W | met |
| model_load_step: model against transistors, worst of four steps | <= 20 % | 3.07 % (4.7 uF) | 3.70 % (ff_hot, 4.7 uF) | model and extracted, run W | met |
| model_phase_margin (project row): the model's worst margin | >= 45 deg | 55.3 deg (4.7 uF) | 52.6 deg (ff_hot, 22 uF) | model, run W | met |
| line_transient (project row): VIN 1.6 <-> 3.3 V in 10 us | <= 20 mV | 13.3 mV (50 mA) | 15.8 mV (ss_cold, 50 mA) | extracted, run W | met (stretch) |

The modes (project rows of `signoff/ldo.toml` and `signoff/mismatch.toml`, every corner, run W):

| Row | Limit | tt | All corners | Source | Status |
|---|---|---|---|---|---|
| phase_margin with the modes and N = 26 | >= 45 deg | 58.3 deg (1 mA) | 47.5 deg (ff_hot, 0 mA, 22 uF) | extracted, run W | met |
| line_transient (project row): VIN 1.6 <-> 3.3 V in 10 us | <= 20 mV | 13.3 mV (50 mA) | 15.8 mV (ss_cold, 50 mA) | extracted, run W | met |
| current_limit: VOUT pulled to 1.1 V | 75 to 150 mA | 95.5 mA | 86.4 to 107.8 mA | extracted, run W | met |
| short_circuit: 10 mohm to VSS | 75 to 150 mA | 98.5 mA | 90.0 to 112.1 mA | extracted, run W | met |
| current_limit_dropout: at VIN 1.4 V | >= 55 mA | 91.9 mA | 84.1 mA (ss_cold) | extracted, run W | met |
| driver_reach / driver_reach_dropout: limit cut, over the limit | >= 1.35 x | 1.99 / 1.50 x | 1.66 / 1.41 x (ss_cold) | extracted, run W | met |
| limit_release: after the short | <= 40 mV | 15.2 mV | 19.9 mV (ff_hot) | extracted, run W | met |
| current_limit_mismatch / short_circuit_mismatch: 20 samples, ss_cold, operating points | 75 to 150 mA | | 80.4 / 83.5 mA lowest | extracted, run W | met |
| dropout_mismatch: 20 samples, ss_cold | <= 1 % | | -0.0006 % worst | extracted, run W | met |
| tsd_no_trip_mismatch: 20 samples, ss_cold and ff_hot | >= 125 C | | 137.5 C lowest trip | extracted, run W | met |
| softstart_rise: 10 to 90 % | 0.36 to 1.0 ms | 0.600 ms | 0.564 to 0.602 ms | extracted, run W | met |
| inrush: above the load, 22 uF | <= 60 mA | 48.8 mA | 48.8 mA (tt) | extracted, run W | met |
| softstart_monotonic | <= 5 mV | 0.09 mV | 0.30 mV (ff_hot) | extracted, run W | met |
| softstart_dip_brownout: after VIN returns from 50 us at 1.0 V | <= 5 mV | 1.70 mV (0 mA, 4.7 uF) | 15.0 mV (ff_hot, 0 mA, 4.7 uF); 1.15 mV worst at 50 mA | extracted, run W | missed at no load, pending |
| softstart_dip_enable: after EN returns from 100 us low | <= 5 mV | 27.2 mV (50 mA, 4.7 uF) | 38.0 mV (ff_hot, 50 mA, 4.7 uF); 0.21 mV worst at no load | extracted, run W | out of reach at load by analysis, pending |
| line_step_fast: VIN 1.6 <-> 3.3 V in 1 us, soon after power-up and settled, 4.7 uF | <= 40 mV | 30.7 mV (0 mA) | 30.7 mV (tt, 0 mA); HOT never set, no soft-start reset | extracted, run W | met |
| reverse_hold: VOUT held at 1.2 V by another supply, VIN at 0.5 and 0 V | <= 100 uA | 7.6 mA | 8.6 mA (ff_hot) | extracted, run W | missed, pending |
| en_rising / en_falling / en_hysteresis | <= 1.0 / >= 0.4 V / >= 50 mV | 0.708 / 0.579 V, 129 mV | 0.774 V (ff_hot) / 0.555 V (ff_hot), 94.8 mV (ss_cold) | extracted, run W | met |
| en_pin_current / shutdown_current | <= 1 uA | 0.107 / 0.046 uA | 0.482 / 0.392 uA (ff_hot) | extracted, run W | met |
| discharge_time: 22 uF to 0.1 V | <= 30 ms | 6.88 ms | 8.47 ms (ss_cold) | extracted, run W | met |
| reverse_current: VIN 1.8 -> 0 V in 1 us, 22 uF | <= 50 mA | 26.7 mA | 27.5 mA (ss_cold) | extracted, run W | met |
| tsd_trip / tsd_release | 130 to 180 C / 15 to 35 C | 156.5 C / 27 C | 138.5 to 170.5 C / 27 C | extracted, run W | met |
| tsd_hold_above_release / tsd_hold_below_trip: 1 ms from the edge state | <= 0.5 flips | 0 | 0 | extracted, run W | met |

Every operating-point bench starts Newton from bench/opguess.sp, the node voltages of a solved
point at ss_cold and 50 mA (`make opguess`); without it the mode blocks sent most points through
gmin and source stepping, and the trim bench alone outgrew CI's time (doc/failures.rst, items 64
and 68). The nodesets are released before the solution, so each bench still finds its own DC
point; rerun `make opguess` and commit the file after a change of the circuit's nodes.

The model against the transistors, run W: the load step agrees within 2.2 to 3.7 % over the three
corners and both capacitors, and the model's own worst margin is 52.6 deg (ff_hot, 0 mA, 22 uF)
against 47.5 deg on the transistors at the same point (doc/datasheet.rst, "Behavioural model").

Design targets of this stage (not locked rows):

| Target | Figure | Met |
|---|---|---|
| phase margin >= 55 deg at every corner | 47.5 deg worst (ff_hot, 0 mA, 22 uF), run W | no |
| phase margin >= 55 deg at every crossing | 36.5 deg, the worst of the loads that the crossings row runs (0, 0.1, 0.5 and 50 mA; ss_cold_hv, 0.5 mA, V1 break), run W; lower near 1 mA at 3.3 V, which that row does not run (29.5 deg at ss_cold_hv, 1 mA; run X, doc/failures.rst item 90); 53.3 deg before the modes, at the same loads | no |
| phase margin >= 55 deg over 20 mismatch samples, 0 mA, 1.8 and 3.3 V | 58.1 deg worst, run W | yes |
| gain margin >= 10 dB | 11.2 dB worst at the corners (ss_cold, 50 mA, 4.7 uF; run W), 9.0 dB at the crossings (ff_cold_hv, 50 mA, 4.7 uF; run W) | no |
| no-load current <= 54 uA at tt | 53.1 uA, run W | yes |
| no-load current <= 60 uA in every mismatch sample, 1.8 and 3.3 V | 51.0 to 58.4 uA, run W | yes |
| power-up error <= 9.6 mV | 1.29 mV worst at the corners, 1.25 mV at the four crossings that the row holds, run W | yes |

The drawn leaves' own rows (their configurations in run W): amplifier gain 87.3 dB worst (>= 60),
driver clamp threshold 2.90 to 2.95 x I1 (2.5 to 3.5), Rzc 1.16 to 1.38 Mohm (1.14 to 1.40), sense
ratio 2.000 (1.98 to 2.02), Cf/Cc 3.0004 (2.97 to 3.03). Areas: ldo_caps 2.46 x 10^5 um2, ldo_ea
19,900 um2, ldo_drv 3,600 um2, ldo_buf 3,330 um2, ldo_sense 550 um2. Four planted faults are
caught in run W: the pass device's length slip (power-up row), a bleeder sized as one unit (the
model's phase-margin row, 38.8 deg at ff_hot with 22 uF, and below 45 deg at every corner in
``signoff sim`` runs on a patched copy), the thermal comparator's hysteresis fed back with the
wrong sign (tsd_release) and a cut gate strap in the sense mirror (LVS). The full per-point figures are in each run's `build/signoff/CONFIG/spec/values.csv` (not
committed).

## Commands

    make sim        # the main job: installs the Python packages, then power-up at the typical corner
    make check      # what CI runs: tests, layout, rule script, every signoff configuration
    make layout     # the drawn leaves to build/gds/CELL.gds (never committed)
    make crossings  # outside CI: loop, start-up and block benches at the range crossings
    make crossings-modes  # outside CI: the mode benches at the range crossings, judged by signoff
    make benchtime  # outside CI: each bench's CPU time over its points, to doc/bench_time.rst
    make plan       # the floorplan and doc/core.png
    make datasheet  # outside CI: the datasheet's curves to doc/figures/ (F="psr noise" for some)

While designing: `make bench B=stability C=ss_cold` runs one bench at one corner (through
`signoff sim`), `make block D=bench/blocks/ea_ol.sp C=tt` one block bench.

The project needs **signoff**, its sign-off command (`signoff help`), ngspice 45, OpenVAF, Magic,
netgen, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, and NumPy, SciPy, gdstk and matplotlib
from the package registry (`.ci/run` and `make sim` install them). Only a last line of **SIGNOFF PASS** from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which is not a
sign-off.

## Layout of the repository

- `circuit/`: one subcircuit a file (ldo_ea, ldo_drv, ldo_sense, ldo_pass, ldo_buf, ldo_caps,
  ldo_div, and the modes ldo_en, ldo_ss, ldo_ilim, ldo_tsd, ldo_rev); `ldo_top.sp` wires them (not a listed cell), `wireload.sp` holds the estimated wire
  loads; `gen_div.py` writes `ldo_div.sp`, `gen_caps.py` writes `ldo_caps.sp`.
- `bench/`: the regulator's benches (plain ngspice decks, `fixture.sp` around the macro, which
  drives EN high through 1 kohm); the modes' benches are `enable.sp`, `discharge.sp`,
  `softstart.sp`, `ilim.sp`, `tsd.sp`, `tsd_trip.sp`, `reverse.sp`, `reverse_hold.sp`,
  `line_step_fast.sp`, `trim_open.sp` and `dropout_limit.sp`; `crossings_modes` writes the
  configuration that runs them at the range crossings (`make crossings-modes`);
  `bench/blocks/`: block benches used while designing, run by `bench/blocks/run`;
  `bench/model/`: the block runs that the model is fitted to.
- `model/ldo.va`: the behavioural model (Verilog-A for OpenVAF).
- `gloam/`: the trim procedure (`trim.py`), the trim bench (`trim_bench.py`) with its ngspice
  runner (`spice.py`), and the measurements the benches' scripts make (`loopgain.py`,
  `measure.py`, `noise_share.py`, reading ngspice's tables through `wrdata.py`), the model bench
  (`model_bench.py`) with its fits (`fit.py`), the model's long records (`records.py`), and the
  benches' CPU time (`benchtime.py`); `tests/`: their tests, with their inputs in `tests/cases/`.
- `layout/`: `core.py` writes the drawn leaves (one module a block), `kit.py` makes the kit's PCells,
  `rules.py` measures LU.b and the wide-metal spacing on every written GDS, `plan.py` the floorplan.
- `signoff/`: `ldo.toml` (the configuration), `ldo.limits.toml` (the specification's locked rows),
  one kind-analog configuration a drawn leaf, `crossings.toml`, `mismatch.toml`, and `pending`.
- `tests/faults/`: the planted faults, each a patch.
- `doc/`: `datasheet.rst`, `design_review.rst` (the review findings and what covers each),
  `failures.rst`, `crossings.rst`, `bench_time.rst` (written by `make benchtime`), `core.png`
  (written by `layout/plan.py`), and `figures/`, the datasheet's curves, written by `figures.py`
  (`make datasheet`).
