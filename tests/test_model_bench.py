# ---------------------------------------------------------------------------
# test_model_bench.py: netlist, kick and noise readers of the model bench
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as bench_model  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
OLD_PORTS = """* ring
.subckt ring inj_ip inj_in inj_qp inj_qn ip in qp qn tapp tapn band3 band2 band1 band0 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0 det6 det5 det4 det3 det2 det1 det0 det_sel en nbias vdd vss
.ends ring
"""
NEW_PORTS = """.SUBCKT ring inj_ip inj_in inj_qp inj_qn ip in qp qn tapp tapn range1 range0 band3 band2 band1 band0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 det8 det7 det6 det5 det4 det3 det2 det1 det0
+ det_sel en nbias pbias vdd vss
.ends
"""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, count, detune", [(OLD_PORTS, 36, 7), (NEW_PORTS, 41, 9)])
def test_ring_ports_follow_the_netlist(tmp_path, text, count, detune):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    ports = bench_model.ring_ports(path)
    assert len(ports) == count
    assert ports[-2:] == ["vdd", "vss"]
    assert bench_model.detune_width(ports) == detune
    line = bench_model.ring_instance("Xring", ports, {"inj_ip": "0"}).replace("\n+", "")
    words = line.split()
    assert words[0] == "Xring" and words[-1] == "ring"
    assert words[1] == "0" and words[-2] == "0" and words[5] == "ip"


def test_ring_ports_missing_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ringless a b\n.ends\n")
    with pytest.raises(BenchError):
        bench_model.ring_ports(path)


def test_bus_levels_put_the_sign_in_the_top_bit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NEW_PORTS)
    ports = bench_model.ring_ports(path)
    lines = bench_model.bus_levels(ports, {"band": 9, "code": 513, "detune": -3})
    levels = {line.split()[0][1:]: line.split()[-1] for line in lines}
    assert levels["det8"] == "{vdd}" and levels["det1"] == "{vdd}" and levels["det0"] == "{vdd}"
    assert levels["det2"] == "0"
    assert levels["band3"] == "{vdd}" and levels["band0"] == "{vdd}" and levels["band1"] == "0"
    assert levels["code9"] == "{vdd}" and levels["code0"] == "{vdd}" and levels["code1"] == "0"
    assert levels["range0"] == "{vdd}" and levels["range1"] == "0"
    with pytest.raises(BenchError):
        bench_model.signed_detune(256, 9)


def test_band_table_and_code_guess():
    # 1/f linear in the band, as a binary-weighted bank gives
    bands = (7, 11, 15)
    frequency = [1 / (1 / 6e9 + band * 1.2e-11) for band in bands]
    table = bench_model.band_table(bands, frequency)
    assert table[3] == pytest.approx(1 / (1 / 6e9 + 3 * 1.2e-11), rel=1e-9)
    assert bench_model.code_guess(3.9e9, 1e-3, 4.0e9) == 512 + round(math.log(4.0 / 3.9) / 1e-3)


# ---------------------------------------------------------------------------
# Kicks
# ---------------------------------------------------------------------------

def kicked_ring(period, kicks, shifts, start=1e-9):
    """Differential ring output whose phase is delayed by each shift at its kick."""
    time = np.arange(0, kicks[-1] + 3 * period, 0.5e-12)
    delay = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        delay += np.where(time >= kick, shift, 0.0)
    wave = 0.3 * np.sin(2 * math.pi * (time - start - delay) / period)
    return time, {"ip": wave / 2, "in": -wave / 2}


def test_kick_shifts_recover_known_shifts_and_phases():
    period = 250e-12
    kicks = bench_model.kick_times(period, 4e-9)
    shifts = 1e-12 * np.sin(2 * math.pi * np.arange(len(kicks)) * 5 / 12) + 0.2e-12
    time, values = kicked_ring(period, kicks, shifts)
    phases, found, measured, first = bench_model.kick_shifts(time, values, kicks, period)
    assert measured == pytest.approx(period, rel=1e-6)
    assert np.allclose(found, shifts, atol=0.01e-12)
    expected = ((kicks - 1e-9 - np.concatenate([[0], np.cumsum(shifts)[:-1]])) / period) % 1.0
    assert np.allclose(np.sin(2 * math.pi * phases), np.sin(2 * math.pi * expected), atol=1e-3)
    # a shift of the other sign reads with its own sign
    time, values = kicked_ring(period, kicks, -shifts)
    _, found, _, _ = bench_model.kick_shifts(time, values, kicks, period)
    assert np.allclose(found, -shifts, atol=0.01e-12)


def test_kick_shifts_fail_on_a_stopped_ring():
    period = 250e-12
    kicks = bench_model.kick_times(period, 4e-9)
    time = np.arange(0, kicks[-1] + 3 * period, 1e-12)
    flat = {"ip": np.full_like(time, 0.35), "in": np.full_like(time, 0.30)}
    with pytest.raises((BenchError, IndexError, ValueError)):
        bench_model.kick_shifts(time, flat, kicks, period)


def test_bias_points_sample_one_cycle():
    period = 250e-12
    time = np.arange(0, 2e-9, 1e-12)
    values = {name: np.sin(2 * math.pi * time / period + shift)
              for name, shift in (("ip", 0), ("in", math.pi), ("qp", -math.pi / 2), ("qn", math.pi / 2))}
    points = bench_model.bias_points(time, values, 0.5e-9, period, 4)
    assert np.allclose(points["ip"], [0, 1, 0, -1], atol=1e-3)
    assert np.allclose(points["qp"], [-1, 0, 1, 0], atol=1e-3)


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

def test_read_noise_squares_the_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"{f:.6e} {2e-11:.6e}\n" for f in (1e5, 1e6, 1e7, 1e8)))
    frequency, spectrum = bench_model.read_noise(path)
    assert np.allclose(spectrum, 4e-22)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_empty.txt", "missing.txt"])
def test_read_noise_fails_on_garbled_or_missing_output(name):
    with pytest.raises(ValueError):
        bench_model.read_noise(CASES / name)


def test_correction_curve_fails_without_its_run(tmp_path):
    with pytest.raises(ValueError):
        bench_model.correction_curve(tmp_path / "inject.txt", 0.7)


def test_run_plain_fails_on_an_error_in_the_log(tmp_path):
    deck = tmp_path / "broken.cir"
    deck.write_text("broken deck\n.include nowhere.sp\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError):
        bench_model.run_plain(deck)


# ---------------------------------------------------------------------------
# Phase noise table and plot
# ---------------------------------------------------------------------------

def test_phase_noise_table_in_dbc(tmp_path):
    frequency = np.array([1e6, 1e7])
    level = 1e-27                                       # s^2/Hz of timing
    spectra = {"frequency": frequency, "ring_white": np.full(2, level), "ring_flicker": np.zeros(2),
               "pulse": np.zeros(2), "code_steps": np.array([np.nan, 0.0])}
    path = tmp_path / "phase_noise.csv"
    bench_model.write_phase_noise(path, spectra, 4e9)
    rows = path.read_text().splitlines()
    assert rows[0] == "frequency_hz,ring_white,ring_flicker,pulse,code_steps,total"
    expected = 10 * math.log10((2 * math.pi * 4e9) ** 2 * level / 2)
    assert float(rows[1].split(",")[1]) == pytest.approx(expected, abs=1e-3)
    assert float(rows[1].split(",")[-1]) == pytest.approx(expected, abs=1e-3)
    assert rows[1].split(",")[4] == "nan"
    import plot_phase_noise
    assert plot_phase_noise.read(path)["total"][0] == pytest.approx(expected, abs=1e-3)


def test_phase_noise_plot_rejects_a_garbled_table(tmp_path):
    import plot_phase_noise
    path = tmp_path / "phase_noise.csv"
    path.write_text("frequency_hz,ring_white\n1e6,abc\n")
    with pytest.raises(SystemExit):
        plot_phase_noise.read(path)
    path.write_text("frequency_hz,ring_white\n1e6,-80\n")
    with pytest.raises(SystemExit):
        plot_phase_noise.read(path)


def test_device_shares_group_the_noise_power():
    shares = bench_model.device_shares(CASES / "noise_devices.txt")
    total = 3e-7 ** 2 + 2e-7 ** 2 + 1e-7 ** 2
    assert shares["bias"] == pytest.approx(9 / 14, rel=1e-9) and 9e-14 / total == pytest.approx(9 / 14)
    assert shares["stages"] == pytest.approx(4 / 14, rel=1e-9)
    assert shares["tail_and_dacs"] == pytest.approx(1 / 14, rel=1e-9)
    assert shares["other"] == 0


@pytest.mark.parametrize("text", ["", "onoise_total_n.xring.n1 = abc\n"])
def test_device_shares_fail_on_garbled_output(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        bench_model.device_shares(path)
    with pytest.raises(BenchError):
        bench_model.device_shares(tmp_path / "missing.txt")


# ---------------------------------------------------------------------------
# Injection run's fall-back
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("message, retried", [("doAnalyses: TRAN:  Timestep too small", True),
                                              ("Error: unknown subckt", False)])
def test_injection_run_falls_back_to_gear_only_on_a_lost_time_step(tmp_path, monkeypatch, message,
                                                                     retried):
    ports = bench_model.ring_ports(write(tmp_path, NEW_PORTS))
    calls = []

    def run(deck, log, stop):
        calls.append(deck.read_text())
        if len(calls) == 1:
            log.write_text(message + "\n")
            raise RuntimeError("ngspice exited with 1")
        return ""

    monkeypatch.setattr(bench_model.spice, "run", run)
    if retried:
        _, gear = bench_model.inject_run(tmp_path, "h.spice", "c.spice", ports, 12, 591, 250e-12)
        assert gear and len(calls) == 2
        assert ".option method=gear" in calls[1] and ".option method=trap" in calls[0]
    else:
        with pytest.raises(RuntimeError):
            bench_model.inject_run(tmp_path, "h.spice", "c.spice", ports, 12, 591, 250e-12)
        assert len(calls) == 1


def write(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path
