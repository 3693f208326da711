# ---------------------------------------------------------------------------
# test_cputime.py: CPU-time report of a sign-off run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cputime  # noqa: E402


def write_log(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_each_bench_and_corner_is_read(tmp_path):
    write_log(tmp_path, "loop", "tt", "lock_ns = 20\ncpu_minutes = 12.5\n")
    write_log(tmp_path, "osc", "ss", "cpu_minutes = 3.25\nfmin_ghz = 2.9\n")
    assert cputime.cpu_times(tmp_path) == {("loop", "tt"): 12.5, ("osc", "ss"): 3.25}


def test_a_log_without_the_figure_fails(tmp_path):
    write_log(tmp_path, "loop", "tt", "cpu_minutes = 1.0\n")
    write_log(tmp_path, "osc", "tt", "fmin_ghz = 2.9\n")
    with pytest.raises(SystemExit):
        cputime.cpu_times(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "loop", "tt", "cpu_minutes = twelve\n")
    with pytest.raises(SystemExit):
        cputime.cpu_times(tmp_path)


def test_no_logs_fails(tmp_path):
    with pytest.raises(SystemExit):
        cputime.cpu_times(tmp_path)
