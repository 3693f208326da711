# ---------------------------------------------------------------------------
# test_model.py: phase map, jitter integrals, step error and fits
# ---------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from hawq import model

A = 0.5                    # injection strength, rad
HALF = A / (2 * math.pi)   # half the lock range, UI per reference period
PERIOD = 250e-12


def sine_curve(strength=A, offset=0.0, shift=0.0):
    """Correction c(u) = offset + strength / 2 pi * sin(2 pi (u - shift)), in UI."""
    half = strength / (2 * math.pi)
    return model.Curve(np.array([offset - 0.0, -half * math.sin(2 * math.pi * shift),
                                 half * math.cos(2 * math.pi * shift)]))


def parameters(curve=None, white=0.0, flicker=0.0, pulse=0.0):
    tuning = model.Tuning(band=11, code=500.0, frequency=4.0e9, dac_gain=1.3e6, curvature=0.0,
                          detune_gain=0.3e6, supply_gain=0.5e9)
    return model.Parameters(tuning, curve or sine_curve(), model.RingNoise(white, flicker), pulse, 500e6)


# ---------------------------------------------------------------------------
# Phase map
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("detune", [-0.35, -0.1, 0.3, 0.65])
def test_sine_curve_locks_at_arcsine_and_mean_phase_follows_m(detune):
    curve = sine_curve()
    assert curve.strength == pytest.approx(A, rel=1e-6)
    assert curve.centre == pytest.approx(0.0, abs=1e-9)
    phase = wrapped(curve.locked_phase(detune))
    assert 2 * math.pi * phase == pytest.approx(math.asin(detune), abs=1e-6)
    mean = 2 * math.pi * wrapped(model.mean_phase(curve, detune))
    assert mean == pytest.approx(math.asin(detune) - A * detune / 2, abs=1e-6)


def wrapped(phase):
    return (phase + 0.5) % 1.0 - 0.5


def test_phase_map_converges_to_the_lock_point_from_either_side():
    curve = sine_curve(shift=0.1, offset=0.02)
    detune = 0.4
    delta = curve.centre + detune * curve.half_range
    target = curve.locked_phase(detune)
    for start in (target - 0.15, target + 0.15):
        phase = start
        for _ in range(200):
            phase, edges = model.pulse(curve, phase, delta)
        assert phase == pytest.approx(target, abs=1e-9)
        assert np.mean(edges) == pytest.approx(model.mean_phase(curve, detune), abs=1e-9)
        assert np.all(np.diff(edges) > 0)


def test_ramp_of_the_eight_edges_spans_the_drift():
    curve = sine_curve()
    _, edges = model.pulse(curve, curve.locked_phase(0.5), 0.5 * HALF)
    assert edges[-1] - edges[0] == pytest.approx(0.5 * HALF * 7 / 8, rel=1e-9)


def test_locked_phase_outside_the_lock_range_fails():
    with pytest.raises(ValueError):
        sine_curve().locked_phase(1.2)


def test_slope_of_sine_at_lock_is_a_cos_asin():
    curve = sine_curve()
    for detune in (-0.35, 0.65):
        slope = curve.slope(np.array([curve.locked_phase(detune)]))[0]
        assert slope == pytest.approx(A * math.sqrt(1 - detune ** 2), rel=1e-6)


def test_drift_sign_follows_a_slow_ring():
    assert model.drift(3.99e9, 500e6) > 0
    assert model.drift(4.01e9, 500e6) < 0
    assert model.drift(4.0e9, 500e6) == pytest.approx(0.0)


def test_detune_share_and_code_at_detune_agree():
    setting = parameters()
    for share in (-0.35, 0.65):
        code = model.code_at_detune(setting, share)
        assert model.detune_share(setting, code) == pytest.approx(share, abs=1e-9)
    # a higher code runs faster, so the drift falls
    assert model.code_at_detune(setting, 0.5) < model.code_at_detune(setting, -0.5)


# ---------------------------------------------------------------------------
# Step response and its error
# ---------------------------------------------------------------------------

def test_step_response_first_period_and_recovery():
    setting = parameters()
    step = 32e-12
    response = model.step_response(setting, step, cycles=40, lead=4)
    before = response[:4]
    assert np.ptp(before) < 1e-16
    # first period after the step: the pulse corrects at the shifted phase
    curve = setting.curve
    lock = curve.locked_phase(0.0)
    hit = lock - step / PERIOD
    expected = (hit - curve.at(hit) + 0.0 / 2) * PERIOD
    assert response[4] == pytest.approx(expected, abs=1e-15)
    assert response[4] < before[0]
    # the error then shrinks by 1 - slope a period
    errors = np.abs(response[5:12] - response[-1])
    assert np.all(np.diff(errors) < 0)
    assert response[-1] == pytest.approx(before[0], abs=0.01e-12)


def test_step_response_needs_room_for_the_lead():
    with pytest.raises(ValueError):
        model.step_response(parameters(), cycles=4, lead=4)


def test_step_error_is_the_largest_gap_as_a_share_of_the_step():
    step = 32e-12
    measured = np.concatenate([np.zeros(4), -step * 0.7 ** np.arange(36)]) + 100e-12
    model_response = measured.copy() - 40e-12           # a fixed path delay costs nothing
    assert model.step_error_pct(model_response, measured, step) == pytest.approx(0.0, abs=1e-9)
    model_response[6] += 3.2e-12                        # one period off by 10% of the step
    assert model.step_error_pct(model_response, measured, step) == pytest.approx(10.0, rel=1e-6)
    assert model.step_error_pct(measured, model_response, step) == pytest.approx(10.0, rel=1e-6)
    slower = np.concatenate([np.zeros(4), -step * 0.85 ** np.arange(96)])
    faster = np.concatenate([np.zeros(4), -step * 0.5 ** np.arange(96)])
    gap = np.max(np.abs(0.85 ** np.arange(96) - 0.5 ** np.arange(96))) * 100
    assert model.step_error_pct(slower, faster, step) == pytest.approx(gap, rel=0.01)


@pytest.mark.parametrize("broken", ["nan", "short", "step"])
def test_step_error_rejects_garbled_responses(broken):
    response = np.linspace(0, 1e-12, 30)
    other = response.copy()
    step = 32e-12
    if broken == "nan":
        other[3] = np.nan
    elif broken == "short":
        other = other[:-1]
    else:
        step = 0.0
    with pytest.raises(ValueError):
        model.step_error_pct(response, other, step)


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------

def test_rms_of_a_flat_spectrum():
    frequency = np.geomspace(1e3, 1e9, 300)
    level = 1e-30
    assert model.rms(frequency, np.full_like(frequency, level)) == pytest.approx(
        math.sqrt(level * (250e6 - 10e3)), rel=1e-3)


def test_rms_of_an_inverse_square_spectrum():
    frequency = np.geomspace(1e3, 1e9, 300)
    level = 1e-17                                       # s^2 Hz
    expected = math.sqrt(level * (1 / 10e3 - 1 / 250e6))
    assert model.rms(frequency, level / frequency ** 2) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("broken", ["band", "negative", "nan", "order"])
def test_rms_rejects_a_bad_spectrum(broken):
    frequency = np.geomspace(1e3, 1e9, 50)
    psd = np.full_like(frequency, 1e-30)
    low = 10e3
    if broken == "band":
        low = 100.0
    elif broken == "negative":
        psd[10] = -1e-30
    elif broken == "nan":
        psd[10] = np.nan
    else:
        frequency = frequency[::-1].copy()
    with pytest.raises(ValueError):
        model.rms(frequency, psd, low)


def test_band_rms_keeps_a_tone_inside_and_drops_one_outside():
    rate = 500e6
    time = np.arange(2 ** 16) / rate
    inside = 2e-12 * np.sin(2 * math.pi * (rate * 1000 / 2 ** 16) * time)
    assert model.band_rms(inside, rate) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-3)
    outside = 2e-12 * np.sin(2 * math.pi * (rate * 1 / 2 ** 16) * time)
    assert model.band_rms(outside + inside, rate, low=20e3) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-2)
    with pytest.raises(ValueError):
        model.band_rms(inside[:1000], rate)


def test_injection_high_pass_and_low_pass():
    frequency = np.array([1e3, 250e6])
    high, low = model.injection_transfer(0.25, frequency, 500e6)
    assert high[0] < 1e-6 and low[0] == pytest.approx(1.0, rel=1e-4)
    assert high[1] == pytest.approx(4 / (2 - 0.25) ** 2, rel=1e-9)
    assert low[1] == pytest.approx(0.25 ** 2 / (2 - 0.25) ** 2, rel=1e-9)
    with pytest.raises(ValueError):
        model.injection_transfer(0.0, frequency, 500e6)


def test_ring_noise_from_a_flat_isf_and_white_current():
    isf = np.full(16, 2e3)                              # s/C
    root = math.sqrt(1e-22)                             # A/sqrt(Hz)
    noise = model.ring_noise(isf * root, np.zeros(16))
    assert noise.white == pytest.approx(2e3 ** 2 * 1e-22 / (4 * math.pi ** 2), rel=1e-12)
    assert noise.flicker == 0
    both = model.ring_noise(np.vstack([isf * root, isf * root]), np.zeros((2, 16)))
    assert both.white == pytest.approx(2 * noise.white, rel=1e-12)


def test_signed_single_device_isf_gives_the_known_flicker_level():
    # a device on ip alone, whose ISF has a DC term of 500 s/C
    phases = np.arange(64) / 64
    isf_ip = 500.0 + 3e3 * np.sin(2 * math.pi * phases)
    isf = {"ip": isf_ip, "in": 500.0 - 3e3 * np.sin(2 * math.pi * phases)}
    level = 1e-16                                       # A^2, flicker coefficient
    root = np.full(64, math.sqrt(level))
    noise = model.ring_noise(np.zeros(64), model.effective_isf(isf, {"ip": root}))
    assert noise.flicker == pytest.approx(500.0 ** 2 * level / (4 * math.pi ** 2), rel=1e-9)
    # the same current out of the other side has the DC term of the other sign, same level
    other = model.ring_noise(np.zeros(64), model.effective_isf(isf, {"in": -root}))
    assert other.flicker == pytest.approx(noise.flicker, rel=1e-9)
    assert np.mean(model.effective_isf(isf, {"in": -root})) < 0 < np.mean(model.effective_isf(isf, {"ip": root}))


def test_a_device_noisy_on_half_the_cycle_upconverts_through_a_differential_isf():
    phases = np.arange(256) / 256
    sine = np.sin(2 * math.pi * phases)
    isf = 3e3 * sine                                    # no DC term
    level = 1e-16
    on = np.where(sine > 0, math.sqrt(level), 0.0)      # conducting half the cycle
    noise = model.ring_noise(np.zeros(256), isf * on)
    assert noise.flicker == pytest.approx((3e3 / math.pi) ** 2 * level / (4 * math.pi ** 2), rel=2e-3)
    # noisy all the cycle, the same device upconverts nothing
    flat = model.ring_noise(np.zeros(256), isf * math.sqrt(level))
    assert flat.flicker == pytest.approx(0.0, abs=1e-12 * noise.flicker)


def test_relative_signs_into_two_nodes_add_or_cancel():
    phases = np.arange(32) / 32
    isf = {"ip": 2e3 * np.cos(2 * math.pi * phases), "in": -2e3 * np.cos(2 * math.pi * phases)}
    root = np.full(32, 1e-11)
    one = model.ring_noise(model.effective_isf(isf, {"ip": root}), np.zeros(32))
    opposite = model.ring_noise(model.effective_isf(isf, {"ip": root, "in": -root}), np.zeros(32))
    same = model.ring_noise(model.effective_isf(isf, {"ip": root, "in": root}), np.zeros(32))
    assert opposite.white == pytest.approx(4 * one.white, rel=1e-12)
    assert same.white == pytest.approx(0.0, abs=1e-12 * one.white)


def test_a_shared_source_adds_in_amplitude_over_two_stages():
    phases = np.arange(16) / 16
    isf = {"ip": np.full(16, 1.5e3), "qp": np.full(16, 1.5e3)}
    root = np.full(16, 1e-11)
    stage = model.ring_noise(model.effective_isf(isf, {"ip": root}), model.effective_isf(isf, {"ip": root}))
    shared = model.effective_isf(isf, {"ip": root, "qp": root})
    coherent = model.ring_noise(shared, shared)
    rows = np.vstack([model.effective_isf(isf, {"ip": root}), model.effective_isf(isf, {"qp": root})])
    independent = model.ring_noise(rows, rows)
    assert coherent.white == pytest.approx(4 * stage.white, rel=1e-12)
    assert coherent.flicker == pytest.approx(4 * stage.flicker, rel=1e-12)
    assert independent.white == pytest.approx(2 * stage.white, rel=1e-12)
    assert independent.flicker == pytest.approx(2 * stage.flicker, rel=1e-12)
    # with ISFs a quarter period apart, only the DC term keeps the factor 4
    isf = {"ip": 1e3 + 2e3 * np.cos(2 * math.pi * phases), "qp": 1e3 + 2e3 * np.sin(2 * math.pi * phases)}
    shared = model.effective_isf(isf, {"ip": root, "qp": root})
    alone = model.effective_isf(isf, {"ip": root})
    assert model.ring_noise(shared, shared).flicker == pytest.approx(
        4 * model.ring_noise(alone, alone).flicker, rel=1e-12)


def test_effective_isf_rejects_a_node_without_an_isf():
    with pytest.raises(ValueError):
        model.effective_isf({"ip": np.ones(16)}, {"qn": np.ones(16)})
    with pytest.raises(ValueError):
        model.effective_isf({"ip": np.ones(16)}, {"ip": np.ones(8)})
    with pytest.raises(ValueError):
        model.ring_noise(np.ones((2, 16)), np.ones((3, 16)))


def test_fm_noise_of_white_frequency_noise_is_a_white_timing_noise():
    frequency = np.geomspace(1e3, 1e10, 30)
    level = 1e6                                         # Hz^2/Hz
    spectrum = model.fm_noise(frequency, np.full(30, level), 4e9)
    expected = model.RingNoise(level / (4 * math.pi ** 2 * 4e9 ** 2), 0.0)
    check = np.array([2e4, 3e7, 2e8])
    assert np.allclose(spectrum.psd(check), expected.psd(check), rtol=1e-9)
    # beyond the table the slope goes on
    assert spectrum.psd(np.array([1e2]))[0] == pytest.approx(expected.psd(np.array([1e2]))[0], rel=1e-9)


@pytest.mark.parametrize("broken", ["negative", "order", "short"])
def test_spectrum_rejects_a_garbled_table(broken):
    frequency, density = np.array([1e3, 1e4, 1e5]), np.array([1e-20, 1e-22, 1e-24])
    if broken == "negative":
        density[1] = -1e-22
    elif broken == "order":
        frequency = frequency[::-1].copy()
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(ValueError):
        model.Spectrum(frequency, density)


def test_timing_noise_has_the_white_variance():
    noise = model.RingNoise(white=1e-18, flicker=0.0)
    increments = model.timing_noise(noise, 2 ** 16, 500e6, np.random.default_rng(3))
    expected = 2 * math.pi ** 2 * noise.white / 500e6
    assert np.var(increments) == pytest.approx(expected, rel=0.03)


def test_free_ring_jitter_in_the_time_domain_matches_the_integral():
    noise = model.RingNoise(white=1e-18, flicker=0.0)
    cycles = 2 ** 16
    increments = model.timing_noise(noise, cycles, 500e6, np.random.default_rng(5))
    # injection with slope k, linearised
    slope = 0.3
    phase = np.zeros(cycles)
    for k in range(1, cycles):
        phase[k] = (1 - slope) * phase[k - 1] + increments[k - 1]
    frequency = model.frequencies(points=600)
    high_pass, _ = model.injection_transfer(slope, frequency, 500e6)
    expected = model.rms(frequency, noise.psd(frequency) * high_pass)
    assert model.band_rms(phase, 500e6, low=20e3) == pytest.approx(expected, rel=0.1)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def test_fit_curve_recovers_known_harmonics():
    truth = np.array([0.01, 0.02, 0.06, -0.01, 0.005])
    phases = np.random.default_rng(2).uniform(0, 1, 30)
    curve, residual = model.fit_curve(phases, model.basis(phases, 2) @ truth, harmonics=2)
    assert np.allclose(curve.coefficients, truth, atol=1e-12)
    assert residual < 1e-12


def test_fit_curve_needs_enough_pulses():
    with pytest.raises(ValueError):
        model.fit_curve(np.linspace(0, 1, 8), np.zeros(8), harmonics=4)


def test_fit_tuning_recovers_gain_and_curvature():
    codes = np.array([372, 500, 628])
    frequency = 4.0e9 + 1.3e6 * (codes - 500) - 200.0 * (codes - 500) ** 2
    tuning = model.fit_tuning(codes, frequency, band=11)
    assert tuning.frequency == pytest.approx(4.0e9)
    assert tuning.dac_gain == pytest.approx(1.3e6)
    assert tuning.curvature == pytest.approx(-200.0)
    assert tuning.at(tuning.code_for(4.05e9)) == pytest.approx(4.05e9, rel=1e-12)
    with pytest.raises(ValueError):
        model.fit_tuning([500, 500, 628], frequency)


def test_fit_flicker_recovers_white_and_corner():
    frequency = np.geomspace(1e5, 3e8, 8)
    white, flicker = model.fit_flicker(frequency, 3e-22 + 3e-22 * 2e6 / frequency)
    assert white == pytest.approx(3e-22, rel=1e-6)
    assert flicker / white == pytest.approx(2e6, rel=1e-6)
    with pytest.raises(ValueError):
        model.fit_flicker(frequency, np.full_like(frequency, np.nan))


def test_isf_from_kicks_recovers_a_sine_from_kicks_of_both_signs():
    phases = (np.arange(24) * 7 / 24) % 1.0
    charges = np.where(np.arange(24) % 2 == 0, 0.5e-15, -0.5e-15)
    isf = 3e3 * np.sin(2 * math.pi * phases) + 500.0
    recovered = model.isf_from_kicks(phases, isf * charges, charges, 16)
    grid = np.arange(16) / 16
    assert np.allclose(recovered, 3e3 * np.sin(2 * math.pi * grid) + 500.0, rtol=0, atol=1e-6)
    shifted = model.isf_from_kicks(phases, isf * charges, charges, 16, phases=grid - 0.5)
    assert np.allclose(shifted, -3e3 * np.sin(2 * math.pi * grid) + 500.0, rtol=0, atol=1e-6)
    with pytest.raises(ValueError):
        model.isf_from_kicks(phases[:8], isf[:8] * charges[:8], charges[:8], 16)
    with pytest.raises(ValueError):
        model.isf_from_kicks(phases, isf * charges, np.where(charges > 0, charges, 0.0), 16)


@pytest.mark.parametrize("first", [1, -1])
def test_a_drift_over_the_kicks_leaves_the_isf_and_its_mismatch(first):
    phases = (np.arange(24) * 5 / 24) % 1.0
    charges = first * np.where(np.arange(24) % 2 == 0, 0.2e-15, -0.2e-15)
    isf = 3e3 * np.sin(2 * math.pi * phases) + 500.0
    drift = 300e-15 + 100e-15 * np.arange(24) / 23     # the free-running period still moving
    grid = np.arange(16) / 16
    recovered = model.isf_from_kicks(phases, isf * charges + drift, charges, 16)
    assert np.allclose(recovered, 3e3 * np.sin(2 * math.pi * grid) + 500.0, rtol=0, atol=1e-3)
    assert model.kick_mismatch(phases, isf * charges + drift, charges) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first", [1, -1])
def test_kick_mismatch_finds_a_kick_that_is_not_linear(first):
    phases = (np.arange(48) * 17 / 48) % 1.0
    charges = first * np.where((np.arange(48) // 2) % 2 == 0, 0.2e-15, -0.2e-15)
    isf = 3e3 * np.sin(2 * math.pi * phases) + 500.0
    assert model.kick_mismatch(phases, isf * charges, charges) == pytest.approx(0.0, abs=1e-9)
    # a shift with a square term of 20% of the linear one at this charge
    square = 0.2 * 3e3 / 0.2e-15 * np.cos(2 * math.pi * phases)
    gap = model.kick_mismatch(phases, isf * charges + square * charges ** 2, charges)
    linear = np.sqrt(np.mean((3e3 * np.sin(2 * math.pi * np.arange(64) / 64) + 500.0) ** 2))
    assert gap == pytest.approx(2 * 0.2 * 3e3 / math.sqrt(2) / linear, rel=1e-6)
    with pytest.raises(ValueError):
        model.kick_mismatch(phases, isf * np.abs(charges), np.abs(charges))


def test_ring_noise_harmonics_see_the_noise_at_their_frequency():
    phases = np.arange(16) / 16
    isf = 2e3 * np.cos(2 * math.pi * phases)           # first harmonic only
    root = math.sqrt(1e-22)
    flat = model.ring_noise(isf * root, np.zeros(16))
    halved = model.ring_noise(isf * root, np.zeros(16), shape=lambda f: 0.5 if f > 3e9 else 1.0, f_out=4e9)
    assert halved.white == pytest.approx(flat.white / 2, rel=1e-9)
    offset = model.ring_noise((isf + 1e3) * root, np.zeros(16), shape=lambda f: 0.0, f_out=4e9)
    assert offset.white == pytest.approx(1e3 ** 2 * 1e-22 / (4 * math.pi ** 2), rel=1e-9)


# ---------------------------------------------------------------------------
# Replica loop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_replica_loop_pulls_its_code_back_to_the_reference(offset):
    setting = parameters()
    matching = setting.tuning.code_for(4.0e9)
    run = model.simulate(setting, 40000, replica_offset=offset)
    settled = run.code_replica[-8000:].mean()
    assert settled == pytest.approx(matching, abs=0.02)
    assert np.max(np.abs(run.replica[-8000:])) < 100e-12
    # the main ring follows the integral's integer part, one step at most here
    assert np.ptp(run.code_main) <= 1.0 + 1e-9


def test_code_step_wander_needs_a_noisy_replica():
    with pytest.raises(ValueError):
        model.code_step_wander(parameters(white=0.0), 0.0, cycles=2 ** 12)
    with pytest.raises(ValueError):
        model.code_step_wander(parameters(white=1e-18), 0.0, cycles=2 ** 14, seeds=())


def test_matching_fraction_moves_the_code_not_the_frequency():
    setting = parameters()
    placed = model.with_matching_fraction(setting, 0.25)
    matching = placed.tuning.code_for(4.0e9)
    assert matching % 1.0 == pytest.approx(0.25, abs=1e-9)
    assert placed.tuning.at(matching) == pytest.approx(4.0e9, rel=1e-12)


def test_follow_moves_past_the_hysteresis_and_rests_a_quarter_behind():
    assert model.follow(10, 10.74, 0.75) == 10
    assert model.follow(10, 10.75, 0.75) == 11
    assert model.follow(11, 10.5, 0.75) == 11
    assert model.follow(11, 10.25, 0.75) == 10
    assert model.follow(10, 12.6, 0.75) == 12
    assert model.follow(12, 9.4, 0.75) == 9
    assert model.follow(10, 10.74, 0.0) == 10
    assert model.follow(10, 9.99, 0.0) == 10


def test_follow_of_a_slow_ramp_lags_by_the_hysteresis():
    code, codes = 100, []
    for target in np.linspace(100.0, 104.0, 401):
        code = model.follow(code, target, 0.75)
        codes.append(code)
    lags = np.linspace(100.0, 104.0, 401) - np.array(codes)
    assert codes[-1] == 104
    assert lags.max() < 0.75 and lags.min() > -0.5


def test_code_steps_on_a_boundary_come_from_a_locked_replica():
    # An integral step of a quarter LSB a cycle dithers the integral across
    # the follow's hysteresis, which the tracking step of 1/128 never does
    setting = parameters(white=1e-18)
    setting = dataclasses.replace(setting, logic=dataclasses.replace(setting.logic, integral_shift=14))
    wander, run, excursion = model.code_step_wander(setting, 0.0, cycles=2 ** 16, seeds=(1,))
    assert np.max(np.abs(run.replica)) < 100e-12
    assert excursion == pytest.approx(np.max(np.abs(run.replica)))
    assert model.replica_locked(setting, excursion)
    assert len(np.unique(run.code_main)) >= 2
    assert wander > 0


def test_code_step_wander_follows_the_logic_hysteresis_and_averages_its_seeds():
    setting = parameters(white=1e-18)
    one, _, first = model.code_step_wander(setting, 0.0, cycles=2 ** 16, seeds=(1,))
    two, _, second = model.code_step_wander(setting, 0.0, cycles=2 ** 16, seeds=(2,))
    both, _, either = model.code_step_wander(setting, 0.0, cycles=2 ** 16, seeds=(1, 2))
    assert either == pytest.approx(max(first, second))
    assert both == pytest.approx(math.sqrt((one ** 2 + two ** 2) / 2), rel=1e-12)
    held = dataclasses.replace(setting, logic=dataclasses.replace(setting.logic, hysteresis=50.0))
    still, run, _ = model.code_step_wander(held, 0.0, cycles=2 ** 16, seeds=(1,))
    assert np.ptp(run.code_main) == 0 and still == pytest.approx(0.0, abs=1e-18)


def test_replica_noise_carries_the_bias_path():
    setting = dataclasses.replace(parameters(white=1e-18), bias_noise=model.RingNoise(3e-18, 0.0))
    assert model.replica_noise(setting).psd(np.array([1e6]))[0] == pytest.approx(4e-18 / 1e12, rel=1e-12)
    wander, _, _ = model.code_step_wander(dataclasses.replace(setting, ring_noise=model.RingNoise(0.0, 0.0)),
                                          0.0, cycles=2 ** 16, seeds=(1,))
    assert wander > 0


def test_jitter_adds_its_sources_in_power_and_leaves_wander_out():
    setting = dataclasses.replace(parameters(white=1e-18, flicker=1e-14, pulse=300e-15),
                                  bias_noise=model.RingNoise(2e-18, 0.0))
    parts, spectra = model.jitter(setting, 0.2)
    frequency = spectra["frequency"]
    bias = model.rms(frequency, model.high_passed(setting, model.RingNoise(2e-18, 0.0), frequency, 0.2))
    white = model.rms(frequency, model.high_passed(setting, model.RingNoise(1e-18, 0.0), frequency, 0.2))
    assert parts["bias"] == pytest.approx(bias, rel=1e-12)
    assert parts["bias"] == pytest.approx(math.sqrt(2) * white, rel=1e-9)
    assert parts["ring"] == pytest.approx(math.hypot(parts["ring_white"], parts["ring_flicker"]), rel=1e-12)
    assert parts["total"] == pytest.approx(math.sqrt(parts["ring"] ** 2 + parts["bias"] ** 2 + parts["pulse"] ** 2),
                                           rel=1e-12)
    assert "code_steps" not in parts and "wander" not in parts


def test_a_replica_that_slips_is_not_locked():
    # a free-running walk far beyond the proportional step's reach
    setting = parameters(white=1e-14)
    _, run, excursion = model.code_step_wander(setting, 0.0, cycles=2 ** 16, seeds=(1,))
    assert excursion > 1 / (4 * 500e6)
    assert not model.replica_locked(setting, excursion)
    assert model.replica_locked(setting, 0.2 / (4 * 500e6)) and not model.replica_locked(setting, 1 / (4 * 500e6))
