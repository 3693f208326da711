# ---------------------------------------------------------------------------
# test_loop.py: measurements of the closed-loop bench
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from hawq import measure, model  # noqa: E402

PERIOD = 1 / loop.F_REF
OUTPUT = 1 / loop.F_OUT


# ---------------------------------------------------------------------------
# Reference edges and the check's delays
# ---------------------------------------------------------------------------

START = 2.003e-9


def test_reference_edges_follow_the_delays():
    plus, minus = loop.reference_pwl(12e-9, [(4e-9, 31e-12), (8.5e-9, 1e-9)])
    values = np.array(plus.split(), dtype=float).reshape(-1, 2)
    rising = measure.crossings(values[:, 0], values[:, 1] - loop.REF_CM, 0.0, "rise")
    assert rising[0] == pytest.approx(1e-9, abs=1e-15)
    assert rising[2] == pytest.approx(5e-9 + 31e-12, abs=1e-15)
    assert rising[4] == pytest.approx(9e-9 + 31e-12 + 1e-9, abs=1e-15)
    minus_levels = np.array(minus.split(), dtype=float).reshape(-1, 2)[:, 1]
    assert np.allclose(values[:, 1] + minus_levels, 2 * loop.REF_CM)


def test_reference_delays_that_overlap_edges_fail():
    with pytest.raises(ValueError):
        loop.reference_pwl(6e-9, [(2e-9, -1.2e-9)])


def test_check_delays_keep_the_main_ring_phase_and_the_replica():
    for delay in loop.CHECK_DELAYS:
        assert delay / OUTPUT == pytest.approx(round(delay / OUTPUT), abs=1e-9)
    assert sum(loop.CHECK_DELAYS) == pytest.approx(0.0, abs=1e-18)


def test_check_delays_land_on_their_rising_edges():
    rises, delays = loop.rising_delays(START, START + 30 * PERIOD, loop.step_shifts(START))
    expected = np.zeros(len(rises))
    total = 0.0
    for edge, delay in zip(loop.CHECK_EDGES, loop.CHECK_DELAYS):
        total += delay
        expected[edge:] = total
    expected[loop.LEAD_CYCLES:] += loop.PHASE_STEP
    assert np.allclose(delays, expected, rtol=0, atol=1e-15)
    assert np.allclose(rises, START + np.arange(len(rises)) * PERIOD + expected, rtol=0, atol=1e-15)


def test_check_leaves_every_half_period_long_enough():
    edges = np.array(loop.edge_times(START + 30 * PERIOD, loop.step_shifts(START), START))
    assert np.diff(edges).min() >= 0.6e-9


def test_the_check_ends_before_the_periods_read_for_the_step():
    rises, delays = loop.rising_delays(START, START + 30 * PERIOD, loop.step_shifts(START))
    assert np.all(delays[loop.LEAD_CYCLES - loop.PRESTEP - 1:loop.LEAD_CYCLES] == 0.0)


@pytest.mark.parametrize("offset", np.linspace(-1000e-12, 1000e-12, 81))
def test_check_judges_both_signs_from_any_replica_phase(offset):
    _, delays = loop.rising_delays(START, START + 30 * PERIOD, loop.step_shifts(START))
    half = PERIOD / 2
    seen = (offset - delays[:loop.LEAD_CYCLES] + half) % PERIOD - half
    errors, early, late = loop.decision_errors(seen, seen < 0)
    assert errors == 0 and early >= loop.MIN_JUDGED and late >= loop.MIN_JUDGED


def test_decisions_are_judged_only_on_a_regular_clock():
    clock = np.concatenate([[0.57e-9], 5.2e-9 + np.arange(10) * PERIOD])
    refs = 2.4e-9 + np.arange(8) * PERIOD
    regular = loop.regular_clock(clock, refs)
    assert list(regular) == [False, False, True, True, True, True, True, True]
    assert not loop.regular_clock(clock[:2], refs).any()


def test_crossings_are_taken_back_by_their_edges_delays():
    rises, delays = loop.rising_delays(START, START + 20 * PERIOD, loop.step_shifts(START))
    regular, numbers = loop.unshifted(rises + 7e-12, rises, delays)
    assert np.allclose(regular, START + 7e-12 + np.arange(len(rises)) * PERIOD, rtol=0, atol=1e-15)
    assert list(numbers) == list(range(len(rises)))


def test_a_crossing_far_from_every_edge_fails():
    rises, delays = loop.rising_delays(START, START + 10 * PERIOD, loop.step_shifts(START))
    crossings = rises.copy()
    crossings[4] += 0.4e-9
    with pytest.raises(ValueError):
        loop.unshifted(crossings, rises, delays)


def test_a_missing_crossing_fails():
    rises, delays = loop.rising_delays(START, START + 10 * PERIOD, loop.step_shifts(START))
    with pytest.raises(ValueError):
        loop.unshifted(np.delete(rises, 3), rises, delays)


def test_schedule_times():
    schedule = loop.Schedule(START)
    assert schedule.code_at == loop.LEAD_CYCLES + loop.RUN_CYCLES
    assert schedule.period_start(loop.LEAD_CYCLES - 1) == pytest.approx(START + (loop.LEAD_CYCLES - 1) * PERIOD)
    assert schedule.period_start(loop.LEAD_CYCLES) == pytest.approx(
        START + loop.LEAD_CYCLES * PERIOD + loop.PHASE_STEP)
    assert schedule.code_time == pytest.approx(
        START + (schedule.code_at + loop.CODE_STEP_AT) * PERIOD + loop.PHASE_STEP)
    rises, _ = loop.rising_delays(schedule.start, schedule.stop, schedule.shifts)
    assert len(rises) == schedule.code_at + schedule.code + 1


# ---------------------------------------------------------------------------
# Reference placed from the main ring's lock phase
# ---------------------------------------------------------------------------

def test_reference_start_puts_the_ring_at_its_lock_phase():
    ring = 0.1234e-9 + np.arange(40) * 249.7e-12
    start = loop.reference_start(ring, 61e-12, 2e-9)
    assert start >= 2e-9 and start < 2e-9 + 249.7e-12
    after = ring[ring > start][0]
    assert after - start == pytest.approx(61e-12, abs=1e-15)


def test_reference_start_with_a_phase_beyond_a_period():
    ring = 0.1234e-9 + np.arange(40) * 250e-12
    start = loop.reference_start(ring, 311e-12, 2e-9)
    after = ring[ring > start][0]
    assert (after - start) % 250e-12 == pytest.approx(61e-12, abs=1e-15)


def test_reference_start_needs_ring_edges():
    with pytest.raises(ValueError):
        loop.reference_start(np.array([1e-9, 1.25e-9]), 61e-12, 2e-9)


def test_pin_delay_of_a_known_source():
    sources = 1e-9 + np.arange(5) * PERIOD
    assert loop.pin_delay(sources + 6e-12, sources) == pytest.approx(6e-12)


@pytest.mark.parametrize("pins", ["missing", "spread"])
def test_pin_delay_of_garbled_crossings_fails(pins):
    sources = 1e-9 + np.arange(5) * PERIOD
    crossings = sources + 6e-12
    if pins == "missing":
        crossings = crossings[[0, 1, 3, 4]]
    else:
        crossings[2] += 5e-12
    with pytest.raises(ValueError):
        loop.pin_delay(crossings, sources)


# ---------------------------------------------------------------------------
# Lock after the step
# ---------------------------------------------------------------------------

def settling(k=0.25, cycles=30, step_at=20e-9, before=4, final=98e-12, step=-32e-12, ramp=0.0):
    """Mean phases of a loop that corrects a fraction k of its error each cycle."""
    times = step_at + (np.arange(-before, cycles) + 0.5) * PERIOD
    error = np.where(times < step_at, 0.0, step * (1 - k) ** np.maximum(0, np.arange(-before, cycles)))
    return times, final + error + ramp * np.arange(len(times))


def expected_lock(k, step=32e-12):
    cycles = int(np.ceil(np.log(loop.LOCK_BAND / step) / np.log(1 - k)))
    return (cycles + 0.5) * PERIOD


def test_lock_of_a_phase_that_jumps_back():
    times, phases = settling(k=1.0)
    phases[(times > 20e-9) & (times < 20e-9 + 5 * PERIOD)] = 66e-12
    lock, drift = loop.settled_lock(times, phases, 20e-9)
    assert lock.time == pytest.approx(5.5 * PERIOD, abs=1e-12)
    assert lock.final == pytest.approx(98e-12, abs=1e-15)
    assert drift == pytest.approx(0.0, abs=1e-15)


def test_lock_of_a_known_settling_trace_waits_for_the_drift():
    # 32 ps at k = 0.25 enters the 2 ps band 10 cycles after the step, but
    # still falls by more than 1 ps over the next 10 cycles there
    times, phases = settling(k=0.25)
    lock, drift = loop.settled_lock(times, phases, 20e-9)
    assert lock.time > expected_lock(0.25)
    assert lock.time < expected_lock(0.25) + 2.5 * PERIOD
    assert lock.final == pytest.approx(98e-12, abs=0.5e-12)
    assert abs(drift) < loop.DRIFT_LIMIT


def test_lock_tells_half_the_rate():
    fast, _ = loop.settled_lock(*settling(k=0.25), 20e-9)
    slow, _ = loop.settled_lock(*settling(k=0.125, cycles=45), 20e-9)
    assert slow.time > 1.8 * fast.time


def test_a_phase_still_drifting_is_not_locked():
    # 0.15 ps a cycle stays within 2 ps of the mean of 11 cycles, but drifts 1.5 ps
    times, phases = settling(ramp=0.15e-12)
    with pytest.raises(ValueError):
        loop.settled_lock(times, phases, 20e-9)


def test_a_phase_that_settles_too_late_is_not_locked():
    times, phases = settling(k=0.1, cycles=26)
    with pytest.raises(ValueError):
        loop.settled_lock(times, phases, 20e-9)


def test_too_few_cycles_after_the_step_fail():
    times, phases = settling(cycles=8)
    with pytest.raises(ValueError):
        loop.settled_lock(times, phases, 20e-9)


def step_trace(k=0.25, lead=6, after=24, level=98e-12, step=-32e-12, ramp=0.0):
    """Mean phases against the delayed reference of a loop that corrects k of its error a cycle."""
    numbers = np.arange(lead + after)
    error = np.where(numbers < lead, 0.0, step * (1 - k) ** (numbers - lead + 1))
    return level + error + ramp * numbers


def test_step_figures_of_a_known_decay():
    phases = step_trace()
    step = loop.step_figures(phases, 6, 98e-12)
    assert step.jump == pytest.approx(-32e-12, abs=1e-16)
    assert step.first_jump == pytest.approx(-24e-12, abs=1e-16)
    assert step.correction == pytest.approx(24e-12, abs=1e-16)
    assert step.ratio == pytest.approx(1.0, abs=1e-9)
    assert step.prestep_drift == pytest.approx(0.0, abs=1e-18)
    assert loop.step_failures(step) == []


def test_step_figures_read_the_drift_before_the_step():
    step = loop.step_figures(step_trace(ramp=1.5e-12), 6, 98e-12 + 40e-12)
    assert step.prestep_drift == pytest.approx(1.5e-12, abs=1e-16)
    assert any("before the step" in failure for failure in loop.step_failures(step))


def test_a_correction_of_the_wrong_sign_fails():
    phases = step_trace()
    phases[7:] = phases[6] - (phases[7:] - phases[6])
    step = loop.step_figures(phases, 6, float(np.mean(phases[-10:])))
    assert step.correction < 0
    assert any("wrong sign" in failure for failure in loop.step_failures(step))


def test_half_a_step_fails_the_jump():
    step = loop.step_figures(step_trace(step=-16e-12), 6, 98e-12)
    assert step.jump == pytest.approx(-16e-12, abs=1e-16)
    assert any("jump" in failure for failure in loop.step_failures(step))


def test_a_correction_that_stops_short_fails():
    phases = step_trace()
    step = loop.step_figures(phases, 6, 98e-12 - 6e-12)
    assert step.ratio < 0.9
    assert any("undid" in failure for failure in loop.step_failures(step))


def test_a_response_that_shows_no_decay_has_no_jump():
    phases = step_trace()
    phases[7] = phases[6] - 3e-12
    step = loop.step_figures(phases, 6, 98e-12)
    assert np.isnan(step.jump)
    assert any("jump" in failure for failure in loop.step_failures(step))


@pytest.mark.parametrize("case", ["nan", "short", "early"])
def test_step_figures_of_a_garbled_trace_fail(case):
    phases, lead = step_trace(), 6
    if case == "nan":
        phases[9] = np.nan
    elif case == "short":
        phases = phases[:7]
    else:
        lead = 2
    with pytest.raises(ValueError):
        loop.step_figures(phases, lead, 98e-12)


# ---------------------------------------------------------------------------
# bbpd A's polarity
# ---------------------------------------------------------------------------

def test_right_decisions_have_no_error():
    offsets = np.array([-300, -62, -32, 5, 45, 480, 975]) * 1e-12
    decisions = offsets < 0
    assert loop.decision_errors(offsets, decisions) == (0, 2, 2)


def test_swapped_decisions_are_all_errors():
    offsets = np.array([-300, -62, -32, 5, 45, 480, 975, -700]) * 1e-12
    errors, early, late = loop.decision_errors(offsets, offsets > 0)
    assert (errors, early, late) == (5, 3, 2)


def test_decisions_near_zero_or_half_a_period_are_not_judged():
    offsets = np.array([-965, -38, 38, 965, -300, -200, 300, 200]) * 1e-12
    decisions = np.array([0, 0, 1, 0, 1, 1, 0, 0], dtype=bool)
    assert loop.decision_errors(offsets, decisions) == (0, 2, 2)


def test_a_replica_never_late_cannot_be_judged():
    offsets = np.full(12, -300e-12)
    with pytest.raises(RuntimeError, match="late at 0"):
        loop.decision_errors(offsets, offsets < 0)


def test_mismatched_decisions_fail():
    with pytest.raises(ValueError):
        loop.decision_errors(np.zeros(4), np.zeros(3, dtype=bool))


@pytest.mark.parametrize("offset", [-150e-12, 230e-12])
def test_offset_of_the_nearest_clock_edge_has_its_sign(offset):
    ref_edges = 1e-9 + PERIOD * np.arange(10)
    clock_edges = ref_edges + offset
    assert np.allclose(loop.nearest_offsets(clock_edges, ref_edges[1:-1]), offset, rtol=0, atol=1e-15)


def test_offsets_need_clock_edges():
    with pytest.raises(ValueError):
        loop.nearest_offsets([1e-9], [1e-9, 3e-9])


def test_word_count_finds_a_missing_edge():
    ref_edges = 1e-9 + PERIOD * np.arange(12)
    words = ref_edges[:-1] + 0.3e-9
    assert loop.count_errors(ref_edges, words) == 0
    assert loop.count_errors(ref_edges, np.delete(words, 5)) == 1
    assert loop.count_errors(ref_edges, np.sort(np.append(words, words[3] + 0.5e-9))) == 1


# ---------------------------------------------------------------------------
# Top run: frequencies, start levels and preset codes
# ---------------------------------------------------------------------------

def ring_wave(frequency, time, chirp=0.0):
    phase = 2 * np.pi * frequency * (time + chirp * time ** 2 / 2)
    return 0.45 + 0.1 * np.sin(phase), 0.45 - 0.1 * np.sin(phase)


def test_ring_frequency_of_a_known_tone():
    time = np.linspace(0, 7e-9, 70001)
    plus, minus = ring_wave(4.0012e9, time)
    frequency, drift = loop.ring_frequency(time, plus, minus, 4e-9)
    assert frequency == pytest.approx(4.0012e9, rel=2e-6)
    assert abs(drift) < 5e-6


def test_ring_frequency_shows_a_rising_frequency():
    time = np.linspace(0, 7e-9, 70001)
    plus, minus = ring_wave(4.0e9, time, chirp=1e6)
    _, drift = loop.ring_frequency(time, plus, minus, 4e-9)
    assert drift > 1e-3
    _, falling = loop.ring_frequency(time, minus[::-1], plus[::-1], 0.0)
    assert falling != pytest.approx(drift)


def test_ring_frequency_of_a_stopped_ring_fails():
    time = np.linspace(0, 7e-9, 7001)
    with pytest.raises(ValueError):
        loop.ring_frequency(time, np.full_like(time, 0.45), np.full_like(time, 0.45), 4e-9)


def test_end_levels_average_whole_periods():
    time = np.linspace(0, 7e-9, 70001)
    edges = np.arange(1, 28) * 250e-12
    data = {"a": 0.45 + 0.2 * np.sin(2 * np.pi * 4e9 * time), "b": 0.68 - 1e6 * time}
    levels = loop.end_levels(time, data, ["a", "b"], edges, count=8)
    assert levels["a"] == pytest.approx(0.45, abs=1e-4)
    assert levels["b"] == pytest.approx(0.68 - 1e6 * (edges[-1] - 4 * 250e-12), abs=1e-6)


@pytest.mark.parametrize("case", ["missing", "nan", "few"])
def test_end_levels_fail_without_a_level(case):
    time = np.linspace(0, 7e-9, 7001)
    data = {"a": np.full_like(time, 0.45)}
    edges = np.arange(1, 28) * 250e-12
    if case == "nan":
        data["a"][-1000:] = np.nan
    with pytest.raises(ValueError):
        loop.end_levels(time, data, ["a", "b"] if case == "missing" else ["a"],
                        edges[:5] if case == "few" else edges, count=8)


def test_ring_conditions_push_the_i_halves_apart():
    levels = {"ip": 0.45, "in": 0.45, "rip": 0.44, "rin": 0.44, "xring_main.xstage_i.bank3_p": 0.67}
    line = loop.ring_conditions(levels, 0.7)[0]
    assert line.startswith(".ic ")
    assert "v(xhawq.ip)=0.5500" in line and "v(xhawq.in)=0.3500" in line
    assert "v(xhawq.rip)=0.5400" in line and "v(xhawq.rin)=0.3400" in line
    assert "v(xhawq.xring_main.xstage_i.bank3_p)=0.7700" in line


def test_ring_conditions_hold_the_supplies_only_when_on():
    levels = {"ip": 0.45, "in": 0.45, "rip": 0.44, "rin": 0.44}
    assert "v(vdd)=0.6650" in loop.ring_conditions(levels, 0.665)[0]
    assert "v(vdd)" not in loop.ring_conditions(levels, 0.665, supplied=False)[0]


def test_second_levels_start_the_banks_above_the_supply():
    first = {"ip": 0.45, "xring_main.xstage_q.bank3_n": 0.58, "nbias": 0.37}
    second = loop.second_levels(first, 0.7)
    assert second["ip"] == 0.45 and second["nbias"] == 0.37
    assert all(second[node] == pytest.approx(0.7 + loop.BANK_ABOVE) for node in loop.bank_nodes())
    assert first["xring_main.xstage_q.bank3_n"] == 0.58


def test_bias_nodes_hold_the_shared_cell_and_each_ring():
    nodes = loop.bias_nodes()
    assert "nbias" in nodes and "xbias.ncore" in nodes
    assert "xring_main.vt" in nodes and "xring_rep.vt" in nodes
    assert len(nodes) == len(set(nodes))


def test_bank_nodes_cover_both_rings_stages_and_sides():
    nodes = loop.bank_nodes()
    assert len(nodes) == 2 * 2 * loop.BANK_BITS * 2
    assert "xring_rep.xstage_q.bank0_n" in nodes and "xring_main.xstage_i.bank3_p" in nodes


def test_pin_levels_of_the_top_run():
    assert loop.pin_level("code_rep1", 12, (0b10, 0)) == 1
    assert loop.pin_level("code_main1", 12, (0b10, 0)) == 0
    assert [loop.pin_level(f"band_main{bit}", 12, (0, 0)) for bit in range(4)] == [0, 0, 1, 1]
    assert loop.pin_level("inj_en", 12, (0, 0)) == 0 and loop.pin_level("en", 12, (0, 0)) == 1
    assert loop.pin_level("det8", 12, (0, 0)) == 0
    with pytest.raises(ValueError):
        loop.pin_level("lane_sel", 12, (0, 0))


def test_a_reference_that_starts_after_the_stop_has_no_edge():
    plus, minus = loop.reference_pwl(3.5e-9, [], start=3.5e-9)
    assert plus.split()[0] == "0" and len(plus.split()) == 2
    assert float(plus.split()[1]) + float(minus.split()[1]) == pytest.approx(2 * loop.REF_CM)


def tuning():
    return model.Tuning(band=12, code=600.0, frequency=4.0e9, dac_gain=1.25e6, curvature=-200.0,
                        detune_gain=0.3e6, supply_gain=1.3e9)


def test_preset_codes_move_each_ring_by_its_top_offset():
    ring = tuning()
    top = {"replica": ring.at(590) + 10 * 1.25e6, "main": ring.at(590) - 5 * 1.25e6}
    code_rep, code_main = loop.preset_codes(ring, 590, top)
    assert code_rep == pytest.approx(ring.code_for(4e9) - 10, abs=1)
    assert code_main == pytest.approx(ring.code_for(4e9) + 5, abs=1)
    assert code_rep < code_main


def test_preset_codes_beyond_the_dac_fail():
    ring = tuning()
    with pytest.raises(RuntimeError):
        loop.preset_codes(ring, 590, {"replica": ring.at(590) - 0.5e9, "main": ring.at(590)})


# ---------------------------------------------------------------------------
# Model against the transistor run
# ---------------------------------------------------------------------------

def sine_parameters(strength=0.5):
    half = strength / (2 * np.pi)
    curve = model.Curve(np.array([0.0, 0.0, half]))
    return model.Parameters(tuning(), curve, model.RingNoise(0.0, 0.0), 0.0, 500e6)


def phase_step(parameters, cycles=24, lead=3, step=loop.PHASE_STEP, detune=0.0):
    """The model's phase step response against the reference without the step."""
    placed = model.with_matching_fraction(parameters, 0.5)
    run = model.simulate(placed, cycles, detune, steps=[(lead, step)]).mean
    return run + np.where(np.arange(cycles) >= lead, step, 0.0)


def test_normalised_response_of_a_known_decay():
    phases = np.concatenate([np.full(3, 10e-12), 42e-12 - 24e-12 * 0.75 ** np.arange(40)])
    values = loop.normalised(phases, 3, 10)
    assert values[0] == pytest.approx(-0.75, abs=1e-4)
    assert values[1] == pytest.approx(-0.5625, abs=1e-4)


def test_normalised_response_of_a_flat_run_fails():
    with pytest.raises(ValueError):
        loop.normalised(np.full(20, 5e-12), 3, 4)


def test_a_model_agrees_with_itself():
    parameters = sine_parameters()
    measured = phase_step(parameters) + 37e-12
    assert loop.response_error_pct(phase_step(parameters), measured, 3, 10) < 1e-6


def test_a_correction_of_the_wrong_sign_disagrees():
    predicted = phase_step(sine_parameters())
    measured = predicted.copy()
    measured[4:] = predicted[3] - (predicted[4:] - predicted[3])
    assert loop.response_error_pct(predicted, measured, 3, 10) > 50


def test_half_the_strength_disagrees():
    measured = phase_step(sine_parameters(0.25))
    assert loop.response_error_pct(phase_step(sine_parameters(0.5)), measured, 3, 10) > 20


def test_responses_of_different_lengths_fail():
    parameters = sine_parameters()
    with pytest.raises(ValueError):
        loop.response_error_pct(phase_step(parameters), phase_step(parameters)[:-1], 3, 10)


def test_detune_from_the_lock_phase_is_the_detune():
    curve = sine_parameters().curve
    for share in (-0.6, 0.0, 0.35):
        assert loop.detune_from_phase(curve, curve.locked_phase(share)) == pytest.approx(share, abs=1e-9)


def test_a_phase_on_the_falling_side_has_no_detune():
    curve = sine_parameters().curve
    with pytest.raises(ValueError):
        loop.detune_from_phase(curve, 0.5)


def test_pulse_phase_of_a_ring_on_a_known_line():
    period = 250e-12
    refs = 1e-9 + np.arange(6) * PERIOD
    for phase in (1e-12, 61e-12, 249e-12):
        ring = refs[0] + phase + np.arange(-4, 8 * 6) * period
        read = loop.pulse_phase(refs, ring, period)
        assert min(abs(read - phase), abs(abs(read - phase) - period)) < 1e-15


def test_frequency_step_moves_the_phase_by_the_drift_over_the_slope():
    parameters = sine_parameters()
    shift = 2e6
    run = model.frequency_step_response(parameters, shift, cycles=200, lead=4)
    slope = float(parameters.curve.slope(np.array([parameters.curve.locked_phase(0.0)]))[0])
    expected = -shift / parameters.f_ref / slope * parameters.period
    assert run[-1] - run[0] == pytest.approx(expected, rel=0.02)
    assert run[3] == pytest.approx(run[0], abs=1e-18)


def test_a_slower_ring_falls_behind():
    parameters = sine_parameters()
    run = model.frequency_step_response(parameters, -2e6, cycles=60, lead=4)
    assert run[-1] > run[0]


def test_a_frequency_step_needs_a_lead_inside_the_run():
    with pytest.raises(ValueError):
        model.frequency_step_response(sine_parameters(), 1e6, cycles=4, lead=4)


# ---------------------------------------------------------------------------
# Codes and ports
# ---------------------------------------------------------------------------

def test_end_codes_average_the_last_cycles():
    time = np.linspace(0, 200e-9, 20001)
    codes = np.where(time < 100e-9, 420.0, 483.0) + np.where(np.arange(len(time)) % 2, 1.0, 0.0)
    ref_edges = 1e-9 + PERIOD * np.arange(99)
    assert loop.end_codes(time, codes, ref_edges, count=32) in (483, 484)


def test_end_codes_need_enough_cycles():
    with pytest.raises(ValueError):
        loop.end_codes(np.arange(10.0), np.ones(10), np.arange(5.0), count=8)


def test_pin_loads_read_the_report():
    text = "pin_cap_ff ckl 144.1\npin_cap_ff dec_rep 0.56\npin_cap_ff clock_root 0.51\n"
    assert loop.pin_loads(text, ["ckl", "dec_rep"]) == {"ckl": 0.51, "dec_rep": 0.56}


@pytest.mark.parametrize("text", ["pin_cap_ff dec_rep 0.56\n",
                                  "pin_cap_ff dec_rep 0.56\npin_cap_ff clock_root 0.51\n",
                                  "pin_cap_ff clock_root 0.51\npin_cap_ff dec_rep 0.0\n"])
def test_missing_or_garbled_pin_loads_fail(text):
    with pytest.raises(RuntimeError):
        loop.pin_loads(text, ["ckl", "dec_rep", "dec_main"] if "dec_rep 0.56" in text else ["dec_rep"])


def test_a_figure_printed_twice_or_not_at_all_fails():
    assert loop.figure("logic_power_mw = 0.4123\n", "logic_power_mw") == pytest.approx(0.4123)
    for text in ("", "logic_power_mw = 1\nlogic_power_mw = 2\n", "logic_power_mw = n/a\n"):
        with pytest.raises(RuntimeError):
            loop.figure(text, "logic_power_mw")


def test_subckt_pins_read_continuations(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text("* top\n.subckt top a b\n+ c d\n+ vdd vss\nX1 a b cell\n.ends top\n")
    assert loop.subckt_pins(path, "top") == ["a", "b", "c", "d", "vdd", "vss"]
    with pytest.raises(ValueError):
        loop.subckt_pins(path, "other")


def test_wiring_drives_en_from_the_logic_and_rejects_unknown_pins():
    pins = ["refp", "refn", "ck0", "ckl", "en", "code_rep0", "rst_rep", "vdd", "vss"]
    nodes, drivers = loop.hawq_wiring(pins, ["ring_en", "code_rep0", "lock"])
    assert nodes == ["refp", "refn", "ck0", "ckl", "en", "code_rep0", "rst_rep", "vdd", "0"]
    assert drivers == [("ring_en", "en"), ("code_rep0", "code_rep0")]
    with pytest.raises(ValueError, match="range_rep1"):
        loop.hawq_wiring([*pins, "range_rep1"], ["ring_en", "code_rep0"])


def test_wrapper_ports_are_read_in_order():
    inputs, outputs = loop.wrapper_ports()
    assert inputs[:2] == ["ckl", "ref_clk"]
    assert "ring_en" in outputs and "code_main0" in outputs


# ---------------------------------------------------------------------------
# Quadrant phases
# ---------------------------------------------------------------------------

def quadrant_edges(offsets, start=30e-9, slot=40e-9, slots=4):
    """Output edges whose phase against the reference is offsets[q] in quadrant q."""
    ref_edges = 1e-9 + PERIOD * np.arange(int((start + slots * slot) / PERIOD))
    out_edges = []
    for edge in ref_edges:
        index = int((edge - start) // slot) + 1 if edge >= start else 0
        out_edges += list(edge + offsets[index % 4] + np.arange(8) * OUTPUT)
    return ref_edges, np.array(out_edges)


def test_each_quadrant_is_read_in_its_own_slot():
    offsets = [100e-12, 37.5e-12, 225e-12, 162.5e-12]
    ref_edges, out_edges = quadrant_edges(offsets)
    phases = loop.quadrant_phases(ref_edges, out_edges, 30e-9, 40e-9)
    assert phases == pytest.approx(offsets, abs=1e-13)


def test_a_quadrant_run_that_ends_early_fails():
    ref_edges, out_edges = quadrant_edges([100e-12, 37.5e-12, 225e-12, 162.5e-12], slots=3)
    with pytest.raises(RuntimeError):
        loop.quadrant_phases(ref_edges, out_edges, 30e-9, 40e-9)


# ---------------------------------------------------------------------------
# Planted fault
# ---------------------------------------------------------------------------

def test_the_swapped_detector_patch_applies_to_a_copy(tmp_path):
    root = Path(__file__).resolve().parents[1]
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "hawq.sp").write_text((root / "netlist" / "hawq.sp").read_text())
    patch = root / "tests" / "faults" / "bbpd_a_outputs_swapped.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    lines = (tmp_path / "netlist" / "hawq.sp").read_text().splitlines()
    replica = [line.split() for line in lines if line.startswith("Xbbpd_rep ")]
    assert replica == [["Xbbpd_rep", "ckl", "cklb", "ref", "dec_repb", "dec_rep", "vdd", "vss", "bbpd"]]


# ---------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------

def test_drift_ramps_between_its_cycles():
    drift = loop.Drift(100, 300, -4e6)
    first = 1e-9
    times = first + np.array([0, 100, 200, 300, 500]) * PERIOD
    assert np.allclose(drift.at(times, first), [0, 0, -2e6, -4e6, -4e6])
    points = np.array(drift.pwl(first, 1e-6).split(), dtype=float).reshape(-1, 2)
    assert points[-1, 1] == pytest.approx(-4.0)
    assert np.interp(first + 200 * PERIOD, points[:, 0], points[:, 1]) == pytest.approx(-2.0)


def test_settle_drift_is_a_slowing_of_whole_lsb():
    drift = loop.settle_drift(1.4e6)
    assert drift.hz == pytest.approx(-loop.SETTLE_DRIFT_LSB * 1.4e6)
    assert loop.SETTLE_DRIFT_STOP < loop.SETTLE_CYCLES - loop.SETTLE_HOLD


def test_injection_windows_carry_unit_area_inside_their_holds():
    rises = [2e-9, 4e-9]
    windows, holds = loop.pulse_windows(rises)
    window = np.array(windows.split(), dtype=float).reshape(-1, 2)
    hold = np.array(holds.split(), dtype=float).reshape(-1, 2)
    first = window[:, 0] < 3e-9
    assert np.trapezoid(window[first, 1], window[first, 0]) == pytest.approx(1e-9, rel=1e-9)
    assert np.all(np.diff(window[:, 0]) >= 0) and np.all(np.diff(hold[:, 0]) >= 0)
    live = window[window[:, 1] > 0, 0]
    assert np.all(np.interp(live, hold[:, 0], hold[:, 1]) == 1.0)
    assert np.interp(rises[0], hold[:, 0], hold[:, 1]) == 1.0
    assert np.interp(rises[0] - 0.5e-9, hold[:, 0], hold[:, 1]) == 0.0


def test_curve_parameters_pad_a_short_curve():
    values = loop.curve_parameters(model.Curve(np.array([0.01, 0.02, 0.03])))
    assert [values[f"c{index}"] for index in range(9)] == [0.01, 0.02, 0.03, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("coefficients", [np.zeros(11), np.array([0.0, np.nan, 0.0]), np.zeros(4)])
def test_curve_parameters_of_a_curve_the_stand_in_cannot_take_fail(coefficients):
    with pytest.raises(ValueError):
        loop.curve_parameters(model.Curve(coefficients))


def test_main_start_is_in_lock_with_ckword_after_the_reference():
    parameters = sine_parameters()
    code = 600.3
    lead, word = loop.main_start(parameters, code, 1e-9)
    share = model.detune_share(parameters, code)
    assert lead == pytest.approx(-parameters.curve.locked_phase(share))
    # ckword rises where its divided phase passes a whole cycle
    cycle = loop.F_REF * (1e-9 + 7 * PERIOD + loop.WORD_DELAY) + lead / 8 + word
    assert cycle == pytest.approx(round(cycle), abs=1e-9)


@pytest.mark.parametrize("offset", [-300e-12, -5e-12, 0.0, 120e-12, 900e-12])
def test_replica_offsets_from_its_state(offset):
    omega = 2 * np.pi * 4e9 / 8
    angle = 1.5 * np.pi - omega * offset
    read = loop.replica_offsets(np.array([np.cos(angle)]), np.array([np.sin(angle)]), 4e9)
    assert read[0] == pytest.approx(offset, abs=1e-16)


def test_replica_offsets_of_a_stopped_oscillator_fail():
    with pytest.raises(ValueError):
        loop.replica_offsets(np.array([0.01]), np.array([0.02]), 4e9)


def test_ideal_codes_follow_a_slowing():
    ring = tuning()
    codes = loop.ideal_codes(ring, [0.0, -2 * ring.dac_gain])
    assert codes[1] - codes[0] == pytest.approx(2.0, abs=0.01)


def tracking_case(cycles=400, first=50):
    track = np.arange(cycles) >= first
    ideal = 600 + np.linspace(0, 4, cycles)
    return (track, ideal.copy(), ideal.copy(), np.floor(ideal), ideal.copy(), np.full(cycles, 0.2),
            np.full(cycles, 12e-12))


def test_tracking_figures_of_a_clean_run():
    track, rep, ideal_rep, main, ideal_main, phase, offsets = tracking_case()
    figures = loop.tracking_figures(track, rep, ideal_rep, main, ideal_main, phase, offsets)
    assert figures.track_cycle == 50 and figures.falls == 0
    assert figures.replica_excursion == pytest.approx(0.0)
    assert 0.9 < figures.main_excursion <= 1.0
    assert figures.main_moves == 4
    assert loop.tracking_failures(figures, 400) == []


def test_a_fall_of_track_fails():
    track, *rest = tracking_case()
    track[200] = False
    figures = loop.tracking_figures(track, *rest)
    assert figures.falls == 1
    assert any("fell" in failure for failure in loop.tracking_failures(figures, 400))


@pytest.mark.parametrize("order", [(4.0, -6.0), (-6.0, 4.0)])
def test_the_worst_excursion_is_taken_whichever_comes_first(order):
    track, rep, ideal_rep, main, ideal_main, phase, offsets = tracking_case()
    rep[100:180] += order[0]
    rep[300:380] += order[1]
    main[120], main[280] = main[120] + order[0], main[280] + order[1]
    figures = loop.tracking_figures(track, rep, ideal_rep, main, ideal_main, phase, offsets)
    assert figures.replica_excursion == pytest.approx(6.0, abs=1e-9)
    assert figures.main_excursion > 6.0
    failures = loop.tracking_failures(figures, 400)
    assert any("replica" in failure for failure in failures)
    assert any("main code" in failure for failure in failures)


def test_the_replica_s_proportional_steps_are_averaged_out():
    track, rep, ideal_rep, main, ideal_main, phase, offsets = tracking_case()
    rep += np.where(np.arange(len(rep)) % 2, 4.0, -4.0)
    figures = loop.tracking_figures(track, rep, ideal_rep, main, ideal_main, phase, offsets)
    assert figures.replica_excursion < 0.3


def test_excursions_before_track_do_not_count():
    track, rep, ideal_rep, main, ideal_main, phase, offsets = tracking_case()
    rep[10] += 80
    figures = loop.tracking_figures(track, rep, ideal_rep, main, ideal_main, phase, offsets)
    assert figures.replica_excursion == pytest.approx(0.0)


def test_a_slip_of_the_main_ring_fails():
    track, rep, ideal_rep, main, ideal_main, phase, offsets = tracking_case()
    phase[300:] += 1.0
    figures = loop.tracking_figures(track, rep, ideal_rep, main, ideal_main, phase, offsets)
    assert any("slip" in failure for failure in loop.tracking_failures(figures, 400))


def test_a_replica_that_strays_fails():
    track, rep, ideal_rep, main, ideal_main, phase, offsets = tracking_case()
    offsets[250] = -700e-12
    figures = loop.tracking_figures(track, rep, ideal_rep, main, ideal_main, phase, offsets)
    assert figures.offset_peak == pytest.approx(700e-12)
    assert any("strayed 700 ps" in failure for failure in loop.tracking_failures(figures, 400))


def test_a_run_that_never_tracks_fails():
    track, *rest = tracking_case()
    with pytest.raises(RuntimeError):
        loop.tracking_figures(np.zeros_like(track), *rest)


def test_track_that_rises_late_fails():
    track, *rest = tracking_case(first=330)
    figures = loop.tracking_figures(track, *rest)
    assert any("first rose" in failure for failure in loop.tracking_failures(figures, 400))


@pytest.mark.parametrize("case", ["length", "nan"])
def test_garbled_settling_figures_fail(case):
    track, rep, ideal_rep, main, ideal_main, phase, offsets = tracking_case()
    if case == "length":
        rep = rep[:-1]
    else:
        main[5] = np.nan
    with pytest.raises(ValueError):
        loop.tracking_figures(track, rep, ideal_rep, main, ideal_main, phase, offsets)


def test_the_main_ring_stand_in_takes_the_model_s_pulse_map(tmp_path):
    parameters = sine_parameters()
    ring = parameters.tuning
    code = 603
    share = model.detune_share(parameters, code)
    start = -(parameters.curve.locked_phase(share) + 0.12)
    rises = 1e-9 + np.arange(16) * PERIOD
    windows, holds = loop.pulse_windows(rises)
    bits = [f"Vc{bit} code{bit} 0 {0.7 if (code >> bit) & 1 else 0}" for bit in range(10)]
    bits += [f"Vd{bit} det{bit} 0 0" for bit in range(9)]
    values = {"fcode": ring.frequency, "gain": ring.dac_gain, "curve": ring.curvature, "ccode": ring.code,
              "detgain": 0.0, "fref": loop.F_REF, "start": start, "word": 0.0,
              **loop.curve_parameters(parameters.curve)}
    deck = tmp_path / "stand_in.cir"
    deck.write_text("\n".join([
        "main ring stand-in against the pulse map",
        f".include {Path(loop.ROOT) / 'behav' / 'settle.sp'}",
        "Vdd vdd 0 0.7",
        "Vinj inj_en 0 0.7",
        "Vdrift drift 0 0",
        f"Vwin win 0 PWL({windows})",
        f"Vhold hold 0 PWL({holds})",
        *bits,
        "Xmain " + " ".join(f"code{bit}" for bit in range(9, -1, -1)) + " "
        + " ".join(f"det{bit}" for bit in range(8, -1, -1))
        + " inj_en win hold drift ckword vdd 0 mainring_behav "
        + " ".join(f"{key}={value:.12g}" for key, value in values.items()),
        ".option method=trap",
        ".control",
        "set wr_singlescale",
        f"tran 1p {rises[-1] * 1e9 + 0.5:.3f}n 0 2p uic",
        f"wrdata {tmp_path / 'stand_in.txt'} v(xmain.e)",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-400:] + done.stderr[-400:]
    data = np.loadtxt(tmp_path / "stand_in.txt")
    read = -np.interp(rises - 1e-12, data[:, 0], data[:, 1])

    # the pulse map from the same start, with the drift up to each edge
    delta = model.drift(ring.at(code), loop.F_REF)
    phase = -start + delta * (rises[0] * loop.F_REF)
    expected = []
    for _ in rises:
        expected.append(phase)
        phase, _ = model.pulse(parameters.curve, phase, delta)
    assert np.max(np.abs(read - np.array(expected))) < 2e-4
    assert abs(read[-1] - read[-2]) < abs(read[1] - read[0]) / 4
