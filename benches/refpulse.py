#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# refpulse.py: reference buffer and pulse generator bench
# ---------------------------------------------------------------------------
import argparse
import contextlib
import io
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hawq import bench, measure, spice, waves  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CELLS = ("refbuf", "pulsegen", "bias")
OUTPUTS = {"00": "inj_ip", "01": "inj_qp", "10": "inj_in", "11": "inj_qn"}
VECTORS = {
    "refp":   "v(refp)",
    "refn":   "v(refn)",
    "ref":    "v(ref)",
    "refb":   "v(refb)",
    "inj_ip": "v(inj_ip)",
    "inj_in": "v(inj_in)",
    "inj_qp": "v(inj_qp)",
    "inj_qn": "v(inj_qn)",
    "pck":    "v(pck)",
    "idd_rb": "i(Vdd_rb)",
    "idd_pg": "i(Vdd_pg)",
}

# Bench conditions
SOURCE_OHMS     = 50.0
EDGE            = 30e-12
AMPLITUDE       = 0.1
SUPPLY_STEP     = 0.010
CYCLES          = 6
MEASURED_CYCLES = 3
MAX_STEP        = 1e-12
START_DELAY     = 200e-12

# Loads outside the two cells
C_REF  = 2.5e-15
C_REFB = 1.0e-15
C_INJ  = 1.0e-15
C_PCK  = 1.5e-15

# Crossings: process, temperature (C), supply (V) and passive scale; None
# keeps the corner's own value
CROSSINGS = {
    "slow_cold":    ("ss", -40,  0.665, None),
    "fast_hot":     ("ff", 125,  0.665, None),
    "slow_passive": ("ss", None, None,  0.8),
    "fast_passive": ("ff", None, None,  1.2),
}


def environment():
    return bench.environment(CELLS)


def corner_crossings(corner):
    """Crossings that start from the given corner's process."""
    names = [name for name, (process, *_rest) in CROSSINGS.items() if process == corner]
    if not names:
        raise BenchError(f"corner {corner} has no crossing; crossings run at ss and ff")
    return names


def crossing_header(text, temp, vdd, scale):
    """The corner's header with its temperature, supply and passive scale replaced."""
    rules = [(r"^\.temp\s+\S+", temp, ".temp {}"),
             (r"^\.param\s+vdd\s*=\s*\S+", vdd, ".param vdd={}"),
             (r"^\.param\s+rscale\s*=\s*\S+", scale, ".param rscale={}"),
             (r"^\.param\s+cscale\s*=\s*\S+", scale, ".param cscale={}")]
    for pattern, value, line in rules:
        if not re.search(pattern, text, re.M | re.I):
            raise BenchError(f"header has no line matching {pattern}")
        if value is not None:
            text = re.sub(pattern, line.format(value), text, flags=re.M | re.I)
    return text


def crossing_environment(env, name, folder):
    """Header and supply of one crossing, from the corner of the same process."""
    process, temp, vdd, scale = CROSSINGS[name]
    if env["SIGNOFF_CORNER"] != process:
        raise BenchError(f"crossing {name} runs at corner {process}, not {env['SIGNOFF_CORNER']}")
    header = folder / f"header_{name}.spice"
    header.write_text(crossing_header(pathlib.Path(env["SIGNOFF_HEADER"]).read_text(), temp, vdd, scale))
    found = dict(env, SIGNOFF_HEADER=str(header), SIGNOFF_CORNER=name)
    if vdd is not None:
        found["SIGNOFF_VDD"] = str(vdd)
    return found


# ---------------------------------------------------------------------------
# Edge measurements
# ---------------------------------------------------------------------------

def edges_after(edges, start, count):
    """The first count edges after start."""
    later = np.asarray(edges, dtype=float)
    later = later[later > start]
    if later.size < count:
        raise ValueError(f"{later.size} edges after {start:.6g} s, expected {count}")
    return later[:count]


def last_before(edges, times):
    """For each time, the latest edge before it."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for time in times:
        earlier = edges[edges < time]
        if earlier.size == 0:
            raise ValueError(f"no reference edge before the edge at {time:.6g} s")
        found.append(earlier[-1])
    return np.array(found)


def first_after(edges, times):
    """For each time, the earliest edge after it."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for time in times:
        later = edges[edges > time]
        if later.size == 0:
            raise ValueError(f"no edge after the edge at {time:.6g} s")
        found.append(later[0])
    return np.array(found)


def nearest(edges, times):
    """For each time, the edge nearest to it, before or after."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no edges to match")
    return np.array([edges[np.argmin(np.abs(edges - time))] for time in times])


def pulses(t, v, level, start, count):
    """Rise and fall times of the first count positive pulses after start."""
    rise = edges_after(measure.crossings(t, v, level, "rise"), start, count)
    fall = first_after(measure.crossings(t, v, level, "fall"), rise)
    return rise, fall


def duty_cycle(t, v, level, start, count):
    """Mean share of each period spent high, over count periods from the first rise after start."""
    rise = edges_after(measure.crossings(t, v, level, "rise"), start, count + 1)
    fall = first_after(measure.crossings(t, v, level, "fall"), rise[:-1])
    return float(np.mean((fall - rise[:-1]) / np.diff(rise)))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(env, case, folder):
    """The deck of one case, written in the folder, and its stop time."""
    period = 1.0 / case["freq"]
    low, high = case["cm"] - AMPLITUDE, case["cm"] + AMPLITUDE
    width = period / 2 - EDGE
    stop = START_DELAY + CYCLES * period
    quad1, quad0 = case["quad"]
    rb_supply = f"vdd{case['dv']:+g}"
    pg_supply = f"vdd{case['dv'] + case['dvp']:+g}"
    data = folder / f"{case['name']}.txt"
    text = f"""* refbuf and pulsegen, {case['name']}, corner {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* supplies, separate so that each cell's power is measured
Vdd_rb    vdd_rb   0 {{{rb_supply}}}
Vdd_pg    vdd_pg   0 {{{pg_supply}}}
Vdd_bias  vdd_bias 0 {{{pg_supply}}}
Vss       vss      0 0

* bias cell of the IP
Ven       en       0 {{{pg_supply}}}
Xbias     nbias pbias en vdd_bias vss bias

* reference, PULSE(V1 V2 TD TR TF PW PER) on each leg behind 50 ohm
Vsrc_p    src_p 0 PULSE({low} {high} {START_DELAY} {EDGE} {EDGE} {width} {period})
Vsrc_n    src_n 0 PULSE({high} {low} {START_DELAY} {EDGE} {EDGE} {width} {period})
Rsrc_p    src_p refp {SOURCE_OHMS}
Rsrc_n    src_n refn {SOURCE_OHMS}

* static controls
Vquad1    quad1  0 {{{quad1}*({pg_supply})}}
Vquad0    quad0  0 {{{quad0}*({pg_supply})}}
Vinj_en   inj_en 0 {{{case['en']}*({pg_supply})}}

* cells under test
Xrefbuf   refp refn ref refb nbias vdd_rb vss refbuf
Xpulsegen ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd_pg vss pulsegen

* loads of the next stages
Cref      ref    0 {C_REF}
Crefb     refb   0 {C_REFB}
Cinj_ip   inj_ip 0 {C_INJ}
Cinj_in   inj_in 0 {C_INJ}
Cinj_qp   inj_qp 0 {C_INJ}
Cinj_qn   inj_qn 0 {C_INJ}
Cpck      pck    0 {C_PCK}

.option method=trap
.tran {MAX_STEP} {stop} 0 {MAX_STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} {" ".join(VECTORS.values())}
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""
    path = folder / f"{case['name']}.cir"
    path.write_text(text)
    return path, stop


def simulate(env, case, folder):
    path, stop = deck(env, case, folder)
    data = path.with_suffix(".txt")
    data.unlink(missing_ok=True)
    spice.run(path, path.with_suffix(".log"), stop)
    return waves.read_wrdata(data, list(VECTORS))


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def run_figures(case, t, w, vdd):
    v_rb = vdd + case["dv"]
    v_pg = v_rb + case["dvp"]
    period = 1.0 / case["freq"]
    start = t[-1] - (MEASURED_CYCLES + 0.5) * period
    window = t > start
    ref_in = w["refp"] - w["refn"]
    ref_in_rise = measure.crossings(t, ref_in, 0.0, "rise")
    ref_in_fall = measure.crossings(t, ref_in, 0.0, "fall")
    f = {}

    # reference buffer
    f["ref_duty_pct"] = 100 * duty_cycle(t, w["ref"], v_rb / 2, start, MEASURED_CYCLES - 1)
    f["refb_duty_pct"] = 100 * duty_cycle(t, w["refb"], v_rb / 2, start, MEASURED_CYCLES - 1)
    ref_rise = edges_after(measure.crossings(t, w["ref"], v_rb / 2, "rise"), start, MEASURED_CYCLES)
    ref_fall = edges_after(measure.crossings(t, w["ref"], v_rb / 2, "fall"), start, MEASURED_CYCLES)
    f["ref_rise_delay_ps"] = 1e12 * float(np.mean(ref_rise - last_before(ref_in_rise, ref_rise)))
    f["ref_fall_delay_ps"] = 1e12 * float(np.mean(ref_fall - last_before(ref_in_fall, ref_fall)))
    f["ref_low_v"] = float(w["ref"][window].min())
    f["ref_high_v"] = float(w["ref"][window].max())
    f["refbuf_power_uw"] = 1e6 * measure.supply_power(t, w["idd_rb"], v_rb, start, t[-1])
    f["pulsegen_power_uw"] = 1e6 * measure.supply_power(t, w["idd_pg"], v_pg, start, t[-1])

    # idle outputs
    selected = OUTPUTS[case["quad"]] if case["en"] else None
    idle = [output for output in OUTPUTS.values() if output != selected]
    f["idle_max_v"] = float(max(w[output][window].max() for output in idle))
    if selected is None:
        return f

    # injection pulse
    v = w[selected]
    rise, fall = pulses(t, v, v_pg / 2, start, MEASURED_CYCLES)
    edges = last_before(ref_in_rise, rise)
    centre = (rise + fall) / 2
    pulse_count = np.count_nonzero(measure.crossings(t, v, v_pg / 2, "rise") > start)
    ref_count = np.count_nonzero(measure.crossings(t, w["ref"], v_rb / 2, "rise") > start)
    if ref_count == 0:
        raise ValueError("no rising edge of ref in the measured cycles")
    f["pulses_per_edge"] = pulse_count / ref_count
    f["width_ps"] = 1e12 * float(np.mean(fall - rise))
    f["peak_v"] = float(v[window].max())
    f["delay_ps"] = 1e12 * float(np.mean(rise - edges))
    f["centre_ps"] = 1e12 * float(np.mean(centre - edges))

    # detector clock
    pck_rise = nearest(measure.crossings(t, w["pck"], v_pg / 2, "rise"), centre)
    pck_fall = first_after(measure.crossings(t, w["pck"], v_pg / 2, "fall"), pck_rise)
    f["pck_skew_ps"] = 1e12 * float(np.mean(pck_rise - centre))
    f["pck_high_ps"] = 1e12 * float(np.min(pck_fall - pck_rise))
    return f


# ---------------------------------------------------------------------------
# Cases and figures of the corner
# ---------------------------------------------------------------------------

def cases():
    base = dict(freq=500e6, cm=0.375, quad="00", en=1, dv=0.0, dvp=0.0)
    found = []
    for freq in (400e6, 600e6):
        for cm in (0.30, 0.45):
            found.append(dict(base, name=f"f{freq / 1e6:.0f}_cm{cm * 100:.0f}", freq=freq, cm=cm))
    for quad in OUTPUTS:
        found.append(dict(base, name=f"quad{quad}", quad=quad))
    found.append(dict(base, name="disabled", en=0))
    for cm in (0.30, 0.45):
        for sign, tag in ((1, "up"), (-1, "down")):
            found.append(dict(base, name=f"supply_{tag}_cm{cm * 100:.0f}", cm=cm, dv=sign * SUPPLY_STEP))
    for sign, tag in ((1, "up"), (-1, "down")):
        found.append(dict(base, name=f"pgsupply_{tag}", dvp=sign * SUPPLY_STEP))
    return found


def nominal_figures(runs):
    nominal = runs["quad00"]
    return {
        "refbuf_power_uw":   nominal["refbuf_power_uw"],
        "pulsegen_power_uw": nominal["pulsegen_power_uw"],
        "pulse_width_ps":    nominal["width_ps"],
        "pulse_delay_ps":    nominal["delay_ps"],
        "pck_skew_ps":       nominal["pck_skew_ps"],
    }


def corner_figures(runs):
    out = nominal_figures(runs)
    enabled = [run for name, run in runs.items() if name != "disabled"]
    sweep = [run for name, run in runs.items() if name.startswith("f")]
    quadrants = [runs[f"quad{quad}"] for quad in OUTPUTS]
    step = 2e3 * SUPPLY_STEP

    # reference buffer
    def from_half(duty):
        return abs(duty - 50.0)
    out["ref_duty_pct"] = measure.worst([run["ref_duty_pct"] for run in sweep], from_half)
    out["refb_duty_pct"] = measure.worst([run["refb_duty_pct"] for run in sweep], from_half)
    out["ref_swing_min_v"] = min(run["ref_high_v"] - run["ref_low_v"] for run in sweep)
    out["refbuf_power_max_uw"] = max(run["refbuf_power_uw"] for run in sweep)
    sensitivity = []
    for cm in (30, 45):
        up, down = runs[f"supply_up_cm{cm}"], runs[f"supply_down_cm{cm}"]
        for key in ("ref_rise_delay_ps", "ref_fall_delay_ps"):
            sensitivity.append((up[key] - down[key]) / step)
    out["refbuf_supply_delay_ps_per_mv"] = measure.worst(sensitivity)

    # pulse and detector clock
    out["pulse_width_min_ps"] = min(run["width_ps"] for run in enabled)
    out["pulse_width_max_ps"] = max(run["width_ps"] for run in enabled)
    out["pulse_peak_min_v"] = min(run["peak_v"] for run in enabled)
    out["pck_skew_worst_ps"] = measure.worst([run["pck_skew_ps"] for run in sweep + quadrants])
    out["pck_high_min_ps"] = min(run["pck_high_ps"] for run in enabled)
    delays = [run["delay_ps"] for run in quadrants]
    out["quadrant_delay_spread_ps"] = max(delays) - min(delays)
    out["pulses_per_edge_min"] = min(run["pulses_per_edge"] for run in enabled)
    out["pulses_per_edge_max"] = max(run["pulses_per_edge"] for run in enabled)
    out["idle_output_max_v"] = max(run["idle_max_v"] for run in runs.values())
    out["disabled_output_max_v"] = runs["disabled"]["idle_max_v"]
    out["pulsegen_power_600mhz_uw"] = max(run["pulsegen_power_uw"] for name, run in runs.items()
                                          if name.startswith("f600"))

    # supply sensitivity of the pulse generator alone
    up, down = runs["pgsupply_up"], runs["pgsupply_down"]
    out["pulsegen_supply_centre_ps_per_mv"] = (up["centre_ps"] - down["centre_ps"]) / step
    out["pulsegen_supply_delay_ps_per_mv"] = (up["delay_ps"] - down["delay_ps"]) / step
    out["pulsegen_supply_width_ps_per_mv"] = (up["width_ps"] - down["width_ps"]) / step
    out["pulsegen_supply_skew_ps_per_mv"] = (up["pck_skew_ps"] - down["pck_skew_ps"]) / step

    # supply sensitivity of both cells
    path = []
    for cm in (30, 45):
        up, down = runs[f"supply_up_cm{cm}"], runs[f"supply_down_cm{cm}"]
        path.append((up["centre_ps"] - down["centre_ps"]) / step)
    out["path_supply_centre_ps_per_mv"] = measure.worst(path)
    return out


def crossing_figures(runs):
    """Figures of the frequency and common-mode sweep alone."""
    sweep = list(runs.values())
    return {
        "pulse_width_min_ps": min(run["width_ps"] for run in sweep),
        "pulse_width_max_ps": max(run["width_ps"] for run in sweep),
        "pulse_peak_min_v":   min(run["peak_v"] for run in sweep),
        "pck_skew_worst_ps":  measure.worst([run["pck_skew_ps"] for run in sweep]),
        "pulses_per_edge_min": min(run["pulses_per_edge"] for run in sweep),
        "pulses_per_edge_max": max(run["pulses_per_edge"] for run in sweep),
        "ref_duty_pct":       measure.worst([run["ref_duty_pct"] for run in sweep], lambda duty: abs(duty - 50.0)),
        "ref_swing_min_v":    min(run["ref_high_v"] - run["ref_low_v"] for run in sweep),
        "idle_output_max_v":  max(run["idle_max_v"] for run in sweep),
    }


def checked(figures):
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"no value for {', '.join(bad)}")
    return figures


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="refbuf and pulsegen bench")
    parser.add_argument("--quick", action="store_true", help="nominal case only")
    parser.add_argument("--crossing", choices=sorted(CROSSINGS),
                        help="the frequency and common-mode sweep at one crossing")
    parser.add_argument("--crossings", action="store_true",
                        help="the sweep at every crossing of the corner's process")
    parser.add_argument("--detail", action="store_true", help="print the figures of every run")
    options = parser.parse_args(argv)
    if options.crossings:
        return sweep_crossings(options.detail)
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        if options.crossing:
            env = crossing_environment(env, options.crossing, folder)
        vdd = float(env["SIGNOFF_VDD"])
        if options.crossing:
            todo = [dict(case, name=f"{options.crossing}_{case['name']}")
                    for case in cases() if case["name"].startswith("f")]
        else:
            todo = [case for case in cases() if case["name"] == "quad00" or not options.quick]
        runs = {}
        for case in todo:
            try:
                runs[case["name"]] = run_figures(case, *simulate(env, case, folder), vdd)
            except (RuntimeError, ValueError) as error:
                raise BenchError(f"run {case['name']}: {error}") from None
        if options.crossing:
            out = checked(crossing_figures(runs))
        else:
            out = checked(nominal_figures(runs) if options.quick else corner_figures(runs))
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if options.detail:
        for name, run in runs.items():
            print(f"* {name}: " + " ".join(f"{key}={value:.4g}" for key, value in run.items()))
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


def sweep_crossings(detail):
    """Every crossing of the corner, each figure named after its crossing."""
    try:
        names = corner_crossings(environment()["SIGNOFF_CORNER"])
    except (BenchError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    failed = []
    for name in names:
        lines = io.StringIO()
        with contextlib.redirect_stdout(lines):
            status = main(["--crossing", name] + (["--detail"] if detail else []))
        if status:
            failed.append(name)
            continue
        for line in lines.getvalue().splitlines():
            print(line if line.startswith("*") else f"{name}_{line}")
    if failed:
        print(f"Error: no figures at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    bench.run(main)
