# ---------------------------------------------------------------------------
# test_quad.py: quadrature spacing measurement and deck of the quad bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import quad  # noqa: E402

from hawq import measure, mismatch  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS


def outputs(offsets_ps, period=PERIOD, cycles=12):
    """Rising edges of four outputs at the given offsets within a period."""
    return [np.arange(cycles) * period + offset * PS + 1e-9 for offset in offsets_ps]


# ---------------------------------------------------------------------------
# Known spacings
# ---------------------------------------------------------------------------

def test_ideal_quadrature_has_no_error():
    error, means, period = quad.spacing_error(outputs([0, 62.5, 125, 187.5]))
    assert error == pytest.approx(0, abs=1e-16)
    assert period == pytest.approx(PERIOD)
    assert means == pytest.approx([62.5 * PS] * 4)


def test_known_phases_give_known_error():
    error, means, _ = quad.spacing_error(outputs([0, 60, 125, 190]))
    assert means == pytest.approx(np.array([60, 65, 65, 60]) * PS)
    assert error == pytest.approx(2.5 * PS)


def test_error_follows_the_period():
    error, _, period = quad.spacing_error(outputs([0, 120, 250, 370], period=500 * PS))
    assert period == pytest.approx(500 * PS)
    assert error == pytest.approx(5 * PS)


@pytest.mark.parametrize("offsets, worst", [
    ([0, 65.5, 128, 185.5], 5.0),     # +3, +0, -5, +2
    ([0, 57.5, 120, 185.5], 5.0),     # -5, 0, +3, +2
    ([0, 61.5, 124, 191.5], 5.0),     # -1, 0, +5, -4
    ([0, 62, 124.5, 184], 3.5),       # -0.5, 0, -3, +3.5
])
def test_worst_spacing_in_either_order(offsets, worst):
    error, _, _ = quad.spacing_error(outputs(offsets))
    assert error == pytest.approx(worst * PS)


def test_swapped_outputs_read_half_a_period():
    error, means, _ = quad.spacing_error(outputs([0, 187.5, 125, 62.5]))
    assert means == pytest.approx([187.5 * PS] * 4)
    assert error == pytest.approx(125 * PS)


def test_inverted_output_is_caught():
    error, _, _ = quad.spacing_error(outputs([0, 62.5 + 125, 125, 187.5]))
    assert error == pytest.approx(125 * PS)


def test_output_at_half_the_frequency_fails():
    edges = outputs([0, 62.5, 125, 187.5])
    edges[2] = edges[2][::2]
    with pytest.raises(ValueError, match="runs at"):
        quad.spacing_error(edges)


def test_moving_spacing_fails():
    edges = outputs([0, 62.5, 125, 187.5])
    edges[1] = edges[1] + np.linspace(0, 20 * PS, len(edges[1]))
    with pytest.raises(ValueError):
        quad.spacing_error(edges)


@pytest.mark.parametrize("edges", [
    [],
    outputs([0, 62.5, 125]),
    [np.array([1e-9, 1.25e-9]), *outputs([62.5, 125, 187.5])],
    [np.array([1e-9, np.nan, 1.5e-9, 1.75e-9]), *outputs([62.5, 125, 187.5])],
    [np.array([1e-9, 1.5e-9, 1.25e-9, 1.75e-9]), *outputs([62.5, 125, 187.5])],
    [np.array(["a", "b", "c"]), *outputs([62.5, 125, 187.5])],
])
def test_missing_or_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        quad.spacing_error(edges)


def test_spacing_of_sampled_waveforms():
    step = 1 * PS
    time = np.arange(0, 4e-9, step)
    offsets = np.array([0, 63.1, 125, 186.4]) * PS
    edges = []
    for offset in offsets:
        wave = 0.35 + 0.35 * np.tanh(4 * np.sin(2 * np.pi * (time - offset) / PERIOD))
        rising = measure.crossings(time, wave, 0.35, "rise")
        edges.append(rising[rising > 0.5e-9])
    error, means, _ = quad.spacing_error(edges)
    assert means == pytest.approx(np.array([63.1, 61.9, 61.4, 63.6]) * PS, abs=0.01 * PS)
    assert error == pytest.approx(1.1 * PS, abs=0.01 * PS)


# ---------------------------------------------------------------------------
# Figures over the seeds
# ---------------------------------------------------------------------------

def result(error_ps, period=PERIOD):
    return (error_ps * PS, np.array([62.5, 62.5, 62.5, 62.5]) * PS, period)


@pytest.mark.parametrize("errors, worst", [([1.0, 6.5, 2.0], 1), ([6.5, 1.0, 2.0], 0), ([2.0, 1.0, 6.5], 2)])
def test_worst_seed_in_any_order(errors, worst):
    names = ["agate", "basalt", "cobalt"]
    results = {"nominal": result(0.3), **{name: result(value) for name, value in zip(names, errors)}}
    out = quad.figures(results, names)
    assert out["error_ps"] == pytest.approx(6.5)
    assert out["seed_worst"] == worst
    assert out["nominal_error_ps"] == pytest.approx(0.3)
    assert out["frequency_ghz"] == pytest.approx(4.0)


def test_seed_error_is_given_at_the_target_period():
    names = ["agate", "basalt"]
    results = {"nominal": result(0.3), "agate": result(4.0, 200 * PS), "basalt": result(3.0, 300 * PS)}
    out = quad.figures(results, names)
    assert out["error_ps"] == pytest.approx(5.0)
    assert out["error_raw_ps"] == pytest.approx(4.0)
    assert out["seeds_off_target"] == 2
    lines = quad.seed_lines(results, names)
    assert "error   5.00 ps" in next(line for line in lines if "agate" in line)
    assert "error   2.50 ps" in next(line for line in lines if "basalt" in line)


def missed(kind="not settled"):
    return quad.Miss(kind, "seed_x: the period of ck0 is not settled")


@pytest.mark.parametrize("outcomes, worst", [
    ([missed(), 6.5, 1.0, 2.0], 1),
    ([2.0, 1.0, 6.5, missed()], 2),
    ([6.5, missed("out of range"), 1.0, missed()], 0),
])
def test_worst_over_the_seeds_measured_in_either_order(outcomes, worst):
    names = ["agate", "basalt", "cobalt", "dolomite"]
    results = {"nominal": result(0.3)}
    for name, outcome in zip(names, outcomes):
        results[name] = outcome if isinstance(outcome, quad.Miss) else result(outcome)
    out = quad.figures(results, names)
    assert out["error_ps"] == pytest.approx(6.5)
    assert out["seed_worst"] == worst
    misses = sum(isinstance(outcome, quad.Miss) for outcome in outcomes)
    assert out["seeds_missed"] == misses
    assert out["seeds_measured"] == len(names) - misses


def test_missed_seed_is_printed_with_its_reason_and_fails(capsys):
    names = ["agate", "basalt"]
    results = {"nominal": result(0.3), "agate": result(8.5), "basalt": missed()}
    status = quad.report(quad.figures(results, names), quad.seed_lines(results, names), results, names)
    printed = capsys.readouterr()
    assert status == 1
    assert "error_ps = 8.5\n" in printed.out
    assert "seeds_measured = 1\n" in printed.out and "seeds_missed = 1\n" in printed.out
    line = next(line for line in printed.out.splitlines() if line.startswith("# basalt"))
    assert line.startswith("# ") and "missed, not settled: seed_x: the period of ck0 is not settled" in line
    assert "basalt missed, not settled" in printed.err
    assert printed.out.startswith("# 1 of 3 runs missed (basalt), so the row fails")


def test_every_seed_measured_passes(capsys):
    names = ["agate", "basalt"]
    results = {"nominal": result(0.3), "agate": result(1.0), "basalt": result(2.0)}
    status = quad.report(quad.figures(results, names), quad.seed_lines(results, names), results, names)
    assert status == 0
    printed = capsys.readouterr().out
    assert "seeds_missed = 0\n" in printed and "missed" not in printed.splitlines()[0]


def test_missed_nominal_fails_and_keeps_the_seeds(capsys):
    names = ["agate"]
    results = {"nominal": missed("simulator failure"), "agate": result(3.0)}
    out = quad.figures(results, names)
    assert "nominal_error_ps" not in out and out["error_ps"] == pytest.approx(3.0)
    assert quad.report(out, quad.seed_lines(results, names), results, names) == 1


def test_no_seed_measured_gives_no_error_figure():
    names = ["agate", "basalt"]
    out = quad.figures({"nominal": result(0.3), "agate": missed(), "basalt": missed()}, names)
    assert "error_ps" not in out
    assert out["seeds_missed"] == 2 and out["seeds_measured"] == 0


@pytest.mark.parametrize("garbled", [
    (float("nan"), np.array([62.5] * 4) * PS, PERIOD),
    (1 * PS, np.array([62.5] * 3) * PS, PERIOD),
    (1 * PS, np.array([62.5, 62.5, np.inf, 62.5]) * PS, PERIOD),
    (1 * PS, np.array([62.5] * 4) * PS, 0.0),
    (-1 * PS, np.array([62.5] * 4) * PS, PERIOD),
    ("a", "b", "c"),
    (1 * PS,),
    None,
])
def test_garbled_seed_result_fails(garbled):
    names = ["agate", "basalt"]
    results = {"nominal": result(0.3), "agate": result(1.0), "basalt": garbled}
    with pytest.raises(ValueError, match="basalt"):
        quad.figures(results, names)


@pytest.mark.parametrize("error, kind", [
    (quad.OutOfRange("seed_x: 3.102 GHz at band 15 code 1023"), "out of range"),
    (quad.SpacingError("seed_x: the period of ck0 is not settled"), "not settled"),
    (quad.waves.IncompleteRun("ngspice log line 9, time step too small"), "simulator failure"),
    (RuntimeError("ngspice exited with 1"), "simulator failure"),
    (ValueError("seed_x.txt: empty wrdata file"), "unreadable run"),
])
def test_failed_run_becomes_a_miss_with_its_reason(error, kind):
    def run():
        raise error

    outcome = quad.attempt(run)
    assert isinstance(outcome, quad.Miss)
    assert outcome.kind == kind and outcome.reason == str(error)


@pytest.mark.parametrize("error", [OSError("disk full"), quad.mismatch.MismatchError("no transistor"),
                                   KeyError("ck0"), TypeError("bad call")])
def test_failures_of_the_bench_itself_are_not_misses(error):
    def run():
        raise error

    with pytest.raises(type(error)):
        quad.attempt(run)


def test_measured_run_passes_through():
    assert quad.attempt(lambda value: value, (1.0, 2.0, 3.0)) == (1.0, 2.0, 3.0)


def test_missing_seed_fails():
    with pytest.raises(KeyError):
        quad.figures({"nominal": result(0.3), "agate": result(1.0)}, ["agate", "basalt"])


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

RING_PORTS = ("inj_ip inj_in inj_qp inj_qn ip in qp qn tapp tapn range1 range0 band3 band2 band1 band0 "
              "code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 det8 det7 det6 det5 det4 "
              "det3 det2 det1 det0 det_sel en nbias pbias vdd vss").split()


def test_ring_injection_is_tied_low():
    ring = next(line for line in " ".join(quad.circuit(RING_PORTS)).split("Xbuf")[0:1])
    nodes = ring.split("Xring")[1].replace("\n+", " ").split()
    assert nodes[:4] == ["vss"] * 4
    assert nodes[4:8] == ["ip", "in", "qp", "qn"]
    assert nodes[-1] == "ring"


def test_controls_set_band_and_code_bits():
    lines = quad.controls(RING_PORTS, [(5, 700)])
    sources = {line.split()[0]: " ".join(line.split()[3:]) for line in lines}
    assert [sources[f"Vband{bit}"] for bit in range(4)] == ["{vdd}", "0", "{vdd}", "0"]
    code = sum(1 << bit for bit in range(10) if sources[f"Vcode{bit}"] == "{vdd}")
    assert code == 700
    assert all(sources[f"Vdet{bit}"] == "0" for bit in range(9))
    assert sources["Vrange0"] == "{vdd}" and sources["Vrange1"] == "0"


def test_controls_step_at_segment_boundaries():
    lines = quad.controls(RING_PORTS, [(0, 0), (0, 0), (1, 0)])
    band0 = next(line for line in lines if line.startswith("Vband0"))
    start = quad.START_PS + quad.SEGMENT_PS
    assert f"{start}p 0 {start + 10}p {{vdd}}" in band0


def test_sources_drive_only_pins():
    pins = set(RING_PORTS) | {"vdd", "vss", "div_rst"}
    for line in quad.controls(RING_PORTS, [(3, 100)]):
        assert line.split()[1] in pins


def test_seeded_deck_offsets_every_transistor():
    cells = (Path(__file__).resolve().parents[1] / "tests" / "cases" / "mismatch_pair.sp").read_text()
    text, table = mismatch.offsets(cells, "agate")
    assert text.count("delvtrand=") == len(table) == 7


@pytest.mark.parametrize("ratio", [0.5, 0.75, 0.85])
def test_settling_spacing_reads_its_final_value(ratio):
    edges = outputs([0, 60, 125, 187.5])
    edges[1] = edges[1] - 8.0 * PS * ratio ** np.arange(len(edges[1]))
    error, means, _ = quad.spacing_error(edges)
    assert means[0] == pytest.approx(60 * PS, abs=0.02 * PS)
    assert error == pytest.approx(2.5 * PS, abs=0.02 * PS)


def test_slow_approach_fails():
    edges = outputs([0, 62.5, 125, 187.5])
    edges[1] = edges[1] + 20.0 * PS * 0.96 ** np.arange(len(edges[1]))
    with pytest.raises(ValueError, match="not settled"):
        quad.spacing_error(edges)


def test_jump_fails():
    edges = outputs([0, 62.5, 125, 187.5])
    edges[1][6:] += 8 * PS
    with pytest.raises(ValueError):
        quad.spacing_error(edges)


def test_settled_scatter_passes():
    edges = outputs([0, 62.5, 125, 187.5])
    edges[1] = edges[1] + 0.15 * PS * (-1.0) ** np.arange(len(edges[1]))
    error, _, _ = quad.spacing_error(edges)
    assert error < 0.2 * PS


# ---------------------------------------------------------------------------
# Tuning
# ---------------------------------------------------------------------------

BANDS = [0, 4, 8, 12, 15]
AT_512 = [2.3e9, 2.9e9, 3.5e9, 4.3e9, 5.2e9]


def tuning(band=10):
    middle = np.exp(np.interp(band, BANDS, np.log(AT_512)))
    codes = [0, 512, 1023]
    return quad.Tuning(BANDS, AT_512, band, codes, [middle * (0.85 + 0.15 * code / 512 - 0.0 * code) for code in codes])


def test_code_of_the_measured_band():
    ring = tuning()
    middle = np.exp(np.interp(10, BANDS, np.log(AT_512)))
    assert ring.setting(middle) == (10, 512)
    assert ring.setting(middle * 0.85) == (10, 0)
    assert ring.frequency(10, 700) == pytest.approx(middle * (0.85 + 0.15 * 700 / 512), rel=1e-9)


def test_target_beyond_the_band_moves_band():
    ring = tuning()
    band, code = ring.setting(5.0e9)
    assert band > 10
    assert ring.frequency(band, code) == pytest.approx(5.0e9, rel=2e-3)
    band, code = ring.setting(2.6e9)
    assert band < 10
    assert ring.frequency(band, code) == pytest.approx(2.6e9, rel=2e-3)


def test_target_beyond_every_band_gives_the_nearest_end():
    assert tuning().setting(20e9) == (15, 1023)
    assert tuning().setting(1e9) == (0, 0)


# ---------------------------------------------------------------------------
# Retries
# ---------------------------------------------------------------------------

def fake_runs(monkeypatch, outcomes):
    calls = []

    def run(deck, log, stop_time):
        calls.append(Path(deck).read_text())
        outcome = outcomes[len(calls) - 1]
        Path(log).write_text(outcome)
        if outcome != "fine":
            raise quad.waves.IncompleteRun(outcome)

    monkeypatch.setattr(quad.spice, "run", run)
    monkeypatch.setattr(quad.waves, "read_wrdata", lambda data, saved: ("time", "values"))
    return calls


def deck_file(tmp_path):
    path = tmp_path / "run.cir"
    path.write_text(f"{quad.OPTIONS[0][0]}\ntran {quad.STEP_PS}p 4500p 0 {quad.STEP_PS}p\n")
    return path


def test_collapsed_step_is_retried_with_other_options(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small", "fine"])
    assert quad.simulate(deck_file(tmp_path), tmp_path / "run.txt", 4500, ["ck0"]) == ("time", "values")
    assert len(calls) == 2
    assert quad.OPTIONS[1][0] in calls[1]


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["Error: unknown subckt", "fine"])
    with pytest.raises(quad.waves.IncompleteRun):
        quad.simulate(deck_file(tmp_path), tmp_path / "run.txt", 4500, ["ck0"])
    assert len(calls) == 1


def test_every_option_failing_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["Timestep too small"] * len(quad.OPTIONS))
    with pytest.raises(quad.waves.IncompleteRun):
        quad.simulate(deck_file(tmp_path), tmp_path / "run.txt", 4500, ["ck0"])


def test_retry_changes_the_step(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["Timestep too small"] * 2 + ["fine"])
    quad.simulate(deck_file(tmp_path), tmp_path / "run.txt", 4500, ["ck0"])
    step = quad.OPTIONS[2][1]
    assert f"tran {step}p 4500p 0 {step}p" in calls[2]


def test_lost_step_is_retried_at_2_ps(tmp_path, monkeypatch):
    monkeypatch.setattr(quad, "RETRIED", {})
    calls = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; trouble with node xbias.enb", "fine"])
    quad.simulate(deck_file(tmp_path), tmp_path / "run.txt", 4500, ["ck0"])
    assert f"tran {quad.STEP_PS}p 4500p" in calls[0]
    assert "tran 2p 4500p 0 2p" in calls[1]
    assert quad.RETRIED == {"run": 2}


def test_run_finished_at_first_is_not_listed_as_retried(tmp_path, monkeypatch):
    monkeypatch.setattr(quad, "RETRIED", {})
    fake_runs(monkeypatch, ["fine"])
    quad.simulate(deck_file(tmp_path), tmp_path / "run.txt", 4500, ["ck0"])
    assert quad.RETRIED == {}


def test_every_retry_is_at_2_ps():
    assert quad.OPTIONS[0][1] == quad.STEP_PS == 5
    assert [step for _, step in quad.OPTIONS[1:]] == [2] * (len(quad.OPTIONS) - 1)


def test_retried_runs_are_named_in_the_seed_lines(monkeypatch):
    monkeypatch.setattr(quad, "RETRIED", {"seed_agate_frequency": 2, "tune_bands": 2})
    names = ["agate", "agates"]
    results = {"nominal": result(0.3), "agate": result(1.0), "agates": result(1.0)}
    lines = quad.seed_lines(results, names)
    assert lines[1].startswith("# agate ") and lines[1].endswith("retried at 2 ps")
    assert "retried" not in lines[2]
    assert lines[-1] == "# tune_bands retried at 2 ps"


# ---------------------------------------------------------------------------
# Seed setting
# ---------------------------------------------------------------------------

def fake_seed(monkeypatch, outcomes, frequency=4.0e9):
    """seed_run with its frequency run at ``frequency`` and free runs taken from ``outcomes``."""
    settings = []

    def free_run(env, folder, name, flat, ring_ports, band, code):
        settings.append((name, band, code))
        outcome = outcomes[len(settings) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return result(0.5, 1 / outcome)

    monkeypatch.setattr(quad, "deck", lambda *arguments: (None, None))
    monkeypatch.setattr(quad, "simulate", lambda *arguments: (None, None))
    monkeypatch.setattr(quad, "rising_edges", lambda *arguments: 2e-9 + np.arange(6) / frequency)
    monkeypatch.setattr(quad, "free_run", free_run)
    return settings


def run_seed():
    ring = tuning()
    band, code = ring.setting(quad.TARGET)
    return quad.seed_run({}, None, "seed_x", "", RING_PORTS, ring, band, code)


def test_unsettled_seed_off_target_is_moved_and_measured(monkeypatch):
    settings = fake_seed(monkeypatch, [quad.SpacingError("seed_x: the period of ck0 is not settled", 4.35e9),
                                       4.01e9])
    outcome = run_seed()
    assert [name for name, _, _ in settings] == ["seed_x", "seed_x_again"]
    assert settings[1][1:] != settings[0][1:]
    assert 1 / outcome[2] == pytest.approx(4.01e9)
    assert outcome[3:] == settings[1][1:]


def test_unsettled_seed_at_its_setting_stays_a_miss(monkeypatch):
    settings = fake_seed(monkeypatch, [quad.SpacingError("seed_x: the period of ck0 is not settled", 4.0e9)])
    with pytest.raises(quad.SpacingError, match="not settled"):
        run_seed()
    assert len(settings) == 1


def test_seed_unsettled_twice_stays_a_miss(monkeypatch):
    fake_seed(monkeypatch, [quad.SpacingError("seed_x: first", 4.35e9), quad.SpacingError("seed_x: second", 4.0e9)])
    with pytest.raises(quad.SpacingError, match="second"):
        run_seed()


def test_unsettled_seed_without_a_frequency_is_not_moved(monkeypatch):
    settings = fake_seed(monkeypatch, [quad.SpacingError("seed_x: 1 edges of ck0")])
    with pytest.raises(quad.SpacingError):
        run_seed()
    assert len(settings) == 1
