# ---------------------------------------------------------------------------
# test_ringrun.py: preset code of the ring tuning runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from hawq import ringrun

CODES = [0, 512, 1023]


def concave(code):
    return 3.5e9 + 1.5e6 * code - 4e-1 * code ** 2 * 1e3


@pytest.mark.parametrize("target_code", [90, 342, 700, 1000])
def test_code_meets_a_concave_curve(target_code):
    measured = np.array([concave(code) for code in CODES])
    assert ringrun.code_for(measured, CODES, concave(target_code)) == target_code


def test_code_on_a_falling_curve():
    measured = np.array([5.0e9, 4.5e9, 4.0e9])
    assert ringrun.code_for(measured, CODES, 4.75e9) == 256


def test_target_beyond_the_codes_gives_none():
    measured = np.array([3.5e9, 4.2e9, 4.85e9])
    assert ringrun.code_for(measured, CODES, 6e9) is None


def test_points_in_either_order_give_the_same_code():
    measured = np.array([concave(code) for code in CODES])
    forward = ringrun.code_for(measured, CODES, 4.0e9)
    backward = ringrun.code_for(measured[::-1], CODES[::-1], 4.0e9)
    assert forward == backward


def test_bit_sources_hold_each_bit_per_segment():
    lines = ringrun.bit_sources("code", 2, [1, 2], 1e-9)
    assert lines[0].startswith("Vcode0 code0 0 PWL(0 {vdd}")
    low_bit = lines[0].split("PWL(")[1].rstrip(")").split()
    assert low_bit[-1] == "0" and low_bit[3] == "{vdd}"
    high_bit = lines[1].split("PWL(")[1].rstrip(")").split()
    assert high_bit[1] == "0" and high_bit[-1] == "{vdd}"


# ---------------------------------------------------------------------------
# Segments of a tuning run
# ---------------------------------------------------------------------------

def ring_waves(frequencies, segment, swing=0.4, step=1e-12):
    """Differential ring output holding one frequency in each segment."""
    time = np.arange(0, len(frequencies) * segment, step)
    phase = np.cumsum(np.repeat(frequencies, int(round(segment / step)))[:len(time)]) * step * 2 * np.pi
    differential = swing / 2 * np.sin(phase)
    idd = np.repeat(np.arange(1, len(frequencies) + 1) * -1e-3, int(round(segment / step)))[:len(time)]
    return time, {"ip": 0.4 + differential / 2, "in": 0.4 - differential / 2, "idd": idd}


def test_segments_give_each_frequency_and_current():
    time, data = ring_waves([3.0e9, 4.0e9, 5.0e9], 3e-9)
    steps = [(8, 0, 0), (8, 512, 0), (8, 1023, 0)]
    frequencies, currents = ringrun.segments(time, data, steps, 3e-9, 1)
    assert frequencies == pytest.approx([4.0e9, 5.0e9], rel=2e-3)
    assert currents == pytest.approx([-2e-3, -3e-3], rel=1e-2)


def test_a_ring_held_at_its_metastable_point_fails():
    time, data = ring_waves([4.0e9, 8.2e9], 3e-9, swing=0.002)
    with pytest.raises(RuntimeError, match="does not oscillate"):
        ringrun.segments(time, data, [(8, 512, 0), (8, 512, 0)], 3e-9, 1)


def test_a_segment_past_the_end_of_the_run_fails():
    time, data = ring_waves([4.0e9], 3e-9)
    with pytest.raises(RuntimeError, match="does not oscillate"):
        ringrun.segments(time, data, [(8, 512, 0), (8, 512, 0)], 3e-9, 1)
