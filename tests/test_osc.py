# ---------------------------------------------------------------------------
# test_osc.py: measurements and figures of the ring oscillator bench
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import osc  # noqa: E402

CASES = Path(__file__).parent / "cases"
GHZ = 1e9
PS = 1e-12

# Rows of a linear base DAC, 1 MHz a code, whose middles sit 0.6 GHz apart
SLOPE = 1e6
BASES = 1.0e9 + 0.6e9 * np.arange(osc.BANDS)

SUPPLY = {
    "nominal":   4.00e9,
    "high":      4.02e9,
    "low":       3.99e9,
    "faster":    4.04e9,
    "slower":    3.97e9,
    "iring":     2.5e-3,
    "start_low": 3.2e-9,
}


def tone(name, first_ps, period_ps, periods):
    return {
        f"{name}_first":  first_ps * PS,
        f"{name}_second": (first_ps + period_ps) * PS,
        f"{name}_last":   (first_ps + periods * period_ps) * PS,
    }


def linear_table():
    return BASES[:, None] + SLOPE * np.array(osc.CODES, dtype=float)


def band_table(low, high, middle=None):
    """A table from the lowest and highest frequency of each band, in GHz."""
    low, high = np.array(low) * GHZ, np.array(high) * GHZ
    middle = (low + high) / 2 if middle is None else np.array(middle) * GHZ
    return np.column_stack((low, middle, high))


def even_bands():
    """Bands 1 GHz wide every 0.5 GHz, so that adjacent bands overlap by half."""
    low = 2.0 + 0.5 * np.arange(osc.BANDS)
    return low, low + 1.0


# ---------------------------------------------------------------------------
# Window frequency
# ---------------------------------------------------------------------------

def test_frequency_of_a_clean_tone():
    values = tone("w", 1100, 250, 6)
    assert osc.window_frequency(values, "w", 1000, 3000, "run") == pytest.approx(4.0e9, rel=1e-12)


def test_frequency_is_taken_over_the_whole_window():
    values = tone("w", 1100, 250, 6)
    values["w_second"] += 3 * PS
    assert osc.window_frequency(values, "w", 1000, 3000, "run") == pytest.approx(4.0e9, rel=1e-12)


@pytest.mark.parametrize("values", [
    tone("w", 950, 250, 6),
    tone("w", 1100, 250, 8),
    tone("w", 1100, 250, 1),
    dict(tone("w", 1100, 250, 6), w_second=1000 * PS),
    dict(tone("w", 1100, 250, 6), w_second=1380 * PS),
    dict(tone("w", 1100, 250, 6), w_first=float("nan")),
])
def test_bad_crossings_fail(values):
    with pytest.raises(osc.BenchError):
        osc.window_frequency(values, "w", 1000, 3000, "run")


@pytest.mark.parametrize("missing", ["w_first", "w_second", "w_last"])
def test_missing_crossing_fails(missing):
    values = tone("w", 1100, 250, 6)
    del values[missing]
    with pytest.raises(osc.BenchError):
        osc.window_frequency(values, "w", 1000, 3000, "run")


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def test_startup_time_is_the_threshold_crossing():
    values = {"s_peak": 0.07, "s_before": 0.066, "s_up": 2.5e-9}
    assert osc.startup_time(values, "s", "run") == 2.5e-9


@pytest.mark.parametrize("values", [
    {"s_peak": 0.04, "s_before": 0.04, "s_up": 2.5e-9},
    {"s_peak": 0.30, "s_before": 0.25, "s_up": 2.5e-9},
    {"s_peak": 0.30, "s_before": 0.35, "s_up": 2.5e-9},
    {"s_peak": 0.30, "s_before": 0.30},
    {"s_before": 0.30, "s_up": 2.5e-9},
    {"s_peak": float("nan"), "s_before": 0.30, "s_up": 2.5e-9},
])
def test_a_ring_that_did_not_start_or_settle_fails(values):
    with pytest.raises(osc.BenchError):
        osc.startup_time(values, "s", "run")


# ---------------------------------------------------------------------------
# Code and band
# ---------------------------------------------------------------------------

def concave(code):
    return 3.5e9 + 1.5e6 * code - 400.0 * code ** 2


@pytest.mark.parametrize("code", [90, 342, 700, 1000])
def test_code_on_a_concave_row(code):
    row = np.array([concave(point) for point in osc.CODES])
    assert osc.code_for(row, concave(code)) == pytest.approx(code, abs=1e-6)


def test_code_on_a_falling_row():
    row = 5.0e9 - SLOPE * np.array(osc.CODES, dtype=float)
    assert osc.code_for(row, 4.7e9) == pytest.approx(300, abs=1e-6)


@pytest.mark.parametrize("code", [-150, 1100])
def test_code_beyond_the_dac_is_not_clipped(code):
    row = 3.5e9 + SLOPE * np.array(osc.CODES, dtype=float)
    assert osc.code_for(row, 3.5e9 + SLOPE * code) == pytest.approx(code, abs=1e-6)


@pytest.mark.parametrize("roots, code", [((-50, 1000), 1000), ((20, 1100), 20)])
def test_of_two_codes_the_one_nearer_the_middle(roots, code):
    row = np.array([4.0e9 + 200.0 * (point - roots[0]) * (point - roots[1]) for point in osc.CODES])
    assert osc.code_for(row, 4.0e9) == pytest.approx(code, abs=1e-6)


def test_target_above_a_row_peak_gives_nan():
    row = np.array([4.3e9, 4.55e9, 4.3e9])
    assert np.isnan(osc.code_for(row, 4.8e9))


@pytest.mark.parametrize("target, band", [(1.0e9, 0), (3.2e9, 3), (4.0e9, 4), (4.8e9, 5), (20e9, 15)])
def test_band_nearest_the_target(target, band):
    assert osc.band_choice(linear_table(), target) == band


def test_band_is_chosen_by_its_middle_code():
    table = band_table([3.0, 3.9, 4.5], [3.6, 4.7, 5.3], [3.3, 4.3, 4.9])
    assert osc.band_choice(table, 4.0e9) == 1
    assert osc.band_choice(table, 4.5e9) == 1


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_range_and_band_figures():
    low, high = even_bands()
    out = osc.figures(band_table(low, high), SUPPLY, 0.7)
    assert out["fmin_ghz"] == pytest.approx(2.0)
    assert out["fmax_ghz"] == pytest.approx(10.5)
    assert out["band_3_lo_ghz"] == pytest.approx(3.5)
    assert out["band_3_mid_ghz"] == pytest.approx(4.0)
    assert out["band_3_hi_ghz"] == pytest.approx(4.5)
    assert out["overlap_pct"] == pytest.approx(50)


@pytest.mark.parametrize("raise_early, raise_late, least", [(0.2, 0.1, 30), (0.1, 0.2, 30), (0.6, 0.0, -10)])
def test_overlap_is_the_least_of_adjacent_bands(raise_early, raise_late, least):
    low, high = even_bands()
    low[3] += raise_early
    low[12] += raise_late
    assert osc.figures(band_table(low, high), SUPPLY, 0.7)["overlap_pct"] == pytest.approx(least)


def test_overlap_is_a_share_of_the_wider_band():
    low, high = even_bands()
    high[5] -= 0.2
    assert osc.figures(band_table(low, high), SUPPLY, 0.7)["overlap_pct"] == pytest.approx(30)


@pytest.mark.parametrize("early, late", [(0.20, 0.25), (0.25, 0.20)])
def test_dac_span_is_the_least_of_all_bands(early, late):
    middle = 2.0 + 0.5 * np.arange(osc.BANDS)
    share = np.full(osc.BANDS, 0.3)
    share[2], share[13] = early, late
    table = band_table(middle * (1 - share / 2), middle * (1 + share / 2), middle)
    assert osc.figures(table, SUPPLY, 0.7)["dac_span_pct"] == pytest.approx(20)


@pytest.mark.parametrize("early, late", [(0.03, 0.08), (0.08, 0.03)])
def test_band_steps_are_the_least_and_largest_between_middles(early, late):
    middle = 2.0 * 1.05 ** np.arange(osc.BANDS)
    middle[4:] *= (1 + early) / 1.05
    middle[11:] *= (1 + late) / 1.05
    table = band_table(middle * 0.85, middle * 1.15, middle)
    out = osc.figures(table, SUPPLY, 0.7)
    assert out["band_step_min_pct"] == pytest.approx(3)
    assert out["band_step_max_pct"] == pytest.approx(8)


def test_headroom_takes_the_nearer_end_of_the_dac():
    out = osc.figures(linear_table(), SUPPLY, 0.7)
    assert out["headroom_3p2_codes"] == pytest.approx(400, abs=1e-6)
    assert out["headroom_4p0_codes"] == pytest.approx(423, abs=1e-6)
    assert out["headroom_4p8_codes"] == pytest.approx(223, abs=1e-6)


def test_headroom_of_an_unreachable_target():
    table = linear_table()
    table[5] = [4.3e9, 4.55e9, 4.3e9]
    out = osc.figures(table, SUPPLY, 0.7)
    assert out["headroom_4p8_codes"] == -1024
    assert out["headroom_4p0_codes"] == pytest.approx(423, abs=1e-6)


def test_supply_detune_start_and_power_figures():
    out = osc.figures(linear_table(), SUPPLY, 0.7)
    assert out["supply_ghz_per_v"] == pytest.approx(0.03 / 0.07)
    assert out["detune_span_pct"] == pytest.approx(1.75)
    assert out["startup_low_ns"] == pytest.approx(3.2)
    assert out["power_mw"] == pytest.approx(1.75)


def test_supply_sensitivity_keeps_its_sign():
    falling = dict(SUPPLY, high=3.98e9, low=4.01e9)
    assert osc.figures(linear_table(), falling, 0.7)["supply_ghz_per_v"] == pytest.approx(-0.03 / 0.07)


# ---------------------------------------------------------------------------
# Deck sources
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("detune, word", [(0, 0), (1, 1), (255, 255), (-1, 257), (-63, 319), (-255, 511)])
def test_detune_word(detune, word):
    assert osc.signed(detune) == word


@pytest.mark.parametrize("detune", [256, -256, 1000])
def test_detune_beyond_the_dac_fails(detune):
    with pytest.raises(osc.BenchError):
        osc.signed(detune)


def test_band_and_code_bits_step_at_their_window():
    schedule = osc.Schedule(15, 1023)
    schedule.hold("start", 7500)
    schedule.hold("fast", 2000, band=14, code=1023)
    schedule.hold("slow", 2000, band=14, code=0)
    assert schedule.bit_source("band0", "band", 0) == "Vband0 band0 0 PWL(0 0 1000p {vdd} 7500p {vdd} 7510p 0)"
    assert schedule.bit_source("band1", "band", 1) == "Vband1 band1 0 PWL(0 0 1000p {vdd})"
    assert schedule.bit_source("code9", "code", 9) == "Vcode9 code9 0 PWL(0 0 1000p {vdd} 9500p {vdd} 9510p 0)"
    assert [window[:3] for window in schedule.windows] == [
        ("start", 0, 7500), ("fast", 7500, 9500), ("slow", 9500, 11500)]


def test_detune_bits_carry_the_sign():
    schedule = osc.Schedule(0, 0)
    schedule.hold("start", 7500)
    schedule.hold("faster", 1000, detune=129)
    schedule.hold("slower", 1000, detune=-129)
    schedule.hold("zero", 1000, detune=0)
    sign = "Vdet8 det8 0 PWL(0 0 1000p 0 8500p 0 8510p {vdd} 9500p {vdd} 9510p 0)"
    top = "Vdet7 det7 0 PWL(0 0 1000p 0 7500p 0 7510p {vdd} 9500p {vdd} 9510p 0)"
    magnitude = "Vdet0 det0 0 PWL(0 0 1000p 0 7500p 0 7510p {vdd} 9500p {vdd} 9510p 0)"
    assert schedule.bit_source("det8", "detune", 8) == sign
    assert schedule.bit_source("det7", "detune", 7) == top
    assert schedule.bit_source("det6", "detune", 6) == "Vdet6 det6 0 PWL(0 0 1000p 0)"
    assert schedule.bit_source("det0", "detune", 0) == magnitude


def test_range_bits_hold_the_table_range():
    schedule = osc.Schedule(15, 1023, current=2)
    schedule.hold("start", 7500)
    schedule.hold("low", 1000, range=1)
    assert schedule.bit_source("range1", "range", 1) == "Vrange1 range1 0 PWL(0 0 1000p {vdd} 7500p {vdd} 7510p 0)"
    assert schedule.bit_source("range0", "range", 0) == "Vrange0 range0 0 PWL(0 0 1000p 0 7500p 0 7510p {vdd})"


def test_supply_steps():
    schedule = osc.Schedule(0, 0)
    schedule.hold("start", 7500)
    schedule.hold("high", 1000, scale=1.05)
    schedule.hold("low", 1000, scale=0.95)
    assert schedule.supply_source() == (
        "Vsupply vdd 0 PWL(0 0 1000p {vdd*1.0000} 7500p {vdd*1.0000} 7510p {vdd*1.0500}"
        " 8500p {vdd*1.0500} 8510p {vdd*0.9500})")


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

FINISHED = (CASES / "sine_finished.log").read_text()
MEASURES = "b3_c512_first       =  1.040020e-09\nstart_high_peak     =  3.200000e-01 at=  6.900000e-09\n"


def simulate(monkeypatch, tmp_path, stdout, stop_ps=2500, returncode=0, stderr=""):
    def run(command, cwd, **options):
        assert command == ["ngspice", "-b", "osc_test.cir"] and Path(cwd) == tmp_path
        return subprocess.CompletedProcess(command, returncode, stdout, stderr)
    monkeypatch.setattr(osc.subprocess, "run", run)
    path = tmp_path / "osc_test.cir"
    path.write_text("* deck\n")
    return osc.simulate({}, "osc_test", path, stop_ps)


def test_measures_of_a_finished_run(monkeypatch, tmp_path):
    values = simulate(monkeypatch, tmp_path, FINISHED + MEASURES)
    assert values == {"tran_end": 2.5e-9, "b3_c512_first": 1.04002e-9, "start_high_peak": 0.32}
    assert "b3_c512_first" in (tmp_path / "osc_test.log").read_text()


@pytest.mark.parametrize("stdout, stop_ps, returncode, stderr", [
    (FINISHED + MEASURES, 2600, 0, ""),
    (FINISHED + MEASURES, 2500, 1, ""),
    (FINISHED + MEASURES, 2500, 0, "doAnalyses: TRAN:  Timestep too small; time = 1e-09"),
    ((CASES / "timestep_abort.log").read_text(), 1000, 0, ""),
    (FINISHED.replace("tran_end", "tran_stop"), 2500, 0, ""),
    (FINISHED.replace("2.500000e-09", "2.5.0e-09"), 2500, 0, ""),
    ("", 2500, 0, ""),
])
def test_unfinished_or_garbled_runs_fail(monkeypatch, tmp_path, stdout, stop_ps, returncode, stderr):
    with pytest.raises(osc.BenchError):
        simulate(monkeypatch, tmp_path, stdout, stop_ps, returncode, stderr)


def test_a_value_run_into_other_text_is_not_read(monkeypatch, tmp_path):
    values = simulate(monkeypatch, tmp_path, FINISHED + "b3_c512_first = 1.040020e-09x\n")
    with pytest.raises(osc.BenchError):
        osc.read(values, "b3_c512_first", "osc_test")


# ---------------------------------------------------------------------------
# Whole runs on a model ring
# ---------------------------------------------------------------------------

ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
STARTUP = {"start_high": 2.5e-9, "start_low": 3.5e-9}


def ring_frequency(band, code, detune, scale):
    return 2.0e9 * (1 + 0.08 * band) * (1 + 0.25 * code / 1023) * (1 + 0.01 * detune / 63) * scale ** 0.2


def level(word):
    """A PWL level in units of vdd."""
    match = re.fullmatch(r"0|\{vdd(?:\*([0-9.]+))?\}", word)
    assert match, word
    return 0.0 if word == "0" else float(match.group(1) or 1)


def sources(deck):
    """Breakpoint times in ps and levels of each PWL source, by net."""
    found = {}
    for net, points in re.findall(r"^V\w+ (\w+) 0 PWL\(([^)]*)\)", deck, re.M):
        words = points.split()
        times = np.array([float(word.removesuffix("p")) for word in words[0::2]])
        assert np.all(np.diff(times) > 0), points
        found[net] = (times, np.array([level(word) for word in words[1::2]]))
    return found


def controls(found, time_ps):
    def word(net, bits):
        return sum(int(np.interp(time_ps, *found[f"{net}{bit}"]) > 0.5) << bit for bit in range(bits))
    detune = word("det", 9)
    detune = -(detune & 255) if detune & 256 else detune
    return word("band", 4), word("code", 10), detune, float(np.interp(time_ps, *found["vdd"]))


def model_ngspice(command, cwd, **options):
    """Answers each meas of a deck with the tone of the ring model at that window's controls."""
    deck = (Path(cwd) / command[-1]).read_text()
    found = sources(deck)
    lines = []
    for name, start, stop in re.findall(r"^meas tran (\w+)_first when vd=0 rise=1 from=(\d+)p to=(\d+)p", deck, re.M):
        start, stop = int(start), int(stop)
        held = controls(found, start)
        assert controls(found, stop) == held, name
        period = 1e12 / ring_frequency(*held)
        first = start + period / 3
        cycles = int((stop - first) // period)
        lines += [f"{name}_first = {first * PS:.12e}", f"{name}_second = {(first + period) * PS:.12e}",
                  f"{name}_last = {(first + cycles * period) * PS:.12e}"]
    for name in re.findall(r"^meas tran (\w+)_peak ", deck, re.M):
        lines += [f"{name}_before = 0.29", f"{name}_peak = 0.3", f"{name}_up = {STARTUP[name]:e}"]
    for name in re.findall(r"^meas tran (\w+)_iring ", deck, re.M):
        lines.append(f"{name}_iring = 2.0e-3 from= 1.0e-08 to= 1.2e-08")
    stop = re.search(r"^tran \S+ (\d+)p", deck, re.M).group(1)
    lines.append(f"tran_end = {int(stop) * PS:.12e}")
    return subprocess.CompletedProcess(command, 0, "\n".join(lines) + "\n", "")


def test_table_run_reads_every_band_and_code(monkeypatch, tmp_path):
    monkeypatch.setattr(osc.subprocess, "run", model_ngspice)
    table, start = osc.table_run(ENV, tmp_path)
    expected = [[ring_frequency(band, code, 0, 1.0) for code in osc.CODES] for band in range(osc.BANDS)]
    assert table == pytest.approx(np.array(expected), rel=1e-9)
    assert start == STARTUP["start_high"]


def test_supply_run_reads_each_window(monkeypatch, tmp_path):
    monkeypatch.setattr(osc.subprocess, "run", model_ngspice)
    result = osc.supply_run(ENV, tmp_path, 6, 300)
    expected = {
        "nominal": ring_frequency(6, 300, 0, 1.0),
        "high":    ring_frequency(6, 300, 0, 1 + osc.SUPPLY_STEP),
        "low":     ring_frequency(6, 300, 0, 1 - osc.SUPPLY_STEP),
        "faster":  ring_frequency(6, 300, osc.DETUNE, 1.0),
        "slower":  ring_frequency(6, 300, -osc.DETUNE, 1.0),
    }
    assert {name: result[name] for name in expected} == pytest.approx(expected, rel=1e-9)
    assert result["iring"] == 2.0e-3
    assert result["start_low"] == STARTUP["start_low"]


# ---------------------------------------------------------------------------
# Range and clock
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequencies, setting", [
    ([2.0, 2.8, 3.7, 4.5], 2),
    ([3.4, 5.5, 7.4, 9.0], 0),
    ([1.5, 2.1, 2.9, 3.2], 3),
    ([2.9, 3.3, 4.6, 5.6], 1),
])
def test_range_is_the_lowest_that_reaches_the_threshold(frequencies, setting):
    assert osc.range_choice(np.array(frequencies) * GHZ) == setting


@pytest.mark.parametrize("frequencies", [[2.0, 2.8, 2.7, 4.5], [2.0, 2.8, 3.7], [2.0, float("nan"), 3.7, 4.5]])
def test_bad_range_frequencies_fail(frequencies):
    with pytest.raises(osc.BenchError):
        osc.range_choice(np.array(frequencies) * GHZ)


def test_fastest_clock_of_the_chosen_range():
    ranges = np.array([2.0, 3.0, 4.0, 5.0]) * GHZ
    out = osc.clock_figures(12.8 * GHZ, ranges, 2, linear_table(), SUPPLY)
    top = linear_table()[-1, 2] * 1.01
    assert out["ckl_fastest_ghz"] == pytest.approx(top / 8 / GHZ)
    assert out["ckl_top_ghz"] == pytest.approx(1.6)
    assert out["range_choice"] == 2
    assert out["range1_ghz"] == pytest.approx(3.0)


@pytest.mark.parametrize("ranges, fastest", [([2.0, 3.0, 12.0, 14.0], 1.5), ([2.0, 12.0, 13.0, 14.0], 1.5)])
def test_fastest_clock_counts_the_ranges_that_the_search_visits(ranges, fastest):
    out = osc.clock_figures(16.0 * GHZ, np.array(ranges) * GHZ, 0, linear_table(), SUPPLY)
    assert out["ckl_fastest_ghz"] == pytest.approx(fastest)
    assert out["ckl_top_ghz"] == pytest.approx(2.0)


@pytest.mark.parametrize("ranges, visits", [([2.0, 3.2, 4.0, 5.0], (1, 2)), ([2.0, 3.3, 4.0, 5.0], (1, 0))])
def test_search_visits(ranges, visits):
    assert osc.search_visits(np.array(ranges) * GHZ) == visits


def test_supply_sensitivity_row_takes_the_magnitude():
    falling = dict(SUPPLY, high=3.98e9, low=4.01e9)
    assert osc.figures(linear_table(), falling, 0.7)["supply_sensitivity_ghz_per_v"] == pytest.approx(0.03 / 0.07)
