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


def test_kick_plan_takes_turns_in_node_and_sign():
    times = bench_model.kick_times(250e-12, 4e-9)
    nodes, charges = bench_model.kick_plan(times)
    assert len(times) == bench_model.KICKS
    assert nodes[:4] == ["ip", "qp", "ip", "qp"]
    assert list(np.sign(charges[:4])) == [1, 1, -1, -1]
    for node in ("ip", "qp"):
        mine = np.array([n == node for n in nodes])
        assert np.sum(charges[mine] > 0) == np.sum(charges[mine] < 0) == bench_model.KICKS // 4
        # each node and sign meets distinct phases, and each node twice as many
        spacing = bench_model.KICK_SPACING
        for sign in (1, -1):
            keep = mine & (np.sign(charges) == sign)
            phases = np.round((np.nonzero(keep)[0] * spacing) % 1.0 * 48).astype(int) % 48
            assert len(set(phases)) == bench_model.KICKS // 4
        phases = np.round((np.nonzero(mine)[0] * spacing) % 1.0 * 48).astype(int) % 48
        assert len(set(phases)) == bench_model.KICKS // 2


def test_kick_sources_step_each_kicked_node_by_the_charge():
    times = bench_model.kick_times(250e-12, 4e-9)[:8]
    nodes, charges = bench_model.kick_plan(times)
    lines = bench_model.kick_sources(times, nodes, charges)
    sources = {line.split()[0]: line for line in lines}
    assert set(sources) == {"Vkick_ip", "Ckick_ip", "Vkick_qp", "Ckick_qp", "Ckick_in", "Ckick_qn"}
    assert sources["Ckick_ip"].split()[1:3] == ["ip", "kick_ip"]
    assert sources["Ckick_in"].split()[1:3] == ["in", "0"]
    values = sources["Vkick_ip"].split("PWL(")[1].rstrip(")").split()
    levels = [float(level) for level in values[1::2]]
    steps = np.diff(levels)
    steps = steps[np.abs(steps) > 0]
    assert np.allclose(steps * bench_model.KICK_CAP, charges[np.array(nodes) == "ip"], rtol=1e-3)


def test_node_isfs_from_kicks_on_two_nodes():
    period = 250e-12
    phases = (np.arange(48) * bench_model.KICK_SPACING) % 1.0
    nodes, charges = bench_model.kick_plan(np.arange(48) * bench_model.KICK_SPACING * period)
    truth = {"ip": lambda u: 3e3 * np.sin(2 * math.pi * u) + 200.0,
             "qp": lambda u: 3e3 * np.cos(2 * math.pi * u) - 100.0}
    shifts = np.array([truth[node](phase) * charge for node, phase, charge in zip(nodes, phases, charges)])
    isf, mismatch = bench_model.node_isfs(phases, shifts, nodes, charges)
    grid = np.arange(bench_model.BIAS_POINTS) / bench_model.BIAS_POINTS
    assert np.allclose(isf["ip"], truth["ip"](grid), atol=1e-6)
    assert np.allclose(isf["in"], truth["ip"](grid - 0.5), atol=1e-6)
    assert np.allclose(isf["qn"], truth["qp"](grid - 0.5), atol=1e-6)
    assert max(mismatch.values()) < 1e-9
    with pytest.raises(BenchError):
        bench_model.node_isfs(phases[:12], shifts[:12], nodes[:12], charges[:12])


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
               "bias": np.full(2, 3 * level), "pulse": np.zeros(2), "total": np.full(2, 4 * level),
               "wander": np.array([np.nan, 0.0])}
    path = tmp_path / "phase_noise.csv"
    bench_model.write_phase_noise(path, spectra, 4e9)
    rows = path.read_text().splitlines()
    assert rows[0] == "frequency_hz,ring_white,ring_flicker,bias,pulse,total,wander"
    expected = 10 * math.log10((2 * math.pi * 4e9) ** 2 * level / 2)
    assert float(rows[1].split(",")[1]) == pytest.approx(expected, abs=1e-3)
    assert float(rows[1].split(",")[3]) == pytest.approx(expected + 10 * math.log10(3), abs=1e-3)
    assert float(rows[1].split(",")[5]) == pytest.approx(expected + 10 * math.log10(4), abs=1e-3)
    assert rows[1].split(",")[6] == "nan"
    import plot_phase_noise
    assert plot_phase_noise.read(path)["total"][0] == pytest.approx(expected + 10 * math.log10(4), abs=1e-3)


def test_phase_noise_plot_rejects_a_garbled_table(tmp_path):
    import plot_phase_noise
    path = tmp_path / "phase_noise.csv"
    path.write_text("frequency_hz,ring_white\n1e6,abc\n")
    with pytest.raises(SystemExit):
        plot_phase_noise.read(path)
    path.write_text("frequency_hz,ring_white\n1e6,-80\n")
    with pytest.raises(SystemExit):
        plot_phase_noise.read(path)


def known_transfers():
    """Signed transfers into ip, in, qp, qn of four devices at 8 points, and each one's reference."""
    points = 8
    phase = 2 * math.pi * np.arange(points) / points
    share = 0.5 + 0.45 * np.sin(phase)
    t = np.zeros((points, 4, 4))
    t[:, 0, :] = np.column_stack([-share, share, 0 * share, 0 * share]) * 1e-11   # pair device, drain on in
    t[:, 1, :] = -np.column_stack([share, 1 - share, 0 * share, 0 * share]) * 2e-11  # tail, drain not held
    t[:, 2, :] = np.column_stack([share, 1 - share, 1 - share, share]) * 1e-12  # reference, all four
    t[:, 3, :] = np.column_stack([0 * share + 0.75, -0.25 + 0 * share, -0.25 + 0 * share, -0.25 + 0 * share]) * 3e-12
    references = np.array([1, -1, -1, 0])
    return t, references


def powers(t):
    """Squared density into each sense at two frequencies, the second one half the first."""
    power = {}
    for sense, nodes in bench_model.SENSES.items():
        columns = [bench_model.NODES.index(node) for node in nodes]
        total = t[:, :, columns].sum(axis=-1) ** 2
        power[sense] = np.stack([total, total / 4], axis=1)
    return power


def test_signed_transfers_recover_known_signs():
    t, references = known_transfers()
    transfers, unresolved = bench_model.signed_transfers(powers(t), references)
    assert unresolved == pytest.approx(0.0, abs=1e-12)
    for index, node in enumerate(bench_model.NODES):
        got = transfers[node][:, 0, :]
        expected = t[:, :, index].copy()
        expected[:, 1] *= -1                            # the tail's sum is made positive
        assert np.allclose(got, expected, atol=1e-20), node
        assert np.allclose(transfers[node][:, 1, :], expected / 2, atol=1e-20)
    # the pair device's own drain stays positive, its partner negative
    assert np.all(transfers["in"][:, 0, 0] > 0) and np.all(transfers["ip"][:, 0, 0] < 0)


def test_signed_transfers_report_incoherent_parts():
    t, references = known_transfers()
    power = powers(t)
    # the tail's two parts added in power, as two independent sources would
    power["i"][:, :, 1] = power["ip"][:, :, 1] + power["in"][:, :, 1]
    _, unresolved = bench_model.signed_transfers(power, references)
    assert unresolved > 0.3


def test_expanded_devices_keep_the_first_terminal():
    text = """   240 : n.xring.xstage_i.npair_p in qn xring.xstage_i.tail 0 nmos_slvt l=20n nfin=96
   402 : r.xring.rcm_ip ip xring.cm   5.000000000000000e+04
   317 : c.xring.xunit6_0.cw_drain xring.xunit6_0.drain 0   1.5e-16
    12 : n.xbias.ncore_d xbias.d xbias.g 0 0 nmos_lvt l=40n nfin=4
"""
    devices = bench_model.expanded_devices(text)
    assert devices == {"n.xring.xstage_i.npair_p": "in", "r.xring.rcm_ip": "ip", "n.xbias.ncore_d": "xbias.d"}
    names = sorted(devices)
    assert list(bench_model.device_references(names, devices)) == [-1, 1, 0]
    with pytest.raises(BenchError):
        bench_model.expanded_devices(text.replace("xring", "xother"))


def test_device_groups():
    assert bench_model.device_group("n.xring.xstage_q.ntail_12") == "tails"
    assert bench_model.device_group("n.xring.xstage_i.npair_p") == "stages"
    assert bench_model.device_group("n.xring.xunit9_3.nsource") == "reference_and_dacs"


def test_sense_sources_chain_the_held_nodes():
    lines = bench_model.sense_sources({"ip": ("ip",), "i": ("ip", "in")})
    assert lines == ["Hs_ip_0 s_ip 0 Vf_ip 1", "Hs_i_0 s_i_0 0 Vf_ip 1", "Hs_i_1 s_i s_i_0 Vf_in 1"]


def step_windows(up, down, nominal=4.0e9, drift=0.0):
    spans = [nominal]
    for node in bench_model.BIAS_STEPS:
        spans += [nominal + up[node], nominal + down[node]]
    return [(value, value - drift / 2, value + drift / 2) for value in spans]


def test_bias_gains_from_steps_of_either_sign():
    levels = {"nbias": 0.37, "pbias": 0.30}
    up, down = {"nbias": 2.0e7, "pbias": -1.0e6}, {"nbias": -2.0e7, "pbias": 1.0e6}
    gains = bench_model.gains_from_steps(step_windows(up, down), levels)
    assert gains["nbias"] == pytest.approx(2.0e7 / bench_model.BIAS_STEPS["nbias"], rel=1e-12)
    assert gains["pbias"] == pytest.approx(-1.0e6 / bench_model.BIAS_STEPS["pbias"], rel=1e-12)
    swapped = bench_model.gains_from_steps(step_windows(down, up), levels)
    assert swapped["nbias"] == pytest.approx(-gains["nbias"]) and swapped["pbias"] == pytest.approx(-gains["pbias"])


@pytest.mark.parametrize("fault", ["drift", "curved", "still"])
def test_bias_gains_fail_on_unsettled_curved_or_dead_steps(fault):
    up, down = {"nbias": 2.0e7, "pbias": -1.0e6}, {"nbias": -2.0e7, "pbias": 1.0e6}
    drift = 0.0
    if fault == "drift":
        drift = 5e6
    elif fault == "curved":
        down["nbias"] = -1.0e7
    else:
        up["pbias"] = down["pbias"] = 0.0
    with pytest.raises(BenchError):
        bench_model.gains_from_steps(step_windows(up, down, drift=drift), {"nbias": 0.37, "pbias": 0.30})


def test_bias_spans_step_each_input_either_way():
    spans = bench_model.bias_spans({"nbias": 0.37, "pbias": 0.30})
    assert len(spans) == 5 and spans[0] == {"nbias": 0.37, "pbias": 0.30}
    assert spans[1]["nbias"] == pytest.approx(0.37 + bench_model.BIAS_STEPS["nbias"]) and spans[1]["pbias"] == 0.30
    assert spans[4]["pbias"] == pytest.approx(0.30 - bench_model.BIAS_STEPS["pbias"]) and spans[4]["nbias"] == 0.37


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


# ---------------------------------------------------------------------------
# Checks and corners
# ---------------------------------------------------------------------------

def test_check_reading_is_the_resistor_noise_through_the_gain(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    expected = 35e9 * math.sqrt(4 * 1.380649e-23 * 298.15 * bench_model.CHECK_OHMS)
    assert bench_model.check_reading(header, -35e9) == pytest.approx(expected, rel=1e-12)
    header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(BenchError):
        bench_model.check_reading(header, 35e9)


def test_flicker_corner_of_a_known_spectrum():
    from hawq import model
    assert bench_model.flicker_corner(model.RingNoise(2e-16, 2e-11)) == pytest.approx(1e5, rel=1e-6)
    frequency = np.geomspace(1e3, 1e9, 50)
    table = model.Spectrum(frequency, model.RingNoise(2e-16, 4e-12).psd(frequency))
    assert bench_model.flicker_corner(table) == pytest.approx(2e4, rel=1e-2)


def test_dc_terms_follow_the_measured_gain_along_the_check_pattern():
    points, frequency = 8, np.array([1e5, 1e6, 1e7, 1e8])
    phase = 2 * math.pi * np.arange(points) / points
    steer = 0.5 + 0.45 * np.sin(phase)
    check = np.column_stack([steer, 1 - steer, 1 - steer, steer]) * 1e-12          # into both stages
    common = 2 * check                                                           # feeds the tails as nbias does
    differential = np.column_stack([-np.ones(points), np.ones(points), np.zeros(points), np.zeros(points)]) * 1e-12
    levels = {"check": (1.0, 0.0), "common": (1.0, 1e6), "differential": (1.0, 1e6)}  # white, flicker / white
    patterns = {"check": check, "common": common, "differential": differential}
    names = ["n.xring.xunit0.nsource", "n.xring.xstage_i.npair_p", bench_model.CHECK]
    order = ["common", "differential", "check"]
    devices = {names[0]: "xring.vt", names[1]: "in"}
    t = np.zeros((points, len(frequency), 3, 4))
    for index, name in enumerate(order):
        white, corner = levels[name]
        t[:, :, index, :] = patterns[name][:, None, :] * np.sqrt(white + white * corner / frequency)[None, :, None]
    power = {}
    for sense, nodes in bench_model.SENSES.items():
        columns = [bench_model.NODES.index(node) for node in nodes]
        power[sense] = t[..., columns].sum(axis=-1) ** 2
    isf = {"ip": 3e3 * np.cos(phase) + 400, "in": -3e3 * np.cos(phase) + 100,
           "qp": 3e3 * np.sin(phase) + 400, "qn": -3e3 * np.sin(phase) + 400}
    f_out = 4e9
    reading = np.mean(sum(isf[node] * check[:, i] for i, node in enumerate(bench_model.NODES)))
    plain = bench_model.ring_device_noise(frequency, power, names, devices, isf, f_out, abs(reading) * f_out)
    doubled = bench_model.ring_device_noise(frequency, power, names, devices, isf, f_out, 2 * abs(reading) * f_out)
    assert plain[3] == pytest.approx(1.0, rel=1e-6) and doubled[3] == pytest.approx(0.5, rel=1e-6)
    # the common device's DC term doubles, so its flicker is four times; the differential one's stays
    assert doubled[0]["reference_and_dacs"].flicker == pytest.approx(4 * plain[0]["reference_and_dacs"].flicker,
                                                                       rel=1e-6)
    assert doubled[0]["stages"].flicker == pytest.approx(plain[0]["stages"].flicker, rel=1e-6)
    assert plain[0]["reference_and_dacs"].flicker == pytest.approx(
        (2 * reading) ** 2 * 1e6 / (4 * math.pi ** 2), rel=1e-6)
    assert plain[0]["stages"].flicker == pytest.approx((300e-12) ** 2 * 1e6 / (4 * math.pi ** 2), rel=1e-6)
