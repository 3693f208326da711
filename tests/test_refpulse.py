# ---------------------------------------------------------------------------
# test_refpulse.py: measurements of the reference and pulse bench
# ---------------------------------------------------------------------------
import math
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import refpulse  # noqa: E402
from hawq import waves  # noqa: E402

BENCH = Path(__file__).resolve().parents[1] / "benches" / "refpulse.py"
PS = 1e-12
VDD = 0.7
PERIOD = 2e-9
T = np.arange(0, 9e-9, 0.5 * PS)
EDGES = 0.5e-9 + PERIOD * np.arange(4)
BASE = dict(name="quad00", freq=1 / PERIOD, cm=0.375, quad="00", en=1, dv=0.0, dvp=0.0)


def trapezoid(starts, width, edge, high, t=T):
    """Pulses that cross high / 2 at each start and width later."""
    v = np.zeros_like(t)
    for start in starts:
        up = np.clip((t - (start - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (start + width - edge / 2)) / edge, 0, 1)
        v = np.maximum(v, high * (up - down))
    return v


def synthetic_run(pck_ps=77.0, high=VDD):
    """Input crossings at EDGES, ref 40 ps after a rise and 50 ps after a fall,
    a 30 ps pulse on inj_ip 60 ps after each rise, pck rising at pck_ps."""
    difference = trapezoid(EDGES, PERIOD / 2, 30 * PS, 0.4) - 0.2
    ref = trapezoid(EDGES + 40 * PS, PERIOD / 2 + 10 * PS, 10 * PS, high)
    zero = np.zeros_like(T)
    return {
        "refp":   0.375 + difference / 2,
        "refn":   0.375 - difference / 2,
        "ref":    ref,
        "refb":   high - ref,
        "inj_ip": trapezoid(EDGES + 60 * PS, 30 * PS, 6 * PS, high),
        "inj_in": zero.copy(),
        "inj_qp": zero.copy(),
        "inj_qn": zero.copy(),
        "pck":    trapezoid(EDGES + pck_ps * PS, PERIOD / 2, 6 * PS, high),
        "idd_rb": zero - 1e-5,
        "idd_pg": zero - 2e-5,
    }


# ---------------------------------------------------------------------------
# Edge helpers
# ---------------------------------------------------------------------------

def test_edges_after_takes_the_first_ones_after_the_start():
    assert list(refpulse.edges_after([1.0, 2.0, 3.0, 4.0], 1.5, 2)) == [2.0, 3.0]


def test_too_few_edges_after_the_start_fail():
    with pytest.raises(ValueError):
        refpulse.edges_after([1.0, 2.0, 3.0], 1.5, 3)


def test_last_before_and_first_after():
    edges = np.array([1.0, 2.0, 3.0])
    assert list(refpulse.last_before(edges, [1.5, 2.9])) == [1.0, 2.0]
    assert list(refpulse.first_after(edges, [1.5, 2.9])) == [2.0, 3.0]


@pytest.mark.parametrize("helper, times", [
    (refpulse.last_before, [0.5]),
    (refpulse.first_after, [3.5]),
])
def test_no_edge_on_the_wanted_side_fails(helper, times):
    with pytest.raises(ValueError):
        helper(np.array([1.0, 2.0, 3.0]), times)


def test_nearest_edge_on_either_side():
    edges = np.array([1.0, 2.0, 3.0])
    assert list(refpulse.nearest(edges, [1.9, 2.2, 2.8])) == [2.0, 2.0, 3.0]
    with pytest.raises(ValueError):
        refpulse.nearest(np.array([]), [1.0])


def test_pulse_width_and_position():
    rise, fall = refpulse.pulses(T, trapezoid(EDGES, 30 * PS, 8 * PS, VDD), VDD / 2, 0.1e-9, 3)
    assert np.allclose(rise, EDGES[:3], atol=0.05 * PS)
    assert np.allclose(fall - rise, 30 * PS, atol=0.05 * PS)
    rise, fall = refpulse.pulses(T, trapezoid(EDGES, 60 * PS, 8 * PS, VDD), VDD / 2, 0.1e-9, 3)
    assert np.allclose(fall - rise, 60 * PS, atol=0.05 * PS)


def test_an_inverted_pulse_reads_as_a_long_high_time():
    rise, fall = refpulse.pulses(T, VDD - trapezoid(EDGES, 30 * PS, 8 * PS, VDD), VDD / 2, 0.1e-9, 2)
    assert np.allclose(fall - rise, PERIOD - 30 * PS, atol=0.05 * PS)


@pytest.mark.parametrize("share, period", [(0.3, PERIOD), (0.7, PERIOD), (0.3, 1.6e-9)])
def test_duty_cycle_of_a_known_clock(share, period):
    clock = trapezoid(0.5e-9 + period * np.arange(5), share * period, 10 * PS, VDD)
    assert refpulse.duty_cycle(T, clock, VDD / 2, 0.1e-9, 3) == pytest.approx(share, abs=1e-4)


@pytest.mark.parametrize("v", [
    np.zeros_like(T),
    np.maximum(trapezoid(EDGES[:2], 30 * PS, 8 * PS, VDD), np.where(T > EDGES[2], VDD, 0.0)),
    np.where(np.arange(T.size) == 1000, np.nan, trapezoid(EDGES, 30 * PS, 8 * PS, VDD)),
])
def test_missing_or_garbled_pulses_fail(v):
    with pytest.raises(ValueError):
        refpulse.pulses(T, v, VDD / 2, 0.1e-9, 3)


def test_a_duty_cycle_without_enough_periods_fails():
    clock = trapezoid(EDGES[:2], PERIOD / 2, 10 * PS, VDD)
    with pytest.raises(ValueError):
        refpulse.duty_cycle(T, clock, VDD / 2, 0.1e-9, 2)


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def test_figures_of_a_known_run():
    f = refpulse.run_figures(BASE, T, synthetic_run(), VDD)
    assert f["width_ps"] == pytest.approx(30, abs=0.1)
    assert f["delay_ps"] == pytest.approx(60, abs=0.1)
    assert f["centre_ps"] == pytest.approx(75, abs=0.1)
    assert f["pck_skew_ps"] == pytest.approx(2, abs=0.1)
    assert f["pck_high_ps"] == pytest.approx(1000, abs=0.1)
    assert f["ref_rise_delay_ps"] == pytest.approx(40, abs=0.1)
    assert f["ref_fall_delay_ps"] == pytest.approx(50, abs=0.1)
    assert f["ref_duty_pct"] == pytest.approx(50.5, abs=0.01)
    assert f["refb_duty_pct"] == pytest.approx(49.5, abs=0.01)
    assert f["ref_low_v"] == 0.0 and f["ref_high_v"] == pytest.approx(VDD)
    assert f["refbuf_power_uw"] == pytest.approx(7.0, rel=1e-9)
    assert f["pulsegen_power_uw"] == pytest.approx(14.0, rel=1e-9)
    assert f["peak_v"] == pytest.approx(VDD)
    assert f["pulses_per_edge"] == 1.0
    assert f["idle_max_v"] == 0.0


def test_pck_high_is_the_shortest_of_the_measured_cycles():
    w = synthetic_run()
    w["pck"] = sum(trapezoid([edge + 77 * PS], width * PS, 6 * PS, VDD)
                   for edge, width in zip(EDGES, (1000, 1000, 800, 1000)))
    assert refpulse.run_figures(BASE, T, w, VDD)["pck_high_ps"] == pytest.approx(800, abs=0.1)


def test_an_early_pck_reads_as_a_negative_skew():
    f = refpulse.run_figures(BASE, T, synthetic_run(pck_ps=72.0), VDD)
    assert f["pck_skew_ps"] == pytest.approx(-3, abs=0.1)


def test_power_and_thresholds_follow_the_stepped_supplies():
    case = dict(BASE, dv=0.01, dvp=-0.02)
    f = refpulse.run_figures(case, T, synthetic_run(high=0.71), VDD)
    assert f["refbuf_power_uw"] == pytest.approx(7.1, rel=1e-9)
    assert f["pulsegen_power_uw"] == pytest.approx(2e-5 * 0.69 * 1e6, rel=1e-9)
    assert f["width_ps"] == pytest.approx(30, abs=0.2)


def test_two_pulses_an_edge_are_counted():
    w = synthetic_run()
    w["inj_ip"] = np.maximum(w["inj_ip"], trapezoid(EDGES + 300 * PS, 30 * PS, 6 * PS, VDD))
    assert refpulse.run_figures(BASE, T, w, VDD)["pulses_per_edge"] == 2.0


@pytest.mark.parametrize("quad, output", [("00", "inj_ip"), ("01", "inj_qp"), ("10", "inj_in"), ("11", "inj_qn")])
def test_each_quadrant_reads_its_own_output(quad, output):
    w = synthetic_run()
    w[output], w["inj_ip"] = w["inj_ip"], w[output]
    f = refpulse.run_figures(dict(BASE, quad=quad), T, w, VDD)
    assert f["width_ps"] == pytest.approx(30, abs=0.1) and f["idle_max_v"] == 0.0
    if quad != "00":
        with pytest.raises(ValueError):
            refpulse.run_figures(BASE, T, w, VDD)


def test_a_pulse_on_an_idle_output_shows():
    w = synthetic_run()
    w["inj_qn"] = w["inj_ip"]
    assert refpulse.run_figures(BASE, T, w, VDD)["idle_max_v"] == pytest.approx(VDD)


def test_disabled_run_has_no_pulse_figures_and_watches_every_output():
    w = synthetic_run()
    f = refpulse.run_figures(dict(BASE, en=0), T, w, VDD)
    assert "width_ps" not in f and f["idle_max_v"] == pytest.approx(VDD)


def test_a_pck_that_never_falls_fails():
    w = synthetic_run()
    w["pck"] = np.where(T > EDGES[1] + 77 * PS, VDD, 0.0)
    with pytest.raises(ValueError):
        refpulse.run_figures(BASE, T, w, VDD)


def test_a_waveform_holding_nan_fails():
    w = synthetic_run()
    w["refn"][5000] = np.nan
    with pytest.raises(ValueError):
        refpulse.run_figures(BASE, T, w, VDD)


# ---------------------------------------------------------------------------
# Figures of the corner
# ---------------------------------------------------------------------------

def nominal_run(**changes):
    run = {"ref_duty_pct": 50.0, "refb_duty_pct": 50.0, "ref_rise_delay_ps": 25.0, "ref_fall_delay_ps": 25.0,
           "ref_low_v": 0.0, "ref_high_v": 0.7, "refbuf_power_uw": 13.0, "pulsegen_power_uw": 3.0,
           "idle_max_v": 0.001, "pulses_per_edge": 1.0, "width_ps": 31.0, "peak_v": 0.7,
           "delay_ps": 47.0, "centre_ps": 62.5, "pck_skew_ps": 0.0, "pck_high_ps": 900.0}
    return run | changes


def corner_runs(**changes):
    """Every case at nominal values, with the named runs' figures changed."""
    runs = {case["name"]: nominal_run() for case in refpulse.cases()}
    for key in ("pulses_per_edge", "width_ps", "peak_v", "delay_ps", "centre_ps", "pck_skew_ps", "pck_high_ps"):
        del runs["disabled"][key]
    for name, change in changes.items():
        runs[name] |= change
    return runs


def test_every_case_gives_a_corner_figure():
    out = refpulse.corner_figures(corner_runs())
    assert len(out) == 26 and all(math.isfinite(value) for value in out.values())
    assert out["pulse_width_ps"] == 31.0 and out["quadrant_delay_spread_ps"] == 0.0


@pytest.mark.parametrize("first, second, worst", [(49.0, 52.0, 52.0), (52.0, 49.0, 52.0), (47.0, 52.0, 47.0)])
def test_duty_is_the_farthest_from_half(first, second, worst):
    out = refpulse.corner_figures(corner_runs(f400_cm30={"ref_duty_pct": first, "refb_duty_pct": second},
                                              f600_cm45={"ref_duty_pct": second, "refb_duty_pct": first}))
    assert out["ref_duty_pct"] == worst and out["refb_duty_pct"] == worst


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0)])
def test_skew_is_the_worst_over_the_sweep_and_quadrants(first, second):
    out = refpulse.corner_figures(corner_runs(f400_cm45={"pck_skew_ps": first}, quad10={"pck_skew_ps": second},
                                              supply_up_cm30={"pck_skew_ps": 9.0}))
    assert out["pck_skew_worst_ps"] == -3.0
    out = refpulse.corner_figures(corner_runs(quad11={"pck_skew_ps": 4.0}, f600_cm30={"pck_skew_ps": -1.0}))
    assert out["pck_skew_worst_ps"] == 4.0


def test_quadrant_spread_is_over_the_four_outputs_only():
    out = refpulse.corner_figures(corner_runs(quad01={"delay_ps": 48.5}, quad11={"delay_ps": 46.5},
                                              f400_cm30={"delay_ps": 60.0}))
    assert out["quadrant_delay_spread_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("up, down", [(24.0, 25.0), (26.0, 24.0)])
def test_refbuf_supply_sensitivity_keeps_its_sign(up, down):
    out = refpulse.corner_figures(corner_runs(supply_up_cm45={"ref_fall_delay_ps": up},
                                              supply_down_cm45={"ref_fall_delay_ps": down},
                                              supply_up_cm30={"ref_rise_delay_ps": 25.1}))
    assert out["refbuf_supply_delay_ps_per_mv"] == pytest.approx((up - down) / 20)


def test_pulsegen_and_path_supply_sensitivity():
    out = refpulse.corner_figures(corner_runs(
        pgsupply_up={"centre_ps": 63.0, "delay_ps": 46.0, "width_ps": 31.4, "pck_skew_ps": -0.2},
        pgsupply_down={"centre_ps": 62.0, "delay_ps": 48.0, "width_ps": 31.0, "pck_skew_ps": 0.2},
        supply_up_cm30={"centre_ps": 61.5}, supply_down_cm30={"centre_ps": 63.5},
        supply_up_cm45={"centre_ps": 63.0}, supply_down_cm45={"centre_ps": 62.0}))
    assert out["pulsegen_supply_centre_ps_per_mv"] == pytest.approx(0.05)
    assert out["pulsegen_supply_delay_ps_per_mv"] == pytest.approx(-0.1)
    assert out["pulsegen_supply_width_ps_per_mv"] == pytest.approx(0.02)
    assert out["pulsegen_supply_skew_ps_per_mv"] == pytest.approx(-0.02)
    assert out["path_supply_centre_ps_per_mv"] == pytest.approx(-0.1)


def test_least_and_largest_figures():
    out = refpulse.corner_figures(corner_runs(
        quad10={"width_ps": 29.0, "peak_v": 0.66, "pck_high_ps": 700.0, "pulses_per_edge": 0.75},
        pgsupply_up={"width_ps": 33.0, "pulses_per_edge": 1.25},
        f600_cm30={"ref_high_v": 0.6, "refbuf_power_uw": 18.0, "pulsegen_power_uw": 3.6},
        f600_cm45={"pulsegen_power_uw": 3.4}, f400_cm30={"pulsegen_power_uw": 5.0},
        supply_down_cm30={"idle_max_v": 0.02}, disabled={"idle_max_v": 0.01}))
    assert out["pulse_width_min_ps"] == 29.0 and out["pulse_width_max_ps"] == 33.0
    assert out["pulse_peak_min_v"] == 0.66 and out["pck_high_min_ps"] == 700.0
    assert out["pulses_per_edge_min"] == 0.75 and out["pulses_per_edge_max"] == 1.25
    assert out["ref_swing_min_v"] == pytest.approx(0.6) and out["refbuf_power_max_uw"] == 18.0
    assert out["pulsegen_power_600mhz_uw"] == 3.6
    assert out["idle_output_max_v"] == 0.02 and out["disabled_output_max_v"] == 0.01


def test_a_missing_value_fails():
    with pytest.raises(refpulse.BenchError):
        refpulse.checked({"pulse_width_ps": 31.0, "pck_skew_ps": math.nan})


# ---------------------------------------------------------------------------
# Environment, deck and runs
# ---------------------------------------------------------------------------

NETLIST = ".subckt refbuf a b\n.ends\n.SUBCKT pulsegen a b\n.ends\n.subckt bias a\n.ends\n"
HEADER = """* ss
.include /models/7nm_SS.pm
.temp 125
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
"""


def signoff_environment(monkeypatch, tmp_path, netlist=NETLIST, header="* header\n", corner="tt"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(VDD)}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    return env


def test_environment_is_read(monkeypatch, tmp_path):
    env = signoff_environment(monkeypatch, tmp_path)
    assert refpulse.environment() == env


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_HEADER", ""), ("SIGNOFF_DIR", None), ("SIGNOFF_VDD", "0.7V"), ("SIGNOFF_VDD", "nan"),
])
def test_a_missing_or_garbled_environment_fails(monkeypatch, tmp_path, name, value):
    signoff_environment(monkeypatch, tmp_path)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(refpulse.BenchError):
        refpulse.environment()


def test_a_netlist_without_a_cell_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, ".subckt refbuf a b\n.ends\n.subckt pulsegen_and3 a\n.ends\n"
                        ".subckt bias a\n.ends\n")
    with pytest.raises(refpulse.BenchError, match="pulsegen"):
        refpulse.environment()


def test_a_netlist_without_the_bias_cell_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, ".subckt refbuf a b\n.ends\n.subckt pulsegen a\n.ends\n")
    with pytest.raises(refpulse.BenchError, match="bias"):
        refpulse.environment()


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossing_header_replaces_temperature_and_supply_only():
    text = refpulse.crossing_header(HEADER, -40, 0.665, None)
    assert ".temp -40\n" in text and ".param vdd=0.665\n" in text
    assert ".param rscale=1.2\n" in text and ".param cscale=1.2\n" in text
    assert "7nm_SS.pm" in text


def test_crossing_header_replaces_both_passive_scales():
    text = refpulse.crossing_header(HEADER, None, None, 0.8)
    assert ".param rscale=0.8\n" in text and ".param cscale=0.8\n" in text
    assert ".temp 125\n" in text and ".param vdd=0.665\n" in text


@pytest.mark.parametrize("missing", [".temp 125\n", ".param vdd=0.665\n", ".param cscale=1.2\n"])
def test_a_header_without_a_crossing_line_fails(missing):
    with pytest.raises(refpulse.BenchError):
        refpulse.crossing_header(HEADER.replace(missing, ""), -40, 0.665, 0.8)


def test_crossing_environment_writes_its_header_and_supply(monkeypatch, tmp_path):
    env = signoff_environment(monkeypatch, tmp_path, header=HEADER, corner="ss")
    found = refpulse.crossing_environment(env, "slow_cold", tmp_path)
    assert found["SIGNOFF_VDD"] == "0.665" and found["SIGNOFF_CORNER"] == "slow_cold"
    assert ".temp -40\n" in Path(found["SIGNOFF_HEADER"]).read_text()
    kept = refpulse.crossing_environment(env, "slow_passive", tmp_path)
    assert kept["SIGNOFF_VDD"] == str(VDD)
    assert ".param rscale=0.8\n" in Path(kept["SIGNOFF_HEADER"]).read_text()


def test_a_crossing_at_the_wrong_corner_fails(monkeypatch, tmp_path):
    env = signoff_environment(monkeypatch, tmp_path, header=HEADER, corner="ss")
    with pytest.raises(refpulse.BenchError, match="ff"):
        refpulse.crossing_environment(env, "fast_hot", tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_figures_take_the_worst_of_the_sweep(order):
    runs = [dict(width_ps=26.0, peak_v=0.60, pck_skew_ps=-1.5, pulses_per_edge=1.0, ref_duty_pct=51.0,
                 ref_high_v=0.66, ref_low_v=0.01, idle_max_v=0.002),
            dict(width_ps=38.0, peak_v=0.65, pck_skew_ps=0.5, pulses_per_edge=2.0, ref_duty_pct=48.0,
                 ref_high_v=0.60, ref_low_v=0.00, idle_max_v=0.001)][::order]
    out = refpulse.crossing_figures({str(index): run for index, run in enumerate(runs)})
    assert out["pulse_width_min_ps"] == 26.0 and out["pulse_width_max_ps"] == 38.0
    assert out["pck_skew_worst_ps"] == -1.5 and out["ref_duty_pct"] == 48.0
    assert out["pulses_per_edge_max"] == 2.0 and out["ref_swing_min_v"] == pytest.approx(0.60)


def test_deck_includes_the_corner_and_steers_the_quadrant(monkeypatch, tmp_path):
    env = signoff_environment(monkeypatch, tmp_path)
    case = dict(BASE, name="step", quad="10", dv=0.01, dvp=-0.02)
    path, stop = refpulse.deck(env, case, tmp_path)
    text = path.read_text()
    assert stop == pytest.approx(refpulse.START_DELAY + refpulse.CYCLES * PERIOD)
    assert f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n" in text
    assert "Vdd_rb    vdd_rb   0 {vdd+0.01}" in text
    assert "Vdd_pg    vdd_pg   0 {vdd-0.01}" in text
    assert "Vquad1    quad1  0 {1*(vdd-0.01)}" in text
    assert "Vquad0    quad0  0 {0*(vdd-0.01)}" in text
    assert f"wrdata {tmp_path / 'step.txt'} v(refp)" in text
    assert "print tran_end" in text and ".temp" not in text and "7nm_" not in text
    assert "Xbias     nbias pbias en vdd_bias vss bias" in text
    assert "Ibias" not in text and ".nodeset" not in text


def fake_spice(folder, write=True):
    """A stand-in for hawq.spice.run that writes the synthetic run as wrdata."""
    def run(deck, log, stop):
        assert Path(deck).parent == folder
        if write:
            w = synthetic_run()
            table = np.column_stack([T, *(w[name] for name in refpulse.VECTORS)])
            header = "time " + " ".join(refpulse.VECTORS.values())
            np.savetxt(Path(deck).with_suffix(".txt"), table, header=header, comments="")
        Path(log).write_text("tran_end = 9e-9\n")
        return ""
    return run


def test_a_quick_run_prints_the_nominal_figures(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(refpulse.spice, "run", fake_spice(tmp_path / "run"))
    assert refpulse.main(["--quick"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pulse_width_ps"]) == pytest.approx(30, abs=0.1)
    assert float(lines["pck_skew_ps"]) == pytest.approx(2, abs=0.1)
    assert set(lines) == {"refbuf_power_uw", "pulsegen_power_uw", "pulse_width_ps", "pulse_delay_ps", "pck_skew_ps"}


@pytest.mark.parametrize("fault", ["no data", "unfinished"])
def test_a_failed_run_exits_with_a_message(monkeypatch, tmp_path, capsys, fault):
    signoff_environment(monkeypatch, tmp_path)
    run = fake_spice(tmp_path / "run", write=False)
    if fault == "unfinished":
        def run(deck, log, stop):
            raise waves.IncompleteRun("ngspice run stopped at 1e-09 s of 1.22e-08 s")
    monkeypatch.setattr(refpulse.spice, "run", run)
    assert refpulse.main([]) == 1
    captured = capsys.readouterr()
    assert "Error: run f400_cm30" in captured.err and captured.out == ""


def bench_environment(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    return env | {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                  "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7"}


def test_the_bench_without_its_environment_fails_and_reports_cpu(tmp_path):
    env = bench_environment(tmp_path)
    del env["SIGNOFF_NETLIST"]
    done = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_NETLIST" in done.stderr
    assert done.stdout.startswith("cpu_minutes = ")


def test_a_terminated_bench_reports_cpu(tmp_path):
    (tmp_path / "bin").mkdir()
    ngspice = tmp_path / "bin" / "ngspice"
    ngspice.write_text("#!/bin/sh\nexec sleep 60\n")
    ngspice.chmod(0o755)
    env = bench_environment(tmp_path)
    env["PATH"] = f"{tmp_path / 'bin'}{os.pathsep}{env['PATH']}"
    bench = subprocess.Popen([sys.executable, str(BENCH)], env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True)
    deadline = time.monotonic() + 30
    while not (tmp_path / "run" / "f400_cm30.cir").exists() and time.monotonic() < deadline:
        time.sleep(0.1)
    time.sleep(0.5)
    bench.send_signal(signal.SIGTERM)
    out, _ = bench.communicate(timeout=30)
    assert bench.returncode == 128 + signal.SIGTERM
    assert out.strip().startswith("cpu_minutes = ")


def test_each_crossing_runs_from_its_own_process():
    assert refpulse.corner_crossings("ss") == ["slow_cold", "slow_passive"]
    assert refpulse.corner_crossings("ff") == ["fast_hot", "fast_passive"]


@pytest.mark.parametrize("corner", ["tt", "nokit", ""])
def test_a_corner_without_crossings_fails(corner):
    with pytest.raises(refpulse.BenchError):
        refpulse.corner_crossings(corner)


def test_sweep_names_every_figure_after_its_crossing(monkeypatch, capsys):
    monkeypatch.setattr(refpulse, "environment", lambda: {"SIGNOFF_CORNER": "ss"})
    seen = []

    def one_crossing(argv):
        seen.append(argv[1])
        print(f"pulse_width_min_ps = {30 + len(seen)}")
        return 0

    monkeypatch.setattr(refpulse, "main", one_crossing)
    assert refpulse.sweep_crossings(False) == 0
    assert seen == ["slow_cold", "slow_passive"]
    assert capsys.readouterr().out.split("\n")[:2] == ["slow_cold_pulse_width_min_ps = 31",
                                                       "slow_passive_pulse_width_min_ps = 32"]


def test_a_failed_crossing_fails_the_sweep_after_the_others_ran(monkeypatch, capsys):
    monkeypatch.setattr(refpulse, "environment", lambda: {"SIGNOFF_CORNER": "ff"})
    seen = []

    def one_crossing(argv):
        seen.append(argv[1])
        print("pulse_width_min_ps = 30")
        return 1 if argv[1] == "fast_hot" else 0

    monkeypatch.setattr(refpulse, "main", one_crossing)
    assert refpulse.sweep_crossings(False) == 1
    assert seen == ["fast_hot", "fast_passive"]
    captured = capsys.readouterr()
    assert captured.out == "fast_passive_pulse_width_min_ps = 30\n"
    assert "no figures at fast_hot" in captured.err
