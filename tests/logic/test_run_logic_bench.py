# ---------------------------------------------------------------------------
# test_run_logic_bench.py: figures read from the logic testbench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_logic_bench  # noqa: E402

REPORT = """case reset
  ok    every output known during reset
checks = 113
failures = 2
unknown_outputs = 0
lor_cycles = 5
bandwidth_mhz = 12.653
bandwidth_linear_mhz = 18.697
walk_rms_ps = 21.63
walk_triple_rms_ps = 101.62
walk_drops = 0
"""


def test_every_figure_is_read():
    figures = run_logic_bench.parse_figures(REPORT)
    assert figures == {"checks": 113.0, "failures": 2.0, "unknown_outputs": 0.0,
                       "lor_cycles": 5.0, "bandwidth_mhz": 12.653, "bandwidth_linear_mhz": 18.697,
                       "walk_rms_ps": 21.63, "walk_triple_rms_ps": 101.62, "walk_drops": 0.0}


def test_a_missing_or_garbled_figure_is_not_read():
    text = REPORT.replace("lor_cycles = 5\n", "").replace("failures = 2", "failures = two")
    figures = run_logic_bench.parse_figures(text)
    assert "lor_cycles" not in figures
    assert "failures" not in figures
    assert figures["checks"] == 113.0


def test_a_figure_inside_a_message_is_not_read():
    figures = run_logic_bench.parse_figures("  FAIL  failures = 0 expected\n")
    assert "failures" not in figures


def test_no_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["run_logic_bench.py", "--rtl", str(tmp_path)])
    assert run_logic_bench.main() == 2
