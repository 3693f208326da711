# ---------------------------------------------------------------------------
# test_waves.py: tests of the ngspice waveform and log readers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from hawq.measure import crossings, frequency
from hawq.waves import IncompleteRun, check_finished, read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["a", "b", "supply"]


# Files written by ngspice from wrdata_sine.sp

@pytest.mark.parametrize("name", [
    "wrdata_sine_paired.txt", "wrdata_sine_single.txt", "wrdata_sine_names.txt"])
def test_sine_values(name):
    time, values = read_wrdata(CASES / name, NAMES)
    assert len(time) == 258
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2.5e-9, rel=1e-12)
    assert np.allclose(values["a"], 0.5 * np.sin(2 * np.pi * 1e9 * time), rtol=0, atol=1e-7)
    assert np.allclose(values["supply"], -(values["a"] - values["b"]) / 1e3, rtol=0, atol=3e-12)


def test_layouts_agree():
    time, paired = read_wrdata(CASES / "wrdata_sine_paired.txt", NAMES)
    single_time, single = read_wrdata(CASES / "wrdata_sine_single.txt", NAMES)
    assert np.array_equal(time, single_time)
    for name in NAMES:
        assert np.array_equal(paired[name], single[name])


def test_sine_edges():
    time, values = read_wrdata(CASES / "wrdata_sine_paired.txt", NAMES)
    rises = crossings(time, values["a"], level=0.25, edge="rise")
    falls = crossings(time, values["a"], level=0.25, edge="fall")
    assert np.allclose(rises, (np.arange(3) + 1 / 12) * 1e-9, rtol=0, atol=0.2e-12)
    assert np.allclose(falls, (np.arange(3) + 5 / 12) * 1e-9, rtol=0, atol=0.2e-12)
    assert frequency(rises) == pytest.approx(1e9, rel=1e-4)


def test_one_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0  1.0 \n 1.0e-12  2.0 \n 2.0e-12  3.0 \n")
    time, values = read_wrdata(path, ["x"])
    assert np.array_equal(time, [0.0, 1e-12, 2e-12])
    assert np.array_equal(values["x"], [1.0, 2.0, 3.0])


# Inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "no such"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "line 4: '1.2566#574e-03' is not a number"),
    ("wrdata_short_line.txt", "line 6: 4 columns"),
    ("wrdata_backwards.txt", "line 5: time"),
    ("wrdata_time_mismatch.txt", "time column of 'b'"),
    ("wrdata_nan.txt", "line 3"),
])
def test_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, NAMES)


@pytest.mark.parametrize("names", [["a", "b"], ["a", "b", "c", "d"], []])
def test_wrong_vector_count(names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_sine_paired.txt", names)


def test_header_count_mismatch(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time  v(a) \n 0.0  1.0  2.0 \n 1.0e-12  2.0  3.0 \n")
    with pytest.raises(ValueError, match="header"):
        read_wrdata(path, ["a", "b"])


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time  v(a)  v(b) \n")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(path, ["a", "b"])


# ngspice logs

def test_finished_log():
    log = (CASES / "sine_finished.log").read_text()
    assert check_finished(log, 2.5e-9) == pytest.approx(2.5e-9)


def test_log_short_of_stop_time():
    log = (CASES / "sine_finished.log").read_text()
    with pytest.raises(IncompleteRun, match="stopped at 2.5e-09 s of 5e-09 s"):
        check_finished(log, 5e-9)


def test_aborted_log():
    log = (CASES / "timestep_abort.log").read_text()
    with pytest.raises(IncompleteRun, match="timestep too small"):
        check_finished(log, 10e-9)


def test_log_without_marker():
    log = (CASES / "sine_finished.log").read_text().replace("tran_end", "last")
    with pytest.raises(IncompleteRun, match="no 'tran_end = ' line"):
        check_finished(log, 2.5e-9)


WARNINGS = """
Warning: Model issue on line 35 :
unrecognized parameter (version) - ignored
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
No. of Data Rows : 1032
quad_error_ps = 3.1
tran_end = 1.0000000000e-09
"""


def test_warnings_pass():
    assert check_finished(WARNINGS, 1e-9) == pytest.approx(1e-9)


@pytest.mark.parametrize("line", [
    "Error: measure  tcross  when(WHEN) : out of interval",
    " meas tran tcross when v(b)=2 rise=1 failed!",
    "Error on line 12 :",
    "    Simulation interrupted due to error!",
    "tran simulation(s) aborted",
])
def test_error_lines(line):
    with pytest.raises(IncompleteRun):
        check_finished(WARNINGS + line + "\n", 1e-9)


def test_log_path_rejected():
    with pytest.raises(TypeError):
        check_finished(CASES / "sine_finished.log", 2.5e-9)


def test_repeated_time_keeps_last_row(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" 0.0 1.0\n 1e-12 2.0\n 1e-12 3.0\n 2e-12 4.0\n")
    time, values = read_wrdata(path, ["a"])
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(values["a"]) == [1.0, 3.0, 4.0]
