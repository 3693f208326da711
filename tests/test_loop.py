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


def test_check_delays_keep_the_main_ring_phase():
    for delay in loop.CHECK_DELAYS:
        assert delay / OUTPUT == pytest.approx(round(delay / OUTPUT), abs=1e-9)
        assert delay > 0


def test_check_delays_keep_every_edge_clear():
    step_at = loop.STEP_NS * 1e-9
    checks = loop.check_shifts()
    edges = loop.edge_times(step_at + 30 * PERIOD, [*checks, (step_at, loop.PHASE_STEP)])
    rising = np.array(edges[0::2])
    restored = loop.unshifted(rising, checks)
    expected = 1e-9 + np.arange(len(rising)) * PERIOD
    expected += np.where(rising >= step_at, loop.PHASE_STEP, 0.0)
    assert np.allclose(restored, expected, rtol=0, atol=1e-13)
    # the last delay is in place two cycles before the step
    assert checks[-1][0] + sum(loop.CHECK_DELAYS) <= step_at - loop.LEAD_CYCLES * PERIOD


@pytest.mark.parametrize("offset", np.linspace(-1000e-12, 1000e-12, 81))
def test_check_judges_both_signs_from_any_replica_phase(offset):
    # offsets of the replica after the step and after each cumulative delay
    half = PERIOD / 2
    seen = [offset]
    total = 0.0
    for delay in loop.CHECK_DELAYS:
        total += delay
        seen.append((offset - total + half) % PERIOD - half)
    decisions = [value < 0 for value in seen]
    errors, early, late = loop.decision_errors(np.repeat(seen, 2), np.repeat(decisions, 2))
    assert errors == 0 and early >= loop.MIN_JUDGED and late >= loop.MIN_JUDGED


def test_the_step_is_read_where_its_edge_is_read():
    checks = loop.check_shifts()
    step_at = loop.STEP_NS * 1e-9
    edges = loop.edge_times(step_at + 4 * PERIOD, [*checks, (step_at, loop.PHASE_STEP)])
    read = loop.unshifted(np.asarray(edges[::2]), checks)
    first_after = read[np.searchsorted(read, loop.unshifted_time(step_at, checks))]
    assert first_after == pytest.approx(loop.unshifted_time(step_at, checks), abs=PERIOD)
    assert loop.unshifted_time(step_at, checks) == pytest.approx(step_at - sum(loop.CHECK_DELAYS))
    assert loop.unshifted_time(1e-9, checks) == 1e-9


def test_steps_are_taken_out_of_the_edges_after_them():
    actual = np.array([1.0, 3.0, 5.5, 7.5, 9.0]) * 1e-9
    checks = [(4e-9, 0.5e-9), (8e-9, -0.5e-9)]
    assert np.allclose(loop.unshifted(actual, checks), [1e-9, 3e-9, 5e-9, 7e-9, 9e-9], rtol=0, atol=1e-15)


def test_an_edge_next_to_a_step_fails():
    with pytest.raises(ValueError, match="within"):
        loop.unshifted(np.array([1.0, 3.9, 5.5]) * 1e-9, [(4e-9, 0.5e-9)])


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


def test_correction_has_the_sign_of_the_step_undone():
    times, phases = settling()
    jump, correction = loop.step_correction(times, phases, 20e-9, 98e-12)
    assert jump == pytest.approx(-32e-12, abs=1e-15)
    assert correction == pytest.approx(32e-12, abs=1e-15)


def test_a_correction_of_the_wrong_sign_shows():
    times, phases = settling()
    after = times >= 20e-9
    phases[after] = 98e-12 - 32e-12 - (phases[after] - 66e-12)
    _, correction = loop.step_correction(times, phases, 20e-9, phases[-1])
    assert correction < 0


def test_correction_needs_both_sides_of_the_step():
    times, phases = settling(before=0)
    with pytest.raises(ValueError):
        loop.step_correction(times, phases, 20e-9, 98e-12)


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


def model_trace(parameters, offset, cycles=24, lead=2, step=loop.PHASE_STEP):
    placed = model.with_matching_fraction(parameters, 0.5)
    return model.simulate(placed, cycles, 0.0, steps=[(0, offset), (lead, step)]).mean


def test_model_response_recovers_its_own_start():
    parameters = sine_parameters()
    measured = model_trace(parameters, 20e-12) + 37e-12
    predicted = loop.model_response(parameters, 0.0, measured, 2)
    assert model.step_error_pct(predicted, measured, loop.PHASE_STEP) < 0.5


def test_model_response_tells_a_step_of_the_wrong_sign():
    parameters = sine_parameters()
    measured = model_trace(parameters, 5e-12, step=-loop.PHASE_STEP)
    predicted = loop.model_response(parameters, 0.0, measured, 2)
    assert model.step_error_pct(predicted, measured, loop.PHASE_STEP) > 50


def test_model_response_tells_half_the_strength():
    measured = model_trace(sine_parameters(0.25), 0.0)
    predicted = loop.model_response(sine_parameters(0.5), 0.0, measured, 2)
    assert model.step_error_pct(predicted, measured, loop.PHASE_STEP) > 20


@pytest.mark.parametrize("case", ["nan", "short", "far"])
def test_model_response_of_a_garbled_run_fails(case):
    parameters = sine_parameters()
    measured = model_trace(parameters, 0.0)
    if case == "nan":
        measured[3] = np.nan
    elif case == "short":
        measured = measured[:8]
    else:
        measured[0] += 200e-12
    with pytest.raises(ValueError):
        loop.model_response(parameters, 0.0, measured, 2)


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
