# ---------------------------------------------------------------------------
# test_blocks_crossing.py: decks and figures of the crossing runs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks_crossing  # noqa: E402

HEADER = "* ff\n.include /models/7nm_FF.pm\n.temp -40\n.param vdd=0.735\n.param rscale=0.8\n.param cscale=0.8\n"


@pytest.fixture
def env(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ff", "SIGNOFF_VDD": "0.735"}


def test_crossing_decks_take_the_crossing_header_and_supply(env, tmp_path):
    crossing = blocks_crossing.refpulse.crossing_environment(env, "fast_hot", tmp_path)
    for cell in blocks_crossing.CELLS:
        text = blocks_crossing.deck(crossing, cell, tmp_path).read_text()
        assert f".include {tmp_path / 'header_fast_hot.spice'}" in text
        assert "print tran_end" in text
    header = (tmp_path / "header_fast_hot.spice").read_text()
    assert ".temp 125\n" in header and ".param vdd=0.665\n" in header and ".param rscale=0.8\n" in header
    divider = (tmp_path / "fast_hot_div8.cir").read_text()
    assert "when v(outfast)=0.3325 rise=5" in divider


def test_detector_input_flips_sign_between_clock_edges():
    text = blocks_crossing.bbpd_body(0.7)
    plus = text.split("Vp    src_p 0 PWL(")[1].split(")")[0].split()
    levels = [float(value) for value in plus[1::2]]
    assert levels[0] == pytest.approx(0.2525)
    assert levels[1:3] == pytest.approx([0.2525, 0.2475])
    assert levels[3:5] == pytest.approx([0.2475, 0.2525])


def test_figures_are_read_once_each():
    text = "div8_ratio_fast = 8.001\nother = 3\ndiv8_ratio_slow = 8.000e+00\n"
    assert blocks_crossing.figures(text, ("div8_ratio_fast", "div8_ratio_slow")) == {
        "div8_ratio_fast": 8.001, "div8_ratio_slow": 8.0}


@pytest.mark.parametrize("text", [
    "div8_ratio_fast = 8.0\n",
    "div8_ratio_fast = 8.0\ndiv8_ratio_fast = 4.0\ndiv8_ratio_slow = 8.0\n",
    "div8_ratio_fast = nan\ndiv8_ratio_slow = 8.0\n",
    "div8_ratio_fast = garbled\ndiv8_ratio_slow = 8.0\n",
])
def test_a_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(blocks_crossing.BenchError):
        blocks_crossing.figures(text, ("div8_ratio_fast", "div8_ratio_slow"))


def test_without_a_crossing_every_crossing_of_the_corner_runs(env, monkeypatch, capsys):
    env = dict(env, SIGNOFF_CORNER="ss", SIGNOFF_VDD="0.665")
    monkeypatch.setattr(blocks_crossing.bench, "environment", lambda cells: env)
    decks = []

    def run(path, log, stop):
        decks.append(Path(path).name)
        return "\n".join(f"{name} = {index + 1}" for index, name in
                         enumerate(sum(blocks_crossing.FIGURES.values(), ())))

    monkeypatch.setattr(blocks_crossing.spice, "run", run)
    assert blocks_crossing.main([]) == 0
    assert decks == [f"{name}_{cell}.cir" for name in ("slow_cold", "slow_passive")
                     for cell in blocks_crossing.CELLS]
    out = capsys.readouterr().out
    assert "slow_cold_div8_ratio_fast = 1\n" in out and "slow_passive_bbpd_fall_ps = 3\n" in out


def test_a_failed_run_names_its_crossing_and_cell(env, monkeypatch, capsys):
    monkeypatch.setattr(blocks_crossing.bench, "environment", lambda cells: env)

    def run(path, log, stop):
        raise RuntimeError("timestep too small")

    monkeypatch.setattr(blocks_crossing.spice, "run", run)
    assert blocks_crossing.main([]) == 1
    assert "fast_hot div8: timestep too small" in capsys.readouterr().err
