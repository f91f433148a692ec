"""Tests of gloam.measure on waveforms with known answers."""

from pathlib import Path

import numpy as np
import pytest

from gloam import measure

ROOT = Path(__file__).resolve().parents[1]


def startup_wave(final=1.205, peak=0.020, t0=110e-6):
    t = np.linspace(0, 2.2e-3, 22001)
    v = np.where(t < t0, final * t / t0, final + peak * np.exp(-(t - t0) / 100e-6))
    return t, v


def test_startup_known_answers():
    t, v = startup_wave()
    r = measure.startup(t, v, 110e-6, 2e-3)
    assert r["vout_err_mv"] == pytest.approx(5.0, abs=0.01)
    assert r["overshoot_mv"] == pytest.approx(20.0, abs=0.05)
    # 20 mV decays to the 12 mV band at 100 us * ln(20/12) = 51.1 us
    assert r["t_settle_us"] == pytest.approx(51.1, abs=0.5)


def test_startup_overshoot_during_the_ramp_counts():
    # VOUT peaks 15 mV above its final value 20 us before VIN settles
    t, v = startup_wave(peak=0.0)
    v[(t >= 90e-6) & (t < 100e-6)] = 1.205 + 0.015
    r = measure.startup(t, v, 110e-6, 2e-3)
    assert r["overshoot_mv"] == pytest.approx(15.0, abs=0.05)


def test_startup_low_output_is_an_error_not_a_negative():
    t, v = startup_wave(final=1.190, peak=0.0)
    r = measure.startup(t, v, 110e-6, 2e-3)
    assert r["vout_err_mv"] == pytest.approx(10.0, abs=0.01)
    assert r["overshoot_mv"] == 0.0


def step_wave(dips):
    """Settled 1.200 V at 0.5 mA and 1.190 V at 50 mA, with a given excursion after each step."""
    t = np.linspace(0, 4.2e-3, 42001)
    v = np.full_like(t, 1.200)
    v[(t >= 2e-3) & (t < 3e-3)] = 1.190
    v[(t >= 3.101e-3) & (t < 3.601e-3)] = 1.190
    for (t0, size) in dips:
        k = np.argmin(np.abs(t - t0 - 5e-6))
        v[k] += size
    return t, v


UPS, DOWNS = [2e-3, 3.101e-3], [3e-3, 3.601e-3]


@pytest.mark.parametrize("sizes", [(-0.030, 0.010, -0.020, 0.005), (-0.005, 0.010, -0.035, 0.020)])
def test_loadstep_picks_the_largest_in_either_order(sizes):
    t, v = step_wave(list(zip([2e-3, 3e-3, 3.101e-3, 3.601e-3], sizes)))
    worst, detail = measure.loadstep(t, v, UPS, DOWNS)
    # each excursion is measured from the settled value of the load it leaves
    expect = [abs(-0.010 + sizes[0]), abs(0.010 + sizes[1]), abs(-0.010 + sizes[2]), abs(0.010 + sizes[3])]
    assert [d for _, _, d in detail] == pytest.approx([e * 1e3 for e in expect], abs=1e-6)
    assert worst == pytest.approx(max(expect) * 1e3, abs=1e-6)


def test_garbled_missing_and_short_files_fail(tmp_path, capsys):
    bad = tmp_path / "w.txt"
    bad.write_text("0 1.2 0 1.8\n1e-6 nan 1e-6 1.8\n")
    assert measure.main(["startup", str(bad), "--settled", "110u", "--read", "2m"]) == 1
    bad.write_text("0 1.2\n1e-6 x\n")
    assert measure.main(["loadstep", str(bad), "--up", "2m", "--down", "3m"]) == 1
    assert measure.main(["loadstep", str(tmp_path / "none.txt"), "--up", "2m", "--down", "3m"]) == 1
    short = tmp_path / "s.txt"
    short.write_text("0 1.2 0 1.8\n1e-3 1.2 1e-3 1.8\n")
    assert measure.main(["startup", str(short), "--settled", "110u", "--read", "2m"]) == 1
    capsys.readouterr()



def line_wave(up, down):
    """VOUT settled at 1.2000 V on 1.6 V and 1.2010 V on 3.3 V, with given bumps 5 and 10 us after each edge."""
    t = np.linspace(0, 1.2e-3, 12001)
    vout = np.where((t >= 630e-6) & (t < 920e-6), 1.2010, 1.2000)
    vin = np.where((t >= 610e-6) & (t < 910e-6), 3.3, 1.6)
    for t0, sizes in ((600e-6, up), (900e-6, down)):
        for k, size in enumerate(sizes):
            start = t0 + 5e-6 * (k + 1)
            vout = vout + size * ((t >= start) & (t < start + 1e-6))
    return t, vout, vin


# the larger bump counts whatever its sign, and the falling edge is referred to 1.2010 V, not 1.2000 V
@pytest.mark.parametrize("up, down, expect", [
    ((0.015, -0.005), (-0.012, 0.003), (15.0, 12.0)),
    ((-0.004, 0.008), (0.002, -0.019), (8.0, 19.0)),
])
def test_linestep_known_answers_in_both_orders(tmp_path, capsys, up, down, expect):
    t, vout, vin = line_wave(up, down)
    assert measure.linestep(t, vout, 600e-6, 900e-6) == pytest.approx(expect, abs=1e-6)

    wave = tmp_path / "linestep.txt"
    np.savetxt(wave, np.column_stack([t, vout, t, vin]))
    assert measure.main(["linestep", str(wave), "--up", "600u", "--down", "900u"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["line_up_mv"]) == pytest.approx(expect[0], abs=1e-3)
    assert float(printed["line_down_mv"]) == pytest.approx(expect[1], abs=1e-3)
    assert float(printed["linestep_dv_mv"]) == pytest.approx(max(expect), abs=1e-3)


def test_linestep_bad_files_and_times_fail(tmp_path, capsys):
    args = ["--up", "600u", "--down", "900u"]
    assert measure.main(["linestep", str(tmp_path / "none.txt"), *args]) == 1
    bad = tmp_path / "w.txt"
    bad.write_text("0 1.2 0 1.6\n1e-6 1.2 1e-6\n")
    assert measure.main(["linestep", str(bad), *args]) == 1
    t, vout, vin = line_wave((0.01,), (-0.01,))
    np.savetxt(bad, np.column_stack([t, vout, t, vin])[t < 800e-6])
    assert measure.main(["linestep", str(bad), *args]) == 1
    np.savetxt(bad, np.column_stack([t, vout, t, vin]))
    assert measure.main(["linestep", str(bad), "--up", "900u", "--down", "600u"]) == 1
    capsys.readouterr()


def softstart_wave(fall=0.0, dip=0.0):
    """A linear ramp from 0.3 ms over 0.75 ms to 1.2 V, an optional fall on the way up, and a dip
    after a restart at 2 ms; the current above the load is 30 mA during the ramp."""
    t = np.linspace(0, 3e-3, 30001)
    v = np.clip((t - 0.3e-3) / 0.75e-3, 0, 1) * 1.2
    v[(t > 0.6e-3) & (t <= 0.62e-3)] -= fall
    v[(t > 2.05e-3) & (t < 2.1e-3)] -= dip
    i = np.where((t > 0.3e-3) & (t < 1.05e-3), 0.030, 0.0)
    return t, v, i


def test_softstart_known_answers():
    t, v, i = softstart_wave(fall=0.004, dip=0.007)
    r, dips = measure.softstart(t, v, i, 0.3e-3, 1.5e-3, [2e-3], 0.5e-3)
    assert r["rise_ms"] == pytest.approx(0.6, abs=1e-3)
    assert r["inrush_ma"] == pytest.approx(30.0)
    # the fall is read at the first sample after its edge, 0.1 us up the 1.6 mV/us ramp
    assert r["fall_mv"] == pytest.approx(4.0 - 0.16, abs=1e-6)
    assert r["overshoot_mv"] == 0.0
    assert dips == [(2e-3, pytest.approx(7.0, abs=1e-6))]


def test_softstart_monotonic_rise_has_no_fall_and_a_rise_above_is_no_dip():
    t, v, i = softstart_wave(dip=-0.005)
    r, dips = measure.softstart(t, v, i, 0.3e-3, 1.5e-3, [2e-3], 0.5e-3)
    assert r["fall_mv"] == pytest.approx(0.0, abs=1e-9)
    assert dips[0][1] == 0.0


def test_softstart_that_never_rises_or_a_short_record_fails(tmp_path, capsys):
    t, v, i = softstart_wave()
    with pytest.raises(measure.MeasureError):
        measure.softstart(t, v * 0.05, i, 0.3e-3, 1.5e-3, [2e-3])
    with pytest.raises(measure.MeasureError):
        measure.softstart(t, v, i, 0.3e-3, 1.5e-3, [2.8e-3], 0.5e-3)
    wave = tmp_path / "softstart.txt"
    np.savetxt(wave, np.column_stack([t, v, t, i]))
    args = ["softstart", str(wave), "--start", "0.3m", "--read", "1.5m", "--restart", "brownout=2m", "--window", "0.5m"]
    assert measure.main(args) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rise_ms"]) == pytest.approx(0.6, abs=1e-3)
    assert float(printed["dip_mv"]) == float(printed["dip_brownout_mv"]) == 0.0
    assert measure.main(args[:-2] + ["--window", "2m"]) == 1
    for garbled in ("2m", "=2m", "a=2m,a=2.1m", "a b=2m"):
        assert measure.main(args[:7] + [garbled] + args[8:]) == 1
    capsys.readouterr()


def test_named_restarts_print_each_dip(tmp_path, capsys):
    t, v, i = softstart_wave(dip=0.007)
    wave = tmp_path / "softstart.txt"
    np.savetxt(wave, np.column_stack([t, v, t, i]))
    args = ["softstart", str(wave), "--start", "0.3m", "--read", "1.5m", "--restart", "enable=1.55m,brownout=2m",
            "--window", "0.4m"]
    assert measure.main(args) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dip_brownout_mv"]) == pytest.approx(7.0, abs=1e-6)
    assert float(printed["dip_enable_mv"]) == 0.0
    assert float(printed["dip_mv"]) == pytest.approx(7.0, abs=1e-6)


def pwl_corners(deck, source):
    """Times of a PWL source's corners in a deck, continuation lines included."""
    text = (ROOT / "bench" / deck).read_text().replace("\n+", " ")
    line = next(l for l in text.splitlines() if l.upper().startswith(source.upper() + " "))
    body = line[line.index("(") + 1:line.rindex(")")].split()
    return [measure._times(w)[0] for w in body[0::2]]


def edges(corners):
    """(start, end) of each edge: the corners pair up as level holds, each edge between two pairs."""
    return list(zip(corners[1:-1:2], corners[2::2]))


def test_step_times_are_the_decks():
    # every time the measure reads from lies on one edge of the deck's source, one time an edge
    for deck, source, times in (("loadstep.sp", "ILOAD", measure.LOADSTEP_UPS + measure.LOADSTEP_DOWNS),
                                ("linestep.sp", "VSUP", (measure.LINESTEP_UP, measure.LINESTEP_DOWN))):
        found = edges(pwl_corners(deck, source))
        assert len(found) == len(times)
        for start, end in found:
            assert sum(start - 1e-9 <= t <= end + 1e-9 for t in times) == 1
