import math

import numpy as np
import pytest

from gloam import fit, model_bench

FREQ = np.logspace(2, 8, 121)


def rational(g, fz, fp, freq=FREQ):
    s = 1j * freq
    h = g * np.ones_like(s)
    for z in fz:
        h = h * (1 + s / z)
    for p in fp:
        h = h / (1 + s / p)
    return h


def test_rational_gain_pole_zero():
    g, fz, fp = fit.fit_rational(FREQ, rational(-3.0, [2e4], [1e6]), 1, 1)
    assert g == pytest.approx(-3.0, rel=1e-3)
    assert fz[0] == pytest.approx(2e4, rel=1e-3)
    assert fp[0] == pytest.approx(1e6, rel=1e-3)


def test_rational_keeps_sign_and_catches_factor_two():
    g, _, fp = fit.fit_rational(FREQ, rational(5e-4, [], [8e6]), 0, 1)
    assert g > 0
    assert g == pytest.approx(5e-4, rel=1e-3)
    assert fp[0] == pytest.approx(8e6, rel=1e-3)
    assert abs(fp[0] / 4e6 - 1) > 0.5


def test_rational_rejects_wrong_order():
    with pytest.raises(fit.FitError):
        fit.fit_rational(FREQ, rational(1.0, [], [1e4, 1e5, 2e5]), 0, 1)


def test_ekv_recovers_parameters():
    v = np.linspace(0.3, 1.2, 91)
    i = 2e-6 * fit.ekv((v - 0.55) / 0.035)
    s, vt, vn = fit.fit_ekv(v, i)
    assert s == pytest.approx(2e-6, rel=1e-2)
    assert vt == pytest.approx(0.55, abs=1e-3)
    assert vn == pytest.approx(0.035, rel=1e-2)


def test_node_pole_gives_specific_current_and_capacitance():
    nvt = 1.3 * 0.02585
    low, high = 1e-7, 2.2e-6
    pole = lambda i: fit.ekv_gm(i, 3e-7, nvt) / (2 * math.pi * 50e-15)
    s, c = fit.fit_node_pole((low, pole(low)), (high, pole(high)), nvt, 1e-9)
    assert s == pytest.approx(3e-7, rel=1e-3)
    assert c == pytest.approx(50e-15, rel=1e-3)
    s2, _ = fit.fit_node_pole((low, pole(low)), (high, 2 * pole(high)), nvt, 1e-9)
    assert abs(s2 / 3e-7 - 1) > 0.5


def test_node_pole_slower_than_square_law_takes_the_floor():
    nvt = 1.3 * 0.02585
    s, c = fit.fit_node_pole((1e-7, 5e6), (2e-6, 15e6), nvt, 3e-8)
    assert s == 3e-8
    assert fit.ekv_gm(1e-7, s, nvt) / (2 * math.pi * c) == pytest.approx(5e6, rel=1e-9)


def test_node_pole_rejects_impossible_rise():
    nvt = 1.3 * 0.02585
    with pytest.raises(fit.FitError):
        fit.fit_node_pole((1e-7, 5e6), (2e-6, 4e6), nvt, 1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_node_pole((1e-7, 5e6), (2e-6, 200e6), nvt, 1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_node_pole((2e-6, 5e6), (1e-7, 30e6), nvt, 1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_node_pole((1e-7, float("nan")), (2e-6, 30e6), nvt, 1e-9)


def test_ekv_rejects_falling_current():
    v = np.linspace(0.3, 1.2, 91)
    with pytest.raises(fit.FitError):
        fit.fit_ekv(v, 2e-6 * fit.ekv((0.55 - v) / 0.035))


def test_pair_limits_and_offset():
    vid = np.linspace(-0.15, 0.15, 151)
    iout = fit.pair_current(vid, 8e-5, 5e-6, 4.5e-6, 2e-3)
    gm1, itail, i3, vos = fit.fit_pair(vid, iout)
    assert gm1 == pytest.approx(8e-5, rel=2e-2)
    assert itail == pytest.approx(5e-6, rel=2e-2)
    assert i3 == pytest.approx(4.5e-6, rel=2e-2)
    assert vos == pytest.approx(2e-3, abs=2e-4)


def test_pair_rejects_swapped_sign():
    vid = np.linspace(-0.15, 0.15, 151)
    with pytest.raises(fit.FitError):
        fit.fit_pair(vid, -fit.pair_current(vid, 8e-5, 5e-6, 4.5e-6, 0.0))


def test_capacitance_and_its_sign():
    y = 2e-5 + 1j * 2 * math.pi * FREQ * 3e-12
    assert fit.capacitance(FREQ, y, (1e4, 1e6)) == pytest.approx(3e-12, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.capacitance(FREQ, np.conj(y), (1e4, 1e6))
    with pytest.raises(fit.FitError):
        fit.capacitance(FREQ, y, (1e9, 1e10))


def test_noise_white_and_flicker():
    f = np.logspace(1, 6, 51)
    white, flicker = fit.fit_noise(f, np.sqrt(4e-16 + 2e-12 / f))
    assert white == pytest.approx(4e-16, rel=1e-3)
    assert flicker == pytest.approx(2e-12, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_noise(f, -np.ones_like(f))


def test_series_branch():
    w = 2 * math.pi * FREQ
    c, r, cp = 136e-12, 44e3, 1.2e-12
    yc = 1j * w * c
    vx = yc / (yc + 1j * w * cp + 1 / r)
    got = fit.fit_series_branch(FREQ, yc * (1 - vx), vx / r)
    assert got[0] == pytest.approx(c, rel=1e-3)
    assert got[1] == pytest.approx(r, rel=1e-3)
    assert got[2] == pytest.approx(cp, rel=1e-2)


def test_worst_error_both_orders():
    assert fit.worst_error_pct([11.0, 20.0], [10.0, 20.0]) == pytest.approx(10.0)
    assert fit.worst_error_pct([20.0, 11.0], [20.0, 10.0]) == pytest.approx(10.0)
    assert fit.worst_error_pct([9.0, 26.0], [10.0, 20.0]) == pytest.approx(30.0)
    assert fit.worst_error_pct([26.0, 9.0], [20.0, 10.0]) == pytest.approx(30.0)


def test_worst_error_rejects_bad_steps():
    with pytest.raises(fit.FitError):
        fit.worst_error_pct([1.0], [1.0, 2.0])
    with pytest.raises(fit.FitError):
        fit.worst_error_pct([], [])
    with pytest.raises(fit.FitError):
        fit.worst_error_pct([1.0], [0.0])
    with pytest.raises(fit.FitError):
        fit.worst_error_pct([float("nan")], [1.0])


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read(str(tmp_path / "absent.txt"), 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n5 6\n")
    with pytest.raises(fit.FitError):
        fit.read(str(bad), 2)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(fit.FitError):
        fit.read(str(short), 2)


def test_block_runs_missing_fail(tmp_path):
    figures = {"op": {"v1_05": "0.86", "vg_50": "0.9"}, "ea": {"iq_ea": "-1.6e-05"},
               "caps": {"rzc_current": "-7.9e-08"},
               "div": {"fb_v": "0.4", "div_current": "-4e-06", "fb_inj_v": "0.47"}}
    with pytest.raises(fit.FitError):
        model_bench.fit_blocks(str(tmp_path), figures, 1.8, 27.0)


def test_block_figure_missing_or_garbled():
    with pytest.raises(model_bench.BenchError):
        model_bench.number({}, "fb_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.number({"fb_v": "0.4x"}, "fb_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.number({"fb_v": "nan"}, "fb_v")


def test_unfilled_deck_field():
    with pytest.raises(model_bench.BenchError):
        model_bench.substitute("VIN vin 0 @VDD@\nV1 v1 0 @V1OP@\n", {"VDD": 1.8})
    assert model_bench.substitute("VIN vin 0 @VDD@\n", {"VDD": 1.8}) == "VIN vin 0 1.8\n"


def test_wireloads_read():
    caps = model_bench.wireloads()
    assert caps["CVG"] == pytest.approx(0.3e-12)
    assert caps["CV1"] == pytest.approx(45e-15)


def test_pass_device_over_gate_and_drain():
    vt = 0.02585
    vsg = np.concatenate([np.linspace(0.4, 1.3, 60), np.full(40, 0.9)])
    vsd = np.concatenate([np.full(60, 0.6), np.linspace(0.03, 1.8, 40)])
    xf = (vsg - 0.6) / 0.036
    ip = 3e-3 * (fit.ekv(xf) - fit.ekv(xf - vsd / vt)) * (1 + 0.045 * vsd)
    ips, vpt, vpn, lamp = fit.fit_pass(vsg, vsd, ip, vt)
    assert ips == pytest.approx(3e-3, rel=1e-2)
    assert vpt == pytest.approx(0.6, abs=1e-3)
    assert vpn == pytest.approx(0.036, rel=1e-2)
    assert lamp == pytest.approx(0.045, rel=2e-2)


def test_buffer_floor_and_diode():
    vbuf = np.linspace(0.70, 1.25, 56)
    total = 3.5e-6 * fit.ekv((vbuf - 0.64) / 0.054)
    is2 = total - 3.5e-6 * fit.ekv((0.70 - 0.64) / 0.054)
    ifl, i8s, v8t, v8n = fit.fit_buffer(vbuf, is2)
    assert ifl == pytest.approx(3.5e-6 * float(fit.ekv((0.70 - 0.64) / 0.054)), rel=2e-2)
    assert v8t == pytest.approx(0.64, abs=5e-3)
    assert v8n == pytest.approx(0.054, rel=2e-2)
    with pytest.raises(fit.FitError):
        fit.fit_buffer(vbuf, -is2 + 1e-3 * np.sin(40 * vbuf))


def test_bench_usage():
    assert model_bench.main(["--margins"]) == 2
