#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cputime.py: CPU time of each bench and corner of a sign-off run
# ---------------------------------------------------------------------------
import pathlib
import re
import sys

FIGURE = re.compile(r"^cpu_minutes = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def cpu_times(run_folder):
    """CPU minutes by (bench, corner), read from each command bench's log."""
    logs = sorted(pathlib.Path(run_folder).glob("spec/*/*/command.log"))
    if not logs:
        raise SystemExit(f"no bench logs under {run_folder}/spec")
    times = {}
    for log in logs:
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise SystemExit(f"{log} holds {len(found)} cpu_minutes figures, not one")
        times[(log.parts[-3], log.parts[-2])] = float(found[0])
    return times


def main(run_folder):
    times = cpu_times(run_folder)
    print("CPU time of each bench and corner (minutes):")
    for (bench, corner), minutes in times.items():
        print(f"  {bench:8s} {corner:4s} {minutes:8.2f}")
    print(f"  {'total':13s} {sum(times.values()):8.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hawq")
