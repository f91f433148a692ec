"""Loop gain and stability margins from Tian's two-injection AC runs.

At a break point the loop is cut by a series voltage probe Vp (return side = forward side + Vp) and
fed by a shunt current probe Ip at the forward side. The stability bench writes, for each break, one
file with three complex columns (each as frequency, real, imaginary, as ngspice's wrdata writes them):

    vf  the forward side's voltage during the voltage run (Vp = 1, Ip = 0)
    vr  the return side's voltage during the voltage run
    ip  the current through Vp, from the return side to the forward side, during the current run
        (Vp = 0, Ip = 1)

With Tv = -vf / vr and Ti = (1 + ip) / (-ip), the loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)                         (Tian; Middlebrook's general form)

which equals A Zin / (Zin + Zout) for a forward gain -A, a driving impedance Zout and a loading
impedance Zin, whatever their ratio. T is positive and real at low frequency for negative feedback.

Margins: at every crossing of |T| = 1 the phase margin is 180 deg plus the phase of T, unwrapped from
the lowest frequency; a break's margin is the worst over its crossings, and pm_deg is the worst over
the breaks. The gain margin is -20 log10 |T| where the unwrapped phase first reaches -180 deg above
the first crossing. The least margin below the first crossing (180 deg plus the lowest phase where
the gain is still above 1) shows a conditionally stable loop. A loop whose gain never reaches 1, or is still above 1 at the highest frequency,
has no margin to give: that is an error, not a pass.
"""

import os
import sys

import numpy as np

from gloam.wrdata import in_run_folder, read_table


class LoopError(ValueError):
    """A loop-gain file that cannot be read or gives no decidable margin."""


def read_tian(path):
    """Return (freq, vf, vr, ip) from one break's wrdata file."""
    a = read_table(path, 9, LoopError, min_rows=3)
    if not (np.all(a[:, 0] == a[:, 3]) and np.all(a[:, 0] == a[:, 6])):
        raise LoopError(f"{path}: the three runs' frequencies differ")
    freq = a[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    vf = a[:, 1] + 1j * a[:, 2]
    vr = a[:, 4] + 1j * a[:, 5]
    ip = a[:, 7] + 1j * a[:, 8]
    return freq, vf, vr, ip


def tian_loop_gain(vf, vr, ip):
    """Loop gain T from the voltage-run voltages and the current-run probe current."""
    tv = -vf / vr
    ti = (1 + ip) / (-ip)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(freq, t):
    """Return a dict: crossings [(f, pm_deg)], pm_deg (worst), ugf_hz (first), gm_db or None."""
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    # Reference the unwrapped phase to the lowest frequency's value taken in [-270, 90): a loop whose
    # gain is negative at DC (positive feedback) then starts at -180 deg and gets no margin.
    p0 = (phase[0] + 270.0) % 360.0 - 270.0
    phase = phase - phase[0] + p0
    if mag_db[0] <= 0:
        raise LoopError("the loop gain is below 1 at the lowest frequency: no crossing to judge")
    if mag_db[-1] >= 0:
        raise LoopError("the loop gain is still above 1 at the highest frequency")
    logf = np.log10(freq)
    crossings = []
    for k in range(len(freq) - 1):
        a, b = mag_db[k], mag_db[k + 1]
        if (a > 0) != (b > 0):
            x = a / (a - b)
            f = 10 ** (logf[k] + x * (logf[k + 1] - logf[k]))
            ph = phase[k] + x * (phase[k + 1] - phase[k])
            crossings.append((f, 180.0 + ph))
    if not crossings:
        raise LoopError("no unity-gain crossing found")
    gm_db = None
    f1 = crossings[0][0]
    for k in range(len(freq) - 1):
        if freq[k + 1] <= f1:
            continue
        a, b = phase[k] + 180.0, phase[k + 1] + 180.0
        if (a > 0) != (b > 0) or a == 0:
            x = a / (a - b) if a != b else 0.0
            gm_db = -(mag_db[k] + x * (mag_db[k + 1] - mag_db[k]))
            break
    below = freq <= f1
    pm_below = float(np.min(180.0 + phase[below])) if np.any(below) else crossings[0][1]
    pm_below = min(pm_below, crossings[0][1])
    return {
        "crossings": crossings,
        "pm_below_deg": pm_below,
        "pm_deg": min(pm for _, pm in crossings),
        "ugf_hz": crossings[0][0],
        "gm_db": gm_db,
    }


def main(argv):
    if len(argv) < 1:
        print("usage: python3 -m gloam.loopgain BREAK.txt [BREAK.txt ...]", file=sys.stderr)
        return 2
    worst = None
    names = []
    results = []
    try:
        for name in argv:
            path = in_run_folder(name)
            freq, vf, vr, ip = read_tian(path)
            m = margins(freq, tian_loop_gain(vf, vr, ip))
            tag = os.path.splitext(os.path.basename(name))[0].replace("loop_", "")
            names.append(tag)
            results.append(m)
    except (OSError, LoopError) as exc:
        print(f"loopgain: {exc}", file=sys.stderr)
        return 1
    for tag, m in zip(names, results):
        print(f"pm_{tag}_deg = {m['pm_deg']:.3f}")
        print(f"ugf_{tag}_hz = {m['ugf_hz']:.6g}")
        print(f"crossings_{tag} = {len(m['crossings'])}")
        print(f"pm_below_{tag}_deg = {m['pm_below_deg']:.3f}")
        if m["gm_db"] is not None:
            print(f"gm_{tag}_db = {m['gm_db']:.3f}")
        if worst is None or m["pm_deg"] < worst["pm_deg"]:
            worst = m
    print(f"pm_deg = {worst['pm_deg']:.3f}")
    print(f"ugf_hz = {results[0]['ugf_hz']:.6g}")
    print(f"pm_below_deg = {min(m['pm_below_deg'] for m in results):.3f}")
    gms = [m["gm_db"] for m in results if m["gm_db"] is not None]
    if gms:
        print(f"gm_db = {min(gms):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
