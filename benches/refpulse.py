#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# refpulse.py: testbench of the reference buffer and pulse generator
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUTPUTS = {"00": "inj_ip", "01": "inj_qp", "10": "inj_in", "11": "inj_qn"}

# Bench conditions
SOURCE_OHMS = 50.0
EDGE = 30e-12
AMPLITUDE = 0.1
SUPPLY_STEP = 0.010
CYCLES = 6
MEASURED_CYCLES = 3
MAX_STEP = 1e-12

# Loads outside the two cells
C_REF = 2.5e-15
C_REFB = 1.0e-15
C_INJ = 1.0e-15
C_PCK = 1.5e-15


# ---------------------------------------------------------------------------
# Waveform measurements
# ---------------------------------------------------------------------------

def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("waveform is empty, unequal in length or not finite")
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def last_before(edges, times):
    """For each time, the latest edge before it."""
    out = []
    for x in times:
        earlier = edges[edges < x]
        if earlier.size == 0:
            raise ValueError("no reference edge before a measured edge")
        out.append(earlier[-1])
    return np.array(out)


def pulses(t, v, level, t_from, count):
    """Rise and fall times of the first count positive pulses after t_from."""
    rise = crossings(t, v, level, True)
    rise = rise[rise > t_from]
    fall = crossings(t, v, level, False)
    if rise.size < count:
        raise ValueError(f"found {rise.size} pulses, expected {count}")
    rise = rise[:count]
    fall = np.array([fall[fall > r][0] if np.any(fall > r) else np.nan for r in rise])
    if not np.all(np.isfinite(fall)):
        raise ValueError("a pulse has no falling edge")
    return rise, fall


def duty_cycle(t, v, level, t_from, count):
    """Mean high time over period of a clock, from its first rising edge after t_from."""
    rise = crossings(t, v, level, True)
    rise = rise[rise > t_from]
    if rise.size < count + 1:
        raise ValueError("too few clock edges for a duty cycle")
    fall = crossings(t, v, level, False)
    high = [fall[fall > r][0] - r for r in rise[:count]]
    period = np.diff(rise[:count + 1])
    return float(np.mean(np.array(high) / period))


def worst(values, target=0.0):
    """The value farthest from target."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda x: abs(x - target))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def corners():
    limits = tomllib.loads((ROOT / "signoff" / "hawq.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def header(corner, wires):
    if os.environ.get("SIGNOFF_HEADER"):
        return f".include {os.environ['SIGNOFF_HEADER']}"
    c = corners()[corner]
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{c['process'].upper()}.pm"
    return "\n".join([
        f".include {model}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param rscale={c['params']['rscale']}",
        f".param cscale={c['params']['cscale']}",
        f".include {ROOT / 'signoff' / f'wires_{wires}.sp'}",
    ])


def deck(case, head, netlist):
    period = 1.0 / case["freq"]
    low, high = case["cm"] - AMPLITUDE, case["cm"] + AMPLITUDE
    width = period / 2 - EDGE
    delay = 200e-12
    tstop = delay + CYCLES * period
    q1, q0 = case["quad"]
    vrb = f"{{vdd+{case['dv']}}}"
    vpg = f"{{vdd+{case['dv']}+{case['dvp']}}}"
    text = f"""* refbuf and pulsegen timing, duty, power and supply sensitivity
{head}
{netlist}

* supplies, separate so that each cell's power is measured
Vdd_rb    vdd_rb  0       {vrb}
Vdd_pg    vdd_pg  0       {vpg}
Vdd_bias  vdd_bias 0      {vpg}
Vss       vss     0       0

* bias diode fed by an ideal current
* A nodeset is needed because an ideal source into a diode can take the
* operating point to NaN at ss and -40 C.
Ibias     vdd_bias nbias  20u
Ndiode    nbias   nbias   vss     vss   nmos_lvt  l=40n nfin=4
.nodeset v(nbias)=0.4

* reference, PULSE(V1 V2 TD TR TF PW PER) on each leg behind 50 ohm
Vsrc_p    src_p   0       PULSE({low} {high} {delay} {EDGE} {EDGE} {width} {period})
Vsrc_n    src_n   0       PULSE({high} {low} {delay} {EDGE} {EDGE} {width} {period})
Rsrc_p    src_p   refp    {SOURCE_OHMS}
Rsrc_n    src_n   refn    {SOURCE_OHMS}

* static controls
Vquad1    quad1   0       {{{q1}*(vdd+{case['dv']}+{case['dvp']})}}
Vquad0    quad0   0       {{{q0}*(vdd+{case['dv']}+{case['dvp']})}}
Vinj_en   inj_en  0       {{{case['en']}*(vdd+{case['dv']}+{case['dvp']})}}

* cells under test
Xrefbuf   refp refn ref refb nbias vdd_rb vss refbuf
Xpulsegen ref quad1 quad0 inj_en inj_ip inj_in inj_qp inj_qn pck nbias vdd_pg vss pulsegen

* loads of the next stages
Cref      ref     0       {C_REF}
Crefb     refb    0       {C_REFB}
Cinj_ip   inj_ip  0       {C_INJ}
Cinj_in   inj_in  0       {C_INJ}
Cinj_qp   inj_qp  0       {C_INJ}
Cinj_qn   inj_qn  0       {C_INJ}
Cpck      pck     0       {C_PCK}

.option method=trap
.tran {MAX_STEP} {tstop} 0 {MAX_STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {case['out']} v(refp) v(refn) v(ref) v(refb) v(inj_ip) v(inj_in) v(inj_qp) v(inj_qn) v(pck) i(Vdd_rb) i(Vdd_pg)
echo finished
.endc
.end
"""
    return text, tstop


def simulate(case, head, netlist, run_dir):
    name = case["name"]
    case["out"] = str(run_dir / f"{name}.txt")
    text, tstop = deck(case, head, netlist)
    path = run_dir / f"{name}.cir"
    path.write_text(text)
    out = Path(case["out"])
    if out.exists():
        out.unlink()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if "aborted" in result.stdout or not out.exists():
        raise RuntimeError(f"{name}: ngspice did not finish, see {name}.log")
    names = out.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(out, skiprows=1)
    if data.ndim != 2 or abs(data[-1, 0] - tstop) > 1e-13:
        raise RuntimeError(f"{name}: run stopped before {tstop:.3e} s")
    return {n: data[:, i] for i, n in enumerate(names)}


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def figures(case, w, vdd):
    t = w["time"]
    v_rb = vdd + case["dv"]
    v_pg = v_rb + case["dvp"]
    period = 1.0 / case["freq"]
    t_from = t[-1] - (MEASURED_CYCLES + 0.5) * period
    window = t > t_from
    span = t[window][-1] - t[window][0]
    ref_in = crossings(t, w["v(refp)"] - w["v(refn)"], 0.0, True)
    ref_in_fall = crossings(t, w["v(refp)"] - w["v(refn)"], 0.0, False)
    f = {}

    # reference buffer
    f["duty_pct"] = 100 * duty_cycle(t, w["v(ref)"], v_rb / 2, t_from, MEASURED_CYCLES - 1)
    f["dutyb_pct"] = 100 * duty_cycle(t, w["v(refb)"], v_rb / 2, t_from, MEASURED_CYCLES - 1)
    ref_rise = crossings(t, w["v(ref)"], v_rb / 2, True)
    ref_rise = ref_rise[ref_rise > t_from][:MEASURED_CYCLES]
    ref_fall = crossings(t, w["v(ref)"], v_rb / 2, False)
    ref_fall = ref_fall[ref_fall > t_from][:MEASURED_CYCLES]
    f["ref_rise_ps"] = 1e12 * float(np.mean(ref_rise - last_before(ref_in, ref_rise)))
    f["ref_fall_ps"] = 1e12 * float(np.mean(ref_fall - last_before(ref_in_fall, ref_fall)))
    f["ref_low_v"] = float(w["v(ref)"][window].min())
    f["ref_high_v"] = float(w["v(ref)"][window].max())
    f["refbuf_uw"] = 1e6 * v_rb * float(-np.trapezoid(w["i(Vdd_rb)"][window], t[window]) / span)
    f["pulsegen_uw"] = 1e6 * v_pg * float(-np.trapezoid(w["i(Vdd_pg)"][window], t[window]) / span)

    # idle outputs
    selected = OUTPUTS[case["quad"]] if case["en"] else None
    idle = [f"v({o})" for o in OUTPUTS.values() if o != selected]
    f["idle_max_v"] = float(max(w[k][window].max() for k in idle))
    if selected is None:
        return f

    # injection pulse
    v = w[f"v({selected})"]
    rise, fall = pulses(t, v, v_pg / 2, t_from, MEASURED_CYCLES)
    edges = last_before(ref_in, rise)
    centre = (rise + fall) / 2
    f["pulses_per_edge"] = crossings(t[window], v[window], v_pg / 2, True).size / \
        crossings(t[window], w["v(ref)"][window], v_rb / 2, True).size
    f["width_ps"] = 1e12 * float(np.mean(fall - rise))
    f["peak_v"] = float(v[window].max())
    f["delay_ps"] = 1e12 * float(np.mean(rise - edges))
    f["centre_ps"] = 1e12 * float(np.mean(centre - edges))

    # detector clock
    pck_rise = crossings(t, w["v(pck)"], v_pg / 2, True)
    pck_fall = crossings(t, w["v(pck)"], v_pg / 2, False)
    nearest = np.array([pck_rise[np.argmin(np.abs(pck_rise - c))] for c in centre])
    f["pck_skew_ps"] = 1e12 * float(np.mean(nearest - centre))
    f["pck_high_ps"] = 1e12 * float(min(pck_fall[pck_fall > x][0] - x for x in nearest))
    return f


# ---------------------------------------------------------------------------
# Cases of one corner
# ---------------------------------------------------------------------------

def cases():
    base = dict(freq=500e6, cm=0.375, quad="00", en=1, dv=0.0, dvp=0.0)
    out = []
    for freq in (400e6, 600e6):
        for cm in (0.30, 0.45):
            out.append(dict(base, name=f"f{freq/1e6:.0f}_cm{cm*100:.0f}", freq=freq, cm=cm))
    for quad in ("00", "01", "10", "11"):
        out.append(dict(base, name=f"quad{quad}", quad=quad))
    out.append(dict(base, name="disabled", en=0))
    for cm in (0.30, 0.45):
        for sign, tag in ((1, "up"), (-1, "down")):
            out.append(dict(base, name=f"supply_{tag}_cm{cm*100:.0f}", cm=cm, dv=sign * SUPPLY_STEP))
    for sign, tag in ((1, "up"), (-1, "down")):
        out.append(dict(base, name=f"pgsupply_{tag}", dvp=sign * SUPPLY_STEP))
    return out


def run_corner(corner, wires, run_dir, quick):
    vdd = float(corners()[corner]["vdd"])
    head = header(corner, wires)
    netlist = "\n".join(f".include {ROOT / 'cells' / c}.sp" for c in ("refbuf", "pulsegen"))
    todo = cases()
    if quick:
        todo = [c for c in todo if c["name"] == "quad00"]
    res = {}
    for case in todo:
        case = dict(case, name=f"{corner}_{case['name']}")
        res[case["name"][len(corner) + 1:]] = figures(case, simulate(case, head, netlist, run_dir), vdd)

    out = {}
    nominal = res["quad00"]
    out["refbuf.power_uw"] = nominal["refbuf_uw"]
    out["pulsegen.power_uw"] = nominal["pulsegen_uw"]
    out["pulsegen.width_ps"] = nominal["width_ps"]
    out["pulsegen.pck_skew_ps"] = nominal["pck_skew_ps"]
    out["pulsegen.delay_ps"] = nominal["delay_ps"]
    if quick:
        return out, res

    enabled = [r for k, r in res.items() if k != "disabled"]
    sweep = [res[k] for k in res if k.startswith("f")]
    out["refbuf.duty_pct"] = worst([r["duty_pct"] for r in sweep], 50.0)
    out["refbuf.dutyb_pct"] = worst([r["dutyb_pct"] for r in sweep], 50.0)
    out["refbuf.swing_min_v"] = min(r["ref_high_v"] - r["ref_low_v"] for r in sweep)
    out["refbuf.power_max_uw"] = max(r["refbuf_uw"] for r in sweep)
    sens = []
    for cm in (30, 45):
        up, down = res[f"supply_up_cm{cm}"], res[f"supply_down_cm{cm}"]
        for key in ("ref_rise_ps", "ref_fall_ps"):
            sens.append((up[key] - down[key]) / (2e3 * SUPPLY_STEP))
    out["refbuf.supply_ps_per_mv"] = worst(sens)
    out["pulsegen.width_min_ps"] = min(r["width_ps"] for r in enabled)
    out["pulsegen.width_max_ps"] = max(r["width_ps"] for r in enabled)
    out["pulsegen.peak_min_v"] = min(r["peak_v"] for r in enabled)
    out["pulsegen.pck_skew_worst_ps"] = worst([r["pck_skew_ps"] for r in sweep + [nominal]])
    out["pulsegen.pck_high_min_ps"] = min(r["pck_high_ps"] for r in enabled)
    delays = [res[f"quad{q}"]["delay_ps"] for q in OUTPUTS]
    out["pulsegen.quad_delay_spread_ps"] = max(delays) - min(delays)
    out["pulsegen.pulses_per_edge_min"] = min(r["pulses_per_edge"] for r in enabled)
    out["pulsegen.pulses_per_edge_max"] = max(r["pulses_per_edge"] for r in enabled)
    out["pulsegen.idle_max_v"] = max(r["idle_max_v"] for r in res.values())
    out["pulsegen.disabled_max_v"] = res["disabled"]["idle_max_v"]
    out["pulsegen.power_600mhz_uw"] = max(res[k]["pulsegen_uw"] for k in res if k.startswith("f600"))
    up, down = res["pgsupply_up"], res["pgsupply_down"]
    step = 2e3 * SUPPLY_STEP
    out["pulsegen.supply_centre_ps_per_mv"] = (up["centre_ps"] - down["centre_ps"]) / step
    out["pulsegen.supply_rise_ps_per_mv"] = (up["delay_ps"] - down["delay_ps"]) / step
    out["pulsegen.supply_width_ps_per_mv"] = (up["width_ps"] - down["width_ps"]) / step
    out["pulsegen.supply_skew_ps_per_mv"] = (up["pck_skew_ps"] - down["pck_skew_ps"]) / step
    path = []
    for cm in (30, 45):
        up, down = res[f"supply_up_cm{cm}"], res[f"supply_down_cm{cm}"]
        path.append((up["centre_ps"] - down["centre_ps"]) / step)
    out["path.supply_centre_ps_per_mv"] = worst(path)
    return out, res


# ---------------------------------------------------------------------------
# Self test of the measurements
# ---------------------------------------------------------------------------

def trapezoid(t, starts, width, edge, high):
    v = np.zeros_like(t)
    for s in starts:
        up = np.clip((t - (s - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (s + width - edge / 2)) / edge, 0, 1)
        v = np.maximum(v, high * (up - down))
    return v


def selftest():
    t = np.arange(0, 10e-9, 0.5e-12)
    starts = 1e-9 + 2e-9 * np.arange(4)

    # known pulse width and position
    v = trapezoid(t, starts, 30e-12, 8e-12, 0.7)
    rise, fall = pulses(t, v, 0.35, 0.5e-9, 3)
    assert abs(np.mean(fall - rise) - 30e-12) < 0.05e-12, "width of a 30 ps pulse"
    assert abs(rise[0] - starts[0]) < 0.05e-12, "rise time of the first pulse"
    wide = trapezoid(t, starts, 60e-12, 8e-12, 0.7)
    r2, f2 = pulses(t, wide, 0.35, 0.5e-9, 3)
    assert abs(np.mean(f2 - r2) / np.mean(fall - rise) - 2) < 0.01, "a factor of 2 in width"

    # an inverted pulse must not read as a positive one
    rise_i, fall_i = pulses(t, 0.7 - v, 0.35, 0.5e-9, 3)
    assert np.mean(fall_i - rise_i) > 1e-9, "inverted pulse reads as a long high time"

    # duty cycle of a known clock, both polarities
    clock = trapezoid(t, starts, 0.6e-9, 10e-12, 0.7)
    assert abs(duty_cycle(t, clock, 0.35, 0.5e-9, 2) - 0.3) < 1e-3, "30% clock"
    assert abs(duty_cycle(t, 0.7 - clock, 0.35, 0.5e-9, 2) - 0.7) < 1e-3, "70% clock"

    # worst case in both orders
    assert worst([49.0, 52.0], 50.0) == 52.0 and worst([52.0, 49.0], 50.0) == 52.0
    assert worst([-0.1, 0.05]) == -0.1 and worst([0.05, -0.1]) == -0.1

    # figures of a synthetic run, with a late detector clock
    period = 2e-9
    t = np.arange(0, 9e-9, 0.5e-12)
    edges = 0.5e-9 + period * np.arange(4)
    diff = trapezoid(t, edges, period / 2, 30e-12, 0.4) - 0.2
    ref = trapezoid(t, edges + 40e-12, period / 2, 10e-12, 0.7)
    pulse = trapezoid(t, edges + 60e-12, 30e-12, 6e-12, 0.7)
    clock = trapezoid(t, edges + 77e-12, period / 2, 6e-12, 0.7)
    zero = np.zeros_like(t)
    w = {"time": t, "v(refp)": 0.35 + diff / 2, "v(refn)": 0.35 - diff / 2, "v(ref)": ref,
         "v(refb)": 0.7 - ref, "v(inj_ip)": pulse, "v(inj_in)": zero, "v(inj_qp)": zero,
         "v(inj_qn)": zero, "v(pck)": clock, "i(Vdd_rb)": zero - 1e-5, "i(Vdd_pg)": zero - 2e-5}
    case = dict(freq=1 / period, quad="00", en=1, dv=0.0, dvp=0.0)
    f = figures(case, w, 0.7)
    assert abs(f["width_ps"] - 30) < 0.1, "width"
    assert abs(f["delay_ps"] - 60) < 0.1, "delay from the input crossing"
    assert abs(f["pck_skew_ps"] - 2) < 0.1, "late pck reads as a positive skew"
    assert abs(f["duty_pct"] - 50) < 0.1 and abs(f["refbuf_uw"] - 7) < 0.01, "duty and power"
    assert f["pulses_per_edge"] == 1.0 and f["idle_max_v"] == 0.0, "one pulse, idle outputs low"
    w["v(inj_qp)"] = pulse
    assert figures(case, w, 0.7)["idle_max_v"] > 0.6, "a pulse on an idle output"

    # missing or garbled input must fail
    for bad in (np.zeros_like(t), np.full_like(t, np.nan), t[:1]):
        try:
            pulses(t[:bad.size], bad, 0.35, 0.5e-9, 3)
        except ValueError:
            continue
        raise AssertionError("a missing or garbled waveform was accepted")
    print("selftest = pass")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="refbuf and pulsegen testbench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="tt, ss, ff or all")
    parser.add_argument("--wires", default="single", choices=("single", "double"))
    parser.add_argument("--run-dir", default="/tmp/hawq_refpulse/bench")
    parser.add_argument("--quick", action="store_true", help="nominal case only")
    parser.add_argument("--selftest", action="store_true")
    parser.add_argument("--detail", action="store_true", help="print the figures of every run")
    args = parser.parse_args()

    if args.selftest:
        selftest()
        return 0

    run_dir = Path(args.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")

    names = list(corners()) if args.corner == "all" else [args.corner]
    for corner in names:
        out, res = run_corner(corner, args.wires, run_dir, args.quick)
        print(f"* corner {corner}, wires {args.wires}, schematic, deck {run_dir}/{corner}_*.cir")
        if args.detail:
            for name, fig in res.items():
                print(f"*   {name}: " + " ".join(f"{k}={v:.3f}" for k, v in fig.items()))
        for key, value in out.items():
            print(f"{corner}.{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
