#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py: block characterisation and random jitter of the model
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import inject  # noqa: E402
from hawq import bench, measure, model, ringrun, spice, waves  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CELLS = ("refbuf", "pulsegen", "ring", "div8", "bbpd", "bias", "outbuf")
F_OUT = 4.0e9
F_REF = F_OUT / model.RATIO
RANGE = 1                  # current range searched, when the ring has one
LANE_LOAD = "40f"
DETECTOR_PIN = "0.5f"
LOGIC_PIN = "1f"
GRID = 1e-12               # every breakpoint on it

# Tuning runs
START = 4.5e-9             # power-up and start-up; at ss the ring runs fast until 4 ns
BAND_SPAN = 2.0e-9
BAND_SETTLE = 0.9e-9       # an open bank switch node drifts after a band step
CODE_SPAN_TIME = 1.4e-9
CODE_SETTLE = 0.6e-9       # the tail node settles slowly after 128 codes
SUPPLY_SPAN = 1.6e-9
SUPPLY_SETTLE = 0.8e-9     # the bias cell settles after a supply step
SCAN_BANDS = (8, 12, 15)
SCAN_CODES = (512, 768)
CODE_SPAN = 128            # codes either side of the guess
SUPPLY_STEP = 0.05
SETTLED_DRIFT = 0.01       # between the halves of a span's window
CODE_ROOM = (96, 927)      # a guess outside moves to the next band

# Kicks for the impulse sensitivity
KICKS = 12
KICK_SPACING = 3 + 5 / 12  # periods; 5 and 12 share no factor, so the phases spread
KICK_CHARGE = 0.2e-15      # shifts of a few ps, well inside the linear range
KICK_HALF_WIDTH = 2e-12
FREE_WINDOW = 2.3e-9         # before the first kick
KICK_START = 6.0e-9          # free window's start; at ss the ring still moved by 0.36% from 4.5 to 6.8 ns
SETTLE_SHARE = 1.5         # periods after a kick before its shift is read
KICK_STEP = 1e-12

# Noise at the cycle's bias points
BIAS_POINTS = 16
NOISE_POINTS = "dec 4 1e5 3.2e10"
WHITE_BELOW = 3.2e8
SPLIT_POINTS = "dec 1 1e7 1e8"   # per-device totals over the flat part
SPLIT_EVERY = 4                  # bias points with per-device totals, which cost CPU time
GROUPS = {                       # first match wins
    "bias": r"xbias\.",
    "stages": r"xring\.xstage_",
    "tail_and_dacs": r"xring\.",
    "other": r".",
}

# Injection run, cheaper than the injection bench
# The pulses come every 3 7/16 ring periods rather than every 8, which the
# ring's amplitude outlasts (as after the kicks), and walk through the cycle
# in 7/16 steps; a run at 8 periods gave the same curve at tt.
# At ss the ring's bias settles until about 6 ns, and its frequency fell by
# 0.6% over a window from 4.5 ns, so the window starts at 6 ns.
INJECT_FREE = (6e-9, 8.5e-9)
INJECT_AT = 8.5e-9
INJECT_SPACING = 3 + 7 / 16
INJECT_PULSES = 20
INJECT_SKIPPED = 2
INJECT_SETTLED = 0.4       # of the pulse spacing, about a period after the pulse
AMPLIFIER = "xrefbuf.amp_a" # the reference buffer's slow node
LARGEST_GAP = 0.2          # UI of the cycle that no pulse may leave unsampled
HARMONICS = 4
FIT_RESIDUAL = 0.15        # of the half span of the curve

# Jitter
DETUNES = np.round(np.linspace(-0.35, 0.65, 9), 3)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def ring_ports(netlist):
    """Port names of the ring subcircuit, continuation lines joined."""
    text = pathlib.Path(netlist).read_text().lower().replace("\n+", " ")
    match = re.search(r"^\s*\.subckt\s+ring\s+([^\n]*)", text, re.M)
    if not match:
        raise BenchError(f"netlist {netlist} has no subcircuit ring")
    return match.group(1).split()


def signed_detune(detune, width):
    """Detune on the ring's det bus: sign in the top bit (1 is slower), magnitude below."""
    largest = (1 << (width - 1)) - 1
    if abs(detune) > largest:
        raise BenchError(f"detune {detune} is beyond the {width - 1} magnitude bits")
    return ((1 << (width - 1)) | -detune) if detune < 0 else detune


def detune_width(ports):
    return sum(1 for port in ports if re.fullmatch(r"det\d+", port))


def ring_instance(name, ports, nets):
    """One instance of the ring; every ring of this bench is made here.

    ``nets`` maps a port to its net. Every other port goes to the net of its
    own name, vss to ground, so the bench follows the ring's port list.
    """
    connections = [nets.get(port, "0" if port == "vss" else port) for port in ports]
    return spice.wrap(f"{name} {' '.join(connections)} ring")


def ring_with_loads(ports, nets):
    """The ring with the loads it has in the IP."""
    return [
        "Xbias nbias pbias en vdd 0 bias",
        ring_instance("Xring", ports, nets),
        "Xbuf_0   ip ck0   vdd 0 outbuf",
        "Xbuf_90  qp ck90  vdd 0 outbuf",
        "Xbuf_180 in ck180 vdd 0 outbuf",
        "Xbuf_270 qn ck270 vdd 0 outbuf",
        f"Clane_0   ck0   0 {LANE_LOAD}",
        f"Clane_90  ck90  0 {LANE_LOAD}",
        f"Clane_180 ck180 0 {LANE_LOAD}",
        f"Clane_270 ck270 0 {LANE_LOAD}",
        "Xdiv ip in ckl cklb 0 vdd 0 div8",
        f"Cckl ckl 0 {LOGIC_PIN}",
        "Xbbpd tapp tapn 0 dec decb vdd 0 bbpd",
    ]


def bus_sources(ports, controls, starts):
    """PWL sources holding band, code, range and det from each start time on."""
    width = detune_width(ports)
    fields = {
        "band": [c["band"] for c in controls],
        "code": [c["code"] for c in controls],
        "range": [c.get("range", RANGE) for c in controls],
        "det": [signed_detune(c.get("detune", 0), width) for c in controls],
    }
    lines = []
    for field, values in fields.items():
        bits = sorted(int(port[len(field):]) for port in ports if re.fullmatch(rf"{field}\d+", port))
        for bit in bits:
            levels = ["{vdd}" if (int(value) >> bit) & 1 else "0" for value in values]
            points = [f"0 {levels[0]}"]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    points += [f"{starts[index]:.6e} {levels[index - 1]}",
                               f"{starts[index] + 10 * GRID:.6e} {levels[index]}"]
            lines.append(f"V{field}{bit} {field}{bit} 0 PWL({' '.join(points)})")
    return lines


def bus_levels(ports, control):
    """DC sources holding band, code, range and det at one control's values."""
    width = detune_width(ports)
    values = {"band": control["band"], "code": control["code"], "range": control.get("range", RANGE),
              "det": signed_detune(control.get("detune", 0), width)}
    lines = []
    for port in ports:
        match = re.fullmatch(r"(band|code|range|det)(\d+)", port)
        if match:
            level = "{vdd}" if (values[match.group(1)] >> int(match.group(2))) & 1 else "0"
            lines.append(f"V{port} {port} 0 {level}")
    return lines


def supply_source(scales, starts):
    """Supply ramped from zero, then scaled from each start time on."""
    points = ["0 0", f"{ringrun.RAMP:.6e} {{vdd*{scales[0]}}}"]
    for index in range(1, len(scales)):
        if scales[index] != scales[index - 1]:
            points += [f"{starts[index]:.6e} {{vdd*{scales[index - 1]}}}",
                       f"{starts[index] + 10 * GRID:.6e} {{vdd*{scales[index]}}}"]
    return f"Vdd vdd 0 PWL({' '.join(points)})"


def finish(lines, saved, data, stop, step_max, step=GRID):
    lines += [
        ".option method=trap",
        ".control",
        f"save {' '.join(saved)}",
        f"tran {step:.3e} {stop:.6e} 0 {step_max:.3e} uic",
        f"wrdata {data} {' '.join(saved)}",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Tuning
# ---------------------------------------------------------------------------

class Span:
    """Controls and supply scale held for a time, read after a settling time."""

    def __init__(self, control, length, settle, scale=1.0):
        self.control, self.length, self.settle, self.scale = control, length, settle, scale


def tuning_run(folder, name, header, netlist, ports, spans):
    """Frequency over the settled part of each span; the first also starts the ring."""
    starts = np.concatenate([[0.0], np.cumsum([span.length for span in spans])])
    stop = float(starts[-1])
    data = folder / f"{name}.txt"
    lines = [
        f"ring tuning at stepped controls, {name}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply, enable and control buses",
        supply_source([span.scale for span in spans], starts),
        f"Ven en 0 PWL(0 0 {ringrun.RAMP:.6e} {{vdd}})",
        "Vdet_sel det_sel 0 0",
        *bus_sources(ports, [span.control for span in spans], starts),
        "",
        "* ring with its loads",
        *ring_with_loads(ports, {"inj_ip": "0", "inj_in": "0", "inj_qp": "0", "inj_qn": "0"}),
        f"Ikick 0 ip PULSE(0 {ringrun.KICK_AMPS} {ringrun.KICK_AT:.6e} 10p 10p 20p 1)",
    ]
    deck = folder / f"{name}.cir"
    deck.write_text(finish(lines, ["v(ip)", "v(in)"], data, stop, 2e-12))
    spice.run(deck, deck.with_suffix(".log"), stop)
    time, values = waves.read_wrdata(data, ["ip", "in"])
    return span_frequencies(time, values["ip"] - values["in"], spans, starts)


def span_frequencies(time, differential, spans, starts):
    """Frequency from the rising crossings in the settled part of each span."""
    edges = measure.crossings(time, differential, 0.0, "rise")
    frequencies = []
    for span, start in zip(spans, starts):
        window = edges[(edges >= start + span.settle) & (edges < start + span.length)]
        keep = (time >= start + span.settle) & (time < start + span.length)
        swing = np.ptp(differential[keep]) if np.any(keep) else 0.0
        if swing < ringrun.LEAST_SWING or len(window) < 3:
            raise BenchError(f"span {span.control} gave {len(window)} edges and {swing * 1e3:.1f} mV "
                             "of swing: the ring does not oscillate")
        half = len(window) // 2
        early, late = measure.frequency(window[:half + 1]), measure.frequency(window[half:])
        if abs(early / late - 1) > SETTLED_DRIFT:
            raise BenchError(f"span {span.control} moved from {early / 1e9:.4f} to {late / 1e9:.4f} GHz "
                             "within its window: the ring has not settled")
        frequencies.append(measure.frequency(window))
    return np.array(frequencies)


def band_table(bands, frequencies, count=16):
    """Frequency at code 512 of every band, with 1/f quadratic in the band."""
    fit = np.polyfit(bands, 1 / np.asarray(frequencies), min(2, len(bands) - 1))
    return 1 / np.polyval(fit, np.arange(count))


def code_guess(frequency_512, relative_gain, target=F_OUT):
    """Code for the target from code 512's frequency and the relative DAC gain per LSB."""
    return int(round(512 + math.log(target / frequency_512) / relative_gain))


def find_tuning(folder, header, netlist, ports, vdd):
    """Band, code and tuning of the ring near the target."""
    # bands at code 512, the first span starting the ring
    middle = SCAN_BANDS[1]
    spans = [Span({"band": band, "code": 512}, BAND_SPAN, BAND_SETTLE) for band in SCAN_BANDS]
    spans[0].length += START
    spans[0].settle += START
    spans.append(Span({"band": middle, "code": SCAN_CODES[1]}, CODE_SPAN_TIME, CODE_SETTLE))
    scan = tuning_run(folder, "scan", header, netlist, ports, spans)
    relative = math.log(scan[3] / scan[1]) / (SCAN_CODES[1] - SCAN_CODES[0])
    if not relative > 0:
        raise BenchError(f"the ring slowed from code 512 to {SCAN_CODES[1]}: {scan[1]:.4g} to {scan[3]:.4g} Hz")
    table = band_table(SCAN_BANDS, scan[:3])
    band = int(np.argmin(np.abs(np.log(table / F_OUT))))
    code = code_guess(table[band], relative)
    if not CODE_ROOM[0] <= code <= CODE_ROOM[1]:
        faster = 1 if table[-1] > table[0] else -1
        band = int(np.clip(band + (faster if code > CODE_ROOM[1] else -faster), 0, len(table) - 1))
        code = int(np.clip(code_guess(table[band], relative), *CODE_ROOM))

    # codes around the guess, then supply steps at the guess
    codes = [code, code - CODE_SPAN, code + CODE_SPAN]
    spans = [Span({"band": band, "code": value}, CODE_SPAN_TIME, CODE_SETTLE) for value in codes]
    spans[0].length += START
    spans[0].settle += START
    spans += [Span({"band": band, "code": code}, SUPPLY_SPAN, SUPPLY_SETTLE, 1 + step)
              for step in (SUPPLY_STEP, -SUPPLY_STEP)]
    near = tuning_run(folder, "near", header, netlist, ports, spans)
    tuning = model.fit_tuning(codes, near[:3], band, RANGE)
    tuning.supply_gain = (near[3] - near[4]) / (2 * SUPPLY_STEP * vdd)
    return tuning, int(round(tuning.code_for(F_OUT)))


# ---------------------------------------------------------------------------
# Impulse sensitivity
# ---------------------------------------------------------------------------

def kick_times(period, start, count=KICKS, spacing=KICK_SPACING):
    times = start + np.arange(count) * spacing * period
    return np.round(times / GRID) * GRID


def kick_run(folder, header, netlist, ports, band, code, period):
    """The ring at its code, free-running, then kicked differentially at spread phases."""
    first = KICK_START + FREE_WINDOW
    times = kick_times(period, first)
    stop = times[-1] + KICK_SPACING * period
    amps = KICK_CHARGE / KICK_HALF_WIDTH
    points = " ".join(f"{t - KICK_HALF_WIDTH:.6e} 0 {t:.6e} {amps:.6e} {t + KICK_HALF_WIDTH:.6e} 0"
                      for t in times)
    data = folder / "kicks.txt"
    controls = [{"band": band, "code": code}]
    lines = [
        f"ring impulse sensitivity, band {band}, code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply, enable and controls",
        f"Vdd vdd 0 PWL(0 0 {ringrun.RAMP:.6e} {{vdd}})",
        f"Ven en 0 PWL(0 0 {ringrun.RAMP:.6e} {{vdd}})",
        "Vdet_sel det_sel 0 0",
        *bus_sources(ports, controls, [0.0]),
        "",
        "* ring with its loads",
        *ring_with_loads(ports, {"inj_ip": "0", "inj_in": "0", "inj_qp": "0", "inj_qn": "0"}),
        f"Ikick 0 ip PULSE(0 {ringrun.KICK_AMPS} {ringrun.KICK_AT:.6e} 10p 10p 20p 1)",
        "",
        "* differential kicks, charge into ip and out of in",
        f"Ikick_p 0 ip PWL(0 0 {points})",
        f"Ikick_n in 0 PWL(0 0 {points})",
    ]
    deck = folder / "kicks.cir"
    saved = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
    deck.write_text(finish(lines, saved, data, stop, KICK_STEP, step=KICK_STEP / 2))
    spice.run(deck, deck.with_suffix(".log"), stop)
    time, values = waves.read_wrdata(data, ["ip", "in", "qp", "qn"])
    return time, values, times


def free_line(crossings, start, stop):
    """Period and the start of a rising crossing from the crossings in a window.

    ``crossings`` are the zero crossings of the differential output, rising
    and falling alternately. Each kind gets its own line of the same slope.
    """
    window = crossings[(crossings >= start) & (crossings < stop)]
    if len(window) < 8:
        raise BenchError(f"{len(window)} crossings in the free window: the ring does not run")
    index = np.arange(len(window))
    parity = index % 2
    matrix = np.column_stack([index, parity, np.ones_like(index)])
    (half, skew, origin), *_ = np.linalg.lstsq(matrix, window, rcond=None)
    return 2 * half, origin, skew


def kick_shifts(time, values, kicks, period_guess):
    """Phase of each kick in the I stage's cycle and the shift it made, s.

    The cumulative shift of the crossings against the free-running line is
    read in the last part of each kick's interval, from SETTLE_SHARE periods
    after the kick to the next kick.
    """
    differential = values["ip"] - values["in"]
    rising = measure.crossings(time, differential, 0.0, "rise")
    both = measure.crossings(time, differential, 0.0, "both")
    first_rise = rising[rising >= kicks[0] - FREE_WINDOW][0]
    both = both[both >= first_rise]
    period, origin, skew = free_line(both, first_rise, kicks[0] - period_guess / 4)
    inject.free_period(rising, first_rise, kicks[0] - period_guess / 4)
    index = np.round((both - origin - skew * (np.arange(len(both)) % 2)) / (period / 2))
    residual = both - origin - index * period / 2 - skew * (index % 2)
    ends = np.append(kicks[1:], kicks[-1] + KICK_SPACING * period)
    cumulative, phases = [0.0], []
    for kick, end in zip(kicks, ends):
        keep = (both >= kick + SETTLE_SHARE * period) & (both < end - 0.05 * period)
        if np.count_nonzero(keep) < 2:
            raise BenchError(f"too few crossings to read the kick at {kick:.4g} s")
        phases.append(((kick - first_rise - cumulative[-1]) / period) % 1.0)
        cumulative.append(float(np.mean(residual[keep])))
    if abs(period / period_guess - 1) > 0.02:
        raise BenchError(f"kicked ring ran at {1 / period / 1e9:.4f} GHz, not near the tuned frequency")
    return np.array(phases), np.diff(cumulative), period, first_rise


def bias_points(time, values, first_rise, period, count=BIAS_POINTS):
    """Ring node voltages at evenly spaced phases of one cycle from a rising crossing."""
    at = first_rise + np.arange(count) * period / count
    return {name: np.interp(at, time, values[name]) for name in ("ip", "in", "qp", "qn")}


# ---------------------------------------------------------------------------
# Noise at the bias points
# ---------------------------------------------------------------------------

def noise_run(folder, header, netlist, ports, band, code, points):
    """Differential noise current of the I stage at each bias point, A^2/Hz.

    The four ring nodes are held by sources at the cycle's voltages, and the
    I stage's noise is half the difference of the currents in the sources
    on ip and in, read through two current-controlled sources.
    """
    count = len(points["ip"])
    controls = [{"band": band, "code": code}]
    lines = [
        f"ring noise at {count} bias points of its cycle, band {band}, code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vdet_sel det_sel 0 0",
        *bus_levels(ports, controls[0]),
        "",
        "* ring nodes held at the cycle's voltages",
        f"Vf_ip ip 0 DC {points['ip'][0]:.6f} AC 1",
        f"Vf_in in 0 DC {points['in'][0]:.6f}",
        f"Vf_qp qp 0 DC {points['qp'][0]:.6f}",
        f"Vf_qn qn 0 DC {points['qn'][0]:.6f}",
        "Hsense_p sense_p 0 Vf_ip 0.5",
        "Hsense_n sense sense_p Vf_in -0.5",
        "",
        "* The held nodes' loads draw their current from the sources, not from",
        "* the ring, so only the ring and its bias are simulated.",
        "Xbias nbias pbias en vdd 0 bias",
        ring_instance("Xring", ports, {"inj_ip": "0", "inj_in": "0", "inj_qp": "0", "inj_qn": "0"}),
        "* KLU breaks .noise in ngspice 45, so the sparse solver is used",
        ".option sparse",
        ".control",
    ]
    for index in range(count):
        for node in ("ip", "in", "qp", "qn"):
            lines.append(f"alter vf_{node} dc = {points[node][index]:.6f}")
        lines += [
            f"noise v(sense) vf_ip {NOISE_POINTS}",
            "setplot previous",
            f"wrdata {folder / f'noise_{index}.txt'} onoise_spectrum",
        ]
        if index % SPLIT_EVERY == 0:
            lines += [
                f"noise v(sense) vf_ip {SPLIT_POINTS} 1",
                f"print all > {folder / f'noise_devices_{index}.txt'}",
            ]
    lines += ["let noise_done = 1", "print noise_done", ".endc", ".end"]
    deck = folder / "noise.cir"
    deck.write_text("\n".join(lines) + "\n")
    text = run_plain(deck)
    if not re.search(r"^\s*noise_done\s*=\s*1", text, re.M):
        raise BenchError(f"noise run did not finish, see {deck.with_suffix('.log')}")
    white, flicker, spectra = [], [], []
    shares = {index: device_shares(folder / f"noise_devices_{index}.txt")
              for index in range(0, count, SPLIT_EVERY)}
    for index in range(count):
        frequency, spectrum = read_noise(folder / f"noise_{index}.txt")
        low = frequency <= WHITE_BELOW
        level, corner = model.fit_flicker(frequency[low], spectrum[low])
        white.append(level)
        flicker.append(corner)
        spectra.append(spectrum)
    white = np.array(white)
    # The noise falls above some hundreds of megahertz at the ring's inner
    # nodes; its shape over the cycle, against its white level, tells each
    # harmonic of the ISF how much noise it mixes down.
    shape = np.sum(spectra, axis=0) / white.sum()
    return white, np.array(flicker), frequency, shape, shares


def run_plain(deck):
    """Run ngspice on a deck that makes no transient; raise on a failure in its log."""
    import subprocess
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {deck.with_suffix('.log')}")
    for pattern, what in waves._FAILURES:
        for line in text.splitlines():
            if pattern.search(line):
                raise BenchError(f"ngspice {what} in {deck.with_suffix('.log')}: {line.strip()}")
    return text


def device_shares(path):
    """Share of each group of devices in the noise at the sense output.

    The file is ngspice's ``print all`` of an integrated noise plot, in which
    each device's total is a line onoise_total_<device> = value (V rms).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no per-device noise")
    power = dict.fromkeys(GROUPS, 0.0)
    found = 0
    for line in path.read_text().splitlines():
        match = re.match(r"\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or re.search(r"_(1overf|corl|id|ig\w*|rd|rg|rs)$", match.group(1)):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}: '{line.strip()}' holds no number") from None
        device = match.group(1).lower()
        group = next(name for name, pattern in GROUPS.items() if re.search(pattern, device))
        power[group] += value ** 2
        found += 1
    total = sum(power.values())
    if found == 0 or not total > 0:
        raise BenchError(f"{path}: no device noise found")
    return {name: value / total for name, value in power.items()}


def shape_function(frequency, shape):
    """Noise level against its white level at any frequency, log-log interpolated."""
    logs, levels = np.log(frequency), np.log(np.maximum(shape, 1e-30))
    return lambda value: float(np.exp(np.interp(math.log(value), logs, levels)))


def read_noise(path):
    """Frequency and power spectrum from a wrdata file of onoise_spectrum.

    ngspice writes the spectrum as a density per root hertz; it is squared.
    """
    frequency, values = waves.read_wrdata(path, ["onoise"])
    spectrum = values["onoise"] ** 2
    if len(frequency) < 4 or np.any(spectrum < 0) or np.any(frequency <= 0):
        raise BenchError(f"{path}: spectrum is not a list of positive values")
    return frequency, spectrum


# ---------------------------------------------------------------------------
# Injection
# ---------------------------------------------------------------------------

def inject_run(folder, header, netlist, ports, band, code, period):
    """The ring injected in quadrant 0 by a reference off an eighth of its frequency."""
    frequency = 1 / (INJECT_SPACING * period)
    stop = INJECT_AT + (INJECT_SKIPPED + INJECT_PULSES + 2) / frequency
    plus, minus = inject.reference_pwl(inject.reference_edges(frequency, stop), stop)
    controls = [{"band": band, "code": code}]
    data = folder / "inject.txt"
    lines = [
        f"ring injected in quadrant 0, band {band}, code {code}, pulses at {frequency / 1e6:.4f} MHz",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, enable, divider reset and injection enable",
        f"Vdd vdd 0 PWL(0 0 {ringrun.RAMP:.3e} {{vdd}})",
        f"Ven en 0 PWL(0 0 {ringrun.RAMP:.3e} {{vdd}})",
        f"Vinj_en inj_drive 0 PWL(0 0 {INJECT_AT:.3e} 0 {INJECT_AT + 20e-12:.3e} {{vdd}})",
        f"Rdrv_inj inj_drive inj_en {inject.DRIVE_OHMS}",
        f"Rdrv_quad1 0 quad1 {inject.DRIVE_OHMS}",
        f"Rdrv_quad0 0 quad0 {inject.DRIVE_OHMS}",
        "Vdet_sel det_sel 0 0",
        *bus_sources(ports, controls, [0.0]),
        "",
        "* reference legs through 50 ohm",
        f"Vrefp refp_s 0 PWL({plus})",
        f"Vrefn refn_s 0 PWL({minus})",
        f"Rrefp refp_s refp {inject.SOURCE_OHMS}",
        f"Rrefn refn_s refn {inject.SOURCE_OHMS}",
        "",
        "* reference path, ring and its loads",
        "Xrefbuf refp refn ref refb nbias vdd 0 refbuf",
        "Xpulsegen ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd 0 pulsegen",
        *[line for line in ring_with_loads(ports, {}) if not line.startswith("Xbbpd")],
        "Xbbpd tapp tapn pck dec decb vdd 0 bbpd",
        f"Ikick 0 ip PULSE(0 {ringrun.KICK_AMPS} {ringrun.KICK_AT:.3e} 10p 10p 20p 1)",
        "* as in the loop bench, against a time step collapse at ff",
        ".option xmu=0.45 chgtol=1e-16 itl4=100",
    ]
    deck = folder / "inject.cir"
    saved = ["v(refp)", "v(refn)", "v(ip)", "v(in)", f"v({AMPLIFIER})"]
    text = finish(lines, saved, data, stop, inject.MAX_STEP)
    deck.write_text(text)
    try:
        spice.run(deck, deck.with_suffix(".log"), stop)
        return data, False
    except (waves.IncompleteRun, RuntimeError):
        log = deck.with_suffix(".log")
        if not log.is_file() or "timestep too small" not in log.read_text().lower():
            raise
    # At ff the trapezoidal rule lost its time step a few nanoseconds after
    # power-up, whatever the charge tolerance; Gear's rule at the same step
    # ran through (doc/notes/model_ff_injection_step.rst).
    deck.write_text(text.replace(".option method=trap", ".option method=gear"))
    spice.run(deck, deck.with_suffix(".log"), stop)
    return data, True


def correction_curve(data, vdd):
    """Fitted correction curve in UI, the free period and the slew of ref at its crossing."""
    time, values = waves.read_wrdata(data, ["refp", "refn", "ip", "in", "amplifier"])
    ref_edges = measure.crossings(time, values["refp"] - values["refn"], 0.0, "rise")
    out_edges = measure.crossings(time, values["ip"] - values["in"], 0.0, "rise")
    period = inject.free_period(out_edges, *INJECT_FREE)
    first = int(np.searchsorted(ref_edges, INJECT_AT)) + INJECT_SKIPPED
    if len(ref_edges) - first < INJECT_PULSES:
        raise BenchError(f"{len(ref_edges) - first} reference edges after the enable, {INJECT_PULSES} needed")
    phases, corrections = inject.pulse_corrections(ref_edges[first:], out_edges, period, INJECT_SETTLED)
    ordered = np.sort(phases / period)
    gaps = np.diff(np.append(ordered, ordered[0] + 1))
    if gaps.max() > LARGEST_GAP:
        raise BenchError(f"the pulses left {gaps.max():.2f} UI of the cycle unsampled")
    curve, residual = model.fit_curve(phases / period, corrections / period, HARMONICS)
    if residual > FIT_RESIDUAL * curve.half_range:
        raise BenchError(f"the correction is no function of the phase at the pulse: rms residual "
                         f"{residual:.4f} UI against a half range of {curve.half_range:.4f} UI")
    return curve, period, edge_slew(time, values["amplifier"], ref_edges[first:])


def edge_slew(time, wave, edges):
    """Mean magnitude of the slope of a node at its mid-swing crossings, V/s."""
    inside = (time > edges[0]) & (time < edges[-1])
    if not np.any(inside) or np.ptp(wave[inside]) < 0.1:
        raise BenchError("the reference buffer does not switch in the injection run")
    middle = (wave[inside].max() + wave[inside].min()) / 2
    crossings = measure.crossings(time, wave, middle, "both")
    crossings = crossings[(crossings > edges[0]) & (crossings < edges[-1])]
    if len(crossings) < 2:
        raise BenchError("the reference buffer does not switch in the injection run")
    slope = np.gradient(wave, time)
    return float(np.mean(np.abs(np.interp(crossings, time, slope))))


# ---------------------------------------------------------------------------
# Pulse path noise
# ---------------------------------------------------------------------------

def pulse_noise(folder, header, netlist, slew, vdd):
    """Timing noise of the reference buffer's edge, s rms.

    The buffer's inputs are held together at the common mode, where its
    self-biased amplifier sits at its threshold, the point of its edge. The
    noise at the amplifier's output, integrated over its own bandwidth, is
    divided by that node's slew in the injection run. The restoring
    inverters after it and the pulse generator's gates switch far faster
    and are left out.
    """
    lines = [
        "reference buffer noise at its switching point",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        f"Vrefp refp 0 DC {inject.REF_CM} AC 1",
        f"Vrefn refn 0 DC {inject.REF_CM}",
        "* nbias is unused inside the buffer",
        "Xrefbuf refp refn ref refb 0 vdd 0 refbuf",
        ".option sparse",
        ".control",
        f"noise v({AMPLIFIER}) vrefp dec 10 1e5 1e12",
        "setplot previous",
        f"wrdata {folder / 'refbuf_noise.txt'} onoise_spectrum",
        "let noise_done = 1",
        "print noise_done",
        ".endc",
        ".end",
    ]
    deck = folder / "refbuf_noise.cir"
    deck.write_text("\n".join(lines) + "\n")
    text = run_plain(deck)
    if not re.search(r"^\s*noise_done\s*=\s*1", text, re.M):
        raise BenchError(f"reference buffer noise run did not finish, see {deck.with_suffix('.log')}")
    frequency, spectrum = read_noise(folder / "refbuf_noise.txt")
    voltage = model.rms(frequency, spectrum, frequency[0], frequency[-1])
    return voltage / slew


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

def environment():
    return bench.environment(CELLS)


def characterise(folder, header, netlist, vdd, noise=True):
    """Every fitted parameter of the model at the corner of the netlist.

    Without ``noise`` the kicks and the noise runs are left out and the
    model carries no noise, which is all that a step response needs.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ports = ring_ports(netlist)
    tuning, code = find_tuning(folder, header, netlist, ports, vdd)
    period = 1 / tuning.at(code)
    details = {"code": code}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        injected = pool.submit(inject_run, folder, header, netlist, ports, tuning.band, code, period)
        if noise:
            kicked = pool.submit(kick_run, folder, header, netlist, ports, tuning.band, code, period)
            time, values, kicks = kicked.result()
        data, details["inject_gear"] = injected.result()
    curve, details["inject_period"], slew = correction_curve(data, vdd)
    if not noise:
        return model.Parameters(tuning, curve, model.RingNoise(0.0, 0.0), 0.0, F_REF), details

    phases, shifts, period, first_rise = kick_shifts(time, values, kicks, period)
    isf = model.isf_from_kicks(phases, shifts, KICK_CHARGE, BIAS_POINTS)
    points = bias_points(time, values, first_rise, period)
    white, flicker, frequency, shape, shares = noise_run(folder, header, netlist, ports, tuning.band, code,
                                                         points)
    ring_noise = model.ring_noise(isf, white, flicker, shape=shape_function(frequency, shape), f_out=1 / period)
    jitter = pulse_noise(folder, header, netlist, slew, vdd)
    weights = {index: isf[index] ** 2 * white[index] for index in shares}
    split = {name: float(sum(weights[index] * shares[index][name] for index in shares) / sum(weights.values()))
             for name in GROUPS}
    details.update(isf=isf, white=white, flicker=flicker, period=period, kick_phases=phases,
                   kick_shifts=shifts, shape_frequency=frequency, shape=shape, ring_split=split)
    return model.Parameters(tuning, curve, ring_noise, jitter, F_REF), details


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    parameters, details = characterise(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                       float(env["SIGNOFF_VDD"]))
    print(f"characterisation_cpu_minutes = {cpu_minutes(resource.RUSAGE_CHILDREN):.2f}")
    report(parameters, details, folder)
    print(f"model_cpu_minutes = {cpu_minutes(resource.RUSAGE_SELF):.2f}")
    return 0


def cpu_minutes(who):
    used = resource.getrusage(who)
    return (used.ru_utime + used.ru_stime) / 60


def write_phase_noise(path, spectra, f_out=F_OUT):
    """Phase noise L(f) in dBc/Hz by source, from timing spectra in s^2/Hz."""
    names = ["ring_white", "ring_flicker", "pulse", "code_steps"]
    frequency = spectra["frequency"]
    total = sum(np.nan_to_num(spectra[name]) for name in names)
    columns = [spectra[name] for name in names] + [total]
    with open(path, "w") as stream:
        stream.write("frequency_hz," + ",".join(names) + ",total\n")
        for index, value in enumerate(frequency):
            levels = [10 * math.log10(max((2 * math.pi * f_out) ** 2 * column[index] / 2, 1e-300))
                      if np.isfinite(column[index]) else float("nan") for column in columns]
            stream.write(f"{value:.6e}," + ",".join(f"{level:.3f}" for level in levels) + "\n")


def report(parameters, details, folder):
    tuning, curve = parameters.tuning, parameters.curve
    print(f"band = {tuning.band}")
    print(f"code = {details['code']}")
    print(f"inject_gear = {int(details['inject_gear'])}")
    print(f"dac_gain_mhz_per_lsb = {tuning.dac_gain / 1e6:.4f}")
    print(f"supply_ghz_per_v = {tuning.supply_gain / 1e9:.4f}")
    print(f"a_rad = {curve.strength:.4f}")
    print(f"lock_range_pct = {curve.half_range / model.RATIO * 100:.4f}")
    print(f"ring_white_s2hz = {parameters.ring_noise.white:.4e}")
    print(f"ring_flicker_s2hz2 = {parameters.ring_noise.flicker:.4e}")
    print(f"pulse_jitter_fs = {parameters.pulse_jitter * 1e15:.2f}")
    worst = None
    for detune in DETUNES:
        parts, spectra = model.jitter(parameters, float(detune))
        label = f"{'m' if detune < 0 else 'p'}{abs(detune) * 100:03.0f}"
        slope = float(curve.slope(np.array([curve.locked_phase(float(detune))]))[0])
        print(f"slope_d{label} = {slope:.4f}")
        for name, value in parts.items():
            print(f"rj_{name}_ps_d{label} = {value * 1e12:.4f}")
        if worst is None or parts["total"] > worst[1]["total"]:
            worst = (detune, parts, spectra)
    write_phase_noise(folder / "phase_noise.csv", worst[2])
    print(f"rj_worst_detune = {worst[0]:.3f}")
    for name, value in worst[1].items():
        if name != "total":
            print(f"rj_{name}_ps = {value * 1e12:.4f}")
    # the ring's white part split by the devices' shares of its noise current
    for name, share in details["ring_split"].items():
        print(f"rj_ring_white_{name}_ps = {worst[1]['ring_white'] * math.sqrt(share) * 1e12:.4f}")
    print(f"rj_ps = {worst[1]['total'] * 1e12:.4f}")


if __name__ == "__main__":
    bench.run(main, "model", (BenchError, RuntimeError, ValueError))
