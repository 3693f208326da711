#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# quad.py: quadrature spacing of the main ring under mismatch
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hawq import bench, measure, mismatch, spice, waves  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CELLS = ("ring", "outbuf", "div8", "bias")
TARGET = 4.0e9
RANGE = 1                  # nearest nominal current of the ring's four ranges
BANDS = 16
PHASES = ("ck0", "ck90", "ck180", "ck270")
PARALLEL = 2               # ngspice processes at once, one thread each

# Loads of the ring in the IP
LANE_LOAD = "40f"
DETECTOR_PIN = "0.5f"
LOGIC_PIN = "1f"

# Schedule in ps
RESET_PS = 300             # divider reset released after the operating point
START_PS = 2000            # start-up, not measured, see below
MEASURE_PS = 2500          # ten periods at 4 GHz
FREQUENCY_START_PS = 1500  # frequency run of a seed, start-up
FREQUENCY_PS = 1000        # and measurement
FREQUENCY_TOLERANCE = 0.02 # of a seed's spacing run from the target
RANGE_TOLERANCE = 0.10     # beyond it a seed lies outside the tuning range
SEGMENT_PS = 2000          # a tuning step, two periods of band 0 at ss after settling
SETTLE_PS = 600            # of each tuning step, after a band or code change
STEP_PS = 5                # maximum time step

# A spacing error decays by about 0.6 a period after start-up at tt and 0.8
# at ss, so each spacing is read from the end of its approach, fitted over
# ten periods. At a 5 ps step the edges scatter by 0.15 ps, and the mean of
# the last five periods came within 0.05 ps of a 2 ps run.

# The ring is symmetric, so at zero mismatch it would rest on its metastable
# point. The operating point is solved with I at a peak and Q crossing, and
# the ring starts from there when the transient releases them.
IMBALANCE = {"ip": "{vdd*0.9}", "in": "{vdd*0.4}", "qp": "{vdd*0.66}", "qn": "{vdd*0.66}"}

# Integration options and maximum steps, in the order tried
# Under some seeds, and at ff for the zero-mismatch tuning deck, the time step
# collapsed at the bias cell's enable inverter output, a static node a
# microvolt above ground. A 2 ps maximum step ran where 5 ps failed, so a
# collapsed run goes to 2 ps first. A 1 Gohm shunt on every node draws under
# a nanoampere.
OPTIONS = (
    (".option method=trap rshunt=1e9", STEP_PS),
    (".option method=trap rshunt=1e9", 2),
    (".option method=trap rshunt=1e9 xmu=0.45 chgtol=1e-16", 2),
    (".option method=gear rshunt=1e9", 2),
)
RETRIED = {}               # deck name and the maximum step it finished at

# Spacing measurement
PERIOD_TOLERANCE = 0.01    # of the period, between the four outputs
SPREAD_TOLERANCE = 0.02    # of the period, cycle to cycle within a spacing
SETTLE_TOLERANCE = 0.004   # of the period, drift of a spacing with no approach seen
RATIOS = np.linspace(0.0, 0.95, 96)
ORDER_TOLERANCE = 0.02     # of the period, four spacings against whole periods


# ---------------------------------------------------------------------------
# Spacing
# ---------------------------------------------------------------------------

def spacings(edges):
    """Mean spacings ck0 to ck90, ck90 to ck180, ck180 to ck270, ck270 to ck0, and the period.

    ``edges`` holds the rising edges of the four outputs in that order. Each
    spacing is the time from an edge to the next edge of the following
    output, averaged over the edges, so it lies between 0 and one period.
    Each spacing is taken at the end of its approach (see settled). Raises
    ValueError when an output has fewer than three edges, the outputs run at
    different periods, a spacing jumps from cycle to cycle or has not
    settled, or the four spacings do not add up to whole periods.
    """
    if len(edges) != 4:
        raise ValueError(f"{len(edges)} outputs, expected 4")
    phases = [measure.checked_edges(times, f"edges of {name}", minimum=3) for times, name in zip(edges, PHASES)]
    period = (phases[0][-1] - phases[0][0]) / (len(phases[0]) - 1)
    for times, name in zip(phases, PHASES):
        own = (times[-1] - times[0]) / (len(times) - 1)
        if abs(own / period - 1) > PERIOD_TOLERANCE:
            raise ValueError(f"{name} runs at {own:.6g} s against {period:.6g} s of ck0")
        if np.max(np.abs(np.diff(times) - own)) > SPREAD_TOLERANCE * own:
            raise ValueError(f"the period of {name} is not settled")

    means = []
    for index, name in enumerate(PHASES):
        first, then = phases[index], phases[(index + 1) % 4]
        following = np.searchsorted(then, first, side="right")
        keep = following < len(then)
        if np.count_nonzero(keep) < 2:
            raise ValueError(f"{PHASES[(index + 1) % 4]} has too few edges after {name}")
        gaps = then[following[keep]] - first[keep]
        label = f"spacing {name} to {PHASES[(index + 1) % 4]}"
        if np.max(np.abs(np.diff(gaps))) > SPREAD_TOLERANCE * period:
            raise ValueError(f"{label} jumps by {np.max(np.abs(np.diff(gaps))):.3g} s from one cycle to the next")
        means.append(settled(gaps, period, label))

    turns = sum(means) / period
    if abs(turns - round(turns)) > ORDER_TOLERANCE:
        raise ValueError(f"the four spacings add up to {turns:.4f} periods")
    return np.array(means), period


def settled(gaps, period, label):
    """Final value of a spacing that approaches it geometrically from cycle to cycle.

    The ratio of the approach is searched on a grid, and the final value and
    the amplitude are fitted by least squares at each ratio. Where the best
    ratio is the grid's last, no approach is seen above the scatter, and
    the mean of the last half is taken instead, provided it differs from the
    first half's by at most SETTLE_TOLERANCE. Raises ValueError for fewer
    than five cycles or a spacing that has not settled.
    """
    if len(gaps) < 5:
        raise ValueError(f"{label} has {len(gaps)} cycles, at least 5 needed")
    cycles = np.arange(len(gaps))
    best = None
    for ratio in RATIOS:
        basis = np.column_stack([np.ones(len(gaps)), ratio ** cycles])
        coefficients = np.linalg.lstsq(basis, gaps, rcond=None)[0]
        cost = float(np.sum((basis @ coefficients - gaps) ** 2))
        if best is None or cost < best[0]:
            best = (cost, ratio, float(coefficients[0]))
    _, ratio, final = best
    if ratio < RATIOS[-1]:
        return final
    half = len(gaps) // 2
    drift = np.mean(gaps[len(gaps) - half:]) - np.mean(gaps[:half])
    if abs(drift) > SETTLE_TOLERANCE * period:
        raise ValueError(f"{label} is not settled: it drifts by {drift:.3g} s within the window")
    return float(np.mean(gaps[len(gaps) - half:]))


def spacing_error(edges):
    """Largest deviation of a spacing from a quarter period, in seconds, and the spacings."""
    means, period = spacings(edges)
    deviations = means - period / 4
    return float(np.max(np.abs(deviations))), means, period


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

class OutOfRange(BenchError):
    """A seed whose ring the bands and codes of its range cannot bring near the target."""


class SpacingError(BenchError):
    """A run whose outputs give no settled spacing, with the mean frequency of ck0 if it ran."""

    def __init__(self, message, frequency=None):
        super().__init__(message)
        self.frequency = frequency


def ports_of(netlist, cell):
    """Port names of a subcircuit in a netlist's text."""
    subcircuits, _ = mismatch.parse(netlist)
    if cell not in subcircuits:
        raise BenchError(f"netlist has no subcircuit {cell}")
    return subcircuits[cell][0]


def circuit(ring_ports):
    """The main ring with the loads it has in the IP, as top-level lines."""
    tied = {"inj_ip", "inj_in", "inj_qp", "inj_qn"}
    nodes = ["vss" if port in tied else port for port in ring_ports]
    lines = [
        "Xbias nbias pbias en vdd vss bias",
        spice.wrap(f"Xring {' '.join(nodes)} ring"),
        "Xbuf_0 ip ck0 vdd vss outbuf",
        "Xbuf_90 qp ck90 vdd vss outbuf",
        "Xbuf_180 in ck180 vdd vss outbuf",
        "Xbuf_270 qn ck270 vdd vss outbuf",
        "Xdiv ip in ckl cklb div_rst vdd vss div8",
        "Xdivq qp qn divq divqb vdd vdd vss div8",
    ]
    lines += [f"Clane_{name[2:]} {name} vss {LANE_LOAD}" for name in PHASES]
    lines += [
        f"Cckl ckl vss {LOGIC_PIN}",
        f"Cckl_detector ckl vss {DETECTOR_PIN}",
        f"Ccklb cklb vss {DETECTOR_PIN}",
        f"Ctap_p tapp vss {DETECTOR_PIN}",
        f"Ctap_n tapn vss {DETECTOR_PIN}",
    ]
    return lines


def controls(ring_ports, segments):
    """Sources for the ring's control pins, one (band, code) per segment.

    The first segment is the start-up and lasts START_PS, every later one
    SEGMENT_PS.
    """
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}",
             f"Vdiv_rst div_rst 0 PWL(0 {{vdd}} {RESET_PS}p {{vdd}} {RESET_PS + 10}p 0)"]
    fields = {"band": [band for band, _ in segments], "code": [code for _, code in segments]}
    for port in ring_ports:
        match = re.fullmatch(r"(band|code|range|det)(\d+)", port)
        if port == "det_sel" or (match and match.group(1) == "det"):
            lines.append(f"V{port} {port} 0 0")
        elif match and match.group(1) == "range":
            lines.append(f"V{port} {port} 0 {'{vdd}' if (RANGE >> int(match.group(2))) & 1 else 0}")
        elif match:
            bit = int(match.group(2))
            levels = ["{vdd}" if (value >> bit) & 1 else "0" for value in fields[match.group(1)]]
            points = [f"0 {levels[0]}"]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    start = START_PS + (index - 1) * SEGMENT_PS
                    points += [f"{start}p {levels[index - 1]}", f"{start + 10}p {levels[index]}"]
            source = f"V{port} {port} 0 PWL({' '.join(points)})" if len(points) > 1 else f"V{port} {port} 0 {levels[0]}"
            lines.append(spice.wrap(source))
    return lines


def deck(env, folder, name, flat, control_lines, stop_ps, saved):
    """A transient of the flattened ring, writing the saved vectors."""
    data = folder / f"{name}.txt"
    (folder / f"{name}.sp").write_text(flat)
    lines = [
        f"* quad bench, {name}, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {name}.sp",
        OPTIONS[0][0],
        "",
        *control_lines,
        "",
        ".ic " + " ".join(f"v({node})={value}" for node, value in IMBALANCE.items()),
        ".control",
        "set wr_singlescale",
        f"save {' '.join(f'v({node})' for node in saved)}",
        f"tran {STEP_PS}p {stop_ps}p 0 {STEP_PS}p",
        f"wrdata {data.name} {' '.join(f'v({node})' for node in saved)}",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path, data


def simulate(path, data, stop_ps, saved):
    """Run a deck, retrying with the next options and step if its time step collapses."""
    text = path.read_text()
    for attempt, (options, step) in enumerate(OPTIONS):
        tran = f"tran {step}p {stop_ps}p 0 {step}p"
        path.write_text(text.replace(OPTIONS[0][0], options).replace(f"tran {STEP_PS}p {stop_ps}p 0 {STEP_PS}p", tran))
        log = path.with_suffix(".log" if attempt == 0 else f".retry{attempt}.log")
        try:
            spice.run(path, log, stop_ps * 1e-12)
        except (waves.IncompleteRun, RuntimeError):
            if "timestep too small" not in log.read_text().lower() or attempt == len(OPTIONS) - 1:
                raise
            continue
        if attempt:
            RETRIED[path.stem] = step
        return waves.read_wrdata(data, saved)


# ---------------------------------------------------------------------------
# Tuning at zero mismatch
# ---------------------------------------------------------------------------

def segment_frequencies(time, values, count):
    """Frequency of the differential ring output over the settled part of each segment."""
    differential = values["ip"] - values["in"]
    edges = measure.crossings(time, differential, 0.0, "rise")
    frequencies = []
    for index in range(count):
        start = (START_PS + index * SEGMENT_PS + SETTLE_PS) * 1e-12
        end = (START_PS + (index + 1) * SEGMENT_PS) * 1e-12
        window = edges[(edges >= start) & (edges < end)]
        if len(window) < 2:
            raise BenchError(f"tuning segment {index} holds {len(window)} edges: the ring does not run")
        frequencies.append(measure.frequency(window))
    return np.array(frequencies)


def tuning_run(env, folder, name, flat, ring_ports, segments):
    """Frequencies of (band, code) segments after a start-up at the first."""
    stop = START_PS + len(segments) * SEGMENT_PS
    lines = controls(ring_ports, [segments[0]] + list(segments))
    path, data = deck(env, folder, name, flat, lines, stop, ["ip", "in"])
    time, values = simulate(path, data, stop, ["ip", "in"])
    return segment_frequencies(time, values, len(segments))


class Tuning:
    """Frequencies of the ring at zero mismatch, with the band and code for a target.

    The bands are measured at code 512 and one band at codes 0, 512 and
    1023. Another band's code curve is taken as the measured band's, scaled
    by the ratio of the two bands at code 512.
    """

    def __init__(self, bands, band_frequencies, band, codes, code_frequencies):
        self.bands = np.asarray(bands, dtype=float)
        self.logs = np.log(np.asarray(band_frequencies, dtype=float))
        self.band = band
        self.fit = np.polynomial.Polynomial.fit(codes, code_frequencies, 2)

    def scale(self, band):
        return math.exp(np.interp(band, self.bands, self.logs) - np.interp(self.band, self.bands, self.logs))

    def frequency(self, band, code):
        return self.scale(band) * self.fit(code)

    def code(self, band, target):
        """Code of a band that meets the target, or None.

        Every code is evaluated, because the roots of a nearly linear fit
        came out hundreds of megahertz wrong.
        """
        codes = np.arange(1024)
        values = self.frequency(band, codes)
        step = np.max(np.abs(np.diff(values)))
        miss = np.abs(values - target)
        if miss.min() > step:
            return None
        return int(codes[np.argmin(miss)])

    def setting(self, target):
        """The measured band if it meets the target, else the nearest band that does.

        A target beyond every band gives the end of the tuning range nearest it.
        """
        for band in sorted(range(BANDS), key=lambda band: abs(band - self.band)):
            code = self.code(band, target)
            if code is not None:
                return band, code
        return (BANDS - 1, 1023) if target > self.frequency(BANDS - 1, 1023) else (0, 0)


def tune(env, folder, flat, ring_ports):
    """Tuning of the ring at zero mismatch around the target."""
    spread = [0, 4, 8, 12, BANDS - 1]
    coarse = tuning_run(env, folder, "tune_bands", flat, ring_ports, [(band, 512) for band in spread])
    if np.any(np.diff(coarse) <= 0):
        raise BenchError("the ring's frequency does not rise with the band")
    guess = int(round(np.interp(math.log(TARGET), np.log(coarse), spread)))
    for _ in range(3):
        guess = min(max(guess, 0), BANDS - 1)
        codes = [0, 512, 1023]
        found = tuning_run(env, folder, f"tune_band{guess}", flat, ring_ports, [(guess, code) for code in codes])
        if found[0] <= TARGET <= found[-1]:
            return Tuning(spread, coarse, guess, codes, found)
        guess += 1 if TARGET > found[-1] else -1
    raise BenchError(f"{TARGET / 1e9:g} GHz lies outside the bands tried")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def rising_edges(env, time, values, phase, start_ps):
    rising = measure.crossings(time, values[phase], float(env["SIGNOFF_VDD"]) / 2, "rise")
    return rising[rising >= start_ps * 1e-12]


def free_run(env, folder, name, flat, ring_ports, band, code):
    """Spacing error, spacings and period of a free-running ring."""
    stop = START_PS + MEASURE_PS
    path, data = deck(env, folder, name, flat, controls(ring_ports, [(band, code)]), stop, list(PHASES))
    time, values = simulate(path, data, stop, list(PHASES))
    edges = [rising_edges(env, time, values, phase, START_PS) for phase in PHASES]
    try:
        return spacing_error(edges)
    except ValueError as error:
        try:
            frequency = measure.frequency(edges[0])
        except ValueError:
            frequency = None
        raise SpacingError(f"{name}: {error}", frequency) from None


def seed_run(env, folder, name, flat, ring_ports, tuning, band, code):
    """Free run of a seed after moving its band and code towards the target.

    The offsets move the frequency at the zero-mismatch setting, as
    calibration would then find, so a short run measures it and the setting
    is moved along the tuning curve. A spacing run that still misses the
    target by more than FREQUENCY_TOLERANCE is moved once more and repeated,
    and so is a first spacing run that does not settle, from the mean
    frequency of its ck0.
    Returns the spacing error, spacings, period, band and code.
    """
    stop = FREQUENCY_START_PS + FREQUENCY_PS
    path, data = deck(env, folder, f"{name}_frequency", flat, controls(ring_ports, [(band, code)]), stop, ["ck0"])
    time, values = simulate(path, data, stop, ["ck0"])
    edges = rising_edges(env, time, values, "ck0", FREQUENCY_START_PS)
    if len(edges) < 2:
        raise OutOfRange(f"{name}: {len(edges)} edges of ck0 in {FREQUENCY_PS} ps at band {band} code {code}")
    frequency = measure.frequency(edges)
    failure = None
    for attempt in range(2):
        ratio = frequency / tuning.frequency(band, code)
        moved = tuning.setting(TARGET / ratio)
        if attempt and moved == (band, code):
            break
        band, code = moved
        try:
            result = free_run(env, folder, name if attempt == 0 else f"{name}_again", flat, ring_ports, band, code)
        except SpacingError as error:
            if attempt or error.frequency is None:
                raise
            failure, frequency = error, error.frequency
            continue
        failure = None
        frequency = 1 / result[2]
        if abs(frequency / TARGET - 1) <= FREQUENCY_TOLERANCE:
            break
    if failure is not None:
        raise failure
    if abs(frequency / TARGET - 1) > RANGE_TOLERANCE:
        raise OutOfRange(f"{name}: {frequency / 1e9:.3f} GHz at band {band} code {code}, the nearest to the target")
    return (*result, band, code)


# ---------------------------------------------------------------------------
# Seeds measured and missed
# ---------------------------------------------------------------------------

class Miss:
    """A run that gave no spacing, with the kind of failure and its message."""

    def __init__(self, kind, reason):
        self.kind = kind
        self.reason = reason

    def __repr__(self):
        return f"Miss({self.kind!r}, {self.reason!r})"


def attempt(function, *arguments):
    """The result of a seed's or the nominal's run, or a Miss saying why there is none.

    Errors of the netlist, the files or the code are not misses and pass on.
    """
    try:
        return function(*arguments)
    except OutOfRange as error:
        return Miss("out of range", str(error))
    except SpacingError as error:
        return Miss("not settled", str(error))
    except (waves.IncompleteRun, RuntimeError) as error:
        return Miss("simulator failure", str(error))
    except mismatch.MismatchError:
        raise
    except (BenchError, ValueError) as error:
        return Miss("unreadable run", str(error))


def checked(name, result):
    """A run's spacing error, spacings and period in seconds, checked; raises ValueError."""
    try:
        error, means, period = result[:3]
        error, period = float(error), float(period)
        means = np.asarray(means, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: garbled result {result!r}") from None
    if means.shape != (4,) or not np.all(np.isfinite(means)) or not math.isfinite(error) or error < 0:
        raise ValueError(f"{name}: garbled result {result!r}")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"{name}: period {period} is not positive")
    return error, means, period


def figures(results, names):
    """Figures of the zero-mismatch run and the seeds, in ps and GHz.

    ``results`` maps "nominal" and each seed name to the spacing error,
    spacings and period of its run, or to a Miss. A seed's error is taken as
    a share of its own period and given at the target's period, because a
    seed that the bands cannot bring to the target runs a few percent off
    it. ``error_ps`` is the worst over the seeds measured. Raises KeyError
    for a seed with no entry and ValueError for a garbled one.
    """
    out = {}
    nominal = results["nominal"]
    if not isinstance(nominal, Miss):
        error, means, period = checked("nominal", nominal)
        out["frequency_ghz"] = 1e-9 / period
        out["nominal_error_ps"] = error * 1e12
        for label, value in zip(("0_90", "90_180", "180_270", "270_0"), means):
            out[f"nominal_spacing_{label}_ps"] = value * 1e12

    seeds = {name: results[name] for name in names}
    measured = [name for name in names if not isinstance(seeds[name], Miss)]
    out["seeds_measured"] = len(measured)
    out["seeds_missed"] = len(names) - len(measured)
    if not measured:
        return out
    checks = [checked(f"seed {name}", seeds[name]) for name in measured]
    raw = [error for error, _, _ in checks]
    periods = [period for _, _, period in checks]
    errors = [error / period / TARGET for error, period in zip(raw, periods)]
    frequencies = [1 / period for period in periods]
    worst = measure.worst_index(errors)
    out["error_ps"] = errors[worst] * 1e12
    out["seed_worst"] = names.index(measured[worst])
    out["error_mean_ps"] = float(np.mean(errors)) * 1e12
    out["error_raw_ps"] = max(raw) * 1e12
    out["seeds_off_target"] = sum(abs(frequency / TARGET - 1) > FREQUENCY_TOLERANCE for frequency in frequencies)
    out["seed_frequency_min_ghz"] = min(frequencies) * 1e-9
    out["seed_frequency_max_ghz"] = max(frequencies) * 1e-9
    return out


def seed_lines(results, names):
    """One comment line for each run: its setting, spacings and error, or its miss and reason."""
    width = max(len(name) for name in ["nominal", *names])
    lines = []
    for name in ["nominal", *names]:
        result = results[name]
        label = f"# {name:<{width}}"
        if isinstance(result, Miss):
            lines.append(f"{label}  missed, {result.kind}: {result.reason}")
            continue
        error, means, period = checked(name, result)
        setting = f"band {result[3]:2d} code {result[4]:4d}  " if len(result) == 5 else ""
        spacings = " ".join(f"{value * 1e12:6.2f}" for value in means)
        scale = 1.0 if name == "nominal" else 1 / period / TARGET
        steps = sorted({step for deck, step in RETRIED.items()
                        if deck == f"seed_{name}" or deck.startswith(f"seed_{name}_") or deck == name})
        retried = f"  retried at {', '.join(f'{step} ps' for step in steps)}" if steps else ""
        lines.append(f"{label}  {setting}{1e-9 / period:6.3f} GHz  spacings {spacings} ps"
                     f"  error {error * scale * 1e12:6.2f} ps{retried}")
    for deck, step in sorted(RETRIED.items()):
        if deck.startswith("tune_"):
            lines.append(f"# {deck} retried at {step} ps")
    return lines


def main():
    try:
        env = bench.environment(CELLS)
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
        ring_ports = ports_of(netlist, "ring")
        top = netlist + "\n" + "\n".join(circuit(ring_ports)) + "\n"
        nominal = "\n".join(mismatch.flatten(top)) + "\n"
        tuning = tune(env, folder, nominal, ring_ports)
        band, code = tuning.band, tuning.code(tuning.band, TARGET)
        if code is None:
            raise BenchError(f"no code of band {band} meets {TARGET / 1e9:g} GHz")

        names = mismatch.seed_names()
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {"nominal": pool.submit(attempt, free_run, env, folder, "nominal", nominal, ring_ports,
                                              band, code)}
            for name in names:
                flat = mismatch.offsets(top, name)[0]
                futures[name] = pool.submit(attempt, seed_run, env, folder, f"seed_{name}", flat, ring_ports,
                                            tuning, band, code)
            try:
                results = {name: future.result() for name, future in futures.items()}
            except Exception:
                for future in futures.values():
                    future.cancel()
                raise
        out = {"band": band, "code": code, "retried_runs": len(RETRIED), **figures(results, names)}
        lines = seed_lines(results, names)
    except (BenchError, mismatch.MismatchError, waves.IncompleteRun, RuntimeError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return report(out, lines, results, names)


def report(out, lines, results, names):
    """Print the runs and figures; the status fails when any run was missed.

    A missed seed fails the row even though error_ps is printed, since the
    worst over the seeds measured can lie below the worst over them all.
    """
    missed = [name for name in ["nominal", *names] if isinstance(results[name], Miss)]

    if missed:
        print(f"# {len(missed)} of {len(names) + 1} runs missed ({', '.join(missed)}), so the row fails "
              f"and error_ps is the worst of the {out['seeds_measured']} seeds measured")
    for line in lines:
        print(line)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for name in missed:
        print(f"Error: {name} missed, {results[name].kind}: {results[name].reason}", file=sys.stderr)
    if missed:
        print(f"Error: {out['seeds_missed']} of {len(names)} seeds missed, so error_ps is the worst of "
              f"{out['seeds_measured']} only", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    bench.run(main)
