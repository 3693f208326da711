#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_logic_bench.py: compile and run the logic testbench in Icarus
# -----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BENCH = HERE / "hawq_logic_tb.sv"
sys.path.insert(0, str(HERE))

import loop_gains  # noqa: E402

FIGURES = ("checks", "failures", "unknown_outputs", "lor_cycles", "bandwidth_mhz", "bandwidth_linear_mhz",
           "walk_rms_ps", "walk_triple_rms_ps", "walk_drops")


def parse_figures(text):
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    return figures


def worst_walk(rows):
    """Corner whose walk is the most LSB of correction a period, with its walk and DAC gain."""
    def walk(row):
        return loop_gains.sigma_walk(row["ring_white_s2hz"], row["ring_flicker_s2hz2"]) * 1e12

    def lsb_walk(corner):
        row = rows[corner]
        return walk(row) / loop_gains.ps_per_lsb(row["dac_gain_mhz_per_lsb"] * 1e6)

    corner = max(sorted(rows), key=lsb_walk)
    row = rows[corner]
    typed = row["sigma_walk_ps"]
    if not math.isclose(typed, walk(row), rel_tol=2e-3):
        raise loop_gains.WalkFileError(f"{corner}: sigma_walk_ps {typed} does not follow from its noise "
                                       f"({walk(row):.4f})")
    return corner, typed, row["dac_gain_mhz_per_lsb"] * 1e6 / loop_gains.F_OUT


def rtl_shift(rtl, name):
    """Default of a gain shift in the logic's top, as the bench's DUT takes it."""
    text = (rtl / "hawq_logic.sv").read_text()
    found = re.findall(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*,", text)
    if len(found) != 1:
        raise ValueError(f"{rtl / 'hawq_logic.sv'}: {len(found)} defaults of {name}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Run the hawq_logic testbench.")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl",
                        help="folder of the RTL to test")
    parser.add_argument("--seed", type=int, default=17, help="seed of the detector noise")
    parser.add_argument("--walks", type=pathlib.Path, default=loop_gains.WALK_FILE,
                        help="fitted walk of the replica at each corner")
    args = parser.parse_args()

    try:
        corner, walk_ps, walk_gain = worst_walk(loop_gains.read_walks(args.walks))
    except (OSError, loop_gains.WalkFileError) as error:
        print(f"no usable fitted walk: {error}")
        return 2
    print(f"worst corner {corner}: walk {walk_ps} ps a reference period, {walk_gain:.4e} of frequency a LSB")

    sources = sorted(args.rtl.glob("*.sv"))
    if not sources:
        print(f"no RTL found in {args.rtl}")
        return 2

    # Linearised loop with its latency at the worst corner, for the bench to compare
    try:
        kp = 2.0 ** (rtl_shift(args.rtl, "KpShiftTrack") - loop_gains.FRACTION)
        ki = 2.0 ** (rtl_shift(args.rtl, "KiShiftTrack") - loop_gains.FRACTION)
        step = loop_gains.ps_per_lsb(walk_gain * loop_gains.F_OUT)
        fitted = loop_gains.with_latency(kp, ki, walk_ps, step)
        triple = loop_gains.with_latency(kp, ki, 3 * walk_ps, step)
    except (OSError, ValueError) as error:
        print(f"no linearised loop: {error}")
        return 2
    print(f"linearised loop: {fitted['bandwidth_mhz']:.3f} MHz, {fitted['error_ps']:.2f} ps rms, "
          f"{triple['error_ps']:.2f} ps rms at three times the walk")

    with tempfile.TemporaryDirectory(prefix="hawq_logic_", dir="/tmp") as work:
        image = pathlib.Path(work) / "hawq_logic_tb.vvp"

        # Compile
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), str(BENCH)] + [str(s) for s in sources],
            capture_output=True, text=True)
        sys.stdout.write(compile_run.stdout + compile_run.stderr)
        if compile_run.returncode != 0:
            print("compilation failed")
            return 2

        # Simulate
        sim_run = subprocess.run(["vvp", "-n", str(image), f"+seed={args.seed}", f"+walk_ps={walk_ps}",
                                  f"+walk_gain={walk_gain}", f"+walk_corner={corner}",
                                  f"+table_bandwidth={fitted['bandwidth_mhz']}",
                                  f"+table_error={fitted['error_ps']}",
                                  f"+table_error_triple={triple['error_ps']}"],
                                 capture_output=True, text=True, cwd=work)
        sys.stdout.write(sim_run.stdout + sim_run.stderr)

    figures = parse_figures(sim_run.stdout)
    missing = [name for name in FIGURES if name not in figures]
    if sim_run.returncode != 0 or missing:
        print(f"bench did not finish, missing figures: {' '.join(missing)}")
        return 2

    checks = int(figures["checks"])
    failures = int(figures["failures"])
    print(f"{checks - failures} passed, {failures} failed")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")

    # A finished bench exits 0 whatever it found, because its failures and
    # unknown outputs are figures that the logic rows judge. Exiting 1 here
    # turns a planted fault's failures into a run that gave no value.
    return 0


if __name__ == "__main__":
    sys.exit(main())
