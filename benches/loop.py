#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py: closed loop of the whole IP on transistors
# ---------------------------------------------------------------------------
import argparse
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hawq import bench, measure, ringrun, spice, waves  # noqa: E402

CELLS = ("refbuf", "pulsegen", "ring", "div8", "bbpd", "bias", "outbuf")

# Reference and lane loads
F_REF = 500e6
F_OUT = 8 * F_REF
REF_CM = 0.375
REF_SWING = 0.10           # each leg, so 200 mV peak differential
REF_RAMP = 50e-12          # linear ramp, 30 ps from 20% to 80%
SOURCE_OHMS = 50
LANE_LOAD = 40e-15
DRIVE_OHMS = 1000          # output resistance of a logic output

# Schedule of the run, in ns
RAMP_NS = 1.0
RESET_NS = 4.0
STEP_NS = 24.0             # reference delayed by 45 degrees of the output
HOLD_CYCLES = 20
LEAD_CYCLES = 4            # phase read before the step
PHASE_STEP = 32e-12        # 45 degrees at 4 GHz, rounded up to the 1 ps grid
QUADRANT_NS = 40.0
QUADRANT_CYCLES = 8        # read at the end of each quadrant's slot
MAX_STEP = 2e-12         # 5 ps steps lost convergence at the reference edges

# Polarity check of the replica's loop, during the main ring's lock. While it
# acquires, the replica swings early and late against the reference by up to
# a whole ckl half period (at ss), and the reference is delayed and then
# advanced back besides, to push it further each way. Every decision of bbpd
# A and every span of the code is judged against the replica's actual phase
# error (polarity_errors), since no fixed step can be sure to land it early
# or late from an unknown point of its limit cycle. Each step is two output
# periods, which leaves the phase at which the pulses hit the main ring
# unchanged, so the main ring holds its lock through the check and its phase
# is read against the reference less these steps. The run ends 13 cycles
# after the second step, which holds a lock of up to 30 ns with its 20 cycles
# of hold (23 ns was measured at tt). A slower lock, though within the 100 ns
# limit, fails the bench rather than pass unseen; the run is kept short for
# CPU time.
CHECK_NS = STEP_NS + 20.0
CHECK_SHIFT = 2 / F_OUT     # two output periods, a quarter of a reference period
CHECK_CYCLES = 12
WATCH_CYCLES = 4
RESPONSE_CYCLES = 8        # reference cycles after the second step
LATENCY_CYCLES = 6         # bbpd A's decision at an edge shows in the code before the 6th edge on
CHECK_MARGIN = 50e-12      # least phase error of the replica that is judged


def reference_pwl(stop, shifts, start=1.0e-9):
    """PWL points of the two reference legs; shifts holds (time, delay) pairs."""
    half = 0.5 / F_REF
    times, levels = [0.0], [-1.0]
    edge, level = start, -1.0
    while edge < stop:
        shift = sum(delay for at, delay in shifts if edge >= at)
        # Breakpoints off the 1 ps grid made ngspice collapse its time step.
        t = round((edge + shift) * 1e12) * 1e-12
        if t - REF_RAMP / 2 <= times[-1]:
            raise ValueError(f"reference steps overlap two edges near {t:.4g} s")
        times += [t - REF_RAMP / 2, t + REF_RAMP / 2]
        levels += [level, -level]
        level = -level
        edge += half
    times.append(stop + 1e-9)
    levels.append(level)
    plus = " ".join(f"{t:.6e} {REF_CM + REF_SWING * s:.4f}" for t, s in zip(times, levels))
    minus = " ".join(f"{t:.6e} {REF_CM - REF_SWING * s:.4f}" for t, s in zip(times, levels))
    return plus, minus


def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


def logic_pins():
    """Inputs and outputs of the cosimulation wrapper, in its port order."""
    inputs = ["ckl", "ref", "ckword", "rst_n", "dec_rep", "dec_main"]
    outputs = ["ring_en", "div_rst", *bus("band_rep", 4), *bus("code_rep", 10), *bus("band_main", 4),
               *bus("code_main", 10), *bus("det", 7), "det_sel", "quad1", "quad0", "inj_en", "lock",
               "lor", "lost_lock", "track"]
    return inputs, outputs


def hawq_pins():
    return ["refp", "refn", "ck0", "ck90", "ck180", "ck270", "ref", "ckl", "ckword", "dec_rep",
            "dec_main", "div_rst", *bus("band_rep", 4), *bus("code_rep", 10), *bus("band_main", 4),
            *bus("code_main", 10), *bus("det", 7), "det_sel", "quad1", "quad0", "inj_en", "en",
            "vdd", "vss"]


def top_netlist(folder, behavioural):
    """The top netlist, with the listed cells swapped for their behavioural stand-ins."""
    source = ROOT / "netlist" / "hawq.sp"
    if not behavioural:
        return source
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        # An instance ends with its cell's name, on its first or a continuation line.
        if words and line[0] in "Xx+" and words[-1] in behavioural:
            line = line.rstrip() + "_behav"
        lines.append(line)
    path = folder / "hawq_top.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_logic(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "benches" / "hawq_cosim.sv"))
    target = folder / "hawq_cosim"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources], check=True)
    return target


SAVED = ["refp", "refn", "ck0", "ck90", "ck180", "ck270", "ckl", "dec_rep", "track",
         *bus("code_rep", 10), *bus("code_main", 10)]


def loop_deck(folder, header, netlist, top, codes, stop, shifts, plusargs, behavioural):
    band, code = codes
    plus, minus = reference_pwl(stop, shifts)
    inputs, outputs = logic_pins()
    args = ["+preset=1", f"+band_rep={band}", f"+code_rep={code}", f"+band_main={band}",
            f"+code_main={code}", "+det=0", "+phase=0", "+inj_en=1", *plusargs]
    digital_in = " ".join(f"d_{name}" for name in inputs)
    digital_out = " ".join(f"d_{name}" for name in outputs)
    stand_ins = ""
    if behavioural:
        stand_ins = f".include {ROOT / 'behav' / 'ring.sp'}\n.include {ROOT / 'behav' / 'blocks.sp'}\n"
    vectors = " ".join(f"v({name})" for name in SAVED) + " i(vdd)"
    # Each logic output drives its analog pin through the output resistance
    # of a small gate; an ideal bridge edge on a gate lost convergence.
    drivers = "\n".join(f"Rdrv_{name} {name}_drive {name} {DRIVE_OHMS}" for name in outputs)
    deck = f"""hawq closed loop from preset codes, reference phase steps
.include {header}
.include {netlist}
{stand_ins}.include {top}

* supplies ramped from zero, enable and reset
Vdd      vdd   0 PWL(0 0 {RAMP_NS}n {{vdd}})
Ven      en    0 PWL(0 0 {RAMP_NS}n {{vdd}})
Vrst     rst_n 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.02}n {{vdd}})

* reference, PWL(T1 V1 T2 V2 ...) legs through 50 ohm
Vrefp    refp_s 0 PWL({plus})
Vrefn    refn_s 0 PWL({minus})
Rrefp    refp_s refp {SOURCE_OHMS}
Rrefn    refn_s refn {SOURCE_OHMS}

* the IP and its lane loads
Xhawq    {" ".join("0" if pin == "vss" else pin for pin in hawq_pins())} hawq
Cl0      ck0   0 {LANE_LOAD}
Cl90     ck90  0 {LANE_LOAD}
Cl180    ck180 0 {LANE_LOAD}
Cl270    ck270 0 {LANE_LOAD}

* logic, cosimulated in Icarus
.model   logic_in  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model   logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p
.model   logic d_cosim simulation="ivlng" sim_args=["{folder / 'hawq_cosim'}" {" ".join(f'"{a}"' for a in args)}] delay=1p
Ain      [{" ".join(inputs)}] [{digital_in}] logic_in
Alogic   [{digital_in}] [{digital_out}] logic
Aout     [{digital_out}] [{" ".join(f"{name}_drive" for name in outputs)}] logic_out
{drivers}

* The run starts from power-up with every node at zero, because the operating
* point of the whole IP did not converge. A charge kick into each ring once
* the supply is up stands in for the noise that starts it.
Ikick_main 0 xhawq.ip  PULSE(0 {ringrun.KICK_AMPS} {ringrun.KICK_AT} 10p 10p 20p 1)
Ikick_rep  0 xhawq.rip PULSE(0 {ringrun.KICK_AMPS} {ringrun.KICK_AT} 10p 10p 20p 1)
* At ff the time step collapsed within a few nanoseconds. The default charge
* tolerance of 10 fC is far above the charge of a femtofarad node, so the
* truncation error went unchecked there. It is set to 0.1 fC, the trapezoidal
* rule is damped slightly (xmu below 0.5), and a time point may take 100
* Newton iterations.
.option method=trap xmu=0.45 chgtol=1e-16 itl4=100
.control
save {vectors}
tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP} uic
wrdata {folder / 'loop.txt'} {vectors}
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""
    body, control = deck.split(".control", 1)
    path = folder / "loop.cir"
    path.write_text("\n".join(spice.wrap(line) for line in body.splitlines()) + "\n.control" + control)
    return path


def decode(data, name, width, vdd):
    bits = np.array([data[f"{name}{i}"] > vdd / 2 for i in range(width)])
    return (bits * (1 << np.arange(width))[:, None]).sum(axis=0)


def sample(time, values, at):
    return values[np.clip(np.searchsorted(time, at), 0, len(time) - 1)]


def replica_errors(time, data, ref_edges, vdd):
    """Phase of the replica's divided clock against each reference edge."""
    ckl = measure.crossings(time, data["ckl"], vdd / 2, "rise")
    index = np.clip(np.searchsorted(ckl, ref_edges), 1, len(ckl) - 1)
    nearest = np.where(ckl[index] - ref_edges < ref_edges - ckl[index - 1], ckl[index], ckl[index - 1])
    return nearest - ref_edges


def polarity_errors(time, data, ref_edges, vdd, start):
    """Replica responses of the wrong sign, and the spans of each sign judged.

    From the reference edge at ``start`` on, wherever the replica's divided
    clock is early or late by CHECK_MARGIN at least (and that far from half a
    ckl period, where early and late meet), bbpd A must decide 1 when it is
    early and 0 when it is late; each other decision is an error. Decisions
    are read a quarter reference period after each edge and codes a quarter
    period before it.

    The code is judged over spans of WATCH_CYCLES edges inside a stretch of
    WATCH_CYCLES + 2 edges that are all early or all late by the margin: the
    code LATENCY_CYCLES edges after the span's end, less the code
    LATENCY_CYCLES edges after its start, must have fallen for an early span
    (the replica slows down) and risen for a late one. A span that moved the
    other way or not at all is an error. The run must hold at least one span
    of each sign, or the check cannot decide and fails.

    Returns the errors and the number of early and late spans judged.
    """
    decisions = sample(time, data["dec_rep"], ref_edges + 0.25 / F_REF) > vdd / 2
    codes = sample(time, decode(data, "code_rep", 10, vdd), ref_edges - 0.25 / F_REF)
    offsets = replica_errors(time, data, ref_edges, vdd)
    half = 0.5 / F_REF
    usable = (np.abs(offsets) > CHECK_MARGIN) & (np.abs(offsets) < half - CHECK_MARGIN)
    early = offsets < 0
    first = int(np.searchsorted(ref_edges, start))
    if first < 1:
        raise RuntimeError(f"no reference edge before {start:.3g} s")
    kept = slice(first, len(ref_edges))
    errors = int(np.count_nonzero(usable[kept] & (decisions[kept] != early[kept])))

    spans = {True: 0, False: 0}
    k = first + 1
    while k + WATCH_CYCLES + LATENCY_CYCLES < len(ref_edges):
        stretch = slice(k - 1, k + WATCH_CYCLES + 1)
        if np.all(usable[stretch]) and np.all(early[stretch] == early[k]):
            moved = codes[k + WATCH_CYCLES + LATENCY_CYCLES] - codes[k + LATENCY_CYCLES]
            if (moved >= 0) if early[k] else (moved <= 0):
                errors += 1
            spans[bool(early[k])] += 1
            k += WATCH_CYCLES + 2
        else:
            k += 1
    if not (spans[True] and spans[False]):
        raise RuntimeError(f"the replica was early over {spans[True]} and late over {spans[False]} "
                           "spans, so its response to both signs cannot be judged")
    return errors, spans[True], spans[False]


def unshifted(ref_edges, checks):
    """Reference edges less the steps of the polarity check applied to them.

    A step (time, delay) applies to every edge at or after its time. No edge
    may lie within half the step's size of its time, where a step applied or
    not could not be told apart; a misread further away shows as a slip of
    the main ring's phase.
    """
    ref = np.asarray(ref_edges, dtype=float)
    applied = np.zeros_like(ref)
    for at, delay in checks:
        if np.any(np.abs(ref - at) < abs(delay) / 2):
            raise ValueError(f"a reference edge lies within {abs(delay) / 2:.3g} s of the step at {at:.4g} s")
        applied += np.where(ref >= at, delay, 0.0)
    return ref - applied


def analyse_lock(time, data, vdd, step_at, checks=()):
    # The rings start and pull in after power-up with slips of their own, so
    # the phase is read from some cycles before the step.
    ref_edges = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    ref_edges = unshifted(ref_edges[ref_edges >= step_at - LEAD_CYCLES / F_REF], checks)
    out_edges = measure.crossings(time, data["ck0"], vdd / 2, "rise")
    starts, phases = measure.mean_phases(ref_edges, out_edges, 8)
    lock = measure.lock_time(starts, phases, 2e-12, HOLD_CYCLES, step_at)
    return ref_edges, starts, phases, lock


def logic_power(ckl_period):
    done = subprocess.run(["bash", str(ROOT / "benches" / "logic_power.sh"), f"{ckl_period * 1e9:.4f}"],
                          capture_output=True, text=True, check=True)
    for line in done.stdout.splitlines():
        if line.startswith("logic_power_mw = "):
            return float(line.split("=")[1]) * 1e-3
    raise RuntimeError("logic_power.sh printed no power")


def run_loop(folder, header, netlist, top, codes, vdd, behavioural):
    """Lock from preset codes and a 45 degree step, then the replica's polarity."""
    late = CHECK_NS * 1e-9 + CHECK_CYCLES / F_REF
    checks = [(CHECK_NS * 1e-9, CHECK_SHIFT), (late, -CHECK_SHIFT)]
    shifts = [(STEP_NS * 1e-9, PHASE_STEP), *checks]
    stop = late + (RESPONSE_CYCLES + WATCH_CYCLES + 1) / F_REF
    deck = loop_deck(folder, header, netlist, top, codes, stop, shifts, [], behavioural)
    spice.run(deck, folder / "loop.log", stop)
    time, data = waves.read_wrdata(folder / "loop.txt", [*SAVED, "idd"])

    # Lock after the 45 degree step, held through the checks
    ref_edges, starts, phases, lock = analyse_lock(time, data, vdd, STEP_NS * 1e-9, checks)
    np.savetxt(folder / "lock.csv", np.column_stack([starts, phases]), delimiter=",",
               header="period_start_s,mean_phase_s", comments="")

    # Replica polarity, from the step on
    all_edges = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    errors = polarity_errors(time, data, all_edges, vdd, STEP_NS * 1e-9)

    # Power over the last held cycles
    window = (stop - (HOLD_CYCLES + 1) / F_REF, stop - 1 / F_REF)
    analog = measure.supply_power(time, data["idd"], np.full_like(time, vdd), *window)
    ckl = measure.crossings(time, data["ckl"], vdd / 2, "rise")
    ckl = ckl[(ckl >= window[0]) & (ckl < window[1])]
    return lock, errors, analog, 1 / measure.frequency(ckl)


def run_quadrants(folder, header, netlist, top, codes, vdd, behavioural):
    """Lock in each quadrant in turn; the mean phase of each against the reference."""
    stop = (STEP_NS + 4 * QUADRANT_NS) * 1e-9
    plusargs = [f"+quadrant_ns={int(QUADRANT_NS)}", f"+quadrant_start_ns={int(STEP_NS)}"]
    deck = loop_deck(folder, header, netlist, top, codes, stop, [], plusargs, behavioural)
    spice.run(deck, folder / "loop.log", stop)
    time, data = waves.read_wrdata(folder / "loop.txt", [*SAVED, "idd"])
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behav", default="", help="cells to replace by behavioural stand-ins")
    parser.add_argument("--quadrants", action="store_true", help="lock in each quadrant in turn")
    parser.add_argument("--codes", help="preset band,code in place of the search")
    options = parser.parse_args()

    env = bench.environment(CELLS)
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header = env["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    behavioural = [name for name in options.behav.split(",") if name]
    behavioural = list(CELLS) if behavioural == ["all"] else behavioural

    compile_logic(folder)
    top = top_netlist(folder, behavioural)
    if options.codes:
        codes = tuple(int(value) for value in options.codes.split(","))
    elif "ring" in behavioural:
        codes = (8, 512)
    else:
        codes = ringrun.codes_for(folder, header, netlist, F_OUT)
    print(f"preset_band = {codes[0]}")
    print(f"preset_code = {codes[1]}")

    if options.quadrants:
        phases = run_quadrants(folder, header, netlist, top, codes, vdd, behavioural)
        for index, phase in enumerate(phases):
            print(f"quadrant_{index}_phase_ps = {phase * 1e12:.2f}")
        steps = measure.quarter_steps(phases, 1 / F_OUT)
        for index, step in enumerate(steps):
            print(f"quadrant_step_{index}_quarters = {step:.3f}")
    else:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        lock, errors, analog, ckl_period = run_loop(folder, header, netlist, top, codes, vdd, behavioural)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"loop_run_cpu_minutes = {spent / 60:.2f}")
        print(f"step_ns = {STEP_NS:.1f}")
        print(f"lock_ns = {lock.time * 1e9:.2f}")
        print(f"replica_polarity_errors = {errors[0]}")
        print(f"replica_early_spans = {errors[1]}")
        print(f"replica_late_spans = {errors[2]}")
        logic = logic_power(ckl_period)
        print(f"analog_power_mw = {analog * 1e3:.3f}")
        print(f"logic_power_mw = {logic * 1e3:.3f}")
        print(f"power_mw = {(analog + logic) * 1e3:.3f}")
        if errors[0]:
            raise SystemExit(f"the replica's loop moved the wrong way {errors[0]} times")


if __name__ == "__main__":
    bench.run(main)
