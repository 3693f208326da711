#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_lock.py: lock transient of the closed-loop run
# ---------------------------------------------------------------------------
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def main(run_folder, target):
    folder = pathlib.Path(run_folder)
    data = np.loadtxt(folder / "lock.csv", delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"{folder / 'lock.csv'} holds no lock transient")
    facts = dict(line.split(" = ") for line in (folder / "command.log").read_text().splitlines()
                 if " = " in line)
    starts, phases = data[:, 0] * 1e9, data[:, 1] * 1e12

    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(starts, phases, marker=".", linewidth=1)
    if "step_ns" in facts:
        step = float(facts["step_ns"])
        axis.axvline(step, color="grey", linestyle=":", label="reference phase step")
        if "lock_ns" in facts:
            axis.axvline(step + float(facts["lock_ns"]), color="green", linestyle="--",
                         label=f"settled within 2 ps ({float(facts['lock_ns']):.1f} ns)")
    if "code_step_ns" in facts:
        axis.axvline(float(facts["code_step_ns"]), color="purple", linestyle="-.", label="main code one LSB up")
    if "step_ns" in facts or "code_step_ns" in facts:
        axis.legend(loc="lower right", fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("mean phase of 8 edges against\nthe reference without its delays (ps)")
    axis.set_title(f"Closed loop on transistors, corner {folder.name}", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
