# ---------------------------------------------------------------------------
# test_run_logic_bench.py: figures read from the logic testbench
# ---------------------------------------------------------------------------
import shutil
import subprocess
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


# ---------------------------------------------------------------------------
# Planted fault
# ---------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[2]
FAULT = ROOT / "tests" / "faults" / "logic_follow_sign_flipped.patch"


def test_the_bench_fails_on_the_flipped_follow_and_passes_on_a_clean_copy(tmp_path):
    copies = {}
    for name in ("clean", "faulty"):
        (tmp_path / name).mkdir()
        shutil.copytree(ROOT / "rtl", tmp_path / name / "rtl")
        copies[name] = tmp_path / name
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copies["faulty"], check=True,
                   capture_output=True)
    assert (copies["faulty"] / "rtl" / "hawq_follow.sv").read_text() != (ROOT / "rtl" / "hawq_follow.sv").read_text()

    # Both runs at once, each on its own core
    runs = {name: subprocess.Popen([sys.executable, str(ROOT / "tests" / "logic" / "run_logic_bench.py"),
                                    "--rtl", str(folder / "rtl")],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for name, folder in copies.items()}
    results = {name: (run.communicate(timeout=900)[0], run.returncode) for name, run in runs.items()}

    clean, clean_code = results["clean"]
    faulty, faulty_code = results["faulty"]
    assert clean_code == 0 and run_logic_bench.parse_figures(clean)["failures"] == 0
    assert faulty_code == 0 and run_logic_bench.parse_figures(faulty)["failures"] > 0
