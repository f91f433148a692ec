"""Transient figures of the regulator's benches, from the waveforms that the decks write.

The decks write ngspice wrdata files (time and value pairs); these functions turn them into the
figures that the specification judges:

- startup: |VOUT - 1.200 V| at a fixed time after VIN settles (vout_err_mv), the largest rise of
  VOUT above that final value anywhere in the record, the ramp included (overshoot_mv), and the time
  after VIN settles at which VOUT last left a +/-12 mV band around its final value (t_settle_us).
- loadstep: the largest excursion of VOUT from the settled value at the load that each step leaves
  (dv_mv): up-steps are measured from VOUT just before the first up-step, releases from VOUT just
  before the first release.
- softstart: VOUT 10 to 90 % of its value at t_read after the soft start begins (rise_ms), the
  largest current from VIN above the load's during it (inrush_ma), the largest fall of VOUT below
  its own running peak before t_read (fall_mv: zero for a monotonic rise), its rise above the value
  at t_read (overshoot_mv), and, for each named restart edge (EN back high, VIN back up), how far
  VOUT falls below its value at that edge (dip_NAME_mv, and the largest as dip_mv).
- linestep: the largest excursion of VOUT on the rising and on the falling VIN edge, each referred to
  VOUT just before its edge (line_up_mv, line_down_mv), and the larger of the two (linestep_dv_mv).
"""

import argparse
import sys

import numpy as np

from gloam.wrdata import in_run_folder, read_table

VNOM = 1.200

# edges of bench/loadstep.sp and bench/linestep.sp, both from their operating points
LOADSTEP_UPS = (50e-6, 1.151e-3)
LOADSTEP_DOWNS = (1.05e-3, 1.651e-3)
LINESTEP_UP, LINESTEP_DOWN = 50e-6, 0.35e-3


class MeasureError(ValueError):
    """A waveform file that cannot be read or does not cover the times asked for."""


def read_wave(path, columns=1):
    """Read a wrdata file: returns time and a list of `columns` value arrays."""
    a = read_table(path, 2 * columns, MeasureError, min_rows=2)
    t = a[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return t, [a[:, 2 * k + 1] for k in range(columns)]


def value_at(t, v, when):
    """Linear interpolation of v at time `when`, which must lie inside the record."""
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def startup(t, vout, t_settled, t_read, band=0.012):
    """Figures of a power-up: VIN settled at t_settled, VOUT read at t_settled + t_read."""
    vfin = value_at(t, vout, t_settled + t_read)
    err_mv = abs(vfin - VNOM) * 1e3
    overshoot_mv = max(0.0, (float(np.max(vout)) - vfin) * 1e3)
    outside = np.abs(vout - vfin) > band
    t_last = float(np.max(t[outside])) if np.any(outside) else float(t[0])
    settle_us = max(0.0, t_last - t_settled) * 1e6
    return {"vout_err_mv": err_mv, "overshoot_mv": overshoot_mv, "t_settle_us": settle_us}


def loadstep(t, vout, ups, downs, pre=1e-6):
    """Largest excursion of VOUT, in mV, for up-steps at `ups` and releases at `downs`.

    Up-steps are referred to VOUT `pre` before the first up-step (settled at the light load),
    releases to VOUT `pre` before the first release (settled at the heavy load). Each step's window
    runs from its time to the next step's (or the record's end).
    """
    if not ups or not downs:
        raise MeasureError("a load step needs at least one up-step and one release")
    events = sorted([(x, "up") for x in ups] + [(x, "down") for x in downs])
    v_light = value_at(t, vout, min(ups) - pre)
    v_heavy = value_at(t, vout, min(downs) - pre)
    worst = 0.0
    detail = []
    for k, (t0, kind) in enumerate(events):
        t1 = events[k + 1][0] if k + 1 < len(events) else t[-1]
        if t0 > t[-1]:
            raise MeasureError(f"step at {t0:g} s lies after the record's end")
        win = (t >= t0) & (t <= t1)
        if not np.any(win):
            raise MeasureError(f"no samples between {t0:g} and {t1:g} s")
        ref = v_light if kind == "up" else v_heavy
        dev = float(np.max(np.abs(vout[win] - ref))) * 1e3
        detail.append((t0, kind, dev))
        worst = max(worst, dev)
    return worst, detail


def crossing(t, v, level, after):
    """First time after `after` at which v rises through `level`, interpolated."""
    k0 = int(np.searchsorted(t, after))
    for k in range(max(k0, 1), len(t)):
        if v[k - 1] < level <= v[k]:
            return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    raise MeasureError(f"VOUT never rises through {level:.4f} V after {after:g} s")


def softstart(t, vout, iover, t_start, t_read, restarts, window=1.4e-3):
    """Figures of a soft start from t_start, read at t_read, and of the restarts after it."""
    vfin = value_at(t, vout, t_read)
    ramp = (t >= t_start) & (t <= t_read)
    t10 = crossing(t, vout, 0.1 * vfin, t_start)
    t90 = crossing(t, vout, 0.9 * vfin, t10)
    peak = np.maximum.accumulate(vout[ramp])
    out = {
        "vout_ss_v": vfin,
        "rise_ms": (t90 - t10) * 1e3,
        "inrush_ma": float(np.max(iover[ramp])) * 1e3,
        "fall_mv": float(np.max(peak - vout[ramp])) * 1e3,
        "overshoot_mv": max(0.0, float(np.max(vout[ramp])) - vfin) * 1e3,
    }
    dips = []
    for te in restarts:
        if te + window > t[-1]:
            raise MeasureError(f"restart at {te:g} s: the record ends before {te + window:g} s")
        after = (t >= te) & (t <= te + window)
        dips.append((te, max(0.0, value_at(t, vout, te) - float(np.min(vout[after]))) * 1e3))
    return out, dips


def linestep(t, vout, t_up, t_down, pre=1e-6):
    """Largest excursions of VOUT, in mV, after the rising VIN edge at t_up and the falling one at t_down.

    Each is referred to VOUT `pre` before its own edge, since the settled VOUT moves a little with VIN.
    """
    if not t_up < t_down:
        raise MeasureError("the rising VIN edge must come before the falling one")
    _, detail = loadstep(t, vout, [t_up], [t_down], pre)
    return detail[0][2], detail[1][2]


def _times(text):
    out = []
    for item in text.split(","):
        item = item.strip()
        scale = 1.0
        for suffix, s in (("us", 1e-6), ("u", 1e-6), ("ms", 1e-3), ("m", 1e-3), ("s", 1.0)):
            if item.endswith(suffix):
                item, scale = item[: -len(suffix)], s
                break
        out.append(float(item) * scale)
    return out


def _named_times(text):
    """Names and times of "name=time" items, e.g. enable=1.7m,brownout=2.65m."""
    names, times = [], []
    for item in text.split(","):
        name, sep, when = item.strip().partition("=")
        if not sep or not name.isidentifier():
            raise MeasureError(f"restart {item!r} is not name=time")
        names.append(name)
        times += _times(when)
    if len(set(names)) != len(names):
        raise MeasureError(f"restart names repeat in {text!r}")
    return names, times


def main(argv):
    p = argparse.ArgumentParser(prog="python3 -m gloam.measure")
    sub = p.add_subparsers(dest="what", required=True)
    s = sub.add_parser("startup")
    s.add_argument("file")
    s.add_argument("--settled", required=True, help="time at which VIN settles, e.g. 110u")
    s.add_argument("--read", required=True, help="read VOUT this long after, e.g. 2m")
    ls = sub.add_parser("loadstep")
    ls.add_argument("file")
    ls.add_argument("--up", help="up-step times, e.g. 2m,3.101m (default: bench/loadstep.sp's)")
    ls.add_argument("--down", help="release times, e.g. 3m,3.601m (default: bench/loadstep.sp's)")
    li = sub.add_parser("linestep")
    li.add_argument("file")
    li.add_argument("--up", help="start of the rising VIN edge, e.g. 600u (default: bench/linestep.sp's)")
    li.add_argument("--down", help="start of the falling VIN edge, e.g. 900u (default: bench/linestep.sp's)")
    ss = sub.add_parser("softstart")
    ss.add_argument("file")
    ss.add_argument("--start", required=True, help="time at which the soft start begins, e.g. 300u")
    ss.add_argument("--read", required=True, help="time at which VOUT is final, e.g. 2.45m")
    ss.add_argument("--restart", required=True, help="named restart edges, e.g. enable=2.601m,brownout=4.552m")
    ss.add_argument("--window", default="1.4m", help="how long after each restart to look, e.g. 0.8m")
    a = p.parse_args(argv)
    path = in_run_folder(a.file)
    try:
        if a.what == "startup":
            t, (vout, _vin) = read_wave(path, 2)
            r = startup(t, vout, _times(a.settled)[0], _times(a.read)[0])
            for k in ("vout_err_mv", "overshoot_mv", "t_settle_us"):
                print(f"{k} = {r[k]:.4f}")
        elif a.what == "softstart":
            t, (vout, iover) = read_wave(path, 2)
            names, edges = _named_times(a.restart)
            r, dips = softstart(t, vout, iover, _times(a.start)[0], _times(a.read)[0], edges,
                                _times(a.window)[0])
            for k in ("vout_ss_v", "rise_ms", "inrush_ma", "fall_mv", "overshoot_mv"):
                print(f"{k} = {r[k]:.4f}")
            for name, (_, dip) in zip(names, dips):
                print(f"dip_{name}_mv = {dip:.4f}")
            print(f"dip_mv = {max(d for _, d in dips):.4f}")
        elif a.what == "linestep":
            t, (vout, _vin) = read_wave(path, 2)
            t_up = _times(a.up)[0] if a.up else LINESTEP_UP
            t_down = _times(a.down)[0] if a.down else LINESTEP_DOWN
            up, down = linestep(t, vout, t_up, t_down)
            print(f"line_up_mv = {up:.4f}")
            print(f"line_down_mv = {down:.4f}")
            print(f"linestep_dv_mv = {max(up, down):.4f}")
        else:
            t, (vout,) = read_wave(path, 1)
            ups = _times(a.up) if a.up else list(LOADSTEP_UPS)
            downs = _times(a.down) if a.down else list(LOADSTEP_DOWNS)
            worst, detail = loadstep(t, vout, ups, downs)
            for t0, kind, dev in detail:
                print(f"step_{kind}_{t0 * 1e6:.0f}us_mv = {dev:.4f}")
            print(f"dv_mv = {worst:.4f}")
    except (OSError, MeasureError, ValueError) as exc:
        print(f"measure: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
