# ---------------------------------------------------------------------------
# test_osc_spread.py: spread of the ring's frequency against tt
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import osc_spread  # noqa: E402
from osc import BANDS  # noqa: E402

# Band 6 is nearest 4 GHz at tt, band 10 at ss
TYPICAL = [2.45 + 0.25 * band for band in range(BANDS)]


def scaled(share, changes=None):
    shares = [share] * BANDS
    for band, value in (changes or {}).items():
        shares[band] = value
    return [frequency * value for frequency, value in zip(TYPICAL, shares)]


def write_log(root, corner, middle, extra=""):
    folder = root / "spec" / "osc" / corner
    folder.mkdir(parents=True)
    lines = ["fmin_ghz = 2.9"]
    lines += [f"band_{band}_mid_ghz = {value:.9g}" for band, value in enumerate(middle)]
    lines += ["cpu_minutes = 3.25"]
    (folder / "command.log").write_text("\n".join(lines) + "\n" + extra)


def write_run(root, ss=None, ff=None):
    write_log(root, "tt", TYPICAL)
    write_log(root, "ss", ss or scaled(0.8, {6: 0.78, 0: 0.70, 15: 0.75}))
    write_log(root, "ff", ff or scaled(1.4, {6: 1.45, 3: 1.50}))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_spread_in_the_band_nearest_4_ghz_at_tt(tmp_path):
    write_run(tmp_path)
    assert osc_spread.spreads(tmp_path) == pytest.approx({
        "spread_band":          6,
        "spread_ss_pct":        -22.0,
        "spread_ss_worst_pct":  -30.0,
        "spread_ss_worst_band": 0,
        "spread_ff_pct":        45.0,
        "spread_ff_worst_pct":  50.0,
        "spread_ff_worst_band": 3,
    })


@pytest.mark.parametrize("changes, worst, band", [
    ({2: 0.70, 13: 0.75}, -30.0, 2),
    ({2: 0.75, 13: 0.70}, -30.0, 13),
    ({2: 1.35, 13: 0.70}, 35.0, 2),
    ({2: 0.70, 13: 1.35}, 35.0, 13),
])
def test_worst_is_the_largest_either_way(tmp_path, changes, worst, band):
    write_run(tmp_path, ss=scaled(0.8, changes))
    out = osc_spread.spreads(tmp_path)
    assert out["spread_ss_worst_pct"] == pytest.approx(worst)
    assert out["spread_ss_worst_band"] == band
    assert out["spread_ss_pct"] == pytest.approx(-20.0)


def test_printed_figures(tmp_path, capsys):
    write_run(tmp_path)
    osc_spread.main(tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert "spread_band = 6" in printed
    assert "spread_ss_pct = -22.00" in printed
    assert "spread_ff_worst_pct = 50.00" in printed


# ---------------------------------------------------------------------------
# Missing and garbled logs
# ---------------------------------------------------------------------------

def test_no_logs_fail(tmp_path):
    with pytest.raises(SystemExit):
        osc_spread.spreads(tmp_path)


def test_a_missing_corner_fails(tmp_path):
    write_log(tmp_path, "tt", TYPICAL)
    write_log(tmp_path, "ss", scaled(0.8))
    with pytest.raises(SystemExit, match="ff"):
        osc_spread.spreads(tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_a_missing_band_fails_and_prints_nothing(tmp_path, capsys, corner):
    write_run(tmp_path)
    log = tmp_path / "spec" / "osc" / corner / "command.log"
    log.write_text(log.read_text().replace("band_9_mid_ghz", "band_9_hi_ghz"))
    with pytest.raises(SystemExit, match="band_9_mid_ghz"):
        osc_spread.main(tmp_path)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("line, message", [
    ("band_3_mid_ghz = 2.56x", "command.log:5 is not a figure"),
    ("band_3_mid_ghz = nan",   "command.log:5 is not a figure"),
    ("band_3_mid_ghz = inf",   "command.log:5 is not a figure"),
    ("band_3_mid_ghz 2.56",    "command.log:5 is not a figure"),
    ("band_3_mid_ghz = 0",     "not positive"),
    ("band_3_mid_ghz = -2.56", "not positive"),
])
def test_a_garbled_band_fails(tmp_path, line, message):
    write_run(tmp_path)
    log = tmp_path / "spec" / "osc" / "ss" / "command.log"
    lines = log.read_text().splitlines()
    assert lines[4].startswith("band_3_mid_ghz = ")
    lines[4] = line
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match=message):
        osc_spread.spreads(tmp_path)


@pytest.mark.parametrize("line", [
    "Error: the ring did not start in osc_table",
    "power_mw =",
    "fmin_ghz = 3.1",
    "startup_low_ns = 2.1.5",
])
def test_any_other_garbled_line_fails(tmp_path, line):
    write_run(tmp_path)
    log = tmp_path / "spec" / "osc" / "ff" / "command.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(SystemExit, match="command.log:19"):
        osc_spread.spreads(tmp_path)


def test_the_script_exits_non_zero_with_a_message(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "osc" / "ff" / "command.log").unlink()
    done = subprocess.run([sys.executable, str(BENCHES / "osc_spread.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "ff" in done.stderr and done.stdout == ""
