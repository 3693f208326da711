#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py: closed loop of the whole IP on transistors
# ---------------------------------------------------------------------------
import argparse
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hawq import measure, ringrun, spice, waves  # noqa: E402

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
STEP_NS = 30.0             # reference delayed by 45 degrees of the output
HOLD_CYCLES = 20
PHASE_STEP = 32e-12        # 45 degrees at 4 GHz, rounded up to the 1 ps grid
QUADRANT_NS = 40.0
MAX_STEP = 2e-12         # 5 ps steps lost convergence at the reference edges

# Polarity check of the replica's loop, after the lock: the reference is
# delayed (replica early), then advanced (replica late)
# The step response is held 60 ns, which shows a lock of up to 20 ns with its
# 20 cycles of hold. A slower lock, though within the 100 ns limit, fails the
# bench rather than pass unseen; the run is kept short for CPU time.
CHECK_NS = STEP_NS + 60.0
CHECK_SHIFT = 600e-12      # well beyond the acquisition gears' limit cycle
CHECK_CYCLES = 16
WATCH_CYCLES = 4
CHECK_MARGIN = 50e-12      # least phase error that the stimulus must make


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


def wrap(line, width=100):
    """Split a long SPICE line into continuation lines."""
    lines, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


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
* point of the whole IP did not converge. A small imbalance on each ring
* stands in for the noise that starts it.
.ic v(xhawq.ip)=0.1 v(xhawq.in)=0 v(xhawq.rip)=0.1 v(xhawq.rin)=0
.option method=trap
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
    path.write_text("\n".join(wrap(line) for line in body.splitlines()) + "\n.control" + control)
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


def polarity_errors(time, data, ref_edges, vdd, steps):
    """Replica responses of the wrong sign after each reference step.

    After the reference is delayed, the replica's divided clock is early, so
    bbpd A must decide 1 and the replica's code must fall, and the reverse
    after it is advanced. The stimulus must have made the clock early or late
    by CHECK_MARGIN at least, or the check cannot decide and fails. Decisions
    are read a quarter reference period after each edge and codes a quarter
    period before it. The code is compared over WATCH_CYCLES before the step
    and WATCH_CYCLES after the logic's latency.
    """
    decisions = sample(time, data["dec_rep"], ref_edges + 0.25 / F_REF) > vdd / 2
    codes = sample(time, decode(data, "code_rep", 10, vdd), ref_edges - 0.25 / F_REF)
    offsets = replica_errors(time, data, ref_edges, vdd)
    errors = 0
    for at, delay in steps:
        first = int(np.searchsorted(ref_edges, at))
        if first < WATCH_CYCLES or first + 2 * WATCH_CYCLES > len(ref_edges):
            raise RuntimeError(f"the run holds too few reference cycles around the step at {at:.3g} s")
        early = delay > 0
        made = offsets[first:first + WATCH_CYCLES] * (1 if early else -1)
        if np.any(made > -CHECK_MARGIN):
            raise RuntimeError(f"the step at {at:.3g} s left the replica within {CHECK_MARGIN:.3g} s "
                               "of the reference, so its response cannot be judged")
        errors += int(np.count_nonzero(decisions[first:first + WATCH_CYCLES] != early))
        moved = (codes[first + WATCH_CYCLES:first + 2 * WATCH_CYCLES].mean()
                 - codes[first - WATCH_CYCLES:first].mean())
        if (moved >= 0) if early else (moved <= 0):
            errors += 1
    return errors


def analyse_lock(time, data, vdd, step_at):
    ref_edges = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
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
    # The reference is advanced in two steps, one a cycle, so that no half
    # period shrinks below 400 ps.
    late = CHECK_NS * 1e-9 + CHECK_CYCLES / F_REF
    checks = [(CHECK_NS * 1e-9, CHECK_SHIFT), (late + 1 / F_REF, -CHECK_SHIFT)]
    shifts = [(STEP_NS * 1e-9, PHASE_STEP), (CHECK_NS * 1e-9, CHECK_SHIFT),
              (late, -CHECK_SHIFT), (late + 1 / F_REF, -CHECK_SHIFT)]
    stop = late + (CHECK_CYCLES + 1) / F_REF
    deck = loop_deck(folder, header, netlist, top, codes, stop, shifts, [], behavioural)
    spice.run(deck, folder / "loop.log", stop)
    time, data = waves.read_wrdata(folder / "loop.txt", [*SAVED, "idd"])

    # Lock after the 45 degree step, on the cycles before the checks
    before = time < CHECK_NS * 1e-9
    part = {name: values[before] for name, values in data.items()}
    ref_edges, starts, phases, lock = analyse_lock(time[before], part, vdd, STEP_NS * 1e-9)
    np.savetxt(folder / "lock.csv", np.column_stack([starts, phases]), delimiter=",",
               header="period_start_s,mean_phase_s", comments="")

    # Replica polarity, early then late
    all_edges = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    errors = polarity_errors(time, data, all_edges, vdd, checks)

    # Power over the held cycles
    window = (CHECK_NS * 1e-9 - HOLD_CYCLES / F_REF, CHECK_NS * 1e-9)
    analog = measure.supply_power(time, data["idd"], np.full_like(time, vdd), *window)
    ckl = measure.crossings(time, data["ckl"], vdd / 2, "rise")
    ckl = ckl[(ckl >= window[0]) & (ckl < window[1])]
    return lock, errors, analog, 1 / measure.frequency(ckl)


def run_quadrants(folder, header, netlist, top, codes, vdd, behavioural):
    """Lock in each quadrant in turn; the mean phase of each against the reference."""
    start, count = STEP_NS, 5
    stop = (start + count * QUADRANT_NS) * 1e-9
    plusargs = [f"+quadrant_ns={int(QUADRANT_NS)}", f"+quadrant_start_ns={int(start)}"]
    deck = loop_deck(folder, header, netlist, top, codes, stop, [], plusargs, behavioural)
    spice.run(deck, folder / "loop.log", stop)
    time, data = waves.read_wrdata(folder / "loop.txt", [*SAVED, "idd"])
    ref_edges = measure.crossings(time, data["refp"] - data["refn"], 0.0, "rise")
    out_edges = measure.crossings(time, data["ck0"], vdd / 2, "rise")
    phases = []
    for quadrant in range(count + 1):
        # A quadrant change jumps a quarter period, so each quadrant's last
        # cycles are measured on their own.
        end = (start + quadrant * QUADRANT_NS) * 1e-9
        begin = end - 12 / F_REF
        times, values = measure.mean_phases(ref_edges[(ref_edges >= begin) & (ref_edges < end)],
                                            out_edges[(out_edges >= begin) & (out_edges < end)], 8)
        phases.append(float(np.mean(values[-10:])))
    return phases


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behav", default="", help="cells to replace by behavioural stand-ins")
    parser.add_argument("--quadrants", action="store_true", help="lock in each quadrant in turn")
    parser.add_argument("--codes", help="preset band,code in place of the search")
    options = parser.parse_args()

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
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
            print(f"quadrant_{index % 4}_{index // 4}_phase_ps = {phase * 1e12:.2f}")
        steps = measure.quarter_steps(phases[:4], 1 / F_OUT)
        for index, step in enumerate(steps):
            print(f"quadrant_step_{index}_quarters = {step:.3f}")
    else:
        lock, errors, analog, ckl_period = run_loop(folder, header, netlist, top, codes, vdd, behavioural)
        print(f"step_ns = {STEP_NS:.1f}")
        print(f"lock_ns = {lock.time * 1e9:.2f}")
        print(f"replica_polarity_errors = {errors}")
        logic = logic_power(ckl_period)
        print(f"analog_power_mw = {analog * 1e3:.3f}")
        print(f"logic_power_mw = {logic * 1e3:.3f}")
        print(f"power_mw = {(analog + logic) * 1e3:.3f}")
        if errors:
            raise SystemExit(f"the replica's loop moved the wrong way {errors} times after a reference step")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
