#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py: closed loop of the whole IP, settling and transistor runs
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np


ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import inject  # noqa: E402  (benches/inject.py)
import model as characterisation  # noqa: E402  (benches/model.py)
from hawq import bench, measure, model, ringrun, spice, waves  # noqa: E402

CELLS = ("refbuf", "pulsegen", "ring", "div8", "bbpd", "bias", "outbuf")

# ---------------------------------------------------------------------------
# Reference, loads and drivers
# ---------------------------------------------------------------------------
F_REF        = 500e6
F_OUT        = 8 * F_REF
REF_CM       = 0.375
REF_SWING    = 0.10        # each leg, so 200 mV peak differential
REF_RAMP     = 50e-12      # linear ramp, 30 ps from 20% to 80%
SOURCE_OHMS  = 50
PAD_LOAD     = 100e-15     # pad and package of each reference leg
LANE_LOAD    = 40e-15
BRIDGE_OHMS  = 1000        # output resistance of a small gate

# Pins driven by kit inverters. Every other logic output reaches its pin
# through the output resistance of a small gate, because its code changes
# at most once a ckl period, half a reference period from the injection,
# and each driver adds four devices to every time point.
GATE_DRIVEN  = ("en", "rst_rep")

# ---------------------------------------------------------------------------
# Schedule of the transistor run
# ---------------------------------------------------------------------------
RAMP_NS      = 0.05        # supply ramp, short so that the rings' initial imbalance survives it
RESET_NS     = 0.5
FIRST_EDGE   = 2e-9        # reference's first rising edge at the pins, placed from there
PHASE_STEP   = 32e-12      # 45 degrees at 4 GHz, rounded up to the 1 ps grid
LEAD_CYCLES  = 15          # reference periods before the step, from the first edge
PRESTEP      = 3           # periods before the step whose drift is judged
RUN_CYCLES   = 26          # reference periods from the phase step to the code step
CODE_CYCLES  = 12          # reference periods after the code step
COUNT_CYCLES = 5           # main divider counted from this many periods after the step, once released
CODE_STEP_AT = 0.1         # of a reference period after its rising edge, past the pulse
FREQUENCY_HOLD = 4         # periods that give the code step's final phase
HOLD_CYCLES  = 10          # settled cycles that lock_ns needs after the 2 ps band is entered
MIN_CYCLES   = 10          # least reference cycles after the step
LOCK_BAND    = 2e-12
DRIFT_LIMIT  = 1e-12       # over the held cycles, and a cycle before the step
MAX_STEP     = 2e-12
TRAPEZOIDAL  = ".option method=trap xmu=0.45 chgtol=1e-16 itl4=100"
GEAR         = ".option method=gear chgtol=1e-16 itl4=100"

# Judged step response. The jump is read back to the first pulse after the
# step and must be the step within 20%. The correction must undo the jump
# seen in the first period after the step within 10%, since in lock the
# ring returns to its pulse phase and the 2 ps band is 7 to 9% of that jump.
JUMP_TOLERANCE       = 0.2
CORRECTION_TOLERANCE = 0.1

# ngspice lowers trtol from 7 to 1 for the whole circuit once it holds event
# devices (the logic's bridges), which took 1.7 times the CPU of the top
# runs' own trtol at tt for a ring frequency within 0.02% of it. The loop
# run therefore keeps the top runs' value.
TRUNCATION_TOLERANCE = 7
RING_START   = 0.2         # V, initial imbalance of each ring's I half

# Polarity check of the replica's loop, in the periods before the step. The
# reference is delayed by 0.5 ns at each of its rising edges 4, 6 and 8
# from the first, and advanced by 0.75 ns at edges 10 and 11, so the delays
# add up to nothing and leave the replica where they found it. Each is a
# whole number of output periods, so the pulses keep the main ring's
# phase, and the replica's offset at bbpd A takes four values a quarter of
# a ckl period apart, each held for at least two cycles: whatever its
# phase, at least two early and two late decisions lie clear of the
# margins. Half of each delay moves the falling edge before its rising
# edge, which keeps the shortest half period at 0.625 ns. The check starts
# at edge 4 because ckl first runs its 2 ns cycle some 5 ns into the run,
# and only decisions on a regular ckl are judged. The main ring drifts by
# its free-running error over each longer or shorter gap in the pulses; in
# the runs its phase moved by up to 0.7 ps a period at tt and ff over the
# check, and 1.4 ps at ss, where it was still pulling in.
CHECK_EDGES  = (4, 6, 8, 10, 11)
CHECK_DELAYS = (500e-12, 500e-12, 500e-12, -750e-12, -750e-12)
CHECK_MARGIN = 40e-12      # least offset of the replica that is judged
MIN_JUDGED   = 2           # decisions of each sign the check needs
DECISION_AT  = 0.25        # of a reference period after the edge

# ---------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------
SETTLE_CYCLES      = 2000
SETTLE_STEP        = 2e-12
SETTLE_GRID        = 50e-12   # stored waves, a whole fraction of the reference's half period
SETTLE_HOLD        = 200      # least cycles of tracking before the end
SETTLE_AVERAGE     = 64       # cycles over which the end codes are read
SETTLE_DRIFT_LSB   = 4        # both rings slowed by this many LSB of the DAC
SETTLE_DRIFT_START = 400      # reference cycles
SETTLE_DRIFT_STOP  = 1600
EXCURSION_LSB      = 3        # either code from its target once tracking
REPLICA_MEAN       = 64       # cycles over which the replica's code is averaged for its excursion
REPLICA_STRAY      = 500e-12  # replica's offset at bbpd A once tracking, a quarter of a ckl period
INJECT_WINDOW      = 20e-12   # main ring's stand-in takes each correction within this
INJECT_RAMP        = 2e-12
HOLD_MARGIN        = 4e-12
REPLICA_OFFSET     = -32e-12  # ckl against the reference at the start, 45 degrees of the output early
WORD_DELAY         = 150e-12  # main divider's output after the reference

# ---------------------------------------------------------------------------
# Tuning in the top netlist
# ---------------------------------------------------------------------------
# Both rings at the characterised code, codes driven by the bench, injection
# off. The rings start from the initial conditions below and are measured
# over the last part of the run.
FIRST_STOP     = 6e-9      # first top run, which gives the bias levels
TOP_STOP       = 7e-9
PLACE_STOP     = 3.5e-9    # placement run, the loop run's deck up to its reference
TOP_MEASURED   = 3e-9      # last part of the run
TOP_AVERAGED   = 8         # main ring periods over which the start levels are read
COMMON_MODE    = 0.647     # of the supply, ring outputs before the first top run
BANK_LEVEL     = 0.965     # of the supply, capacitor bank nodes before the first top run
BANK_ABOVE     = 0.05      # V over the supply, bank nodes before the second top run
MAIN_NODES     = ("ip", "in", "qp", "qn")
REPLICA_NODES  = ("rip", "rin", "rqp", "rqn")
RINGS          = ("xring_main", "xring_rep")
STAGES         = ("xstage_i", "xstage_q")
BANK_BITS      = 4
RING_BIAS      = ("vt", "pref", "refsum", "refcas", "xstage_i.tail", "xstage_q.tail")
BIAS_NODES     = ("nbias", "pbias", "xbias.enb", "xbias.pg", "xbias.na", "xbias.x", "xbias.ncore",
                  "xbias.xk", "xbias.rs", "xbias.ot", "xbias.oa", "xbias.pc", "xbias.st")

# Full transistor loop from preset codes, outside CI, with the reference
# not placed, so that the main ring pulls in before the step
FULL_LEAD    = 24
FULL_CYCLES  = 35

# Lock in each quadrant in turn, outside CI
QUADRANT_NS     = 40.0
QUADRANT_START  = 40.0     # ns, first step of the quadrant
QUADRANT_CYCLES = 8        # read at the end of each quadrant's slot


# ---------------------------------------------------------------------------
# Reference waveforms
# ---------------------------------------------------------------------------

def edge_times(stop, shifts, start=1.0e-9):
    """Times of the reference's edges, both directions, with the delays applied.

    ``shifts`` holds (time, delay) pairs. A delay applies from the first edge
    that, with the delays before it, falls at or after its time. Edges lie on
    the 1 ps grid.
    """
    half = 0.5 / F_REF
    pending = sorted(shifts)
    times = []
    edge, shift = start, 0.0
    while edge < stop:
        while pending and edge + shift >= pending[0][0]:
            shift += pending.pop(0)[1]
        # Breakpoints off the 1 ps grid made ngspice collapse its time step.
        t = round((edge + shift) * 1e12) * 1e-12
        if times and t - times[-1] <= REF_RAMP:
            raise ValueError(f"reference steps overlap two edges near {t:.4g} s")
        times.append(t)
        edge += half
    return times


def square_points(edges, low, high):
    """PWL points of a square wave that rises at the first edge."""
    points = [(0.0, low)]
    level = low
    for t in edges:
        points += [(t - REF_RAMP / 2, level), (t + REF_RAMP / 2, high if level == low else low)]
        level = high if level == low else low
    points.append((edges[-1] + 1e-9, level))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def reference_pwl(stop, shifts, start=1.0e-9):
    """PWL points of the two reference legs; shifts holds (time, delay) pairs.

    A start at or after the stop gives legs without an edge.
    """
    if start >= stop:
        return f"0 {REF_CM - REF_SWING:.4f}", f"0 {REF_CM + REF_SWING:.4f}"
    edges = edge_times(stop, shifts, start)
    plus = square_points(edges, REF_CM - REF_SWING, REF_CM + REF_SWING)
    minus = square_points(edges, REF_CM + REF_SWING, REF_CM - REF_SWING)
    return plus, minus


def check_shifts(start):
    """(time, delay) of the polarity check's delays, from the first rising edge at ``start``.

    Each delay moves the falling edge before its rising edge by half of it
    and the rising edge by the other half. Its first half is taken a
    quarter of a period after the rising edge before, and its second half
    midway between the moved falling edge and the rising edge, so that no
    edge lies near either.
    """
    period = 1 / F_REF
    shifts, total = [], 0.0
    for edge, delay in zip(CHECK_EDGES, CHECK_DELAYS):
        rise = start + edge * period + total
        shifts.append((rise - 0.75 * period, delay / 2))
        shifts.append((rise - 0.25 * period + delay / 2, delay / 2))
        total += delay
    return shifts


def step_shifts(start, checked=True):
    """Every delay of the transistor run's reference, with the phase step's.

    The step moves the falling edge before rising edge LEAD_CYCLES and every
    edge after it.
    """
    checks = check_shifts(start) if checked else []
    return [*checks, (start + (LEAD_CYCLES - 0.75) / F_REF, PHASE_STEP)]


def rising_delays(start, stop, shifts):
    """Rising edges of the reference as the shifts place them, and the delay each carries."""
    rises = np.array(edge_times(stop, shifts, start)[0::2])
    nominal = start + np.arange(len(rises)) / F_REF
    return rises, np.round((rises - nominal) * 1e12) * 1e-12


# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


def subckt_pins(path, name):
    """Pins of a subcircuit, in order, from its .subckt line and continuations."""
    lines = pathlib.Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            return [pin for pin in pins if "=" not in pin and pin.lower() != "params:"]
    raise ValueError(f"{path} has no subcircuit {name}")


def wrapper_ports(path=ROOT / "benches" / "hawq_cosim.sv"):
    """Inputs and outputs of the cosimulation wrapper, in port order."""
    text = pathlib.Path(path).read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s+(\w+)\s*,?\s*$", text, re.M)
    inputs = [name for kind, name in ports if kind == "input"]
    outputs = [name for kind, name in ports if kind == "output"]
    if not inputs or not outputs:
        raise ValueError(f"{path} declares no ports the bench can read")
    return inputs, outputs


# Logic inputs that carry another name on the IP
INPUT_NODES = {"ref_clk": "ref"}
CLOCK_INPUTS = ("ckl", "ref_clk", "ckword")


def compile_logic(folder):
    """The cosimulated logic, built from a copy of its sources kept in the folder.

    The decks read the wrapper's ports from the same copy, so that the
    bridges always match the compiled port order.
    """
    copy = folder / "logic_sources"
    copy.mkdir(exist_ok=True)
    for path in [*sorted((ROOT / "rtl").glob("*.sv")), ROOT / "benches" / "hawq_cosim.sv"]:
        (copy / path.name).write_text(path.read_text())
    sources = sorted(str(path) for path in copy.glob("*.sv"))
    target = folder / "hawq_cosim"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources], check=True)
    return target


def folder_ports(folder):
    return wrapper_ports(folder / "logic_sources" / "hawq_cosim.sv")


def logic_block(folder, args, inputs, outputs, output_nodes, pin_caps):
    """The cosimulated logic, its bridges and the load of its input pins."""
    digital_in = " ".join(f"d_{name}" for name in inputs)
    digital_out = " ".join(f"d_{name}" for name in outputs)
    plusargs = " ".join(f'"{arg}"' for arg in args)
    lines = [
        "* logic, cosimulated in Icarus",
        ".model   logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model   logic_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
        f".model   logic d_cosim simulation=\"ivlng\" sim_args=[\"{folder / 'hawq_cosim'}\" {plusargs}] delay=1p",
        f"Ain      [{' '.join(INPUT_NODES.get(name, name) for name in inputs)}] [{digital_in}] logic_in",
        f"Alogic   [{digital_in}] [{digital_out}] logic",
        f"Aout     [{digital_out}] [{' '.join(output_nodes)}] logic_out",
    ]
    if pin_caps:
        lines.append("* input pins of the logic")
        for name in inputs:
            node = INPUT_NODES.get(name, name)
            lines.append(f"Cpin_{name} {node} 0 {{{pin_caps[name]:.3f}f*cscale}}")
    return lines


# ---------------------------------------------------------------------------
# Logic pin loads and power
# ---------------------------------------------------------------------------

def logic_script(corner, folder, *power):
    done = subprocess.run(["bash", str(ROOT / "benches" / "logic_power.sh"), corner, str(folder), *power],
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"logic_power.sh failed: {done.stderr.strip()[-400:]}")
    return done.stdout


def pin_loads(text, inputs):
    """Load of each logic input in fF; clock inputs see their tree's first buffer."""
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "pin_cap_ff":
            loads[words[1]] = float(words[2])
    if "clock_root" not in loads:
        raise RuntimeError("the logic's pin loads lack the clock tree's first buffer")
    result = {}
    for name in inputs:
        key = "clock_root" if name in CLOCK_INPUTS else name
        if key not in loads or not 0 < loads[key] < 50:
            raise RuntimeError(f"no usable pin load for logic input {name}")
        result[name] = loads[key]
    return result


def figure(text, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"the logic's power run printed {len(found)} values of {name}")
    return float(found[0])


# ---------------------------------------------------------------------------
# Settling run, behavioural rings and dividers
# ---------------------------------------------------------------------------

SETTLE_SAVED = ["code_rep", "code_main", "band_rep", "track", "inj_en", "xrep.xi", "xrep.xq", "xmain.e", "drift"]


@dataclasses.dataclass
class Drift:
    """Common frequency drift of both rings, a ramp between two reference cycles."""
    start: int
    stop: int
    hz: float

    def at(self, time, first_edge):
        cycle = (np.asarray(time, dtype=float) - first_edge) * F_REF
        share = np.clip((cycle - self.start) / (self.stop - self.start), 0.0, 1.0)
        return self.hz * share

    def pwl(self, first_edge, end):
        points = [(0.0, 0.0), (first_edge + self.start / F_REF, 0.0),
                  (first_edge + self.stop / F_REF, self.hz * 1e-6), (end, self.hz * 1e-6)]
        return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def settle_drift(gain):
    """The settling run's drift: both rings slow by SETTLE_DRIFT_LSB of the DAC."""
    return Drift(SETTLE_DRIFT_START, SETTLE_DRIFT_STOP, -SETTLE_DRIFT_LSB * gain)


def pulse_windows(ref_rises, width=INJECT_WINDOW, ramp=INJECT_RAMP, margin=HOLD_MARGIN):
    """PWL points of the injection windows and of the hold that spans each.

    Each window rises at a reference edge and has unit area in 1/ns, so the
    main ring's stand-in takes its whole correction within it. The hold
    starts ``margin`` before the edge and ends ``margin`` after the window.
    """
    height = 1e-9 / (width - ramp)
    windows, holds = [(0.0, 0.0)], [(0.0, 0.0)]
    for t in ref_rises:
        windows += [(t, 0.0), (t + ramp, height), (t + width - ramp, height), (t + width, 0.0)]
        holds += [(t - margin - ramp, 0.0), (t - margin, 1.0), (t + width + margin, 1.0),
                  (t + width + margin + ramp, 0.0)]
    text = lambda points: " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return text(windows), text(holds)


def curve_parameters(curve):
    """c0 to c8 of the main ring's stand-in, from a curve of up to 4 harmonics."""
    coefficients = np.asarray(curve.coefficients, dtype=float)
    if coefficients.ndim != 1 or len(coefficients) % 2 != 1 or len(coefficients) > 9:
        raise ValueError(f"the stand-in takes a curve of up to 4 harmonics, not {len(coefficients)} coefficients")
    if not np.all(np.isfinite(coefficients)):
        raise ValueError("the correction curve holds NaN or infinity")
    padded = np.zeros(9)
    padded[:len(coefficients)] = coefficients
    return {f"c{index}": float(value) for index, value in enumerate(padded)}


def main_start(parameters, code_main, first_edge):
    """Phase lead and divider phase that start the main ring's stand-in in lock.

    The lead is the locked pulse phase at the preset code, negated. The
    divider phase puts ckword's rising edge WORD_DELAY after each reference
    edge while the ring holds that lead.
    """
    share = model.detune_share(parameters, code_main)
    lead = -parameters.curve.locked_phase(share)
    word = -(F_REF * (first_edge + WORD_DELAY) + lead / 8)
    return lead, float(word % 1.0)


def settle_deck(folder, header, band, codes, replica, main, drift, vdd, stop):
    code_rep, code_main = codes
    inputs, outputs = folder_ports(folder)
    edges = edge_times(stop, [])
    rises = edges[0::2]
    windows, holds = pulse_windows(rises)
    args = ["+preset=1", f"+range_rep={ringrun.RANGE}", f"+band_rep={band}", f"+code_rep={code_rep}",
            f"+range_main={ringrun.RANGE}", f"+band_main={band}", f"+code_main={code_main}", "+det=0",
            "+phase=0", "+inj_en=1"]
    decoders = []
    for name, width in (("code_rep", 10), ("code_main", 10), ("band_rep", 4)):
        terms = " + ".join(f"{1 << bit}*u(v({name}{bit})-{vdd / 2})" for bit in range(width))
        decoders.append(f"B{name} {name} 0 V = {terms}")
    tuning = main.tuning
    lead, word = main_start(main, code_main, rises[0])
    replica_params = " ".join(f"{key}={value:.9g}" for key, value in replica.items())
    main_params = " ".join(f"{key}={value:.9g}" for key, value in {
        "fcode": tuning.frequency, "gain": tuning.dac_gain, "curve": tuning.curvature, "ccode": tuning.code,
        "detgain": tuning.detune_gain, "fref": F_REF, "start": lead, "word": word,
        **curve_parameters(main.curve)}.items())
    lines = [
        "hawq settling run, behavioural rings and dividers fitted at the corner",
        f".include {header}",
        f".include {ROOT / 'behav' / 'settle.sp'}",
        "",
        "* supply and reset",
        "Vdd      vdd   0 {vdd}",
        f"Vrst     rst_n 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.02}n {{vdd}})",
        "",
        "* buffered reference, injection windows and bbpd B at its expected decision",
        f"Vref     ref    0 PWL({square_points(edges, 0, vdd)})",
        f"Vwin     win    0 PWL({windows})",
        f"Vhold    hold   0 PWL({holds})",
        "Vdecm    dec_main 0 {vdd}",
        "",
        "* common drift of both rings, MHz",
        f"Vdrift   drift  0 PWL({drift.pwl(rises[0], stop + 1e-9)})",
        "",
        "* replica ring with its divider, and bbpd A",
        f"Xrep     {' '.join(bus('code_rep', 10))} drift ckl cklb vdd 0 ringdiv_behav {replica_params} "
        f"phase={replica_phase(replica['fcode'], rises[0]):.6f}",
        "Xbbpd    ckl ref dec_rep vdd 0 bbpd_behav_flop",
        "",
        "* main ring with its divider, injected at each rising edge of the reference",
        f"Xmain    {' '.join(bus('code_main', 10))} {' '.join(bus('det', 9))} inj_en win hold drift ckword vdd 0 "
        f"mainring_behav {main_params}",
        "",
        *logic_block(folder, args, inputs, outputs, outputs, None),
        "",
        "* codes read back",
        *decoders,
        "",
        "* Waves are stored on a grid that holds every reference edge, since the",
        "* rings' phases are read from their states rather than from edges.",
        ".option method=trap interp",
        ".control",
        "set wr_singlescale",
        f"save {' '.join(f'v({name})' for name in SETTLE_SAVED)}",
        f"tran {SETTLE_GRID * 1e12:.0f}p {stop * 1e9:.3f}n 0 {SETTLE_STEP} uic",
        f"wrdata {folder / 'settle.txt'} {' '.join(f'v({name})' for name in SETTLE_SAVED)}",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        ".endc",
        ".end",
    ]
    path = folder / "settle.cir"
    path.write_text("\n".join(spice.wrap(line) if not line.startswith(".") else line for line in lines) + "\n")
    return path


def replica_phase(frequency, first_edge, offset=REPLICA_OFFSET):
    """Initial angle of the divided oscillator that puts ckl's rising edge
    ``offset`` from the reference's first rising edge.

    The stand-in's ckl rises where its angle passes 3 pi / 2.
    """
    omega = 2 * np.pi * frequency / 8
    return float((1.5 * np.pi - omega * (first_edge + offset)) % (2 * np.pi))


def replica_offsets(xi, xq, frequency):
    """ckl's nearest rising edge less the reference edge, from the stand-in's state there.

    ckl rises where the angle of (xi, xq) passes 3 pi / 2; an angle past it
    by a means the edge came a / omega before.
    """
    xi, xq = np.asarray(xi, dtype=float), np.asarray(xq, dtype=float)
    if xi.shape != xq.shape or not (np.all(np.isfinite(xi)) and np.all(np.isfinite(xq))):
        raise ValueError("the replica's states do not match or are not numbers")
    radius = np.hypot(xi, xq)
    if np.any(radius < 0.5) or np.any(radius > 1.5):
        raise ValueError(f"the replica's amplitude left 0.5 to 1.5 ({radius.min():.3f} to {radius.max():.3f})")
    past = np.angle(np.exp(1j * (np.arctan2(xq, xi) - 1.5 * np.pi)))
    return -past / (2 * np.pi * frequency / 8)


def nearest_offsets(clock_edges, ref_edges):
    """Time of the nearest clock edge less each reference edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(clock_edges) < 2:
        raise ValueError("fewer than two clock edges")
    index = np.clip(np.searchsorted(clock_edges, ref_edges), 1, len(clock_edges) - 1)
    later, earlier = clock_edges[index], clock_edges[index - 1]
    return np.where(later - ref_edges < ref_edges - earlier, later, earlier) - ref_edges


def end_codes(time, codes, ref_edges, count=SETTLE_AVERAGE):
    """Mean code over the last ``count`` reference cycles, rounded."""
    if len(ref_edges) < count + 1:
        raise ValueError(f"{len(ref_edges)} reference edges, fewer than the {count} averaged")
    read = sample(time, codes, ref_edges[-count - 1:-1])
    return int(round(float(np.mean(read))))


def ideal_codes(tuning, frequency_shift, target=F_OUT):
    """Real base code that puts a ring on the target under each frequency shift."""
    return np.array([tuning.code_for(target - shift) for shift in np.asarray(frequency_shift, dtype=float)])


@dataclasses.dataclass
class Tracking:
    track_cycle: int          # first cycle with track high
    falls: int                # falls of track after that
    replica_excursion: float  # on the replica code's mean, LSB
    main_excursion: float     # the main code's following error, worst, LSB
    main_mean_error: float
    main_span: float          # range of the main ring's pulse phase, output periods
    main_moves: int           # steps of the main code
    offset_peak: float        # replica's largest offset at bbpd A, s
    offset_rms: float


def tracking_figures(track, code_rep, ideal_rep, code_main, ideal_main, main_phase, offsets,
                     average=REPLICA_MEAN):
    """Figures of the settling run once track has first risen.

    Every argument holds one value per reference cycle. Excursions are the
    largest distance of each code from the code that holds its ring on the
    target under the drift at that cycle, in LSB; the main code's is its
    following error. The replica's code carries the proportional step of
    its bang-bang loop and a limit cycle of some 20 cycles, so its
    excursion is read on its mean over ``average`` cycles.
    """
    arrays = [np.asarray(value, dtype=float)
              for value in (code_rep, ideal_rep, code_main, ideal_main, main_phase, offsets)]
    track = np.asarray(track, dtype=bool)
    if any(array.shape != track.shape for array in arrays) or track.ndim != 1:
        raise ValueError("the settling run's per-cycle figures differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a per-cycle figure of the settling run is not a number")
    code_rep, ideal_rep, code_main, ideal_main, main_phase, offsets = arrays
    if not track.any():
        raise RuntimeError("track never rose in the settling run")
    first = int(np.argmax(track))
    after = slice(first, None)
    if len(track) - first < average:
        raise RuntimeError(f"track rose {len(track) - first} cycles before the end, fewer than {average}")
    falls = int(np.count_nonzero(track[first:-1] & ~track[first + 1:]))
    error = code_main[after] - ideal_main[after]
    replica = np.convolve(code_rep[after] - ideal_rep[after], np.ones(average) / average, mode="valid")
    return Tracking(first, falls, float(np.max(np.abs(replica))),
                    float(np.max(np.abs(error))), float(np.mean(error)),
                    float(np.ptp(main_phase[after])),
                    int(np.count_nonzero(np.diff(code_main[after]))),
                    float(np.max(np.abs(offsets[after]))), float(np.sqrt(np.mean(offsets[after] ** 2))))


def tracking_failures(figures, cycles, hold=SETTLE_HOLD, limit=EXCURSION_LSB):
    """What the settling run misses, as sentences; none when it passes."""
    failures = []
    if figures.track_cycle > cycles - hold:
        failures.append(f"track first rose at cycle {figures.track_cycle}, within the last {hold} of {cycles}")
    if figures.falls:
        failures.append(f"track fell {figures.falls} times after it first rose")
    if figures.replica_excursion > limit:
        failures.append(f"the replica's mean code strayed {figures.replica_excursion:.1f} LSB from its target")
    if figures.main_excursion > limit:
        failures.append(f"the main code strayed {figures.main_excursion:.1f} LSB from the code that follows "
                        "the drift")
    if figures.main_span > 0.5:
        failures.append(f"the main ring's pulse phase spanned {figures.main_span:.2f} output periods, a slip")
    if figures.offset_peak > REPLICA_STRAY:
        failures.append(f"the replica strayed {figures.offset_peak * 1e12:.0f} ps from the reference at bbpd A")
    return failures


def run_settle(folder, header, band, codes, replica, main, vdd):
    """Settling run under a common drift of both rings; its figures and end codes."""
    stop = (SETTLE_CYCLES + 0.5) / F_REF + 1e-9
    drift = settle_drift(main.tuning.dac_gain)
    deck = settle_deck(folder, header, band, codes, replica, main, drift, vdd, stop)
    spice.run(deck, folder / "settle.log", stop)
    time, data = waves.read_wrdata(folder / "settle.txt", SETTLE_SAVED)

    rises = np.array(edge_times(stop, [])[0::2])
    rises = rises[rises + 0.5 / F_REF < time[-1]]
    start = RESET_NS * 1e-9
    middle = rises + 0.5 / F_REF
    at_edges = lambda name: np.interp(rises, time, data[name])
    offsets = replica_offsets(at_edges("xrep.xi"), at_edges("xrep.xq"), replica["fcode"])
    phase = -at_edges("xmain.e")
    shift = drift.at(rises, rises[0])
    replica_tuning = dataclasses.replace(main.tuning, frequency=replica["fcode"], dac_gain=replica["gain"],
                                         curvature=replica["curve"], code=replica["ccode"])
    code_rep = sample(time, data["code_rep"], middle)
    code_main = sample(time, data["code_main"], middle)
    track = sample(time, data["track"], middle) > vdd / 2
    np.savetxt(folder / "settle.csv",
               np.column_stack([rises, offsets, phase, code_rep, code_main, track, shift]), delimiter=",",
               header="reference_edge_s,replica_offset_s,main_phase_ui,code_rep,code_main,track,drift_hz",
               comments="")

    bands = np.unique(np.round(sample(time, data["band_rep"], middle[middle > start + 50 / F_REF])))
    if list(bands) != [band]:
        raise RuntimeError(f"the replica left its preset band {band} during the settling run ({bands})")
    figures = tracking_figures(track, code_rep, ideal_codes(replica_tuning, shift), code_main,
                               ideal_codes(main.tuning, shift), phase, offsets)
    failures = tracking_failures(figures, len(rises))
    end_shift = ideal_codes(main.tuning, shift[-1:])[0] - ideal_codes(main.tuning, shift[:1])[0]
    end_shift_rep = ideal_codes(replica_tuning, shift[-1:])[0] - ideal_codes(replica_tuning, shift[:1])[0]
    return {
        "figures": figures,
        "failures": failures,
        "track_us": (rises[figures.track_cycle] - start) * 1e6,
        "drift_lsb": end_shift,
        "code_rep": end_codes(time, data["code_rep"], middle),
        "code_main": end_codes(time, data["code_main"], middle),
        "code_rep_undrifted": int(round(end_codes(time, data["code_rep"], middle) - end_shift_rep)),
        "code_main_undrifted": int(round(end_codes(time, data["code_main"], middle) - end_shift)),
        "code_rep_start": int(round(float(code_rep[8]))),
        "code_main_start": int(round(float(code_main[8]))),
    }


# ---------------------------------------------------------------------------
# Transistor run
# ---------------------------------------------------------------------------

TRANSISTOR_SAVED = ["refp", "refn", "ref", "ck0", "ckl", "xhawq.cklb", "ckword", "dec_rep", "xhawq.ip", "xhawq.in"]

DRIVER = """* logic output driver, two inverters of the kit
.subckt logic_driver in out vdd vss
Nin_n   mid in  vss vss nmos_rvt l=20n nfin=2  ; small gate, 0.2 fF on the bridge
Nin_p   mid in  vdd vdd pmos_rvt l=20n nfin=2
Nout_n  out mid vss vss nmos_rvt l=20n nfin=4  ; a few fF of gates in some 10 ps
Nout_p  out mid vdd vdd pmos_rvt l=20n nfin=4
Cmid    mid vss {cwire*cscale}
.ends logic_driver
.subckt logic_inverter in out vdd vss
Nout_n  out in  vss vss nmos_rvt l=20n nfin=4
Nout_p  out in  vdd vdd pmos_rvt l=20n nfin=4
.ends logic_inverter
"""


def hawq_wiring(pins, outputs):
    """Node of each IP pin, and the logic outputs that reach the IP through a driver.

    A logic output drives the pin of its own name, and ring_en drives en.
    rst_rep is driven from the IP's reset by an inverter. Every other pin
    must be one the bench knows.
    """
    bench_nodes = {"refp", "refn", "ck0", "ck90", "ck180", "ck270", "ref", "ckl", "ckword",
                   "dec_rep", "dec_main", "vdd"}
    driven = {"en": "ring_en"}
    nodes, drivers = [], []
    for pin in pins:
        if pin == "vss":
            nodes.append("0")
        elif pin in bench_nodes or pin == "rst_rep":
            nodes.append(pin)
        elif driven.get(pin, pin) in outputs:
            nodes.append(pin)
            drivers.append((driven.get(pin, pin), pin))
        else:
            raise ValueError(f"IP pin {pin} is neither a logic output nor a bench node")
    return nodes, drivers


def bank_nodes():
    """Capacitor bank nodes of both rings, below the IP."""
    return [f"{ring}.{stage}.bank{bit}_{side}" for ring in RINGS for stage in STAGES
            for bit in range(BANK_BITS) for side in "pn"]


def bias_nodes():
    """Bias nodes of the IP and of both rings, below the IP."""
    return [*BIAS_NODES, *(f"{ring}.{node}" for ring in RINGS for node in RING_BIAS)]


def first_levels(vdd):
    """Start levels of the first top run, ring outputs and bank nodes."""
    levels = {node: COMMON_MODE * vdd for node in (*MAIN_NODES, *REPLICA_NODES)}
    levels.update({node: BANK_LEVEL * vdd for node in bank_nodes()})
    return levels


def second_levels(first, vdd):
    """Start levels of the second top run, from the end of the first.

    The first run's start-up pumps the open bank nodes down, and they
    recover through 1 Mohm over tens of nanoseconds. From above the supply
    they are clamped down to their level within a few cycles instead, once
    the bias and the outputs start where they run.
    """
    levels = dict(first)
    levels.update({node: vdd + BANK_ABOVE for node in bank_nodes()})
    return levels


def ring_conditions(levels, vdd, supplied=True):
    """Initial conditions of both rings, each I half pushed apart to start it.

    An open bank switch leaves its node on 1 Mohm, some 18 ns to settle, and
    the ring's frequency moved by 0.2% over a run while it did. Its start
    level and the common mode of the outputs it couples to are therefore
    the levels read at the end of a top run.
    """
    half = RING_START * vdd / 0.7 / 2
    values = dict(levels)
    for ring, plus, minus in (("xring_main", "ip", "in"), ("xring_rep", "rip", "rin")):
        values[plus] += half
        values[minus] -= half

        # The bank nodes of the I stage move with the outputs they couple to,
        # so that their capacitors start at the levels read.
        for bit in range(BANK_BITS):
            for side, push in (("p", half), ("n", -half)):
                node = f"{ring}.xstage_i.bank{bit}_{side}"
                if node in values:
                    values[node] += push
    # The enable starts high, because a low enable for the first 100 ps
    # pulled the bias cell's mirror off and restarted it at ss.
    enable = {"en": vdd, "ring_en_gate": vdd, "xdrv_ring_en.mid": 0.0}

    # With uic a capacitor to the supply starts from the supply's initial
    # condition, zero unless given, so a supply on from the start needs
    # one: without it every such capacitor kicked its node by the supply.
    if supplied:
        enable.update({"vdd": vdd, "vdd_logic": vdd})
    return [".ic " + " ".join([*(f"v(xhawq.{node})={value:.4f}" for node, value in values.items()),
                               *(f"v({node})={value:.4f}" for node, value in enable.items())])]


# ---------------------------------------------------------------------------
# Top run, codes from the bench
# ---------------------------------------------------------------------------

def pin_level(pin, band, codes):
    """Level (0 or 1) that a top run holds on a logic-driven pin of the IP."""
    code_rep, code_main = codes
    fields = {"range_rep": ringrun.RANGE, "range_main": ringrun.RANGE, "band_rep": band, "band_main": band,
              "code_rep": code_rep, "code_main": code_main, "det": 0, "quad": 0}
    match = re.fullmatch(r"([a-z_]+?)(\d+)", pin)
    if match and match.group(1) in fields:
        return (fields[match.group(1)] >> int(match.group(2))) & 1
    held = {"en": 1, "div_rst": 0, "det_sel": 0, "inj_en": 0}
    if pin not in held:
        raise ValueError(f"the top run has no level for IP pin {pin}")
    return held[pin]


def supplies(ramped):
    """Supplies ramped up from zero, or at their level from the start.

    A run that starts from the levels of a top run has its supplies on from
    the start, because a ramp under those levels restarted the bias cell at
    ss.
    """
    level = f"PWL(0 0 {RAMP_NS}n {{vdd}})" if ramped else "{vdd}"
    return [f"Vdd      vdd       0 {level}", f"Vlogic   vdd_logic 0 {level}"]


def reference_lines(plus, minus):
    """The reference's two legs through 50 ohm onto their pads."""
    # Without its pad each leg was a 50 fs node, on which the time step collapsed.
    return ["* reference, legs through 50 ohm onto their pads",
            f"Vrefp    refp_s 0 PWL({plus})",
            f"Vrefn    refn_s 0 PWL({minus})",
            f"Rrefp    refp_s refp {SOURCE_OHMS}",
            f"Rrefn    refn_s refn {SOURCE_OHMS}",
            f"Cpadp    refp   0    {PAD_LOAD}",
            f"Cpadn    refn   0    {PAD_LOAD}"]


def top_deck(folder, header, netlist, band, codes, pin_caps, levels, vdd, stop=TOP_STOP, ramped=False,
             method=TRAPEZOIDAL):
    inputs, outputs = folder_ports(folder)
    pins = subckt_pins(ROOT / "netlist" / "hawq.sp", "hawq")
    nodes, drivers = hawq_wiring(pins, outputs)
    plus, minus = reference_pwl(stop, [])
    saved = [*MAIN_NODES, *REPLICA_NODES, *bank_nodes(), *bias_nodes()]
    vectors = " ".join(f"v(xhawq.{node})" for node in saved) + " v(refp) v(refn)"
    lines = [
        "hawq top run, codes held by the bench, injection off",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist' / 'hawq.sp'}",
        DRIVER,
        "* supplies and the IP's reset",
        *supplies(ramped),
        f"Vrst     rst_n     0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.02}n {{vdd}})",
        "",
        *reference_lines(plus, minus),
        "",
        "* the IP, its lane loads and the logic's input pins",
        f"Xhawq    {' '.join(nodes)} hawq",
        *[f"Cl_{name} {name} 0 {LANE_LOAD}" for name in ("ck0", "ck90", "ck180", "ck270")],
        *[f"Cpin_{name} {INPUT_NODES.get(name, name)} 0 {{{pin_caps[name]:.3f}f*cscale}}" for name in inputs],
        "",
        "* codes held through the logic's output resistance or its drivers",
    ]
    for name, pin in drivers:
        level = "{vdd}" if pin_level(pin, band, codes) else "0"
        if pin in GATE_DRIVEN:
            lines.append(f"Vset_{name} {name}_set 0 {level}")
            lines.append(f"Rbridge_{name} {name}_set {name}_gate {BRIDGE_OHMS}")
            lines.append(f"Xdrv_{name} {name}_gate {pin} vdd_logic 0 logic_driver")
        else:
            lines.append(f"Vset_{pin} {pin}_set 0 PWL(0 0 {RAMP_NS}n {level})")
            lines.append(f"Rdrv_{pin} {pin}_set {pin} {BRIDGE_OHMS}")
    if "rst_rep" in pins:
        lines.append("Xdrv_rst_rep rst_n rst_rep vdd_logic 0 logic_inverter")
    lines += [
        "",
        *ring_conditions(levels, vdd, supplied=not ramped),
        method,
        ".control",
        "set wr_singlescale",
        f"save {vectors}",
        f"tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP} uic",
        f"wrdata {folder / 'top.txt'} {vectors}",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        ".endc",
        ".end",
    ]
    path = folder / "top.cir"
    body, control = "\n".join(lines).split(".control", 1)
    body = "\n".join(line if line.startswith("*") else spice.wrap(line) for line in body.splitlines())
    path.write_text(body + "\n.control" + control + "\n")
    return path, saved


def ring_frequency(time, plus, minus, start):
    """Frequency of a ring from its rising differential crossings after start, and
    the relative change from the first half of them to the second."""
    edges = measure.crossings(time, plus - minus, 0.0, "rise")
    edges = edges[edges >= start]
    if len(edges) < 9:
        raise ValueError(f"{len(edges)} ring edges after {start:.3g} s, too few to measure")
    half = len(edges) // 2
    early, late = measure.frequency(edges[:half + 1]), measure.frequency(edges[half:])
    return measure.frequency(edges), late / early - 1


def end_levels(time, data, nodes, edges, count=TOP_AVERAGED):
    """Mean of each node over the last ``count`` periods between the given edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < count + 1:
        raise ValueError(f"{len(edges)} edges, fewer than the {count} periods averaged")
    start, stop = edges[-count - 1], edges[-1]
    grid = np.linspace(start, stop, 64 * count + 1)
    levels = {}
    for node in nodes:
        if node not in data:
            raise ValueError(f"the top run saved no level of {node}")
        values = np.interp(grid, time, data[node])
        if not np.all(np.isfinite(values)):
            raise ValueError(f"the level of {node} is not a number")
        levels[node] = float(np.trapezoid(values, grid) / (stop - start))
    return levels


def run_falling_back(build, log, stop, method):
    """Run the deck that ``build(method)`` writes; the method that ran it.

    At ff the trapezoidal rule can lose its step at a reference edge or as
    pck rises (doc/notes/loop_time_step.rst, doc/notes/loop_ff_time_step.rst).
    A trapezoidal run that ends so is run again with Gear's rule; any other
    failure stands.
    """
    try:
        spice.run(build(method), log, stop)
    except (waves.IncompleteRun, RuntimeError):
        if method != TRAPEZOIDAL or not log.is_file() or "timestep too small" not in log.read_text().lower():
            raise
        method = GEAR
        spice.run(build(method), log, stop)
    return method


def run_top(folder, header, netlist, band, codes, pin_caps, vdd, method=TRAPEZOIDAL):
    """Both rings' frequencies in the top netlist, the levels that start the loop run and the pins' delay.

    A short first run gives the bias levels, and the second starts from
    them and is measured. Gear's rule, once needed, serves every top run
    and the loop run, so that they share their numerics.
    """
    def first(chosen):
        return top_deck(folder, header, netlist, band, codes, pin_caps, first_levels(vdd), vdd, FIRST_STOP,
                        ramped=True, method=chosen)[0]

    method = run_falling_back(first, folder / "top.log", FIRST_STOP, method)
    _, saved = top_deck(folder, header, netlist, band, codes, pin_caps, first_levels(vdd), vdd, FIRST_STOP,
                        ramped=True, method=method)
    time, data = waves.read_wrdata(folder / "top.txt", [*saved, "refp", "refn"])
    edges = measure.crossings(time, data["ip"] - data["in"], 0.0, "rise")
    levels = second_levels(end_levels(time, data, saved, edges), vdd)

    deck, saved = top_deck(folder, header, netlist, band, codes, pin_caps, levels, vdd, method=method)
    spice.run(deck, folder / "top.log", TOP_STOP)
    time, data = waves.read_wrdata(folder / "top.txt", [*saved, "refp", "refn"])
    start = TOP_STOP - TOP_MEASURED
    main, main_drift = ring_frequency(time, data["ip"], data["in"], start)
    replica, replica_drift = ring_frequency(time, data["rip"], data["rin"], start)
    edges = measure.crossings(time, data["ip"] - data["in"], 0.0, "rise")
    pins = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    return {"main": main, "replica": replica, "main_drift": main_drift, "replica_drift": replica_drift,
            "levels": end_levels(time, data, saved, edges), "method": method,
            "pin_delay": pin_delay(pins, edge_times(TOP_STOP, [])[0::2])}


def run_placement(folder, header, netlist, band, codes, pin_caps, vdd, levels, method):
    """Main ring's rising crossings (ip less in) up to where the loop run's reference starts.

    The run is the loop run's own deck without reference edges, so it
    follows the loop run up to its first pulse. A top run's bench-driven
    pins started the main ring 15 to 50 ps away from the loop run within
    its first nanosecond at ss, where the ring's first periods run 160 to
    260 ps.
    """
    deck = transistor_deck(folder, header, netlist, band, codes, PLACE_STOP, [], pin_caps, 2 * PLACE_STOP,
                           MAX_STEP, vdd, levels, (), method, start=PLACE_STOP)
    spice.run(deck, folder / "place.log", PLACE_STOP)
    time, data = waves.read_wrdata(folder / "loop.txt", [*TRANSISTOR_SAVED, "idd"])
    return measure.crossings(time, data["xhawq.ip"] - data["xhawq.in"], 0.0, "rise")


def pin_delay(pin_edges, source_edges):
    """Mean delay of the reference's crossing at the pins behind the source's edge."""
    pins, sources = np.asarray(pin_edges, dtype=float), np.asarray(source_edges, dtype=float)
    sources = sources[sources < pins.max()] if len(pins) else sources
    if len(pins) < 2 or len(pins) != len(sources):
        raise ValueError(f"{len(pins)} reference crossings at the pins against {len(sources)} edges of the source")
    delays = pins - sources
    if np.ptp(delays) > 2e-12 or not 0 <= delays.mean() < 100e-12:
        raise ValueError(f"the pins' delays behind the source run from {delays.min() * 1e12:.1f} to "
                         f"{delays.max() * 1e12:.1f} ps")
    return float(delays.mean())


def reference_start(ring_edges, lock_phase, target):
    """Time at the pins of the reference's first rising edge that puts the main ring in lock at once.

    ``ring_edges`` are the main ring's rising crossings (ip less in) in the
    placement run, which shares the loop run's start; ``lock_phase`` is the delay of the ring's edges behind the
    reference's crossing at the pins in lock, in s. The edge goes to the
    first time at or after ``target`` where the line through the ring's
    edges from half a nanosecond before it to a nanosecond after lies that
    far behind. Edges further back still carry the rings' start.
    """
    edges = np.asarray(ring_edges, dtype=float)
    near = edges[(edges > target - 0.5e-9) & (edges < target + 1e-9)]
    if len(near) < 5:
        raise ValueError(f"{len(near)} main ring edges near {target:.3g} s, too few to place the reference")
    period_guess = np.median(np.diff(near))
    numbers = np.round((near - near[0]) / period_guess)
    if np.any(np.diff(numbers) != 1):
        raise ValueError("the main ring's edges near the reference's start are not one period apart")
    period, offset = np.polyfit(numbers, near, 1)
    cycles = np.ceil((target + lock_phase - offset) / period)
    return float(offset + cycles * period - lock_phase)


def preset_codes(tuning, code, top, target=F_OUT):
    """Codes that put each ring on the target in the top netlist.

    The tuning deck's curve about ``code`` is moved by each ring's offset
    measured there in the top run.
    """
    codes = []
    for name in ("replica", "main"):
        shifted = dataclasses.replace(tuning, frequency=tuning.frequency + top[name] - tuning.at(code))
        found = shifted.code_for(target)
        if not 0 <= found <= 1023:
            raise RuntimeError(f"the {name} ring needs code {found:.1f} in the top netlist, beyond the DAC")
        codes.append(int(round(found)))
    return tuple(codes)


def transistor_deck(folder, header, netlist, band, codes, stop, shifts, pin_caps, vcd_start, max_step, vdd,
                    levels, plusargs=(), method=TRAPEZOIDAL, start=1e-9):
    code_rep, code_main = codes
    inputs, outputs = folder_ports(folder)
    pins = subckt_pins(ROOT / "netlist" / "hawq.sp", "hawq")
    nodes, drivers = hawq_wiring(pins, outputs)
    plus, minus = reference_pwl(stop, shifts, start)
    args = ["+preset=1", f"+range_rep={ringrun.RANGE}", f"+band_rep={band}", f"+code_rep={code_rep}",
            f"+range_main={ringrun.RANGE}", f"+band_main={band}", f"+code_main={code_main}", "+det=0",
            "+phase=0", "+inj_en=1",
            f"+vcd_start_ns={int(vcd_start * 1e9)}", *plusargs]
    drive_of = dict(drivers)
    bridge_nodes = [f"{name}_bridge" if name in drive_of else f"{name}_open" for name in outputs]
    vectors = " ".join(f"v({name})" for name in TRANSISTOR_SAVED) + " i(vdd)"
    lines = [
        "hawq closed loop on transistors, reference phase step",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist' / 'hawq.sp'}",
        DRIVER,
        "* supplies, the logic's own apart, and the IP's reset",
        *supplies(False),
        f"Vrst     rst_n     0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.02}n {{vdd}})",
        "",
        *reference_lines(plus, minus),
        "",
        "* the IP and its lane loads",
        f"Xhawq    {' '.join(nodes)} hawq",
        *[f"Cl_{name} {name} 0 {LANE_LOAD}" for name in ("ck0", "ck90", "ck180", "ck270")],
        "",
        *logic_block(folder, args, inputs, outputs, bridge_nodes, pin_caps),
        "",
        "* logic outputs to the IP through drivers; unused outputs end in a driver's gate",
    ]
    for name in outputs:
        if name not in drive_of:
            lines.append(f"Cgate_{name} {name}_open 0 0.2f")
        elif drive_of[name] in GATE_DRIVEN:
            lines.append(f"Rbridge_{name} {name}_bridge {name}_gate {BRIDGE_OHMS}")
            lines.append(f"Xdrv_{name} {name}_gate {drive_of[name]} vdd_logic 0 logic_driver")
        else:
            lines.append(f"Rdrv_{name} {name}_bridge {drive_of[name]} {BRIDGE_OHMS}")
    if "rst_rep" in pins:
        lines += ["* replica divider's reset from the IP's reset",
                  "Xdrv_rst_rep rst_n rst_rep vdd_logic 0 logic_inverter"]
    lines += [
        "",
        "* Both rings start from an imbalance of their I half, as a power-up",
        "* mismatch would start them, about the levels of the top run.",
        *ring_conditions(levels, vdd),
        "* The default charge tolerance of 10 fC is far above the charge of a",
        "* femtofarad node, so it is set to 0.1 fC, and the trapezoidal rule is",
        "* damped slightly (xmu below 0.5); the time step collapsed at ff without.",
        method,
        ".control",
        "set wr_singlescale",
        f"set xtrtol={TRUNCATION_TOLERANCE}",
        f"save {vectors}",
        f"tran 1p {stop * 1e9:.3f}n 0 {max_step} uic",
        f"wrdata {folder / 'loop.txt'} {vectors}",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        ".endc",
        ".end",
    ]
    path = folder / "loop.cir"
    body, control = "\n".join(lines).split(".control", 1)
    body = "\n".join(line if line.startswith("*") else spice.wrap(line) for line in body.splitlines())
    path.write_text(body + "\n.control" + control + "\n")
    return path


def sample(time, values, at):
    return values[np.clip(np.searchsorted(time, at), 0, len(time) - 1)]


def unshifted(ref_edges, rises, delays, tolerance=100e-12):
    """Reference crossings less the delays that their source edges carry, and each one's number.

    Each crossing is matched to the nearest planned rising edge of the
    source, which it follows by the pins' delay. A crossing further than
    ``tolerance`` from every planned edge, or two on one edge, fail.
    """
    ref = np.asarray(ref_edges, dtype=float)
    rises, delays = np.asarray(rises, dtype=float), np.asarray(delays, dtype=float)
    if len(rises) < 2 or rises.shape != delays.shape or not len(ref):
        raise ValueError("no planned reference edges or crossings to match")
    index = np.clip(np.searchsorted(rises, ref), 1, len(rises) - 1)
    nearest = np.where(np.abs(rises[index] - ref) < np.abs(rises[index - 1] - ref), index, index - 1)
    if np.any(np.abs(rises[nearest] - ref) > tolerance):
        raise ValueError("a reference crossing lies far from every planned edge")
    if np.any(np.diff(nearest) != 1):
        raise ValueError("the reference crossings skip or repeat a planned edge")
    return ref - delays[nearest], nearest


def settled_lock(times, phases, step_at):
    """Time from the step until the phase has settled, the final phase and the drift.

    The mean phase must stay within LOCK_BAND of its final value (the mean of
    the last HOLD_CYCLES + 1 cycles) from the lock cycle to the end, and drift
    by less than DRIFT_LIMIT over the HOLD_CYCLES cycles that follow the lock
    cycle, the drift being a least-squares line across them. The lock cycle is
    the first that meets both. At least MIN_CYCLES cycles must follow the step.
    """
    times, phases = np.asarray(times, dtype=float), np.asarray(phases, dtype=float)
    after = np.nonzero(times >= step_at)[0]
    if len(after) < max(MIN_CYCLES, HOLD_CYCLES + 1):
        raise ValueError(f"{len(after)} reference cycles after the step, too few")
    entry = measure.lock_time(times, phases, LOCK_BAND, HOLD_CYCLES + 1, step_at)
    first = int(np.searchsorted(times, step_at + entry.time))
    for cycle in range(first, len(times) - HOLD_CYCLES):
        held = slice(cycle, cycle + HOLD_CYCLES + 1)
        slope = np.polyfit(times[held], phases[held], 1)[0]
        drift = slope * (times[cycle + HOLD_CYCLES] - times[cycle])
        if abs(drift) < DRIFT_LIMIT:
            return measure.Lock(float(times[cycle] - step_at), entry.final), float(drift)
    raise ValueError(f"the phase entered the {LOCK_BAND * 1e12:.0f} ps band but drifted by "
                     f"{DRIFT_LIMIT * 1e12:.0f} ps or more over every {HOLD_CYCLES} cycles after")


@dataclasses.dataclass
class Step:
    prestep_drift: float   # s a cycle, line through the periods before the step
    before: float          # mean phase before the step
    first_jump: float      # first period after the step less the phase before
    jump: float            # read back to the first pulse after the step; nan where no decay shows
    correction: float      # final phase less the first period after the step
    ratio: float           # correction over the first period's distance from the phase before


def step_figures(phases, lead, final, step=PHASE_STEP, prestep=PRESTEP):
    """Jump and correction of a reference phase step, from per-period mean phases.

    ``phases`` are read against the reference with the step, period 0
    first, and the step's delayed edge opens period ``lead``; ``final`` is
    the settled phase after it. The jump is read back from the first two
    periods after the step along the decay they show, (p1 - f)^2 / (p2 - f),
    which holds for a correction proportional to the phase error.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or lead < prestep or len(phases) < lead + 2:
        raise ValueError(f"{len(phases)} periods cannot hold {prestep} before a step at {lead} and two after")
    if not (np.all(np.isfinite(phases)) and math.isfinite(final)):
        raise ValueError("a phase of the step response is not a number")
    before = phases[lead - prestep:lead]
    slope = float(np.polyfit(np.arange(prestep), before, 1)[0])
    level = float(np.mean(before))
    first, second = phases[lead] - final, phases[lead + 1] - final
    decays = first != 0 and 0 < second / first < 1
    jump = final + first * first / second - level if decays else math.nan
    return Step(slope, level, float(phases[lead] - level), jump, float(final - phases[lead]),
                float((final - phases[lead]) / (level - phases[lead])) if phases[lead] != level else math.nan)


def step_failures(step, nominal=PHASE_STEP):
    """What the transistor run's step response misses, as sentences."""
    failures = []
    if not abs(step.prestep_drift) < DRIFT_LIMIT:
        failures.append(f"the phase moved {step.prestep_drift * 1e12:.2f} ps a cycle before the step")
    if not abs(step.jump + nominal) <= JUMP_TOLERANCE * nominal:
        failures.append(f"the jump read back to the first pulse is {step.jump * 1e12:.1f} ps, not "
                        f"{-nominal * 1e12:.0f} ps within {JUMP_TOLERANCE:.0%}")
    if not step.correction > 0:
        failures.append(f"the correction after the step is {step.correction * 1e12:.1f} ps, the wrong sign")
    if not abs(step.ratio - 1) <= CORRECTION_TOLERANCE:
        failures.append(f"the correction undid {step.ratio:.2f} of the first period's jump, not 1 within "
                        f"{CORRECTION_TOLERANCE:.0%}")
    return failures


def pulse_phase(ref_edges, ring_edges, period):
    """Mean phase of the main ring at the pulses, as the characterisation reads it, in s.

    ``ref_edges`` are the reference's crossings at the pins, the first and
    the last only bounding the periods read. The phase is a circular mean.
    """
    phases, _ = inject.pulse_corrections(ref_edges, ring_edges, period, characterisation.INJECT_SETTLED)
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases / period)))
    return float(angle % (2 * np.pi) / (2 * np.pi) * period)


def detune_from_phase(curve, phase):
    """Detune (share of the lock range) at which the curve locks at this pulse phase, in UI.

    The phase must lie on the curve's stable side, where the correction
    rises with it.
    """
    if not curve.slope(np.array([phase]))[0] > 0:
        raise ValueError(f"the pulse phase {phase:.3f} UI lies where the fitted correction falls, "
                         "so the curve has no lock there")
    return float((curve.at(phase) - curve.centre) / curve.half_range)


def normalised(phases, lead, hold):
    """A step response less its final value, over its final less its value before the step.

    Period ``lead`` is the first after the step, and the value before is
    the mean of the PRESTEP periods ahead of it; the final value is the mean
    of the last ``hold``. Returns the periods from ``lead`` on.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or lead < PRESTEP or len(phases) < lead + hold or hold < 1:
        raise ValueError(f"{len(phases)} periods cannot hold a step at {lead} and {hold} held")
    if not np.all(np.isfinite(phases)):
        raise ValueError("a step response holds NaN or infinity")
    before, final = phases[lead - PRESTEP:lead].mean(), phases[-hold:].mean()
    if final == before:
        raise ValueError("the step response ends where it began")
    return (phases[lead:] - final) / (final - before)


def response_error_pct(model_phases, measured, lead, hold):
    """Largest gap between two normalised step responses, in percent of the step."""
    model_phases, measured = np.asarray(model_phases, dtype=float), np.asarray(measured, dtype=float)
    if model_phases.shape != measured.shape:
        raise ValueError(f"responses of {model_phases.shape} and {measured.shape} periods differ")
    gap = normalised(model_phases, lead, hold) - normalised(measured, lead, hold)
    return float(np.max(np.abs(gap)) * 100)


def decision_errors(offsets, decisions, margin=CHECK_MARGIN, least=MIN_JUDGED):
    """Decisions of bbpd A against the replica's offset at its own inputs.

    A decision of 1 must come with ckl early (offset below -margin) and 0
    with ckl late (above margin); offsets within the margin of zero or of
    half a ckl period are not judged. Returns the errors and the early and
    late decisions judged. Fewer than ``least`` judged of either sign cannot
    decide and raise.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if offsets.shape != decisions.shape or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets and decisions do not match")
    half = 0.5 / F_REF
    usable = (np.abs(offsets) > margin) & (np.abs(offsets) < half - margin)
    early = offsets < 0
    errors = int(np.count_nonzero(usable & (decisions != early)))
    judged_early = int(np.count_nonzero(usable & early))
    judged_late = int(np.count_nonzero(usable & ~early))
    if judged_early < least or judged_late < least:
        raise RuntimeError(f"the replica was early at {judged_early} and late at {judged_late} judged "
                           "edges, so bbpd A's polarity cannot be judged")
    return errors, judged_early, judged_late


def detector_offsets(time, data, vdd):
    """Edges of the buffered reference at bbpd A, ckl's offset from each, and ckl's edges.

    ckl's edge is where ckl crosses cklb rising, the input that bbpd A
    compares, and the reference's is where the buffered ref crosses half
    the supply, the detector's clock.
    """
    ref_edges = measure.crossings(time, data["ref"], vdd / 2, "rise")
    ckl_edges = measure.crossings(time, data["ckl"] - data["xhawq.cklb"], 0.0, "rise")
    return ref_edges, nearest_offsets(ckl_edges, ref_edges), ckl_edges


def regular_clock(clock_edges, ref_edges, tolerance=0.05):
    """Reference edges whose nearest clock edge lies between two others a reference period from it."""
    clock = np.asarray(clock_edges, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if len(clock) < 3:
        return np.zeros(len(ref), dtype=bool)
    index = np.clip(np.searchsorted(clock, ref), 1, len(clock) - 1)
    nearest = np.where(clock[index] - ref < ref - clock[index - 1], index, index - 1)
    inside = (nearest >= 1) & (nearest <= len(clock) - 2)
    nearest = np.clip(nearest, 1, len(clock) - 2)
    before, after = clock[nearest] - clock[nearest - 1], clock[nearest + 1] - clock[nearest]
    period = 1 / F_REF
    return inside & (np.abs(before - period) < tolerance * period) & (np.abs(after - period) < tolerance * period)


def count_errors(ref_edges, word_edges):
    """Main divider edges per reference period that are not exactly one."""
    counts = np.histogram(word_edges, bins=ref_edges)[0]
    return int(np.count_nonzero(counts != 1))


@dataclasses.dataclass
class Schedule:
    """The transistor run's reference and code step, from the source's first rising edge."""
    start: float
    lead: int = LEAD_CYCLES
    run: int = RUN_CYCLES
    code: int = CODE_CYCLES
    checked: bool = True

    @property
    def shifts(self):
        return step_shifts(self.start, self.checked)

    @property
    def code_at(self):
        """Period opened by the code step, counted from the first edge."""
        return self.lead + self.run

    @property
    def code_time(self):
        return self.start + (self.code_at + CODE_STEP_AT) / F_REF + PHASE_STEP

    @property
    def stop(self):
        return self.start + (self.code_at + self.code + 0.5) / F_REF + PHASE_STEP

    def period_start(self, number):
        return self.start + number / F_REF + (PHASE_STEP if number >= self.lead else 0.0)


def run_transistors(folder, header, netlist, band, codes, pin_caps, vdd, schedule, max_step, levels,
                    method=TRAPEZOIDAL):
    window = (schedule.period_start(schedule.code_at - HOLD_CYCLES), schedule.period_start(schedule.code_at))
    plusargs = [f"+code_step_ps={int(round(schedule.code_time * 1e12))}"] if schedule.code else []

    def build(chosen):
        return transistor_deck(folder, header, netlist, band, codes, schedule.stop, schedule.shifts, pin_caps,
                               window[0], max_step, vdd, levels, plusargs, chosen, schedule.start)

    method = run_falling_back(build, folder / "loop.log", schedule.stop, method)
    result = analyse_transistors(folder, vdd, schedule, window)
    result["method"] = method
    return result


def analyse_transistors(folder, vdd, schedule, window):
    time, data = waves.read_wrdata(folder / "loop.txt", [*TRANSISTOR_SAVED, "idd"])

    # Main ring's phase per period against the reference less every delay
    rises, delays = rising_delays(schedule.start, schedule.stop, schedule.shifts)
    pins = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    regular, numbers = unshifted(pins, rises, delays)
    if numbers[0] != 0 or numbers[-1] < schedule.code_at + schedule.code:
        raise ValueError(f"the run's reference crossings cover edges {numbers[0]} to {numbers[-1]}")
    out_edges = measure.crossings(time, data["ck0"], vdd / 2, "rise")
    starts, phases = measure.mean_phases(regular, out_edges, 8)
    count = len(phases)
    if count < schedule.code_at + schedule.code:
        raise ValueError(f"{count} complete reference periods, fewer than the schedule's")
    np.savetxt(folder / "lock.csv", np.column_stack([starts, phases]), delimiter=",",
               header="period_start_s,mean_phase_s", comments="")
    delayed = phases - np.where(np.arange(count) >= schedule.lead, PHASE_STEP, 0.0)

    # Phase step: lock, jump and correction, before the code step
    read = slice(0, schedule.code_at)
    lock, drift = settled_lock(starts[read], delayed[read], starts[schedule.lead])
    step = step_figures(delayed[read], schedule.lead, lock.final)

    # Pulse phase before the step, as the characterisation reads it
    ring = measure.crossings(time, data["xhawq.ip"] - data["xhawq.in"], 0.0, "rise")
    before = pins[schedule.lead - PRESTEP - 1:schedule.lead + 1]
    period = float(np.median(np.diff(ring[(ring > before[0]) & (ring < before[-1])])))
    phase = pulse_phase(before, ring, period)

    # Count of the main divider against the buffered reference. The logic
    # releases the divider some 10 ckl cycles after ckl starts.
    buffered, offsets, ckl_edges = detector_offsets(time, data, vdd)
    word_edges = measure.crossings(time, data["ckword"], vdd / 2, "rise")
    counted = buffered[buffered >= schedule.period_start(schedule.lead + COUNT_CYCLES)]
    miscounts = count_errors(counted, word_edges)

    # bbpd A's decisions wherever ckl runs its cycle
    decisions = sample(time, data["dec_rep"], buffered + DECISION_AT / F_REF) > vdd / 2
    keep = regular_clock(ckl_edges, buffered) & (buffered + DECISION_AT / F_REF < time[-1])
    polarity = decision_errors(offsets[keep], decisions[keep])

    # Power over the held cycles before the code step
    analog = measure.supply_power(time, data["idd"], np.full_like(time, vdd), *window)
    ckl = measure.crossings(time, data["ckl"], vdd / 2, "rise")
    ckl = ckl[(ckl >= window[0]) & (ckl < window[1])]
    response = [(t - starts[schedule.lead], p - lock.final)
                for t, p in zip(starts[schedule.lead:schedule.code_at], delayed[schedule.lead:schedule.code_at])]
    return {"lock": lock, "drift": drift, "step": step, "miscounts": miscounts, "polarity": polarity,
            "analog": analog, "ckl_period": 1 / measure.frequency(ckl), "response": response,
            "window": window, "phases": phases, "pulse_phase": phase, "ring_period": period}


def run_quadrants(folder, header, netlist, band, code, pin_caps, vdd, max_step, levels, method=TRAPEZOIDAL):
    """Lock in each quadrant in turn; the mean phase of each against the reference."""
    stop = (QUADRANT_START + 4 * QUADRANT_NS) * 1e-9
    plusargs = [f"+quadrant_ns={int(QUADRANT_NS)}", f"+quadrant_start_ns={int(QUADRANT_START)}"]
    deck = transistor_deck(folder, header, netlist, band, (code, code), stop, [], pin_caps, stop - 1e-9,
                           max_step, vdd, levels, plusargs, method)
    spice.run(deck, folder / "loop.log", stop)
    time, data = waves.read_wrdata(folder / "loop.txt", [*TRANSISTOR_SAVED, "idd"])
    ref_edges = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    out_edges = measure.crossings(time, data["ck0"], vdd / 2, "rise")
    return quadrant_phases(ref_edges, out_edges, QUADRANT_START * 1e-9, QUADRANT_NS * 1e-9)


def quadrant_phases(ref_edges, out_edges, start, slot, cycles=QUADRANT_CYCLES):
    """Mean phase of quadrants 0 to 3 over the last cycles of their slots.

    The quadrant steps by one at start and then every slot, from 0 to 1, 2, 3
    and back to 0, so quadrant 0 is read in the last slot, after the rings
    have settled from power-up.
    """
    phases = {}
    for index in range(4):
        quadrant = (index + 1) % 4
        end = start + (index + 1) * slot
        keep = (ref_edges >= end - (cycles + 1) / F_REF) & (ref_edges < end)
        if np.count_nonzero(keep) < cycles:
            raise RuntimeError(f"the run holds too few reference cycles in the slot of quadrant {quadrant}")
        inside = (out_edges >= ref_edges[keep][0]) & (out_edges < end)
        _, values = measure.mean_phases(ref_edges[keep], out_edges[inside], 8)
        phases[quadrant] = float(np.mean(values[-cycles:]))
    return [phases[quadrant] for quadrant in range(4)]


def logic_power(corner, folder, ckl_period):
    vcd = folder / "logic.vcd"
    text = logic_script(corner, folder / "logic_synth", str(vcd), "hawq_cosim/u_logic", f"{ckl_period * 1e9:.4f}")
    return figure(text, "logic_power_mw") * 1e-3, figure(text, "logic_annotated_pct")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class Clock:
    """CPU minutes of the simulators and tools run since the last reading."""

    def __init__(self):
        self.last = self.now()

    @staticmethod
    def now():
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        return used.ru_utime + used.ru_stime

    @staticmethod
    def own():
        """CPU minutes of this process, the model runs and the measurements."""
        used = resource.getrusage(resource.RUSAGE_SELF)
        return (used.ru_utime + used.ru_stime) / 60

    def lap(self):
        now = self.now()
        spent, self.last = now - self.last, now
        return spent / 60


def print_response(response):
    print("# step response on transistors: cycle, time from the step (ns), phase less final (ps)")
    for index, (t, phase) in enumerate(response):
        print(f"# step_response {index:3d} {t * 1e9:8.3f} {phase * 1e12:8.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true",
                        help="the whole loop on transistors from the characterised codes, no settling run")
    parser.add_argument("--quadrants", action="store_true", help="lock in each quadrant in turn")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step in s")
    parser.add_argument("--preset", help="band,code_rep,code_main of an earlier run, in place of the settling run")
    options = parser.parse_args()

    env = bench.environment(CELLS)
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header = env["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    clock = Clock()
    failures = []

    # Logic build and its pin loads at the corner
    compile_logic(folder)
    inputs, _ = folder_ports(folder)
    pin_caps = pin_loads(logic_script(corner, folder / "logic_synth"), inputs)
    for name in inputs:
        print(f"logic_pin_{name}_ff = {pin_caps[name]:.3f}")

    # Rings at the corner, from the model's characterisation
    parameters, details = characterisation.characterise(folder / "model", header, netlist, vdd, noise=False)
    tuning, code = parameters.tuning, details["code"]
    band = tuning.band
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"ring_ghz = {tuning.at(code) / 1e9:.5f}")
    print(f"ring_gain_mhz_per_lsb = {tuning.dac_gain / 1e6:.4f}")
    print(f"a_rad = {parameters.curve.strength:.4f}")
    print(f"characterisation_cpu_minutes = {clock.lap():.2f}")

    # Both rings in the top netlist
    # At ff the loop run lost its trapezoidal step at a rising edge of pck,
    # as the characterisation's injection run had before it
    # (doc/notes/loop_ff_time_step.rst). Where that run needed Gear's rule,
    # every run of the corner therefore starts with it.
    print(f"characterisation_gear = {int(details['inject_gear'])}")
    top = run_top(folder, header, netlist, band, (code, code), pin_caps, vdd,
                  GEAR if details["inject_gear"] else TRAPEZOIDAL)
    print_top(top, tuning.at(code))
    code_rep, code_main = preset_codes(tuning, code, top)
    print(f"top_code_rep = {code_rep}")
    print(f"top_code_main = {code_main}")
    print(f"top_run_cpu_minutes = {clock.lap():.2f}")

    if options.quadrants:
        phases = run_quadrants(folder, header, netlist, band, code_main, pin_caps, vdd, options.max_step,
                               top["levels"], top["method"])
        for index, phase in enumerate(phases):
            print(f"quadrant_{index}_phase_ps = {phase * 1e12:.2f}")
        for index, step in enumerate(measure.quarter_steps(phases, 1 / F_OUT)):
            print(f"quadrant_step_{index}_quarters = {step:.3f}")
        return

    replica, main = stand_ins(parameters, code, top)
    if options.preset:
        values = tuple(int(value) for value in options.preset.split(","))
        if len(values) != 3 or values[0] != band:
            raise ValueError(f"--preset takes band,code_rep,code_main in the characterised band {band}, "
                             f"not {options.preset}")
        codes = values[1:]
    elif options.full:
        codes = (code_rep, code_main)
    else:
        settle = run_settle(folder, header, band, (code_rep, code_main), replica, main, vdd)
        print_settle(settle)
        print(f"settle_run_cpu_minutes = {clock.lap():.2f}")
        failures += [f"settling run: {failure}" for failure in settle["failures"]]

        # The transistor run has no drift, so it starts from the end codes
        # less the drift's share, or from the top run's codes where the
        # settling run failed.
        codes = (code_rep, code_main) if settle["failures"] else \
            (settle["code_rep_undrifted"], settle["code_main_undrifted"])
    print(f"transistor_code_rep = {codes[0]}")
    print(f"transistor_code_main = {codes[1]}")

    # Reference placed so that the first pulse finds the main ring at its
    # lock phase at the loaded codes
    ring_edges = run_placement(folder, header, netlist, band, codes, pin_caps, vdd, top["levels"], top["method"])
    print(f"placement_run_cpu_minutes = {clock.lap():.2f}")
    share = model.detune_share(main, codes[1])
    lock_phase = main.curve.locked_phase(share) / main.tuning.at(codes[1])
    pins = reference_start(ring_edges, lock_phase, FIRST_EDGE)
    start = round((pins - top["pin_delay"]) * 1e12) * 1e-12
    print(f"loaded_detune_share = {share:.4f}")
    print(f"placed_lock_phase_ps = {lock_phase * 1e12:.2f}")
    print(f"reference_start_ns = {start * 1e9:.3f}")
    if options.full:
        schedule = Schedule(FIRST_EDGE, lead=FULL_LEAD, run=FULL_CYCLES, code=0)
    else:
        schedule = Schedule(start)

    result = run_transistors(folder, header, netlist, band, codes, pin_caps, vdd, schedule, options.max_step,
                             top["levels"], top["method"])
    report(result, schedule, clock, folder)
    failures += step_failures(result["step"])
    logic, annotated = logic_power(corner, folder, result["ckl_period"])
    print(f"analog_power_mw = {result['analog'] * 1e3:.3f}")
    print(f"logic_power_mw = {logic * 1e3:.4f}")
    print(f"logic_annotated_pct = {annotated:.1f}")
    print(f"power_mw = {(result['analog'] + logic) * 1e3:.3f}")

    # Model against the run, on the phase step and on the code step
    if schedule.code:
        failures += compare_model(main, codes[1], result, schedule)
    print(f"model_cpu_minutes = {Clock.own():.2f}")
    verdict(result, failures)


def compare_model(main, code_main, result, schedule):
    """Both step responses of the model against the run's, printed; what misses, as sentences.

    The model runs at the detune at which its curve locks at the run's own
    pulse phase before the step.
    """
    phase = result["pulse_phase"] / result["ring_period"]
    share = detune_from_phase(main.curve, phase)
    print(f"prestep_pulse_phase_ps = {result['pulse_phase'] * 1e12:.2f}")
    print(f"model_detune_share = {share:.4f}")
    phases = result["phases"]

    # Phase step, against the reference without the step
    measured = phases[schedule.lead - PRESTEP:schedule.code_at]
    placed = model.with_matching_fraction(main, 0.5)
    run = model.simulate(placed, len(measured), share, steps=[(PRESTEP, PHASE_STEP)]).mean
    predicted = run + np.where(np.arange(len(run)) >= PRESTEP, PHASE_STEP, 0.0)
    phase_error = response_error_pct(predicted, measured, PRESTEP, HOLD_CYCLES)
    print_model("phase", predicted, measured, PRESTEP, HOLD_CYCLES)

    # Code step, one LSB of the main ring's base code
    measured = phases[schedule.code_at - PRESTEP:schedule.code_at + schedule.code]
    shift = main.tuning.at(code_main + 1) - main.tuning.at(code_main)
    predicted = model.frequency_step_response(main, shift, len(measured), PRESTEP, share)
    code_error = response_error_pct(predicted, measured, PRESTEP, FREQUENCY_HOLD)
    print_model("code", predicted, measured, PRESTEP, FREQUENCY_HOLD)
    moved = [values[-FREQUENCY_HOLD:].mean() - values[:PRESTEP].mean() for values in (measured, predicted)]
    print(f"code_step_move_ps = {moved[0] * 1e12:.3f}")
    print(f"model_code_step_move_ps = {moved[1] * 1e12:.3f}")

    print(f"phase_step_error_pct = {phase_error:.2f}")
    print(f"code_step_error_pct = {code_error:.2f}")
    print(f"step_error_pct = {max(phase_error, code_error):.2f}")
    if not 0.5 <= moved[0] / moved[1] <= 2:
        return [f"the code step moved the phase by {moved[0] * 1e12:.2f} ps where the model moves it by "
                f"{moved[1] * 1e12:.2f} ps"]
    return []


def stand_ins(parameters, code, top):
    """Replica and main ring stand-ins of the settling run, each on its top-run frequency."""
    tuning = parameters.tuning
    replica = {"fcode": top["replica"], "gain": tuning.dac_gain + 2 * tuning.curvature * (code - tuning.code),
               "curve": tuning.curvature, "ccode": code}
    main_tuning = dataclasses.replace(tuning, frequency=tuning.frequency + top["main"] - tuning.at(code))
    return replica, dataclasses.replace(parameters, tuning=main_tuning)


def print_settle(settle):
    figures = settle["figures"]
    print(f"settle_track_us = {settle['track_us']:.3f}")
    print(f"settle_track_falls = {figures.falls}")
    print(f"settle_drift_lsb = {settle['drift_lsb']:.2f}")
    print(f"settle_replica_excursion_lsb = {figures.replica_excursion:.2f}")
    print(f"settle_main_following_error_lsb = {figures.main_excursion:.2f}")
    print(f"settle_main_mean_error_lsb = {figures.main_mean_error:.2f}")
    print(f"settle_main_code_moves = {figures.main_moves}")
    print(f"settle_main_phase_span_ps = {figures.main_span / F_OUT * 1e12:.2f}")
    print(f"settle_replica_offset_peak_ps = {figures.offset_peak * 1e12:.2f}")
    print(f"settle_replica_offset_rms_ps = {figures.offset_rms * 1e12:.2f}")
    print(f"settle_code_rep_start = {settle['code_rep_start']}")
    print(f"settle_code_rep_end = {settle['code_rep']}")
    print(f"settle_code_main_start = {settle['code_main_start']}")
    print(f"settle_code_main_end = {settle['code_main']}")
    print(f"settle_failures = {len(settle['failures'])}")
    for failure in settle["failures"]:
        print(f"# settling run: {failure}")


def print_top(top, tuning_deck=None):
    print(f"top_replica_ghz = {top['replica'] / 1e9:.5f}")
    print(f"top_main_ghz = {top['main'] / 1e9:.5f}")
    print(f"top_replica_drift_ppm = {top['replica_drift'] * 1e6:.0f}")
    print(f"top_main_drift_ppm = {top['main_drift'] * 1e6:.0f}")
    print(f"integration_gear = {int(top['method'] == GEAR)}")
    if tuning_deck is not None:
        print(f"top_replica_offset_pct = {(top['replica'] / tuning_deck - 1) * 100:.4f}")
        print(f"top_main_offset_pct = {(top['main'] / tuning_deck - 1) * 100:.4f}")


def print_model(name, predicted, measured, lead, hold):
    print(f"# model against transistors, {name} step: period from the step, each normalised to the step")
    for index, (left, right) in enumerate(zip(normalised(predicted, lead, hold), normalised(measured, lead, hold))):
        print(f"# model_{name}_response {index:3d} {left:8.4f} {right:8.4f}")


def report(result, schedule, clock, folder):
    step = result["step"]
    print(f"transistor_run_cpu_minutes = {clock.lap():.2f}")
    print(f"loop_gear = {int(result['method'] == GEAR)}")
    print(f"step_ns = {schedule.period_start(schedule.lead) * 1e9:.3f}")
    print(f"code_step_ns = {schedule.code_time * 1e9:.3f}")
    print(f"lock_ns = {result['lock'].time * 1e9:.2f}")
    print(f"hold_drift_ps = {result['drift'] * 1e12:.3f}")
    print(f"prestep_drift_ps = {step.prestep_drift * 1e12:.3f}")
    print(f"prestep_drift_magnitude_ps = {abs(step.prestep_drift) * 1e12:.3f}")
    print(f"step_first_period_ps = {step.first_jump * 1e12:.2f}")
    if math.isfinite(step.jump):
        print(f"step_jump_ps = {step.jump * 1e12:.2f}")
    print(f"step_correction_ps = {step.correction * 1e12:.2f}")
    if math.isfinite(step.ratio):
        print(f"step_correction_ratio = {step.ratio:.4f}")
    print(f"word_count_errors = {result['miscounts']}")
    errors, early, late = result["polarity"]
    print(f"replica_polarity_errors = {errors}")
    print(f"replica_early_judged = {early}")
    print(f"replica_late_judged = {late}")
    print_response(result["response"])
    np.savetxt(folder / "step_response.csv", np.array(result["response"]),
               delimiter=",", header="time_from_step_s,phase_less_final_s", comments="")


def verdict(result, failures):
    failures = list(failures)
    if result["miscounts"]:
        failures.append(f"the main divider miscounted in {result['miscounts']} reference periods")
    if result["polarity"][0]:
        failures.append(f"bbpd A decided the wrong way {result['polarity'][0]} times")
    if failures:
        raise SystemExit("; ".join(failures))


if __name__ == "__main__":
    bench.run(main, "loop", (RuntimeError, ValueError, waves.IncompleteRun, bench.BenchError))
