# ---------------------------------------------------------------------------
# model.py: phase-domain model of Hawq, stepped edge by edge
# ---------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
from scipy import integrate, optimize

RATIO = 8                  # output cycles per reference period
BAND_LOW = 10e3            # jitter integration band, Hz
BAND_HIGH = 250e6
BOUNDARY = 1e-6            # fraction of an LSB that puts a code on an integer boundary


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Tuning:
    """Free-running frequency of a ring around its base code, in Hz."""
    band: int
    code: float            # base code at which frequency holds
    frequency: float
    dac_gain: float        # Hz per base-code LSB
    curvature: float       # Hz per LSB squared
    detune_gain: float     # Hz per detune LSB
    supply_gain: float     # Hz per volt
    range: int = 1

    def at(self, code, detune=0.0, supply=0.0):
        offset = code - self.code
        return (self.frequency + self.dac_gain * offset + self.curvature * offset ** 2
                + self.detune_gain * detune + self.supply_gain * supply)

    def code_for(self, frequency):
        """Base code (real) at which the ring runs at the frequency, detune zero."""
        if self.curvature == 0:
            return self.code + (frequency - self.frequency) / self.dac_gain
        a, b, c = self.curvature, self.dac_gain, self.frequency - frequency
        root = math.sqrt(b * b - 4 * a * c)
        return self.code + min(((-b + root) / (2 * a), (-b - root) / (2 * a)), key=abs)


@dataclasses.dataclass
class Curve:
    """Phase correction of one pulse against the phase at which it hits.

    Both are in output periods (UI). The phase is the delay of the ring's
    edges behind the reference edge, and the correction is how far the
    pulse moves them earlier. ``coefficients`` hold the constant, then the
    cosine and sine of each harmonic.
    """
    coefficients: np.ndarray

    @property
    def harmonics(self):
        return (len(self.coefficients) - 1) // 2

    def __call__(self, phase):
        return basis(phase, self.harmonics) @ np.asarray(self.coefficients, dtype=float)

    def at(self, phase):
        """Correction at one phase, as a float, for the per-period loop."""
        angle = 2 * math.pi * phase
        total = self.coefficients[0]
        for number in range(1, self.harmonics + 1):
            total += (self.coefficients[2 * number - 1] * math.cos(number * angle)
                      + self.coefficients[2 * number] * math.sin(number * angle))
        return float(total)

    def slope(self, phase):
        """Derivative of the correction against the phase, UI per UI."""
        angle = 2 * math.pi * np.asarray(phase, dtype=float)
        total = np.zeros_like(angle)
        for number in range(1, self.harmonics + 1):
            cosine, sine = self.coefficients[2 * number - 1], self.coefficients[2 * number]
            total += 2 * math.pi * number * (-cosine * np.sin(number * angle) + sine * np.cos(number * angle))
        return total

    def extremes(self, points=3600):
        """Phases of the smallest and the largest correction."""
        grid = np.arange(points) / points
        values = self(grid)
        low, high = float(grid[np.argmin(values)]), float(grid[np.argmax(values)])
        refine = lambda sign, start: optimize.minimize_scalar(
            lambda u: sign * float(self(np.array([u]))[0]),
            bounds=(start - 1 / points, start + 1 / points), method="bounded").x
        return float(refine(1, low)), float(refine(-1, high))

    @property
    def centre(self):
        low, high = self.extremes()
        return float((self(np.array([low]))[0] + self(np.array([high]))[0]) / 2)

    @property
    def half_range(self):
        """Half the lock range, as the drift per reference period in UI."""
        low, high = self.extremes()
        return float((self(np.array([high]))[0] - self(np.array([low]))[0]) / 2)

    @property
    def strength(self):
        """Injection strength A, the largest correction of one pulse in radians."""
        return 2 * math.pi * self.half_range

    def locked_phase(self, detune):
        """Phase at the pulse in lock at a detune given as a share of the lock range.

        Lock is stable on the rising side of the curve, from its smallest
        correction to its largest. Raises ValueError outside the lock range.
        """
        if not -1 <= detune <= 1:
            raise ValueError(f"detune {detune} lies outside the lock range")
        low, high = self.extremes()
        span = (high - low) % 1.0
        target = self.centre + detune * self.half_range
        function = lambda u: float(self(np.array([u]))[0]) - target
        if detune <= -1:
            return low
        if detune >= 1:
            return low + span
        return float(optimize.brentq(function, low, low + span, xtol=1e-12))


@dataclasses.dataclass
class RingNoise:
    """Free-running timing noise of one ring, S(f) = white / f^2 + flicker / f^3 in s^2/Hz."""
    white: float
    flicker: float

    def psd(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white / frequency ** 2 + self.flicker / frequency ** 3

    @property
    def corner(self):
        """Frequency where the 1/f^3 part meets the 1/f^2 part, Hz."""
        return self.flicker / self.white if self.white > 0 else math.inf


@dataclasses.dataclass
class Spectrum:
    """Free-running timing noise given as a table, s^2/Hz, log-log interpolated.

    Beyond the table the spectrum goes on along the slope of its last two
    points at either end.
    """
    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        if self.frequency.ndim != 1 or self.frequency.shape != self.density.shape or len(self.frequency) < 2:
            raise ValueError("a spectrum needs two points or more, with a level at each frequency")
        if not (np.all(np.isfinite(self.density)) and np.all(self.density > 0)):
            raise ValueError("a spectrum's levels must be positive numbers")
        if not (np.all(self.frequency > 0) and np.all(np.diff(self.frequency) > 0)):
            raise ValueError("a spectrum's frequencies must be positive and rise")

    def psd(self, frequency):
        logs, levels = np.log(self.frequency), np.log(self.density)
        at = np.log(np.asarray(frequency, dtype=float))
        inside = np.interp(at, logs, levels)
        low = levels[0] + (at - logs[0]) * (levels[1] - levels[0]) / (logs[1] - logs[0])
        high = levels[-1] + (at - logs[-1]) * (levels[-1] - levels[-2]) / (logs[-1] - logs[-2])
        return np.exp(np.where(at < logs[0], low, np.where(at > logs[-1], high, inside)))


@dataclasses.dataclass
class Combined:
    """Independent noises of one ring added in power."""
    parts: tuple

    def psd(self, frequency):
        return sum(part.psd(frequency) for part in self.parts)


def silent():
    return RingNoise(0.0, 0.0)


@dataclasses.dataclass
class Logic:
    """Replica's bang-bang loop as the logic builds it, in tracking gains."""
    proportional_shift: int = 18
    integral_shift: int = 9
    fraction_bits: int = 16
    latency: int = 5       # reference cycles from bbpd A's decision to the code
    hysteresis: float = 0.75  # LSB the main code's target must move before the code does


@dataclasses.dataclass
class Parameters:
    tuning: Tuning
    curve: Curve
    ring_noise: RingNoise
    pulse_jitter: float    # rms timing error of one pulse, s
    f_ref: float = 500e6
    logic: Logic = dataclasses.field(default_factory=Logic)
    bias_noise: object = dataclasses.field(default_factory=silent)   # the bias path, RingNoise or Spectrum

    @property
    def period(self):
        return 1 / (RATIO * self.f_ref)


def basis(phase, harmonics):
    angle = 2 * math.pi * np.asarray(phase, dtype=float)
    columns = [np.ones_like(angle)]
    for number in range(1, harmonics + 1):
        columns += [np.cos(number * angle), np.sin(number * angle)]
    return np.column_stack(columns)


# ---------------------------------------------------------------------------
# Phase map
# ---------------------------------------------------------------------------

def drift(f_ring, f_ref):
    """Delay gained by the ring's edges over one reference period, in UI.

    Positive when the ring runs slower than RATIO times the reference.
    """
    return RATIO - f_ring / f_ref


def pulse(curve, phase, delta):
    """One reference period: the phase at the next pulse and the 8 edges.

    ``phase`` is the phase at this period's pulse, ``delta`` the drift over
    the period. The pulse moves the edges earlier by the correction at the
    phase where it hits, and the ring then drifts evenly until the next
    pulse, so edge i lies (i + 1/2) / 8 of the drift after the pulse.
    """
    after = phase - curve.at(phase)
    edges = after + delta * (np.arange(RATIO) + 0.5) / RATIO
    return after + delta, edges


def mean_phase(curve, detune):
    """Mean phase of the 8 edges in lock, UI, at a detune share of the lock range."""
    delta = curve.centre + detune * curve.half_range
    _, edges = pulse(curve, curve.locked_phase(detune), delta)
    return float(np.mean(edges))


def detune_share(parameters, code, detune=0.0, supply=0.0):
    """Detune of the main ring at a base code, as a share of the lock range."""
    delta = drift(parameters.tuning.at(code, detune, supply), parameters.f_ref)
    return (delta - parameters.curve.centre) / parameters.curve.half_range


def code_at_detune(parameters, share):
    """Base code (real) that puts the main ring at a detune share of the lock range."""
    delta = parameters.curve.centre + share * parameters.curve.half_range
    return parameters.tuning.code_for((RATIO - delta) * parameters.f_ref)


# ---------------------------------------------------------------------------
# Loop, edge by edge
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    mean: np.ndarray       # mean phase of the main ring's 8 edges per period, s
    pulse_phase: np.ndarray
    replica: np.ndarray    # replica's divided clock against the reference, s
    code_replica: np.ndarray
    code_main: np.ndarray


def follow(code, target, hysteresis):
    """Main ring's base code after one move of the logic's follow.

    The code moves once the target is ``hysteresis`` LSB or more away, and
    then rounds to the target less a quarter LSB going up, or plus a quarter
    going down, as rtl/hawq_follow.sv does in quarters of an LSB.
    """
    gap = target - code
    if gap >= hysteresis:
        return math.floor(target + 0.25)
    if gap <= -hysteresis:
        return math.floor(target + 0.5)
    return code


def simulate(parameters, cycles, detune=0.0, steps=(), noise=None, replica_offset=0.0):
    """Closed loop over reference periods from lock.

    The main ring starts at the base code that puts it at ``detune`` (share
    of the lock range) and in lock; the replica starts in phase at the real
    code that matches the reference, shifted by ``replica_offset`` LSB. Its
    integral code is the base of the main ring's, which follows its integer
    part plus a fixed offset. ``steps`` holds (cycle, delay in s) pairs of
    reference steps. ``noise`` holds per-period timing increments (s) of the
    main ring, the replica and the pulse, as three arrays, or None.
    """
    curve, tuning, logic = parameters.curve, parameters.tuning, parameters.logic
    curve = Curve(np.asarray(curve.coefficients, dtype=float))
    period_ref = 1 / parameters.f_ref
    period, f_ref = parameters.period, parameters.f_ref
    main_code = code_at_detune(parameters, detune)
    replica_code = tuning.code_for(RATIO * f_ref) + replica_offset
    # The fraction of the main ring's code stands for its detune DAC.
    main_base = math.floor(main_code)
    main_fraction = main_code - main_base
    offset = main_base - math.floor(replica_code)
    scale = 2.0 ** -logic.fraction_bits
    proportional = scale * 2 ** logic.proportional_shift
    integral_step = scale * 2 ** logic.integral_shift
    if noise is None:
        noise = (np.zeros(cycles), np.zeros(cycles), np.zeros(cycles))

    # Start in lock
    phase = curve.locked_phase(detune)
    replica = 0.0
    integral = replica_code
    modulator = 0.0
    held = math.floor(integral)
    decisions = [0] * logic.latency
    shifts = dict(steps)
    result = Run(*(np.zeros(cycles) for _ in range(5)))
    for k in range(cycles):
        # Reference step, seen by both rings against the new edges
        if k in shifts:
            phase -= shifts[k] / period
            replica -= shifts[k]

        # Replica loop: bbpd A, integral and proportional paths, modulator.
        # bbpd A sees the nearest reference edge, so its decision wraps.
        early = (replica / period_ref + 0.5) % 1.0 < 0.5
        decisions.append(1 if early else -1)
        applied = decisions.pop(0)
        integral -= applied * integral_step
        target = integral - applied * proportional
        modulator += target - math.floor(target)
        carry = math.floor(modulator)
        modulator -= carry
        code = math.floor(target) + carry
        replica += RATIO / tuning.at(code) - 1 / f_ref + noise[1][k]

        # Main ring's base code follows the integral
        held = follow(held, integral, logic.hysteresis)
        code_main = held + offset + main_fraction
        delta = drift(tuning.at(code_main), f_ref)

        # Main ring: pulse, then drift and noise to the next pulse
        hit = phase - noise[2][k] / period
        after = hit - curve.at(hit) + noise[2][k] / period
        edges = after + delta * (np.arange(RATIO) + 0.5) / RATIO
        result.mean[k] = float(np.mean(edges)) * period
        result.pulse_phase[k] = phase * period
        result.replica[k] = replica
        result.code_replica[k] = code
        result.code_main[k] = code_main
        phase = after + delta + noise[0][k] / period
    return result


def step_response(parameters, step=32e-12, cycles=40, lead=4, detune=0.0, replica_fraction=0.5):
    """Mean phase of the 8 edges per reference period, in s, around a reference step.

    The reference is delayed by ``step`` at period ``lead`` of a noiseless
    run from lock; the phases are read against the delayed reference. The
    replica's integral starts at ``replica_fraction`` of an LSB above an
    integer, so that a step of the main ring's code is not forced by where
    the run starts.
    """
    if not (cycles > lead >= 0):
        raise ValueError(f"{cycles} cycles cannot hold a lead of {lead}")
    placed = with_matching_fraction(parameters, replica_fraction)
    return simulate(placed, cycles, detune, steps=[(lead, step)]).mean


def frequency_step_response(parameters, shift, cycles=24, lead=4, detune=0.0):
    """Mean phase of the 8 edges per reference period, in s, around a step of the main ring's frequency.

    The main ring starts in lock at ``detune`` (share of the lock range) with
    its base code held, and runs ``shift`` Hz faster from period ``lead``
    on, as one step of its code moves it. The replica's loop is left out,
    since it moves no code within such a run.
    """
    if not (cycles > lead >= 0):
        raise ValueError(f"{cycles} cycles cannot hold a lead of {lead}")
    if not math.isfinite(shift):
        raise ValueError(f"frequency step {shift} is not a number")
    curve = parameters.curve
    delta = curve.centre + detune * curve.half_range
    phase = curve.locked_phase(detune)
    mean = np.zeros(cycles)
    for k in range(cycles):
        moved = delta - shift / parameters.f_ref if k >= lead else delta
        phase, edges = pulse(curve, phase, moved)
        mean[k] = float(np.mean(edges)) * parameters.period
    return mean


def with_matching_fraction(parameters, fraction):
    """The parameters with the tuning shifted so that the code matching the reference has this fraction.

    The shift is below one LSB, so only where the integral sits between two
    codes changes, not the frequencies.
    """
    start = parameters.tuning.code_for(RATIO * parameters.f_ref)
    shift = math.floor(start) + fraction - start
    tuning = dataclasses.replace(parameters.tuning, code=parameters.tuning.code + shift)
    return dataclasses.replace(parameters, tuning=tuning)


def step_error_pct(model, measured, step, hold=10):
    """Largest gap between two step responses, as a percentage of the step.

    Both are per-period mean phases with the step at the same index. Each is
    taken against its own final value, the mean of its last ``hold``
    periods, since the two differ by the fixed delays of the paths around
    the ring.
    """
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape:
        raise ValueError(f"responses of {model.shape} and {measured.shape} periods differ")
    if len(model) <= hold or hold < 1:
        raise ValueError(f"{len(model)} periods, more than the hold of {hold} needed")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ValueError("a response holds NaN or infinity")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step {step} is not a nonzero number")
    gap = (model - model[-hold:].mean()) - (measured - measured[-hold:].mean())
    return float(np.max(np.abs(gap)) / abs(step) * 100)


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------

def rms(frequency, psd, low=BAND_LOW, high=BAND_HIGH):
    """Rms of a one-sided spectrum integrated from low to high, log-spaced trapezoids."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or len(frequency) < 2:
        raise ValueError("frequency and spectrum must be two lists of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError("spectrum holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise ValueError("frequency must rise and the spectrum must not be negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    keep = (frequency > low) & (frequency < high)
    knots = np.concatenate(([low], frequency[keep], [high]))
    log_psd = np.interp(np.log(knots), np.log(frequency), np.log(np.maximum(psd, 1e-300)))
    return float(math.sqrt(integrate.trapezoid(np.exp(log_psd) * knots, np.log(knots))))


def frequencies(low=BAND_LOW, high=BAND_HIGH, points=400):
    return np.geomspace(low, high, points)


def injection_transfer(slope, frequency, f_ref):
    """Ring-noise and pulse-noise transfers of the injection, as power gains.

    One pulse removes the share ``slope`` of a phase error, so the ring's
    own noise is high-passed, |1 - z^-1|^2 / |1 - (1 - slope) z^-1|^2, and
    the pulse's timing error is low-passed, slope^2 / |1 - (1 - slope) z^-1|^2.
    """
    if not 0 < slope < 2:
        raise ValueError(f"injection slope {slope} gives no stable lock")
    inverse = np.exp(-2j * math.pi * np.asarray(frequency, dtype=float) / f_ref)
    denominator = np.abs(1 - (1 - slope) * inverse) ** 2
    return np.abs(1 - inverse) ** 2 / denominator, slope ** 2 / denominator


def lock_slope(parameters, detune):
    curve = parameters.curve
    return float(curve.slope(np.array([curve.locked_phase(detune)]))[0])


def high_passed(parameters, noise, frequency, detune):
    """Timing spectrum of the main ring from one of its free-running noises, through the injection."""
    high_pass, _ = injection_transfer(lock_slope(parameters, detune), frequency, parameters.f_ref)
    return noise.psd(frequency) * high_pass


def ring_psd(parameters, frequency, detune):
    """White and flicker parts of the ring's own devices, through the injection."""
    noise = parameters.ring_noise
    white = high_passed(parameters, RingNoise(noise.white, 0.0), frequency, detune)
    flicker = high_passed(parameters, RingNoise(0.0, noise.flicker), frequency, detune)
    return white, flicker


def pulse_psd(parameters, frequency, detune):
    """Pulse timing errors, white over the reference's Nyquist band, through the injection."""
    _, low_pass = injection_transfer(lock_slope(parameters, detune), frequency, parameters.f_ref)
    return 2 * parameters.pulse_jitter ** 2 / parameters.f_ref * low_pass


def replica_noise(parameters):
    """Free-running noise of the replica, the same ring on the same bias as the main ring."""
    return Combined((parameters.ring_noise, parameters.bias_noise))


def code_step_wander(parameters, detune, cycles=2 ** 17, seeds=(1, 2, 3, 4)):
    """Wander of the main ring from the replica's integral code steps, s rms over the seeds.

    The replica runs on its own free-running noise under the bang-bang loop
    with the gains and the hysteresis that ``parameters.logic`` holds, and
    with the code that matches the reference on an integer boundary, where
    the main ring's base code steps most often. Each seed is one run; the
    figure is the root of the mean square over the seeds. Returns it with
    the run of the first seed and the replica's largest offset from the
    reference over all seeds, s, which must stay well inside a quarter of
    the reference period for the replica to be locked and the figure to
    hold.
    """
    noise = replica_noise(parameters)
    if not noise.psd(np.array([1e6]))[0] > 0:
        raise ValueError("the replica has no noise, so its code steps would be a noiseless limit cycle")
    if len(seeds) == 0:
        raise ValueError("at least one seed is needed")
    placed = with_matching_fraction(parameters, BOUNDARY)
    quiet = np.zeros(cycles)
    squares, first, excursion = [], None, 0.0
    for seed in seeds:
        replica = timing_noise(noise, cycles, parameters.f_ref, np.random.default_rng(seed))
        run = simulate(placed, cycles, detune, noise=(quiet, replica, quiet))
        squares.append(band_rms(run.mean[cycles // 8:], parameters.f_ref) ** 2)
        excursion = max(excursion, float(np.max(np.abs(run.replica))))
        if first is None:
            first = run
    return math.sqrt(float(np.mean(squares))), first, excursion


def timing_noise(noise, cycles, f_ref, generator):
    """Per-period timing increments (s) of a free-running ring with the given spectrum.

    The increments are the ring's frequency noise times the period. Their
    one-sided spectrum, (2 pi f)^2 S(f) / f_ref^2, is given to unit white
    noise through the FFT.
    """
    bins = np.fft.rfftfreq(cycles, 1 / f_ref)
    target = np.zeros_like(bins)
    target[1:] = (2 * math.pi * bins[1:]) ** 2 * noise.psd(bins[1:]) / f_ref ** 2
    target[0] = target[1]
    gain = np.sqrt(target * f_ref / 2)
    return np.fft.irfft(np.fft.rfft(generator.normal(0.0, 1.0, cycles)) * gain, cycles)


def periodogram(signal, rate):
    """One-sided power spectrum of a sampled signal, linear trend removed, per Hz."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or len(signal) < 16 or not np.all(np.isfinite(signal)):
        raise ValueError("signal must be sixteen finite samples or more")
    index = np.arange(len(signal))
    signal = signal - np.polyval(np.polyfit(index, signal, 1), index)
    bins = np.fft.rfftfreq(len(signal), 1 / rate)
    power = np.abs(np.fft.rfft(signal)) ** 2 / len(signal) ** 2
    power[1:] *= 2
    if len(signal) % 2 == 0:
        power[-1] /= 2
    return bins, power / (rate / len(signal))


def binned(bins, density, frequency):
    """Mean of a spectrum over log-spaced bins centred on the given frequencies."""
    edges = np.sqrt(frequency[1:] * frequency[:-1])
    edges = np.concatenate(([frequency[0] ** 2 / edges[0]], edges, [frequency[-1] ** 2 / edges[-1]]))
    result = np.zeros(len(frequency))
    for index in range(len(frequency)):
        keep = (bins >= edges[index]) & (bins < edges[index + 1])
        result[index] = density[keep].mean() if np.any(keep) else np.nan
    return result


def band_rms(signal, rate, low=BAND_LOW, high=BAND_HIGH):
    """Rms of a sampled signal within a band, from its periodogram, linear trend removed."""
    bins, density = periodogram(signal, rate)
    if bins[1] > low:
        raise ValueError(f"{len(bins)} bins resolve {bins[1]:.3g} Hz, above the band's {low:.3g} Hz")
    keep = (bins >= low) & (bins <= high)
    return float(math.sqrt(density[keep].sum() * bins[1]))


def jitter(parameters, detune, points=400):
    """Random jitter by source at one detune, s rms, with the spectra.

    The parts are independent and add in power into ``total``. The
    replica's code steps are wander, which ``code_step_wander`` gives apart.
    """
    frequency = frequencies(points=points)
    white, flicker = ring_psd(parameters, frequency, detune)
    spectra = {
        "frequency": frequency,
        "ring_white": white,
        "ring_flicker": flicker,
        "bias": high_passed(parameters, parameters.bias_noise, frequency, detune),
        "pulse": pulse_psd(parameters, frequency, detune),
    }
    parts = {name: rms(frequency, spectra[name]) for name in ("ring_white", "ring_flicker", "bias", "pulse")}
    parts["ring"] = math.hypot(parts["ring_white"], parts["ring_flicker"])
    parts["total"] = math.sqrt(sum(parts[name] ** 2 for name in ("ring", "bias", "pulse")))
    spectra["total"] = white + flicker + spectra["bias"] + spectra["pulse"]
    return parts, spectra


def wander(parameters, detune, points=400, **options):
    """Wander from the replica's code steps at one detune, s rms, its spectrum on the jitter's grid and the replica's excursion."""
    value, run, excursion = code_step_wander(parameters, detune, **options)
    bins, density = periodogram(run.mean[len(run.mean) // 8:], parameters.f_ref)
    return value, binned(bins, density, frequencies(points=points)), excursion


def replica_locked(parameters, excursion):
    """Whether the replica stayed within a quarter of the reference period, where bbpd A's decisions hold."""
    return excursion < 1 / (4 * parameters.f_ref)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def fit_curve(phases, corrections, harmonics=4):
    """Correction curve through measured pulses, both in UI; returns it and its rms residual."""
    phases = np.asarray(phases, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if phases.shape != corrections.shape or phases.ndim != 1:
        raise ValueError("phases and corrections must be two lists of the same length")
    if len(phases) < 2 * harmonics + 3:
        raise ValueError(f"{len(phases)} pulses, too few to fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(corrections))):
        raise ValueError("phase or correction is not finite")
    matrix = basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, corrections, rcond=None)
    residual = corrections - matrix @ coefficients
    return Curve(coefficients), float(np.sqrt(np.mean(residual ** 2)))


def fit_tuning(codes, frequencies_hz, band=0, range_=1):
    """Quadratic tuning through measured codes, about the middle code."""
    codes = np.asarray(codes, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if codes.shape != frequencies_hz.shape or len(codes) < 3 or len(set(codes)) < 3:
        raise ValueError("three codes or more, all different, are needed")
    if not (np.all(np.isfinite(frequencies_hz)) and np.all(frequencies_hz > 0)):
        raise ValueError("frequency is not a positive number")
    middle = float(np.median(codes))
    curvature, gain, frequency = np.polyfit(codes - middle, frequencies_hz, 2)
    return Tuning(band, middle, float(frequency), float(gain), float(curvature), 0.0, 0.0, range_)


def fit_flicker(frequency, psd):
    """White level and flicker coefficient of a spectrum, S(f) = white + flicker / f."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or len(frequency) < 2:
        raise ValueError("two points or more are needed")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0) and np.all(frequency > 0)):
        raise ValueError("spectrum is not a list of positive numbers")
    # relative weights, so that the flat end counts as much as the 1/f end
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def effective_isf(isf, transfers):
    """ISF of one noise source, its signed transfer into each node times that node's ISF.

    ``isf`` maps a node to its ISF (s/C) and ``transfers`` the same nodes to
    the source's signed root density of current into them (A/sqrt(Hz)),
    both at the same phases of the cycle. The nodes' parts of one source add
    in amplitude, so a source shared by two stages is coherent.
    """
    missing = sorted(set(transfers) - set(isf))
    if missing:
        raise ValueError(f"no ISF for the nodes {', '.join(missing)}")
    parts = [np.asarray(isf[node], dtype=float) * np.asarray(value, dtype=float)
             for node, value in transfers.items()]
    if not parts or any(part.shape != parts[0].shape for part in parts):
        raise ValueError("transfers and ISFs must be lists of the same phases")
    return np.sum(parts, axis=0)


def ring_noise(white, flicker, shape=None, f_out=None):
    """Free-running timing spectrum of a ring from the effective ISFs of its noise sources.

    ``white`` and ``flicker`` hold one row per independent source: its
    effective ISF (``effective_isf``) at evenly spaced phases of the cycle,
    with the root of the source's white level (A/sqrt(Hz)) and of its
    flicker coefficient (the level times the frequency) as the densities.
    Every sign is kept. Harmonic k of a white row mixes the noise near
    k f_out down, where ``shape`` (a function of frequency, 1 at low
    frequency) gives its level; without it the noise is white at every
    frequency. Flicker moves the frequency through each row's mean, its DC
    term, so a source whose parts cancel over the cycle upconverts none.
    Rows add in power.
    """
    white, flicker = np.atleast_2d(np.asarray(white, dtype=float)), np.atleast_2d(np.asarray(flicker, dtype=float))
    if white.shape != flicker.shape or white.ndim != 2 or white.shape[1] < 4:
        raise ValueError("white and flicker must be rows of the same sources at four phases or more")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise ValueError("an effective ISF holds NaN or infinity")
    points = white.shape[1]
    harmonics = np.fft.rfft(white, axis=1) / points
    power = np.abs(harmonics) ** 2
    power[:, 1:] *= 2
    if points % 2 == 0:
        power[:, -1] /= 2
    if shape is not None:
        power[:, 1:] *= np.array([shape(number * f_out) for number in range(1, power.shape[1])])
    frequency_noise = float(power.sum())
    flicker_noise = float(np.sum(np.mean(flicker, axis=1) ** 2))
    return RingNoise(frequency_noise / (4 * math.pi ** 2), flicker_noise / (4 * math.pi ** 2))


def fm_noise(frequency, density, f_out):
    """Timing spectrum (s^2/Hz) of a ring whose frequency moves with the given density (Hz^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    return Spectrum(frequency, np.asarray(density, dtype=float) / (f_out * 2 * math.pi * frequency) ** 2)


def kick_drift(count):
    """Columns of a shift common to every kick interval and of one growing along them."""
    index = np.arange(count, dtype=float)
    return np.column_stack([np.ones(count), index / max(count - 1, 1)])


def isf_from_kicks(kick_phases, shifts, charges, points, phases=None):
    """ISF from kicks at scattered phases, s/C, at evenly spaced phases or at ``phases``.

    Each kick's timing shift (s, positive later) is its own charge (C,
    signed) times the ISF, fitted as a Fourier series of one harmonic for
    every four kicks, 5 at most, plus a drift of the ring's free-running
    period over the kicks, which kicks of both signs in turn keep apart
    from the ISF. The kicks must be in the order they came.
    """
    kick_phases = np.asarray(kick_phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), shifts.shape)
    if kick_phases.shape != shifts.shape or kick_phases.ndim != 1 or len(shifts) < 10:
        raise ValueError("ten kicks or more with a shift each are needed")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(kick_phases)) and np.all(charges != 0)):
        raise ValueError("a shift or a phase is not finite, or a charge is zero")
    harmonics = min(5, len(shifts) // 4)
    scale = np.max(np.abs(charges))
    matrix = np.hstack([charges[:, None] / scale * basis(kick_phases, harmonics), kick_drift(len(shifts))])
    coefficients, *_ = np.linalg.lstsq(matrix, shifts, rcond=None)
    at = np.arange(points) / points if phases is None else np.asarray(phases, dtype=float)
    return basis(at, harmonics) @ coefficients[:2 * harmonics + 1] / scale


def kick_mismatch(kick_phases, shifts, charges, points=64, harmonics=2):
    """Rms gap between the ISFs of the positive and the negative kicks, over the rms of their mean.

    One fit gives the ISF of both signs, the drift of ``isf_from_kicks``,
    and half the two signs' difference in ``harmonics`` harmonics, which a
    ring that kicks keep linear leaves at zero. A difference at DC is not
    told from the drift and is left out. Fitting the two signs together
    keeps the ISF's higher harmonics, which each sign's kicks alone are too
    few to resolve, out of the gap.
    """
    kick_phases, shifts = np.asarray(kick_phases, dtype=float), np.asarray(shifts, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), shifts.shape)
    count = min(np.count_nonzero(charges > 0), np.count_nonzero(charges < 0))
    if count < 10:
        raise ValueError(f"{count} kicks of the rarer sign, ten of each are needed")
    mean_harmonics = min(5, len(shifts) // 4)
    scale = np.max(np.abs(charges))
    matrix = np.hstack([charges[:, None] / scale * basis(kick_phases, mean_harmonics),
                        np.abs(charges)[:, None] / scale * basis(kick_phases, harmonics)[:, 1:],
                        kick_drift(len(shifts))])
    coefficients, *_ = np.linalg.lstsq(matrix, shifts, rcond=None)
    grid = np.arange(points) / points
    split = 2 * mean_harmonics + 1
    mean = basis(grid, mean_harmonics) @ coefficients[:split]
    half_gap = basis(grid, harmonics)[:, 1:] @ coefficients[split:split + 2 * harmonics]
    return float(2 * np.sqrt(np.mean(half_gap ** 2)) / np.sqrt(np.mean(mean ** 2)))
