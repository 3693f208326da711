#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_inject.py: phase correction of one pulse against the phase it hits
# ---------------------------------------------------------------------------
# Usage: plot_inject.py INJECT_CURVE.csv TARGET.png
# The CSV is the one that benches/inject.py writes (source, phase, correction).
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

STYLES = {"up": dict(marker="^", linestyle="none", label="reference above f/8"),
          "down": dict(marker="v", linestyle="none", label="reference below f/8"),
          "fit": dict(marker="", linestyle="-", color="black", label="Fourier fit")}


def read(path):
    """Rows of the curve by source, each as (phase, correction) lists in degrees."""
    found = {}
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path} holds no samples")
    for row in rows:
        try:
            phase, value = float(row["pulse_phase_deg"]), float(row["correction_deg"])
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"{path}: garbled row {row}") from None
        if row["source"] not in STYLES:
            raise SystemExit(f"{path}: unknown source {row['source']!r}")
        found.setdefault(row["source"], ([], []))
        found[row["source"]][0].append(phase)
        found[row["source"]][1].append(value)
    missing = [name for name in STYLES if name not in found]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    return found


def main(source, target):
    curves = read(source)
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=72)
    for name, (phases, values) in curves.items():
        if name == "fit":
            order = sorted(range(len(phases)), key=phases.__getitem__)
            phases, values = [phases[i] for i in order], [values[i] for i in order]
        axis.plot(phases, values, **STYLES[name], markersize=4)
    axis.set_xlabel("phase of the ring at the pulse (degrees of the output)")
    axis.set_ylabel("correction of one pulse (degrees)")
    axis.set_title("Injection into the main ring at tt (make inject, schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_inject.py INJECT_CURVE.csv TARGET.png")
    main(sys.argv[1], sys.argv[2])
