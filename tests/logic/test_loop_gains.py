# ---------------------------------------------------------------------------
# test_loop_gains.py: replica walk and linearised loop figures
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_gains  # noqa: E402
import run_logic_bench  # noqa: E402

HEADER = "# corner white flicker gain walk\n"


def walk_file(tmp_path, rows):
    path = tmp_path / "walk.txt"
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


def test_white_walk_has_its_known_variance():
    # 2 pi^2 white / f_ref with white = 1e-16 s^2 Hz and 500 MHz
    assert loop_gains.sigma_walk(1e-16, 0.0) == pytest.approx(math.sqrt(2 * math.pi ** 2 * 2e-25))


def test_flicker_adds_above_its_edge_only():
    white = loop_gains.sigma_walk(1e-16, 0.0)
    both = loop_gains.sigma_walk(1e-16, 1e-10)
    flicker = math.sqrt(4 * math.pi ** 2 * 1e-10 / 25e16 * math.log(250))
    assert both ** 2 == pytest.approx(white ** 2 + flicker ** 2)
    assert loop_gains.sigma_walk(1e-16, 1e-10, low=10e6) < both


def test_the_fitted_tt_walk_is_that_of_the_review():
    rows = loop_gains.read_walks()
    tt = rows["tt"]
    assert loop_gains.sigma_walk(tt["ring_white_s2hz"], tt["ring_flicker_s2hz2"]) == pytest.approx(
        2.85e-12, rel=0.01)


def test_one_lsb_moves_the_replica_by_its_share_of_a_period():
    # 1 MHz at 4 GHz over 2 ns is 0.5 ps
    assert loop_gains.ps_per_lsb(1e6) == pytest.approx(0.5)


def test_linearised_loop_solves_its_own_error():
    figures = loop_gains.linearised(1.0, 2 ** -8, 2.0, 0.5)
    gain = figures["gain"]
    assert gain == pytest.approx(0.8 * 0.5 / figures["error_ps"], rel=0.01)
    assert figures["error_ps"] == pytest.approx(2.0 / math.sqrt(2 * gain))
    assert figures["bandwidth_mhz"] == pytest.approx(gain * 500 / (2 * math.pi))


def test_twice_the_step_gives_four_times_the_gain():
    one = loop_gains.linearised(1.0, 2 ** -8, 4.0, 0.5)
    two = loop_gains.linearised(2.0, 2 ** -8, 4.0, 0.5)
    assert two["gain"] == pytest.approx(4 * one["gain"])
    assert two["error_ps"] == pytest.approx(one["error_ps"] / 2)


def test_a_gain_beyond_one_is_refused():
    with pytest.raises(ValueError):
        loop_gains.linearised(4.0, 2 ** -7, 1.0, 0.7)


def test_walk_file_needs_every_corner_once(tmp_path):
    rows = ["tt 2e-16 0 1.38 2.846", "ss 9.5e-16 0 1.32 6.12"]
    with pytest.raises(loop_gains.WalkFileError):
        loop_gains.read_walks(walk_file(tmp_path, rows))
    with pytest.raises(loop_gains.WalkFileError):
        loop_gains.read_walks(walk_file(tmp_path, rows + ["ss 9.5e-16 0 1.32 6.12"]))


def test_walk_file_refuses_a_garbled_or_short_row(tmp_path):
    good = ["tt 2e-16 0 1.38 2.846", "ss 9.5e-16 0 1.32 6.12", "ff 1.5e-16 0 1.45 2.43"]
    for bad in ("ff 1.5e-16 0 1.45", "ff 1.5e-16 0 fast 2.43", "ff 1.5e-16 0 0 2.43", "ff nan 0 1.45 2.43"):
        with pytest.raises(loop_gains.WalkFileError):
            loop_gains.read_walks(walk_file(tmp_path, good[:2] + [bad]))


def test_worst_corner_is_the_most_lsb_of_walk_in_either_order(tmp_path):
    rows = ["tt 2.0512e-16 0 1.3829 2.846", "ss 9.5111e-16 0 1.3175 6.128", "ff 1.4941e-16 0 1.4474 2.429"]
    for order in (rows, rows[::-1]):
        corner, walk, gain = run_logic_bench.worst_walk(loop_gains.read_walks(walk_file(tmp_path, order)))
        assert corner == "ss" and walk == 6.128
        assert gain == pytest.approx(1.3175e6 / 4e9)
    # a larger walk on fewer ps a LSB wins even at a smaller gain
    swapped = ["tt 9.5111e-16 0 1.3829 6.128", "ss 2.0512e-16 0 1.3175 2.846", "ff 1.4941e-16 0 1.4474 2.429"]
    corner, _, _ = run_logic_bench.worst_walk(loop_gains.read_walks(walk_file(tmp_path, swapped)))
    assert corner == "tt"


def test_a_typed_walk_that_does_not_follow_from_its_noise_fails(tmp_path):
    rows = ["tt 2.0512e-16 0 1.3829 2.846", "ss 9.5111e-16 0 1.3175 3.064", "ff 1.4941e-16 0 1.4474 2.429"]
    with pytest.raises(loop_gains.WalkFileError):
        run_logic_bench.worst_walk(loop_gains.read_walks(walk_file(tmp_path, rows)))


def test_the_bench_refuses_a_missing_walk_file(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["run_logic_bench.py", "--walks", str(tmp_path / "none.txt")])
    assert run_logic_bench.main() == 2


def test_without_latency_the_loop_reads_its_closed_form():
    # a first-order loop of gain g leaves sigma_w / sqrt(2 g - g^2)
    figures = loop_gains.with_latency(0.5, 1e-9, 4.0, 0.5, delay=0)
    gain = figures["gain"]
    assert figures["error_ps"] == pytest.approx(4.0 / math.sqrt(2 * gain - gain * gain), rel=1e-3)
    assert gain == pytest.approx(0.8 * 0.25 / figures["error_ps"], rel=0.01)
    closed = loop_gains.linearised(0.5, 1e-9, 4.0, 0.5)
    assert gain == pytest.approx(closed["gain"], rel=0.02)


def test_latency_raises_the_error_and_keeps_the_gain_below_its_edge():
    early = loop_gains.with_latency(4.0, 2 ** -7, 6.0, 0.66, delay=0)
    late = loop_gains.with_latency(4.0, 2 ** -7, 6.0, 0.66, delay=6)
    assert late["error_ps"] > early["error_ps"]
    assert late["gain"] < late["edge"]
    assert not loop_gains.stable(1.2 * late["edge"], 2 ** -7 / 4.0, 6)


def test_three_times_the_walk_lowers_the_bandwidth():
    fitted = loop_gains.with_latency(4.0, 2 ** -7, 6.0, 0.66)
    triple = loop_gains.with_latency(4.0, 2 ** -7, 18.0, 0.66)
    assert triple["bandwidth_mhz"] < fitted["bandwidth_mhz"] / 3
    assert triple["error_ps"] > 3 * fitted["error_ps"]


def test_gain_shifts_are_read_from_the_logic_top(tmp_path):
    (tmp_path / "hawq_logic.sv").write_text("  parameter int unsigned KpShiftTrack = 18,\n"
                                            "  parameter int unsigned KiShiftTrack = 9,\n")
    assert run_logic_bench.rtl_shift(tmp_path, "KpShiftTrack") == 18
    with pytest.raises(ValueError):
        run_logic_bench.rtl_shift(tmp_path, "KpShiftAcq")
