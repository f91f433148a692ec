"""Tests of the readers in doc/figures.py."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gloam import spice

SPEC = importlib.util.spec_from_file_location("figures", Path(__file__).resolve().parent.parent / "doc" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)


def test_printed_reads_echo_and_meas_lines():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "vout_op_v = 1.20126",
        "g1k                 =  -7.332539e+01",
        "No. of Data Rows : 201",
        "dropout: vout at 1.8 V is 0.9 V, not regulated",
        "vout_op_v = 1.19",
        "psr_1k_db = nan",
    ])
    assert spice.printed(log) == {"vout_op_v": 1.19, "g1k": -73.32539}


def test_run_params_take_signoffs_last_word():
    deck = "\n".join([
        "* run at tt, 1.8 V, 27 C",
        ".param vdd=1.8",
        ".param cout=2.2e-05",
        ".param vlo={1.6+0} vhi={3.3+0} cout=4.7u",
        ".param code={code}",
        ".param iload=0.0005",
        ".param cout=2.2e-05",
        ".param signoff_spare0=0 signoff_spare1=0",
    ])
    assert figures.run_params(deck) == {"vdd": 1.8, "cout": 2.2e-05, "iload": 5e-4}


def test_spread_bounds_of_one_row(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     "trimmed_accuracy,tt sample 1,1.3,mV,layout\n"
                     'untrimmed_spread,"tt, 3sigma of 20 samples",2.96,mV,layout\n'
                     'untrimmed_spread,"tt, 3sigma of 20 samples",-1.57,mV,layout\n')
    assert figures.spread_bounds(table, "untrimmed_spread") == [-1.57, 2.96]
    with pytest.raises(figures.FigureError):
        figures.spread_bounds(table, "trimmed_accuracy")


@pytest.mark.parametrize("sign, start", [(1, 0.0), (-1, -180.0)])
def test_loop_phase_of_one_pole(sign, start):
    f = np.logspace(-1, 4, 501)
    t = sign * 1000 / (1 + 1j * f / 10)
    phase = figures.loop_phase(t)
    assert phase[0] == pytest.approx(start - 0.573, abs=0.01)
    assert np.interp(1.0, np.log10(f), phase) == pytest.approx(start - 45.0, abs=0.01)
    assert phase[-1] == pytest.approx(start - 90 + 0.0573, abs=0.01)


def test_line_slope_and_where_regulation_ends():
    vin = np.linspace(1.4, 3.3, 191)
    vout = 1.2 - 1e-4 * (vin - 1.8) + np.where(vin > 2.8, 0.05 * (vin - 2.8), 0.0)
    top = figures.regulated_up_to(vin[::-1], vout[::-1])
    assert top == pytest.approx(2.80, abs=1e-9)
    assert figures.slope_mv_per_v(vin, vout, 1.6, top) == pytest.approx(-0.1, abs=1e-6)
    assert figures.regulated_up_to(vin, 1.2 - 1e-4 * vin) == pytest.approx(3.3)
    with pytest.raises(figures.FigureError):
        figures.regulated_up_to(vin[vin > 1.7], vout[vin > 1.7])
    with pytest.raises(figures.FigureError):
        figures.slope_mv_per_v(vin, vout, 3.4, 3.5)


def test_load_regulation_starts_where_the_no_load_rise_ends():
    load = np.linspace(0, 0.05, 101)
    vout = 1.2011 - 1e-4 * load + np.where(load < 1e-3, 0.05 * (1e-3 - load) / 1e-3, 0.0)
    assert figures.regulated_from(load, vout) == pytest.approx(1e-3)
    assert figures.regulated_from(load, 1.2 - 1e-4 * load) == 0.0
