#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_tuning.py: tuning curves of the ring from the osc bench's runs
# ---------------------------------------------------------------------------
# Usage: plot_tuning.py RUN_FOLDER TARGET.png
# RUN_FOLDER is a sign-off run folder holding spec/osc/CORNER/command.log.
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from osc import BANDS  # noqa: E402
from osc_spread import figures  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CODES = (0, 512, 1023)
POINTS = ("lo", "mid", "hi")


def tuning(log):
    """Frequency in GHz at codes 0, 512 and 1023 of every band."""
    found = figures(log)
    names = [[f"band_{band}_{point}_ghz" for point in POINTS] for band in range(BANDS)]
    missing = [name for row in names for name in row if name not in found]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing[:3])}")
    return [[found[name] for name in row] for row in names]


def main(run_folder, target):
    folder = pathlib.Path(run_folder) / "spec" / "osc"
    figure, axes = pyplot.subplots(1, len(CORNERS), figsize=(9.0, 3.4), dpi=72, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for band, row in enumerate(tuning(folder / corner / "command.log")):
            axis.plot(CODES, row, color=pyplot.cm.viridis(band / (BANDS - 1)), linewidth=1)
        axis.axhspan(3.2, 4.8, color="grey", alpha=0.15, label="3.2 to 4.8 GHz")
        axis.set_title(f"{corner}", fontsize=10)
        axis.set_xlabel("base code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(loc="upper left", fontsize=8)
    figure.suptitle("Ring tuning, 16 bands (osc bench, schematic)", fontsize=10)
    figure.tight_layout()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py RUN_FOLDER TARGET.png")
    main(sys.argv[1], sys.argv[2])
