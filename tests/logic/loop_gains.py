#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop_gains.py: replica loop gains from the fitted ring noise
# -----------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import numpy as np
from scipy import optimize

HERE = pathlib.Path(__file__).resolve().parent
WALK_FILE = HERE.parents[1] / "tests" / "cases" / "replica_walk.txt"

F_REF       = 500e6        # Hz
F_OUT       = 4.0e9        # Hz, replica running free at 8 times the reference
FLICKER_LOW = 1e6          # Hz, flicker below the loop bandwidth is tracked by the integral
SIGN_GAIN   = math.sqrt(2 / math.pi)   # slope of a sign decision on a gaussian error
COLUMNS     = ("corner", "ring_white_s2hz", "ring_flicker_s2hz2", "dac_gain_mhz_per_lsb",
               "sigma_walk_ps")
CORNERS     = ("tt", "ss", "ff")
FRACTION    = 16           # fraction bits of the replica's integral
LATENCY     = 6            # reference periods from bbpd A's decision to the replica's code


class WalkFileError(ValueError):
    pass


def read_walks(path=WALK_FILE):
    """Rows of the walk file by corner, every corner present once, every value positive."""
    rows = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != len(COLUMNS):
            raise WalkFileError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        corner = fields[0]
        if corner not in CORNERS or corner in rows:
            raise WalkFileError(f"{path}:{number}: corner {corner!r} unknown or repeated")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise WalkFileError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) and value >= 0 for value in values) or values[2] <= 0:
            raise WalkFileError(f"{path}:{number}: values must be finite, positive gains")
        rows[corner] = dict(zip(COLUMNS[1:], values))
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise WalkFileError(f"{path}: no row for {' '.join(missing)}")
    return rows


def sigma_walk(white, flicker, f_ref=F_REF, low=FLICKER_LOW):
    """Random walk of a free-running ring per reference period, s rms.

    The timing spectrum white / f^2 + flicker / f^3 is a random walk whose
    increments over one period have the variance 2 pi^2 white / f_ref, and
    flicker adds 4 pi^2 flicker / f_ref^2 ln(f_ref / 2 low) above ``low``.
    """
    if white < 0 or flicker < 0 or not 0 < low < f_ref / 2:
        raise ValueError("noise must be positive and the flicker edge below half the reference")
    variance = 2 * math.pi ** 2 * white / f_ref
    variance += 4 * math.pi ** 2 * flicker / f_ref ** 2 * math.log(f_ref / (2 * low))
    return math.sqrt(variance)


def ps_per_lsb(dac_gain_hz, f_out=F_OUT, f_ref=F_REF):
    """Replica phase moved in one reference period by one LSB of code, ps."""
    return dac_gain_hz / f_out / f_ref * 1e12


def linearised(kp_lsb, ki_lsb, walk_ps, step_ps, f_ref=F_REF):
    """Bang-bang loop linearised on its own phase error, without latency.

    The proportional step moves the phase kp_ps a period, and a sign
    decision on an error of rms sigma_e has the gain 0.8 / sigma_e, so the
    loop gain per period is g = 0.8 kp_ps / sigma_e. The walk held by a
    first-order loop of that gain leaves sigma_e = sigma_w / sqrt(2 g), so
    g = 1.28 (kp_ps / sigma_w)^2. The integral adds a second pole, whose
    damping is g / (2 sqrt(g ki / kp)).
    """
    kp_ps = kp_lsb * step_ps
    gain = 2 * SIGN_GAIN ** 2 * (kp_ps / walk_ps) ** 2
    if not 0 < gain < 1:
        raise ValueError(f"loop gain {gain:.3g} a period is outside the linearised range")
    error = walk_ps / math.sqrt(2 * gain)
    damping = gain / (2 * math.sqrt(gain * ki_lsb / kp_lsb))
    return {"gain": gain, "bandwidth_mhz": gain * f_ref / (2 * math.pi) / 1e6,
            "error_ps": error, "damping": damping}


def transfers(gain, ratio, delay, omega):
    """Error over walk and replica over reference of the loop with its latency.

    The phase error grows by the walk each period and falls by the
    correction that the decision of ``delay`` periods before sets, the
    proportional gain plus the integral at ``ratio`` of it a period.
    """
    inverse = np.exp(-1j * np.asarray(omega, dtype=float))
    control = gain * (1 + ratio / (1 - inverse))
    denominator = 1 - inverse + inverse ** (1 + delay) * control
    return inverse / denominator, inverse ** (1 + delay) * control / denominator


def stable(gain, ratio, delay):
    # (1 - x)^2 + gain x^(1 + delay) (1 + ratio - x) in x = 1/z, stable with every root outside the circle
    coefficients = np.zeros(delay + 3)
    coefficients[:3] += (1.0, -2.0, 1.0)
    coefficients[1 + delay] += gain * (1 + ratio)
    coefficients[2 + delay] -= gain
    return bool(np.all(np.abs(np.roots(coefficients[::-1])) > 1))


def error_ratio(gain, ratio, delay, points=8192):
    omega = (np.arange(points) + 0.5) * math.pi / points
    error, _ = transfers(gain, ratio, delay, omega)
    return math.sqrt(float(np.mean(np.abs(error) ** 2)))


def with_latency(kp_lsb, ki_lsb, walk_ps, step_ps, delay=LATENCY, f_ref=F_REF):
    """Loop gain, rms error and bandwidth of the loop with its latency.

    The decision's gain 0.8 / sigma_e and the error that the loop leaves
    at that gain are solved together. Near the latency's stability edge
    the error grows without bound, so a solution always lies below it.
    """
    kp_ps, ratio = kp_lsb * step_ps, ki_lsb / kp_lsb
    edge = 1.0
    while not stable(edge, ratio, delay):
        edge *= 0.98
        if edge < 1e-9:
            raise ValueError("no stable gain for this latency")
    balance = lambda gain: gain - SIGN_GAIN * kp_ps / (walk_ps * error_ratio(gain, ratio, delay))
    gain = optimize.brentq(balance, 1e-9, edge * 0.9999)
    omega = np.linspace(1e-6, math.pi, 20000)
    _, closed = transfers(gain, ratio, delay, omega)
    below = np.nonzero(np.abs(closed) < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("closed loop never falls 3 dB below the Nyquist frequency")
    return {"gain": gain, "error_ps": walk_ps * error_ratio(gain, ratio, delay),
            "bandwidth_mhz": omega[below[0]] * f_ref / (2 * math.pi) / 1e6, "edge": edge}


def main():
    parser = argparse.ArgumentParser(description="Replica loop figures at the fitted noise.")
    parser.add_argument("--kp-shift", type=int, required=True, help="proportional shift, 2^-16 LSB units")
    parser.add_argument("--ki-shift", type=int, required=True, help="integral shift, 2^-16 LSB units")
    parser.add_argument("--scale", type=float, default=1.0, help="noise against the fitted noise")
    args = parser.parse_args()
    kp, ki = 2.0 ** (args.kp_shift - FRACTION), 2.0 ** (args.ki_shift - FRACTION)
    for corner, row in read_walks().items():
        walk = args.scale * sigma_walk(row["ring_white_s2hz"], row["ring_flicker_s2hz2"]) * 1e12
        step = ps_per_lsb(row["dac_gain_mhz_per_lsb"] * 1e6)
        figures = with_latency(kp, ki, walk, step)
        print(f"{corner}: sigma_w {walk:.3f} ps, {step:.3f} ps/LSB, loop gain {figures['gain']:.4f}, "
              f"bandwidth {figures['bandwidth_mhz']:.2f} MHz, error {figures['error_ps']:.1f} ps rms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
