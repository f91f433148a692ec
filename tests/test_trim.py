"""Tests of the trim procedure (gloam.trim) against a known divider table."""

import re
from pathlib import Path

import pytest

from gloam import trim

from gloam import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"


def rows(name):
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    return [dict(zip(names, line.split(","))) for line in lines[1:]]


def test_table_is_the_netlists():
    # the case table, the netlist's header and the procedure's table are one table
    table = tuple(float(row["ratio"]) for row in rows("divider_table.csv"))
    text = (ROOT / "circuit" / "ldo_div.sp").read_text()
    found = dict((int(c), float(r)) for c, r in re.findall(r"c(\d\d) (0\.\d+)", text))
    assert len(table) == len(found) == 32
    assert tuple(found[c] for c in range(32)) == table == trim.RATIOS


def test_known_table_steps():
    # VOUT(c) = VFB / r(c): with VFB = 0.4 V exactly the table gives 1.200 V + (c - 15.5) x 2.5 mV
    for c in range(32):
        v = 0.4 / trim.RATIOS[c]
        assert v == pytest.approx(1.2 + (c - 15.5) * 2.5e-3, abs=5e-6)


def plant(vfb):
    """A regulator whose output follows the table for an amplifier input level vfb."""
    calls = []

    def read(code):
        calls.append(code)
        return 0.0 + vfb / trim.RATIOS[code]
    return read, calls


def test_readings_err_both_ways():
    offsets = [float(row["offset_mv"]) for row in rows("readings.csv")]
    assert len(offsets) == 4 and min(offsets) < 0 < max(offsets)


@pytest.mark.parametrize("case", rows("readings.csv"), ids=lambda row: row["offset_mv"] + " mV")
def test_reading_high_and_low_give_the_right_codes(case):
    # VFB = 0.4 V + offset/3: +3 mV needs -4.25 mV (code 14, -0.75 mV), -3 mV needs +1.75 mV
    # (code 17, +0.75 mV), +1 mV needs -2.25 mV (code 15), -1 mV leaves code 16 (+0.25 mV)
    offset_mv, expect = float(case["offset_mv"]), int(case["code"])
    vfb = 0.4 + offset_mv * 1e-3 / 3
    read, calls = plant(vfb)
    r = trim.trim(read)
    assert calls[0] == 16
    assert r["code"] == expect
    assert abs(r["vout"] - 1.2) <= trim.STEP / 2
    # the chosen code is the best of all 32
    best = min(range(32), key=lambda c: abs(vfb / trim.RATIOS[c] - 1.2))
    assert r["code"] == best


def test_untrimmed_reading_is_reported():
    read, _ = plant(0.4 + 0.002)
    r = trim.trim(read)
    assert r["vout16"] == pytest.approx(0.402 / trim.RATIOS[16])


def test_second_step_when_verification_misses():
    # the first reading at code 16 is on target, so code 16 is kept; the verifying reading comes out
    # 3 mV high (drift the table cannot predict), so the procedure steps once down and keeps code 15
    vfb = 1.2 * trim.RATIOS[16]
    calls = []

    def read(code):
        calls.append(code)
        v = vfb / trim.RATIOS[code]
        return v + (3e-3 if len(calls) > 1 else 0.0)
    r = trim.trim(read)
    assert calls == [16, 16, 15]
    assert r["code"] == 15
    assert r["vout"] == pytest.approx(vfb / trim.RATIOS[15] + 3e-3)


def test_reading_past_the_range_raises():
    read, _ = plant(0.4 * 1.05)          # 60 mV high: more than the 38.75 mV range
    with pytest.raises(trim.TrimError, match="past the trim range"):
        trim.trim(read)
    read, _ = plant(0.4 * 0.95)
    with pytest.raises(trim.TrimError, match="past the trim range"):
        trim.trim(read)


@pytest.mark.parametrize("bad", [None, "", "abc", "1.2.3", float("nan"), float("inf"), "0.05", 5.0])
def test_missing_or_garbled_reading_raises(bad):
    with pytest.raises(trim.TrimError):
        trim.trim(lambda code: bad)


def test_garbled_verification_raises():
    def read(code):
        return "1.2100" if code == 16 else "volts?"
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.trim(read)


@pytest.mark.parametrize("log, says", [("ngspice_missing.txt", "missing"),
                                       ("ngspice_garbled.txt", "no plausible output voltage")])
def test_reading_as_ngspice_prints_it_raises(log, says):
    # ngspice 45 prints an empty value for a vector that is no number, and reads v(c) of a net that
    # does not exist as the speed of light
    figures = spice.figures((CASES / log).read_text())
    with pytest.raises(trim.TrimError, match=says):
        trim.trim(lambda code: figures.get("vout_0"))
