gloam-rail: 1.2 V, 50 mA low-noise LDO macro
==============================================

gloam-rail is a trimmed, low-noise linear regulator for the 1.2 V core rail of a Wi-Fi module, built
as a hard macro on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), rppd resistors
and cap_cmim capacitors. It regulates 1.2 V from a 1.6 to 3.3 V supply at 0 to 50 mA and stays
stable with 4.7 to 22 uF of low-ESR ceramic capacitance off chip, without relying on the
capacitor's ESR zero. Five static trim pins set the output in 2.5 mV steps.

The loop uses adaptive positive-feedback compensation after Jiang et al., "A High-Loop-Gain
Low-Dropout Regulator with Adaptive Positive Feedback Compensation Handling 1-A Load Current"
(Electronics, 2022). A non-inverting driver tracks the load through a replica of the pass device,
an inverting adaptive buffer sits in series with the Miller capacitor Cc, and a feedback capacitor
Cf = 3 Cc returns VOUT to the amplifier's cascode node.

Block diagram
-------------

::

   VREF (0.4 V) ─►┐ ldo_ea: PMOS-input folded cascode                                VIN
   FB ───────────►┤  pair ─► fold ─ M4B ─► V1 ─► ldo_drv ─► VG ─► ldo_pass: Mp ─────────► VOUT
   IBIAS (1 uA) ─►┘  (PTAT PB, NB)   ▲         ▲   M6 steals I1   │     + 15 uA bleeder    │
                                    CFN        │   from M7A;      ├─► ldo_sense Ms1 (diode) │
                                     │         │   M7B = 10 M7A   └─► ldo_sense Ms2 (2 units)
                                     │         │                        │                  │
                                     │         └── Cc ── Rzc ∥ Cs ── BUF ◄── ldo_buf: M8     │
                                     └── Rzf ── Cf (= 3 Cc) ─────────────────────────────────┘
   VOUT ─► ldo_div: rppd string, 32 taps, NMOS tree mux on TRIM4..0 ─► FB

The error amplifier (ldo_ea) compares the divider's tap FB with VREF and drives V1. The driver
(ldo_drv) is non-inverting: V1 rising lets M6 take more of I1 from the mirror M7A/M7B, which pulls
the pass gate VG down less, so the pass current falls. Ms1, one finger of the 1000-finger pass
device, is the diode that VG sits on, so the gate's impedance and the driver's gain follow the load.
Ms2 feeds the buffer (ldo_buf), whose output BUF moves opposite to VG with an impedance 1/gm8 that
also follows the load. Cc returns BUF to V1 through Rzc, which splits the gate pole from V1, and Cf
returns VOUT to the cascode node CFN through Rzf. Two clamps keep V1 inside its working range during
load steps, and a pull-down MPD drains an overshoot once V1 reaches its upper clamp.

The bias currents are derived from IBIAS by a delta-VGS cell over an rppd resistor, so they scale as
T/R and the loop's weak-inversion transconductances track the compensation zero over temperature
and process.

Pins
----

============== ========= =============================== ==============================================
Pin            Direction Level                           Function
============== ========= =============================== ==============================================
VIN            supply    1.6 to 3.3 V (1.4 V in dropout)  Supply of the pass device and of the control
VSS            ground    0 V                             Ground and substrate
VOUT           output    1.200 V, 0 to 50 mA             Regulated output; 4.7 to 22 uF to VSS off chip
VREF           input     0.400 V                         Reference, gate input (PMOS pair)
IBIAS          input     1 uA into the pin, about 0.6 V  Bias current, sunk by an NMOS diode to VSS
TRIM4..TRIM0   input     VSS or VIN, static              Output trim code, TRIM4 the most significant;
                                                         an open pin reads 0 (weak pull-down, tens of nA)
EN             input     >= 1.0 V on, <= 0.4 V off       Enable; off turns the regulator and its bias
                                                         off and discharges VOUT; an open pin reads off
============== ========= =============================== ==============================================

Operating conditions
--------------------

========================================= ============== ====================================
Parameter                                 Range          Note
========================================= ============== ====================================
Supply VIN                                1.6 to 3.3 V   regulation rows; 1.4 V for dropout
Junction temperature                      -40 to 85 C
Load current                              0 to 50 mA
Output capacitor COUT                     4.7 to 22 uF   ceramic, ESR 5 mohm and ESL 1 nH in
                                                         every bench
Input capacitor CIN                       1 uF           0.1 ohm source impedance in the benches
Reference VREF                            0.400 V        10 kohm and 100 pF source in the benches
Bias IBIAS                                1 uA           from a PMOS source on VIN
========================================= ============== ====================================

Electrical characteristics
--------------------------

VIN is the corner's supply (tt 1.8 V, 27 C; ss_cold 1.6 V, -40 C; ff_hot 3.3 V, 85 C, with the
rppd and cap_cmim corners that go with each) unless the conditions fix it; COUT is 4.7 and 22 uF,
trim code 16 unless the row says otherwise. Min and max are over the three corners and the listed
conditions, typ is tt. Every figure is from ngspice on the five drawn leaves extracted (capacitance
only) with ldo_pass and ldo_div as schematics and estimated wire loads between the blocks; signoff
reports such runs as "schematic" because two blocks are not drawn. The runs are:

- run C: ``signoff run signoff/ldo.toml`` on commit 35b8cf9, SIGNOFF PASS, 14 min 41 s;
- run L: ``signoff sim signoff/ldo.toml linestep`` on commit 1c69db9;
- run M: ``signoff sim signoff/ldo.toml model`` on commit 1c69db9 (model against transistors);
- run Y: ``.ci/run`` on a clean clone of commit 9b1205c, 2026-12-26, with the mode blocks in place
  (ground current and current efficiency).

The circuits are the same in runs C, L and M; only the model and the benches' printing changed
between 35b8cf9 and 1c69db9. The CI run on commit b03cb10 (``.ci/run`` in a fresh clone,
20 min 33 s, every configuration SIGNOFF PASS) reproduced every figure of runs C, L and M to the
printed digits. Run W, ``.ci/run`` on a clean clone of commit c65f67e (2026-12-25), with the mode
blocks in place, gives the modes' characteristics below and the model's present agreement. The
tables of this section come from run C, on the design before the mode blocks, except the ground
current and the current efficiency, which are run Y's: they include the current limit's replica MR,
one of the pass device's 1000 fingers, which passes 1/1000 of the load current from VIN to VSS,
about 50 uA at 50 mA. With the modes in place the locked rows' run W figures are in the README
(phase margin 47.5 deg worst at ff_hot, 0 mA, 22 uF, and the gain margin 11.2 dB worst, against run
C's table below). The other rows were not redone from run W.

.. list-table::
   :header-rows: 1
   :widths: 28 30 8 8 8 7 11

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Output error after power-up, \|VOUT - 1.200 V\|
     - VIN ramp 0 to VIN in 100 us, read 2 ms later; 0 and 50 mA
     - 1.08
     - 1.25
     - 4.58
     - mV
     - C
   * - Untrimmed output, VOUT - 1.200 V
     - code 16, 27 C, 1.8 V, 1 mA; 20 mismatch samples, 3 sigma about the mean
     - -1.90
     - +1.33
     - +4.53
     - mV
     - C
   * - Accuracy after trim
     - code chosen at 27 C; VIN 1.6 to 3.3 V, 0 to 50 mA, -40 to 85 C; 20 samples a corner
     - 0.14
     -
     - 1.40
     - mV
     - C
   * - Trim step
     - codes 0 to 31
     -
     - 2.5
     -
     - mV
     - divider table
   * - Trim range, VOUT at codes 0 and 31
     - VREF 0.400 V, no offset; code 16 gives 1.2012 V
     - 1.1612
     -
     - 1.2387
     - V
     - divider table
   * - Dropout, VOUT(1.4 V) against VOUT(1.8 V)
     - 50 mA, 4.7 uF
     - -0.0032
     - -0.0031
     - -0.0028
     - %
     - C
   * - Dropout voltage, VIN - VOUT where VOUT leaves regulation
     - 50 mA, tt only
     -
     - 0.13
     -
     - V
     - figure vin_sweep
   * - Line regulation
     - VIN 1.6 to 3.3 V, 0 and 50 mA, 27 C, 20 samples a corner
     - -0.20
     - -0.11
     - -0.05
     - mV/V
     - C (trim bench)
   * - Load regulation
     - 0 to 50 mA, VIN 1.6 and 3.3 V, 27 C, 20 samples a corner
     - -0.02
     - -0.01
     - 0.00
     - mV
     - C (trim bench)
   * - Quiescent current, no load, bias included
     - from a transient, tt
     -
     - 53.3
     -
     - uA
     - C
   * - Ground current at 50 mA, bias included
     - VIN 1.8 V
     - 244.6
     - 253.2
     - 262.1
     - uA
     - Y
   * - Current efficiency at 50 mA
     - ILOAD / (ILOAD + ground current), VIN 1.8 V
     - 99.48
     - 99.50
     - 99.51
     - %
     - Y
   * - PSR at 1 kHz
     - 50 mA, VIN 1.8 V
     - 73.0
     - 73.3
     - 74.8
     - dB
     - C
   * - PSR at 100 kHz
     - 50 mA, VIN 1.8 V; 4.7 uF (22 uF)
     - 26.1 (35.7)
     - 27.7 (37.7)
     - 29.4 (39.8)
     - dB
     - C
   * - Output noise, 10 Hz to 100 kHz, reference excluded
     - 10 mA; 4.7 uF (22 uF)
     - 32.1 (22.4)
     - 34.8 (23.9)
     - 36.1 (24.9)
     - uVrms
     - C
   * - Load step, largest excursion
     - 0.5 to 50 mA and back twice, 1 us edges; 4.7 uF (22 uF)
     - 15.9 (11.4)
     - 16.9 (13.5)
     - 17.6 (15.3)
     - mV
     - C
   * - Line step, largest excursion
     - VIN 1.6 to 3.3 V and back, 10 us edges, 4.7 uF; 0 mA (50 mA)
     - 10.9 (11.9)
     - 12.0 (13.4)
     - 13.3 (14.7)
     - mV
     - L
   * - Start-up, settling into +/-12 mV after VIN settles
     - 4.7 uF (22 uF), 0 and 50 mA
     - 11 (245)
     - 36 to 72 (479 to 493)
     - 149 (821)
     - us
     - C
   * - Start-up overshoot
     - 4.7 uF (22 uF), 0 and 50 mA
     - 1.2 (2.2)
     - 2.3 to 10.0 (5.3 to 13.0)
     - 12.4 (18.6)
     - mV
     - C
   * - Phase margin, breaks at FB and V1
     - 0, 0.1, 0.5, 1, 10 and 50 mA; 4.7 and 22 uF
     - 55.2
     - 56.5
     - 100.2
     - deg
     - C
   * - Gain margin
     - same points
     - 15.4
     - 16.5
     -
     - dB
     - C

The typical phase margin is the least at tt (0 mA, 4.7 uF). The least margin at any corner is at
ff_hot, 0 mA, 22 uF; the least gain margin is at ss_cold, 50 mA, 4.7 uF. The PSR at 100 kHz misses
the 40 dB stretch goal with 4.7 uF. The power-up error is largest with 22 uF at no load, where the
start-up overshoot is still bleeding away through the 15 uA bleeder at the 2 ms read.

Phase and gain margin over load and capacitor (run C, degrees and dB):

============ ================ ================ ================ ================ ================ ================
COUT, corner 0 mA             0.1 mA           0.5 mA           1 mA             10 mA            50 mA
============ ================ ================ ================ ================ ================ ================
4.7 uF, tt   56.5 / 16.8      79.0 / 23.3      73.6 / 21.1      69.4 / 19.1      85.0 / 21.2      82.5 / 16.5
4.7 uF, ss   58.7 / 16.0      79.8 / 23.7      68.9 / 19.2      65.4 / 17.8      86.7 / 19.2      58.7 / 15.4
4.7 uF, ff   59.1 / 18.1      75.9 / 22.4      76.0 / 22.9      71.4 / 20.1      78.0 / 20.8      100.2 / 17.0
22 uF, tt    61.4 / 30.6      64.6 / 28.3      67.6 / 21.1      69.3 / 19.1      83.9 / 22.9      92.0 / 25.7
22 uF, ss    67.2 / 29.7      70.0 / 25.8      68.8 / 19.2      65.3 / 17.8      86.7 / 23.4      93.9 / 25.3
22 uF, ff    55.2 / 31.8      60.0 / 30.4      62.9 / 22.9      65.2 / 20.1      78.0 / 20.8      88.7 / 25.6
============ ================ ================ ================ ================ ================ ================

Modes: electrical characteristics
---------------------------------

Run W (``.ci/run`` on a clean clone of c65f67e) on the five drawn leaves extracted, with the mode
blocks as schematics; min and max are over tt, ss_cold and ff_hot (doc/design_review.rst).

======================================= =================================== ======= ======= ======= ====
Parameter                               Conditions                          Min     Typ     Max     Run
======================================= =================================== ======= ======= ======= ====
EN rising threshold (V)                 EN ramped 0 to 1.2 V in 2 ms        0.708   0.708   0.774   W
EN falling threshold (V)                EN ramped 1.2 to 0 V in 2 ms        0.555   0.579   0.666   W
EN pin current (uA)                     EN at 3.3 V through 1 kohm          0.069   0.107   0.482   W
Shutdown current from VIN (uA)          EN low, no load                     0.002   0.046   0.392   W
VOUT discharge to 0.1 V (ms)            EN low, 22 uF from 1.2 V            3.32    6.88    8.47    W
Soft-start rise, 10 to 90 % (ms)        0 mA and 24 ohm, 4.7 and 22 uF      0.563   0.601   0.601   W
Inrush above the load (mA)              22 uF, 0 mA and 24 ohm              38.4    48.7    48.7    W
VOUT dip after a brown-out (mV)         VIN 1.0 V for 50 us, 24 ohm         0.000   0.001   1.15    W
VOUT dip after a brown-out (mV)         the same, no load                   0.003   1.70    15.0    W
VOUT dip after EN low for 100 us (mV)   24 ohm                              12.2    27.2    38.0    W
Line step, 1 us edges (mV)              VIN 1.6 to 3.3 V and back, 4.7 uF   18.2    30.7    30.7    W
Current limit (mA)                      VOUT pulled to 1.1 V                86.4    95.5    107.8   W
Short-circuit current (mA)              VOUT to VSS through 10 mohm         90.0    98.5    112.1   W
Current limit at VIN 1.4 V (mA)         VOUT pulled to 1.1 V                84.1    91.9    98.2    W
Overshoot after a short (mV)            short removed, no load              10.8    15.2    19.9    W
Thermal trip (C)                        temperature swept up                138.5   156.5   170.5   W
Thermal hysteresis (C)                  trip less release                   27      27      27      W
Reverse current, peak (mA)              VIN 1.8 to 0 V in 1 us, 22 uF       20.9    26.7    27.4    W
Current out of VIN, VOUT held (mA)      VOUT 1.2 V from another supply,     7.0     7.6     8.6     W
                                        VIN at 0 V
======================================= =================================== ======= ======= ======= ====

The dip after EN returns under load cannot meet 5 mV: the bias has been off, so VOUT falls
10.6 mV/us with 4.7 uF (2.3 mV/us with 22 uF) at 50 mA until the pass device conducts again, and
the EN edge alone takes about 1 us. With VIN at 0 V and VOUT held by another supply, current flows
back into VIN through the PMOS wells and the gate pull-ups that sit on VIN; the system must not
hold VOUT up while VIN is removed, or must block that path outside the macro.

Typical performance curves
--------------------------

Each curve is drawn by ``make datasheet`` (``doc/figures.py``) from the run that its caption names.
The transistor curves are at tt from ``signoff sim`` on the extracted leaves; the curves marked
model come from the behavioural model fitted by run M, because their sweeps would be too long for
CI on transistors.

.. figure:: figures/loop_gain.png

   Loop gain and phase at the FB break, 0, 0.5 and 50 mA, 4.7 and 22 uF (transistors, tt).

.. figure:: figures/psr.png

   Supply rejection against frequency at 50 mA, VIN 1.8 V (transistors, tt).

.. figure:: figures/noise.png

   Output noise density at 10 mA (transistors, tt).

.. figure:: figures/loadstep_model.png

   Load step, the model's laid over the transistors' with 4.7 and 22 uF (run M, tt).

.. figure:: figures/startup.png

   Start-up on a 100 us VIN ramp at 0 and 50 mA, 4.7 uF (transistors, tt).

.. figure:: figures/linestep.png

   Line step, VIN 1.6 to 3.3 V and back in 10 us at 0 and 50 mA, 4.7 uF (transistors, tt).

.. figure:: figures/vin_sweep.png

   VOUT against VIN through dropout at 50 mA (transistors, tt).

.. figure:: figures/trim_codes.png

   VOUT against trim code at 27 C, 1.8 V, 1 mA (transistors, tt).

.. figure:: figures/untrimmed_spread.png

   Untrimmed output over the 20 mismatch samples at code 16 (transistors, tt).

.. figure:: figures/model_psr.png

   Supply rejection from 10 Hz to 10 MHz at every corner (model, run M), with the transistors' at tt.

.. figure:: figures/model_noise.png

   Output noise density from 10 Hz to 10 MHz at 10 mA (model, run M, tt fit).

.. figure:: figures/model_line_regulation.png

   VOUT against VIN from 1.4 to 3.3 V at 0, 10 and 50 mA (model, run M, each corner's fit).

.. figure:: figures/model_load_regulation.png

   VOUT against load from 0 to 50 mA at VIN 1.6, 1.8 and 3.3 V (model, run M, tt fit).

.. figure:: figures/model_temperature.png

   VOUT against temperature at 0 and 50 mA, VIN 1.8 V (model fitted at each of five temperatures
   on the tt process).

.. figure:: core.png

   The drawn core in plan view (``make plan``); ldo_pass and ldo_div are placed as outlines.

Functional description
----------------------

Regulation
~~~~~~~~~~

The divider ldo_div taps VOUT through a 32-tap rppd string (about 300 kohm, 4 uA at 1.2 V). The
error amplifier holds the selected tap at VREF, so VOUT = VREF / r(code) with r(16) = 1/3. The
amplifier is a PMOS-input folded cascode with a low-voltage cascode mirror; its 400 um wide input
pair runs in weak inversion so that it works down to VIN = 1.4 V at ss and -40 C. Its DC gain is
above 87 dB at every corner.

Compensation
~~~~~~~~~~~~

The pass device's gate is the low-impedance node of the driver (the diode Ms1), so its pole moves
with the load and stays above the crossover. Cc (48 MIM units, about 45 pF) from the buffer's
output to V1 splits that pole from V1, and Rzc (1.27 Mohm, bypassed by Cs) adds the zero that
restores the margin at light load. Cf (144 units, 3 Cc, about 137 pF) with Rzf (45 kohm) returns
VOUT to the cascode node CFN, which gives the fast path that holds the load step small without an
ESR zero. The stability bench breaks the loop at FB and at V1 and reports the worse of the two.

Clamps and pull-down
~~~~~~~~~~~~~~~~~~~~

A low clamp keeps V1 above about 0.59 V (tt), where M6 still controls the driver, so that V1
recovers at once after an up-step. A high clamp acts once M6 would carry 3 I1, set by ratios of
matched devices. A second copy of the high-clamp detector drives the pull-down MPD, which drains
VOUT's overshoot after a release and during start-up. The 15 uA bleeder sets the pass device's
least current, and with it the zero-load output pole.

Trim
~~~~

TRIM4..TRIM0 select one tap of the divider. Code 16 (10000b) is untrimmed, and each code moves
VOUT by about 2.5 mV, higher codes giving a higher VOUT. The pins are static CMOS inputs referred
to VIN and VSS, buffered by five inverters on VIN inside ldo_div.

Enable
~~~~~~

EN is compared with the threshold of one NMOS (MN1) against a weak load of ten long PMOS in series;
while disabled the load is ten times stronger, which gives the hysteresis. Three 100 um long
NMOS with their gates on VIN pull an open pin low. Disabled, the block turns IBIAS, NB and PB
off, lifts VG to VIN and discharges VOUT through a 40 um NMOS; the macro then draws well under
1 uA from VIN. The comparator and its two inverters run on VIN, so EN may come from any logic level
up to VIN.

Soft start
~~~~~~~~~~

A third PMOS input of the amplifier takes the lower of VREF and the ramp SS: about 3 nA from IBIAS
into 6.2 pF. While the soft start is reset, SS follows FB, so a restart ramps from wherever VOUT
is and never pulls a charged output down. The reset lasts ~60 us (110 us at 3.3 V) after the bias
starts at power-up, ~7 us after EN rises, and through a thermal trip; the pass device is held off
meanwhile, and the pull-down MPD is held off while SS is below one diode. Once SS is well above
VREF, the timer's coupling from VIN is drained, so a VIN step does not restart the ramp.

Current limit
~~~~~~~~~~~~~

MR, one finger of the pass device, sits on VG with its drain held at VOUT's level by a follower,
so it carries 1/1000 of the pass current from regulation into dropout. Its current is compared
with 88 uA mirrored from IBIAS (352 unit fingers); the excess, mirrored eight times, lifts VG.
The driver's reach with the limit's output cut is at least 1.35 times the limit at the same
corner, so the limit sets the current at VOUT = 1.1 V, into a short and in dropout.

Thermal shutdown
~~~~~~~~~~~~~~~~

A 1 : 8 NMOS pair over an rppd (a delta-VGS cell) sets a PTAT current into a 2 Mohm rppd below
VIN; a weak-inversion PMOS trips once that drop exceeds its VSG. While tripped, a share of the
cell's current is added, which gives 15 to 35 C of hysteresis. A trip lifts VG to VIN and resets
the soft start; the bias and the sensor stay on, so the comparator keeps reading the temperature.

Reverse current
~~~~~~~~~~~~~~~

When VOUT rises above VIN (VIN collapsing under a charged output), a comparator against a copy
of VIN lifts VG to VOUT, so the pass device's channel stays off, and moves the well of the pass
device and of the limit's replica from VIN to VOUT, so their drain junctions never forward.

Trim at test
------------

The trim procedure (``gloam/trim.py``) reads VOUT at code 16 at 27 C, VIN 1.8 V and 1 mA, infers
the amplifier's input level from the divider table, picks the code nearest 1.200 V, applies it
and reads VOUT again. If the verified error exceeds half a step, it tries the neighbouring code
once and keeps the better of the two. At test the chosen code is fused or held by the system.
Over 20 mismatch samples at each corner, the untrimmed output spans -1.90 to +4.53 mV (3 sigma),
the chosen codes are 15 and 16, and the trimmed output stays within 1.40 mV of 1.200 V over the
full supply, load and temperature range (run C).

Application information
-----------------------

Output capacitor
   4.7 to 22 uF ceramic from VOUT to VSS, as close to the pins as the package allows. Every bench
   uses 5 mohm ESR and 1 nH ESL. The loop needs no ESR zero, so low-ESR parts are the intended
   use; larger ESR has not been run. The margins in the table above hold over that range.

Input capacitor
   1 uF from VIN to VSS. The benches drive VIN through 0.1 ohm.

Reference and bias
   VREF must be 0.400 V from a source of about 10 kohm or less with its own filter (the benches
   use 10 kohm and 100 pF, and exclude the reference from the noise figure). Reference noise
   reaches VOUT multiplied by 3. IBIAS needs 1 uA into the pin from a PMOS current source on VIN.
   The macro's bias currents follow IBIAS in proportion.

Trim pins
   Tie each pin to VIN or VSS (the benches drive them through 1 kohm). The pins
   are not meant to switch during operation.

Start-up
   VOUT follows VIN as it ramps and settles within the times in the table; with 22 uF and no
   load the overshoot is largest (18.6 mV at ff_hot) and bleeds away through the bleeder.

Later work
   The enable, soft start, current limit, thermal shutdown and reverse-current blocks are
   schematics: their layout and their place in the behavioural model come later.

Behavioural model
-----------------

``model/ldo.va`` is an event-free, continuous-time Verilog-A model for OpenVAF. It writes the
amplifier as its pair, folds and mirror with their current limits, the driver as M6 stealing I1
from M7A with M7A's current floored at zero, both V1 clamps and the pull-down with its gate pole as
smooth functions, the pass device and its replicas as EKV currents of VSG that never go negative,
the buffer, Cf and Cc with their resistors, the divider, the bleeder, the supply paths that set PSR,
and white and flicker noise at the input pair and the divider. The model bench
(``gloam/model_bench.py``) fits its parameters to block runs on the extracted leaves at each
corner and compares it with the transistors on the same benches. Run M gives:

================================ ==================== ================================
Figure                           Model against         Agreement over the six points
                                 transistors           (three corners, two capacitors)
================================ ==================== ================================
Load step, worst of four steps   loadstep_err_pct     3.4 to 7.6 % (limit 20 %)
Phase margin, worst over load    pm_model_deg          within 2.1 deg
Noise, 10 Hz to 100 kHz          vn_uvrms              4 to 9 % low
PSR at 1 kHz                     psr_1k_db             4.9 to 6.9 dB low
PSR at 100 kHz                   psr_100k_db           0.4 to 3.4 dB low
================================ ==================== ================================

The model is fitted at one operating temperature and supply per corner; its supply dependence is
linear about that supply.

Run M is on the design before the mode blocks, the N = 26 driver and M6's degeneration. On the
present circuits (run W) the load step agrees within 2.2 to 3.7 %, and the model's own worst
margin is 52.6 deg (ff_hot, 0 mA, 22 uF; 47.5 deg on the transistors there). M7B's output
conductance is referred to the block run's VG, node A's pole is fitted at 0.5 and 50 mA, and the
1.54 pF that the Metal1 shield puts on BUF inside the drawn ldo_caps is fitted too
(doc/failures.rst, items 76 to 79). At tt with 0.5 to 1 mA the model's V1 loop still reads 10 to
12 deg above the transistors'. In CI the model bench compares the load step only; the
transistors' margins, noise and PSR beside the model's come from the same bench run with
GLOAM_MODEL_DATASHEET=1. The model holds none of the mode blocks.
