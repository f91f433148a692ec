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
   IBIAS (1 uA) ─►┘  (PTAT PB, NB)   ▲         ▲   M6 steals I1   │     + 16 uA bleeder    │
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
TRIM4..TRIM0   input     VSS or VIN, static              Output trim code, TRIM4 the most significant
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

ELECTRICAL
