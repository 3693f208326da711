# ---------------------------------------------------------------------------
# test_loop.py: measurements of the closed-loop bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from hawq import measure  # noqa: E402

VDD = 0.7
STEP = 10e-12


def square(time, edges, high):
    """A full-swing waveform that is high for `high` seconds after each edge."""
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + high)] = VDD
    return level


def replica_run(offset_of, decision_of, code_of, cycles=40):
    """Waves of a replica whose clock edge sits offset_of(k) from reference edge k."""
    period = 1 / loop.F_REF
    ref_edges = 1e-9 + period * np.arange(cycles)
    time = np.arange(0, ref_edges[-1] + period, STEP)
    ckl = square(time, ref_edges + np.array([offset_of(k) for k in range(cycles)]), period / 2)
    decisions = np.zeros_like(time)
    codes = np.zeros(len(time), dtype=int)
    for k, edge in enumerate(ref_edges):
        after = time >= edge
        decisions[after] = VDD * decision_of(k)
        codes[time >= edge - 0.4 * period] = code_of(k)
    data = {"ckl": ckl, "dec_rep": decisions}
    for bit in range(10):
        data[f"code_rep{bit}"] = VDD * ((codes >> bit) & 1)
    return time, data, ref_edges


def codes_from(decisions, start=500, kp=8, ki=1, latency=loop.LATENCY_CYCLES, sign=1):
    """Codes of a bang-bang filter: decision k shows in code k + latency.

    An early decision (1) moves the code down, a late one up; sign=-1 makes
    the filter move it the wrong way.
    """
    steps = [sign * (-1 if decision else 1) for decision in decisions]
    codes = []
    for k in range(len(decisions)):
        seen = steps[:max(0, k - latency + 1)]
        codes.append(start + ki * sum(seen) + (kp * seen[-1] if seen else 0))
    return codes


def bang_bang(cycles=80, offset=-600e-12, gain=5e-12, swap=False, sign=1):
    """Offsets, decisions and codes of a replica loop closed in cycles.

    A code above 500 makes the replica faster, so its clock comes earlier by
    gain per code for each reference period. swap inverts bbpd A's decision.
    """
    half = 0.5 / loop.F_REF
    offsets, decisions = [], []
    for k in range(cycles):
        offsets.append(offset)
        decisions.append(int((offset < 0) != swap))
        code = codes_from(decisions, sign=sign)[-1]
        offset = (offset - gain * (code - 500) + half) % (2 * half) - half
    codes = codes_from(decisions, sign=sign)
    return offsets, decisions, codes


def run_of(offsets, decisions, codes):
    return replica_run(lambda k: offsets[k], lambda k: decisions[k], lambda k: codes[k], cycles=len(offsets))


START = 1.5e-9       # just after the first reference edge


def test_reference_edges_follow_the_steps():
    plus, minus = loop.reference_pwl(12e-9, [(4e-9, 31e-12), (8e-9, -62e-12)])
    values = [float(word) for word in plus.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rising = measure.crossings(times, levels - loop.REF_CM, 0.0, "rise")
    assert rising[0] == pytest.approx(1e-9, abs=1e-15)
    assert rising[2] == pytest.approx(5e-9 + 31e-12, abs=1e-15)
    assert rising[4] == pytest.approx(9e-9 - 31e-12, abs=1e-15)
    minus_values = np.array([float(word) for word in minus.split()][1::2])
    assert np.allclose(levels + minus_values, 2 * loop.REF_CM)


def test_reference_steps_that_overlap_edges_fail():
    with pytest.raises(ValueError):
        loop.reference_pwl(6e-9, [(2e-9, -1.2e-9)])


def test_decode_reads_msb_and_lsb():
    data = {f"code_rep{bit}": np.array([VDD * ((value >> bit) & 1) for value in (1, 512, 1023, 0)])
            for bit in range(10)}
    assert list(loop.decode(data, "code_rep", 10, VDD)) == [1, 512, 1023, 0]



@pytest.mark.parametrize("offset", [-150e-12, 230e-12])
def test_replica_offset_has_its_sign(offset):
    time, data, ref_edges = replica_run(lambda k: offset, lambda k: 0, lambda k: 500)
    measured = loop.replica_errors(time, data, ref_edges[2:-2], VDD)
    assert np.allclose(measured, offset, atol=2 * STEP)


def test_spans_of_each_sign_are_counted():
    offsets = [-200e-12 if k < 25 else 200e-12 for k in range(50)]
    decisions = [int(offset < 0) for offset in offsets]
    time, data, ref_edges = run_of(offsets, decisions, codes_from(decisions))
    # early spans from edges 1 and 7 (then 13, 19), late ones from 26, 32 and 38
    assert loop.polarity_errors(time, data, ref_edges, VDD, START) == (0, 4, 3)


def test_a_closed_loop_has_no_polarity_error():
    time, data, ref_edges = run_of(*bang_bang())
    errors, early, late = loop.polarity_errors(time, data, ref_edges, VDD, START)
    assert errors == 0 and early >= 1 and late >= 1


def test_swapped_decisions_are_counted():
    offsets, decisions, codes = bang_bang()
    time, data, ref_edges = run_of(offsets, [1 - d for d in decisions], codes)
    errors, _, _ = loop.polarity_errors(time, data, ref_edges, VDD, START)
    assert errors >= 20


def test_a_loop_closed_with_swapped_decisions_is_caught():
    time, data, ref_edges = run_of(*bang_bang(swap=True))
    errors, _, _ = loop.polarity_errors(time, data, ref_edges, VDD, START)
    assert errors >= 20


def test_code_moving_the_wrong_way_is_counted():
    offsets = [-200e-12 if k < 25 else 200e-12 for k in range(50)]
    decisions = [int(offset < 0) for offset in offsets]
    codes = codes_from(decisions, sign=-1)
    time, data, ref_edges = run_of(offsets, decisions, codes)
    assert loop.polarity_errors(time, data, ref_edges, VDD, START) == (7, 4, 3)


def test_a_replica_in_phase_cannot_be_judged():
    time, data, ref_edges = run_of([0.0] * 40, [k % 2 for k in range(40)], [500] * 40)
    with pytest.raises(RuntimeError, match="cannot be judged"):
        loop.polarity_errors(time, data, ref_edges, VDD, START)


def test_a_replica_never_late_cannot_be_judged():
    offsets = [-300e-12] * 40
    decisions = [1] * 40
    time, data, ref_edges = run_of(offsets, decisions, codes_from(decisions))
    with pytest.raises(RuntimeError, match="late over 0"):
        loop.polarity_errors(time, data, ref_edges, VDD, START)


def test_offsets_next_to_half_a_ckl_period_are_not_judged():
    offsets = [-990e-12 if k < 25 else 990e-12 for k in range(50)]
    decisions = [1 - int(offset < 0) for offset in offsets]
    time, data, ref_edges = run_of(offsets, decisions, codes_from(decisions))
    with pytest.raises(RuntimeError, match="cannot be judged"):
        loop.polarity_errors(time, data, ref_edges, VDD, START)


# ---------------------------------------------------------------------------
# Quadrant phases
# ---------------------------------------------------------------------------

def quadrant_edges(offsets, start=30e-9, slot=40e-9, slots=4):
    """Output edges whose phase against the reference is offsets[q] in quadrant q."""
    period = 1 / loop.F_REF
    ref_edges = 1e-9 + period * np.arange(int((start + slots * slot) / period))
    out_edges = []
    for edge in ref_edges:
        index = int((edge - start) // slot) + 1 if edge >= start else 0
        quadrant = index % 4
        out_edges += list(edge + offsets[quadrant] + np.arange(8) / loop.F_OUT)
    return ref_edges, np.array(out_edges)


def test_each_quadrant_is_read_in_its_own_slot():
    offsets = [100e-12, 37.5e-12, 225e-12, 162.5e-12]
    ref_edges, out_edges = quadrant_edges(offsets)
    phases = loop.quadrant_phases(ref_edges, out_edges, 30e-9, 40e-9)
    assert phases == pytest.approx(offsets, abs=1e-13)
    steps = measure.quarter_steps(phases, 1 / loop.F_OUT)
    assert steps == pytest.approx([-1, -1, -1, -1], abs=1e-3)


def test_quadrant_zero_is_taken_from_the_last_slot():
    offsets = [100e-12, 37.5e-12, 225e-12, 162.5e-12]
    ref_edges, out_edges = quadrant_edges(offsets)
    early = out_edges < 30e-9
    out_edges[early] += 40e-12
    phases = loop.quadrant_phases(ref_edges, out_edges, 30e-9, 40e-9)
    assert phases[0] == pytest.approx(offsets[0], abs=1e-13)


def test_a_run_that_ends_early_fails():
    ref_edges, out_edges = quadrant_edges([100e-12, 37.5e-12, 225e-12, 162.5e-12], slots=3)
    with pytest.raises(RuntimeError):
        loop.quadrant_phases(ref_edges, out_edges, 30e-9, 40e-9)


# ---------------------------------------------------------------------------
# Reference edges less the polarity check's steps
# ---------------------------------------------------------------------------

def test_steps_are_taken_out_of_the_edges_after_them():
    actual = np.array([1.0, 3.0, 5.5, 7.5, 9.0]) * 1e-9
    checks = [(4e-9, 0.5e-9), (8e-9, -0.5e-9)]
    assert np.allclose(loop.unshifted(actual, checks), [1e-9, 3e-9, 5e-9, 7e-9, 9e-9], rtol=0, atol=1e-15)


def test_a_step_of_the_other_sign_is_not_taken_out():
    actual = np.array([1.0, 3.0, 5.5, 7.5, 9.0]) * 1e-9
    checks = [(4e-9, -0.5e-9), (8e-9, 0.5e-9)]
    assert not np.allclose(loop.unshifted(actual, checks), [1e-9, 3e-9, 5e-9, 7e-9, 9e-9], rtol=0, atol=1e-13)


def test_no_steps_leave_the_edges_alone():
    actual = np.array([1.0, 3.0, 5.0]) * 1e-9
    assert np.array_equal(loop.unshifted(actual, []), actual)


def test_an_edge_next_to_a_step_fails():
    with pytest.raises(ValueError, match="within"):
        loop.unshifted(np.array([1.0, 3.9, 5.5]) * 1e-9, [(4e-9, 0.5e-9)])


def test_the_check_keeps_every_reference_edge_clear_of_its_steps():
    late = loop.CHECK_NS * 1e-9 + loop.CHECK_CYCLES / loop.F_REF
    checks = [(loop.CHECK_NS * 1e-9, loop.CHECK_SHIFT), (late, -loop.CHECK_SHIFT)]
    shifts = [(loop.STEP_NS * 1e-9, loop.PHASE_STEP), *checks]
    stop = late + 20 / loop.F_REF
    plus, minus = loop.reference_pwl(stop, shifts)
    points = np.array(plus.split(), dtype=float).reshape(-1, 2)
    rising = points[1:-1:4, 0] + loop.REF_RAMP / 2
    restored = loop.unshifted(rising, checks)
    expected = 1e-9 + np.arange(len(rising)) / loop.F_REF
    expected += np.where(expected >= loop.STEP_NS * 1e-9, loop.PHASE_STEP, 0.0)
    assert np.allclose(restored, expected, rtol=0, atol=1e-13)
    # the check's step is two output periods exactly
    assert loop.CHECK_SHIFT == pytest.approx(2 / loop.F_OUT, abs=1e-15)
