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
# Kicks take turns on ip and qp, and each node's kicks take turns in sign.
# Over four kicks the phase moves by 5/12 of a period, so each node and sign
# meets 12 phases, and each node 24.
KICKS = 48
KICK_NODES = ("ip", "qp")
KICK_SPACING = 3 + 17 / 48  # periods
KICK_CAP = 0.2e-15          # from a bench source stepping by KICK_VOLTS
KICK_VOLTS = 1.0
KICK_CHARGE = KICK_CAP * KICK_VOLTS   # shifts of a few ps, well inside the linear range
KICK_HALF_WIDTH = 2e-12
KICK_MISMATCH = 0.15        # largest rms gap of the two signs' ISFs, against their mean
FREE_WINDOW = 2.3e-9         # before the first kick
KICK_START = 6.0e-9          # free window's start; at ss the ring still moved by 0.36% from 4.5 to 6.8 ns
SETTLE_SHARE = 1.5         # periods after a kick before its shift is read
KICK_STEP = 1e-12

# Noise of the ring's devices at the cycle's bias points
NODES = ("ip", "in", "qp", "qn")
SENSES = {"ip": ("ip",), "in": ("in",), "qp": ("qp",), "qn": ("qn",),
          "i": ("ip", "in"), "q": ("qp", "qn"), "all": NODES}
BIAS_POINTS = 16
NOISE_POINTS = "dec 2 1e5 3.2e10"
WHITE_BELOW = 3.2e8
COHERENT = 0.5             # least correlation that resolves a relative sign
CHECK = "rcheck"           # a known noise on nbias, read through the ISFs and through the measured gain
CHECK_OHMS = 1e3
CHECK_RANGE = 3.0          # largest factor between the two readings before the DC terms are set
BOLTZMANN = 1.380649e-23
GROUPS = {                 # first match wins
    "tails": r"\.ntail_\d+$",
    "stages": r"\.xstage_",
    "reference_and_dacs": r".",
}

# Bias path: the ring's frequency against nbias and pbias, and their noise
BIAS_STEPS = {"nbias": 2e-3, "pbias": 10e-3}   # volts either way
BIAS_SPAN = 2.0e-9
BIAS_SETTLE = 0.8e-9
BIAS_DRIFT = 0.1           # of the step's frequency change, between the halves of a window
BIAS_CURVATURE = 0.2       # of the step's frequency change, mean of both signs against the nominal
BIAS_NOISE_POINTS = "dec 5 1e3 1e10"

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
SEEDS = (1, 2, 3, 4)          # replica noise of the wander runs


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


def kick_plan(times):
    """Node and signed charge of each kick: nodes take turns, and each node's signs take turns."""
    nodes = [KICK_NODES[index % len(KICK_NODES)] for index in range(len(times))]
    charges = np.array([KICK_CHARGE if (index // len(KICK_NODES)) % 2 == 0 else -KICK_CHARGE
                        for index in range(len(times))])
    return nodes, charges


def kick_sources(times, nodes, charges):
    """A stepped source and a capacitor onto each kicked node, and the same capacitor on the others."""
    lines = []
    for node in NODES:
        if node not in KICK_NODES:
            lines.append(f"Ckick_{node} {node} 0 {KICK_CAP:.4e}")
            continue
        level, points = 0.0, ["0 0"]
        for time, where, charge in zip(times, nodes, charges):
            if where != node:
                continue
            after = level + charge / KICK_CAP
            points += [f"{time - KICK_HALF_WIDTH:.6e} {level:.4f}", f"{time + KICK_HALF_WIDTH:.6e} {after:.4f}"]
            level = after
        lines += [f"Vkick_{node} kick_{node} 0 PWL({' '.join(points)})",
                  f"Ckick_{node} {node} kick_{node} {KICK_CAP:.4e}"]
    return lines


def kick_run(folder, header, netlist, ports, band, code, period):
    """The ring at its code, free-running, then kicked at spread phases through capacitors."""
    first = KICK_START + FREE_WINDOW
    times = kick_times(period, first)
    nodes, charges = kick_plan(times)
    stop = times[-1] + KICK_SPACING * period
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
        "* kicks of charge through capacitors from stepped sources",
        *kick_sources(times, nodes, charges),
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


def node_isfs(phases, shifts, nodes, charges, points=BIAS_POINTS):
    """ISF of each ring node at evenly spaced phases of the I stage's cycle, s/C, and each kicked node's sign mismatch.

    The kicked nodes' ISFs come from their kicks of both signs. The other
    node of a stage is the same node half a period later, since the ring
    is symmetric under swapping the two sides of both stages.
    """
    nodes, charges = np.asarray(nodes), np.asarray(charges, dtype=float)
    grid = np.arange(points) / points
    isf, mismatch = {}, {}
    for node, partner in (("ip", "in"), ("qp", "qn")):
        keep = nodes == node
        if np.count_nonzero(keep) < 10:
            raise BenchError(f"{np.count_nonzero(keep)} kicks on {node}, ten or more are needed")
        arguments = (phases[keep], shifts[keep], charges[keep])
        mismatch[node] = model.kick_mismatch(*arguments)
        isf[node] = model.isf_from_kicks(*arguments, points)
        isf[partner] = model.isf_from_kicks(*arguments, points, phases=grid - 0.5)
    return isf, mismatch


# ---------------------------------------------------------------------------
# Bias levels and device list
# ---------------------------------------------------------------------------

def bias_levels(folder, header, netlist, ports, band, code, vdd):
    """Levels of nbias and pbias from the bias cell, and every device of the bias cell and the ring.

    The ring's nodes are held at one common level, which leaves the bias
    cell's outputs where the running ring has them, since they only drive
    gates. Devices come with the net of their first terminal, a
    transistor's drain, from ngspice's expanded listing.
    """
    held = 0.65 * vdd
    lines = [
        f"bias levels and devices, band {band}, code {code}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vdet_sel det_sel 0 0",
        *bus_levels(ports, {"band": band, "code": code}),
        *[f"Vf_{node} {node} 0 DC {held:.4f}" for node in NODES],
        "Xbias nbias pbias en vdd 0 bias",
        ring_instance("Xring", ports, {"inj_ip": "0", "inj_in": "0", "inj_qp": "0", "inj_qn": "0"}),
        ".option sparse",
        ".control",
        "op",
        "print v(nbias) v(pbias)",
        "listing e",
        ".endc",
        ".end",
    ]
    deck = folder / "bias_levels.cir"
    deck.write_text("\n".join(lines) + "\n")
    text = run_plain(deck)
    levels = {}
    for node in ("nbias", "pbias"):
        match = re.search(rf"^\s*v\({node}\)\s*=\s*(\S+)", text, re.M)
        if not match:
            raise BenchError(f"no level of {node} in {deck.with_suffix('.log')}")
        levels[node] = float(match.group(1))
    return levels, expanded_devices(text)


def expanded_devices(text):
    """Transistors and resistors of an expanded listing, each with the net of its first terminal."""
    devices = {}
    for line in text.splitlines():
        match = re.match(r"\s*\d+\s*:\s*([nr]\.x\S+)\s+(\S+)\s", line, re.I)
        if match:
            devices[match.group(1).lower()] = match.group(2).lower()
    if not any(name.startswith(("n.xring.", "r.xring.")) for name in devices):
        raise BenchError("the expanded listing holds no device of the ring")
    if not any(name.startswith(("n.xbias.", "r.xbias.")) for name in devices):
        raise BenchError("the expanded listing holds no device of the bias cell")
    return devices


# ---------------------------------------------------------------------------
# Noise of the ring's devices
# ---------------------------------------------------------------------------

def sense_sources(senses=SENSES):
    """A node of each sense that carries the sum of the currents from its held nodes, one ohm a node."""
    lines = []
    for name, nodes in senses.items():
        below = "0"
        for index, node in enumerate(nodes):
            top = f"s_{name}" if index == len(nodes) - 1 else f"s_{name}_{index}"
            lines.append(f"Hs_{name}_{index} {top} {below} Vf_{node} 1")
            below = top
    return lines


def noise_run(folder, header, netlist, ports, band, code, points, levels, devices):
    """Squared noise density of every ring device into each sense at each bias point.

    The four ring nodes are held by sources at the cycle's voltages and the
    bias inputs by noiseless sources at the bias cell's levels, so only the
    ring's own devices are noisy. Each sense is the current from a node or
    from a sum of nodes into their holding sources. Returns the frequency
    and, for each sense, an array of bias points by frequencies by devices.
    """
    count = len(points["ip"])
    names = sorted(name for name in devices if name.startswith(("n.xring.", "r.xring."))) + [CHECK]
    lines = [
        f"ring device noise at {count} bias points of its cycle, band {band}, code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vdet_sel det_sel 0 0",
        *bus_levels(ports, {"band": band, "code": code}),
        "",
        "* bias inputs held at the bias cell's levels, without its noise; the",
        "* resistor's known noise on nbias checks the ISFs against the bias gain",
        f"Vnbias nbias_held 0 DC {levels['nbias']:.6f}",
        f"{CHECK} nbias_held nbias {CHECK_OHMS:g}",
        f"Vpbias pbias 0 DC {levels['pbias']:.6f}",
        "",
        "* ring nodes held at the cycle's voltages",
        *[f"Vf_{node} {node} 0 DC {points[node][0]:.6f}" + (" AC 1" if node == "ip" else "") for node in NODES],
        *sense_sources(),
        "",
        "* The held nodes' loads draw their current from the sources, not from",
        "* the ring, so only the ring is simulated.",
        ring_instance("Xring", ports, {"inj_ip": "0", "inj_in": "0", "inj_qp": "0", "inj_qn": "0"}),
        "* KLU breaks .noise in ngspice 45, so the sparse solver is used",
        ".option sparse",
        ".control",
        "set wr_singlescale",
    ]
    vectors = " ".join(["onoise_spectrum"] + [f"onoise_{name}" for name in names])
    for index in range(count):
        for node in NODES:
            lines.append(f"alter vf_{node} dc = {points[node][index]:.6f}")
        for sense in SENSES:
            lines += [
                f"noise v(s_{sense}) vf_ip {NOISE_POINTS} 1",
                "setplot previous",
                f"wrdata {folder / f'noise_{index}_{sense}.txt'} {vectors}",
                "destroy all",
            ]
    run_noise(folder / "noise.cir", lines, "noise run")
    power, frequency = {}, None
    for sense in SENSES:
        rows = []
        for index in range(count):
            found, values = waves.read_wrdata(folder / f"noise_{index}_{sense}.txt", ["total"] + names)
            if frequency is None:
                frequency = found
            elif len(found) != len(frequency) or not np.allclose(found, frequency):
                raise BenchError(f"noise_{index}_{sense}.txt has other frequencies than the first")
            rows.append(np.column_stack([values[name] for name in names]) ** 2)
        power[sense] = np.array(rows)
    return frequency, power, names


def relative_sign(together, first, second):
    """Sign of the product of two coherent transfers from the power of each and of their sum, and their coherence."""
    cross = (together - first - second) / 2
    scale = np.sqrt(first * second)
    coherence = np.divide(np.abs(cross), scale, out=np.ones_like(scale), where=scale > 0)
    return np.where(cross >= 0, 1.0, -1.0), coherence


def signed_transfers(power, references, at=0):
    """Signed transfer of every device into each held node, as root densities.

    ``power`` maps each sense to squared densities (points, frequencies,
    devices). The relative signs within each stage, and between the
    stages, come from the power of their sums at frequency index ``at``,
    low enough that every transfer is real. Each device's sign at each
    point is then set so that its transfer into its reference node, the
    node of its first terminal, is positive, or for a device on no held
    node its sum over the nodes; where that part vanishes the sign follows
    the point before. Returns the transfers by node and the share of the
    devices' power whose relative signs could not be resolved.
    """
    low = {sense: value[:, at, :] for sense, value in power.items()}
    root = {node: np.sqrt(low[node]) for node in NODES}
    sign_in, coherence_i = relative_sign(low["i"], low["ip"], low["in"])
    sign_qn, coherence_q = relative_sign(low["q"], low["qp"], low["qn"])
    stage_i = root["ip"] + sign_in * root["in"]
    stage_q = root["qp"] + sign_qn * root["qn"]
    sign_stages, coherence_stages = relative_sign(low["all"], low["i"], low["q"])
    sign_stages = sign_stages * np.where(stage_i * stage_q < 0, -1.0, 1.0)
    signs = np.stack([np.ones_like(sign_in), sign_in, sign_stages, sign_stages * sign_qn], axis=-1)
    vectors = signs * np.stack([root[node] for node in NODES], axis=-1)

    # the sign at each point from the reference node
    references = np.asarray(references)
    index = np.broadcast_to(np.maximum(references, 0)[None, :, None], vectors.shape[:2] + (1,))
    own = np.take_along_axis(vectors, index, axis=-1)[..., 0]
    reference = np.where(references[None, :] >= 0, own, vectors.sum(axis=-1))
    norm = np.abs(vectors).sum(axis=-1)
    overall = np.where(reference < 0, -1.0, 1.0)
    faint = np.abs(reference) < 1e-3 * norm
    for point, device in zip(*np.nonzero(faint)):
        before = vectors[point - 1, device] * overall[point - 1, device]
        overall[point, device] = -1.0 if np.dot(vectors[point, device], before) < 0 else 1.0
    signs = signs * overall[..., None]

    # pairs of parts that both matter but do not add coherently
    def unresolved(first, second, coherence):
        larger = np.maximum(first, second)
        both = np.divide(np.minimum(first, second), larger, out=np.zeros_like(larger), where=larger > 0) > 0.1
        return both & (coherence < COHERENT)
    weak = (unresolved(root["ip"], root["in"], coherence_i) | unresolved(root["qp"], root["qn"], coherence_q)
            | unresolved(np.abs(stage_i), np.abs(stage_q), coherence_stages))
    total = sum(low[node] for node in NODES)
    share = float(total[weak].sum() / total.sum()) if total.sum() > 0 else 0.0
    transfers = {node: signs[..., index][:, None, :] * np.sqrt(power[node])
                 for index, node in enumerate(NODES)}
    return transfers, share


def device_references(names, devices):
    """Index in NODES of each device's first-terminal net, or -1 where that net is not held."""
    nodes = {node: index for index, node in enumerate(NODES)}
    return np.array([nodes.get(devices[name], -1) for name in names])


def fitted_sources(frequency, effective):
    """Signed white and flicker roots of each device at each point, from its effective ISF over frequency.

    ``effective`` is (points, frequencies, devices); below WHITE_BELOW its
    square is fitted by white + flicker / f, and both roots take the sign
    at the lowest frequency.
    """
    low = frequency <= WHITE_BELOW
    white, flicker = np.zeros(effective[:, 0, :].shape), np.zeros(effective[:, 0, :].shape)
    for point in range(effective.shape[0]):
        for device in range(effective.shape[2]):
            level = effective[point, low, device] ** 2
            if not level.max() > 0:
                continue
            white[point, device], flicker[point, device] = model.fit_flicker(
                frequency[low], np.maximum(level, level.max() * 1e-12))
    sign = np.where(effective[:, 0, :] < 0, -1.0, 1.0)
    return sign * np.sqrt(white), sign * np.sqrt(flicker)


def device_group(name):
    return next(group for group, pattern in GROUPS.items() if re.search(pattern, name))


def ring_device_noise(frequency, power, names, devices, isf, f_out, measured):
    """Free-running noise of the ring's devices, in all and by group, with the shape, the unresolved share and the check.

    A common-mode current's DC term is a small remainder of the ISF's
    large products with the pair's steering, so an error of a percent or
    two in the ISF moves it by tens of percent. The DC terms are therefore
    set by the measured gain: the ISF is corrected by the least change,
    along the check resistor's own pattern of transfers into the held
    nodes, that makes the check's DC term the ``measured`` frequency noise
    density (Hz/sqrt(Hz)). A device that feeds the tails as ``nbias`` does
    takes nearly the whole correction, a differential one almost none. The
    resistor is then left out of the ring's noise. Returns the ratio of the
    check's reading through the ISFs to ``measured`` as the check.
    """
    references = device_references(names, {**devices, CHECK: "nbias_held"})
    transfers, unresolved = signed_transfers(power, references)
    effective = sum(isf[node][:, None, None] * transfers[node] for node in NODES)
    white, flicker = fitted_sources(frequency, effective)
    patterns = [fitted_sources(frequency, transfers[node]) for node in NODES]
    white_pattern = np.stack([pattern[0] for pattern in patterns])        # nodes, points, devices
    flicker_pattern = np.stack([pattern[1] for pattern in patterns])
    check = np.array([name == CHECK for name in names])

    # DC terms along the check's pattern, from the measured gain
    reading = float(np.mean(white[:, check]))
    pattern = white_pattern[:, :, check][..., 0]
    if not np.sum(pattern ** 2) > 0 or reading == 0:
        raise BenchError("the check resistor on nbias reaches no ring node")
    gap = math.copysign(measured / f_out, reading) - reading
    norm = np.sum(pattern ** 2)
    white = white + gap * np.einsum("nk,nkd->d", pattern, white_pattern) / norm
    flicker = flicker + gap * np.einsum("nk,nkd->d", pattern, flicker_pattern) / norm
    ratio = abs(reading) * f_out / measured
    white, flicker, effective = white[:, ~check], flicker[:, ~check], effective[:, :, ~check]

    # The noise falls above some hundreds of megahertz at the ring's inner
    # nodes; its level over the cycle, against the white level, tells each
    # harmonic of the ISF how much noise it mixes down.
    shape = np.sum(effective ** 2, axis=(0, 2)) / np.sum(white ** 2)
    level = shape_function(frequency, shape)
    groups = np.array([device_group(name) for name in names if name != CHECK])
    noise = {"all": model.ring_noise(white.T, flicker.T, shape=level, f_out=f_out)}
    for group in GROUPS:
        keep = groups == group
        noise[group] = (model.ring_noise(white[:, keep].T, flicker[:, keep].T, shape=level, f_out=f_out)
                        if np.any(keep) else model.RingNoise(0.0, 0.0))
    return noise, shape, unresolved, ratio


def check_reading(header, gain):
    """Frequency noise density, Hz/sqrt(Hz), that the check resistor gives through the measured nbias gain."""
    match = re.search(r"^\s*\.temp\s+(\S+)", pathlib.Path(header).read_text(), re.M | re.I)
    if not match:
        raise BenchError(f"{header} sets no temperature")
    kelvin = float(match.group(1)) + 273.15
    return abs(gain) * math.sqrt(4 * BOLTZMANN * kelvin * CHECK_OHMS)


# ---------------------------------------------------------------------------
# Bias path
# ---------------------------------------------------------------------------

def stepped_pwl(levels, starts):
    """PWL points holding each level from its start time, with 10 grid steps between levels."""
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [f"{starts[index]:.6e} {levels[index - 1]:.6f}",
                       f"{starts[index] + 10 * GRID:.6e} {levels[index]:.6f}"]
    return " ".join(points)


def bias_spans(levels):
    """Levels of nbias and pbias in each span: the bias cell's, then each input stepped either way."""
    spans = [dict(levels)]
    for node, step in BIAS_STEPS.items():
        for sign in (1, -1):
            spans.append({**levels, node: levels[node] + sign * step})
    return spans


def bias_gains(folder, header, netlist, ports, band, code, levels):
    """Ring frequency against nbias and against pbias, Hz/V, from steps on sources driving the ring's pins.

    The bias cell is replaced by two sources, the bench's own input to the
    ring. Each input is stepped either way about the bias cell's level. The
    frequency of each span is read over its settled part, which must not
    move by more than BIAS_DRIFT of the step's change, and the two signs'
    changes must agree within BIAS_CURVATURE.
    """
    spans = bias_spans(levels)
    lengths = np.full(len(spans), BIAS_SPAN)
    lengths[0] += START
    starts = np.concatenate([[0.0], np.cumsum(lengths)])
    stop = float(starts[-1])
    data = folder / "bias_steps.txt"
    lines = [
        f"ring frequency against its bias inputs, band {band}, code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply, enable, bias inputs and controls",
        f"Vdd vdd 0 PWL(0 0 {ringrun.RAMP:.6e} {{vdd}})",
        f"Ven en 0 PWL(0 0 {ringrun.RAMP:.6e} {{vdd}})",
        *[f"V{node} {node} 0 PWL({stepped_pwl([span[node] for span in spans], starts)})"
          for node in ("nbias", "pbias")],
        "Vdet_sel det_sel 0 0",
        *bus_sources(ports, [{"band": band, "code": code}], [0.0]),
        "",
        "* ring with its loads, the bias cell left out",
        *[line for line in ring_with_loads(ports, {"inj_ip": "0", "inj_in": "0", "inj_qp": "0", "inj_qn": "0"})
          if not line.startswith("Xbias")],
        f"Ikick 0 ip PULSE(0 {ringrun.KICK_AMPS} {ringrun.KICK_AT:.6e} 10p 10p 20p 1)",
    ]
    deck = folder / "bias_steps.cir"
    deck.write_text(finish(lines, ["v(ip)", "v(in)"], data, stop, 2e-12))
    spice.run(deck, deck.with_suffix(".log"), stop)
    time, values = waves.read_wrdata(data, ["ip", "in"])
    windows = settled_windows(time, values["ip"] - values["in"], starts, lengths)
    return gains_from_steps(windows, levels), windows[0][0]


def settled_windows(time, differential, starts, lengths):
    """Frequency of each span over its settled part, with its early and late halves."""
    edges = measure.crossings(time, differential, 0.0, "rise")
    windows = []
    for start, length in zip(starts, lengths):
        window = edges[(edges >= start + length - BIAS_SPAN + BIAS_SETTLE) & (edges < start + length)]
        if len(window) < 4:
            raise BenchError(f"{len(window)} rising edges in the span from {start:.3g} s: the ring does not run")
        half = len(window) // 2
        windows.append((measure.frequency(window), measure.frequency(window[:half + 1]),
                        measure.frequency(window[half:])))
    return windows


def gains_from_steps(windows, levels):
    """Hz/V of nbias and pbias from the spans of ``bias_spans``, checked for settling and curvature."""
    nominal = windows[0][0]
    gains = {}
    for index, (node, step) in enumerate(BIAS_STEPS.items()):
        up, down = windows[1 + 2 * index], windows[2 + 2 * index]
        change = (up[0] - down[0]) / 2
        if change == 0:
            raise BenchError(f"the ring's frequency did not move with {node}")
        for span, (_, early, late) in ((f"{node} up", up), (f"{node} down", down)):
            if abs(late - early) > BIAS_DRIFT * abs(change):
                raise BenchError(f"the ring moved by {late - early:.4g} Hz within the span with {span}, "
                                 f"over {BIAS_DRIFT:.0%} of the step's change {change:.4g} Hz: not settled")
        if abs((up[0] + down[0]) / 2 - nominal) > BIAS_CURVATURE * abs(change):
            raise BenchError(f"{node} moved the ring by {up[0] - nominal:.4g} and {down[0] - nominal:.4g} Hz "
                             "either way: the steps are not small enough to be linear")
        gains[node] = change / step
    return gains


def bias_noise_run(folder, header, netlist, ports, band, code, point, gains, devices):
    """Frequency noise of the ring from the bias cell, Hz^2/Hz, through the measured gains.

    The bias cell drives the main ring and a replica ring, both held at
    one bias point of the cycle. A source adds nbias and pbias through
    their gains (in GHz/V, to keep the numbers moderate), so each of the
    bias cell's devices reaches it with both paths in amplitude. Only the
    bias cell's devices are counted.
    """
    names = sorted(name for name in devices if name.startswith(("n.xbias.", "r.xbias.")))
    nets = {"inj_ip": "0", "inj_in": "0", "inj_qp": "0", "inj_qn": "0"}
    lines = [
        f"bias cell noise through the ring's bias gains, band {band}, code {code}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vdet_sel det_sel 0 0",
        *bus_levels(ports, {"band": band, "code": code}),
        *[f"Vf_{node} {node} 0 DC {point[node]:.6f}" + (" AC 1" if node == "ip" else "") for node in NODES],
        "Xbias nbias pbias en vdd 0 bias",
        ring_instance("Xring", ports, nets),
        ring_instance("Xreplica", ports, nets),
        f"Efm_n fm_n 0 nbias 0 {gains['nbias'] / 1e9:.6e}",
        f"Efm fm fm_n pbias 0 {gains['pbias'] / 1e9:.6e}",
        ".option sparse",
        ".control",
        "set wr_singlescale",
        f"noise v(fm) vf_ip {BIAS_NOISE_POINTS} 1",
        "setplot previous",
        f"wrdata {folder / 'bias_noise.txt'} onoise_spectrum {' '.join(f'onoise_{name}' for name in names)}",
    ]
    run_noise(folder / "bias_noise.cir", lines, "bias noise run")
    frequency, values = waves.read_wrdata(folder / "bias_noise.txt", ["total"] + names)
    density = sum(values[name] ** 2 for name in names) * 1e18
    if not np.all(density > 0):
        raise BenchError("the bias cell's devices give no noise at the ring's frequency")
    return frequency, density


def run_noise(deck, lines, what):
    """Write a .noise deck, closing its control block with a marker, and run it."""
    lines = [*lines, "let noise_done = 1", "print noise_done", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    text = run_plain(deck)
    if not re.search(r"^\s*noise_done\s*=\s*1", text, re.M):
        raise BenchError(f"{what} did not finish, see {deck.with_suffix('.log')}")
    return text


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
    ]
    run_noise(folder / "refbuf_noise.cir", lines, "reference buffer noise run")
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
    if noise:
        levels, devices = bias_levels(folder, header, netlist, ports, tuning.band, code, vdd)
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        injected = pool.submit(inject_run, folder, header, netlist, ports, tuning.band, code, period)
        if noise:
            kicked = pool.submit(kick_run, folder, header, netlist, ports, tuning.band, code, period)
            stepped = pool.submit(bias_gains, folder, header, netlist, ports, tuning.band, code, levels)
            time, values, kicks = kicked.result()
            gains, bias_frequency = stepped.result()
        data, details["inject_gear"] = injected.result()
    curve, details["inject_period"], slew = correction_curve(data, vdd)
    if not noise:
        return model.Parameters(tuning, curve, model.RingNoise(0.0, 0.0), 0.0, F_REF), details

    # impulse sensitivity of each node, both signs alike
    phases, shifts, period, first_rise = kick_shifts(time, values, kicks, period)
    nodes, charges = kick_plan(kicks)
    isf, mismatch = node_isfs(phases, shifts, nodes, charges)
    for node, gap in mismatch.items():
        if not gap <= KICK_MISMATCH:
            raise BenchError(f"kicks of either sign on {node} gave ISFs {gap:.0%} apart (rms), "
                             f"over the {KICK_MISMATCH:.0%} allowed: the kicks are not linear")
    if abs(bias_frequency * period - 1) > 0.02:
        raise BenchError(f"on bias sources the ring ran at {bias_frequency / 1e9:.4f} GHz, "
                         f"not near its {1 / period / 1e9:.4f} GHz on the bias cell")

    # the ring's own devices, then the bias path
    points = bias_points(time, values, first_rise, period)
    frequency, power, names = noise_run(folder, header, netlist, ports, tuning.band, code, points, levels, devices)
    expected = check_reading(header, gains["nbias"])
    ring, shape, unresolved, ratio = ring_device_noise(frequency, power, names, devices, isf, 1 / period, expected)
    if not 1 / CHECK_RANGE <= ratio <= CHECK_RANGE:
        raise BenchError(f"a known noise on nbias moved the ring {ratio:.3g} times as much through the ISFs as "
                         f"through the measured gain, beyond a factor {CHECK_RANGE:g}: the ISFs do not hold")
    point = {node: points[node][0] for node in NODES}
    fm_frequency, fm_density = bias_noise_run(folder, header, netlist, ports, tuning.band, code, point, gains,
                                              devices)
    bias_noise = model.fm_noise(fm_frequency, fm_density, 1 / period)
    jitter = pulse_noise(folder, header, netlist, slew, vdd)
    details.update(isf=isf, kick_mismatch=mismatch, period=period, kick_phases=phases, kick_shifts=shifts,
                   shape_frequency=frequency, shape=shape, ring_groups=ring, sign_unresolved=unresolved,
                   check_ratio=ratio,
                   bias_levels=levels, bias_gains=gains, fm_frequency=fm_frequency, fm_density=fm_density)
    parameters = model.Parameters(tuning, curve, ring["all"], jitter, F_REF, bias_noise=bias_noise)
    return parameters, details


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
    names = ["ring_white", "ring_flicker", "bias", "pulse", "total", "wander"]
    frequency = spectra["frequency"]
    with open(path, "w") as stream:
        stream.write("frequency_hz," + ",".join(names) + "\n")
        for index, value in enumerate(frequency):
            levels = [10 * math.log10(max((2 * math.pi * f_out) ** 2 * spectra[name][index] / 2, 1e-300))
                      if np.isfinite(spectra[name][index]) else float("nan") for name in names]
            stream.write(f"{value:.6e}," + ",".join(f"{level:.3f}" for level in levels) + "\n")


def flicker_corner(noise, low=1e4, high=1e8, points=40):
    """1/f^3 corner of a free-running timing spectrum, from a fit of f^2 S(f) = white + flicker / f."""
    frequency = np.geomspace(low, high, points)
    white, flicker = model.fit_flicker(frequency, noise.psd(frequency) * frequency ** 2)
    return flicker / white if white > 0 else math.inf


def label(detune):
    return f"{'m' if detune < 0 else 'p'}{abs(detune) * 100:03.0f}"


def report(parameters, details, folder):
    tuning, curve = parameters.tuning, parameters.curve
    print(f"band = {tuning.band}")
    print(f"code = {details['code']}")
    print(f"inject_gear = {int(details['inject_gear'])}")
    print(f"dac_gain_mhz_per_lsb = {tuning.dac_gain / 1e6:.4f}")
    print(f"supply_ghz_per_v = {tuning.supply_gain / 1e9:.4f}")
    print(f"a_rad = {curve.strength:.4f}")
    print(f"lock_range_pct = {curve.half_range / model.RATIO * 100:.4f}")
    for node, gap in details["kick_mismatch"].items():
        print(f"kick_mismatch_{node}_pct = {gap * 100:.2f}")
    for node, level in details["bias_levels"].items():
        print(f"{node}_v = {level:.5f}")
    for node, gain in details["bias_gains"].items():
        print(f"{node}_gain_ghz_per_v = {gain / 1e9:.4f}")
    print(f"ring_white_s2hz = {parameters.ring_noise.white:.4e}")
    print(f"ring_flicker_s2hz2 = {parameters.ring_noise.flicker:.4e}")
    print(f"ring_sign_unresolved_share = {details['sign_unresolved']:.4f}")
    print(f"bias_check_ratio = {details['check_ratio']:.4f}")
    print(f"ring_corner_hz = {parameters.ring_noise.corner:.4g}")
    print(f"bias_corner_hz = {flicker_corner(parameters.bias_noise):.4g}")
    print(f"corner_hz = {flicker_corner(model.replica_noise(parameters)):.4g}")
    print(f"pulse_jitter_fs = {parameters.pulse_jitter * 1e15:.2f}")
    frequency = model.frequencies()
    worst, wanders = None, {}
    for detune in DETUNES:
        detune = float(detune)
        parts, spectra = model.jitter(parameters, detune)
        wanders[detune] = model.wander(parameters, detune, seeds=SEEDS)
        print(f"slope_d{label(detune)} = {model.lock_slope(parameters, detune):.4f}")
        for name, value in parts.items():
            print(f"rj_{name}_ps_d{label(detune)} = {value * 1e12:.4f}")
        print(f"wander_ps_d{label(detune)} = {wanders[detune][0] * 1e12:.4f}")
        print(f"wander_replica_excursion_ps_d{label(detune)} = {wanders[detune][2] * 1e12:.1f}")
        if worst is None or parts["total"] > worst[1]["total"]:
            worst = (detune, parts, spectra)
    detune, parts, spectra = worst
    write_phase_noise(folder / "phase_noise.csv", {**spectra, "wander": wanders[detune][1]})
    print(f"rj_worst_detune = {detune:.3f}")
    for name in ("ring", "ring_white", "ring_flicker"):
        print(f"rj_{name}_ps = {parts[name] * 1e12:.4f}")
    for group, noise in details["ring_groups"].items():
        if group != "all":
            value = model.rms(frequency, model.high_passed(parameters, noise, frequency, detune))
            print(f"rj_ring_{group}_ps = {value * 1e12:.4f}")
    print(f"rj_bias_ps = {parts['bias'] * 1e12:.4f}")
    print(f"rj_pulse_ps = {parts['pulse'] * 1e12:.4f}")
    # The wander holds only while the replica stays locked, which its own
    # noise can defeat under the logic's tracking gains.
    print(f"wander_ps = {wanders[detune][0] * 1e12:.4f}")
    print(f"wander_worst_ps = {max(value for value, _, _ in wanders.values()) * 1e12:.4f}")
    print(f"wander_replica_excursion_ps = {wanders[detune][2] * 1e12:.1f}")
    locked = all(model.replica_locked(parameters, excursion) for _, _, excursion in wanders.values())
    print(f"wander_replica_locked = {int(locked)}")
    print(f"rj_ps = {parts['total'] * 1e12:.4f}")


if __name__ == "__main__":
    bench.run(main, "model", (BenchError, RuntimeError, ValueError))
