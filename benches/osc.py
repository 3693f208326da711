#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# osc.py: ring oscillator bench for range, supply and start-up
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hawq import bench  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CELLS = ("ring", "div8", "outbuf", "bias")
BANDS = 16
RANGES = 4
RANGE = 1                  # current range at start-up
RANGE_BAND = 8             # the range is chosen at this band and code
RANGE_CODE = 512
RANGE_THRESHOLD = 3.3e9    # the lowest range that reaches it, as a two-step search ends
TOP_DETUNE = 255
DIVIDE = 8
CODES = (0, 512, 1023)
DETUNE = 255
TARGETS = {"3p2": 3.2e9, "4p0": 4.0e9, "4p8": 4.8e9}

# Loads of the ring in the IP
LANE_LOAD = "40f"
DETECTOR_PIN = "0.5f"
LOGIC_PIN = "1f"

# The ring is symmetric, so a simulation can sit on its metastable point for
# ever. A 0.1 fF imbalance on ip stands in for the mismatch that starts a real
# ring, and sets how soon it leaves that point.
IMBALANCE = "0.1f"

# Schedule, in ps so that every breakpoint falls on the 1 ps grid. Breakpoints
# off that grid made ngspice collapse its time step at a pulse edge.
RAMP_PS = 1000
START_PS = 7500            # start-up window in the top band, ramp included
START_LOW_PS = 14000       # in the bottom band, which grew slowly at ss
START_TOP_PS = 6000        # at the fastest setting, for the range choice
TAIL_PS = 1500             # tail of that start-up window, measured
RANGE_SETTLE_PS = 800      # after a range step, for the reference loops
RANGE_SLOWEST_HZ = 1.6e9   # lowest tone expected at the range band
SETTLE_PS = 300            # after a code step
BAND_SETTLE_PS = 1500      # after a band step, see table_run
SUPPLY_SETTLE_PS = 1000    # more after a supply step, for the bias cell
EDGE_PS = 10
STEP_PS = 1                # maximum time step
PERIODS = 3                # of the slowest expected tone, so two are measured

# Slowest frequency expected at each band and code, with margin for the
# corners. Only the window lengths depend on it.
SLOWEST_HZ = 1.7e9
BANK_RATIO = 13.0
CODE_GAIN = {0: 1.0, 512: 1.15, 1023: 1.3}
SUPPLY_STEP = 0.05
START_SHARE = 0.9          # share of the final swing that counts as started
LEAST_SWING = 0.1          # V, differential peak to peak


def environment():
    return bench.environment(CELLS)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

class Schedule:
    """Control levels held in windows, turned into PWL sources."""

    def __init__(self, band, code, detune=0, scale=1.0, current=RANGE):
        self.time = 0
        self.state = {"range": current, "band": band, "code": code, "detune": detune, "scale": scale}
        self.steps = [(0, dict(self.state))]
        self.windows = []

    def hold(self, name, length, **change):
        if change:
            self.state.update(change)
            self.steps.append((self.time, dict(self.state)))
        self.windows.append((name, self.time, self.time + length, dict(self.state)))
        self.time += length

    def bit_source(self, net, field, bit):
        def level(state):
            value = signed(state[field]) if field == "detune" else state[field]
            return "{vdd}" if (value >> bit) & 1 else "0"
        return self._pwl(f"V{net}", net, level, ramp=True)

    def supply_source(self):
        return self._pwl("Vsupply", "vdd", lambda state: f"{{vdd*{state['scale']:.4f}}}", ramp=True)

    def _pwl(self, name, net, level, ramp):
        points = ["0 0"] if ramp else [f"0 {level(self.steps[0][1])}"]
        value = level(self.steps[0][1])
        points.append(f"{RAMP_PS}p {value}")
        for start, state in self.steps[1:]:
            new = level(state)
            if new != value:
                points += [f"{start}p {value}", f"{start + EDGE_PS}p {new}"]
                value = new
        return f"{name} {net} 0 PWL({' '.join(points)})"


def signed(detune):
    """Detune as the ring's det8..0: sign in bit 8 (1 is slower), magnitude below."""
    if not -256 < detune < 256:
        raise BenchError(f"detune {detune} is beyond the 8 magnitude bits")
    return (256 | -detune) if detune < 0 else detune


def deck(env, title, schedule, windows_meas, stop_ps, path):
    lines = [
        f"* osc bench, {title}, corner {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "",
        "* supply, the ring's own share through a meter",
        schedule.supply_source(),
        "Vss vss 0 0",
        "Vring_meter vdd vdd_ring 0",
        "",
        "* controls",
        schedule._pwl("Ven", "en", lambda state: "{vdd}", ramp=True),
        "Vdet_sel det_sel 0 0",
        "Vdiv_rst div_rst 0 0",
        "Vinj_ip inj_ip 0 0",
        "Vinj_in inj_in 0 0",
        "Vinj_qp inj_qp 0 0",
        "Vinj_qn inj_qn 0 0",
    ]
    lines += [schedule.bit_source(f"range{bit}", "range", bit) for bit in range(2)]
    lines += [schedule.bit_source(f"band{bit}", "band", bit) for bit in range(4)]
    lines += [schedule.bit_source(f"code{bit}", "code", bit) for bit in range(10)]
    lines += [schedule.bit_source(f"det{bit}", "detune", bit) for bit in range(9)]
    lines += [
        "",
        "* bias, ring and its loads in the IP",
        "Xbias nbias pbias en vdd vss bias",
        "Xring inj_ip inj_in inj_qp inj_qn ip in qp qn tapp tapn range1 range0 band3 band2 band1 band0",
        "+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 det8 det7 det6 det5 det4 det3 det2",
        "+ det1 det0 det_sel en nbias pbias vdd_ring vss ring",
        "Xbuf_0   ip ck0   vdd vss outbuf",
        "Xbuf_90  qp ck90  vdd vss outbuf",
        "Xbuf_180 in ck180 vdd vss outbuf",
        "Xbuf_270 qn ck270 vdd vss outbuf",
        f"Clane_0   ck0   vss {LANE_LOAD}",
        f"Clane_90  ck90  vss {LANE_LOAD}",
        f"Clane_180 ck180 vss {LANE_LOAD}",
        f"Clane_270 ck270 vss {LANE_LOAD}",
        "Xdiv ip in ckl cklb div_rst vdd vss div8",
        f"Cckl  ckl  vss {LOGIC_PIN}",
        f"Cckl_detector ckl vss {DETECTOR_PIN}",
        f"Ccklb cklb vss {DETECTOR_PIN}",
        f"Ctap_p tapp vss {DETECTOR_PIN}",
        f"Ctap_n tapn vss {DETECTOR_PIN}",
        f"Cimbalance ip vss {IMBALANCE}",
        "",
        ".control",
        "save v(ip) v(in) i(vring_meter)",
        f"tran {STEP_PS}p {stop_ps}p 0 {STEP_PS}p",
        "let vd = v(ip) - v(in)",
        "let iring = i(vring_meter)",
    ]
    lines += windows_meas
    lines += [
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def frequency_meas(name, start_ps, stop_ps):
    window = f"from={start_ps}p to={stop_ps}p"
    return [
        f"meas tran {name}_first when vd=0 rise=1 {window}",
        f"meas tran {name}_second when vd=0 rise=2 {window}",
        f"meas tran {name}_last when vd=0 rise=last {window}",
    ]


def current_meas(name, start_ps, stop_ps):
    return [f"meas tran {name}_iring avg iring from={start_ps}p to={stop_ps}p"]


def startup_meas(name, stop_ps):
    tail = stop_ps - 1000
    return [
        f"meas tran {name}_before max vd from={tail - 1000}p to={tail}p",
        f"meas tran {name}_peak max vd from={tail}p to={stop_ps}p",
        f"let {name}_threshold = {START_SHARE} * {name}_peak",
        f"meas tran {name}_up when vd=$&{name}_threshold rise=1 from=0 to={stop_ps}p",
    ]


# ---------------------------------------------------------------------------
# Running and reading
# ---------------------------------------------------------------------------

def simulate(env, name, path, stop_ps):
    log = path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}, see {log}")
    if re.search(r"timestep too small|simulation\(s\) aborted", text, re.I):
        raise BenchError(f"ngspice aborted {name}, see {log}")
    values = {}
    # A number must end at a space or the line's end, so that a garbled value is
    # never read as the number it starts with.
    for match in re.finditer(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", done.stdout, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name} printed {match.group(1)} as {match.group(2)}, see {log}") from None
    end = values.get("tran_end")
    if end is None or end < stop_ps * 1e-12 * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {end} s before {stop_ps * 1e-12} s, see {log}")
    return values


def read(values, key, run):
    if key not in values or not math.isfinite(values[key]):
        raise BenchError(f"measurement {key} missing from {run}")
    return values[key]


def window_frequency(values, name, start_ps, stop_ps, run):
    first = read(values, f"{name}_first", run)
    second = read(values, f"{name}_second", run)
    last = read(values, f"{name}_last", run)
    low, high = start_ps * 1e-12, stop_ps * 1e-12
    if not low <= first < second <= last <= high:
        raise BenchError(f"crossings of {name} fall outside its window in {run}")
    cycles = round((last - first) / (second - first))
    if cycles < 2:
        raise BenchError(f"window {name} of {run} holds fewer than two periods")
    period = (last - first) / cycles
    if abs((second - first) - period) > 0.02 * period:
        raise BenchError(f"period of {name} in {run} is not settled")
    return 1.0 / period


def startup_time(values, name, run):
    peak = read(values, f"{name}_peak", run)
    if peak < LEAST_SWING / 2:
        raise BenchError(f"the ring did not start in {run}: {peak * 1e3:.1f} mV differential peak")
    if abs(read(values, f"{name}_before", run) / peak - 1) > 1 - START_SHARE:
        raise BenchError(f"the ring's swing had not settled by the end of start-up in {run}")
    return read(values, f"{name}_up", run)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def range_run(env, folder, stem, title):
    """Start-up at the fastest setting, then the range band and code at every range.

    Returns the frequency at the fastest setting (highest range, top band,
    code 1023 and full positive detune) and that of each range.
    """
    schedule = Schedule(BANDS - 1, 1023, detune=TOP_DETUNE, current=RANGES - 1)
    schedule.hold("start", START_TOP_PS)
    meas = startup_meas("start", START_TOP_PS)
    spans = [("top", START_TOP_PS - TAIL_PS, START_TOP_PS)]
    for setting in range(RANGES):
        begin = schedule.time
        extra = (BAND_SETTLE_PS if setting == 0 else RANGE_SETTLE_PS) - SETTLE_PS
        length = SETTLE_PS + int(math.ceil(PERIODS / RANGE_SLOWEST_HZ * 1e12)) + extra
        schedule.hold(f"r{setting}", length, range=setting, band=RANGE_BAND, code=RANGE_CODE, detune=0)
        spans.append((f"r{setting}", begin + SETTLE_PS + extra, begin + length))
    for span in spans:
        meas += frequency_meas(*span)
    stop = schedule.time
    path = folder / f"{stem}.cir"
    deck(env, title, schedule, meas, stop, path)
    values = simulate(env, stem, path, stop)
    startup_time(values, "start", stem)
    found = {label: window_frequency(values, label, begin, end, stem) for label, begin, end in spans}
    return found["top"], np.array([found[f"r{setting}"] for setting in range(RANGES)])


def range_choice(frequencies):
    """The lowest range whose range band and code reach the threshold, else the highest."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (RANGES,) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise BenchError(f"range frequencies {frequencies} are not {RANGES} positive numbers")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the ring's frequency does not rise with the range")
    reached = np.flatnonzero(frequencies >= RANGE_THRESHOLD)
    return int(reached[0]) if reached.size else RANGES - 1


def window_length(band, code):
    slowest = SLOWEST_HZ * CODE_GAIN[code] * (BANK_RATIO + BANDS - 1) / (BANK_RATIO + BANDS - 1 - band)
    return SETTLE_PS + int(math.ceil(PERIODS / slowest * 1e12))


def table_run(env, folder, setting=RANGE):
    """Start-up in the top band, then every band at codes 0, 512 and 1023."""
    schedule = Schedule(BANDS - 1, 1023, current=setting)
    schedule.hold("start_high", START_PS)
    meas = startup_meas("start_high", START_PS)
    points = []
    for band in reversed(range(BANDS)):
        codes = CODES if band % 2 == 0 else tuple(reversed(CODES))
        for code in codes:
            name = f"b{band}_c{code}"
            # An open bank switch node drifts for about a nanosecond after a
            # band step at ss, and the frequency with it.
            extra = BAND_SETTLE_PS - SETTLE_PS if band != schedule.state["band"] else 0
            length = window_length(band, code) + extra
            start = schedule.time
            schedule.hold(name, length, band=band, code=code)
            meas += frequency_meas(name, start + SETTLE_PS + extra, start + length)
            points.append((name, band, code, start + SETTLE_PS + extra, start + length))
    stop = schedule.time
    path = folder / "osc_table.cir"
    deck(env, "start-up in the top band and the band table", schedule, meas, stop, path)
    values = simulate(env, "osc_table", path, stop)
    table = np.zeros((BANDS, len(CODES)))
    for name, band, code, start, end in points:
        table[band, CODES.index(code)] = window_frequency(values, name, start, end, "osc_table")
    return table, startup_time(values, "start_high", "osc_table")


def supply_run(env, folder, band, code, setting=RANGE):
    """Start-up in the bottom band, then supply steps and detune at about 4 GHz."""
    schedule = Schedule(0, 0, current=setting)
    schedule.hold("start_low", START_LOW_PS)
    meas = startup_meas("start_low", START_LOW_PS)
    length = window_length(band, 0)
    windows = [
        ("nominal", {"band": band, "code": code}),
        ("high", {"scale": 1 + SUPPLY_STEP}),
        ("low", {"scale": 1 - SUPPLY_STEP}),
        ("faster", {"scale": 1.0, "detune": DETUNE}),
        ("slower", {"detune": -DETUNE}),
    ]
    spans = []
    for name, change in windows:
        start = schedule.time
        settle = length + (SUPPLY_SETTLE_PS if "scale" in change else 0)
        settle += BAND_SETTLE_PS - SETTLE_PS if "band" in change else 0
        schedule.hold(name, settle, **change)
        spans.append((name, start + settle - length + SETTLE_PS, start + settle))
        meas += frequency_meas(*spans[-1])
        if name == "nominal":
            meas += current_meas(*spans[-1])
    stop = schedule.time
    path = folder / "osc_supply.cir"
    deck(env, "start-up in the bottom band, supply and detune", schedule, meas, stop, path)
    values = simulate(env, "osc_supply", path, stop)
    result = {name: window_frequency(values, name, start, end, "osc_supply") for name, start, end in spans}
    result["iring"] = read(values, "nominal_iring", "osc_supply")
    result["start_low"] = startup_time(values, "start_low", "osc_supply")
    return result


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def code_for(row, target):
    """Base code that gives the target in one band, from its three codes."""
    codes = np.array(CODES, dtype=float)
    fit = np.polyfit(codes, row, 2)
    fit[-1] -= target
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9]
    if not roots:
        return float("nan")
    return min(roots, key=lambda r: abs(r - 511.5))


def band_choice(table, target):
    """The band whose middle code comes nearest the target, as a band search ends."""
    middle = table[:, 1]
    return int(np.argmin(np.abs(np.log(middle / target))))


def figures(table, supply, vdd):
    out = {}
    low, middle, high = table[:, 0], table[:, 1], table[:, 2]
    out["fmin_ghz"] = low[0] / 1e9
    out["fmax_ghz"] = high[-1] / 1e9
    spans = high - low
    overlap = [(high[b] - low[b + 1]) / max(spans[b], spans[b + 1]) for b in range(BANDS - 1)]
    out["overlap_pct"] = 100 * min(overlap)
    for band in range(BANDS):
        out[f"band_{band}_lo_ghz"] = low[band] / 1e9
        out[f"band_{band}_mid_ghz"] = middle[band] / 1e9
        out[f"band_{band}_hi_ghz"] = high[band] / 1e9
    out["dac_span_pct"] = 100 * min(spans / middle)
    steps = middle[1:] / middle[:-1] - 1
    out["band_step_min_pct"] = 100 * min(steps)
    out["band_step_max_pct"] = 100 * max(steps)
    nominal = supply["nominal"]
    out["supply_ghz_per_v"] = (supply["high"] - supply["low"]) / (2 * SUPPLY_STEP * vdd) / 1e9
    out["supply_sensitivity_ghz_per_v"] = abs(out["supply_ghz_per_v"])
    for label, target in TARGETS.items():
        band = band_choice(table, target)
        code = code_for(table[band], target)
        out[f"headroom_{label}_codes"] = min(code, 1023 - code) if math.isfinite(code) else -1024
    out["detune_span_pct"] = 100 * (supply["faster"] - supply["slower"]) / nominal
    out["startup_low_ns"] = supply["start_low"] * 1e9
    out["power_mw"] = supply["iring"] * vdd * 1e3
    return out


def search_visits(frequencies):
    """Ranges that a two-step search sets: range 1, then range 0 or range 2."""
    return (1, 0) if frequencies[1] >= RANGE_THRESHOLD else (1, 2)


def clock_figures(top, ranges, setting, table, supply):
    """Range choice and the fastest divided clock.

    The fastest setting that the search can choose is the faster range it
    visits at the range band, or the top band at code 1023 and full positive
    detune at the chosen range, taken from code 1023 of the top band and the
    detune span measured at 4 GHz.
    """
    out = {"range_choice": setting}
    for index, frequency in enumerate(ranges):
        out[f"range{index}_ghz"] = frequency / 1e9
    chosen_top = table[-1, 2] * supply["faster"] / supply["nominal"]
    visited = max(ranges[index] for index in search_visits(ranges))
    out["ckl_fastest_ghz"] = max(chosen_top, visited) / DIVIDE / 1e9
    out["ckl_top_ghz"] = top / DIVIDE / 1e9
    return out


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        vdd = float(env["SIGNOFF_VDD"])
        top, ranges = range_run(env, folder, "osc_range", "start-up at the fastest setting and the range choice")
        setting = range_choice(ranges)
        table, start_high = table_run(env, folder, setting)
        if np.any(np.diff(table[:, 1]) <= 0):
            raise BenchError("band frequencies at code 512 do not rise with the band")
        band = band_choice(table, 4.0e9)
        code = int(round(np.clip(code_for(table[band], 4.0e9), 0, 1023)))
        supply = supply_run(env, folder, band, code, setting)
        out = figures(table, supply, vdd)
        out.update(clock_figures(top, ranges, setting, table, supply))
        out["startup_high_ns"] = start_high * 1e9
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main)
