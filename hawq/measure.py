# ---------------------------------------------------------------------------
# measure.py: edge, phase, lock and power measurements
# ---------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np


class CycleSlip(ValueError):
    """An output edge missing, added or moved by half an output period or more.

    ``time`` and ``period`` give the start time and index (into the reference
    edges) of the period where the slip shows. ``times`` and ``phases`` hold
    the mean phases of the complete periods before it.
    """

    def __init__(self, message, time, period, times, phases):
        super().__init__(message)
        self.time = time
        self.period = period
        self.times = times
        self.phases = phases


class Lock(NamedTuple):
    time: float
    final: float


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which ``v`` crosses ``level``, interpolated linearly.

    ``edge`` is "rise", "fall" or "both". A sample exactly at the level
    counts as above it, so a rise ends on it and a fall starts from it.
    """
    t, v = _samples(t, v, "t", "v", minimum=2)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge '{edge}' is not rise, fall or both")
    if not math.isfinite(level):
        raise ValueError(f"level {level} is not finite")

    offset = v - level
    high = offset >= 0
    if edge == "rise":
        index = np.nonzero(~high[:-1] & high[1:])[0]
    elif edge == "fall":
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    else:
        index = np.nonzero(high[:-1] != high[1:])[0]

    before, after = offset[index], offset[index + 1]
    return t[index] + (t[index + 1] - t[index]) * before / (before - after)


def frequency(edges):
    """Mean frequency in hertz from the times of successive rising edges."""
    edges = checked_edges(edges, "edges", minimum=2)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def mean_phases(ref_edges, out_edges, ratio=8, drift=None):
    """Mean phase of the output edges in each complete reference period.

    Slot i of period k is the ideal edge time r_k + i * (r_k+1 - r_k) / ratio.
    The first output edge at or after r_0 sets the branch: it takes the slot
    it lies in, so its offset is between 0 and one output period. Every later
    edge takes the next slot, so the phase is unwrapped and a slow drift
    through the wrap point gives no jump. The phase of a period is the mean
    offset, in seconds, of the edges in its ``ratio`` slots.

    Returns the start times of the complete periods and their phases. A
    period cut by the end of the data is left out.

    A slip raises CycleSlip (a ValueError) carrying the time of the period
    where it shows and the phases measured before it. A slip is reported
    where an edge is offset by half an output period or more from the edge
    before it or from the same slot of the previous period, which is what
    the window of a period holding other than ``ratio`` edges looks like
    once the window follows the phase. An output that stops while the
    reference runs on is a slip, and so is a reference period that differs
    from the one before by half an output period or more (a missing or
    extra reference edge).

    A beat slower than half an output period per reference period is
    returned as phase; give ``drift`` (in output periods) to also raise
    once a period's phase moves that far from the first period's.
    """
    ref = checked_edges(ref_edges, "reference edges", minimum=2)
    out = checked_edges(out_edges, "output edges", minimum=0)
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise ValueError(f"ratio {ratio} is not a positive integer")
    if drift is not None and not drift > 0:
        raise ValueError(f"drift {drift} is not positive")

    # Slots
    count = len(ref) - 1
    lengths = np.repeat(np.diff(ref) / ratio, ratio)
    ideal = np.repeat(ref[:-1], ratio) + np.tile(np.arange(ratio), count) * lengths
    end = max(ref[-1], out[-1]) if len(out) else ref[-1]

    # Branch
    out = out[out >= ref[0]]
    if len(out) == 0 or out[0] >= ref[-1]:
        raise CycleSlip("no output edge within the reference edges",
                        float(ref[0]), 0, np.empty(0), np.empty(0))
    first = int(np.searchsorted(ideal, out[0], side="right")) - 1
    start = -(-first // ratio) * ratio
    out = out[start - first:]
    ideal, lengths = ideal[start:], lengths[start:]
    filled = min(len(out), len(ideal))
    offsets = out[:filled] - ideal[:filled]

    # Slips, earliest first
    slips = []
    if filled < len(ideal):
        expected = ideal[filled] + (offsets[-1] if filled else 0.0)
        if expected < end - 0.5 * lengths[filled]:
            slips.append((filled, "output edge missing"))
    jump = np.nonzero(np.abs(np.diff(offsets)) >= 0.5 * lengths[1:filled])[0]
    if len(jump):
        slips.append((int(jump[0]) + 1, "edge spacing off by half an output period"))
    moved = np.nonzero(np.abs(offsets[ratio:] - offsets[:-ratio]) >= 0.5 * lengths[ratio:filled])[0]
    if len(moved):
        slips.append((int(moved[0]) + ratio, "phase moved half an output period in one reference period"))
    periods = np.diff(ref)
    changed = np.nonzero(np.abs(np.diff(periods)) >= 0.5 * periods[:-1] / ratio)[0] + 1
    changed = changed[changed * ratio >= start]
    if len(changed):
        slips.append((int(changed[0]) * ratio - start, "reference period changed by half an output period"))

    # Mean phase per period
    complete = filled // ratio
    first_period = start // ratio
    phases = offsets[:complete * ratio].reshape(complete, ratio).mean(axis=1)
    times = ref[first_period:first_period + complete]
    if drift is not None and complete:
        output_period = lengths[:complete * ratio:ratio]
        beyond = np.nonzero(np.abs(phases - phases[0]) > drift * output_period)[0]
        if len(beyond):
            slips.append((int(beyond[0]) * ratio, f"phase drifted beyond {drift} output periods"))

    if slips:
        slot, reason = min(slips)
        period = slot // ratio
        raise CycleSlip(
            f"cycle slip in the reference period at {ref[first_period + period]:.6g} s: {reason}",
            float(ref[first_period + period]), first_period + period,
            times[:period].copy(), phases[:period].copy())
    if complete == 0:
        raise ValueError("no complete reference period with output edges")
    return times.copy(), phases


def lock_time(times, values, tolerance, hold=20, start=0.0):
    """Lock time and final value of a per-cycle figure such as the mean phase.

    Only cycles at or after ``start`` count. The final value is the mean of
    the last ``hold`` cycles. The lock cycle is the first cycle from which
    every cycle to the end lies within ``tolerance`` of the final value, and
    the lock time is its time less ``start``. Raises ValueError when the last
    cycle lies outside the tolerance or fewer than ``hold`` cycles run from
    the lock cycle to the end.
    """
    times, values = _samples(times, values, "times", "values", minimum=1)
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance {tolerance} is not positive")
    if isinstance(hold, bool) or not isinstance(hold, (int, np.integer)) or hold < 1:
        raise ValueError(f"hold {hold} is not a positive integer")

    keep = times >= start
    times, values = times[keep], values[keep]
    if len(values) < hold:
        raise ValueError(f"{len(values)} cycles after start, fewer than the hold of {hold}")

    final = float(values[-hold:].mean())
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise ValueError(
            f"last cycle is {values[-1] - final:.3g} from the final value, "
            f"outside the tolerance of {tolerance:.3g}")
    locked = int(np.nonzero(outside)[0][-1]) + 1 if outside.any() else 0
    if len(values) - locked < hold:
        raise ValueError(
            f"only {len(values) - locked} cycles held after lock at {times[locked]:.6g} s, "
            f"fewer than {hold}")
    return Lock(float(times[locked] - start), final)


def quarter_steps(phases_by_quadrant, period):
    """Steps from each quadrant's phase to the next, in quarter periods.

    Returns four steps, quadrant 0 to 1, 1 to 2, 2 to 3 and 3 back to 0,
    each wrapped into (-2, 2]. Ideal quadrature gives 1 for each.
    """
    phases = np.asarray(phases_by_quadrant, dtype=float)
    if phases.shape != (4,):
        raise ValueError(f"{phases.size} quadrant phases, expected 4")
    if not np.all(np.isfinite(phases)):
        raise ValueError("quadrant phase is not finite")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period} is not positive")

    steps = (np.roll(phases, -1) - phases) / (period / 4)
    return steps - 4 * np.ceil((steps - 2) / 4)


def supply_power(t, current, voltage, t0, t1):
    """Average power in watts delivered by a supply over [t0, t1].

    ``current`` is the ngspice source current, which flows into the positive
    terminal, so a supply that delivers power shows a negative current.
    ``voltage`` is the source voltage, a number or an array on ``t``. The
    power -v*i is integrated by the trapezoidal rule, with its values at the
    window ends interpolated.
    """
    t, current = _samples(t, current, "t", "current", minimum=2)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim and voltage.shape != t.shape:
        raise ValueError(f"{voltage.size} voltage samples for {t.size} time samples")
    if not np.all(np.isfinite(voltage)):
        raise ValueError("voltage is not finite")
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= t0 < t1 <= t[-1] + slack):
        raise ValueError(
            f"window [{t0:.6g}, {t1:.6g}] s is not inside the data "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s")

    power = -np.broadcast_to(voltage, t.shape) * current
    inside = (t > t0) & (t < t1)
    knots = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(knots))
    return float(energy / (t1 - t0))


def worst(values, key=abs):
    """The value with the largest ``key`` (largest magnitude by default)."""
    values = list(values)
    return values[worst_index(values, key)]


def worst_index(values, key=abs):
    """Index of the value with the largest ``key``; the first wins a tie."""
    keys = [float(key(value)) for value in values]
    if not keys:
        raise ValueError("no values to pick the worst from")
    if any(math.isnan(item) for item in keys):
        raise ValueError("a value to pick the worst from is NaN")
    return max(range(len(keys)), key=keys.__getitem__)


def _samples(t, v, t_name, v_name, minimum):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"{t_name} and {v_name} must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"{len(t)} samples of {t_name} against {len(v)} of {v_name}")
    if len(t) < minimum:
        raise ValueError(f"{len(t)} samples, at least {minimum} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{t_name} or {v_name} holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{t_name} does not strictly increase")
    return t, v


def checked_edges(edges, name, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if len(edges) < minimum:
        raise ValueError(f"{len(edges)} {name}, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} do not strictly increase")
    return edges
