# ---------------------------------------------------------------------------
# waves.py: ngspice waveform and log readers
# ---------------------------------------------------------------------------

import io
import math
import re
from pathlib import Path

import numpy as np


class IncompleteRun(ValueError):
    """An ngspice run that aborted, reported an error or stopped short."""


def read_wrdata(path, names):
    """Read an ASCII file written by ngspice's ``wrdata``.

    ``names`` labels the vectors in the order they were written. The layout
    is told by the column count: 2N columns are N pairs of time and value
    (the default), N + 1 columns are one time column and N values
    (``set wr_singlescale``). With one vector both layouts are the same. A
    header line from ``set wr_vecnames`` is accepted and checked.

    Returns the time array and a dict of value arrays keyed by ``names``.
    Raises ValueError for a missing or empty file, a line with the wrong
    column count, a token that is not a finite number, time columns that
    disagree, or time that goes backwards. Of rows with the same time only
    the last is kept.
    """
    names = list(names)
    count = len(names)
    if count == 0:
        raise ValueError("read_wrdata needs at least one vector name")
    if len(set(names)) != count:
        raise ValueError(f"repeated vector names {names}")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()

    # Header and column count
    data = [index for index, line in enumerate(lines) if line.strip()]
    if not data:
        raise ValueError(f"{path}: empty wrdata file")
    header = None
    if not _is_number(lines[data[0]].split()[0]):
        header = data.pop(0)
        if not data:
            raise ValueError(f"{path}: header line but no data")
    columns = len(lines[data[0]].split())
    if columns == 2 * count:
        paired = True
    elif columns == count + 1:
        paired = False
    else:
        raise ValueError(
            f"{path}: {columns} columns for {count} vectors, expected "
            f"{2 * count} (time before each vector) or {count + 1} (wr_singlescale)")
    if header is not None:
        _check_header(path, header + 1, lines[header], columns, paired)

    # Rows
    try:
        table = np.loadtxt(io.StringIO(text), dtype=float, comments=None,
                           skiprows=data[0], ndmin=2)
    except ValueError:
        _find_fault(path, lines, data, columns)
        raise
    if table.shape != (len(data), columns):
        _find_fault(path, lines, data, columns)
        raise ValueError(f"{path}: {table.shape} table, expected {len(data)} rows of {columns}")
    if not np.all(np.isfinite(table)):
        row = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0])
        raise ValueError(f"{path}, line {data[row] + 1}: value is not finite")

    # Time columns
    time = table[:, 0]
    if paired:
        for pair in range(1, count):
            if not np.array_equal(table[:, 2 * pair], time):
                raise ValueError(
                    f"{path}: time column of '{names[pair]}' differs from the first")
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.nonzero(steps < 0)[0][0]) + 1
        raise ValueError(
            f"{path}, line {data[row] + 1}: time {time[row]:.6g} does not "
            f"follow {time[row - 1]:.6g}")

    # A time point printed twice, as at an event's breakpoint, keeps its last
    # row, so that no two samples share a time.
    keep = np.append(steps > 0, True)
    table, time = table[keep], time[keep]

    if paired:
        values = {name: table[:, 2 * index + 1].copy() for index, name in enumerate(names)}
    else:
        values = {name: table[:, index + 1].copy() for index, name in enumerate(names)}
    return time.copy(), values


def check_finished(log_text, stop_time, marker="tran_end"):
    """Raise IncompleteRun unless an ngspice log shows a run that reached its end.

    ngspice on this kit can abort a transient and still exit with status 0,
    and its log does not state the time reached. The deck must therefore print
    the last time point under ``marker`` after the run, for example::

        let tran_end = time[length(time)-1]
        print tran_end

    The log fails on "Timestep too small", an aborted or interrupted
    simulation, a line that starts with "Error" (which includes a failed
    ``meas``), a missing marker, or a marker (the last one, if the deck ran
    several analyses) short of ``stop_time`` by more than the rounding of a
    printed number. Warnings pass.
    """
    if not isinstance(log_text, str):
        raise TypeError("check_finished takes the log's text, not a path")
    if not stop_time > 0:
        raise ValueError(f"stop time {stop_time} is not positive")

    for number, line in enumerate(log_text.splitlines(), start=1):
        for pattern, what in _FAILURES:
            if pattern.search(line):
                raise IncompleteRun(f"ngspice log line {number}, {what}: {line.strip()}")

    reached = None
    marker_line = re.compile(rf"^\s*{re.escape(marker)}\s*=\s*(\S+)", re.IGNORECASE)
    for line in log_text.splitlines():
        match = marker_line.match(line)
        if match:
            if not _is_number(match.group(1)):
                raise IncompleteRun(f"ngspice log: '{line.strip()}' holds no number")
            reached = float(match.group(1))
    if reached is None:
        raise IncompleteRun(f"ngspice log has no '{marker} = ' line, so the end of the run is unknown")
    if reached < stop_time * (1.0 - 1e-5):
        raise IncompleteRun(f"ngspice run stopped at {reached:.6g} s of {stop_time:.6g} s")
    return reached


_FAILURES = [
    (re.compile(r"timestep too small", re.IGNORECASE), "timestep too small"),
    (re.compile(r"\b(aborted|interrupted)\b", re.IGNORECASE), "run aborted"),
    (re.compile(r"^\s*(fatal\s+)?error\b(?!\s*=)", re.IGNORECASE), "error"),
    (re.compile(r"\bfailed!", re.IGNORECASE), "failed measurement"),
    (re.compile(r"\b(segmentation fault|core dumped|out of memory)\b", re.IGNORECASE), "crash"),
]


def _check_header(path, number, line, columns, paired):
    fields = line.split()
    if len(fields) != columns:
        raise ValueError(
            f"{path}, line {number}: header has {len(fields)} names for {columns} columns")
    scales = fields[0::2] if paired else fields[:1]
    if any(scale.lower() != "time" for scale in scales):
        raise ValueError(f"{path}, line {number}: header '{line.strip()}' is not a wrdata header")


def _find_fault(path, lines, data, columns):
    for index in data:
        fields = lines[index].split()
        if len(fields) != columns:
            raise ValueError(
                f"{path}, line {index + 1}: {len(fields)} columns, expected {columns}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise ValueError(
                    f"{path}, line {index + 1}: '{field}' is not a number") from None


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False
