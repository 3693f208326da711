#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py: frequency plan and pulse width at the crossings
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import osc  # noqa: E402
import refpulse  # noqa: E402
from hawq import bench, measure, spice, waves  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CELLS = ("ring", "div8", "outbuf", "bias", "refbuf", "pulsegen")

# Frequency plan
LOW_TARGET = 3.1e9
HIGH_TARGET = 5.0e9

# Band estimate, from the bank: a band's frequency goes as 1/(BANK_RATIO + 15 - band)
BANK_RATIO = 13.0
CODE_ZERO_SHARE = 0.75     # code 0 against code 512, with margin, for window lengths

# Windows, in ps
START_LOW_PS = 10000       # start-up in band 0 at code 0, ramp included
TAIL_PS = 1500             # tail of the start-up window that is measured
SETTLE_PS = 300
BAND_SETTLE_PS = 1500      # after a band step, for the open bank nodes
CODE_SETTLE_PS = 1200      # after a code step; slow and cold the ring drifted by 3 to 6% in the first nanosecond
PERIODS = 3

# Pulse generator
REF_HZ = 500e6
REF_AMPLITUDE = 0.1        # V, each leg
REF_COMMON = 0.375
REF_EDGE_PS = 30
SOURCE_OHMS = 50
QUADRANTS = ("00", "01", "10", "11")
OUTPUTS = {"00": "inj_ip", "01": "inj_qp", "10": "inj_in", "11": "inj_qn"}
WAVES = ("inj_ip", "inj_in", "inj_qp", "inj_qn")
HOLD_CYCLES = 3            # reference cycles in each quadrant, the last two measured
PULSE_START_PS = 3000      # bias start-up and the first edges
DRIVE_OHMS = 1000
INJECTION_LOAD = "0.5f"    # each injection switch gate
PCK_LOAD = "1.5f"
REF_LOAD = "2.5f"

WORKERS = 2


def environment():
    return bench.environment(CELLS)


# ---------------------------------------------------------------------------
# Headers of the crossings
# ---------------------------------------------------------------------------

def write_headers(env, folder):
    """Environment and supply of each crossing of the corner's process."""
    found = {}
    for name in refpulse.corner_crossings(env["SIGNOFF_CORNER"]):
        case = refpulse.crossing_environment(env, name, folder)
        found[name] = (case, float(case["SIGNOFF_VDD"]))
    return found


# ---------------------------------------------------------------------------
# Ring runs
# ---------------------------------------------------------------------------

def window_ps(slowest_hz):
    return SETTLE_PS + int(math.ceil(PERIODS / slowest_hz * 1e12))


def measured(env, folder, stem, title, schedule, spans, meas):
    """Run a schedule and read the frequency of each span."""
    stop = schedule.time
    path = folder / f"{stem}.cir"
    osc.deck(env, title, schedule, meas, stop, path)
    values = osc.simulate(env, stem, path, stop)
    osc.startup_time(values, "start", stem)
    return {label: osc.window_frequency(values, label, begin, end, stem) for label, begin, end in spans}


def range_run(env, folder, name):
    return osc.range_run(env, folder, f"ring_{name}_range", f"{name}, range choice")


def band_estimate(middle, target):
    """The band whose lower neighbour pair brackets the target, from the range band's frequency."""
    position = BANK_RATIO + osc.BANDS - 1 - (BANK_RATIO + osc.BANDS - 1 - osc.RANGE_BAND) * middle / target
    return int(np.clip(math.floor(position), 0, osc.BANDS - 2))


def plan_bands(middle):
    """Bands to measure at codes 0 and 1023: the pairs that bracket both targets."""
    bands = set()
    for target in (LOW_TARGET, HIGH_TARGET):
        band = band_estimate(middle, target)
        bands |= {band, band + 1}
    return sorted(bands)


def band_run(env, folder, name, setting, middle):
    """Bottom of the chosen range, the pairs of bands at both targets, and its top.

    The run climbs from band 0 at code 0, as the search does from its
    start, because a ring started at its fastest setting can stay in a
    faster mode when stepped down.
    """
    top = osc.BANDS - 1
    schedule = osc.Schedule(0, 0, current=setting)
    schedule.hold("start", START_LOW_PS)
    meas = osc.startup_meas("start", START_LOW_PS)
    spans = [("b0_c0", START_LOW_PS - TAIL_PS, START_LOW_PS)]
    bands = plan_bands(middle)
    steps = [(band, code) for band in bands for code in (0, 1023)] + [(top, 1023)]
    for band, code in steps:
        label = f"b{band}_c{code}"
        if label in [span[0] for span in spans]:
            continue
        slowest = CODE_ZERO_SHARE * middle * (BANK_RATIO + top - osc.RANGE_BAND) / (BANK_RATIO + top - band)
        extra = (BAND_SETTLE_PS if band != schedule.state["band"] else CODE_SETTLE_PS) - SETTLE_PS
        begin = schedule.time
        length = window_ps(slowest) + extra
        schedule.hold(label, length, band=band, code=code)
        spans.append((label, begin + SETTLE_PS + extra, begin + length))
    begin = schedule.time
    length = window_ps(middle)
    schedule.hold("fastest", length, detune=osc.TOP_DETUNE)
    spans.append(("fastest", begin + SETTLE_PS, begin + length))
    for span in spans:
        meas += osc.frequency_meas(*span)
    found = measured(env, folder, f"ring_{name}_bands", f"{name}, bands at range {setting}", schedule, spans, meas)
    table = {band: (found[f"b{band}_c0"], found[f"b{band}_c1023"]) for band in bands}
    return found["b0_c0"], found[f"b{top}_c1023"], table, found["fastest"]


def plan_overlap(table):
    """Least overlap of the adjacent bands measured, as a share of the wider band's span."""
    if not isinstance(table, dict) or not table:
        raise BenchError("the band table is empty")
    for band, (low, high) in table.items():
        if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
            raise BenchError(f"band {band}'s code 1023 is not above its code 0")
    shares = []
    for band in sorted(table):
        if band + 1 in table:
            (low, high), (next_low, next_high) = table[band], table[band + 1]
            shares.append((high - next_low) / max(high - low, next_high - next_low))
    if not shares:
        raise BenchError("no two adjacent bands were measured")
    return 100 * min(shares)


# ---------------------------------------------------------------------------
# Pulse generator runs
# ---------------------------------------------------------------------------

def reference_pwl(stop_ps):
    """Legs of a 500 MHz differential reference with real edges, in ps."""
    period = 1e12 / REF_HZ
    low, high = REF_COMMON - REF_AMPLITUDE, REF_COMMON + REF_AMPLITUDE
    plus, minus = ["0 " + f"{low:g}"], ["0 " + f"{high:g}"]
    edge, state = 500.0, 0
    while edge + REF_EDGE_PS < stop_ps:
        state ^= 1
        before, after = (low, high) if state else (high, low)
        plus += [f"{edge:.0f}p {before:g}", f"{edge + REF_EDGE_PS:.0f}p {after:g}"]
        minus += [f"{edge:.0f}p {after:g}", f"{edge + REF_EDGE_PS:.0f}p {before:g}"]
        edge += period / 2
    return " ".join(plus), " ".join(minus)


def pulse_schedule():
    """Start and end of each quadrant's hold, in ps; the quadrant changes mid-period."""
    period = 1e12 / REF_HZ
    holds = []
    start = PULSE_START_PS
    for quadrant in QUADRANTS:
        holds.append((quadrant, start, start + HOLD_CYCLES * period))
        start += HOLD_CYCLES * period
    return holds, start


def pulse_deck(env, name, path):
    holds, stop = pulse_schedule()
    plus, minus = reference_pwl(stop)
    quad = {1: ["0 0"], 0: ["0 0"]}
    for quadrant, start, _ in holds:
        for bit, char in ((1, quadrant[0]), (0, quadrant[1])):
            level = "{vdd}" if char == "1" else "0"
            quad[bit] += [f"{start - 250:.0f}p {quad[bit][-1].split()[1]}", f"{start - 230:.0f}p {level}"]
    text = f"""* crossings bench, pulse generator, {name}, corner {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* supply and enable ramped from zero
Vdd      vdd  0 PWL(0 0 1000p {{vdd}})
Vss      vss  0 0
Ven      en_drive 0 PWL(0 0 1000p {{vdd}})
Vinj_en  inj_drive 0 PWL(0 0 1000p {{vdd}})
Vquad1   quad1_drive 0 PWL({' '.join(quad[1])})
Vquad0   quad0_drive 0 PWL({' '.join(quad[0])})
Rdrv_en  en_drive  en     {DRIVE_OHMS}
Rdrv_inj inj_drive inj_en {DRIVE_OHMS}
Rdrv_q1  quad1_drive quad1 {DRIVE_OHMS}
Rdrv_q0  quad0_drive quad0 {DRIVE_OHMS}

* reference legs through 50 ohm
Vrefp    refp_s 0 PWL({plus})
Vrefn    refn_s 0 PWL({minus})
Rrefp    refp_s refp {SOURCE_OHMS}
Rrefn    refn_s refn {SOURCE_OHMS}

* bias, reference path and their loads in the IP
Xbias     nbias pbias en vdd vss bias
Xrefbuf   refp refn ref refb nbias vdd vss refbuf
Xpulsegen ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd vss pulsegen
Cref      ref    vss {REF_LOAD}
Cinj_ip   inj_ip vss {INJECTION_LOAD}
Cinj_in   inj_in vss {INJECTION_LOAD}
Cinj_qp   inj_qp vss {INJECTION_LOAD}
Cinj_qn   inj_qn vss {INJECTION_LOAD}
Cpck      pck    vss {PCK_LOAD}

* The default charge tolerance let the time step collapse at ff.
.option method=trap xmu=0.45 chgtol=1e-16 itl4=100
.control
save {' '.join(f'v({wave})' for wave in WAVES)}
tran 1p {stop:.0f}p 0 1p uic
set wr_singlescale
set wr_vecnames
wrdata {path.with_suffix('.txt').name} {' '.join(f'v({wave})' for wave in WAVES)}
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""
    path.write_text(text)
    return stop


def pulse_widths(t, outputs, vdd, holds):
    """Widths of the pulses in the last two cycles of each quadrant's hold, in s."""
    period = 1.0 / REF_HZ
    widths = []
    for quadrant, start_ps, end_ps in holds:
        start, end = start_ps * 1e-12 + (HOLD_CYCLES - 2) * period, end_ps * 1e-12
        trace = outputs[OUTPUTS[quadrant]]
        rises = measure.crossings(t, trace, vdd / 2, "rise")
        falls = measure.crossings(t, trace, vdd / 2, "fall")
        rises = rises[(rises >= start) & (rises < end)]
        if len(rises) != 2:
            raise BenchError(f"quadrant {quadrant} gave {len(rises)} pulses in two reference cycles")
        for rise in rises:
            after = falls[falls > rise]
            if not len(after) or after[0] > end:
                raise BenchError(f"a pulse of quadrant {quadrant} does not end in its hold")
            widths.append(after[0] - rise)
        for other in set(OUTPUTS.values()) - {OUTPUTS[quadrant]}:
            keep = (t >= start) & (t < end)
            if np.max(outputs[other][keep]) > vdd / 2:
                raise BenchError(f"output {other} pulsed while quadrant {quadrant} was selected")
    return np.array(widths)


def pulse_run(env, folder, name, vdd):
    path = folder / f"pulse_{name}.cir"
    stop = pulse_deck(env, name, path)
    data = path.with_suffix(".txt")
    data.unlink(missing_ok=True)
    try:
        spice.run(path, path.with_suffix(".log"), stop * 1e-12)
        t, outputs = waves.read_wrdata(data, list(WAVES))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"pulse run {name}: {error}") from None
    holds, _ = pulse_schedule()
    return pulse_widths(t, outputs, vdd, holds)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def crossing_figures(name, top, ranges, setting, plan, widths):
    lowest, highest, table, fastest = plan
    out = {
        f"{name}_range_choice": setting,
        f"{name}_fmin_ghz": lowest / 1e9,
        f"{name}_fmax_ghz": highest / 1e9,
        f"{name}_overlap_pct": plan_overlap(table),
        f"{name}_ckl_fastest_ghz": max(fastest, *(ranges[index] for index in osc.search_visits(ranges)))
        / osc.DIVIDE / 1e9,
        f"{name}_ckl_top_ghz": top / osc.DIVIDE / 1e9,
        f"{name}_pulse_min_ps": np.min(widths) * 1e12,
        f"{name}_pulse_max_ps": np.max(widths) * 1e12,
    }
    for setting_index, frequency in enumerate(ranges):
        out[f"{name}_range{setting_index}_ghz"] = frequency / 1e9
    for band in sorted(table):
        out[f"{name}_band{band}_lo_ghz"] = table[band][0] / 1e9
        out[f"{name}_band{band}_hi_ghz"] = table[band][1] / 1e9
    return out


def worst(results):
    """Worst of each figure over the crossings."""
    if not results:
        raise BenchError("no crossing gave figures")
    names = list(results)

    def pick(key, choose):
        return choose(results[name][f"{name}_{key}"] for name in names)

    return {
        "fmin_ghz": pick("fmin_ghz", max),
        "fmax_ghz": pick("fmax_ghz", min),
        "overlap_pct": pick("overlap_pct", min),
        "ckl_fastest_ghz": pick("ckl_fastest_ghz", max),
        "ckl_top_ghz": pick("ckl_top_ghz", max),
        "pulse_min_ps": pick("pulse_min_ps", min),
        "pulse_max_ps": pick("pulse_max_ps", max),
    }


def run_crossing(name, env, vdd, folder):
    top, ranges = range_run(env, folder, name)
    setting = osc.range_choice(ranges)
    plan = band_run(env, folder, name, setting, ranges[setting])
    widths = pulse_run(env, folder, name, vdd)
    return crossing_figures(name, top, ranges, setting, plan, widths)


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        cases = write_headers(env, folder)
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(run_crossing, name, case_env, vdd, folder)
                       for name, (case_env, vdd) in cases.items()}
            for name, future in futures.items():
                results[name] = future.result()
        out = {}
        for figures in results.values():
            out.update(figures)
        out.update(worst(results))
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main)
