"""The model bench: block runs, fit, Verilog-A model, and its load step against the transistors'.

Run by signoff as a command bench, once a corner and output capacitor, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the extracted leaves). Exits non-zero when a simulation, a fit or the compiler fails.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from gloam import fit, loopgain, measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA = os.path.join(ROOT, "model", "ldo.va")
PM_LOADS = (0.0, 1e-4, 5e-4, 1e-3, 1e-2, 0.05)
NDRV, N7, RDET, KPD, K2 = 26.0, 1.3, 1.0 / 24, 3000.0, 2.0
# m6 is fitted where the loop runs it and up to this far past the high clamp's onset: further up
# the 10 kohm degeneration makes its current linear in v1, which the ekv form of model/ldo.va does
# not follow; the clamp's gain khc is fitted over the whole sweep against that form
FIT_KNEE = 0.1
BOLTZMANN_Q = 8.617333262e-5


class BenchError(RuntimeError):
    """A block run, the model's compile or a bench run that failed."""


def substitute(text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BenchError(f"unfilled fields {sorted(set(left))}")
    return text


def run_block(name, values, folder):
    with open(os.path.join(ROOT, "bench", "model", name + ".sp")) as f:
        text = f.read()
    figures = spice.run(substitute(text, values), folder, name)
    return figures


def number(figures, key):
    try:
        value = float(figures[key])
    except (KeyError, ValueError):
        raise BenchError(f"block run printed no number for {key}") from None
    if not math.isfinite(value):
        raise BenchError(f"{key} is not finite")
    return value


def wireloads():
    """Capacitors of circuit/wireload.sp by name, in farads."""
    caps = {}
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    with open(os.path.join(ROOT, "circuit", "wireload.sp")) as f:
        for line in f:
            m = re.match(r"^\s*(C\w+)\s+\S+\s+\S+\s+([0-9.]+)([fpn])\b", line, re.I)
            if m:
                caps[m.group(1).upper()] = float(m.group(2)) * scale[m.group(3).lower()]
    for name in ("CVG", "CV1", "CFB", "CCFN", "CBUF", "CCXC"):
        if name not in caps:
            raise BenchError(f"circuit/wireload.sp has no {name}")
    return caps


def fit_blocks(folder, figures, vdd, temp):
    """Every model parameter from the block runs' printed figures and tables in `folder`."""
    p = {}
    vt = BOLTZMANN_Q * (temp + 273.15)
    path = lambda name: os.path.join(folder, name)
    wire = wireloads()

    # divider
    div = figures["div"]
    p["kdiv"] = number(div, "fb_v") / 1.2
    p["rdiv"] = 1.2 / abs(number(div, "div_current"))
    p["rth"] = (number(div, "fb_inj_v") - number(div, "fb_v")) / 1e-6
    a = fit.read(path("div_supply.txt"), 3)
    freq, v = fit.complex_columns(a, 0)
    p["cfbvin"] = max(fit.transcapacitance(freq, v, (0, 1e4)) / p["rth"], 0.0)
    a = fit.read(path("div_noise.txt"), 2)
    p["dnw"], p["dnf"] = fit.fit_noise(a[:, 0], a[:, 1])

    # error amplifier
    ea = figures["ea"]
    p["iqa"] = -number(ea, "iq_ea")
    a = fit.read(path("ea_gm.txt"), 6)
    freq, gm = fit.complex_columns(a, 0)
    gm1, _, poles = fit.fit_rational(freq[freq <= 10e6], gm[freq <= 10e6], 0, 1)
    p["fm"] = poles[0]
    freq, ifb = fit.complex_columns(a, 1)
    p["cfb"] = fit.capacitance(freq, -ifb, (1e3, 1e6)) + wire["CFB"]
    a = fit.read(path("ea_dc.txt"), 2)
    p["gm1"], p["itail"], p["i3"], p["vos"] = fit.fit_pair(a[:, 0] - 0.4, a[:, 1], gm1)
    a = fit.read(path("ea_inj.txt"), 4)
    inj, iout, vcfn = a[:, 0], a[:, 1], a[:, 3]
    i4b0 = p["i3"] - p["itail"] / 2
    v0 = float(np.interp(0.0, inj, vcfn))
    sel = (inj < 0.7 * i4b0) & (inj > -2 * i4b0)
    i4b = i4b0 - inj[sel]
    dv = vcfn[sel] - v0
    slope = np.polyfit(np.log(i4b / i4b0), dv, 1)[0]
    if slope >= 0:
        raise BenchError("cfn does not fall as m4b's current rises")
    p["vt4"] = -slope
    above = inj > i4b0
    gone = above & (iout < 0.5 * float(np.max(iout)))
    p["dv4"] = float(np.min(vcfn[gone]) - v0) if np.any(gone) else 0.6
    a = fit.read(path("ea_cfn.txt"), 6)
    freq, z = fit.complex_columns(a, 0)
    p["c4"] = fit.capacitance(freq, 1 / z, (20e6, 100e6)) + wire["CCFN"]
    a = fit.read(path("ea_supply.txt"), 3)
    freq, y = fit.complex_columns(a, 0)
    p["gvin"] = max(float(np.real(y[0])), 0.0)
    p["cvin"] = max(fit.transcapacitance(freq, y, (0, 1e5)), 0.0)
    p["vinq"] = vdd
    a = fit.read(path("ea_yout.txt"), 3)
    freq, y = fit.complex_columns(a, 0)
    p["g1"] = max(float(np.real(-y[0])), 1e-12)
    c1_ea = fit.capacitance(freq, -y, (1e5, 1e7))
    a = fit.read(path("ea_noise.txt"), 2)
    p["enw"], p["enf"] = fit.fit_noise(a[:, 0], a[:, 1])

    # driver and clamps
    op = figures["op"]
    a = fit.read(path("stage_pd.txt"), 2)
    ibl = -float(a[0, 1])
    p["ibl"] = ibl
    ipd = -a[:, 1] - ibl
    p["ipds"], p["vpdt"], p["vpdn"] = fit.fit_ekv(a[:, 0], ipd, floor=1e-6)
    a = fit.read(path("stage_drv.txt"), 8)
    v1, idrv, iclamp, ipd1 = a[:, 0], -a[:, 1], a[:, 3], -a[:, 5] - ibl
    p["i2d"] = -float(np.min(idrv))
    p["i1d"] = (float(np.max(idrv)) + p["i2d"]) / NDRV
    p["icl"] = p["i1d"] / 8
    i7a = (idrv + p["i2d"]) / NDRV
    mid = (i7a > 0.05 * p["i1d"]) & (i7a < 0.9 * p["i1d"])
    high = ipd1 > 20e-6
    knee = high & (v1 <= np.min(v1[high]) + FIT_KNEE) if np.any(high) else high
    v6 = np.concatenate([v1[mid], v1[knee]])
    i6 = np.concatenate([p["i1d"] - i7a[mid], (ipd1[knee] / KPD + p["icl"]) / RDET])
    order = np.argsort(v6)
    p["i6s"], p["v6t"], p["v6n"] = fit.fit_ekv(v6[order], i6[order])
    excess = fit.softplus(RDET * p["i6s"] * fit.ekv((v1 - p["v6t"]) / p["v6n"]) - p["icl"],
                          0.05 * p["icl"])
    hc = high & (excess > 0.2 * p["icl"])
    if not np.any(hc):
        raise BenchError("the high clamp never acts in the driver's sweep")
    p["khc"] = float(np.median(-iclamp[hc] / excess[hc]))
    on = iclamp > 1e-6
    if not np.any(on) or np.all(on):
        raise BenchError("the low clamp does not switch within the driver's sweep")
    knee = float(np.max(v1[on]))
    lo = (v1 > knee - 0.09) & (v1 < knee - 0.01)
    if np.count_nonzero(lo) < 3:
        raise BenchError("too few points below the low clamp's knee")
    g, i0 = np.polyfit(v1[lo] - knee, iclamp[lo], 1)
    p["vlo"], p["ilo"], p["glo"], p["slo"] = knee, max(i0, 0.0), max(-g, 0.0), 2e-3

    # pass device, replicas and buffer
    a = fit.read(path("stage_pass.txt"), 6)
    vsg1, ip1, is1, vbuf = vdd - a[:, 0], a[:, 1] + ibl, -a[:, 3], a[:, 5]
    b = fit.read(path("stage_vsd.txt"), 2)
    vg50 = number(op, "vg_50")
    vsg = np.concatenate([vsg1, np.full(len(b), vdd - vg50)])
    vsd = np.concatenate([np.full(len(a), vdd - 1.2), vdd - b[:, 0]])
    ip = np.concatenate([ip1, b[:, 1] + ibl])
    keep = (ip > 1e-6) & (vsd > 0.02)
    p["ips"], p["vpt"], p["vpn"], p["lamp"] = fit.fit_pass(vsg[keep], vsd[keep], ip[keep], vt)
    xf = (vsg1 - p["vpt"]) / p["vpn"]
    is1_unit = p["ips"] * (fit.ekv(xf) - fit.ekv(xf - vsg1 / vt)) * (1 + p["lamp"] * vsg1)
    on = is1 > 50e-9
    p["k1"] = float(np.median(is1_unit[on] / is1[on]))
    p["k2"] = K2
    vsdb = vdd - vbuf
    is2 = K2 * p["ips"] / p["k1"] * (fit.ekv(xf) - fit.ekv(xf - vsdb / vt)) * (1 + p["lamp"] * vsdb)
    p["ifl"], p["i8s"], p["v8t"], p["v8n"] = fit.fit_buffer(vbuf, is2)

    # node a's pole at both operating points, gate capacitances
    # the pole sits near 5 MHz at 0.5 mA and several times higher at 50 mA
    tables = {name: fit.read(path(name), 6) for name in ("stage_ac_v1.txt", "stage_ac_v1_50.txt")}
    poles = []
    for name, band in (("stage_ac_v1.txt", 30e6), ("stage_ac_v1_50.txt", 100e6)):
        freq, gdrv = fit.complex_columns(tables[name], 0)
        poles.append(fit.fit_rational(freq[freq <= band], gdrv[freq <= band], 0, 1)[2][0])
    v1op = number(op, "v1_05")
    i7op = float(np.interp(v1op, v1, i7a))
    i750 = float(np.interp(number(op, "v1_50"), v1, i7a))
    if i7op <= 0:
        raise BenchError("m7a carries no current at the 0.5 mA operating point")
    # a floor of i1d / 400 keeps node a within 40 n vt (about 1.5 V) when m7a carries all of i1
    p["i7s"], p["ca"] = fit.fit_node_pole((i7op, poles[0]), (i750, poles[1]), N7 * vt,
                                          p["i1d"] / 400)
    a = tables["stage_ac_v1.txt"]
    freq, y = fit.complex_columns(a, 1)
    p["c1d"] = fit.capacitance(freq, -y, (1e4, 1e6))
    p["c1"] = c1_ea + wire["CV1"]
    a = fit.read(path("stage_ac_supply.txt"), 6)
    freq, y = fit.complex_columns(a, 0)
    p["kvd"] = max(-float(np.real(y[0])), 0.0) / (NDRV * p["i1d"] - p["i2d"])
    p["cdvin"] = max(-fit.transcapacitance(freq, y, (0, 1e5)), 0.0)
    a = fit.read(path("stage_ac_vga.txt"), 3)
    freq, y = fit.complex_columns(a, 0)
    c_drv_vg = fit.capacitance(freq, -y, (1e5, 1e7))
    vgop = number(op, "vg_05")
    i7b = NDRV * i7op
    p["lam7"] = max(float(np.real(-y[0])), 0.0) / max(i7b - float(np.real(-y[0])) * vgop, 0.1 * i7b)
    p["vgq"] = vgop
    a = fit.read(path("stage_ac_cgd.txt"), 3)
    freq, y = fit.complex_columns(a, 0)
    p["cgd"] = fit.capacitance(freq, y, (1e4, 1e6))
    cgate = []
    for name in ("stage_ac_vg05.txt", "stage_ac_vg50.txt"):
        a = fit.read(path(name), 3)
        freq, y = fit.complex_columns(a, 0)
        cgate.append(fit.capacitance(freq, -y, (3e6, 30e6)))
    p["cg"] = float(np.mean(cgate)) - p["cgd"] + c_drv_vg + wire["CVG"]
    a = fit.read(path("stage_ac_pd.txt"), 3)
    freq, y = fit.complex_columns(a, 0)
    p["cpd"] = fit.capacitance(freq, -y, (1e4, 1e6))
    a = fit.read(path("stage_ac_buf.txt"), 3)
    freq, z = fit.complex_columns(a, 0)
    p["cbuf"] = fit.capacitance(freq, 1 / z, (1e8, 1e9)) + wire["CBUF"]

    # compensation network
    caps = figures["caps"]
    p["rzc"] = 0.1 / abs(number(caps, "rzc_current"))
    a = fit.read(path("caps_vout.txt"), 6)
    freq, i_in = fit.complex_columns(a, 0)
    _, i_out = fit.complex_columns(a, 1)
    p["cf"], p["rzf"], p["cpf"] = fit.fit_series_branch(freq, -i_in, i_out)
    a = fit.read(path("caps_v1.txt"), 6)
    freq, iv1 = fit.complex_columns(a, 0)
    _, ixc = fit.complex_columns(a, 1)
    p["cc"] = fit.capacitance(freq, ixc, (1e3, 1e5))
    p["c1"] += max(fit.capacitance(freq, -iv1, (1e3, 1e5)) - p["cc"], 0.0)
    a = fit.read(path("caps_cxc.txt"), 9)
    freq, ixc = fit.complex_columns(a, 0)
    _, ibuf = fit.complex_columns(a, 1)
    p["cs"] = fit.capacitance(freq, ibuf, (1e3, 1e5))
    ctotal = fit.capacitance(freq, -ixc, (1e3, 1e5))
    p["cpc"] = max(ctotal - p["cc"] - p["cs"], 0.0) + wire["CCXC"]
    # the metal1 shield under cc puts ~1.5 pF from buf to vss inside ldo_caps
    a = fit.read(path("caps_buf.txt"), 9)
    freq, ibuf = fit.complex_columns(a, 0)
    _, ixc = fit.complex_columns(a, 1)
    _, iv1 = fit.complex_columns(a, 2)
    cshield = fit.capacitance(freq, -ibuf, (1e3, 1e5)) - fit.transcapacitance(freq, ixc, (1e3, 1e5)) \
        - fit.transcapacitance(freq, iv1, (1e3, 1e5))
    p["cbuf"] += max(cshield, 0.0)

    p["v1q"] = v1op
    p["ndrv"], p["n7"], p["rdet"], p["kpd"] = NDRV, N7, RDET, KPD
    return p


def model_netlist(params):
    """The model card and the ldo_top and ldo_core wrappers that the benches instantiate.

    The model has no enable, so the wrappers take the EN pin and leave it unconnected.
    """
    card = " ".join(f"{k}={v:.6g}" for k, v in sorted(params.items()))
    return "\n".join([
        f".model gloam_fit gloam_ldo {card}",
        ".subckt ldo_top VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN",
        "NLDO VIN VSS VOUT VREF FB FB V1 V1 gloam_fit",
        "RIB IBIAS VSS 600k",
        ".ends ldo_top",
        ".subckt ldo_core VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FBD FBA V1A V1D",
        "NLDO VIN VSS VOUT VREF FBD FBA V1A V1D gloam_fit",
        "RIB IBIAS VSS 600k",
        ".ends ldo_core",
        "",
    ])


def bench_deck(bench, header, netlist=None, model=None, params=None):
    """One of the regulator's benches on the transistors (netlist) or on the model (model file)."""
    with open(os.path.join(ROOT, "bench", bench + ".sp")) as f:
        lines = f.read().splitlines()
    out = [lines[0], f".include {header}"]
    if params:
        out += [f".param {k}={v}" for k, v in params.items()]
    if netlist:
        out.append(f".include {netlist}")
    for line in lines[1:]:
        if model and "circuit/ldo_top.sp" in line:
            line = f".include {model}"
        elif model and ("circuit/wireload.sp" in line or "bench/opguess.sp" in line):
            continue
        out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out) + "\n"


def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    osdi = os.path.join(folder, "ldo.osdi")
    try:
        p = subprocess.run(["openvaf", VA, "-o", osdi], capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    if p.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf failed on {VA}: {p.stderr.strip()[-500:]}")
    return osdi


def loadstep_steps(folder, deck, tag, osdi=None):
    """The four steps' excursions in mV."""
    spice.run(deck, folder, tag, osdi=osdi)
    t, (vout,) = measure.read_wave(os.path.join(folder, "loadstep.txt"), 1)
    os.replace(os.path.join(folder, "loadstep.txt"), os.path.join(folder, f"loadstep_{tag}.txt"))
    _, detail = measure.loadstep(t, vout, list(measure.LOADSTEP_UPS), list(measure.LOADSTEP_DOWNS))
    return [dev for _, _, dev in detail]


def phase_margin(folder, deck, tag, breaks, osdi=None):
    spice.run(deck, folder, tag, osdi=osdi)
    worst = None
    for name in breaks:
        freq, vf, vr, ip = loopgain.read_tian(os.path.join(folder, name))
        m = loopgain.margins(freq, loopgain.tian_loop_gain(vf, vr, ip))
        worst = m["pm_deg"] if worst is None else min(worst, m["pm_deg"])
    return worst


def build_model(header, netlist, folder, vdd, temp):
    """Block runs, fit and compile; returns (params, osdi, model netlist file)."""
    blocks = os.path.join(folder, "blocks")
    base = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "VDD": vdd}
    figures = {}
    op = figures["op"] = run_block("op", base, blocks)
    v1op, vgop, vg50 = number(op, "v1_05"), number(op, "vg_05"), number(op, "vg_50")
    figures["ea"] = run_block("ea", dict(base, V1OP=v1op), blocks)
    run_block("stage", dict(base, V1OP=v1op, VGOP=vgop, V150=number(op, "v1_50"), VG50=vg50,
                            VGLO=f"{vdd - 1.3:.4f}"), blocks)
    figures["caps"] = run_block("caps", base, blocks)
    figures["div"] = run_block("div", base, blocks)
    params = fit_blocks(blocks, figures, vdd, temp)
    osdi = compile_model(os.path.join(folder, "model"))
    model = os.path.join(folder, "model", "gloam_fit.sp")
    with open(model, "w") as f:
        f.write(model_netlist(params))
    return params, osdi, model


def margins(header, folder, side, netlist=None, model=None, osdi=None):
    """Worst phase margin over the FB and V1 breaks at each row load, on "transistors" or "model"."""
    pm = {}
    for load in PM_LOADS:
        tag = f"{load * 1e3:g}ma".replace(".", "p")
        deck = bench_deck("stability", header, netlist=netlist, model=model, params={"iload": load})
        pm[tag] = phase_margin(folder, deck, f"stability_{side}_{tag}", ["loop_fb.txt", "loop_v1.txt"],
                               osdi=osdi)
    return pm


def compare(header, netlist, model, osdi, folder):
    """The load step on the transistors and on the model, in mV a step."""
    transistors = loadstep_steps(folder, bench_deck("loadstep", header, netlist=netlist),
                                 "transistors")
    behaviour = loadstep_steps(folder, bench_deck("loadstep", header, model=model), "model",
                               osdi=osdi)
    return transistors, behaviour


def datasheet(header, netlist, model, osdi, folder):
    """The transistors' margins, and noise and PSR on both sides, for the datasheet only."""
    pm = margins(header, folder, "transistors", netlist=netlist)
    side = {}
    for bench, keys in (("noise", ("vn_uvrms",)), ("psr", ("psr_1k_db", "psr_100k_db"))):
        tr = spice.run(bench_deck(bench, header, netlist=netlist), folder, f"{bench}_transistors")
        md = spice.run(bench_deck(bench, header, model=model), folder, f"{bench}_model", osdi=osdi)
        for key in keys:
            side[key] = (number(tr, key), number(md, key))
    return pm, side


def main(argv):
    modes = {(): "loadstep", ("--margin-only",): "margin", ("--datasheet",): "datasheet"}
    mode = modes.get(tuple(argv))
    if mode is None:
        print("usage: python3 -m gloam.model_bench [--margin-only | --datasheet]", file=sys.stderr)
        return 2
    # signoff passes no arguments, so the datasheet's runs ask for the extras through the environment
    if mode == "loadstep" and os.environ.get("GLOAM_MODEL_DATASHEET") == "1":
        mode = "datasheet"
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if var not in os.environ:
            print(f"model_bench: {var} is not set (run through signoff)", file=sys.stderr)
            return 2
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("model_bench: SIGNOFF_VDD or SIGNOFF_TEMP is not set", file=sys.stderr)
        return 2
    try:
        params, osdi, model = build_model(header, netlist, folder, vdd, temp)
        if mode != "loadstep":
            pm_model = margins(header, folder, "model", model=model, osdi=osdi)
        if mode != "margin":
            transistors, behaviour = compare(header, netlist, model, osdi, folder)
            err = fit.worst_error_pct(behaviour, transistors)
        if mode == "datasheet":
            pm_tr, side = datasheet(header, netlist, model, osdi, folder)
    except (BenchError, spice.SpiceError, fit.FitError, measure.MeasureError,
            loopgain.LoopError) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1

    for key, value in sorted(params.items()):
        print(f"fit_{key} = {value:.6g}")
    if mode != "loadstep":
        for tag, value in pm_model.items():
            print(f"pm_{tag}_model_deg = {value:.3f}")
        print(f"pm_model_deg = {min(pm_model.values()):.3f}")
    if mode == "datasheet":
        for tag, value in pm_tr.items():
            print(f"pm_{tag}_transistors_deg = {value:.3f}")
        print(f"pm_transistors_deg = {min(pm_tr.values()):.3f}")
        for key, (t, m) in side.items():
            print(f"{key}_transistors = {t:.4f}")
            print(f"{key}_model = {m:.4f}")
    if mode != "margin":
        for k, (t, m) in enumerate(zip(transistors, behaviour), 1):
            print(f"step{k}_transistors_mv = {t:.4f}")
            print(f"step{k}_model_mv = {m:.4f}")
        print(f"loadstep_err_pct = {err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
