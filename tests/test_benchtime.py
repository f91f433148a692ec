"""Tests of gloam.benchtime on logs with known answers."""

import pytest

from gloam import benchtime


def test_line_and_folder():
    seconds, folder = benchtime.parse_line("31.56 0.47 /x/build/signoff/ldo/spec/startup/tt_cout_2.2e-05\n")
    assert seconds == pytest.approx(32.03)
    assert benchtime.classify(folder) == ("ldo", "rows", "startup")
    assert benchtime.classify("/x/build/signoff/ldo/faults/pass_length/spec/startup/tt") == \
        ("ldo", "faults", "pass_length")
    assert benchtime.parse_line("Command exited with non-zero status 1") is None


@pytest.mark.parametrize("bad", ["31.56 /x/build/signoff/ldo/spec/a/b", "a b /x/build/signoff/ldo/spec/a/b", ""])
def test_garbled_line_fails(bad):
    with pytest.raises(benchtime.TimeError):
        benchtime.parse_line(bad)


def test_folder_outside_signoff_fails():
    with pytest.raises(benchtime.TimeError):
        benchtime.classify("/x/build/blocks/ea_ol/tt")


def test_sums_by_bench_and_orders_the_table(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("10 1 /r/build/signoff/ldo/spec/startup/tt\n"
                   "20 2 /r/build/signoff/ldo/spec/startup/ff_hot\n"
                   "Command exited with non-zero status 1\n"
                   "100 0 /r/build/signoff/mismatch/spec/iq/tt_s1\n")
    totals = benchtime.read(str(log))
    assert totals[("ldo", "rows", "startup")] == [pytest.approx(33.0), 2]
    text = benchtime.table(totals, [("signoff/ldo.toml", 120.0, 60.0, 0)])
    assert text.index("iq") < text.index("startup")
    assert "2.0" in text


def test_empty_log_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("\n")
    with pytest.raises(benchtime.TimeError):
        benchtime.read(str(log))
