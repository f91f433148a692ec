#!/usr/bin/env python3
"""The datasheet's curves, drawn from signoff runs of the regulator's benches."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gloam import loopgain, measure, trim  # noqa: E402
from gloam.wrdata import read_table  # noqa: E402

CONFIG = "signoff/ldo.toml"
OUT = ROOT / "doc" / "figures"
JOBS = 2
SOURCE = "extracted leaves (ldo_pass and ldo_div as schematics)"
SIZE = (6.4, 4.4)
DPI = 100
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
LOADS = {0.0: "0 mA", 5e-4: "0.5 mA", 1e-3: "1 mA", 0.01: "10 mA", 0.05: "50 mA"}


class FigureError(RuntimeError):
    """A run that left no file to draw from, or a file that cannot be read."""


def printed(text):
    """The figures that a log holds as "name = number" lines, the last one of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run_params(text):
    """The parameters that signoff set in a run's deck or header (single .param lines, the last wins)."""
    params = {}
    for line in text.splitlines():
        match = PARAM.match(line.strip())
        if match:
            try:
                params[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return params


def spread_bounds(path, row):
    """The two values that a row with statistic 3sigma holds in values.csv (mean -/+ 3 sigma)."""
    with open(path, newline="") as stream:
        values = sorted(float(line["value"]) for line in csv.DictReader(stream) if line["row"] == row)
    if len(values) != 2:
        raise FigureError(f"{path}: expected two values of row {row}, found {len(values)}")
    return values


class Run:
    """One `signoff sim` of a bench at one corner, and the folders that its runs left."""

    def __init__(self, bench, corner="tt", at=(), samples=None):
        self.bench = bench
        self.corner = corner
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(JOBS)]
        for item in at:
            self.command += ["--at", item]
        if samples:
            self.command += ["--samples", str(samples)]
        self.spec = ROOT / "build" / "signoff" / f"ldo.sim.{bench}" / "spec"

    def go(self):
        print("+ " + " ".join(self.command), flush=True)
        done = subprocess.run(self.command, cwd=ROOT, text=True, capture_output=True)
        print(done.stdout + done.stderr, end="", flush=True)
        self.points = []
        for folder in sorted((self.spec / self.bench).glob(f"{self.corner}*")):
            deck = folder / "run.sp" if (folder / "run.sp").exists() else folder / "header.spice"
            if deck.exists():
                self.points.append((run_params(deck.read_text()), folder))
        if not self.points:
            raise FigureError(f"signoff left no runs of {self.bench} in {self.spec / self.bench}")
        return self

    def folder(self, **want):
        for params, folder in self.points:
            if all(np.isclose(params.get(name, np.nan), value, rtol=1e-6, atol=0) for name, value in want.items()):
                return folder
        raise FigureError(f"no run of {self.bench} at {want} in {self.spec / self.bench}")

    def caption(self):
        return f"{' '.join(self.command)}\ncorner {self.corner}, {SOURCE}"


def load_name(amps):
    return LOADS.get(amps, f"{amps * 1e3:g} mA")


def cap_name(farads):
    return f"{farads * 1e6:g} uF"


def read(folder, name, columns):
    path = folder / name
    if not path.exists():
        raise FigureError(f"{path} is missing: the run failed")
    return read_table(str(path), columns, FigureError, min_rows=2)


def figures_of(folder, log):
    path = folder / log
    if not path.exists():
        raise FigureError(f"{path} is missing: the run failed")
    return printed(path.read_text(errors="replace"))


def save(fig, name, run, title):
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.005, run.caption(), fontsize=6, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.png"
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1e3:.0f} kB", flush=True)
    return path


def loop_phase(t):
    """Phase of T in degrees, unwrapped and referred as gloam.loopgain does, so 180 + phase is the margin."""
    phase = np.degrees(np.unwrap(np.angle(t)))
    return phase - phase[0] + (phase[0] + 270.0) % 360.0 - 270.0


def loop_gain():
    run = Run("stability", at=["iload=0,5e-4,0.05", "cout=4.7e-6,22e-6"]).go()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for color, load in zip(("C0", "C1", "C3"), (0.0, 5e-4, 0.05)):
        for style, cout in (("-", 4.7e-6), ("--", 22e-6)):
            folder = run.folder(iload=load, cout=cout)
            freq, vf, vr, ip = loopgain.read_tian(str(folder / "loop_fb.txt"))
            t = loopgain.tian_loop_gain(vf, vr, ip)
            pm = loopgain.margins(freq, t)["pm_deg"]
            label = f"{load_name(load)}, {cap_name(cout)}: PM at FB {pm:.1f} deg"
            top.semilogx(freq, 20 * np.log10(np.abs(t)), style, color=color, lw=1, label=label)
            bottom.semilogx(freq, loop_phase(t), style, color=color, lw=1)
    top.axhline(0, color="0.5", lw=0.5)
    bottom.axhline(-180, color="0.5", lw=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, which="both", lw=0.3)
    return save(fig, "loop_gain", run, "Loop gain at the FB break (Tian's method)")


def psr():
    run = Run("psr").go()
    fig, axis = plt.subplots(figsize=SIZE)
    for cout in (4.7e-6, 22e-6):
        folder = run.folder(cout=cout)
        a = read(folder, "psr.txt", 3)
        at_1k = figures_of(folder, "run.log").get("psr_1k_db", np.nan)
        axis.semilogx(a[:, 0], -20 * np.log10(np.hypot(a[:, 1], a[:, 2])), lw=1,
                      label=f"{cap_name(cout)}: {at_1k:.1f} dB at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    return save(fig, "psr", run, "Supply rejection at 50 mA, VIN = 1.8 V")


def noise():
    run = Run("noise").go()
    fig, axis = plt.subplots(figsize=SIZE)
    for cout in (4.7e-6, 22e-6):
        folder = run.folder(cout=cout)
        a = read(folder, "noise.txt", 2)
        total = figures_of(folder, "run.log").get("vn_uvrms", np.nan)
        axis.loglog(a[:, 0], a[:, 1] * 1e9, lw=1, label=f"{cap_name(cout)}: {total:.1f} uVrms, 10 Hz to 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    return save(fig, "noise", run, "Output noise density at 10 mA")


def startup():
    run = Run("startup", at=["iload=0,0.05", "cout=4.7e-6"]).go()
    fig, axis = plt.subplots(figsize=SIZE)
    for color, load in zip(("C0", "C3"), (0.0, 0.05)):
        t, (vout, vin) = measure.read_wave(str(run.folder(iload=load) / "startup.txt"), 2)
        shown = t <= 400e-6
        if load == 0.0:
            axis.plot(t[shown] * 1e6, vin[shown], color="0.5", lw=1, label="VIN")
        axis.plot(t[shown] * 1e6, vout[shown], color=color, lw=1, label=f"VOUT, {load_name(load)}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    return save(fig, "startup", run, "Start-up on a 100 us VIN ramp, 4.7 uF")


def linestep():
    run = Run("linestep").go()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, height_ratios=(1, 2))
    for color, load in zip(("C0", "C3"), (0.0, 0.05)):
        folder = run.folder(iload=load)
        t, (vout, vin) = measure.read_wave(str(folder / "linestep.txt"), 2)
        got = figures_of(folder, "post.log")
        shown = t >= 1.45e-3
        if load == 0.0:
            top.plot(t[shown] * 1e3, vin[shown], color="0.5", lw=1)
        label = f"{load_name(load)}: {got.get('line_up_mv', np.nan):.1f} mV up, {got.get('line_down_mv', np.nan):.1f} mV down"
        bottom.plot(t[shown] * 1e3, (vout[shown] - measure.VNOM) * 1e3, color=color, lw=1, label=label)
    top.set_ylabel("VIN (V)")
    bottom.set_ylabel("VOUT - 1.200 V (mV)")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    return save(fig, "linestep", run, "Line transient, VIN 1.6 to 3.3 V in 10 us, 4.7 uF")


def vin_sweep():
    run = Run("vin_sweep").go()
    a = read(run.folder(), "vin_sweep.txt", 4)
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(a[:, 3], a[:, 1], lw=1, label="VOUT at 50 mA")
    axis.plot(a[:, 3], a[:, 3], ":", color="0.5", lw=1, label="VOUT = VIN")
    axis.set_xlim(1.2, 3.3)
    axis.set_ylim(0.9, 1.3)
    axis.set_xlabel("VIN at the macro's pin (V)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    return save(fig, "vin_sweep", run, "Output against input through dropout, 50 mA")


def trim_codes():
    run = Run("trim_codes", at=["code=" + ",".join(str(code) for code in range(trim.CODES))]).go()
    codes = np.arange(trim.CODES)
    vout = np.array([figures_of(run.folder(code=code), "run.log").get("vout_v", np.nan) for code in codes])
    ratios = np.array(trim.RATIOS)
    table = vout[trim.CODE_UNTRIMMED] * ratios[trim.CODE_UNTRIMMED] / ratios
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(codes, vout * 1e3, "o", ms=3, label="simulated")
    axis.plot(codes, table * 1e3, "-", color="0.5", lw=0.8, label="divider table, through code 16")
    axis.axhline(trim.TARGET * 1e3, color="0.5", lw=0.5, ls=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("VOUT (mV)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    step = (vout[-1] - vout[0]) / (trim.CODES - 1) * 1e3
    return save(fig, "trim_codes", run, f"VOUT against trim code, 1 mA, VIN = 1.8 V ({step:.2f} mV a code)")


def untrimmed_spread():
    run = Run("trim", samples=20).go()
    values = np.array([figures_of(folder, "command.log")["vout_untrimmed_mv"] for _, folder in run.points])
    low, high = spread_bounds(run.spec / "values.csv", "untrimmed_spread")
    fig, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=10, color="C0", alpha=0.8)
    axis.axvline(float(np.mean(values)), color="0.3", lw=1, label="mean")
    for bound in (low, high):
        axis.axvline(bound, color="C3", lw=1, ls="--", label="mean -/+ 3 sigma" if bound == low else None)
    axis.set_xlabel("VOUT - 1.200 V at code 16, 1 mA, VIN = 1.8 V, 27 C (mV)")
    axis.legend(fontsize=8)
    axis.set_ylabel("samples")
    axis.grid(True, lw=0.3)
    title = f"Untrimmed VOUT, {len(values)} mismatch samples: {low:+.2f} to {high:+.2f} mV (3 sigma)"
    return save(fig, "untrimmed_spread", run, title)


# figure name to the function that runs its benches and draws doc/figures/NAME.png
FIGURES = {
    "loop_gain": loop_gain,
    "psr": psr,
    "noise": noise,
    "startup": startup,
    "linestep": linestep,
    "vin_sweep": vin_sweep,
    "trim_codes": trim_codes,
    "untrimmed_spread": untrimmed_spread,
}


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/figures.py")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"some of: {', '.join(FIGURES)}")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.names if name not in FIGURES]:
        parser.error(f"no figure {', '.join(unknown)}")
    failed = []
    for name in args.names or FIGURES:
        try:
            FIGURES[name]()
        except (OSError, FigureError, ValueError) as exc:
            print(f"figures: {name}: {exc}", file=sys.stderr)
            failed.append(name)
    print("doc/core.png: the drawn core, from make plan")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
