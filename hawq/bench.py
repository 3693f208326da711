# ---------------------------------------------------------------------------
# bench.py: what every sign-off bench script shares
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import resource
import signal
import sys

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")


class BenchError(Exception):
    pass


def environment(cells, names=NAMES):
    """The sign-off variables a bench needs, checked.

    Raises BenchError when one is missing or empty, when SIGNOFF_VDD is not a
    positive voltage, or when the netlist lacks a subcircuit of ``cells``.
    """
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    if "SIGNOFF_VDD" in env:
        try:
            vdd = float(env["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD '{env['SIGNOFF_VDD']}' is not a number") from None
        if not (math.isfinite(vdd) and vdd > 0):
            raise BenchError(f"SIGNOFF_VDD {vdd} is not a positive voltage")
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text().lower()
    for cell in cells:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", netlist, re.M):
            raise BenchError(f"netlist {env['SIGNOFF_NETLIST']} has no subcircuit {cell}")
    return env


def cpu_report():
    """CPU minutes of the bench's simulators, printed however the bench ends."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}", flush=True)


def run(main, name=None, errors=()):
    """Run a bench's main and exit with its status, printing the CPU time last.

    A time-out ends the bench with SIGTERM; the CPU time is still printed.
    An exception of the types in ``errors`` ends the bench with its message,
    prefixed by ``name``.
    """
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
    try:
        try:
            status = main()
        except errors as error:
            raise SystemExit(f"{name}: {error}")
    finally:
        cpu_report()
    sys.exit(status)
