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


def steps_at(ref_edges, early_at, late_at):
    return [(ref_edges[early_at] - 1e-12, 1.0), (ref_edges[late_at] - 1e-12, -1.0)]


def good_replica(early_at=10, late_at=25):
    """Early from early_at, late from late_at, with decisions and codes that follow."""
    def offset(k):
        return -200e-12 if early_at <= k < late_at else (200e-12 if k >= late_at else 0.0)

    def decision(k):
        return 1 if early_at <= k < late_at else (0 if k >= late_at else k % 2)

    def code(k):
        return 500 - 2 * (k - early_at) if early_at <= k < late_at else (
            480 + 3 * (k - late_at) if k >= late_at else 500)
    return offset, decision, code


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


def test_correct_replica_has_no_polarity_error():
    time, data, ref_edges = replica_run(*good_replica())
    assert loop.polarity_errors(time, data, ref_edges, VDD, steps_at(ref_edges, 10, 25)) == 0


def test_swapped_decisions_are_counted():
    offset, decision, code = good_replica()
    time, data, ref_edges = replica_run(offset, lambda k: 1 - decision(k), code)
    errors = loop.polarity_errors(time, data, ref_edges, VDD, steps_at(ref_edges, 10, 25))
    assert errors == 2 * loop.WATCH_CYCLES


def test_code_moving_the_wrong_way_is_counted():
    offset, decision, code = good_replica()
    time, data, ref_edges = replica_run(offset, decision, lambda k: 1000 - code(k))
    assert loop.polarity_errors(time, data, ref_edges, VDD, steps_at(ref_edges, 10, 25)) == 2


def test_a_step_that_leaves_the_replica_in_phase_cannot_be_judged():
    offset, decision, code = good_replica()
    time, data, ref_edges = replica_run(lambda k: 0.0, decision, code)
    with pytest.raises(RuntimeError):
        loop.polarity_errors(time, data, ref_edges, VDD, steps_at(ref_edges, 10, 25))


def test_a_step_too_near_the_end_fails():
    time, data, ref_edges = replica_run(*good_replica())
    with pytest.raises(RuntimeError):
        loop.polarity_errors(time, data, ref_edges, VDD, steps_at(ref_edges, 10, 38))
