#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# blocks_crossing.py: divider, detector and output buffer at one crossing
# ---------------------------------------------------------------------------
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import refpulse  # noqa: E402
from hawq import bench, spice  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CELLS = ("div8", "bbpd", "outbuf")
STOP = {"div8": 9e-9, "bbpd": 8e-9, "outbuf": 6e-9}

# Ring-like drive of the divider and the buffer
RING_CM    = 0.45
RING_SWING = 0.17          # each leg, peak
RING_OHMS  = 1000
FAST       = 5.0e9         # highest band edge
SLOW       = 3.1e9         # lowest band edge

# Detector input, as at slow and cold in doc/notes/bbpd_slow_cold_delay.rst
DETECT_CM   = 0.25
DETECT_STEP = 0.0025       # each leg, so 5 mV differential
DETECT_OHMS = 20000


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def ring_legs(name, frequency):
    return (f"Vp{name} src_p{name} 0 SIN({RING_CM} {RING_SWING} {frequency:.4g} 0 0 0)\n"
            f"Vn{name} src_n{name} 0 SIN({RING_CM} {RING_SWING} {frequency:.4g} 0 0 180)\n"
            f"Rp{name} src_p{name} ck{name} {RING_OHMS}\n"
            f"Rn{name} src_n{name} ckb{name} {RING_OHMS}\n")


def div8_body(vdd):
    half = vdd / 2
    return f"""* supply and reset
Vdd   vdd 0 {{vdd}}
Vrst  rst 0 PWL(0 {{vdd}} 1n {{vdd}} 1.02n 0)

* divider at the fastest and the slowest band edge, with its logic loads
{ring_legs("fast", FAST)}Xfast ckfast ckbfast outfast outbfast rst vdd 0 div8
Cfast  outfast  0 1.5f
Cfastb outbfast 0 0.5f
{ring_legs("slow", SLOW)}Xslow ckslow ckbslow outslow outbslow rst vdd 0 div8
Cslow  outslow  0 1.5f
Cslowb outbslow 0 0.5f

.option method=gear maxord=2
.tran 1p {STOP['div8'] * 1e9:g}n 0 2p
.control
run
meas tran fast_a when v(outfast)={half} rise=2
meas tran fast_b when v(outfast)={half} rise=5
meas tran slow_a when v(outslow)={half} rise=2
meas tran slow_b when v(outslow)={half} rise=4
let div8_ratio_fast = (fast_b - fast_a) / 3 * {FAST:g}
let div8_ratio_slow = (slow_b - slow_a) / 2 * {SLOW:g}
print div8_ratio_fast div8_ratio_slow
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""


def bbpd_body(vdd):
    half = vdd / 2
    high, low = DETECT_CM + DETECT_STEP, DETECT_CM - DETECT_STEP
    flips = [(0, high)]
    for number, at in enumerate((1.6e-9, 3.6e-9, 5.6e-9)):
        before = flips[-1][1]
        after = low if before == high else high
        flips += [(at, before), (at + 20e-12, after)]
    plus = " ".join(f"{time:.4g} {level:.4f}" for time, level in flips)
    minus = " ".join(f"{time:.4g} {2 * DETECT_CM - level:.4f}" for time, level in flips)
    return f"""* supply and clock through a driver's resistance
Vdd   vdd 0 {{vdd}}
Vclk  clk_s 0 PULSE(0 {{vdd}} 0.5n 20p 20p 0.98n 2n)
Rclk  clk_s clk 1000

* 5 mV, its sign flipped between clock edges
Vp    src_p 0 PWL({plus})
Vn    src_n 0 PWL({minus})
Rp    src_p inp {DETECT_OHMS}
Rn    src_n inn {DETECT_OHMS}
Cp    inp 0 2f
Cn    inn 0 2f
Xdet  inp inn clk dec decb vdd 0 bbpd
Cdec  dec  0 1f
Cdecb decb 0 1f

.option method=gear maxord=2
.tran 1p {STOP['bbpd'] * 1e9:g}n 0 2p
.control
run
meas tran clock_low  when v(clk)={half} rise=2
meas tran clock_high when v(clk)={half} rise=3
meas tran dec_fall   when v(dec)={half} fall=1 from=2.4n
meas tran dec_rise   when v(dec)={half} rise=1 from=4.4n
meas tran bbpd_dec_low  find v(dec) at=3.4n
meas tran bbpd_dec_high find v(dec) at=5.4n
let bbpd_fall_ps = (dec_fall - clock_low) * 1e12
let bbpd_rise_ps = (dec_rise - clock_high) * 1e12
print bbpd_fall_ps bbpd_rise_ps
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""


def outbuf_body(vdd):
    cycles = 6
    return f"""* supply
Vdd   vdd 0 {{vdd}}

* buffer at the fastest and the slowest band edge into a lane load
Vfast  src_fast 0 SIN({RING_CM} {RING_SWING} {FAST:.4g} 0 0 0)
Rfast  src_fast infast {RING_OHMS}
Xfast  infast outfast vdd 0 outbuf
Clfast outfast 0 40f
Vslow  src_slow 0 SIN({RING_CM} {RING_SWING} {SLOW:.4g} 0 0 0)
Rslow  src_slow inslow {RING_OHMS}
Xslow  inslow outslow vdd 0 outbuf
Clslow outslow 0 40f

.option method=gear maxord=2
.tran 1p {STOP['outbuf'] * 1e9:g}n 0 2p
.control
run
meas tran outbuf_high_fast max v(outfast) from=4n to=6n
meas tran outbuf_low_fast  min v(outfast) from=4n to=6n
meas tran mean_fast avg v(outfast) from=4n to={4e-9 + 10 / FAST:.6e}
meas tran outbuf_high_slow max v(outslow) from=4n to=6n
meas tran outbuf_low_slow  min v(outslow) from=4n to=6n
meas tran mean_slow avg v(outslow) from=4n to={4e-9 + cycles / SLOW:.6e}
let outbuf_duty_fast_pct = 100 * mean_fast / {vdd}
let outbuf_duty_slow_pct = 100 * mean_slow / {vdd}
print outbuf_duty_fast_pct outbuf_duty_slow_pct
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""


BODIES = {"div8": div8_body, "bbpd": bbpd_body, "outbuf": outbuf_body}
FIGURES = {
    "div8":   ("div8_ratio_fast", "div8_ratio_slow"),
    "bbpd":   ("bbpd_fall_ps", "bbpd_rise_ps", "bbpd_dec_low", "bbpd_dec_high"),
    "outbuf": ("outbuf_duty_fast_pct", "outbuf_duty_slow_pct", "outbuf_high_fast", "outbuf_low_fast",
               "outbuf_high_slow", "outbuf_low_slow"),
}


def deck(env, cell, folder):
    """The deck of one cell at the crossing whose header env names."""
    vdd = float(env["SIGNOFF_VDD"])
    text = (f"* {cell} at {env['SIGNOFF_CORNER']}\n"
            f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n\n" + BODIES[cell](vdd))
    path = folder / f"{env['SIGNOFF_CORNER']}_{cell}.cir"
    path.write_text(text)
    return path


def figures(text, names):
    """The named figures that a run printed, each once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        found[name] = value
    return found


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="div8, bbpd and outbuf at one crossing")
    parser.add_argument("crossing", nargs="?", choices=sorted(refpulse.CROSSINGS),
                        help="one crossing; every crossing of the corner's process when left out")
    options = parser.parse_args(argv)
    try:
        corner = bench.environment(CELLS)
        folder = pathlib.Path(corner["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        names = [options.crossing] if options.crossing else refpulse.corner_crossings(corner["SIGNOFF_CORNER"])
        out = {}
        for name in names:
            env = refpulse.crossing_environment(corner, name, folder)
            for cell in CELLS:
                path = deck(env, cell, folder)
                try:
                    text = spice.run(path, path.with_suffix(".log"), STOP[cell])
                except (RuntimeError, ValueError) as error:
                    raise BenchError(f"{name} {cell}: {error}") from None
                found = figures(text, FIGURES[cell])
                out.update(found if options.crossing else {f"{name}_{key}": value for key, value in found.items()})
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main)
