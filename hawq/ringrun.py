# ---------------------------------------------------------------------------
# ringrun.py: ring tuning runs with stepped band and code
# ---------------------------------------------------------------------------
import pathlib

import numpy as np

from hawq import measure, spice, waves

SETTLED_SHARE = 0.4        # the first part of a segment is left to settle
START = 4e-9               # power-up; the ring may start in an overtone first
RAMP = 1e-9                # supply and enable ramp from zero
KICK_AT = 1.5e-9           # after the ramp, before the first measured segment
KICK_AMPS = 100e-6         # 3 fC, some 50 mV on a ring node
LEAST_SWING = 0.1          # V, differential peak to peak of a running ring
RANGE = 1                  # current range, near nominal


def bit_sources(name, width, values, segment, vdd_name="vdd"):
    """PWL sources that hold each bit of a bus at its value in every segment."""
    lines = []
    for bit in range(width):
        points = []
        for index, value in enumerate(values):
            level = f"{{{vdd_name}}}" if (int(value) >> bit) & 1 else "0"
            start = index * segment
            points += [f"{start + 1e-12:.6e} {level}", f"{start + segment:.6e} {level}"]
        lines.append(f"V{name}{bit} {name}{bit} 0 PWL(0 {points[0].split()[1]} {' '.join(points)})")
    return lines


def tuning_deck(folder, header, netlist, steps, segment, vdd_scale=None):
    """A deck of the ring with the replica's loads, one segment per (band, code, det)."""
    bands = [band for band, _, _ in steps]
    codes = [code for _, code, _ in steps]
    detunes = [det for _, _, det in steps]
    # The supply ramps up from zero and the run starts from zero with uic,
    # because the operating point of the ring and its loads failed at ff.
    scales = vdd_scale or [1] * len(steps)
    points = " ".join(f"{max(i * segment + 1e-12, RAMP):.6e} {{vdd*{s}}} {(i + 1) * segment:.6e} {{vdd*{s}}}"
                      for i, s in enumerate(scales))
    supply = f"PWL(0 0 {points})"
    stop = len(steps) * segment
    lines = [
        "ring tuning, stepped band, code and detune",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply, enable and control buses",
        f"Vdd vdd 0 {supply}",
        f"Ven en 0 PWL(0 0 {RAMP:.6e} {{vdd}})",
        *bit_sources("range", 2, [RANGE] * len(steps), segment),
        *bit_sources("band", 4, bands, segment),
        *bit_sources("code", 10, codes, segment),
        *bit_sources("det", 9, detunes, segment),
        "",
        "* ring with the loads it has in the IP",
        "Xbias nbias pbias en vdd 0 bias",
        "Xring 0 0 0 0 ip in qp qn tapp tapn range1 range0 band3 band2 band1 band0 code9 code8 code7",
        "+ code6 code5 code4 code3 code2 code1 code0 det8 det7 det6 det5 det4 det3 det2 det1 det0 0 en",
        "+ nbias pbias vdd 0 ring",
        "Xbuf_0 ip ck0 vdd 0 outbuf",
        "Xbuf_90 qp ck90 vdd 0 outbuf",
        "Xbuf_180 in ck180 vdd 0 outbuf",
        "Xbuf_270 qn ck270 vdd 0 outbuf",
        "Cl_0 ck0 0 40f",
        "Cl_90 ck90 0 40f",
        "Cl_180 ck180 0 40f",
        "Cl_270 ck270 0 40f",
        "Xdiv ip in ckl cklb 0 vdd 0 div8",
        "Xbbpd tapp tapn 0 dec decb vdd 0 bbpd",
        "",
        "* A charge kick once the supply is up stands in for the noise that starts",
        "* the ring. An initial imbalance was lost in the supply ramp at ss.",
        f"Ikick 0 ip PULSE(0 {KICK_AMPS} {KICK_AT:.6e} 10p 10p 20p 1)",
        ".option method=trap",
        ".control",
        "save v(ip) v(in) i(vdd)",
        f"tran 1p {stop:.6e} 0 2p uic",
        f"wrdata {folder / 'tuning.txt'} v(ip) v(in) i(vdd)",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        ".endc",
        ".end",
    ]
    path = pathlib.Path(folder) / "tuning.cir"
    path.write_text("\n".join(lines) + "\n")
    return path, stop


def tune(folder, header, netlist, steps, segment=3e-9, vdd_scale=None):
    """Frequency in Hz and supply current in A of each (band, code, det) step.

    A start-up segment at the first step's controls comes before the steps
    and is not measured.
    """
    folder = pathlib.Path(folder)
    lead = int(round(START / segment))
    steps = [steps[0]] * lead + list(steps)
    if vdd_scale:
        vdd_scale = [vdd_scale[0]] * lead + list(vdd_scale)
    deck, stop = tuning_deck(folder, header, netlist, steps, segment, vdd_scale)
    spice.run(deck, folder / "tuning.log", stop)
    time, data = waves.read_wrdata(folder / "tuning.txt", ["ip", "in", "idd"])
    return segments(time, data, steps, segment, lead)


def segments(time, data, steps, segment, lead):
    """Frequency and supply current over the settled part of each segment."""
    differential = data["ip"] - data["in"]
    edges = measure.crossings(time, differential, 0.0, "rise")
    frequencies, currents = [], []
    for index in range(lead, len(steps)):
        start = (index + SETTLED_SHARE) * segment
        end = (index + 1) * segment
        keep = (time >= start) & (time < end)
        # A ring held at its metastable point still crosses zero on noise,
        # so the swing is checked before the edges are counted.
        swing = np.ptp(differential[keep]) if np.any(keep) else 0.0
        window = edges[(edges >= start) & (edges < end)]
        if swing < LEAST_SWING or len(window) < 3:
            raise RuntimeError(f"ring step {steps[index]} gave {len(window)} edges and "
                               f"{swing * 1e3:.1f} mV of swing: it does not oscillate")
        frequencies.append(measure.frequency(window))
        currents.append(float(np.mean(data["idd"][keep])))
    return np.array(frequencies), np.array(currents)


def code_for(frequencies, codes, target):
    """The code at which a quadratic through the measured points meets the target."""
    fit = np.polynomial.Polynomial.fit(codes, frequencies, min(2, len(codes) - 1))
    roots = [root.real for root in (fit - target).roots() if abs(root.imag) < 1e-9]
    roots = [root for root in roots if -64 <= root <= 1087]
    if not roots:
        return None
    middle = np.mean(codes)
    return int(round(min(roots, key=lambda root: abs(root - middle))))


def band_for(folder, header, netlist, target, count=16):
    """The band whose middle code comes nearest the target, from a few bands.

    Five bands spread over the bank give a table through which the band is
    interpolated; that band and its neighbours are then measured.
    """
    spread = sorted({0, count // 4, count // 2, 3 * count // 4, count - 1})
    coarse, _ = tune(folder, header, netlist, [(band, 512, 0) for band in spread], segment=2e-9)
    order = np.argsort(coarse)
    guess = int(round(np.interp(np.log(target), np.log(coarse[order]), np.array(spread)[order])))
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < count]
    fine, _ = tune(folder, header, netlist, [(band, 512, 0) for band in near], segment=2e-9)
    faster = 1 if coarse[-1] > coarse[0] else -1
    return near[int(np.argmin(np.abs(fine - target)))], fine[int(np.argmin(np.abs(fine - target)))], faster


def codes_for(folder, header, netlist, target, count=16, tries=3, tolerance=1e-3):
    """The band and base code that put the ring nearest the target frequency.

    The code is read from a quadratic through codes 0, 512 and 1023 of the
    band, then confirmed and corrected by a secant step until the ring is
    within the tolerance. Where it falls outside the DAC, the next band
    towards the target is tried.
    """
    band, middle, faster = band_for(folder, header, netlist, target, count)
    for _ in range(tries):
        codes = [0, 1023]
        ends, _ = tune(folder, header, netlist, [(band, code, 0) for code in codes], segment=3e-9)
        codes.append(512)
        measured = np.append(ends, middle)
        code = code_for(measured, codes, target)
        if code is not None and 0 <= code <= 1023:
            for _ in range(2):
                found, _ = tune(folder, header, netlist, [(band, code, 0)], segment=3e-9)
                if abs(found[0] / target - 1) < tolerance:
                    return band, code
                others = [index for index, other in enumerate(codes) if other != code]
                nearest = min(others, key=lambda index: abs(measured[index] - target))
                slope = (found[0] - measured[nearest]) / (code - codes[nearest])
                codes.append(code)
                measured = np.append(measured, found[0])
                code = int(np.clip(round(code + (target - found[0]) / slope), 0, 1023))
            return band, code
        # Move to the neighbouring band on the side of the target.
        band += faster if target > measured.max() else -faster
        if not 0 <= band < count:
            break
        middle = tune(folder, header, netlist, [(band, 512, 0)], segment=3e-9)[0][0]
    raise RuntimeError(f"{target / 1e9:.3f} GHz lies outside the codes of the bands tried")
