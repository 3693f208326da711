#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# inject.py: injection strength and lock range of the main ring
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hawq import bench, measure, ringrun, spice, waves  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CELLS = ("refbuf", "pulsegen", "ring", "div8", "bbpd", "bias", "outbuf")
RATIO = 8
F_OUT = 4.0e9

# Reference and loads, as in the loop bench
REF_CM = 0.375
REF_SWING = 0.10           # each leg, so 200 mV peak differential
REF_RAMP = 50e-12
SOURCE_OHMS = 50
LANE_LOAD = 40e-15
WORD_LOAD = 1e-15          # logic pin on ckword
DECISION_LOAD = 0.62e-15   # logic pin on dec, the loop bench's figure at ff
DRIVE_OHMS = 1000          # output resistance of a logic output
GRID = 1e-12               # every breakpoint on it, see reference_pwl

# Schedule
RESET = 4e-9               # divider reset released
FIRST_EDGE = 1e-9
FREE_FROM = 6e-9           # start-up left out
INJECT_AT = 14e-9          # injection enabled, free-running window ends
SKIPPED = 2                # reference cycles after the enable
PULSES = 20                # pulses measured in each run
FREE_DRIFT = 1e-3          # largest change of the free-running frequency
MAX_STEP = 2e-12           # 5 ps lost convergence, or accuracy with Gear

# Detune and correction curve
# A chirp slow enough to put the first slip within 5% of the lock edge takes
# about 1000 reference cycles (Adler's map), some 3 CPU hours here. The ring
# is run instead at a detune beyond any lock range expected, 2.345% either
# way, where it slips through every phase in a few cycles. Each pulse's correction
# is read against the phase at which it hit, and the lock edges are the
# detunes that the largest and the smallest correction just cancel. The run
# above an eighth of the ring's own frequency lingers near the largest
# correction, the one below near the smallest, so each run gives one edge
# finely.
# At 2.5% the ring slips exactly 0.2 of a period a pulse, so the phases at
# the pulses repeated every 5 pulses and the run above missed the largest
# correction at tt. At 2.345% a pulse lands 0.1876 of a period later each
# time, and 20 pulses leave no gap over 0.064 of a period, the ring's own
# correction aside.
DETUNE = 0.02345
HARMONICS = 5
SETTLED_SHARE = 0.5        # of a reference period, past the pulse's transient
FIT_RESIDUAL = 0.1         # of the half span of the curve
RAW_MARGIN = 0.1           # fitted extreme against the sampled one
LEAST_PULSE = 0.1          # V, peak below which no pulse is judged



# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def reference_edges(frequency, stop, first=FIRST_EDGE):
    """Rising and falling reference edges up to stop, each rounded to the 1 ps grid.

    Edges alternate, rising first. Each is rounded on its own, so the
    rounding never builds up.
    """
    if not (frequency > 0 and stop > first):
        raise ValueError(f"frequency {frequency} or stop {stop} s is not positive")
    count = int(math.floor((stop - first) * 2 * frequency)) + 1
    edges = first + np.arange(count) * 0.5 / frequency
    return np.round(edges / GRID) * GRID


def reference_pwl(edges, stop):
    """PWL points of the two reference legs, rising at even edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0 or np.any(np.diff(edges) <= REF_RAMP) or edges[0] < REF_RAMP:
        raise ValueError("reference edges closer than their ramp")
    # Breakpoints off the 1 ps grid made ngspice collapse its time step.
    ramp = round(REF_RAMP / 2 / GRID)
    times, levels = [0.0], [-1.0]
    level = -1.0
    for edge in edges:
        middle = round(edge / GRID)
        times += [(middle - ramp) * GRID, (middle + ramp) * GRID]
        levels += [level, -level]
        level = -level
    times.append(max(stop, times[-1]) + 1e-9)
    levels.append(level)
    plus = " ".join(f"{t:.6e} {REF_CM + REF_SWING * s:.4f}" for t, s in zip(times, levels))
    minus = " ".join(f"{t:.6e} {REF_CM - REF_SWING * s:.4f}" for t, s in zip(times, levels))
    return plus, minus


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def driven(net, high):
    """A static control, driven as a logic output drives it."""
    return f"Rdrv_{net} {'high' if high else '0'} {net} {DRIVE_OHMS}"


def inject_deck(path, header, netlist, codes, frequency, stop, max_step=MAX_STEP, method="trap xmu=0.45"):
    band, code = codes
    plus, minus = reference_pwl(reference_edges(frequency, stop), stop)
    controls = [driven(f"range{bit}", (ringrun.RANGE >> bit) & 1) for bit in range(2)]
    controls += [driven(f"band{bit}", (band >> bit) & 1) for bit in range(4)]
    controls += [driven(f"code{bit}", (code >> bit) & 1) for bit in range(10)]
    controls += [driven(net, False) for net in ("quad1", "quad0", "det_sel", *(f"det{bit}" for bit in range(9)))]
    bands = " ".join(f"band{bit}" for bit in range(3, -1, -1))
    bits = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    detunes = " ".join(f"det{bit}" for bit in range(8, -1, -1))
    data = path.with_suffix(".txt")
    deck = f"""main ring injected in quadrant 0, band {band}, code {code}, reference {frequency / 1e6:.4f} MHz
.include {header}
.include {netlist}

* supply, enable, divider reset and injection enable
Vdd      vdd     0 {{vdd}}
Ven      en      0 {{vdd}}
Vrst     rst_drive 0 PWL(0 {{vdd}} {RESET:.3e} {{vdd}} {RESET + 20e-12:.3e} 0)
Vinj_en  inj_drive 0 PWL(0 0 {INJECT_AT:.3e} 0 {INJECT_AT + 20e-12:.3e} {{vdd}})
Rdrv_rst rst_drive div_rst {DRIVE_OHMS}
Rdrv_inj inj_drive inj_en  {DRIVE_OHMS}

* controls
* Each control goes through a resistor. With a voltage source on every gate
* net, ngspice 45 lost convergence for good just after some reference edges,
* whatever the method, step or iteration limit.
Vhigh    high    0 {{vdd}}
{chr(10).join(controls)}

* reference legs through 50 ohm
Vrefp    refp_s 0 PWL({plus})
Vrefn    refn_s 0 PWL({minus})
Rrefp    refp_s refp {SOURCE_OHMS}
Rrefn    refn_s refn {SOURCE_OHMS}

* reference path, main ring and its loads in the IP
Xbias     nbias pbias en vdd 0 bias
Xrefbuf   refp refn ref refb nbias vdd 0 refbuf
Xpulsegen ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd 0 pulsegen
Xring     inj_ip inj_in inj_qp inj_qn ip in qp qn tapp tapn range1 range0 {bands} {bits} {detunes} det_sel en
+         nbias pbias vdd 0 ring
Xbuf_0    ip ck0   vdd 0 outbuf
Xbuf_90   qp ck90  vdd 0 outbuf
Xbuf_180  in ck180 vdd 0 outbuf
Xbuf_270  qn ck270 vdd 0 outbuf
Cl0       ck0   0 {LANE_LOAD}
Cl90      ck90  0 {LANE_LOAD}
Cl180     ck180 0 {LANE_LOAD}
Cl270     ck270 0 {LANE_LOAD}
Xdiv      ip in ckword ckwordb div_rst vdd 0 div8
Cword     ckword 0 {WORD_LOAD}
Xbbpd     tapp tapn pck dec decb vdd 0 bbpd
Cwordb    ckwordb 0 {{cwire*cscale}}

* detector outputs, a logic pin each
Cdec      dec  0 {DECISION_LOAD}
Cdecb     decb 0 {DECISION_LOAD}

* The ring starts from an initial imbalance of its I half, taken with the
* supply already up, and every other node starts at zero.
.ic v(ip)={{vdd}} v(in)=0

* Trapezoidal steps of at most 2 ps. Gear steps of 5 ps ran through but moved
* the ring's frequency by 0.8% against 1 ps (doc/notes/inject_ff_time_step.rst).
.option method={method} chgtol=1e-16 itl4=100
.control
set wr_singlescale
save v(refp) v(refn) v(ip) v(in) v(inj_ip) v(pck)
tran 1p {stop * 1e9:.3f}n 0 {max_step:.3g} uic
wrdata {data} v(refp) v(refn) v(ip) v(in) v(inj_ip) v(pck)
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""
    body, control = deck.split(".control", 1)
    path.write_text("\n".join(spice.wrap(line) for line in body.splitlines()) + "\n.control" + control)
    return path, data


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def free_period(out_edges, start, stop, drift=FREE_DRIFT):
    """Output period between start and stop, by a straight line through the edges.

    The line averages out the ripple that the reference's own edges put on
    the ring. Raises if the two halves of the window differ by more than
    ``drift`` as a share of the frequency.
    """
    edges = np.asarray(out_edges, dtype=float)
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) < 8:
        raise BenchError(f"{len(edges)} output edges between {start:.3g} and {stop:.3g} s: "
                         "the ring does not run")
    half = len(edges) // 2
    early = np.polyfit(np.arange(half + 1), edges[:half + 1], 1)[0]
    late = np.polyfit(np.arange(len(edges) - half), edges[half:], 1)[0]
    if abs(early / late - 1) > drift:
        raise BenchError(f"free-running frequency moved from {1 / early / 1e9:.4f} to "
                         f"{1 / late / 1e9:.4f} GHz within its window")
    return float(np.polyfit(np.arange(len(edges)), edges, 1)[0])


def pulse_corrections(ref_edges, out_edges, period, settled=SETTLED_SHARE):
    """Phase at each pulse and the correction that the pulse made, both in seconds.

    The ring's edges in the last part of each reference period, from the
    share ``settled`` of it on, are past the pulse's transient and fix its
    phase by a line of slope ``period`` through them, numbered as they come.
    The phase at a pulse is the delay of that line's edges behind the
    reference edge, wrapped into one period, and the correction is how far
    the pulse moved the line earlier. Returns both for every reference edge
    but the first and the last.
    """
    ref = np.asarray(ref_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    if len(ref) < 3 or not np.all(np.diff(ref) > 0):
        raise ValueError("at least 3 rising reference edges in order are needed")
    if not (period > 0 and 0 < settled < 1):
        raise ValueError(f"period {period} or settled share {settled} out of range")
    lines = []
    for start, end in zip(ref[:-1], ref[1:]):
        begin, stop = np.searchsorted(out, [start + settled * (end - start), end])
        if stop - begin < 2:
            raise ValueError(f"{stop - begin} output edges in the settled part of the reference period "
                             f"at {start:.6g} s")
        lines.append(np.mean(out[begin:stop] - np.arange(begin, stop) * period))
    lines = np.array(lines)
    corrections = lines[:-1] - lines[1:]
    phases = np.mod(lines[:-1] - ref[1:-1], period)
    return phases, corrections


def pulse_shape(time, pulse, clock, ref_edges, start):
    """Width, peak, delay and detector clock skew of the pulses after start.

    Both edges are read at half the pulse's own peak, so a pulse that falls
    short of the supply keeps a true width. The delay runs from the
    reference crossing before each pulse to its rising edge, and the skew
    from the pulse centre to the nearest rising edge of the clock at half
    its own peak. Returns seconds, volts, seconds and seconds, as means.
    """
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    keep = time >= start
    if not np.any(keep):
        raise ValueError(f"no samples after {start:.6g} s")
    peak = float(np.max(pulse[keep]))
    if not peak > LEAST_PULSE:
        raise ValueError(f"pulse peak {peak:.3f} V after {start:.6g} s: no pulse")
    rises = measure.crossings(time, pulse, peak / 2, "rise")
    falls = measure.crossings(time, pulse, peak / 2, "fall")
    rises = rises[rises >= start]
    ref = np.asarray(ref_edges, dtype=float)
    widths, delays, centres = [], [], []
    for rise in rises:
        later, earlier = falls[falls > rise], ref[ref <= rise]
        if len(later) == 0 or len(earlier) == 0:
            continue
        widths.append(later[0] - rise)
        delays.append(rise - earlier[-1])
        centres.append((rise + later[0]) / 2)
    if len(widths) < 2:
        raise ValueError(f"{len(widths)} whole pulses after {start:.6g} s")
    clock = np.asarray(clock, dtype=float)
    clock_top = float(np.max(clock[keep]))
    clock_rises = measure.crossings(time, clock, clock_top / 2, "rise")
    if len(clock_rises) == 0:
        raise ValueError("the detector clock never rises")
    skews = [clock_rises[np.argmin(np.abs(clock_rises - centre))] - centre for centre in centres]
    return float(np.mean(widths)), peak, float(np.mean(delays)), float(np.mean(skews))


def cycles_slipped(ref_edges, out_edges, ratio=RATIO):
    """Output cycles gained on the reference between its first and last edge."""
    ref = np.asarray(ref_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    if len(ref) < 2 or not (np.all(np.isfinite(ref)) and np.all(np.isfinite(out))):
        raise ValueError("too few or garbled edges")
    count = np.count_nonzero((out >= ref[0]) & (out < ref[-1]))
    return int(count - ratio * (len(ref) - 1))


def fit_curve(phases, corrections, period, harmonics=HARMONICS):
    """Fourier coefficients of the correction against the phase at the pulse.

    Returns the coefficients (constant, then cosine and sine of each
    harmonic) and the rms residual.
    """
    phases = np.asarray(phases, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if phases.shape != corrections.shape or phases.ndim != 1:
        raise ValueError("phases and corrections must be two lists of the same length")
    if len(phases) < 2 * (2 * harmonics + 1):
        raise ValueError(f"{len(phases)} pulses, too few to fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(corrections))):
        raise ValueError("phase or correction is not finite")
    matrix = basis(phases, period, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, corrections, rcond=None)
    residual = corrections - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def basis(phases, period, harmonics):
    angle = 2 * math.pi * np.asarray(phases, dtype=float) / period
    columns = [np.ones_like(angle)]
    for number in range(1, harmonics + 1):
        columns += [np.cos(number * angle), np.sin(number * angle)]
    return np.column_stack(columns)


def curve(coefficients, phases, period):
    harmonics = (len(coefficients) - 1) // 2
    return basis(phases, period, harmonics) @ coefficients


def extremes(coefficients, period, points=3600):
    """Largest and smallest correction of the fitted curve, with their phases."""
    grid = np.arange(points) * period / points
    values = curve(coefficients, grid, period)
    high, low = int(np.argmax(values)), int(np.argmin(values))
    return float(values[high]), float(grid[high]), float(values[low]), float(grid[low])


def lock_edges(period, largest, smallest, ratio=RATIO):
    """Reference frequencies at the two slip onsets.

    In lock the pulse cancels the ring's drift over one reference period, so
    ratio * period - reference period = correction, and each edge is where
    an extreme of the curve just does.
    """
    if not (period > 0 and largest > smallest):
        raise ValueError("the period must be positive and the largest correction above the smallest")
    if not largest < ratio * period:
        raise ValueError(f"correction {largest:.3g} s exceeds {ratio} output periods")
    return 1 / (ratio * period - largest), 1 / (ratio * period - smallest)


def lock_range(f_up, f_down):
    """Lock range as a share of the frequency, and the centre, from the two onsets."""
    if not (f_up > 0 and f_down > 0):
        raise ValueError("onset frequencies must be positive")
    if f_up <= f_down:
        raise ValueError(f"upward onset {f_up:.6g} Hz is not above the downward onset {f_down:.6g} Hz")
    return (f_up - f_down) / (f_up + f_down), (f_up + f_down) / 2


def strength(share, ratio=RATIO):
    """Largest phase correction of one pulse, one pulse every ``ratio`` output cycles."""
    if not share > 0:
        raise ValueError(f"lock range {share} is not positive")
    return 2 * math.pi * ratio * share


def locked_phase(coefficients, period, correction, points=3600):
    """Phase at the pulse where the ring locks with the given correction.

    Lock is stable where the correction rises with the phase, so the phase
    is sought on the rising side of the curve, from its smallest value to
    its largest. Returns None outside the lock range.
    """
    _, high, _, low = extremes(coefficients, period, points)
    span = np.mod(high - low, period)
    grid = low + np.linspace(0, span, points)
    values = curve(coefficients, grid, period)
    above = np.nonzero(values >= correction)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    index = int(above[0])
    share = (correction - values[index - 1]) / (values[index] - values[index - 1])
    return float(grid[index - 1] + share * (grid[index] - grid[index - 1]))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def free_running(folder, header, netlist, codes, max_step=MAX_STEP):
    """The ring's free-running frequency in the injection deck, before any pulse."""
    deck, data = inject_deck(folder / "inject_free.cir", header, netlist, codes, F_OUT / RATIO, INJECT_AT,
                             max_step)
    spice.run(deck, deck.with_suffix(".log"), INJECT_AT)
    time, values = waves.read_wrdata(data, ["refp", "refn", "ip", "in", "inj_ip", "pck"])
    edges = measure.crossings(time, values["ip"] - values["in"], 0.0, "rise")
    return 1 / free_period(edges, FREE_FROM, INJECT_AT)


def run_detuned(folder, header, netlist, codes, name, direction, centre, max_step=MAX_STEP):
    """One run with the reference detuned from centre/8; returns its data file."""
    frequency = centre / RATIO * (1 + direction * DETUNE)
    stop = INJECT_AT + (SKIPPED + PULSES + 2) / frequency
    deck, data = inject_deck(folder / f"inject_{name}.cir", header, netlist, codes, frequency, stop, max_step)
    try:
        spice.run(deck, deck.with_suffix(".log"), stop)
        return data, "trap"
    except RuntimeError:
        if "Timestep too small" not in deck.with_suffix(".log").read_text():
            raise
    # At ff the trapezoidal rule loses its step at bbpd B's decisions
    # (doc/notes/inject_ff_time_step.rst); Gear's rule at the same step runs.
    deck, data = inject_deck(folder / f"inject_{name}_gear.cir", header, netlist, codes, frequency, stop,
                             max_step, "gear maxord=2")
    spice.run(deck, deck.with_suffix(".log"), stop)
    return data, "gear"


def detuned_runs(folder, header, netlist, codes, centre, jobs=1, max_step=MAX_STEP):
    """The ring with its reference above and below centre/8."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(run_detuned, folder, header, netlist, codes, name, direction, centre,
                                     max_step)
                   for name, direction in (("up", 1), ("down", -1))}
        return {name: future.result() for name, future in futures.items()}


def analyse_run(data, name):
    direction = 1 if name == "up" else -1
    # the ring's own crossings, on which the lock acts
    time, values = waves.read_wrdata(data, ["refp", "refn", "ip", "in", "inj_ip", "pck"])
    ref_edges = measure.crossings(time, values["refp"] - values["refn"], 0.0, "rise")
    out_edges = measure.crossings(time, values["ip"] - values["in"], 0.0, "rise")
    period = free_period(out_edges, FREE_FROM, INJECT_AT)
    first = int(np.searchsorted(ref_edges, INJECT_AT)) + SKIPPED
    if len(ref_edges) - first < PULSES:
        raise BenchError(f"{name} run: {len(ref_edges) - first} reference edges after the enable, "
                         f"{PULSES} needed")
    phases, corrections = pulse_corrections(ref_edges[first:], out_edges, period)
    # A reference faster than the ring's eighth leaves the ring losing cycles.
    if -direction * cycles_slipped(ref_edges[first:], out_edges) < 1:
        raise BenchError(f"{name} run: no slip at {DETUNE:.1%} detune, so the lock range "
                         "reaches beyond the sweep")
    shape = pulse_shape(time, values["inj_ip"], values["pck"], ref_edges, ref_edges[first])
    return period, phases, corrections, shape


def write_curve(path, samples, coefficients, period):
    rows = [(name, phase / period * 360, correction / period * 360)
            for name, (phases, corrections) in samples.items()
            for phase, correction in zip(phases, corrections)]
    grid = np.arange(72) * period / 72
    rows += [("fit", phase / period * 360, value / period * 360)
             for phase, value in zip(grid, curve(coefficients, grid, period))]
    with open(path, "w") as stream:
        stream.write("source,pulse_phase_deg,correction_deg\n")
        stream.writelines(f"{name},{phase:.3f},{value:.4f}\n" for name, phase, value in rows)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def environment():
    env = bench.environment(CELLS, ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    return pathlib.Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", help="band,code in place of the search")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1, help="simulations at once")
    parser.add_argument("--step-ps", type=float, default=MAX_STEP * 1e12, help="largest time step")
    options = parser.parse_args()
    folder, header, netlist = environment()

    if options.codes:
        codes = tuple(int(value) for value in options.codes.split(","))
    else:
        codes = ringrun.codes_for(folder, header, netlist, F_OUT)
    print(f"band = {codes[0]}")
    print(f"code = {codes[1]}")

    # Correction curve from both runs
    # The band and code come from the ring's own tuning deck, which ran 0.7%
    # from the injection deck at ss, so the detune is set from this deck's own
    # free-running frequency.
    step = options.step_ps * 1e-12
    centre = free_running(folder, header, netlist, codes, step)
    print(f"free_start_ghz = {centre / 1e9:.5f}")
    runs = detuned_runs(folder, header, netlist, codes, centre, options.jobs, step)
    print(f"gear_runs = {sum(method == 'gear' for _, method in runs.values())}")
    found = {name: analyse_run(path, name) for name, (path, _) in runs.items()}
    periods = [period for period, _, _, _ in found.values()]
    if abs(periods[0] / periods[1] - 1) > FREE_DRIFT:
        raise BenchError(f"the two runs' free-running periods differ by {periods[0] / periods[1] - 1:.2%}")
    period = float(np.mean(periods))
    samples = {name: (phases, corrections) for name, (_, phases, corrections, _) in found.items()}
    phases = np.concatenate([phases for phases, _ in samples.values()])
    corrections = np.concatenate([corrections for _, corrections in samples.values()])
    coefficients, residual = fit_curve(phases, corrections, period)
    largest, high, smallest, low = extremes(coefficients, period)
    write_curve(folder / "inject_curve.csv", samples, coefficients, period)

    # Fit against the samples
    half = (largest - smallest) / 2
    if residual > FIT_RESIDUAL * half:
        raise BenchError(f"the correction is no function of the phase at the pulse: rms residual "
                         f"{residual * 1e12:.2f} ps against a half span of {half * 1e12:.2f} ps")
    sampled = (samples["up"][1].max(), samples["down"][1].min())
    if abs(sampled[0] - largest) > RAW_MARGIN * half or abs(sampled[1] - smallest) > RAW_MARGIN * half:
        raise BenchError(f"fitted extremes {largest * 1e12:.2f} and {smallest * 1e12:.2f} ps stray from "
                         f"the sampled {sampled[0] * 1e12:.2f} and {sampled[1] * 1e12:.2f} ps")

    # Figures
    f_up, f_down = lock_edges(period, largest, smallest)
    share, centre = lock_range(f_up, f_down)
    print(f"free_ghz = {1 / period / 1e9:.5f}")
    print(f"lock_up_mhz = {f_up / 1e6:.4f}")
    print(f"lock_down_mhz = {f_down / 1e6:.4f}")
    print(f"lock_centre_offset_pct = {(centre * RATIO * period - 1) * 100:.4f}")
    print(f"lock_range_pct = {share * 100:.4f}")
    print(f"a_rad = {strength(share):.4f}")
    print(f"curve_residual_pct = {residual / half * 100:.2f}")
    print(f"pulse_phase_span_deg = {np.mod(high - low, period) / period * 360:.2f}")

    # Pulse at the ring's injection input
    shapes = np.array([shape for _, _, _, shape in found.values()])
    width, _, delay, skew = shapes.mean(axis=0)
    print(f"inj_width_ps = {width * 1e12:.2f}")
    print(f"inj_peak_v = {shapes[:, 1].min():.4f}")
    print(f"inj_delay_ps = {delay * 1e12:.2f}")
    print(f"pck_skew_ps = {skew * 1e12:.2f}")

    # Phase at the pulse at half the lock range either way
    middle = (largest + smallest) / 2
    phases = [locked_phase(coefficients, period, middle + share_of_half * half) for share_of_half in (0, 0.5, -0.5)]
    if None in phases:
        raise BenchError("the fitted curve has no locked phase at half the lock range")
    print(f"pulse_phase_half_up_deg = {(phases[1] - phases[0]) / period * 360:.2f}")
    print(f"pulse_phase_half_down_deg = {(phases[2] - phases[0]) / period * 360:.2f}")


if __name__ == "__main__":
    bench.run(main, "inject", (BenchError, RuntimeError, ValueError))
