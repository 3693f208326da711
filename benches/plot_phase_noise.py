#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_phase_noise.py: model phase noise of the output by source
# ---------------------------------------------------------------------------
# Usage: plot_phase_noise.py PHASE_NOISE.csv TARGET.png
# The CSV is the one that benches/model.py writes at the worst detune.
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

SOURCES = {"ring_white": "ring devices, white", "ring_flicker": "ring devices, flicker",
           "bias": "bias path", "pulse": "pulse path", "total": "random jitter, total",
           "wander": "wander, replica code steps"}


def read(path):
    """Columns of the CSV as lists of floats, keyed by header."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path} holds no spectrum")
    columns = {}
    for row in rows:
        for name, value in row.items():
            try:
                columns.setdefault(name, []).append(float(value))
            except (TypeError, ValueError):
                raise SystemExit(f"{path}: '{value}' under {name} is not a number") from None
    missing = [name for name in ("frequency_hz", *SOURCES) if name not in columns]
    if missing:
        raise SystemExit(f"{path} lacks the columns {', '.join(missing)}")
    return columns


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py PHASE_NOISE.csv TARGET.png")
    columns = read(sys.argv[1])
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, label in SOURCES.items():
        values = [(f, v) for f, v in zip(columns["frequency_hz"], columns[name]) if math.isfinite(v)]
        total = name == "total"
        # a wider line keeps the bias path in sight under the total
        axes.semilogx([f for f, _ in values], [v for _, v in values], label=label,
                      linewidth=1.2 if total else 3 if name == "bias" else 1,
                      color="black" if total else None,
                      linestyle=":" if name == "wander" else "--" if total else "-")
    axes.set_xlabel("Offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Output phase noise by source at the worst detune, model estimate, tt", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(pathlib.Path(sys.argv[2]))


if __name__ == "__main__":
    main()
