# ---------------------------------------------------------------------------
# test_crossings.py: measurements and figures of the crossings bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402

GHZ = 1e9
PS = 1e-12

HEADER = """* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 125
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.include "signoff/wires_single.sp"
"""


# ---------------------------------------------------------------------------
# Headers
# ---------------------------------------------------------------------------

def write(tmp_path, corner):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return crossings.write_headers({"SIGNOFF_CORNER": corner, "SIGNOFF_HEADER": str(header),
                                    "SIGNOFF_VDD": "0.665"}, tmp_path)


def test_ss_runs_slow_and_cold_and_low_passives(tmp_path):
    cases = write(tmp_path, "ss")
    assert list(cases) == ["slow_cold", "slow_passive"]
    cold = Path(cases["slow_cold"][0]["SIGNOFF_HEADER"]).read_text().splitlines()
    assert ".temp -40" in cold and ".param cscale=1.2" in cold
    assert ".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm" in cold
    passive = Path(cases["slow_passive"][0]["SIGNOFF_HEADER"]).read_text().splitlines()
    assert ".temp 125" in passive and ".param rscale=0.8" in passive and ".param cscale=0.8" in passive
    assert [vdd for _, vdd in cases.values()] == [0.665, 0.665]


@pytest.mark.parametrize("corner", ["tt", "nokit"])
def test_headers_at_a_corner_without_crossings_fail(tmp_path, corner):
    with pytest.raises(crossings.BenchError):
        write(tmp_path, corner)


# ---------------------------------------------------------------------------
# Range choice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequencies, setting", [
    ([2.0, 2.8, 3.7, 4.5], 2),
    ([3.4, 5.5, 7.4, 9.0], 0),
    ([1.5, 2.1, 2.9, 3.2], 3),
    ([2.9, 3.3, 4.6, 5.6], 1),
    ([2.9, 3.29, 4.6, 5.6], 2),
])
def test_range_is_the_lowest_that_reaches_the_threshold(frequencies, setting):
    assert crossings.osc.range_choice(np.array(frequencies) * GHZ) == setting


@pytest.mark.parametrize("frequencies", [
    [2.0, 2.8, 2.7, 4.5],
    [2.0, 2.8, 3.7],
    [2.0, float("nan"), 3.7, 4.5],
    [0.0, 2.8, 3.7, 4.5],
])
def test_bad_range_frequencies_fail(frequencies):
    with pytest.raises(crossings.BenchError):
        crossings.osc.range_choice(np.array(frequencies) * GHZ)


# ---------------------------------------------------------------------------
# Bands that bracket the targets
# ---------------------------------------------------------------------------

def bank_frequency(middle, band):
    """Code 512 of a band on the bank law that the estimate assumes."""
    top = crossings.osc.BANDS - 1
    return middle * (crossings.BANK_RATIO + top - crossings.osc.RANGE_BAND) / (crossings.BANK_RATIO + top - band)


@pytest.mark.parametrize("middle", [3.3e9, 3.8e9, 4.3e9])
@pytest.mark.parametrize("target", [crossings.LOW_TARGET, crossings.HIGH_TARGET])
def test_estimated_pair_brackets_the_target_on_the_bank_law(middle, target):
    band = crossings.band_estimate(middle, target)
    if band < crossings.osc.BANDS - 2 and band > 0:
        assert bank_frequency(middle, band) <= target < bank_frequency(middle, band + 1)


def test_estimate_keeps_a_pair_inside_the_bank():
    assert crossings.band_estimate(1.0e9, crossings.HIGH_TARGET) == crossings.osc.BANDS - 2
    assert crossings.band_estimate(9.0e9, crossings.LOW_TARGET) == 0


def test_bands_of_the_plan_at_a_known_middle():
    assert crossings.plan_bands(3.3e9) == [6, 7, 14, 15]
    assert crossings.plan_bands(4.3e9) == [0, 1, 10, 11]


# ---------------------------------------------------------------------------
# Overlap of the bands measured
# ---------------------------------------------------------------------------

def even_table(bands=(0, 1, 6, 7), first=2.0, step=0.5, width=1.0):
    return {band: ((first + step * band) * GHZ, (first + step * band + width) * GHZ) for band in bands}


def test_overlap_of_even_bands():
    assert crossings.plan_overlap(even_table()) == pytest.approx(50)


@pytest.mark.parametrize("early, late", [(0.2, 0.1), (0.1, 0.2)])
def test_overlap_is_the_least_measured_pair(early, late):
    table = even_table()
    table[1] = (table[1][0] + early * GHZ, table[1][1])
    table[7] = (table[7][0] + late * GHZ, table[7][1])
    assert crossings.plan_overlap(table) == pytest.approx(30)


def test_bands_that_are_not_neighbours_do_not_pair():
    table = even_table(bands=(0, 1, 5, 7))
    table[5] = (9.0 * GHZ, 9.1 * GHZ)
    assert crossings.plan_overlap(table) == pytest.approx(50)


def test_overlap_is_a_share_of_the_wider_band():
    table = even_table()
    table[6] = (table[6][0], table[6][1] - 0.2 * GHZ)
    assert crossings.plan_overlap(table) == pytest.approx(30)


def test_a_gap_gives_a_negative_overlap():
    assert crossings.plan_overlap(even_table(step=1.2)) == pytest.approx(-20)


@pytest.mark.parametrize("table", [
    {},
    even_table(bands=(0, 2, 6)),
    even_table() | {1: (float("nan"), 3.0 * GHZ)},
    even_table() | {7: (6.0 * GHZ, 5.0 * GHZ)},
    [(2.0, 3.0), (2.5, 3.5)],
])
def test_bad_band_tables_fail(table):
    with pytest.raises(crossings.BenchError):
        crossings.plan_overlap(table)


# ---------------------------------------------------------------------------
# Pulse widths
# ---------------------------------------------------------------------------

VDD = 0.7


def pulse_traces(width_ps, skip=None, stray=None):
    """Outputs pulsing at each rising reference edge of the selected quadrant."""
    holds, stop = crossings.pulse_schedule()
    t = np.arange(0, stop + 1, 1.0) * PS
    outputs = {name: np.zeros_like(t) for name in crossings.OUTPUTS.values()}
    period = 1e12 / crossings.REF_HZ
    for quadrant, start, end in holds:
        name = crossings.OUTPUTS[quadrant]
        edge = 500.0
        while edge < stop:
            if start <= edge < end and (quadrant, edge) != skip:
                on = (t >= (edge + 50) * PS) & (t < (edge + 50 + width_ps[quadrant]) * PS)
                outputs[name][on] = VDD
            edge += period
    if stray:
        outputs[stray][(t > 26000 * PS) & (t < 26020 * PS)] = VDD
    return t, outputs, holds


def test_pulse_widths_of_each_quadrant():
    widths = {"00": 31, "01": 27, "10": 36, "11": 33}
    t, outputs, holds = pulse_traces(widths)
    found = crossings.pulse_widths(t, outputs, VDD, holds) / PS
    assert len(found) == 8
    assert found == pytest.approx(np.repeat([31, 27, 36, 33], 2), abs=1.5)


def test_missing_pulse_fails():
    holds, _ = crossings.pulse_schedule()
    quadrant, start, end = holds[2]
    t, outputs, holds = pulse_traces({q: 30 for q in crossings.QUADRANTS}, skip=(quadrant, end - 500))
    with pytest.raises(crossings.BenchError):
        crossings.pulse_widths(t, outputs, VDD, holds)


def test_pulse_on_an_idle_output_fails():
    t, outputs, holds = pulse_traces({q: 30 for q in crossings.QUADRANTS}, stray="inj_ip")
    with pytest.raises(crossings.BenchError):
        crossings.pulse_widths(t, outputs, VDD, holds)


def test_quadrant_changes_fall_between_pulses():
    holds, stop = crossings.pulse_schedule()
    period = 1e12 / crossings.REF_HZ
    for _, start, end in holds:
        assert (start - 500) % period == pytest.approx(period / 4, abs=300)
    assert stop == holds[-1][2]


# ---------------------------------------------------------------------------
# Worst over the crossings
# ---------------------------------------------------------------------------

def figures(name, fmin, fmax, fastest, pulse, top_range=5.0):
    table = {6: (2.8 * GHZ, 3.8 * GHZ), 7: (3.0 * GHZ, 4.0 * GHZ)}
    return crossings.crossing_figures(
        name, 12.0 * GHZ, np.array([2.0, 3.0, 4.0, top_range]) * GHZ, 2,
        (fmin * GHZ, fmax * GHZ, table, fastest * GHZ), np.array(pulse) * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_two_crossings(order):
    first = figures("a", 2.9, 5.4, 8.8, [28, 33])
    second = figures("b", 3.05, 5.2, 9.6, [26, 37])
    first["a_overlap_pct"], second["b_overlap_pct"] = 22, 17
    first["a_ckl_top_ghz"], second["b_ckl_top_ghz"] = 1.9, 1.7
    results = dict(list({"a": first, "b": second}.items())[::order])
    out = crossings.worst(results)
    assert out["fmin_ghz"] == pytest.approx(3.05)
    assert out["fmax_ghz"] == pytest.approx(5.2)
    assert out["overlap_pct"] == pytest.approx(17)
    assert out["ckl_fastest_ghz"] == pytest.approx(1.2)
    assert out["ckl_top_ghz"] == pytest.approx(1.9)
    assert out["pulse_min_ps"] == pytest.approx(26)
    assert out["pulse_max_ps"] == pytest.approx(37)


def test_crossing_figures_of_one_crossing():
    out = figures("a", 2.9, 5.4, 8.8, [28, 33])
    assert out["a_fmin_ghz"] == pytest.approx(2.9)
    assert out["a_fmax_ghz"] == pytest.approx(5.4)
    assert out["a_overlap_pct"] == pytest.approx(80)
    assert out["a_ckl_fastest_ghz"] == pytest.approx(1.1)
    assert out["a_ckl_top_ghz"] == pytest.approx(1.5)
    assert out["a_range_choice"] == 2
    assert out["a_range3_ghz"] == pytest.approx(5.0)
    assert out["a_band7_lo_ghz"] == pytest.approx(3.0)


def test_fastest_clock_counts_the_ranges_that_the_search_visits():
    out = figures("a", 2.9, 5.4, 8.8, [28, 33], top_range=20.0)
    assert out["a_ckl_fastest_ghz"] == pytest.approx(1.1)
    table = {6: (2.8 * GHZ, 3.8 * GHZ), 7: (3.0 * GHZ, 4.0 * GHZ)}
    out = crossings.crossing_figures("b", 20 * GHZ, np.array([2.0, 9.6, 10.0, 11.0]) * GHZ, 0,
                                     (2.9 * GHZ, 5.4 * GHZ, table, 8.8 * GHZ), np.array([30]) * PS)
    assert out["b_ckl_fastest_ghz"] == pytest.approx(1.2)


def test_worst_of_nothing_fails():
    with pytest.raises(crossings.BenchError):
        crossings.worst({})


def test_worst_of_a_crossing_without_a_figure_fails():
    results = {"a": figures("a", 2.9, 5.4, 8.8, [28, 33])}
    del results["a"]["a_pulse_max_ps"]
    with pytest.raises(KeyError):
        crossings.worst(results)


def test_pulse_run_reads_each_output_from_its_own_column(monkeypatch, tmp_path):
    widths = {"00": 31, "01": 27, "10": 36, "11": 33}
    t, outputs, holds = pulse_traces(widths)

    def run(deck, log, stop):
        text = Path(deck).read_text()
        assert f"wrdata pulse_case.txt {' '.join(f'v({wave})' for wave in crossings.WAVES)}" in text
        columns = np.column_stack([t] + [outputs[wave] for wave in crossings.WAVES])
        header = "time " + " ".join(f"v({wave})" for wave in crossings.WAVES)
        np.savetxt(Path(deck).with_suffix(".txt"), columns, header=header, comments="")
        return "tran_end = 2.7e-08\n"

    def read(path, names):
        data = np.loadtxt(path, skiprows=1)
        return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}

    monkeypatch.setattr(crossings.spice, "run", run)
    monkeypatch.setattr(crossings.waves, "read_wrdata", read)
    env = {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    found = crossings.pulse_run(env, tmp_path, "case", VDD) / PS
    assert found == pytest.approx(np.repeat([31, 27, 36, 33], 2), abs=1.5)
