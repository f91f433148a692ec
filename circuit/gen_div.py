#!/usr/bin/env python3
"""Writes circuit/ldo_div.sp, the trim divider, and prints its tap ratios over the corners."""
import sys
from pathlib import Path

# rppd as resistors_mod.lib models it: R = rsh l / (w + DW) + 2 RZSPEC / w
RSH = {"tt": 260.0, "ss_cold": 286.0, "ff_hot": 234.0}
TEMP = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 85.0}
DW = 0.012          # um, 6 nm in the subcircuit and xw 6 nm in r3_cmc
RZSPEC = 35.0       # ohm um, head resistance at each end
TC1, TC2, TC1RC = 170e-6, 0.4e-6, -950e-6     # body tc1, tc2 and head tc1
GRID = 0.005        # um

RTOT = 300e3        # ohm at tt, 27 C for 4 uA at 1.2 V
W_BIG = 2.0         # um, width mismatch 0.5 % a unit
W_SEG = 4.0         # um, keeps the heads of a tap segment near 17.5 ohm of ~208

# put 1/3 of the head resistance below the mid tap (N_TOP ~ 2 N_BOT + 8.5) so that the ratios hold
# over corners and temperature to first order. only the tap heads stay unbalanced.
N_BOT = 8
N_TOP = 25
VREF, VNOM, STEP = 0.4, 1.2, 2.5e-3


def r_target(c):
    return VREF / (VNOM + (c - 15.5) * STEP)


def res(l, w, corner="tt", temp=None):
    t = TEMP[corner] if temp is None else temp
    dt = t - 27.0
    body = RSH[corner] * l / (w + DW) * (1 + TC1 * dt + TC2 * dt * dt)
    head = 2 * RZSPEC / w * (1 + TC1RC * dt)
    return body + head


def length_for(r, w):
    l = (r - 2 * RZSPEC / w) * (w + DW) / RSH["tt"]
    return round(l / GRID) * GRID


def design():
    """Elements (name, l, w, node_lo, node_hi) from VSS upward."""
    rt = [r_target(c) for c in range(32)]
    span = rt[0] - rt[31]
    want = rt[31] / (rt[31] + 1 - rt[0])
    lb0 = length_for(rt[31] * RTOT / N_BOT, W_BIG)
    lt0 = length_for((1 - rt[0]) * RTOT / N_TOP, W_BIG)
    best = None
    # long units a few grid steps around nominal, bottom : top closest to r(31) : (1 - r(0))
    for i in range(-8, 9):
        for j in range(-8, 9):
            lb, lt = lb0 + i * GRID, lt0 + j * GRID
            rb, rtp = N_BOT * res(lb, W_BIG), N_TOP * res(lt, W_BIG)
            err = abs(rb / (rb + rtp) - want)
            if best is None or err < best[0]:
                best = (err, lb, lt, rb, rtp)
    _, lb, lt, rb, rtp = best
    total = (rb + rtp) / (1 - span)
    el = []
    nodes = ["VSS"] + [f"nb{i}" for i in range(1, N_BOT)] + ["t31"]
    for i in range(N_BOT):
        el.append((f"XRB{i}", lb, W_BIG, nodes[i], nodes[i + 1]))

    # each tap lands on r(c) total, so the grid rounding does not accumulate
    cum = rb
    for k in range(30, -1, -1):
        ls = length_for(rt[k] * total - cum, W_SEG)
        el.append((f"XRS{k:02d}", ls, W_SEG, f"t{k + 1:02d}", f"t{k:02d}"))
        cum += res(ls, W_SEG)
    nodes = ["t00"] + [f"nt{i}" for i in range(1, N_TOP)] + ["VOUT"]
    for i in range(N_TOP):
        el.append((f"XRT{i:02d}", lt, W_BIG, nodes[i], nodes[i + 1]))
    return el


def ratios(el, corner="tt", temp=None):
    """Tap ratios r(c) = R(tap c to VSS) / Rtot, and Rtot."""
    rs = [res(e[1], e[2], corner, temp) for e in el]
    tot = sum(rs)
    below = {}
    acc = 0.0
    for e, r in zip(el, rs):
        acc += r
        if e[4].startswith("t"):
            below[int(e[4][1:])] = acc
    return [below[c] / tot for c in range(32)], tot


def report(el):
    out = []
    r_tt, tot = ratios(el)
    out.append(f"Rtot (tt, 27 C) = {tot / 1e3:.3f} kohm, I(1.2 V) = {1.2 / tot * 1e6:.3f} uA")
    out.append(" code   r_target    r_hand(tt)  VOUT_hand/V  err/uV  dr_ss_cold/ppm dr_ff_hot/ppm"
               " dr(-40C)/ppm dr(85C)/ppm")
    r_ss, _ = ratios(el, "ss_cold")
    r_ff, _ = ratios(el, "ff_hot")
    r_m40, _ = ratios(el, "tt", -40.0)
    r_85, _ = ratios(el, "tt", 85.0)
    for c in range(32):
        v = VREF / r_tt[c]
        vt = VNOM + (c - 15.5) * STEP
        out.append(f" {c:4d}  {r_target(c):.7f}  {r_tt[c]:.7f}  {v:.6f}  {1e6 * (v - vt):7.1f}"
                   f"  {1e6 * (r_ss[c] / r_tt[c] - 1):8.1f}  {1e6 * (r_ff[c] / r_tt[c] - 1):8.1f}"
                   f"  {1e6 * (r_m40[c] / r_tt[c] - 1):8.1f}  {1e6 * (r_85[c] / r_tt[c] - 1):8.1f}")
    steps = [VREF / r_tt[c + 1] - VREF / r_tt[c] for c in range(31)]
    out.append(f"step error max = {1e6 * max(abs(s - STEP) for s in steps):.1f} uV")
    return out, r_tt


def netlist(el, r_tt):
    L = []
    L.append("* ldo_div: trim divider, written by circuit/gen_div.py")
    L.append("")
    L.append("* tap ratios fb/vout at tt, 27 C")
    for c in range(0, 32, 4):
        L.append("*  " + "  ".join(f"c{c + i:02d} {r_tt[c + i]:.7f}" for i in range(4)))
    L.append("")
    L.append(".subckt ldo_div VIN VSS VOUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NB")
    L.append("")
    L.append("* string from vss upward")
    L.append("* 1/3 of the head resistance lies below the mid tap, so the ratios hold over corners")
    for name, l, w, a, b in el:
        if name.startswith("XRB"):
            why = f"r(31) rtot / {N_BOT}"
        elif name.startswith("XRS"):
            why = f"(r({int(name[3:])}) - r({int(name[3:]) + 1})) rtot"
        else:
            why = f"(1 - r(0)) rtot / {N_TOP}"
        L.append(f"{name} {b} {a} VSS rppd w={w:g}u l={l:.3f}u b=0   ; {why}, "
                 f"{res(l, w):.1f} ohm")
    L.append("")
    L.append("* open trim pins read 0")
    for k in range(5):
        L.append(f"XPD{k} TRIM{k} NB VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1   ; ~1/40 of an nb unit, tens of nA")
    L.append("")
    L.append("* trim bit complements")
    for k in range(5):
        L.append(f"XINV{k} VIN VSS TRIM{k} TRIM{k}B ldo_div_inv")
    L.append("")
    L.append("* mux, code c selects tap t<c> and a higher code gives a higher vout")
    L.append("* switches 1.23 kohm at vin 1.6 V, ss, -40 C, limit 2 kohm a level")
    L.append("* l 0.6 um because vgs reaches 2.9 V at vin 3.3 V")
    L.append("* fb drives only gates, so the mux adds noise and a pole but no ratio error. below vin ~1.2 V")
    L.append("* the switches do not conduct and fb is held only by the ea gate capacitance.")
    lev_in = [f"t{c:02d}" for c in range(32)]
    names = ["a", "b", "c", "d"]
    for lev in range(5):
        n_out = len(lev_in) // 2
        outs = ["FB"] if n_out == 1 else [f"{names[lev]}{j:02d}" for j in range(n_out)]
        L.append(f"* level {lev}, trim{lev} selects the odd input of each pair")
        for j in range(n_out):
            L.append(f"XS{lev}_{2 * j:02d} {outs[j]} TRIM{lev}B {lev_in[2 * j]} VSS sg13_hv_nmos "
                     "w=6u l=0.6u ng=2")
            L.append(f"XS{lev}_{2 * j + 1:02d} {outs[j]} TRIM{lev} {lev_in[2 * j + 1]} VSS sg13_hv_nmos "
                     "w=6u l=0.6u ng=2")
        lev_in = outs
    L.append(".ends ldo_div")
    L.append("")
    L.append("* ldo_div_inv: trim bit inverter on vin, small for at most 16 switch gates (~0.3 pF)")
    L.append(".subckt ldo_div_inv VIN VSS IN OUT")
    L.append("XMP OUT IN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1    ; l for vgs up to 3.3 V")
    L.append("XMN OUT IN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1  ; l for vgs up to 3.3 V")
    L.append(".ends ldo_div_inv")
    L.append("")
    return "\n".join(L)


def main():
    el = design()
    lines, r_tt = report(el)
    print("\n".join(lines))
    if "--check" not in sys.argv:
        out = Path(__file__).resolve().parent / "ldo_div.sp"
        out.write_text(netlist(el, r_tt))
        print(f"wrote {out}")


if __name__ == "__main__":
    main()
