#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_logic_bench.py: compile and run the logic testbench in Icarus
# -----------------------------------------------------------------------------

import argparse
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BENCH = HERE / "hawq_logic_tb.sv"
FIGURES = ("checks", "failures", "unknown_outputs", "lor_cycles", "bandwidth_mhz")


def parse_figures(text):
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the hawq_logic testbench.")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl",
                        help="folder of the RTL to test")
    parser.add_argument("--seed", type=int, default=17, help="seed of the detector noise")
    args = parser.parse_args()

    sources = sorted(args.rtl.glob("*.sv"))
    if not sources:
        print(f"no RTL found in {args.rtl}")
        return 2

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
        sim_run = subprocess.run(["vvp", "-n", str(image), f"+seed={args.seed}"],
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
    if failures or figures["unknown_outputs"]:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
