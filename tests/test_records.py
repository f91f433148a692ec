"""Tests of gloam.records on made-up model runs: what it reads and keeps, never ngspice."""

import math

import numpy as np
import pytest

from gloam import records

CARD = ".model gloam_fit gloam_ldo cf=1.3e-10 rzf=44e3\n.subckt ldo_top VIN VSS VOUT\n.ends ldo_top\n"
HEADER = "* tt cout=4.7e-06\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def command_log(err=True):
    lines = ["fit_cf = 1.3e-10"]
    for k in range(1, 5):
        lines += [f"step{k}_transistors_mv = {10 + k}", f"step{k}_model_mv = {11 + k}.5"]
    lines += ["psr_1k_db_transistors = 73.3", "model_bench: done"]
    if err:
        lines.append("loadstep_err_pct = 14.2857")
    return "\n".join(lines) + "\n"


def wave(folder, name, rows=5):
    t = np.linspace(0, 4e-3, rows)
    np.savetxt(folder / name, np.column_stack([t, 1.2 + 1e-3 * t]))


def make_run(folder, log=None):
    (folder / "model").mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "command.log").write_text(command_log() if log is None else log)
    (folder / "model" / "gloam_fit.sp").write_text(CARD)
    (folder / "model" / "ldo.osdi").write_bytes(b"\x7fELF")
    wave(folder, "loadstep_model.txt")
    wave(folder, "loadstep_transistors.txt")
    (folder / "command.log.cmd").write_text("python3 -m gloam.model_bench\n")
    return folder


def test_finished_run_is_kept_and_read(tmp_path):
    runs = tmp_path / "runs_in"
    make_run(runs / "tt_cout_4.7e-06")
    kept = records.keep(str(runs), str(tmp_path / "none"), str(tmp_path / "records"))
    assert kept == ["tt_cout_4.7e-06"]
    assert not (tmp_path / "records" / "runs" / "tt_cout_4.7e-06" / "command.log.cmd").exists()
    run = records.ModelRun("tt", 4.7e-6, str(tmp_path / "records"))
    assert run.steps("transistors") == [11, 12, 13, 14]
    assert run.steps("model") == [12.5, 13.5, 14.5, 15.5]
    assert run.figures["loadstep_err_pct"] == pytest.approx(14.2857)
    t, vout = run.loadstep("model")
    assert len(t) == 5 and vout[0] == pytest.approx(1.2)


def test_unfinished_run_leaves_the_earlier_copy(tmp_path):
    records_folder = tmp_path / "records"
    make_run(tmp_path / "first" / "tt_cout_2.2e-05")
    records.keep(str(tmp_path / "first"), str(tmp_path / "none"), str(records_folder))
    make_run(tmp_path / "second" / "tt_cout_2.2e-05", log=command_log(err=False))
    assert records.keep(str(tmp_path / "second"), str(tmp_path / "none"), str(records_folder)) == []
    assert records.ModelRun("tt", 22e-6, str(records_folder)).figures["loadstep_err_pct"] > 0


def test_run_without_its_last_figure_raises(tmp_path):
    make_run(tmp_path / "runs" / "tt_cout_4.7e-06", log=command_log(err=False))
    with pytest.raises(records.RecordError, match="loadstep_err_pct"):
        records.ModelRun("tt", 4.7e-6, str(tmp_path))


@pytest.mark.parametrize("name", ["command.log", "model/gloam_fit.sp", "model/ldo.osdi", "cells.spice"])
def test_missing_file_raises(tmp_path, name):
    make_run(tmp_path / "runs" / "tt_cout_4.7e-06")
    (tmp_path / "runs" / "tt_cout_4.7e-06" / name).unlink()
    with pytest.raises(records.RecordError, match="missing"):
        records.ModelRun("tt", 4.7e-6, str(tmp_path))


def test_card_that_is_not_the_fit_raises(tmp_path):
    folder = make_run(tmp_path / "runs" / "tt_cout_4.7e-06")
    (folder / "model" / "gloam_fit.sp").write_text(".subckt ldo_top VIN VSS VOUT\n.ends\n")
    with pytest.raises(records.RecordError, match="gloam_fit"):
        records.ModelRun("tt", 4.7e-6, str(tmp_path))


def test_missing_step_raises(tmp_path):
    log = command_log().replace("step3_model_mv", "step3_modl_mv")
    make_run(tmp_path / "runs" / "tt_cout_4.7e-06", log=log)
    run = records.ModelRun("tt", 4.7e-6, str(tmp_path))
    with pytest.raises(records.RecordError, match="step3_model_mv"):
        run.steps("model")


@pytest.mark.parametrize("text", ["0 1.2\n1e-6 nan\n", "0 1.2 0\n1e-6 1.2\n", "0 1.2\n", "0 1.2\n1e-6 volts\n",
                                  "1e-6 1.2\n0 1.2\n"])
def test_garbled_wave_raises(tmp_path, text):
    folder = make_run(tmp_path / "runs" / "tt_cout_4.7e-06")
    (folder / "loadstep_transistors.txt").write_text(text)
    run = records.ModelRun("tt", 4.7e-6, str(tmp_path))
    with pytest.raises(records.RecordError):
        run.loadstep("transistors")


def test_temperature_header():
    assert ".temp -40\n" in records.at_temperature(HEADER, -40)
    assert ".param vdd=1.8" in records.at_temperature(HEADER, 85)
    with pytest.raises(records.RecordError):
        records.at_temperature(HEADER.replace(".temp 27\n", ""), 0)
    with pytest.raises(records.RecordError):
        records.at_temperature(HEADER + ".temp 85\n", 0)


def test_rms_of_white_density():
    freq = np.logspace(1, 7, 301)
    density = np.full_like(freq, 30e-9)
    assert records.rms(freq, density, 10, 1e5) == pytest.approx(30e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    with pytest.raises(records.RecordError):
        records.rms(freq, density, 2e7, 3e7)


def test_missing_table_raises(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.table(str(tmp_path), "psr.txt", 3)
    assert records.psr_transistors("tt_cout_4.7e-06", str(tmp_path)) is None
