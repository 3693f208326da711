#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dac_seeds.py: DAC tables of both rings under mismatch seeds
# ---------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hawq import bench  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

SIGMA = 0.015              # V, threshold offset on every transistor
SEEDS = ROOT / "tests" / "cases" / "mismatch_seeds.txt"
CODES = 1024
DETUNES = 255              # magnitude of either sign
BAND = 11                  # nearest 4 GHz at tt
RANGE = 1                  # near nominal current
DRIFT = 0.02               # of frequency, either way
TRACKING_SHARE = 0.10      # of the lock range
STEP_LOW, STEP_HIGH = 0.6, 1.4
STEPS = 8                  # deskew codes a quadrant
QUADRANT_FROM = -0.35      # of the lock range, first code of a quadrant
MIDDLE = (256, 768)        # base codes a search may end on
LOCK_RANGE = 0.0082        # either way, tt, make inject


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def read_seeds(path=SEEDS):
    """Named seeds, one 'name number' a line; '#' starts a comment."""
    seeds = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[a-z][a-z0-9_]*", fields[0]) or not fields[1].isdigit():
            raise ValueError(f"{path}:{number}: '{line}' is not a seed name and a number")
        if fields[0] in seeds or int(fields[1]) in seeds.values():
            raise ValueError(f"{path}:{number}: seed {fields[0]} or {fields[1]} given twice")
        seeds[fields[0]] = int(fields[1])
    if not seeds:
        raise ValueError(f"{path} names no seed")
    return seeds


def joined(text):
    """Lines of a SPICE netlist with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Subcircuit name to (port line, body lines), lower case."""
    found, current = {}, None
    for line in joined(text):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = (line, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line.split(";", 1)[0].rstrip())
    return found


def uniquify(text, instances, sigma, seed):
    """Netlist in which every listed instance has its own copy of its hierarchy.

    Each transistor of each copy gets its own ``delvtrand``, drawn from a
    normal distribution of ``sigma`` in the sorted order of the transistors'
    hierarchical names, so that a seed gives the same offsets whatever the
    order of the netlist. ``instances`` maps an instance name of the deck to
    its subcircuit; returns the netlist and the copy's name for each.
    """
    cells = subcircuits(text)
    copies, devices = {}, []

    def expand(cell, path):
        if cell not in cells:
            raise ValueError(f"subcircuit {cell} is not in the netlist")
        name = f"{cell}__{path}"
        ports, body = cells[cell]
        lines = [re.sub(r"^(\s*\.subckt\s+)\S+", rf"\g<1>{name}", ports, flags=re.I)]
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                child = words[-1].lower()
                lines.append(" ".join(words[:-1] + [expand(child, f"{path}.{words[0].lower()}")]))
            elif kind in "nm":
                if re.search(r"\bdelvtrand\s*=", line, re.I):
                    raise ValueError(f"{cell}: {words[0]} already carries delvtrand")
                devices.append((f"{path}.{words[0].lower()}", name, len(lines)))
                lines.append(line)
            else:
                lines.append(line)
        lines.append(f".ends {name}")
        copies[name] = lines
        return name

    top = {instance: expand(cell.lower(), instance.lower()) for instance, cell in instances.items()}
    if not devices:
        raise ValueError("no transistor found under the instances")
    offsets = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for (_, name, index), offset in zip(sorted(devices), offsets):
        copies[name][index] += f" delvtrand={offset:.6e}"
    out = [line for lines in copies.values() for line in lines]
    return text + "\n* copies with threshold offsets\n" + "\n".join(out) + "\n", top


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

REFERENCE = "ntailref"      # the tail reference diode, whose current the tails copy
RAMP = 1e-9                # supply ramp of a stepped run
LEAD = 10e-9               # first value of a stepped run, from power-up
HOLD = 2e-9                # each value of a stepped run
EDGE = 2e-11
STEP = 5e-12               # longer steps lost convergence at the code edges under some seeds
SETTLED = 0.5              # last share of a hold that is averaged


def without_stages(text):
    """The netlist with every ring stage reduced to a resistor on each output.

    The stages draw no DC current from vt, so the DAC tables do not need
    them, and a ring held at its operating point under threshold offsets
    converged only slowly, point by point.
    """
    out, skipping = [], False
    for line in joined(text):
        words = line.split()
        if skipping and words and words[0].lower() in (".subckt", ".ends") and \
                not (words[0].lower() == ".ends" and words[1:2] in ([], [skipping])):
            raise ValueError(f"stage {skipping} has no .ends of its own")
        if words and words[0].lower() == ".subckt" and words[1].lower().startswith("ring_stage"):
            ports = [word.lower() for word in words[2:]]
            if "outp" not in ports or "outn" not in ports or "vss" not in ports:
                raise ValueError(f"stage {words[1]} lacks outp, outn or vss")
            out += [line, "Rhold_p outp vss 1meg", "Rhold_n outn vss 1meg"]
            skipping = words[1]
        elif skipping and words and words[0].lower() == ".ends":
            out.append(line)
            skipping = False
        elif not skipping:
            out.append(line)
    if skipping:
        raise ValueError("a stage subcircuit has no .ends")
    return "\n".join(out) + "\n"

def ring_ports(text):
    """Port names of subcircuit ring, in order."""
    for line in joined(text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "ring":
            return [word.lower() for word in words[2:]]
    raise ValueError("the netlist has no subcircuit ring")


def pin_nets(ports, prefix, band, code, detune, rangeset):
    """Net of each ring pin: codes from the sweep, controls fixed, outputs own."""
    nets = []
    for port in ports:
        bit = re.fullmatch(r"([a-z]+)(\d+)", port)
        if port.startswith("inj_") or port == "det_sel":
            nets.append("0")
        elif port in ("ip", "in", "qp", "qn", "tapp", "tapn"):
            nets.append(f"{prefix}_{port}")
        elif port in ("en", "nbias", "pbias", "vdd"):
            nets.append(port)
        elif port == "vss":
            nets.append("0")
        elif bit and bit.group(1) in ("band", "range", "code", "det"):
            field, number = bit.group(1), int(bit.group(2))
            value = {"band": band, "range": rangeset, "code": code, "det": detune}[field]
            nets.append(value(number) if callable(value) else ("high" if (value >> number) & 1 else "0"))
        else:
            raise ValueError(f"ring pin {port} is not known to the DAC bench")
    return nets


def sweep_bits(kind):
    """B sources that turn the swept voltage into the code or detune pins."""
    lines = []
    if kind == "code":
        for bit in range(10):
            lines.append(f"Bcode{bit} code{bit} 0 V={{vdd}}*(floor((v(sweep)+0.5)/{2 ** bit})"
                         f"-2*floor((v(sweep)+0.5)/{2 ** (bit + 1)}))")
    else:
        lines.append("Bdet8 det8 0 V={vdd}*u(-v(sweep)-0.5)")
        for bit in range(8):
            lines.append(f"Bdet{bit} det{bit} 0 V={{vdd}}*(floor((abs(v(sweep))+0.5)/{2 ** bit})"
                         f"-2*floor((abs(v(sweep))+0.5)/{2 ** (bit + 1)}))")
    return lines


def start(index):
    """Start of hold index of a stepped run; hold 0 is the lead from power-up."""
    return 0.0 if index == 0 else LEAD + HOLD * (index - 1)


def stepped_bits(kind, held):
    """PWL sources that hold the code or detune pins at each value in turn.

    Sources driven by the sweep through floor() stepped in zero time and
    stopped the transient, so the pins get 20 ps edges of their own.
    """
    if kind == "code":
        pins = [(f"code{bit}", lambda value, bit=bit: (value >> bit) & 1) for bit in range(10)]
    else:
        pins = [("det8", lambda value: int(value < 0))]
        pins += [(f"det{bit}", lambda value, bit=bit: (abs(value) >> bit) & 1) for bit in range(8)]
    lines = []
    for net, level in pins:
        points, previous = ["0 0"], level(held[0])
        points.append(f"{RAMP:.4e} {{vdd*{previous}}}")
        for index, value in enumerate(held[1:], 1):
            now = level(value)
            if now != previous:
                points += [f"{start(index):.4e} {{vdd*{previous}}}", f"{start(index) + EDGE:.4e} {{vdd*{now}}}"]
                previous = now
        lines.append(f"V{net} {net} 0 PWL({' '.join(points)})")
    return lines


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def relative(currents, alpha):
    """Frequency of each code as a share of the first code's, from tail currents."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < 2 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("tail currents must be a list of positive numbers")
    if not 0 < alpha < 3:
        raise ValueError(f"frequency exponent {alpha} is out of range")
    return (currents / currents[0]) ** alpha


def dac_gain(table, code, span=512):
    """Share of the frequency at code moved by one code, counted over span codes around it."""
    low = int(np.clip(code - span // 2, 0, len(table) - 1 - span))
    return (table[low + span] - table[low]) / span / table[code]


def tracking_error(main, replica, main_code, replica_code, drift=DRIFT):
    """Worst error of the main ring while it follows the replica over the drift.

    Both tables are frequencies against base code. The replica moves its code
    to cancel a drift of up to ``drift`` either way; the main ring moves by
    the same number of codes scaled by the ratio of the two DAC gains, each
    counted over 512 codes around its start. Returns the largest difference
    of the two rings' frequency changes, as a share of frequency.
    """
    main, replica = np.asarray(main, dtype=float), np.asarray(replica, dtype=float)
    if main.shape != replica.shape or main.ndim != 1:
        raise ValueError("the two tables must be of the same length")
    gains = dac_gain(replica, replica_code), dac_gain(main, main_code)
    if not (gains[0] > 0 and gains[1] > 0):
        raise ValueError("a DAC table does not rise with the code")
    ratio = gains[0] / gains[1]
    worst = 0.0
    for direction in (1, -1):
        step = 0
        while True:
            step += direction
            code = replica_code + step
            if not 0 <= code < len(replica):
                raise ValueError(f"replica code {code} leaves the DAC before {drift:.1%} of drift")
            moved = replica[code] / replica[replica_code] - 1
            followed = main_code + int(round(step * ratio))
            if not 0 <= followed < len(main):
                raise ValueError(f"main code {followed} leaves the DAC before {drift:.1%} of drift")
            error = main[followed] / main[main_code] - 1 - moved
            worst = max(worst, abs(error))
            if abs(moved) >= drift:
                break
    return worst


def worst_tracking(main, replica, codes):
    """Worst tracking error over every pair of start codes."""
    return max(tracking_error(main, replica, main_code, replica_code)
               for main_code in codes for replica_code in codes)


def signed_codes(share, plus, minus):
    """Detune code for a share of the lock range, from the slip codes of each sign (minus < 0)."""
    return int(round(share * (plus if share >= 0 else -minus)))


def crossing(shares, codes, level):
    """First code, interpolated, from zero outwards at which the shares reach level."""
    beyond = np.nonzero(shares >= level)[0] if level > 0 else np.nonzero(shares <= level)[0][::-1]
    if len(beyond) == 0:
        raise ValueError("the detune span does not reach the lock range either way")
    index = int(beyond[0])
    other = index - 1 if level > 0 else index + 1
    if (shares[other] - level) * (shares[index] - level) > 0:
        return float(codes[index])
    share = (level - shares[other]) / (shares[index] - shares[other])
    return float(codes[other] + share * (codes[index] - codes[other]))


def detune_steps(table, lock_range, offsets=range(-32, 33, 4), steps=STEPS, first=QUADRANT_FROM):
    """Each deskew step of a quadrant as a share of its even spacing.

    ``table`` holds the frequency share of detune codes -N to +N (index 0 is
    -N). The slip codes of each sign are where the table reaches the lock
    range; the codes of a quadrant's steps are evenly spaced detunes from
    ``first`` of the lock range on, placed by those slip codes and moved
    together by each of ``offsets`` (a centring trim). Returns the smallest
    and the largest step ratio.
    """
    table = np.asarray(table, dtype=float)
    size = (len(table) - 1) // 2
    if table.ndim != 1 or len(table) != 2 * size + 1 or size < 8:
        raise ValueError("a detune table runs from -N to +N")
    if not lock_range > 0:
        raise ValueError(f"lock range {lock_range} is not positive")
    codes = np.arange(-size, size + 1)
    shares = (table - table[size]) / lock_range
    plus = crossing(shares[size:], codes[size:], 1.0)
    minus = crossing(shares[:size + 1], codes[:size + 1], -1.0)
    if not (plus > 0 and minus < 0):
        raise ValueError("the detune table runs the wrong way")
    ratios = []
    for offset in offsets:
        picked = [signed_codes(first + j / steps, plus, minus) + offset for j in range(steps + 1)]
        if min(picked) < -size or max(picked) > size:
            raise ValueError(f"trim offset {offset} moves a step beyond the detune DAC")
        values = shares[np.array(picked) + size]
        ratios += list(np.diff(values) * steps)
    return min(ratios), max(ratios)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

RINGS = {"xring_main": "main", "xring_rep": "rep"}


def points(kind):
    """Sweep values measured under a seed: zero, each bit alone, and checks."""
    if kind == "code":
        return [0] + [2 ** bit for bit in range(10)], [255, 511, 767, 1023]
    magnitudes = [2 ** bit for bit in range(8)]
    return [0] + magnitudes + [-value for value in magnitudes], [-255, -127, 127, 255]


def bits_of(value, width):
    return [bit for bit in range(width) if (abs(int(value)) >> bit) & 1]


def superposed(measured, kind, values):
    """Current at every value from zero and the current of each bit alone."""
    zero = measured[0]
    out = []
    for value in values:
        sign = -1 if value < 0 else 1
        bits = bits_of(value, 10 if kind == "code" else 8)
        out.append(zero + sum(measured[sign * 2 ** bit] - zero for bit in bits))
    return np.array(out)


def table_deck(path, header, netlist, kind, cells=None, band=BAND, rangeset=RANGE, values=None):
    """Both rings' reference currents over a sweep of base codes or detunes.

    Without ``values`` the deck sweeps every value; with them it takes an
    operating point at each. ``cells`` names the subcircuit of each instance
    (the bias and both rings), so that a copy with threshold offsets can
    stand in.
    """
    cells = cells or {"xbias": "bias", **{instance: "ring" for instance in RINGS}}
    text = pathlib.Path(netlist).read_text()
    ports = ring_ports(text)
    hierarchy = subcircuits(text)
    if not any(line.split()[0].lower() == REFERENCE for line in hierarchy["ring"][1] if line.split()):
        raise ValueError(f"the ring has no tail reference {REFERENCE}")
    stageless = path.with_name(path.stem + "_stageless.spice")
    stageless.write_text(without_stages(text))
    if kind == "code":
        code, detune, span = (lambda bit: f"code{bit}"), 0, (0, CODES - 1)
    elif kind == "detune":
        code, detune, span = 512, (lambda bit: f"det{bit}"), (-DETUNES, DETUNES)
    else:
        raise ValueError(f"sweep {kind} is neither code nor detune")
    lines = [f"DAC tables of both rings, {kind} sweep", f".include {header}", f".include {stageless.name}", ""]
    if values is None:
        lines += ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vhigh high 0 {vdd}", "Vsweep sweep 0 0"]
    else:
        # Supplies ramp from zero and each value is held in turn, because an
        # operating point under some seeds failed even with source stepping.
        # The reference current was still 1 uA off 3 ns after power-up, so
        # the first value is held through a longer lead that is not measured.
        held = [values[0], *values]
        steps = [f"{start(index) + EDGE:.4e} {value} {start(index + 1):.4e} {value}" for index, value in
                 enumerate(held)]
        # The loop deck's solver options, against the time-step collapse at
        # femtofarad nodes (doc/notes/loop_ff_time_step.rst).
        lines += [".option method=trap xmu=0.45 chgtol=1e-16 itl4=100"]
        lines += [f"Vdd vdd 0 PWL(0 0 {RAMP:.4e} {{vdd}})", f"Ven en 0 PWL(0 0 {RAMP:.4e} {{vdd}})",
                  f"Vhigh high 0 PWL(0 0 {RAMP:.4e} {{vdd}})", f"Vsweep sweep 0 PWL(0 {values[0]} {' '.join(steps)})"]
    lines += [*(sweep_bits(kind) if values is None else stepped_bits(kind, [values[0], *values])), ""]
    lines += [f"xbias nbias pbias en vdd 0 {cells['xbias']}"]
    currents = []
    for instance, prefix in RINGS.items():
        nets = pin_nets(ports, prefix, band, code, detune, rangeset)
        lines.append(f"{instance} {' '.join(nets)} {cells[instance]}")
        currents.append(f"@n.{instance}.{REFERENCE}[ids]")
    data = path.with_suffix(".txt")
    names = [f"ref_{prefix}" for prefix in RINGS.values()]
    lines.append(".control")
    if values is None:
        lines += [f"save v(sweep) {' '.join(currents)}", f"dc vsweep {span[0]} {span[1]} 1"]
        lines += [f"let {name} = {current}" for name, current in zip(names, currents)]
        lines += [f"wrdata {data.name} {' '.join(names)}", "let sweep_end = v(sweep)[length(v(sweep))-1]",
                  "print sweep_end"]
        stop = span[1]
    else:
        stop = start(len(values) + 1)
        lines += [f"save v(sweep) {' '.join(currents)}", f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e} uic"]
        lines += [f"let {name} = {current}" for name, current in zip(names, currents)]
        lines += [f"wrdata {data.name} v(sweep) {' '.join(names)}", "let sweep_end = time[length(time)-1]",
                  "print sweep_end"]
    lines += [".endc", ".end"]
    if data.exists():
        data.unlink()
    path.write_text("\n".join(lines) + "\n")
    return data, stop


def read_table(data, values):
    """Sweep values and the two rings' reference currents from a wrdata file."""
    rows = []
    for number, line in enumerate(pathlib.Path(data).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{data}:{number}: '{line.strip()}' is not a row of numbers") from None
        # A sweep writes its value beside each current, an operating point
        # writes its own value as a third pair.
        if len(numbers) == 2 * len(RINGS) + 2:
            numbers = [item for current in numbers[3::2] for item in (numbers[1], current)]
        if len(numbers) != 2 * len(RINGS):
            raise BenchError(f"{data}:{number}: {len(numbers)} columns, {2 * len(RINGS)} or "
                             f"{2 * len(RINGS) + 2} expected")
        rows.append(numbers)
    rows = np.array(rows)
    if len(rows) != len(values) or np.any(np.abs(rows[:, 0] - np.asarray(values)) > 1e-6):
        raise BenchError(f"{data} does not hold the values {values[0]} to {values[-1]}")
    currents = rows[:, 1::2]
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchError(f"{data} holds a reference current that is not positive")
    return {prefix: currents[:, index] for index, prefix in enumerate(RINGS.values())}


def read_stepped(data, values):
    """Both rings' reference currents averaged over the settled end of each hold."""
    try:
        rows = np.loadtxt(data, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{data} is not a table of numbers: {error}") from None
    if rows.shape[1] != 2 + 2 * len(RINGS) or len(rows) < 10:
        raise BenchError(f"{data} has {rows.shape[1]} columns or {len(rows)} rows")
    time, sweep = rows[:, 0], rows[:, 1]
    out = {prefix: [] for prefix in RINGS.values()}
    for index, value in enumerate(values, 1):
        keep = (time >= start(index + 1) - SETTLED * HOLD) & (time <= start(index + 1) - EDGE)
        if np.count_nonzero(keep) < 3:
            raise BenchError(f"{data}: hold {index} holds too few points")
        if np.any(np.abs(sweep[keep] - value) > 1e-6):
            raise BenchError(f"{data}: hold {index} is not at {value}")
        for column, prefix in enumerate(RINGS.values()):
            current = float(np.mean(rows[keep, 3 + 2 * column]))
            if not (math.isfinite(current) and current > 0):
                raise BenchError(f"{data}: reference current {current} at {value} is not positive")
            out[prefix].append(current)
    return {prefix: np.array(currents) for prefix, currents in out.items()}


def run_deck(path, stop_value):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    if done.returncode != 0 or re.search(r"simulation\(s\) aborted|timestep too small|singular matrix", text, re.I):
        raise BenchError(f"ngspice failed on {path.name}, see {path.with_suffix('.log')}")
    end = re.search(r"^sweep_end\s*=\s*(\S+)", done.stdout, re.M)
    scale = max(abs(stop_value), 1e-12)
    if not end or abs(float(end.group(1)) - stop_value) > 1e-6 * scale:
        raise BenchError(f"{path.name} did not reach the end of its sweep, see {path.with_suffix('.log')}")


def tables(folder, header, netlist):
    """Reference currents of both rings at every base code and every detune."""
    out = {}
    for kind, values in (("code", np.arange(CODES)), ("detune", np.arange(-DETUNES, DETUNES + 1))):
        path = folder / f"{kind}.cir"
        data, stop = table_deck(path, header, netlist, kind)
        run_deck(path, stop)
        out[kind] = read_table(data, values)
    return out


def seed_tables(folder, header, netlist, name, seed, nominal):
    """The tables of one seed, from its bits alone on a copy with threshold offsets.

    Each bit's current is taken alone, and the smooth bend of the nominal
    table (its difference from the sum of its own bits) is added back.
    Returns the tables and the largest difference, in base or detune LSB,
    between a checked value's operating point and its sum of bits.
    """
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    text, copies = uniquify(pathlib.Path(netlist).read_text(),
                            {"xbias": "bias", **{instance: "ring" for instance in RINGS}}, SIGMA, seed)
    copy = folder / "mismatch.spice"
    copy.write_text(text)
    out, residual = {}, 0.0
    for kind in ("code", "detune"):
        bits, checks = points(kind)
        values = bits + checks
        path = folder / f"{kind}.cir"
        data, stop = table_deck(path, header, copy, kind, copies, values=values)
        run_deck(path, stop)
        measured = read_stepped(data, values)
        full = np.arange(CODES) if kind == "code" else np.arange(-DETUNES, DETUNES + 1)
        offset = full[0]
        out[kind] = {}
        for prefix, currents in measured.items():
            points_measured = dict(zip(values, currents))
            bend = nominal[kind][prefix] - superposed(dict(zip(full, nominal[kind][prefix])), kind, full)
            table = superposed(points_measured, kind, full) + bend
            lsb = abs(points_measured[1] - points_measured[0])
            for check in checks:
                residual = max(residual, abs(table[check - offset] - points_measured[check]) / lsb)
            out[kind][prefix] = table
    return out, residual


# ---------------------------------------------------------------------------
# Frequency against tail current
# ---------------------------------------------------------------------------

ALPHA_CODES = (0, 512, 1023)
CODE_SETTLE_PS = 2000      # more than the osc bench holds a code, for the DAC supply


def exponent(frequencies, currents):
    """Slope of log frequency against log tail current, by a straight line."""
    frequencies, currents = np.asarray(frequencies, dtype=float), np.asarray(currents, dtype=float)
    if frequencies.shape != currents.shape or len(frequencies) < 2:
        raise ValueError("frequencies and currents must pair up, two at least")
    if np.any(frequencies <= 0) or np.any(currents <= 0):
        raise ValueError("frequencies and currents must be positive")
    if np.ptp(np.log(currents)) < 1e-3:
        raise ValueError("the tail currents are too close to give a slope")
    return float(np.polyfit(np.log(currents), np.log(frequencies), 1)[0])


def measured_exponent(env, folder, currents):
    """Frequencies at three base codes from one short osc run, against the DC tail currents."""
    import osc
    schedule = osc.Schedule(BAND, ALPHA_CODES[0])
    schedule.hold("start", osc.START_PS)
    meas, spans = [], []
    for code in ALPHA_CODES:
        start = schedule.time
        length = osc.window_length(BAND, code) + CODE_SETTLE_PS
        schedule.hold(f"c{code}", length, code=code)
        spans.append((f"c{code}", start + osc.SETTLE_PS + CODE_SETTLE_PS, start + length))
        meas += osc.frequency_meas(*spans[-1])
    path = folder / "exponent.cir"
    osc.deck(env, f"frequency at base codes of band {BAND}", schedule, meas, schedule.time, path)
    values = osc.simulate(env, "exponent", path, schedule.time)
    frequencies = [osc.window_frequency(values, *span, "exponent") for span in spans]
    return exponent(frequencies, [currents[code] for code in ALPHA_CODES]), frequencies


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def seed_figures(table, alpha, lock_range):
    """Tracking and detune-step figures of one seed's tables."""
    main = relative(table["code"]["main"], alpha)
    replica = relative(table["code"]["rep"], alpha)
    codes = range(MIDDLE[0], MIDDLE[1] + 1, 8)
    tracking = worst_tracking(main, replica, codes) / lock_range
    detune = relative(table["detune"]["main"], alpha)
    low, high = detune_steps(detune / detune[DETUNES] - 1, lock_range)
    gains = [dac_gain(main, 512) * 1e2, dac_gain(replica, 512) * 1e2]
    return {"tracking": tracking, "step_low": low, "step_high": high,
            "gain_main": gains[0], "gain_rep": gains[1]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lock-range", type=float, default=LOCK_RANGE,
                        help="lock range either way, share of frequency")
    parser.add_argument("--seeds", type=pathlib.Path, default=SEEDS)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    env = bench.environment(("ring", "bias", "div8", "outbuf"))
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    seeds = read_seeds(options.seeds)
    if not 0 < options.lock_range < 0.1:
        raise BenchError(f"lock range {options.lock_range} is not a share of frequency")

    # nominal tables and the frequency exponent
    nominal = tables(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    alpha, frequencies = measured_exponent(env, folder, nominal["code"]["main"])
    print(f"alpha = {alpha:.4f}")
    for code, frequency in zip(ALPHA_CODES, frequencies):
        print(f"f_code{code}_ghz = {frequency / 1e9:.4f}")
    figures = seed_figures(nominal, alpha, options.lock_range)
    lsb = dac_gain(relative(nominal["code"]["main"], alpha), 512)
    detune = relative(nominal["detune"]["main"], alpha)
    print(f"base_lsb_pct = {lsb * 100:.5f}")
    print(f"detune_lsb_up_pct = {(detune[DETUNES + 64] / detune[DETUNES] - 1) / 64 * 100:.5f}")
    print(f"detune_lsb_down_pct = {(1 - detune[DETUNES - 64] / detune[DETUNES]) / 64 * 100:.5f}")
    print(f"nominal_tracking_share = {figures['tracking']:.4f}")

    # seeds, two decks at a time
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        futures = {name: pool.submit(seed_tables, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], name, seed,
                                     nominal)
                   for name, seed in seeds.items()}
        results, residuals = {}, {}
        for name, future in futures.items():
            table, residuals[name] = future.result()
            results[name] = seed_figures(table, alpha, options.lock_range)
    for name, figures in results.items():
        print(f"seed {name}: tracking {figures['tracking']:.4f} of the lock range, steps "
              f"{figures['step_low']:.3f} to {figures['step_high']:.3f}, gain {figures['gain_main']:.5f} "
              f"and {figures['gain_rep']:.5f} %/code")
    print(f"superposition_residual_lsb = {max(residuals.values()):.3f}  ({max(residuals, key=residuals.get)})")
    worst = max(results, key=lambda name: results[name]["tracking"])
    low = min(results, key=lambda name: results[name]["step_low"])
    high = max(results, key=lambda name: results[name]["step_high"])
    print(f"tracking_worst_share = {results[worst]['tracking']:.4f}  ({worst})")
    print(f"detune_step_min = {results[low]['step_low']:.4f}  ({low})")
    print(f"detune_step_max = {results[high]['step_high']:.4f}  ({high})")
    failed = results[worst]["tracking"] > TRACKING_SHARE or results[low]["step_low"] < STEP_LOW \
        or results[high]["step_high"] > STEP_HIGH
    print("dac_seeds: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    bench.run(main, "dac_seeds", (BenchError, RuntimeError, ValueError, OSError))
