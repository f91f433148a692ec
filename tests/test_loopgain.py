"""Tests of gloam.loopgain on loops with known answers."""

import cmath
import math

import numpy as np
import pytest

from gloam import loopgain


def two_pole(f, a0=1000.0, p1=10.0, p2=1e5):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def tian_data(freq, a_of_f, zin=1e6, zout=1e3):
    """vf, vr, ip of Tian's two runs for a forward gain -A with driving Zout and loading Zin."""
    a = a_of_f(freq)
    r = zout / zin
    vr = 1 / (1 + a + r)
    vf = vr - 1
    v = 1 / (1 / zin + (1 + a) / zout)
    ip = -v / zin
    return vf, vr, ip


def exact_pm(a_of_f, scale):
    """Phase margin of T = scale * A by bisection on |T| = 1 (independent of the module)."""
    lo, hi = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(scale * a_of_f(mid)) > 1:
            lo = mid
        else:
            hi = mid
    return 180 + math.degrees(cmath.phase(scale * a_of_f(lo))), lo


def write(path, freq, vf, vr, ip):
    with open(path, "w") as f:
        for k, fr in enumerate(freq):
            f.write(f"{fr:.8e} {vf[k].real:.10e} {vf[k].imag:.10e} {fr:.8e} {vr[k].real:.10e} "
                    f"{vr[k].imag:.10e} {fr:.8e} {ip[k].real:.10e} {ip[k].imag:.10e}\n")


FREQ = np.logspace(0, 8, 321)


def test_tian_recovers_loaded_gain():
    vf, vr, ip = tian_data(FREQ, two_pole)
    t = loopgain.tian_loop_gain(vf, vr, ip)
    expect = two_pole(FREQ) * 1e6 / (1e6 + 1e3)
    assert np.allclose(t, expect, rtol=1e-6)


def test_two_pole_margin_matches_exact():
    loop = lambda f: two_pole(f, p2=1e4)     # GBW 10 kHz, second pole at the crossover
    vf, vr, ip = tian_data(FREQ, loop)
    m = loopgain.margins(FREQ, loopgain.tian_loop_gain(vf, vr, ip))
    pm, fc = exact_pm(loop, 1e6 / (1e6 + 1e3))
    assert m["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert m["ugf_hz"] == pytest.approx(fc, rel=0.02)
    # a second pole at the GBW gives about 52 deg; a factor of 2 in p2 moves it by > 10 deg
    assert 45 < m["pm_deg"] < 60


def test_three_pole_gain_margin():
    a3 = lambda f: two_pole(f, a0=1e4, p1=1.0, p2=2e4) / (1 + 1j * f / 5e4)
    vf, vr, ip = tian_data(FREQ, a3, zout=1.0)
    m = loopgain.margins(FREQ, loopgain.tian_loop_gain(vf, vr, ip))
    # phase reaches -180 deg where f^2 ~ p2 p3 + ... ; check against a direct evaluation
    f180 = None
    for f in np.logspace(3, 7, 40001):
        if math.degrees(cmath.phase(a3(f))) > 0 and f > 2e4:   # wrapped past -180
            f180 = f
            break
    assert f180 is not None
    assert m["gm_db"] == pytest.approx(-20 * math.log10(abs(a3(f180) * 1e6 / (1e6 + 1))), abs=0.2)


def test_worst_break_is_reported_in_either_order(tmp_path, capsys):
    good = lambda f: two_pole(f, p2=1e6)      # high second pole: large margin
    poor = lambda f: two_pole(f, p2=2e4)      # second pole near the crossover: small margin
    for name, fn in (("loop_good.txt", good), ("loop_poor.txt", poor)):
        write(tmp_path / name, FREQ, *tian_data(FREQ, fn))
    pm_poor, _ = exact_pm(poor, 1e6 / (1e6 + 1e3))
    for order in (["loop_good.txt", "loop_poor.txt"], ["loop_poor.txt", "loop_good.txt"]):
        assert loopgain.main([str(tmp_path / n) for n in order]) == 0
        out = capsys.readouterr().out
        line = [l for l in out.splitlines() if l.startswith("pm_deg = ")]
        assert len(line) == 1
        assert float(line[0].split("=")[1]) == pytest.approx(pm_poor, abs=0.3)


def test_positive_feedback_reads_as_no_margin():
    # the same loop with its sign swapped: T is negative at DC, so the margin must come out near
    # -180 deg off the true one, never as a pass
    vf, vr, ip = tian_data(FREQ, lambda f: -two_pole(f))
    m = loopgain.margins(FREQ, loopgain.tian_loop_gain(vf, vr, ip))
    assert m["pm_deg"] < 0


def test_garbled_and_missing_files_fail(tmp_path, capsys):
    bad = tmp_path / "loop_bad.txt"
    bad.write_text("1.0 0.1 0.2 1.0 0.3 abc 1.0 0.5 0.6\n" * 5)
    assert loopgain.main([str(bad)]) == 1
    short = tmp_path / "loop_short.txt"
    short.write_text("1.0 0.1 0.2 1.0 0.3\n")
    assert loopgain.main([str(short)]) == 1
    assert loopgain.main([str(tmp_path / "loop_none.txt")]) == 1
    capsys.readouterr()


def test_loop_that_never_reaches_unity_fails():
    vf, vr, ip = tian_data(FREQ, lambda f: two_pole(f, a0=0.5))
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(FREQ, loopgain.tian_loop_gain(vf, vr, ip))


def test_phase_dip_below_the_crossover():
    # three poles at 10 Hz and a double zero at 1 kHz: the phase sinks near -250 deg well below
    # the crossover and comes back, so the margin at the crossing alone hides it
    loop = lambda f: 2e6 * (1 + 1j * f / 1e3) ** 2 / ((1 + 1j * f / 10.0) ** 3 * (1 + 1j * f / 1e7))
    vf, vr, ip = tian_data(FREQ, loop, zout=1.0)
    m = loopgain.margins(FREQ, loopgain.tian_loop_gain(vf, vr, ip))
    scale = 1e6 / (1e6 + 1.0)
    pm, fc = exact_pm(loop, scale)
    fine = np.logspace(0, math.log10(fc), 20001)
    phase = np.degrees(np.unwrap(np.angle(loop(fine))))
    expect = 180 + phase.min()
    assert m["pm_below_deg"] == pytest.approx(expect, abs=1.0)
    assert m["pm_below_deg"] < 0 < m["pm_deg"]
    assert m["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_no_dip_leaves_the_crossing_margin():
    loop = lambda f: two_pole(f, p2=1e4)
    vf, vr, ip = tian_data(FREQ, loop)
    m = loopgain.margins(FREQ, loopgain.tian_loop_gain(vf, vr, ip))
    assert m["pm_below_deg"] == pytest.approx(m["pm_deg"], abs=0.5)
