"""Long records of the behavioural model, run on the cards that the model bench fitted.

The model bench leaves its runs in build/signoff/ldo.sim.model, which the next run empties, so
keep() copies the files used here into build/records/runs first and every record reads the copy.
"""

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from gloam import measure, model_bench, spice
from gloam.wrdata import read_table

ROOT = model_bench.ROOT
RUNS = os.path.join(ROOT, "build", "signoff", "ldo.sim.model", "spec", "model")
PSR_RUNS = os.path.join(ROOT, "build", "signoff", "ldo.sim.psr", "spec", "psr")
RECORDS = os.path.join(ROOT, "build", "records")
KEPT = ("header.spice", "cells.spice", "command.log", "model/gloam_fit.sp", "model/ldo.osdi",
        "loadstep_model.txt", "loadstep_transistors.txt")
PSR_KEPT = ("run.sp", "run.log", "psr.txt")
STEPS = 4
TEMPERATURES = (-40, 0, 27, 55, 85)
JOBS = 2
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.I | re.M)


class RecordError(RuntimeError):
    """A model run that is missing, unfinished or garbled, or a record that failed."""


def run_name(corner, cout):
    return f"{corner}_cout_{cout:g}"


def printed(path):
    """The "name = number" lines of a log, the last of each name; a missing file raises."""
    try:
        with open(path, errors="replace") as f:
            text = f.read()
    except OSError as exc:
        raise RecordError(f"cannot read {path}: {exc.strerror}") from None
    return spice.printed(text)


def finished(folder):
    """True when a model run printed its last figure."""
    path = os.path.join(folder, "command.log")
    return os.path.isfile(path) and "loadstep_err_pct" in printed(path)


def copy_files(source, target, names):
    if os.path.isdir(target):
        shutil.rmtree(target)
    for name in names:
        path = os.path.join(source, name)
        if os.path.isfile(path):
            os.makedirs(os.path.dirname(os.path.join(target, name)), exist_ok=True)
            shutil.copy2(path, os.path.join(target, name))


def keep(runs=RUNS, psr_runs=PSR_RUNS, records=RECORDS):
    """Copy every finished model run, and the transistors' PSR runs, into `records`.

    A run still in progress or gone leaves the earlier copy in place."""
    kept = []
    if os.path.isdir(runs):
        for name in sorted(os.listdir(runs)):
            if finished(os.path.join(runs, name)):
                copy_files(os.path.join(runs, name), os.path.join(records, "runs", name), KEPT)
                kept.append(name)
    if os.path.isdir(psr_runs):
        for name in sorted(os.listdir(psr_runs)):
            log = os.path.join(psr_runs, name, "run.log")
            if os.path.isfile(log) and "psr_1k_db" in printed(log):
                copy_files(os.path.join(psr_runs, name), os.path.join(records, "psr_transistors", name),
                           PSR_KEPT)
    return kept


class ModelRun:
    """The kept files of one model run (a corner and an output capacitor)."""

    def __init__(self, corner, cout, records=RECORDS):
        self.corner = corner
        self.cout = cout
        self.folder = os.path.join(records, "runs", run_name(corner, cout))
        self.header = self.path("header.spice")
        self.cells = self.path("cells.spice")
        self.model = self.path("model", "gloam_fit.sp")
        self.osdi = self.path("model", "ldo.osdi")
        self.figures = printed(self.path("command.log"))
        if "loadstep_err_pct" not in self.figures:
            raise RecordError(f"{self.path('command.log')} holds no loadstep_err_pct: the run failed")
        with open(self.model) as f:
            if not re.search(r"^\.model\s+gloam_fit\s+gloam_ldo\b", f.read(), re.M):
                raise RecordError(f"{self.model} holds no gloam_fit card")

    def path(self, *names):
        path = os.path.join(self.folder, *names)
        if not os.path.isfile(path):
            raise RecordError(f"{path} is missing: keep the model run first")
        return path

    def steps(self, side):
        """Excursions of the four load steps in mV, "model" or "transistors"."""
        try:
            return [self.figures[f"step{k}_{side}_mv"] for k in range(1, STEPS + 1)]
        except KeyError as exc:
            raise RecordError(f"{self.path('command.log')} holds no {exc.args[0]}") from None

    def loadstep(self, side):
        """Time and VOUT of the load step, "model" or "transistors"."""
        try:
            t, (vout,) = measure.read_wave(self.path(f"loadstep_{side}.txt"), 1)
        except measure.MeasureError as exc:
            raise RecordError(str(exc)) from None
        return t, vout


def deck(title, run, body):
    """A deck on the run's fitted card: its header, the card, the fixture, then `body`."""
    return "\n".join([f"* {title}", f".include {run.header}", f".include {run.model}",
                      f".include {ROOT}/bench/fixture.sp", body.strip(), ".end", ""])


def table(folder, name, columns):
    return read_table(os.path.join(folder, name), columns, RecordError, min_rows=2)


def psr(run, folder):
    """Frequency and PSR in dB of the psr bench (50 mA, VIN 1.8 V) on the model."""
    deck_text = model_bench.bench_deck("psr", run.header, model=run.model)
    figures = spice.run(deck_text, folder, "psr", osdi=run.osdi)
    a = table(folder, "psr.txt", 3)
    return a[:, 0], -20 * np.log10(np.hypot(a[:, 1], a[:, 2])), figures


def psr_transistors(name, records=RECORDS):
    """Frequency and PSR in dB that the psr bench's run on the transistors left, if kept."""
    folder = os.path.join(records, "psr_transistors", name)
    if not os.path.isfile(os.path.join(folder, "psr.txt")):
        return None
    a = table(folder, "psr.txt", 3)
    return a[:, 0], -20 * np.log10(np.hypot(a[:, 1], a[:, 2]))


NOISE = """
* ac 1 only because .noise needs an ac value on its input source
VSUP VS 0 DC {vdd} AC 1
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 10m
.control
set num_threads=1
op
noise v(vout) vsup dec 50 10 10meg
setplot noise1
wrdata noise_long.txt onoise_spectrum
.endc
"""


def noise(run, folder):
    """Frequency and output noise density in V/sqrt(Hz) at 10 mA, 10 Hz to 10 MHz."""
    spice.run(deck("gloam-rail model output noise at 10 mA to 10 MHz", run, NOISE), folder,
              "noise_long", osdi=run.osdi)
    a = table(folder, "noise_long.txt", 2)
    return a[:, 0], a[:, 1]


def rms(freq, density, low, high):
    """Integrated noise in V between `low` and `high`, trapezoids over the density squared."""
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 2:
        raise RecordError(f"fewer than two points between {low:g} and {high:g} Hz")
    return math.sqrt(float(np.trapezoid(density[keep] ** 2, freq[keep])))


LINE = """
VSUP VS 0 DC 3.3
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 DC 0
.control
set num_threads=1
* downwards from 3.3 V, so each sweep starts from a regulating operating point
dc vsup 3.3 1.4 -10m
wrdata line_0ma.txt v(vout) v(vin)
alter iload dc=10m
dc vsup 3.3 1.4 -10m
wrdata line_10ma.txt v(vout) v(vin)
alter iload dc=50m
dc vsup 3.3 1.4 -10m
wrdata line_50ma.txt v(vout) v(vin)
.endc
"""
LINE_LOADS = (0, 10, 50)


def line(run, folder):
    """{load in mA: (VIN at the pin, VOUT)} for the supply swept from 3.3 V down to 1.4 V."""
    spice.run(deck("gloam-rail model output against input", run, LINE), folder, "line",
              osdi=run.osdi)
    curves = {}
    for load in LINE_LOADS:
        a = table(folder, f"line_{load}ma.txt", 4)
        order = np.argsort(a[:, 3])
        curves[load] = (a[order, 3], a[order, 1])
    return curves


LOAD = """
VSUP VS 0 DC 1.8
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 DC 0
.control
set num_threads=1
dc iload 0 50m 0.5m
wrdata load_1v8.txt v(vout)
alter vsup dc=1.6
dc iload 0 50m 0.5m
wrdata load_1v6.txt v(vout)
alter vsup dc=3.3
dc iload 0 50m 0.5m
wrdata load_3v3.txt v(vout)
.endc
"""
LOAD_SUPPLIES = {1.6: "1v6", 1.8: "1v8", 3.3: "3v3"}


def load(run, folder):
    """{VIN: (load current, VOUT)} for the load swept from 0 to 50 mA."""
    spice.run(deck("gloam-rail model output against load", run, LOAD), folder, "load",
              osdi=run.osdi)
    curves = {}
    for vin, tag in LOAD_SUPPLIES.items():
        a = table(folder, f"load_{tag}.txt", 2)
        curves[vin] = (a[:, 0], a[:, 1])
    return curves


OP = """
VSUP VS 0 DC 1.8
XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code=16 cout={cout}
XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top
ILOAD VOUT 0 DC 0
.control
set num_threads=1
* print, not echo, for nine digits: the drift is tens of microvolts
set numdgt=9
op
let vout_0ma_v = v(vout)
print vout_0ma_v
alter iload dc=50m
op
let vout_50ma_v = v(vout)
print vout_50ma_v
.endc
"""


def at_temperature(header_text, temp):
    """A run's header with its .temp line set to `temp`."""
    text, count = TEMP_LINE.subn(f".temp {temp:g}", header_text)
    if count != 1:
        raise RecordError(f"the header holds {count} .temp lines, not one")
    return text


class Fitted:
    """A model card fitted by gloam.model_bench in its own folder, standing in for a ModelRun."""

    def __init__(self, header, model, osdi, cout):
        self.header, self.model, self.osdi, self.cout = header, model, osdi, cout


def temperature_point(run, temp, folder):
    """Fit the model at `temp` on the run's netlist, then VOUT at VIN 1.8 V.

    Returns the model's VOUT at 0 and 50 mA, and the transistors' at 0.5 and 50 mA from the fit's
    own operating-point block run."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(run.header) as f:
        text = at_temperature(f.read(), temp)
    with open(header, "w") as f:
        f.write(text)
    _, osdi, model = model_bench.build_model(header, run.cells, folder, 1.8, float(temp))
    fitted = Fitted(header, model, osdi, run.cout)
    figures = spice.run(deck(f"gloam-rail model operating point at {temp:g} C", fitted, OP),
                        folder, "op", osdi=osdi)
    blocks = printed(os.path.join(folder, "blocks", "op.log"))
    return tuple(model_bench.number(source, key) for source, key in (
        (figures, "vout_0ma_v"), (figures, "vout_50ma_v"), (blocks, "vout_05"), (blocks, "vout_50")))


def temperature(run, folder, temps=TEMPERATURES, jobs=JOBS):
    """Temperatures, then VOUT of the model at 0 and 50 mA and of the transistors at 0.5 and 50 mA.

    One fit a temperature, `jobs` fits at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(lambda t: temperature_point(run, t, os.path.join(folder, f"temp{t:g}")),
                               temps))
    vout = np.array(points)
    return (np.array(temps, dtype=float), *vout.T)
