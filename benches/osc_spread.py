#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# osc_spread.py: spread of the ring's frequency against tt
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import sys

from osc import BANDS

CORNERS    = ("ss", "ff")
TARGET_GHZ = 4.0
FIGURE     = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def figures(log):
    """Every figure of one osc log, which holds nothing but `name = number` lines."""
    if not log.is_file():
        raise SystemExit(f"no osc log {log}")
    found = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SystemExit(f"{log}:{number} is not a figure: {line.strip()!r}")
        if match.group(1) in found:
            raise SystemExit(f"{log}:{number} repeats {match.group(1)}")
        found[match.group(1)] = value
    return found


def middle_frequencies(log):
    """Frequency of each band at the middle code, in GHz."""
    found = figures(log)
    names = [f"band_{band}_mid_ghz" for band in range(BANDS)]
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing)}")
    middle = [found[name] for name in names]
    if min(middle) <= 0:
        raise SystemExit(f"{log} holds a band frequency that is not positive")
    return middle


def spreads(run_folder):
    """Spread of ss and ff against tt, in the band nearest 4 GHz and at worst."""
    folder = pathlib.Path(run_folder) / "spec" / "osc"
    typical = middle_frequencies(folder / "tt" / "command.log")
    band = min(range(BANDS), key=lambda index: abs(math.log(typical[index] / TARGET_GHZ)))
    out = {"spread_band": band}
    for corner in CORNERS:
        middle = middle_frequencies(folder / corner / "command.log")
        spread = [100 * (frequency / base - 1) for frequency, base in zip(middle, typical)]
        worst = max(range(BANDS), key=lambda index: abs(spread[index]))
        out[f"spread_{corner}_pct"] = spread[band]
        out[f"spread_{corner}_worst_pct"] = spread[worst]
        out[f"spread_{corner}_worst_band"] = worst
    return out


def main(run_folder):
    out = spreads(run_folder)
    print("Spread of the ring's frequency against tt, middle code:")
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hawq")
