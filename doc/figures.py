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

from gloam import loopgain, measure, model_bench, records, spice, trim  # noqa: E402
from gloam.wrdata import read_table  # noqa: E402

CONFIG = "signoff/ldo.toml"
OUT = ROOT / "doc" / "figures"
JOBS = 2
SOURCE = "extracted leaves (ldo_pass and ldo_div as schematics)"
SIZE = (6.4, 4.4)
DPI = 100
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
LOADS = {0.0: "0 mA", 5e-4: "0.5 mA", 1e-3: "1 mA", 0.01: "10 mA", 0.05: "50 mA"}
MODEL_RUN = f"signoff sim {CONFIG} model"
CORNERS = ("tt", "ss_cold", "ff_hot")
COUTS = (4.7e-6, 22e-6)


class FigureError(RuntimeError):
    """A run that left no file to draw from, or a file that cannot be read."""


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


class Source:
    """The runs that a figure comes from, one caption line each."""

    def __init__(self, *lines):
        self.lines = lines

    def caption(self):
        return "\n".join(self.lines)


def load_name(amps):
    return LOADS.get(amps, f"{amps * 1e3:g} mA")


def cap_name(farads):
    return f"{farads * 1e6:g} uF"


def read(folder, name, columns):
    return read_table(str(folder / name), columns, FigureError, min_rows=2)


def figures_of(folder, log):
    path = folder / log
    if not path.exists():
        raise FigureError(f"{path} is missing: the run failed")
    return spice.printed(path.read_text(errors="replace"))


def save(fig, name, run, title):
    fig.suptitle(title, fontsize=10)
    caption = run.caption()
    fig.text(0.01, 0.005, caption, fontsize=6, color="0.35", va="bottom")
    bottom = max(0.05, 0.12 * (caption.count("\n") + 1) / fig.get_figheight() + 0.01)
    fig.tight_layout(rect=(0, bottom, 1, 1))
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
        shown = t >= 0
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


def model_runs(corners=("tt",)):
    """The kept model runs at `corners`, both capacitors, refreshed from any finished run."""
    records.keep()
    return {(corner, cout): records.ModelRun(corner, cout) for corner in corners for cout in COUTS}


def record_folder(kind, name):
    return str(Path(records.RECORDS) / kind / name)


def model_line(corners):
    fits = ", ".join(corners)
    return (f"behavioural model: gloam.records on the cards fitted by {MODEL_RUN}, "
            f"each corner's own fit ({fits})")


def loadstep_model():
    runs = model_runs()
    fig, axes = plt.subplots(2, 2, figsize=(7.2, 5.8), sharex=True)
    errors = []
    for row, cout in zip(axes, COUTS):
        run = runs["tt", cout]
        for axis, (when, kind, k) in zip(row, ((measure.LOADSTEP_UPS[0], "up-step", 0),
                                                   (measure.LOADSTEP_DOWNS[0], "release", 1))):
            for side, style, color in (("transistors", "-", "0.2"), ("model", "--", "C3")):
                t, vout = run.loadstep(side)
                shown = (t >= when - 5e-6) & (t <= when + 60e-6)
                label = f"{side}: {run.steps(side)[k]:.2f} mV"
                axis.plot((t[shown] - when) * 1e6, (vout[shown] - measure.VNOM) * 1e3, style,
                          color=color, lw=1, label=label)
            axis.set_title(f"{cap_name(cout)}, {kind} at {when * 1e3:g} ms", fontsize=8)
            axis.grid(True, lw=0.3)
            axis.legend(fontsize=7)
        row[0].set_ylabel("VOUT - 1.200 V (mV)")
        model, transistors = run.steps("model"), run.steps("transistors")
        errors.append(f"{cap_name(cout)}: loadstep_err_pct {run.figures['loadstep_err_pct']:.1f} % over four steps, "
                      f"the second pair at {measure.LOADSTEP_UPS[1] * 1e3:g} and {measure.LOADSTEP_DOWNS[1] * 1e3:g} ms "
                      f"{model[2]:.2f} and {model[3]:.2f} mV on the model, "
                      f"{transistors[2]:.2f} and {transistors[3]:.2f} mV on the transistors")
    for axis in axes[1]:
        axis.set_xlabel("time after the step (us)")
    source = Source(f"{MODEL_RUN}, corner tt",
                    f"dashed: model (tt fit), solid: transistors, {SOURCE}",
                    *errors)
    return save(fig, "loadstep_model", source, "Load step 0.5 to 50 mA and back, 1 us edges, model over transistors")


def model_psr():
    runs = model_runs(CORNERS)
    fig, axis = plt.subplots(figsize=(6.8, 4.8))
    for color, corner in zip(("C0", "C2", "C3"), CORNERS):
        for style, cout in (("-", 4.7e-6), ("--", 22e-6)):
            run = runs[corner, cout]
            freq, psr_db, _ = records.psr(run, record_folder("psr", records.run_name(corner, cout)))
            at = np.interp(np.log10([1e3, 1e5]), np.log10(freq), psr_db)
            axis.semilogx(freq, psr_db, style, color=color, lw=1,
                          label=f"model {corner}, {cap_name(cout)}: {at[0]:.1f} / {at[1]:.1f} dB")
    lines = [model_line(CORNERS), "ss_cold fitted at 1.6 V and ff_hot at 3.3 V, every corner run here at 1.8 V"]
    shown = False
    for style, cout in (("-", 4.7e-6), ("--", 22e-6)):
        kept = records.psr_transistors(records.run_name("tt", cout))
        if kept is not None:
            freq, psr_db = kept
            at = np.interp(np.log10([1e3, 1e5]), np.log10(freq), psr_db)
            axis.semilogx(freq, psr_db, style, color="0.2", lw=1.4,
                          label=f"transistors tt, {cap_name(cout)}: {at[0]:.1f} / {at[1]:.1f} dB")
            shown = True
        figures = runs["tt", cout].figures
        axis.plot([1e3, 1e5], [figures.get("psr_1k_db_transistors", np.nan),
                               figures.get("psr_100k_db_transistors", np.nan)],
                  "o", mfc="none", color="0.2", ms=5)
    if shown:
        lines.append(f"black: transistors, {SOURCE}, signoff sim {CONFIG} psr, corner tt")
    lines.append(f"circles: transistors, {SOURCE}, at 1 and 100 kHz as {MODEL_RUN} printed them at tt")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6.5, title="at 1 kHz / 100 kHz", title_fontsize=7)
    return save(fig, "model_psr", Source(*lines), "Supply rejection at 50 mA, VIN = 1.8 V, behavioural model")


def model_noise():
    runs = model_runs()
    fig, axis = plt.subplots(figsize=SIZE)
    for style, cout in (("-", 4.7e-6), ("--", 22e-6)):
        run = runs["tt", cout]
        freq, density = records.noise(run, record_folder("noise", records.run_name("tt", cout)))
        audio = records.rms(freq, density, 10, 1e5) * 1e6
        wide = records.rms(freq, density, 10, 1e7) * 1e6
        transistors = run.figures.get("vn_uvrms_transistors", np.nan)
        axis.loglog(freq, density * 1e9, style, color="C0", lw=1,
                    label=f"{cap_name(cout)}: {audio:.1f} uVrms to 100 kHz ({transistors:.1f} on the "
                          f"transistors), {wide:.1f} uVrms to 10 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    source = Source(model_line(("tt",)),
                    f"in parentheses: transistors, {SOURCE}, 10 Hz to 100 kHz as {MODEL_RUN} printed it at tt")
    return save(fig, "model_noise", source, "Output noise density at 10 mA, VIN = 1.8 V, behavioural model")


def slope_mv_per_v(vin, vout, low, high):
    """Least-squares slope of VOUT against VIN between `low` and `high`, in mV/V."""
    keep = (vin >= low) & (vin <= high)
    if np.count_nonzero(keep) < 2:
        raise FigureError(f"fewer than two points between {low:g} and {high:g} V")
    return float(np.polyfit(vin[keep], vout[keep], 1)[0]) * 1e3


def regulated_up_to(vin, vout, start=1.6, fit_to=2.0, band=2e-4):
    """Highest VIN up to which VOUT stays within `band` of the line fitted from `start` to `fit_to`."""
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if not vin[0] <= start <= vin[-1]:
        raise FigureError(f"the sweep ({vin[0]:g} to {vin[-1]:g} V) does not hold {start:g} V")
    fitted = (vin >= start) & (vin <= fit_to)
    if np.count_nonzero(fitted) < 2:
        raise FigureError(f"fewer than two points between {start:g} and {fit_to:g} V")
    line = np.polyval(np.polyfit(vin[fitted], vout[fitted], 1), vin)
    outside = (vin > start) & (np.abs(vout - line) > band)
    if not np.any(outside):
        return float(vin[-1])
    return float(vin[np.argmax(outside) - 1])


def model_line_regulation():
    runs = model_runs(CORNERS)
    fig, axes = plt.subplots(2, 3, figsize=(9.0, 6.0), sharex=True, sharey="row")
    held = []
    for column, corner in zip(axes.T, CORNERS):
        curves = records.line(runs[corner, 4.7e-6], record_folder("line", corner))
        for color, load in zip(("C0", "C1", "C3"), records.LINE_LOADS):
            vin, vout = curves[load]
            top = regulated_up_to(vin, vout)
            slope = slope_mv_per_v(vin, vout, 1.6, top)
            label = f"{load} mA: {slope:+.2f} mV/V, 1.6 to {top:.2f} V"
            held.append(vout[vin <= top])
            if top < vin.max() - 0.05:
                label += f", {(vout[np.argmax(vin)] - measure.VNOM) * 1e3:+.0f} mV at {vin.max():.1f} V"
            for axis in column:
                axis.plot(vin, (vout - measure.VNOM) * 1e3, color=color, lw=1, label=label)
        column[0].set_title(f"{corner} fit", fontsize=8)
        column[0].legend(fontsize=6)
        column[1].set_xlabel("VIN at the macro's pin (V)")
        for axis in column:
            axis.grid(True, lw=0.3)
    held = (np.concatenate(held) - measure.VNOM) * 1e3
    axes[1, 0].set_ylim(held.min() - 0.5, held.max() + 0.5)
    axes[0, 0].set_ylabel("VOUT - 1.200 V (mV)")
    axes[1, 0].set_ylabel("the same, zoomed (mV)")
    source = Source(model_line(CORNERS), "each fit holds its supply terms linear about the corner's own VIN "
                                         "(tt 1.8 V, ss_cold 1.6 V, ff_hot 3.3 V) and is run here from 1.4 to 3.3 V")
    return save(fig, "model_line_regulation", source, "Line regulation, 4.7 uF, behavioural model")


def regulated_from(load, vout, band=1e-4):
    """Lightest load from which VOUT stays within `band` of its value at the heaviest load."""
    order = np.argsort(load)
    load, vout = load[order], vout[order]
    outside = np.abs(vout - vout[-1]) > band
    if not np.any(outside):
        return float(load[0])
    return float(load[np.flatnonzero(outside)[-1] + 1])


def model_load_regulation():
    runs = model_runs()
    curves = records.load(runs["tt", 4.7e-6], record_folder("load", "tt"))
    fig, (whole, zoom) = plt.subplots(1, 2, figsize=(8.0, 4.2))
    held = []
    for color, vin in zip(("C0", "C1", "C3"), records.LOAD_SUPPLIES):
        load, vout = curves[vin]
        light = regulated_from(load, vout)
        change = (vout[-1] - vout[0]) * 1e3
        label = f"VIN = {vin:g} V: {change:+.3f} mV over 0 to 50 mA"
        if light > load[0]:
            label += f", {(vout[-1] - np.interp(light, load, vout)) * 1e3:+.3f} mV from {light * 1e3:g} mA"
        held.append(vout[load >= light])
        for axis in (whole, zoom):
            axis.plot(load * 1e3, (vout - measure.VNOM) * 1e3, color=color, lw=1, label=label)
    held = (np.concatenate(held) - measure.VNOM) * 1e3
    zoom.set_ylim(held.min() - 0.4, held.max() + 0.1)
    zoom.set_title("the same, zoomed", fontsize=8)
    zoom.legend(fontsize=6.5, loc="lower right")
    whole.set_ylabel("VOUT - 1.200 V (mV)")
    for axis in (whole, zoom):
        axis.set_xlabel("load current (mA)")
        axis.grid(True, lw=0.3)
    source = Source(model_line(("tt",)), "the tt fit holds its supply terms linear about 1.8 V")
    return save(fig, "model_load_regulation", source, "Load regulation, 4.7 uF, behavioural model")


def model_temperature():
    runs = model_runs()
    temps, *vout = records.temperature(runs["tt", 4.7e-6], record_folder("temperature", "tt"))
    fig, axis = plt.subplots(figsize=SIZE)
    curves = (("C0", "o-", "model, 0 mA", vout[0]), ("C3", "o-", "model, 50 mA", vout[1]),
              ("C0", "s:", "transistors, 0.5 mA", vout[2]), ("C3", "s:", "transistors, 50 mA", vout[3]))
    for color, marker, label, values in curves:
        drift = (float(np.max(values)) - float(np.min(values))) * 1e6
        axis.plot(temps, (values - measure.VNOM) * 1e3, marker, color=color, lw=1, ms=4,
                  mfc="none" if "s" in marker else color, label=f"{label}: {drift:.0f} uV peak to peak")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VOUT - 1.200 V (mV)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    temps_text = ", ".join(f"{t:g}" for t in temps)
    source = Source(f"circles: behavioural model, a tt card fitted by gloam.records at each of {temps_text} C",
                    f"on the netlist of {MODEL_RUN}, corner tt, then its operating point",
                    f"squares: transistors, {SOURCE}, from each fit's operating-point block run (printed to 10 uV)")
    return save(fig, "model_temperature", source, "VOUT against temperature, VIN = 1.8 V, tt process, model and transistors")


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
    "loadstep_model": loadstep_model,
    "model_psr": model_psr,
    "model_noise": model_noise,
    "model_line_regulation": model_line_regulation,
    "model_load_regulation": model_load_regulation,
    "model_temperature": model_temperature,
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
        except (OSError, FigureError, ValueError, records.RecordError, spice.SpiceError,
                model_bench.BenchError) as exc:
            print(f"figures: {name}: {exc}", file=sys.stderr)
            failed.append(name)
    print("doc/core.png: the drawn core, from make plan")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
