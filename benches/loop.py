#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py: closed loop of the whole IP, settling and transistor runs
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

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
STEP_NS      = 40.0        # reference delayed by 45 degrees of the output
PHASE_STEP   = 32e-12      # 45 degrees at 4 GHz, rounded up to the 1 ps grid
LEAD_CYCLES  = 2           # phase read before the step
RUN_CYCLES   = 32          # reference cycles after the step
COUNT_CYCLES = 5           # main divider counted from this many cycles after the step, once released
HOLD_CYCLES  = 10          # settled cycles that lock_ns needs after the 2 ps band is entered
MIN_CYCLES   = 10          # least reference cycles after the step
LOCK_BAND    = 2e-12
DRIFT_LIMIT  = 1e-12       # over the held cycles
MAX_STEP     = 2e-12
TRAPEZOIDAL  = ".option method=trap xmu=0.45 chgtol=1e-16 itl4=100"
GEAR         = ".option method=gear chgtol=1e-16 itl4=100"

# ngspice lowers trtol from 7 to 1 for the whole circuit once it holds event
# devices (the logic's bridges), which took 1.7 times the CPU of the top
# runs' own trtol at tt for a ring frequency within 0.02% of it. The loop
# run therefore keeps the top runs' value.
TRUNCATION_TOLERANCE = 7
RING_START   = 0.2         # V, initial imbalance of each ring's I half

# Polarity check of the replica's loop, while the main ring pulls in before
# the step. The logic loads the preset codes and starts the replica's loop
# some 4 ckl cycles after its reset is released, 9.5 to 16.1 ns from ff to
# ss, so the check counts from the rising edge at CHECK_START. The reference
# is delayed by 1 ns, a further 0.5 ns and a further 1 ns after its rising
# edges 2, 4 and 6 from there. Each delay is a whole number of output
# periods, so the pulses return to the main ring's phase, and the replica's
# offset at bbpd A is moved through four values a quarter and a half of a
# ckl period apart, each held for two cycles. Whatever the replica's phase,
# at least one early and one late offset lies clear of the margins. The main
# ring drifts by its free-running error over each gap in the pulses, so the
# check comes before the step and not in the held cycles.
CHECK_START  = 13e-9
CHECK_EDGES  = (2, 4, 6)
CHECK_DELAYS = (1000e-12, 500e-12, 1000e-12)
# bbpd A samples 15, 25 and 35 ps after the buffered reference crosses mid
# supply at ff, tt and ss (a ckl edge swept across its clock), so an offset
# within that of zero or of half a ckl period can be decided either way.
CHECK_MARGIN = 40e-12      # least offset of the replica that is judged
MIN_JUDGED   = 2           # decisions of each sign the check needs
DECISION_AT  = 0.25        # of a reference period after the edge

# ---------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------
SETTLE_CYCLES   = 3000
SETTLE_STEP     = 10e-12
SETTLE_BAND     = 10e-12   # replica's offset at bbpd A once settled
SETTLE_HOLD     = 200      # cycles held in the band
SETTLE_AVERAGE  = 64       # cycles over which the end codes are read
REPLICA_OFFSET  = -32e-12  # ckl against the reference at the start, 45 degrees of the output early
WORD_DELAY      = 150e-12  # main divider's output after the reference

# ---------------------------------------------------------------------------
# Tuning in the top netlist
# ---------------------------------------------------------------------------
# Both rings at the characterised code, codes driven by the bench, injection
# off. The rings start from the initial conditions below and are measured
# over the last part of the run.
FIRST_STOP     = 6e-9      # first top run, which gives the bias levels
TOP_STOP       = 7e-9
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

# Full transistor loop from preset codes, outside CI
FULL_STEP_NS = 48.0
FULL_CYCLES  = 35

# Lock in each quadrant in turn, outside CI
QUADRANT_NS     = 40.0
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
    """PWL points of the two reference legs; shifts holds (time, delay) pairs."""
    edges = edge_times(stop, shifts, start)
    plus = square_points(edges, REF_CM - REF_SWING, REF_CM + REF_SWING)
    minus = square_points(edges, REF_CM + REF_SWING, REF_CM - REF_SWING)
    return plus, minus


def check_shifts(start=CHECK_START):
    """(time, delay) of the polarity check's delays.

    Each falls half a period after its rising edge of the reference, as
    already delayed by the delays before it, so that no rising edge lies near
    it.
    """
    period = 1 / F_REF
    shifts, total = [], 0.0
    for edge, delay in zip(CHECK_EDGES, CHECK_DELAYS):
        shifts.append((start + (edge + 0.5) * period + total, delay))
        total += delay
    return shifts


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

SETTLE_SAVED = ["ref", "ckl", "code_rep", "code_main", "band_rep", "track"]


def settle_deck(folder, header, band, codes, tuning, vdd, stop):
    code_rep, code_main = codes
    inputs, outputs = folder_ports(folder)
    edges = edge_times(stop, [])
    args = ["+preset=1", f"+range_rep={ringrun.RANGE}", f"+band_rep={band}", f"+code_rep={code_rep}",
            f"+range_main={ringrun.RANGE}", f"+band_main={band}", f"+code_main={code_main}", "+det=0",
            "+phase=0", "+inj_en=1"]
    decoders = []
    for name, width in (("code_rep", 10), ("code_main", 10), ("band_rep", 4)):
        terms = " + ".join(f"{1 << bit}*u(v({name}{bit})-{vdd / 2})" for bit in range(width))
        decoders.append(f"B{name} {name} 0 V = {terms}")
    params = " ".join(f"{key}={value:.6g}" for key, value in tuning.items())
    lines = [
        "hawq settling run, behavioural rings and dividers fitted at the corner",
        f".include {header}",
        f".include {ROOT / 'behav' / 'settle.sp'}",
        "",
        "* supply and reset",
        "Vdd      vdd   0 {vdd}",
        f"Vrst     rst_n 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.02}n {{vdd}})",
        "",
        "* buffered reference, main divider locked to it, bbpd B at its expected decision",
        f"Vref     ref    0 PWL({square_points(edges, 0, vdd)})",
        f"Vword    ckword 0 PWL({square_points([t + WORD_DELAY for t in edges], 0, vdd)})",
        "Vdecm    dec_main 0 {vdd}",
        "",
        "* replica ring with its divider, and bbpd A",
        f"Xrep     {' '.join(bus('code_rep', 10))} ckl cklb vdd 0 ringdiv_behav {params} "
        f"phase={replica_phase(tuning['fcode'], edges[0]):.6f}",
        "Xbbpd    ckl ref dec_rep vdd 0 bbpd_behav_flop",
        "",
        *logic_block(folder, args, inputs, outputs, outputs, None),
        "",
        "* codes read back",
        *decoders,
        "",
        ".option method=trap",
        ".control",
        "set wr_singlescale",
        f"save {' '.join(f'v({name})' for name in SETTLE_SAVED)}",
        f"tran 10p {stop * 1e9:.3f}n 0 {SETTLE_STEP} uic",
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


def run_settle(folder, header, band, codes, tuning, vdd):
    stop = (SETTLE_CYCLES + 0.5) / F_REF + 1e-9
    deck = settle_deck(folder, header, band, codes, tuning, vdd, stop)
    spice.run(deck, folder / "settle.log", stop)
    time, data = waves.read_wrdata(folder / "settle.txt", SETTLE_SAVED)

    ref_edges = measure.crossings(time, data["ref"], vdd / 2, "rise")
    ckl_edges = measure.crossings(time, data["ckl"], vdd / 2, "rise")
    start = RESET_NS * 1e-9
    ref_edges = ref_edges[ref_edges > start]
    offsets = nearest_offsets(ckl_edges, ref_edges)
    np.savetxt(folder / "settle.csv", np.column_stack([ref_edges, offsets]), delimiter=",",
               header="reference_edge_s,replica_offset_s", comments="")
    settled = measure.lock_time(ref_edges, offsets, SETTLE_BAND, SETTLE_HOLD, start)
    bands = np.unique(np.round(sample(time, data["band_rep"], ref_edges[ref_edges > start + 50 / F_REF])))
    if list(bands) != [band]:
        raise RuntimeError(f"the replica left its preset band {band} during the settling run ({bands})")
    # from the last rise of track on
    below = time[(data["track"] <= vdd / 2)]
    tracking = time[(time > max(start, below[-1] if len(below) else 0.0))]
    if not len(tracking) or tracking[0] > ref_edges[-SETTLE_HOLD]:
        raise RuntimeError(f"the replica's loop did not hold its tracking gains over the last {SETTLE_HOLD} "
                           "cycles of the settling run")
    result = {
        "settle_us": settled.time * 1e6,
        "track_us": (tracking[0] - start) * 1e6,
        "offset_ps": settled.final * 1e12,
        "code_rep": end_codes(time, data["code_rep"], ref_edges),
        "code_main": end_codes(time, data["code_main"], ref_edges),
        "code_rep_start": int(round(float(sample(time, data["code_rep"], ref_edges[8:9])[0]))),
        "code_main_start": int(round(float(sample(time, data["code_main"], ref_edges[8:9])[0]))),
    }
    return result


# ---------------------------------------------------------------------------
# Transistor run
# ---------------------------------------------------------------------------

TRANSISTOR_SAVED = ["refp", "refn", "ref", "ck0", "ckl", "xhawq.cklb", "ckword", "dec_rep"]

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
    """Level (0 or 1) that the top run holds on a logic-driven pin of the IP."""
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
    vectors = " ".join(f"v(xhawq.{node})" for node in saved)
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


def run_top(folder, header, netlist, band, codes, pin_caps, vdd, method=TRAPEZOIDAL):
    """Both rings' frequencies in the top netlist, and the levels that start the loop run.

    A short first run gives the bias levels, and the second starts from
    them and is measured.
    """
    deck, saved = top_deck(folder, header, netlist, band, codes, pin_caps, first_levels(vdd), vdd, FIRST_STOP,
                           ramped=True, method=method)
    try:
        spice.run(deck, folder / "top.log", FIRST_STOP)
    except (waves.IncompleteRun, RuntimeError):
        log = folder / "top.log"
        if method != TRAPEZOIDAL or not log.is_file() or "timestep too small" not in log.read_text().lower():
            raise
        # At ff the trapezoidal rule lost its step at the first reference
        # edge (doc/notes/loop_time_step.rst). Gear's rule then serves both
        # top runs and the loop run, so that they share their numerics.
        method = GEAR
        deck, saved = top_deck(folder, header, netlist, band, codes, pin_caps, first_levels(vdd), vdd, FIRST_STOP,
                               ramped=True, method=method)
        spice.run(deck, folder / "top.log", FIRST_STOP)
    time, data = waves.read_wrdata(folder / "top.txt", saved)
    edges = measure.crossings(time, data["ip"] - data["in"], 0.0, "rise")
    first = end_levels(time, data, saved, edges)

    deck, saved = top_deck(folder, header, netlist, band, codes, pin_caps, second_levels(first, vdd), vdd,
                           method=method)
    spice.run(deck, folder / "top.log", TOP_STOP)
    time, data = waves.read_wrdata(folder / "top.txt", saved)
    start = TOP_STOP - TOP_MEASURED
    main, main_drift = ring_frequency(time, data["ip"], data["in"], start)
    replica, replica_drift = ring_frequency(time, data["rip"], data["rin"], start)
    edges = measure.crossings(time, data["ip"] - data["in"], 0.0, "rise")
    return {"main": main, "replica": replica, "main_drift": main_drift, "replica_drift": replica_drift,
            "levels": end_levels(time, data, saved, edges), "method": method}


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
                    levels, plusargs=(), method=TRAPEZOIDAL):
    code_rep, code_main = codes
    inputs, outputs = folder_ports(folder)
    pins = subckt_pins(ROOT / "netlist" / "hawq.sp", "hawq")
    nodes, drivers = hawq_wiring(pins, outputs)
    plus, minus = reference_pwl(stop, shifts)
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


def unshifted(ref_edges, checks):
    """Reference edges less the delays of the polarity check applied to them.

    A delay (time, delay) applies to every edge at or after its time. No edge
    may lie within half the delay of its time, where a delay applied or not
    could not be told apart; a misread further away shows as a slip of the
    main ring's phase.
    """
    ref = np.asarray(ref_edges, dtype=float)
    applied = np.zeros_like(ref)
    for at, delay in checks:
        if np.any(np.abs(ref - at) < abs(delay) / 2):
            raise ValueError(f"a reference edge lies within {abs(delay) / 2:.3g} s of the step at {at:.4g} s")
        applied += np.where(ref >= at, delay, 0.0)
    return ref - applied


def unshifted_time(at, checks):
    """A time of the run less the check's delays applied before it."""
    return at - sum(delay for when, delay in checks if when < at)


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


def step_correction(times, phases, step_at, final):
    """Jump of the phase at the step and the correction that follows it.

    The jump is the first cycle after the step less the mean of the two
    before it; the correction is the final phase less that first cycle.
    """
    times, phases = np.asarray(times, dtype=float), np.asarray(phases, dtype=float)
    before = phases[times < step_at]
    after = phases[times >= step_at]
    if len(before) < 2 or len(after) < 1:
        raise ValueError("the phase is not read on both sides of the step")
    return after[0] - before[-2:].mean(), final - after[0]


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
    """Edges of the buffered reference at bbpd A and ckl's offset from each.

    ckl's edge is where ckl crosses cklb rising, the input that bbpd A
    compares, and the reference's is where the buffered ref crosses half
    the supply, the detector's clock.
    """
    ref_edges = measure.crossings(time, data["ref"], vdd / 2, "rise")
    ckl_edges = measure.crossings(time, data["ckl"] - data["xhawq.cklb"], 0.0, "rise")
    return ref_edges, nearest_offsets(ckl_edges, ref_edges)


def count_errors(ref_edges, word_edges):
    """Main divider edges per reference period that are not exactly one."""
    counts = np.histogram(word_edges, bins=ref_edges)[0]
    return int(np.count_nonzero(counts != 1))


def run_transistors(folder, header, netlist, band, codes, pin_caps, vdd, step_ns, cycles, max_step, levels,
                    method=TRAPEZOIDAL):
    step_at = step_ns * 1e-9
    checks = check_shifts()
    if checks[-1][0] + sum(CHECK_DELAYS) > step_at - LEAD_CYCLES / F_REF:
        raise ValueError("the polarity check runs into the cycles read for the step")
    shifts = [*checks, (step_at, PHASE_STEP)]
    stop = step_at + (cycles + 0.5) / F_REF
    window = (stop - (HOLD_CYCLES + 0.5) / F_REF, stop - 0.5 / F_REF)
    deck = transistor_deck(folder, header, netlist, band, codes, stop, shifts, pin_caps, window[0],
                           max_step, vdd, levels, method=method)
    try:
        spice.run(deck, folder / "loop.log", stop)
    except (waves.IncompleteRun, RuntimeError):
        log = folder / "loop.log"
        if method != TRAPEZOIDAL or not log.is_file() or "timestep too small" not in log.read_text().lower():
            raise
        # At ff the trapezoidal rule can lose its step as pck rises, in the
        # clock buffer and tail of the detectors (doc/notes/loop_ff_time_step.rst).
        method = GEAR
        deck = transistor_deck(folder, header, netlist, band, codes, stop, shifts, pin_caps, window[0],
                               max_step, vdd, levels, method=method)
        spice.run(deck, folder / "loop.log", stop)
    result = analyse_transistors(folder, vdd, step_at, checks, window)
    result["method"] = method
    return result


def analyse_transistors(folder, vdd, step_at, checks, window):
    time, data = waves.read_wrdata(folder / "loop.txt", [*TRANSISTOR_SAVED, "idd"])

    # Main ring's phase against the reference less the check's delays
    ref_edges = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    ref_edges = unshifted(ref_edges[ref_edges >= step_at - LEAD_CYCLES / F_REF], checks)
    out_edges = measure.crossings(time, data["ck0"], vdd / 2, "rise")
    starts, phases = measure.mean_phases(ref_edges, out_edges, 8)
    np.savetxt(folder / "lock.csv", np.column_stack([starts, phases]), delimiter=",",
               header="period_start_s,mean_phase_s", comments="")
    # The read edges are taken back by the check's delays, and so is the step.
    step_read = unshifted_time(step_at, checks)
    lock, drift = settled_lock(starts, phases, step_read)
    jump, correction = step_correction(starts, phases, step_read, lock.final)
    # step_correction has already required two cycles before the step
    before = np.asarray(phases)[np.asarray(starts) < step_read]
    motion = before[-1] - before[-2]

    # Count of the main divider against the buffered reference
    buffered, offsets = detector_offsets(time, data, vdd)
    word_edges = measure.crossings(time, data["ckword"], vdd / 2, "rise")
    counted = buffered[buffered >= step_at + COUNT_CYCLES / F_REF]
    miscounts = count_errors(counted, word_edges)

    # bbpd A's decisions from the logic's reset on
    decisions = sample(time, data["dec_rep"], buffered + DECISION_AT / F_REF) > vdd / 2
    keep = (buffered >= RESET_NS * 1e-9 + 1 / F_REF) & (buffered + DECISION_AT / F_REF < time[-1])
    polarity = decision_errors(offsets[keep], decisions[keep])

    # Power over the last held cycles
    analog = measure.supply_power(time, data["idd"], np.full_like(time, vdd), *window)
    ckl = measure.crossings(time, data["ckl"], vdd / 2, "rise")
    ckl = ckl[(ckl >= window[0]) & (ckl < window[1])]
    response = [(t - step_read, p - lock.final) for t, p in zip(starts, phases) if t >= step_read]
    return {"lock": lock, "drift": drift, "jump": jump, "correction": correction, "motion": motion,
            "miscounts": miscounts,
            "polarity": polarity, "analog": analog, "ckl_period": 1 / measure.frequency(ckl),
            "response": response, "window": window, "read": phases}


def run_quadrants(folder, header, netlist, band, code, pin_caps, vdd, max_step, levels, method=TRAPEZOIDAL):
    """Lock in each quadrant in turn; the mean phase of each against the reference."""
    stop = (STEP_NS + 4 * QUADRANT_NS) * 1e-9
    plusargs = [f"+quadrant_ns={int(QUADRANT_NS)}", f"+quadrant_start_ns={int(STEP_NS)}"]
    deck = transistor_deck(folder, header, netlist, band, (code, code), stop, [], pin_caps, stop - 1e-9,
                           max_step, vdd, levels, plusargs, method)
    spice.run(deck, folder / "loop.log", stop)
    time, data = waves.read_wrdata(folder / "loop.txt", [*TRANSISTOR_SAVED, "idd"])
    ref_edges = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    out_edges = measure.crossings(time, data["ck0"], vdd / 2, "rise")
    return quadrant_phases(ref_edges, out_edges, STEP_NS * 1e-9, QUADRANT_NS * 1e-9)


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
    parser.add_argument("--preset", help="band,code_rep,code_main of an earlier run, in place of the "
                        "characterisation and the settling run")
    options = parser.parse_args()

    env = bench.environment(CELLS)
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header = env["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    clock = Clock()

    # Logic build and its pin loads at the corner
    compile_logic(folder)
    inputs, _ = folder_ports(folder)
    pin_caps = pin_loads(logic_script(corner, folder / "logic_synth"), inputs)
    for name in inputs:
        print(f"logic_pin_{name}_ff = {pin_caps[name]:.3f}")

    if options.preset:
        band, code_rep, code_main = (int(value) for value in options.preset.split(","))
        top = run_top(folder, header, netlist, band, (code_rep, code_main), pin_caps, vdd)
        print_top(top)
        result = run_transistors(folder, header, netlist, band, (code_rep, code_main), pin_caps, vdd, STEP_NS,
                                 RUN_CYCLES, options.max_step, top["levels"], top["method"])
        report(result, STEP_NS, clock, folder)
        verdict(result)
        return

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

    if options.full:
        codes = (code_rep, code_main)
        step_ns, cycles = FULL_STEP_NS, FULL_CYCLES
    else:
        stand_in = {"fcode": top["replica"], "gain": tuning.dac_gain + 2 * tuning.curvature * (code - tuning.code),
                    "curve": tuning.curvature, "ccode": code}
        settle = run_settle(folder, header, band, (code_rep, code_main), stand_in, vdd)
        print(f"replica_settle_us = {settle['settle_us']:.3f}")
        print(f"replica_settled_offset_ps = {settle['offset_ps']:.2f}")
        print(f"replica_track_us = {settle['track_us']:.3f}")
        print(f"settle_code_rep_start = {settle['code_rep_start']}")
        print(f"settle_code_rep_end = {settle['code_rep']}")
        print(f"settle_code_main_start = {settle['code_main_start']}")
        print(f"settle_code_main_end = {settle['code_main']}")
        print(f"settle_run_cpu_minutes = {clock.lap():.2f}")
        codes = (settle["code_rep"], settle["code_main"])
        step_ns, cycles = STEP_NS, RUN_CYCLES

    result = run_transistors(folder, header, netlist, band, codes, pin_caps, vdd, step_ns, cycles,
                             options.max_step, top["levels"], top["method"])
    report(result, step_ns, clock, folder)
    logic, annotated = logic_power(corner, folder, result["ckl_period"])
    print(f"analog_power_mw = {result['analog'] * 1e3:.3f}")
    print(f"logic_power_mw = {logic * 1e3:.4f}")
    print(f"logic_annotated_pct = {annotated:.1f}")
    print(f"power_mw = {(result['analog'] + logic) * 1e3:.3f}")

    # Model on the same step from the same start
    if not options.full:
        main_tuning = dataclasses.replace(tuning, frequency=tuning.frequency + top["main"] - tuning.at(code))
        main = dataclasses.replace(parameters, tuning=main_tuning)
        detune = model.detune_share(main, codes[1])
        measured = result["read"][LEAD_CYCLES - 1:]
        predicted = model_response(main, detune, measured, 1)
        print(f"model_detune_share = {detune:.4f}")
        print_model(predicted, measured, 1)
        print(f"step_error_pct = {model.step_error_pct(predicted, measured, PHASE_STEP):.2f}")
    print(f"model_cpu_minutes = {Clock.own():.2f}")
    verdict(result)


def print_top(top, tuning_deck=None):
    print(f"top_replica_ghz = {top['replica'] / 1e9:.5f}")
    print(f"top_main_ghz = {top['main'] / 1e9:.5f}")
    print(f"top_replica_drift_ppm = {top['replica_drift'] * 1e6:.0f}")
    print(f"top_main_drift_ppm = {top['main_drift'] * 1e6:.0f}")
    print(f"integration_gear = {int(top['method'] == GEAR)}")
    if tuning_deck is not None:
        print(f"top_replica_offset_pct = {(top['replica'] / tuning_deck - 1) * 100:.4f}")
        print(f"top_main_offset_pct = {(top['main'] / tuning_deck - 1) * 100:.4f}")


def print_model(predicted, measured, lead):
    print("# model against transistors: cycle from the step, each phase less its final (ps)")
    predicted = np.asarray(predicted) - np.mean(predicted[-HOLD_CYCLES:])
    measured = np.asarray(measured) - np.mean(measured[-HOLD_CYCLES:])
    for index, (left, right) in enumerate(zip(predicted, measured)):
        print(f"# model_response {index - lead:3d} {left * 1e12:8.3f} {right * 1e12:8.3f}")


def model_response(parameters, detune, measured, lead, step=PHASE_STEP, hold=HOLD_CYCLES):
    """The model's mean phase per period over the transistor run's read periods.

    The model starts in lock and is moved, in its first period, by the
    reference offset that puts its first phase as far from its final value
    as the transistor run's first phase is from its own. The step comes at
    period ``lead`` in both. The bench starts both at the last period before
    the step, because the periods ahead of it still carry the main ring's
    pull-in from power-up, which no locked start of the model follows.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or len(measured) <= max(lead, hold) or lead < 1:
        raise ValueError(f"{len(measured)} read periods cannot hold a lead of {lead} and a hold of {hold}")
    if not np.all(np.isfinite(measured)):
        raise ValueError("the transistor run's phases hold NaN or infinity")
    target = measured[0] - measured[-hold:].mean()
    placed = model.with_matching_fraction(parameters, 0.5)

    def response(offset):
        return model.simulate(placed, len(measured), detune, steps=[(0, offset), (lead, step)]).mean

    def gap(offset):
        run = response(offset)
        return run[0] - run[-hold:].mean() - target

    span = 0.4 * parameters.period
    try:
        offset = optimize.brentq(gap, -span, span, xtol=1e-16)
    except ValueError:
        raise ValueError(f"no start of the model lies {target * 1e12:.1f} ps from its final phase") from None
    return response(offset)


def report(result, step_ns, clock, folder):
    print(f"transistor_run_cpu_minutes = {clock.lap():.2f}")
    print(f"loop_gear = {int(result['method'] == GEAR)}")
    print(f"step_ns = {step_ns:.1f}")
    print(f"lock_ns = {result['lock'].time * 1e9:.2f}")
    print(f"hold_drift_ps = {result['drift'] * 1e12:.3f}")
    print(f"step_jump_ps = {result['jump'] * 1e12:.2f}")
    print(f"step_correction_ps = {result['correction'] * 1e12:.2f}")
    print(f"prestep_motion_ps = {result['motion'] * 1e12:.2f}")
    print(f"word_count_errors = {result['miscounts']}")
    errors, early, late = result["polarity"]
    print(f"replica_polarity_errors = {errors}")
    print(f"replica_early_judged = {early}")
    print(f"replica_late_judged = {late}")
    print_response(result["response"])
    np.savetxt(folder / "step_response.csv", np.array(result["response"]),
               delimiter=",", header="time_from_step_s,phase_less_final_s", comments="")


def verdict(result):
    # The main ring may still be pulling in from the logic's load when the
    # step comes; at tt it started near its unstable phase and was still
    # moving by some 20 ps a cycle just before the step. The correction
    # after the step is then not the step's own, so it is printed with the
    # motion before the step and not judged
    # (doc/notes/loop_polarity_start.rst).
    failures = []
    if result["miscounts"]:
        failures.append(f"the main divider miscounted in {result['miscounts']} reference periods")
    if result["polarity"][0]:
        failures.append(f"bbpd A decided the wrong way {result['polarity'][0]} times")
    if failures:
        raise SystemExit("; ".join(failures))


if __name__ == "__main__":
    bench.run(main, "loop", (RuntimeError, ValueError, waves.IncompleteRun, bench.BenchError))
