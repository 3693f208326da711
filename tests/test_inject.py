# ---------------------------------------------------------------------------
# test_inject.py: measurements of the injection bench
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import inject  # noqa: E402

PERIOD = 250e-12           # free-running output period
RATIO = inject.RATIO


def sine(amplitude, offset=0.0, shift=0.0, second=0.0):
    """A correction curve in seconds against the phase at the pulse."""
    def correction(phase):
        angle = 2 * math.pi * phase / PERIOD
        return offset + amplitude * (math.sin(angle + shift) + second * math.sin(2 * angle + 0.7))
    return correction


def injected_ring(reference_period, correction, pulses=24, start=0.3 * PERIOD):
    """Reference and output edges of a ring kicked at each reference edge.

    Between pulses the ring runs at PERIOD, with edge n where its phase
    reaches n. At each reference edge its phase jumps earlier by
    correction(phase), where phase is the delay of its edges behind that
    reference edge, wrapped into one period. An edge jumped over comes at
    the pulse. Returns the reference edges, the output edges, and the phase
    and correction at every reference edge but the first and the last.
    """
    ref = 1e-9 + reference_period * np.arange(pulses + 2)
    base = ref[0] + start                 # time of edge 0
    out, phases, corrections = [], [], []
    for k, edge in enumerate(ref):
        if k:
            phases.append((base - edge) % PERIOD)
            corrections.append(correction(phases[-1]))
            base -= corrections[-1]
        end = ref[k + 1] if k + 1 < len(ref) else edge + reference_period
        while True:
            time = max(base + len(out) * PERIOD, edge)
            if time >= end:
                break
            out.append(time)
    return ref, np.array(out), np.array(phases[:-1]), np.array(corrections[:-1])


def detuned(share, correction, **options):
    """A run whose reference is share above the free-running frequency / RATIO."""
    return injected_ring(RATIO * PERIOD / (1 + share), correction, **options)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def test_reference_edges_alternate_at_the_half_period_without_build_up():
    frequency = 512.3e6
    edges = inject.reference_edges(frequency, 200e-9)
    ideal = inject.FIRST_EDGE + np.arange(len(edges)) * 0.5 / frequency
    assert len(edges) == int((200e-9 - inject.FIRST_EDGE) * 2 * frequency) + 1
    assert np.max(np.abs(edges - ideal)) <= 0.5e-12 + 1e-18
    assert np.allclose(edges / 1e-12, np.round(edges / 1e-12), atol=1e-6)
    rising = edges[::2]
    assert (rising[-1] - rising[0]) / (len(rising) - 1) == pytest.approx(1 / frequency, rel=1e-5)


def test_reference_edges_refuse_a_zero_frequency():
    with pytest.raises(ValueError):
        inject.reference_edges(0.0, 10e-9)


def test_reference_legs_rise_on_even_edges_on_the_grid():
    plus, minus = inject.reference_pwl([1e-9, 2e-9, 3e-9], 4e-9)
    points = [float(word) for word in plus.split()]
    times, levels = points[0::2], points[1::2]
    high, low = inject.REF_CM + inject.REF_SWING, inject.REF_CM - inject.REF_SWING
    assert times[1:3] == pytest.approx([0.975e-9, 1.025e-9])
    assert levels[1:3] == pytest.approx([low, high])
    assert levels[3:5] == pytest.approx([high, low])
    assert all(abs(t / 1e-12 - round(t / 1e-12)) < 1e-6 for t in times)
    minus_levels = [float(word) for word in minus.split()][1::2]
    assert np.allclose(np.array(levels) + np.array(minus_levels), 2 * inject.REF_CM)


def test_reference_legs_refuse_edges_within_a_ramp():
    with pytest.raises(ValueError):
        inject.reference_pwl([1e-9, 1.04e-9], 2e-9)


# ---------------------------------------------------------------------------
# Free-running period
# ---------------------------------------------------------------------------

def test_free_period_averages_a_ripple_at_the_reference_rate():
    count = np.arange(64)
    edges = 1e-9 + count * PERIOD + 0.4e-12 * np.sin(2 * math.pi * count / RATIO)
    assert inject.free_period(edges, 0.0, 1.0) == pytest.approx(PERIOD, rel=1e-4)


def test_free_period_keeps_to_its_window():
    slow = 1e-9 + np.arange(40) * 2 * PERIOD
    fast = slow[-1] + np.arange(1, 41) * PERIOD
    window = (fast[0] - 1e-12, fast[-1] + 1e-12)
    assert inject.free_period(np.concatenate([slow, fast]), *window) == pytest.approx(PERIOD, rel=1e-9)


def test_free_period_refuses_a_drifting_ring():
    count = np.arange(64)
    edges = 1e-9 + count * PERIOD * (1 + 2e-5 * count)
    with pytest.raises(inject.BenchError, match="moved"):
        inject.free_period(edges, 0.0, 1.0)


def test_free_period_refuses_a_stopped_ring():
    with pytest.raises(inject.BenchError, match="does not run"):
        inject.free_period(1e-9 + np.arange(5) * PERIOD, 0.0, 1.0)


# ---------------------------------------------------------------------------
# Corrections of the pulses
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.025, -0.025])
def test_corrections_match_the_ring_pulse_by_pulse(share):
    correction = sine(10e-12, offset=2e-12, shift=0.4)
    ref, out, phases, corrections = detuned(share, correction)
    found_phases, found = inject.pulse_corrections(ref, out, PERIOD)
    assert len(found) == len(corrections)
    assert found == pytest.approx(corrections, abs=1e-16)
    assert found_phases == pytest.approx(phases, abs=1e-16)


@pytest.mark.parametrize("share", [0.025, -0.025])
def test_a_detuned_ring_slips_the_way_of_its_detune(share):
    ref, out, _, _ = detuned(share, sine(10e-12))
    slipped = inject.cycles_slipped(ref, out)
    # 25 periods at 2.5% lose or gain 5 cycles, less what the pulses win back.
    assert (-slipped if share > 0 else slipped) in range(3, 6)


def test_a_locked_ring_does_not_slip():
    ref, out, _, _ = detuned(0.003, sine(10e-12), pulses=40)
    _, found = inject.pulse_corrections(ref, out, PERIOD)
    assert inject.cycles_slipped(ref[10:], out) == 0
    assert found[-1] == pytest.approx(RATIO * PERIOD - RATIO * PERIOD / 1.003, rel=1e-3)


def test_corrections_refuse_a_ring_that_stops():
    ref, out, _, _ = detuned(0.025, sine(10e-12))
    with pytest.raises(ValueError, match="settled part"):
        inject.pulse_corrections(ref, out[out < ref[6]], PERIOD)


def test_corrections_refuse_too_few_reference_edges():
    ref, out, _, _ = detuned(0.025, sine(10e-12))
    with pytest.raises(ValueError):
        inject.pulse_corrections(ref[:2], out, PERIOD)
    with pytest.raises(ValueError):
        inject.pulse_corrections(ref[::-1], out, PERIOD)


def test_slip_count_refuses_garbled_edges():
    with pytest.raises(ValueError):
        inject.cycles_slipped([1e-9, float("nan"), 5e-9], [2e-9])
    with pytest.raises(ValueError):
        inject.cycles_slipped([1e-9], [2e-9])


# ---------------------------------------------------------------------------
# Curve, lock edges and strength
# ---------------------------------------------------------------------------

def curve_from(runs):
    phases = np.concatenate([run[2] for run in runs])
    corrections = np.concatenate([run[3] for run in runs])
    return inject.fit_curve(phases, corrections, PERIOD)


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
def test_extremes_of_an_offset_curve_in_either_order(order):
    correction = sine(10e-12, offset=3e-12, shift=1.1, second=0.15)
    runs = {"up": detuned(0.025, correction), "down": detuned(-0.025, correction)}
    coefficients, residual = curve_from([runs[name] for name in order])
    largest, high, smallest, low = inject.extremes(coefficients, PERIOD)
    grid = np.arange(36000) * PERIOD / 36000
    truth = np.array([correction(phase) for phase in grid])
    assert residual < 1e-16
    assert largest == pytest.approx(truth.max(), abs=1e-15)
    assert smallest == pytest.approx(truth.min(), abs=1e-15)
    assert high == pytest.approx(grid[truth.argmax()], abs=PERIOD / 1000)
    assert low == pytest.approx(grid[truth.argmin()], abs=PERIOD / 1000)


def test_lock_range_and_strength_of_a_known_curve():
    # A sine of amplitude a seconds is a correction of 2*pi*a/PERIOD rad.
    amplitude = 0.5 * PERIOD / (2 * math.pi)
    offset = 2e-12
    f_up, f_down = inject.lock_edges(PERIOD, offset + amplitude, offset - amplitude)
    assert f_up == pytest.approx(1 / (RATIO * PERIOD - offset - amplitude), rel=1e-12)
    assert f_down == pytest.approx(1 / (RATIO * PERIOD - offset + amplitude), rel=1e-12)
    share, centre = inject.lock_range(f_up, f_down)
    assert share == pytest.approx(0.5 / (2 * math.pi * RATIO), rel=2e-3)
    assert inject.strength(share) == pytest.approx(0.5, rel=2e-3)
    # The centre of the two frequencies carries the square of the range too.
    assert centre * RATIO * PERIOD - 1 == pytest.approx(offset / (RATIO * PERIOD), abs=1.5e-4)


def test_lock_range_of_unequal_onsets():
    share, centre = inject.lock_range(505e6, 497e6)
    assert share == pytest.approx(8 / 1002)
    assert centre == pytest.approx(501e6)
    assert inject.strength(0.01) == pytest.approx(2 * math.pi * 8 * 0.01)


def test_lock_range_refuses_swapped_onsets():
    with pytest.raises(ValueError):
        inject.lock_range(497e6, 505e6)
    with pytest.raises(ValueError):
        inject.lock_edges(PERIOD, -1e-12, 1e-12)
    with pytest.raises(ValueError):
        inject.strength(0.0)


def test_locked_phase_of_a_sine_at_half_the_range():
    coefficients, _ = curve_from([detuned(0.025, sine(10e-12)), detuned(-0.025, sine(10e-12))])
    middle = inject.locked_phase(coefficients, PERIOD, 0.0)
    up = inject.locked_phase(coefficients, PERIOD, 5e-12)
    down = inject.locked_phase(coefficients, PERIOD, -5e-12)
    assert middle == pytest.approx(0.0, abs=PERIOD / 2000) or middle == pytest.approx(PERIOD, abs=PERIOD / 2000)
    assert (up - middle) / PERIOD * 360 == pytest.approx(30.0, abs=0.2)
    assert (down - middle) / PERIOD * 360 == pytest.approx(-30.0, abs=0.2)
    assert inject.locked_phase(coefficients, PERIOD, 11e-12) is None


def test_fit_refuses_garbled_samples():
    phases = np.linspace(0, PERIOD, 30, endpoint=False)
    with pytest.raises(ValueError):
        inject.fit_curve(phases, np.zeros(29), PERIOD)
    with pytest.raises(ValueError):
        inject.fit_curve(phases[:10], np.zeros(10), PERIOD)
    values = np.zeros(30)
    values[3] = float("nan")
    with pytest.raises(ValueError):
        inject.fit_curve(phases, values, PERIOD)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("step, printed", [(inject.MAX_STEP, "2e-12"), (1e-12, "1e-12")])
def test_deck_starts_from_an_imbalance_and_limits_its_step(tmp_path, step, printed):
    path, data = inject.inject_deck(tmp_path / "run.cir", "header.spice", "cells.spice", (12, 594),
                                    512.5e6, 20e-9, step)
    text = path.read_text()
    assert ".ic v(ip)={vdd} v(in)=0" in text
    assert "method=trap xmu=0.45 chgtol=1e-16" in text
    assert f" 0 {printed} uic" in text
    assert "Ikick" not in text and "Vdd      vdd     0 {vdd}\n" in text
    assert "Cdec      dec  0 6.2e-16" in text and "Cdecb     decb 0 6.2e-16" in text
    assert data == tmp_path / "run.txt"


# ---------------------------------------------------------------------------
# Pulse at the injection input
# ---------------------------------------------------------------------------

STEP = 0.1e-12


def pulse_train(width, delay, peak, skew, edges=(1e-9, 3e-9, 5e-9), ramp=4e-12):
    """Trapezoid pulses behind each edge and a clock that rises skew after their centres."""
    time = np.arange(0, 6e-9, STEP)
    pulse, clock = np.zeros_like(time), np.zeros_like(time)
    for edge in edges:
        rise = edge + delay
        pulse = np.maximum(pulse, peak * np.clip(np.minimum((time - rise + ramp / 2) / ramp,
                                                            (rise + width - time + ramp / 2) / ramp), 0, 1))
        centre = rise + width / 2 + skew
        clock = np.maximum(clock, 0.7 * np.clip(np.minimum((time - centre + ramp / 2) / ramp,
                                                           (centre + 200e-12 - time) / ramp), 0, 1))
    return time, pulse, clock, np.array(edges)


@pytest.mark.parametrize("width, delay, peak, skew", [(31e-12, 47e-12, 0.70, -0.8e-12),
                                                      (62e-12, 23e-12, 0.35, 1.5e-12)])
def test_pulse_shape_reads_a_known_pulse(width, delay, peak, skew):
    time, pulse, clock, edges = pulse_train(width, delay, peak, skew)
    found = inject.pulse_shape(time, pulse, clock, edges, 0.5e-9)
    assert found[0] == pytest.approx(width, abs=0.2e-12)
    assert found[1] == pytest.approx(peak, abs=1e-3)
    assert found[2] == pytest.approx(delay, abs=0.2e-12)
    assert found[3] == pytest.approx(skew, abs=0.2e-12)


def test_pulse_shape_tells_a_late_clock_from_an_early_one():
    time, pulse, clock, edges = pulse_train(31e-12, 47e-12, 0.7, 3e-12)
    late = inject.pulse_shape(time, pulse, clock, edges, 0.5e-9)[3]
    time, pulse, clock, edges = pulse_train(31e-12, 47e-12, 0.7, -3e-12)
    early = inject.pulse_shape(time, pulse, clock, edges, 0.5e-9)[3]
    assert late == pytest.approx(3e-12, abs=0.2e-12) and early == pytest.approx(-3e-12, abs=0.2e-12)


def test_pulse_shape_refuses_a_missing_pulse():
    time, pulse, clock, edges = pulse_train(31e-12, 47e-12, 0.7, 0.0)
    with pytest.raises(ValueError, match="no pulse"):
        inject.pulse_shape(time, np.zeros_like(pulse), clock, edges, 0.5e-9)
    with pytest.raises(ValueError, match="whole pulses"):
        inject.pulse_shape(time, pulse, clock, edges, 4.5e-9)
    with pytest.raises(ValueError, match="never rises"):
        inject.pulse_shape(time, pulse, np.zeros_like(clock), edges, 0.5e-9)


@pytest.mark.parametrize("name, direction, expected", [("up", 1, "516.8423"), ("down", -1, "493.1578")])
def test_detuned_run_centres_on_the_ring_not_on_the_target(monkeypatch, tmp_path, name, direction, expected):
    ran = []
    monkeypatch.setattr(inject.spice, "run", lambda deck, log, stop: ran.append(deck.read_text()))
    inject.run_detuned(tmp_path, "header.spice", "cells.spice", (12, 594), name, direction, 4.04e9)
    assert ran[0].startswith(f"main ring injected in quadrant 0, band 12, code 594, reference {expected} MHz")


def test_the_detune_spreads_the_pulse_phases():
    slip = (RATIO * inject.DETUNE) % 1
    phases = np.sort(np.mod(np.arange(inject.PULSES) * slip, 1))
    assert np.max(np.diff(np.append(phases, phases[0] + 1))) < 0.07


@pytest.mark.parametrize("message, method", [("Timestep too small; time = 2.05e-08", "gear"), (None, "trap")])
def test_a_lost_time_step_reruns_with_gear_only(monkeypatch, tmp_path, message, method):
    decks = []

    def run(deck, log, stop):
        decks.append(deck.read_text())
        if message and len(decks) == 1:
            log.write_text(message)
            raise RuntimeError("ngspice exited with 1")

    monkeypatch.setattr(inject.spice, "run", run)
    data, used = inject.run_detuned(tmp_path, "header.spice", "cells.spice", (12, 594), "up", 1, 4.0e9)
    assert used == method and len(decks) == (2 if message else 1)
    assert f".option method={'gear maxord=2' if message else 'trap xmu=0.45'} chgtol=1e-16" in decks[-1]


def test_another_simulator_failure_is_not_retried(monkeypatch, tmp_path):
    def run(deck, log, stop):
        log.write_text("Error: no such subcircuit")
        raise RuntimeError("ngspice exited with 1")

    monkeypatch.setattr(inject.spice, "run", run)
    with pytest.raises(RuntimeError):
        inject.run_detuned(tmp_path, "header.spice", "cells.spice", (12, 594), "up", 1, 4.0e9)
