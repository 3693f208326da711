# ---------------------------------------------------------------------------
# test_measure.py: tests of the edge, phase, lock and power measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from hawq.measure import (CycleSlip, crossings, frequency, lock_time, mean_phases,
                          quarter_steps, supply_power, worst, worst_index)

PS = 1e-12
NS = 1e-9
REF_PERIOD = 2 * NS
SLOT = REF_PERIOD / 8


def clock(periods=12, phase=30 * PS, ramp=0.0, ratio=8):
    """Reference edges at 500 MHz and output edges at ratio times that rate."""
    ref = REF_PERIOD * np.arange(periods + 1)
    slots = ref[:-1, None] + np.arange(ratio) * REF_PERIOD / ratio
    out = slots + phase + ramp * np.arange(ratio)
    return ref, out.ravel()


# Crossings

def test_sine_crossings():
    t = np.arange(0, 5 * NS, 1 * PS)
    phase = 0.3
    v = np.sin(2 * np.pi * 1e9 * t + phase)
    shift = phase / (2 * np.pi) * NS
    rises = crossings(t, v, edge="rise")
    falls = crossings(t, v, edge="fall")
    assert np.allclose(rises, np.arange(1, 6) * NS - shift, rtol=0, atol=1e-15)
    assert np.allclose(falls, np.arange(5) * NS + 0.5 * NS - shift, rtol=0, atol=1e-15)
    both = crossings(t, v, edge="both")
    assert np.array_equal(both, np.sort(np.concatenate((rises, falls))))


def test_square_crossings():
    t = np.arange(0, 3 * NS, 5 * PS)
    v = np.interp(t, [0, 1.0 * NS, 1.02 * NS, 2.0 * NS, 2.04 * NS, 3 * NS], [0, 0, 0.7, 0.7, 0, 0])
    assert crossings(t, v, level=0.35, edge="rise") == pytest.approx([1.01 * NS], abs=1e-16)
    assert crossings(t, v, level=0.35, edge="fall") == pytest.approx([2.02 * NS], abs=1e-16)


def test_ramp_crossing_between_samples():
    t = np.linspace(0, 1, 11)
    rise = crossings(t, 2 * t - 1, level=0.13)
    fall = crossings(t, 1 - 2 * t, level=0.13, edge="fall")
    assert rise == pytest.approx([0.565], abs=1e-12)
    assert fall == pytest.approx([0.435], abs=1e-12)
    assert len(crossings(t, 2 * t - 1, level=0.13, edge="fall")) == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, edge=edge)


# Frequency

def test_frequency():
    edges = 3 * PS + 250 * PS * np.arange(17)
    assert frequency(edges) == pytest.approx(4e9, rel=1e-12)


def test_frequency_from_sine():
    t = np.arange(0, 4 * NS, 1 * PS)
    rises = crossings(t, np.sin(2 * np.pi * 4e9 * t + 1.0))
    assert frequency(rises) == pytest.approx(4e9, rel=1e-9)


@pytest.mark.parametrize("edges", [[1 * NS], [], [1 * NS, 1 * NS], [2 * NS, 1 * NS], [0, np.nan]])
def test_frequency_bad_input(edges):
    with pytest.raises(ValueError):
        frequency(edges)


# Mean phases

def test_mean_phase_with_ramp():
    ref, out = clock(phase=30 * PS, ramp=2 * PS)
    times, phases = mean_phases(ref, out)
    assert np.array_equal(times, ref[:-1])
    assert np.allclose(phases, 37 * PS, rtol=0, atol=1e-16)


def test_mean_phase_early_output():
    ref, out = clock(phase=-20 * PS)
    times, phases = mean_phases(ref, out)
    assert np.allclose(phases, SLOT - 20 * PS, rtol=0, atol=1e-16)
    assert np.array_equal(times, ref[:-2])


def test_mean_phase_other_ratio():
    ref, out = clock(phase=40 * PS, ratio=4)
    times, phases = mean_phases(ref, out, ratio=4)
    assert np.allclose(phases, 40 * PS, rtol=0, atol=1e-16)


def test_drift_through_wrap_point():
    ref, out = clock(periods=24, phase=240 * PS)
    out = out + np.repeat(np.arange(24), 8) * 1 * PS
    times, phases = mean_phases(ref, out)
    assert np.allclose(np.diff(phases), 1 * PS, rtol=0, atol=1e-16)
    assert phases[0] == pytest.approx(240 * PS, abs=1e-16)
    assert phases[-1] == pytest.approx(263 * PS, abs=1e-16)


def test_missing_output_edge():
    ref, out = clock()
    with pytest.raises(CycleSlip) as slip:
        mean_phases(ref, np.delete(out, 8 * 5 + 3))
    assert slip.value.time == ref[5]
    assert slip.value.period == 5
    assert np.allclose(slip.value.phases, 30 * PS, rtol=0, atol=1e-16)
    assert len(slip.value.phases) == 5


def test_missing_edge_in_first_period():
    ref, out = clock()
    with pytest.raises(CycleSlip, match="edge spacing") as slip:
        mean_phases(ref, np.delete(out, 3))
    assert slip.value.time == ref[0]
    assert len(slip.value.phases) == 0


def test_extra_output_edge():
    ref, out = clock()
    with pytest.raises(CycleSlip) as slip:
        mean_phases(ref, np.sort(np.append(out, out[8 * 7 + 2] + 100 * PS)))
    assert slip.value.time == ref[7]


def test_output_at_wrong_ratio():
    ref = REF_PERIOD * np.arange(13)
    out = 30 * PS + REF_PERIOD / 9 * np.arange(9 * 12)
    with pytest.raises(CycleSlip, match="half an output period in one reference period"):
        mean_phases(ref, out)


def test_output_stops():
    ref, out = clock()
    with pytest.raises(CycleSlip, match="output edge missing") as slip:
        mean_phases(ref, out[:8 * 6 + 5])
    assert slip.value.time == ref[6]


def test_missing_reference_edge():
    ref, out = clock()
    with pytest.raises(CycleSlip, match="reference period changed") as slip:
        mean_phases(np.delete(ref, 6), out)
    assert slip.value.time == ref[5]
    assert len(slip.value.phases) == 5


def test_slow_beat_and_drift_limit():
    ref, out = clock(periods=16)
    out = out + np.arange(len(out)) * SLOT * 0.06 / 8
    times, phases = mean_phases(ref, out)
    assert phases[-1] - phases[0] == pytest.approx(15 * 0.06 * SLOT, rel=1e-9)
    with pytest.raises(CycleSlip, match="drifted") as slip:
        mean_phases(ref, out, drift=0.5)
    assert slip.value.time == ref[9]


@pytest.mark.parametrize("ref, out, ratio", [
    ([0.0], [1 * PS], 8),
    ([0.0, 2 * NS], [1 * PS], 0),
    ([0.0, 2 * NS, 1 * NS], [1 * PS], 8),
    ([0.0, np.nan], [1 * PS], 8),
    ([0.0, 2 * NS], [], 8),
    ([0.0, 2 * NS], [3 * NS], 8),
])
def test_mean_phases_bad_input(ref, out, ratio):
    with pytest.raises(ValueError):
        mean_phases(ref, out, ratio=ratio)


# Lock time

def settling(direction, count=60):
    times = REF_PERIOD * np.arange(count)
    return times, 5 * PS + direction * 10 * PS * 0.5 ** np.arange(count)


@pytest.mark.parametrize("direction", [1, -1])
def test_lock_time_settling(direction):
    times, values = settling(direction)
    lock = lock_time(times, values, tolerance=1 * PS)
    assert lock.time == pytest.approx(8 * NS)
    assert lock.final == pytest.approx(5 * PS, abs=1e-18)
    assert lock_time(times, values, tolerance=1 * PS, start=2 * NS).time == pytest.approx(6 * NS)


def test_lock_time_late_excursion():
    times, values = settling(1)
    values[30] += 3 * PS
    assert lock_time(times, values, tolerance=1 * PS).time == pytest.approx(62 * NS)


@pytest.mark.parametrize("before, after", [(0.0, 10 * PS), (10 * PS, 0.0)])
def test_lock_time_final_value(before, after):
    times = REF_PERIOD * np.arange(60)
    values = np.where(np.arange(60) < 30, before, after)
    lock = lock_time(times, values, tolerance=1 * PS)
    assert lock.final == pytest.approx(after, abs=1e-20)
    assert lock.time == pytest.approx(60 * NS)


def test_lock_time_last_cycle_outside():
    times, values = settling(1)
    values[-1] += 3 * PS
    with pytest.raises(ValueError, match="last cycle"):
        lock_time(times, values, tolerance=1 * PS)


def test_lock_time_hold_too_short():
    times, values = settling(1)
    values[-10] += 3 * PS
    with pytest.raises(ValueError, match="fewer than 20"):
        lock_time(times, values, tolerance=1 * PS)
    assert lock_time(times, values, tolerance=1 * PS, hold=9).time == pytest.approx(102 * NS)


@pytest.mark.parametrize("times, values, tolerance, hold", [
    (np.arange(10.0), np.zeros(10), 1.0, 20),
    (np.arange(30.0), np.zeros(29), 1.0, 20),
    (np.arange(30.0), np.full(30, np.nan), 1.0, 20),
    (np.arange(30.0), np.zeros(30), 0.0, 20),
    (np.arange(30.0), np.zeros(30), 1.0, 0),
])
def test_lock_time_bad_input(times, values, tolerance, hold):
    with pytest.raises(ValueError):
        lock_time(times, values, tolerance, hold=hold)


# Quadrant steps

OUT_PERIOD = 250 * PS


def test_quarter_steps_ideal():
    phases = np.array([0, 62.5, 125, 187.5]) * PS
    assert np.allclose(quarter_steps(phases, OUT_PERIOD), [1, 1, 1, 1], rtol=0, atol=1e-12)
    assert np.allclose(quarter_steps(phases[::-1], OUT_PERIOD), [-1, -1, -1, -1], rtol=0, atol=1e-12)


def test_quarter_steps_wrapped():
    phases = np.array([200, 12.5, 75, 137.5]) * PS
    assert np.allclose(quarter_steps(phases, OUT_PERIOD), [1, 1, 1, 1], rtol=0, atol=1e-12)


def test_quarter_steps_error():
    phases = np.array([0, 62.5 + 8, 125, 187.5]) * PS
    expected = [1 + 8 / 62.5, 1 - 8 / 62.5, 1, 1]
    assert np.allclose(quarter_steps(phases, OUT_PERIOD), expected, rtol=0, atol=1e-12)


def test_quarter_steps_half_period():
    phases = np.array([0, 125, 125, 125]) * PS
    assert np.allclose(quarter_steps(phases, OUT_PERIOD), [2, 0, 0, 2], rtol=0, atol=1e-12)


@pytest.mark.parametrize("phases, period", [
    ([0, 1, 2], 4.0), ([0, 1, 2, np.nan], 4.0), ([0, 1, 2, 3], 0.0)])
def test_quarter_steps_bad_input(phases, period):
    with pytest.raises(ValueError):
        quarter_steps(phases, period)


# Supply power

T = np.arange(0, 3 * NS + 0.5 * PS, 1 * PS)


def test_constant_supply():
    assert supply_power(T, np.full(T.size, -2e-3), 0.7, 0.5 * NS, 2.5 * NS) == pytest.approx(1.4e-3, rel=1e-12)


def test_absorbing_supply():
    assert supply_power(T, np.full(T.size, 1e-3), 0.7, 0.5 * NS, 2.5 * NS) == pytest.approx(-0.7e-3, rel=1e-12)


def test_sine_current():
    current = -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * T))
    power = supply_power(T, current, 0.7, 0.3004 * NS, 2.3004 * NS)
    assert power == pytest.approx(0.7e-3, rel=1e-5)


def test_varying_voltage():
    wave = np.sin(2 * np.pi * 1e9 * T)
    power = supply_power(T, -1e-3 * (1 + 0.5 * wave), 0.7 + 0.05 * wave, 0.0, 3 * NS)
    assert power == pytest.approx(0.7e-3 + 0.0125e-3, rel=1e-5)


def test_ramp_window_between_samples():
    current = -1e6 * T
    power = supply_power(T, current, 1.0, 0.4003 * NS, 1.7007 * NS)
    assert power == pytest.approx(1e6 * (0.4003 + 1.7007) / 2 * NS, rel=1e-12)


@pytest.mark.parametrize("t, current, voltage, t0, t1", [
    (T, np.zeros(T.size), 0.7, -1 * NS, 1 * NS),
    (T, np.zeros(T.size), 0.7, 1 * NS, 4 * NS),
    (T, np.zeros(T.size), 0.7, 2 * NS, 1 * NS),
    (T, np.zeros(T.size - 1), 0.7, 1 * NS, 2 * NS),
    (T, np.full(T.size, np.nan), 0.7, 1 * NS, 2 * NS),
    (T, np.zeros(T.size), np.zeros(5), 1 * NS, 2 * NS),
])
def test_supply_power_bad_input(t, current, voltage, t0, t1):
    with pytest.raises(ValueError):
        supply_power(t, current, voltage, t0, t1)


# Worst of several

@pytest.mark.parametrize("values", [[0.9, -1.2, 1.1], [1.1, -1.2, 0.9]])
def test_worst_magnitude(values):
    assert worst(values) == -1.2
    assert worst_index(values) == 1


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_low_and_high(values):
    assert worst(values, key=lambda value: value) == 3.0
    assert worst(values, key=lambda value: -value) == 1.0


def test_worst_tie_takes_first():
    assert worst_index([2.0, -2.0]) == 0
    assert worst_index([-2.0, 2.0]) == 0


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_bad_input(values):
    with pytest.raises(ValueError):
        worst(values)
