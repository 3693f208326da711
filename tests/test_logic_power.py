# ---------------------------------------------------------------------------
# test_logic_power.py: gate-level replay and power of the logic
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_replay as replay  # noqa: E402
from logic_replay import ReplayError  # noqa: E402

COUNTER_SCOPE = "replay_counter_bench/u_logic"

tools = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                           reason="Icarus is not installed")
flow = pytest.mark.skipif(not (shutil.which("yosys") and shutil.which("sta")),
                          reason="Yosys or OpenSTA is not installed")


# ---------------------------------------------------------------------------
# Activity file reader
# ---------------------------------------------------------------------------

def test_reader_counts_the_known_toggles():
    vcd = replay.Vcd(CASES / "replay_toggles.vcd")
    assert vcd.unit == pytest.approx(10e-12)
    assert (vcd.start, vcd.end) == (100, 400)
    assert vcd.toggles("top/u_logic/clk") == 6
    assert vcd.toggles("top/u_logic/bus") == 2
    assert vcd.toggles("top/u_logic/bus", 3) == 1
    assert vcd.toggles("top/u_logic/bus", 2) == 0


def test_reader_keeps_the_last_value_of_a_time_stamp_and_extends_short_vectors():
    vcd = replay.Vcd(CASES / "replay_toggles.vcd")
    assert vcd.value_at("top/u_logic/bus", 100) == "0101"
    assert vcd.value_at("top/u_logic/bus", 200) == "1100"
    assert vcd.value_at("top/u_logic/bus", 349) == "zzzz"
    assert vcd.value_at("top/u_logic/bus", 350) == "0011"
    assert vcd.value_at("top/u_logic/Width", 100) == "0100"


def test_reader_places_bits_of_either_range_order():
    vcd = replay.Vcd(CASES / "replay_toggles.vcd")
    down, bus = vcd.find("top/u_logic/down"), vcd.find("top/u_logic/bus")
    value = vcd.value_at("top/u_logic/down", 400)
    assert value == "110"
    assert value[down.index(0)] == "1" and value[down.index(2)] == "0"
    assert (bus.index(3), bus.index(0)) == (0, 3)
    with pytest.raises(ReplayError):
        bus.index(4)


def test_reader_finds_nested_scopes():
    vcd = replay.Vcd(CASES / "replay_toggles.vcd")
    assert "top/u_logic/helper/result" in vcd.vars
    with pytest.raises(ReplayError):
        vcd.find("top/clk")


def test_reader_rejects_a_garbled_value():
    with pytest.raises(ReplayError, match="not understood"):
        replay.Vcd(CASES / "replay_garbled.vcd")


@pytest.mark.parametrize("edit", [
    ("#250\n", "#50\n"),
    ("$enddefinitions $end\n", ""),
    ("$timescale\n\t10ps\n$end\n", ""),
    ("1!\n", "1?\n"),
    ("$upscope $end\n$enddefinitions", "$enddefinitions"),
])
def test_reader_rejects_a_broken_file(tmp_path, edit):
    text = (CASES / "replay_toggles.vcd").read_text()
    assert edit[0] in text
    path = tmp_path / "broken.vcd"
    path.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(ReplayError):
        replay.Vcd(path)


def test_reader_rejects_a_missing_or_empty_file(tmp_path):
    with pytest.raises(ReplayError, match="missing or empty"):
        replay.Vcd(tmp_path / "absent.vcd")
    (tmp_path / "empty.vcd").write_text("")
    with pytest.raises(ReplayError, match="missing or empty"):
        replay.Vcd(tmp_path / "empty.vcd")


# ---------------------------------------------------------------------------
# Comparison and its window
# ---------------------------------------------------------------------------

def test_disagreements_catch_a_late_edge_in_either_order():
    rtl = [(0, "0"), (10, "1"), (20, "0")]
    late = [(2, "0"), (13, "1"), (22, "0")]
    assert replay.disagreements(rtl, late, 2, 0, 30) == [(10, "1", "0")]
    assert replay.disagreements(late, rtl, -2, 2, 32) == [(12, "0", "1")]
    assert replay.disagreements(rtl, [(2, "0"), (12, "1"), (22, "0")], 2, 0, 30) == []


def test_disagreements_see_an_inverted_output():
    rtl = [(0, "0"), (10, "1")]
    assert replay.disagreements(rtl, [(0, "1"), (10, "0")], 0, 0, 20) == [(0, "0", "1"), (10, "1", "0")]


def test_comparison_starts_after_the_release_of_reset(tmp_path):
    vcd = counter_vcd(tmp_path, 0)
    start = replay.compare_from(vcd, COUNTER_SCOPE, "ckl", "rst_n", 2)
    assert start == 1500
    assert replay.compare_from(counter_vcd(tmp_path, 6000), COUNTER_SCOPE, "ckl", "rst_n", 2) == 6000
    with pytest.raises(ReplayError):
        replay.compare_from(vcd, COUNTER_SCOPE, "ckl", "rst_n", 100)


def test_flops_name_their_registers():
    assert replay.register_of("\\u_loop.x_q[12]_reg") == ("u_loop/x_q", 12)
    assert replay.register_of("div_rst_q_reg") == ("div_rst_q", None)
    with pytest.raises(ReplayError):
        replay.register_of("_4216_")


# ---------------------------------------------------------------------------
# Replay of a small netlist
# ---------------------------------------------------------------------------

def counter_vcd(folder, start_ps):
    """RTL activity of the counter case, opened at start_ps."""
    run = folder / f"rtl_{start_ps}"
    run.mkdir(exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(run / "counter"), str(CASES / "replay_counter.sv")],
                   check=True)
    subprocess.run(["vvp", "-n", str(run / "counter"), f"+start_ps={start_ps}"], cwd=run, check=True,
                   capture_output=True)
    return replay.Vcd(run / "counter.vcd")


def replay_counter(folder, vcd, netlist=CASES / "replay_counter.v"):
    return replay.replay(vcd.path, COUNTER_SCOPE, netlist, "replay_counter", folder / "replay", settle_edges=2)


@tools
def test_replay_from_mid_run_loads_the_state_and_agrees(tmp_path):
    vcd = counter_vcd(tmp_path, 6000)
    assert vcd.value_at(f"{COUNTER_SCOPE}/count_q", 6000) not in ("0000", "1001")
    result = replay_counter(tmp_path, vcd)
    assert result["flops"] == 5
    assert result["output_disagreements"] == []
    assert result["state_disagreements"] == []
    assert result["window_ns"] == pytest.approx(14.0)
    assert result["compared_ns"] == pytest.approx(14.0)
    gate = replay.Vcd(result["vcd"])
    for name in ("count", "parity"):
        assert gate.toggles(f"hawq_replay/{name}") == vcd.toggles(f"{COUNTER_SCOPE}/{name}") > 0
    assert gate.toggles("hawq_replay/u_logic/parity_q_reg/CLK") == vcd.toggles(f"{COUNTER_SCOPE}/ckl") == 28


@tools
def test_replay_from_reset_agrees_after_settling(tmp_path):
    result = replay_counter(tmp_path, counter_vcd(tmp_path, 0))
    assert result["output_disagreements"] == []
    assert result["compared_ns"] == pytest.approx(18.5)


@tools
def test_flops_loaded_the_wrong_way_disagree(tmp_path, monkeypatch):
    vcd = counter_vcd(tmp_path, 6000)
    loads = dict(replay.FLOP_LOADS)
    cell = "DFFASRHQNx1_ASAP7_75t_R"
    loads[cell] = {"0": loads[cell]["1"], "1": loads[cell]["0"]}
    monkeypatch.setattr(replay, "FLOP_LOADS", loads)
    result = replay_counter(tmp_path, vcd)
    assert result["output_disagreements"]
    assert result["state_disagreements"]


@tools
def test_a_missing_port_fails(tmp_path):
    vcd = counter_vcd(tmp_path, 6000)
    text = vcd.path.read_text()
    line = re.search(r"^\$var wire 1 (\S+) en \$end$", text, re.M)
    assert line
    broken = tmp_path / "no_en.vcd"
    broken.write_text(text.replace(line.group(0), f"$var wire 1 {line.group(1)} enable $end"))
    with pytest.raises(ReplayError, match="input port en "):
        replay_counter(tmp_path, replay.Vcd(broken))


@tools
def test_a_missing_register_fails(tmp_path):
    vcd = counter_vcd(tmp_path, 6000)
    netlist = tmp_path / "replay_counter.v"
    netlist.write_text((CASES / "replay_counter.v").read_text().replace("parity_q_reg", "spare_q_reg"))
    with pytest.raises(ReplayError, match="spare_q"):
        replay_counter(tmp_path, vcd, netlist)


@tools
def test_a_flop_without_a_state_load_fails(tmp_path):
    vcd = counter_vcd(tmp_path, 6000)
    netlist = tmp_path / "replay_counter.v"
    text = (CASES / "replay_counter.v").read_text()
    netlist.write_text(text.replace("DFFASRHQNx1_ASAP7_75t_R parity_q_reg", "DFFHQNx1_ASAP7_75t_R parity_q_reg"))
    with pytest.raises(ReplayError, match="no way to load"):
        replay_counter(tmp_path, vcd, netlist)


@tools
def test_the_planted_gate_fault_disagrees_with_the_rtl(tmp_path):
    vcd = counter_vcd(tmp_path, 6000)
    copy = tmp_path / "copy"
    (copy / "tests" / "cases").mkdir(parents=True)
    netlist = copy / "tests" / "cases" / "replay_counter.v"
    netlist.write_text((CASES / "replay_counter.v").read_text())
    patch = ROOT / "tests" / "faults" / "replay_counter_parity_inverted.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    assert netlist.read_text() != (CASES / "replay_counter.v").read_text()
    result = replay_counter(tmp_path, vcd, netlist)
    assert any(line.startswith("parity ") for line in result["output_disagreements"])
    assert not any(line.startswith("count ") for line in result["output_disagreements"])
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_replay.py"), str(vcd.path), COUNTER_SCOPE,
                           str(netlist), str(tmp_path / "cli"), "--top", "replay_counter", "--settle-edges", "2"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "disagree" in done.stderr


# ---------------------------------------------------------------------------
# Power script on the whole logic
# ---------------------------------------------------------------------------

def script(*args):
    return subprocess.run(["bash", str(ROOT / "benches" / "logic_power.sh"), *map(str, args)],
                          capture_output=True, text=True)


def test_the_power_script_fails_on_a_missing_activity_file(tmp_path):
    done = script("tt", tmp_path / "synth", tmp_path / "absent.vcd", "hawq_cosim/u_logic", "2.0")
    assert done.returncode != 0
    assert "activity file" in done.stderr


def liberty_files():
    folder = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
    names = ["SEQ_RVT_TT_nldm_220123.lib", "SIMPLE_RVT_TT_nldm_211120.lib.gz", "INVBUF_RVT_TT_nldm_220122.lib.gz",
             "AO_RVT_TT_nldm_211120.lib.gz", "OA_RVT_TT_nldm_211120.lib.gz"]
    return [str(folder / f"asap7sc7p5t_{name}") for name in names]


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


@tools
@flow
def test_the_power_script_annotates_the_replayed_netlist(tmp_path):
    run = tmp_path / "cosim"
    run.mkdir()
    sources = [*sorted((ROOT / "rtl").glob("*.sv")), ROOT / "benches" / "hawq_cosim.sv",
               ROOT / "benches" / "hawq_cosim_drive.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(run / "drive"), *map(str, sources)], check=True)
    subprocess.run(["vvp", "-n", str(run / "drive"), "+preset=1", "+range_rep=1", "+band_rep=8", "+code_rep=500",
                    "+range_main=1", "+band_main=8", "+code_main=520", "+det=0", "+phase=0", "+inj_en=1",
                    "+vcd_start_ns=40", "+stop_ns=60"], cwd=run, check=True, capture_output=True)
    done = script("tt", tmp_path / "synth", run / "logic.vcd", "hawq_cosim/u_logic", "2.004")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["logic_annotated_pct"] >= 90
    assert 0.05 < found["logic_power_mw"] < 5
    assert found["logic_replay_output_disagreements"] == 0
    assert found["logic_replay_state_disagreements"] == 0
    assert found["logic_replay_window_ns"] == pytest.approx(20, abs=0.5)
    bench = (tmp_path / "synth" / "replay" / "hawq_replay.v").read_text()
    assert bench.count("force u_logic.") == found["logic_replay_flops"] > 500

    # A scope that names nothing leaves OpenSTA no file activity, which fails
    synth = tmp_path / "synth"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "logic_power.tcl")],
                          capture_output=True, text=True,
                          env={**os.environ,
                               "HAWQ_NETLIST": str(synth / "hawq_logic.v"),
                               "HAWQ_LIBERTY": " ".join(liberty_files()),
                               "HAWQ_VCD": str(synth / "replay" / "gate.vcd"),
                               "HAWQ_SCOPE": "hawq_replay/u_other",
                               "HAWQ_CKL_PERIOD_NS": "2.004",
                               "HAWQ_REPORT": str(tmp_path / "power.rpt")})
    assert done.returncode != 0
    assert "annotation report" in done.stdout + done.stderr
