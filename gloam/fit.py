"""Fitting the behavioural model's parameters to block responses.

The functions take arrays read from the block runs and return parameters in SI units. Each raises
FitError when its data cannot give a parameter (too few points, no finite value, a response of the
wrong sign or shape), so that a run that went wrong never yields a model.
"""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

from gloam.wrdata import read_table


class FitError(ValueError):
    """Block data that cannot be fitted."""


def softplus(x, s):
    """Smooth max(x, 0) with a knee of width s, as model/ldo.va writes it."""
    x = np.asarray(x, dtype=float)
    return np.where(x > 40 * s, x, s * np.log1p(np.exp(np.minimum(x, 40 * s) / s)))


def ekv(x):
    """EKV interpolation from weak to strong inversion, as model/ldo.va writes it."""
    x = np.asarray(x, dtype=float)
    h = np.where(x > 80, x / 2, np.log1p(np.exp(np.minimum(x, 80) / 2)))
    return h * h


def dlnekv(x):
    """d ln(ekv(x)) / dx."""
    x = np.asarray(x, dtype=float)
    h = np.where(x > 80, x / 2, np.log1p(np.exp(np.minimum(x, 80) / 2)))
    sig = np.where(x > 80, 1.0, 1 / (1 + np.exp(-np.minimum(x, 80) / 2)))
    return sig / h


def ekv_gm(i, s, nvt):
    """gm of a device with specific current s carrying i, in the ekv form, slope n vt = nvt."""
    h = math.sqrt(i / s)
    x = 2 * math.log(math.expm1(h))
    return i * float(dlnekv(x)) / nvt


def fit_node_pole(low, high, nvt, least):
    """(specific current, capacitance) of a diode node whose pole is gm / (2 pi c) at two currents.

    low and high are (current, pole in Hz) pairs. With a fixed capacitor the pole rises by at most
    the current ratio (weak inversion at both) and by at least its square root (strong inversion).
    A rise slower than that, from capacitance that grows with inversion, takes the specific current
    `least`; the capacitor then fits the low current's pole and the high one comes out above."""
    (i_low, f_low), (i_high, f_high) = low, high
    values = (i_low, f_low, i_high, f_high, nvt, least)
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise FitError(f"currents, poles, slope and floor must be positive, got {values}")
    if i_high <= i_low:
        raise FitError("the high current is not above the low one")
    ratio = f_high / f_low
    if ratio <= 1:
        raise FitError(f"the pole does not rise with the current ({f_low:.3g} to {f_high:.3g} Hz)")
    if ratio > 1.02 * i_high / i_low:
        raise FitError(f"the pole rises {ratio:.3g} times for {i_high / i_low:.3g} times the current, "
                       "more than weak inversion allows")

    def excess(log_s):
        s = math.exp(log_s)
        return ekv_gm(i_high, s, nvt) / ekv_gm(i_low, s, nvt) - ratio

    lo, hi = math.log(least), math.log(max(1e3 * i_high, 2 * least))
    if excess(lo) >= 0:
        s = least
    elif excess(hi) <= 0:
        s = math.exp(hi)
    else:
        s = math.exp(brentq(excess, lo, hi, xtol=1e-6))
    return s, ekv_gm(i_low, s, nvt) / (2 * math.pi * f_low)


def read(path, columns):
    """A block run's wrdata table; a missing, short or garbled file raises FitError."""
    return read_table(path, columns, FitError, min_rows=3)


def complex_columns(a, k):
    """Frequency and the k-th complex vector of an AC wrdata table (three columns a vector)."""
    return a[:, 0], a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2]


def _check(*arrays, least=3):
    for a in arrays:
        a = np.asarray(a)
        if a.size < least or not np.all(np.isfinite(a)):
            raise FitError(f"needs at least {least} finite points, got {a.size}")


def fit_ekv(v, i, floor=1e-12, vn_range=(0.02, 0.3)):
    """i = s ekv((v - vt) / vn) over the points above `floor`; returns (s, vt, vn).

    vn, the slope factor times the thermal voltage, is held to `vn_range`: without a floor the
    square-law region alone fits as well with a vanishing vn, which gives the model a sharp knee."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    keep = i > floor
    _check(v[keep], i[keep], least=5)
    v, i = v[keep], i[keep]
    if np.any(np.diff(v) == 0) or np.corrcoef(v, np.log(i))[0, 1] <= 0:
        raise FitError("the current does not rise with the control voltage")
    scale = float(np.max(i))

    def resid(p):
        s, vt, vn = scale * math.exp(p[0]), p[1], math.exp(p[2])
        return np.log(s * ekv((v - vt) / vn)) - np.log(i)

    lo, hi = math.log(vn_range[0]), math.log(vn_range[1])
    p0 = [0.0, float(np.median(v)), math.log(0.04)]
    r = least_squares(resid, p0, bounds=([-60, -5, lo], [5, 5, hi]), max_nfev=4000)
    s, vt, vn = scale * math.exp(r.x[0]), float(r.x[1]), math.exp(r.x[2])
    if not r.success or np.max(np.abs(resid(r.x))) > 0.5:
        raise FitError(f"ekv fit did not converge (worst log error {np.max(np.abs(resid(r.x))):.3g})")
    return s, vt, vn


def pair_current(vid, gm1, itail, i3, vos):
    """Short-circuit output current of the folded cascode with v1 held (model/ldo.va, dc)."""
    i1a = 0.5 * itail * (1 - np.tanh((vid - vos) * gm1 / itail))
    i1b = itail - i1a
    return softplus(i3 - i1a, 0.02 * i3) - softplus(i3 - i1b, 0.02 * i3)


def fit_pair(vid, iout, gm1=None):
    """(gm1, itail, i3, vos) from the output current against the input difference.

    With gm1 given (the small-signal value from an AC run), only the limits and offset are fitted."""
    vid, iout = np.asarray(vid, float), np.asarray(iout, float)
    _check(vid, iout, least=10)
    span = float(np.max(iout) - np.min(iout))
    if span <= 0 or np.polyfit(vid, iout, 1)[0] <= 0:
        raise FitError("the output current does not rise with fb")
    k = np.argsort(np.abs(iout))[:4]
    slope0 = np.polyfit(vid[k], iout[k], 1)[0] if np.ptp(vid[k]) > 0 else span / np.ptp(vid)
    p0 = [slope0, span / 2, span / 2 * 1.05, float(np.interp(0, iout, vid))]

    lo, hi = [1e-7, 1e-8, 1e-8, -0.1], [1e-2, 1e-3, 1e-3, 0.1]
    if gm1 is not None:
        if not gm1 > 0:
            raise FitError(f"gm1 must be positive, got {gm1!r}")
        p0, lo, hi = p0[1:], lo[1:], hi[1:]

    def full(p):
        return [gm1] + list(p) if gm1 is not None else list(p)

    def resid(p):
        return (pair_current(vid, *full(p)) - iout) / span

    r = least_squares(resid, p0, bounds=(lo, hi))
    if np.max(np.abs(resid(r.x))) > 0.1:
        raise FitError("the pair's transfer does not fit a limited tanh")
    return tuple(float(x) for x in full(r.x))


def fit_rational(freq, h, nzeros=1, npoles=1):
    """h = g prod(1 + s/wz) / prod(1 + s/wp); returns (g, [fz], [fp]) in Hz, g real and signed."""
    freq, h = np.asarray(freq, float), np.asarray(h, complex)
    _check(freq, np.abs(h), least=2 * (1 + nzeros + npoles))
    g0 = float(np.real(h[0]))
    if g0 == 0:
        raise FitError("no low-frequency response")
    f0 = math.sqrt(freq[0] * freq[-1])

    def model(p):
        s = 1j * freq
        out = p[0] * np.ones_like(s)
        for k in range(nzeros):
            out = out * (1 + s / math.exp(p[1 + k]))
        for k in range(npoles):
            out = out / (1 + s / math.exp(p[1 + nzeros + k]))
        return out

    def resid(p):
        d = (model(p) - h) / np.abs(h)
        return np.concatenate([d.real, d.imag])

    best = None
    for zs in (0.3, 3.0):
        p0 = [g0] + [math.log(f0 * zs)] * nzeros + [math.log(f0 / zs) + 0.1 * k for k in range(npoles)]
        r = least_squares(resid, p0, method="lm", max_nfev=20000)
        if best is None or r.cost < best.cost:
            best = r
    worst = float(np.max(np.abs(resid(best.x))))
    if worst > 0.1:
        raise FitError(f"the response does not fit {nzeros} zero(s) and {npoles} pole(s) "
                       f"(worst relative error {worst:.3g})")
    g = float(best.x[0])
    fz = sorted(math.exp(x) for x in best.x[1:1 + nzeros])
    fp = sorted(math.exp(x) for x in best.x[1 + nzeros:])
    return g, fz, fp


def transcapacitance(freq, y, band):
    """Median of Im(y) / (2 pi f) over the frequencies in `band` (low, high), in farads, signed."""
    freq, y = np.asarray(freq, float), np.asarray(y, complex)
    sel = (freq >= band[0]) & (freq <= band[1])
    _check(freq[sel], least=2)
    return float(np.median(np.imag(y[sel]) / (2 * math.pi * freq[sel])))


def capacitance(freq, y, band):
    """The same as transcapacitance for a capacitor, which must come out positive."""
    c = transcapacitance(freq, y, band)
    if c < 0:
        raise FitError(f"negative capacitance ({c:.3g} F): a sign is wrong")
    return c


def fit_noise(freq, density):
    """(white, flicker) with S(f) = white + flicker / f, from a density in units per root hertz."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    _check(freq, density, least=4)
    if np.any(density <= 0) or np.any(freq <= 0):
        raise FitError("a noise density or frequency is not positive")
    s = density ** 2
    a = np.stack([1 / s, 1 / (freq * s)], axis=1)
    coef, *_ = np.linalg.lstsq(a, np.ones_like(s), rcond=None)
    white, flicker = (max(float(c), 0.0) for c in coef)
    if white == 0 and flicker == 0:
        raise FitError("the noise fits neither a white nor a flicker term")
    return white, flicker


def worst_error_pct(model, transistors):
    """Worst |model - transistors| / transistors over matching steps, in percent."""
    model, transistors = list(model), list(transistors)
    if not model or len(model) != len(transistors):
        raise FitError(f"{len(model)} model steps against {len(transistors)} transistor steps")
    worst = 0.0
    for m, t in zip(model, transistors):
        if not (math.isfinite(m) and math.isfinite(t)) or t <= 0:
            raise FitError(f"a step's excursion is not a positive number ({m!r}, {t!r})")
        worst = max(worst, abs(m - t) / t * 100)
    return worst


def fit_series_branch(freq, i_in, i_out):
    """(c, r, cp) of a capacitor c into a node with cp to ground and r onward to a held node.

    i_in is the current into the capacitor from a 1 V source, i_out the current out through r."""
    freq = np.asarray(freq, float)
    i_in, i_out = np.asarray(i_in, complex), np.asarray(i_out, complex)
    _check(freq, np.abs(i_in), np.abs(i_out), least=6)
    w = 2 * math.pi * freq
    c0 = float(np.imag(i_in[0]) / w[0])
    r0 = float(np.real(1 / i_out[-1]))
    if c0 <= 0 or r0 <= 0:
        raise FitError("the branch is not a series capacitor and resistor")

    def model(p):
        c, r, cp = math.exp(p[0]), math.exp(p[1]), math.exp(p[2])
        yc = 1j * w * c
        vx = yc / (yc + 1j * w * cp + 1 / r)
        return yc * (1 - vx), vx / r

    def resid(p):
        a, b = model(p)
        da, db = (a - i_in) / np.abs(i_in), (b - i_out) / np.abs(i_out)
        return np.concatenate([da.real, da.imag, db.real, db.imag])

    r = least_squares(resid, [math.log(c0), math.log(r0), math.log(c0 * 0.01)], method="lm",
                      max_nfev=20000)
    if np.max(np.abs(resid(r.x))) > 0.05:
        raise FitError("the branch does not fit a series capacitor and resistor")
    return tuple(math.exp(x) for x in r.x)


def fit_pass(vsg, vsd, ip, vt):
    """(ips, vpt, vpn, lamp) of the pass device over gate and drain sweeps."""
    _check(vsg, vsd, ip, least=5)
    if np.any(np.asarray(ip) <= 0):
        raise FitError("a pass current is not positive")
    scale = float(np.max(ip))

    def current(q):
        ips, vpt, vpn, lamp = scale * math.exp(q[0]), q[1], math.exp(q[2]), q[3]
        xf = (vsg - vpt) / vpn
        return ips * (ekv(xf) - ekv(xf - vsd / vt)) * (1 + lamp * vsd)

    def resid(q):
        return np.log(np.maximum(current(q), 1e-30)) - np.log(ip)

    r = least_squares(resid, [-3.0, 0.5, math.log(0.04), 0.05], method="lm", max_nfev=20000)
    worst = float(np.max(np.abs(resid(r.x))))
    if worst > 0.3:
        raise FitError(f"the pass device does not fit (worst log error {worst:.3g})")
    return scale * math.exp(r.x[0]), float(r.x[1]), math.exp(r.x[2]), float(r.x[3])


def fit_buffer(vbuf, is2):
    """(ifl, i8s, v8t, v8n): the m8 diode carries the floor plus the ms2 current."""
    _check(vbuf, is2, least=5)
    if np.any(np.asarray(is2) < 0):
        raise FitError("an ms2 current is negative")
    ifl0 = 3e-6

    def resid(q):
        ifl, i8s, v8t, v8n = ifl0 * math.exp(q[0]), ifl0 * math.exp(q[1]), q[2], math.exp(q[3])
        return np.log(i8s * ekv((vbuf - v8t) / v8n)) - np.log(ifl + is2)

    r = least_squares(resid, [0.0, 0.0, float(np.min(vbuf)), math.log(0.04)], method="lm",
                      max_nfev=20000)
    worst = float(np.max(np.abs(resid(r.x))))
    if worst > 0.3:
        raise FitError(f"the buffer's diode does not fit (worst log error {worst:.3g})")
    q = r.x
    return ifl0 * math.exp(q[0]), ifl0 * math.exp(q[1]), float(q[2]), math.exp(q[3])
