# ---------------------------------------------------------------------------
# test_dac_seeds.py: mismatch copies and DAC figures of the seed runs
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dac_seeds  # noqa: E402
from hawq.bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"

NETLIST = """* two levels
.subckt leaf a b vss
Nlow  a  b  vss  vss  nmos_lvt  l=20n  nfin=2  ; a comment
Nhigh b  a  vss  vss  nmos_lvt  l=20n
+ nfin=4
Rload a  b  1k
.ends leaf
.subckt top a b vss
Xone a b vss leaf
Xtwo b a vss leaf
Ntop a a vss vss nmos_lvt l=20n nfin=1
.ends top
"""


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# ---------------------------------------------------------------------------
# Seeds and mismatch copies
# ---------------------------------------------------------------------------

def test_seed_names():
    seeds = dac_seeds.read_seeds(CASES / "mismatch_seeds.txt")
    assert len(seeds) == 20
    assert len(set(seeds.values())) == 20
    assert all(re.fullmatch(r"[a-z]+", name) for name in seeds)


@pytest.mark.parametrize("text", ["amber 1\namber 2\n", "amber 1\nbirch 1\n", "amber\n", "Amber 1\n",
                                  "amber one\n", "# nothing\n", ""])
def test_garbled_seeds_fail(tmp_path, text):
    path = tmp_path / "seeds.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        dac_seeds.read_seeds(path)


def test_every_instance_gets_its_own_offsets():
    text, copies = dac_seeds.uniquify(NETLIST, {"xa": "top", "xb": "top"}, 0.015, 7)
    assert copies == {"xa": "top__xa", "xb": "top__xb"}
    values = offsets(text)
    # two tops, each with one device and two leaves of two devices
    assert len(values) == 10
    assert len(set(values)) == 10
    assert ".subckt leaf__xa.xone" in text and ".subckt leaf__xb.xtwo" in text
    assert "Xone a b vss leaf__xa.xone" in text
    # the original cells stay, without offsets
    original = text.split("* copies with threshold offsets")[0]
    assert "delvtrand" not in original


def test_offsets_follow_the_seed_and_sigma():
    first, _ = dac_seeds.uniquify(NETLIST, {"xa": "top"}, 0.015, 7)
    again, _ = dac_seeds.uniquify(NETLIST, {"xa": "top"}, 0.015, 7)
    other, _ = dac_seeds.uniquify(NETLIST, {"xa": "top"}, 0.015, 8)
    assert offsets(first) == offsets(again)
    assert offsets(first) != offsets(other)
    many = "\n".join(["* many", ".subckt wide a vss"] + [f"N{k} a a vss vss nmos_lvt l=20n nfin=1" for k in range(2000)]
                     + [".ends wide"])
    text, _ = dac_seeds.uniquify(many, {"xw": "wide"}, 0.015, 3)
    values = np.array(offsets(text))
    assert len(values) == 2000
    assert 0.0135 < values.std() < 0.0165
    assert abs(values.mean()) < 0.002


def test_existing_offset_and_missing_cell_fail():
    with pytest.raises(ValueError):
        dac_seeds.uniquify(NETLIST.replace("nfin=1", "nfin=1 delvtrand=0.01"), {"xa": "top"}, 0.015, 1)
    with pytest.raises(ValueError):
        dac_seeds.uniquify(NETLIST, {"xa": "nokit"}, 0.015, 1)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def write_rows(path, values, currents):
    lines = [f" {value:.6e} {first:.6e} {value:.6e} {second:.6e}" for value, (first, second) in zip(values, currents)]
    path.write_text("\n".join(lines) + "\n")


def test_table_reads_both_rings(tmp_path):
    values = np.arange(-3, 4)
    write_rows(tmp_path / "t.txt", values, [(1e-4 + k * 1e-7, 2e-4 + k * 1e-7) for k in values])
    table = dac_seeds.read_table(tmp_path / "t.txt", np.arange(-3, 4))
    assert table["main"][0] == pytest.approx(1e-4 - 3e-7)
    assert table["rep"][-1] == pytest.approx(2e-4 + 3e-7)


def test_operating_point_rows(tmp_path):
    # wrdata of an operating point pairs each vector with the first one
    rows = [f" {v:.6e} {v:.6e} {v:.6e} {1e-4 + v * 1e-7:.6e} {v:.6e} {2e-4:.6e}" for v in (0, 1, 2, 4, -1)]
    (tmp_path / "p.txt").write_text("\n".join(rows) + "\n")
    table = dac_seeds.read_table(tmp_path / "p.txt", [0, 1, 2, 4, -1])
    assert table["main"][3] == pytest.approx(1e-4 + 4e-7)
    assert table["rep"][4] == pytest.approx(2e-4)
    with pytest.raises(BenchError):
        dac_seeds.read_table(tmp_path / "p.txt", [0, 1, 2, 4, 1])


def test_sum_of_bits():
    bits, checks = dac_seeds.points("code")
    assert bits == [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512] and 511 in checks
    measured = {0: 10.0, **{2 ** bit: 10.0 + 2 ** bit * 0.5 for bit in range(10)}}
    measured[512] += 3.0                # bit 9 strong by 6 codes
    table = dac_seeds.superposed(measured, "code", np.arange(1024))
    assert table[511] == pytest.approx(10.0 + 511 * 0.5)
    assert table[512] == pytest.approx(10.0 + 512 * 0.5 + 3.0)
    bits, _ = dac_seeds.points("detune")
    measured = {value: 5.0 + value * (0.2 if value > 0 else 0.1) for value in bits}
    table = dac_seeds.superposed(measured, "detune", np.arange(-255, 256))
    assert table[0] == pytest.approx(5.0 - 25.5)
    assert table[-1] == pytest.approx(5.0 + 51.0)
    assert table[255] == pytest.approx(5.0)


@pytest.mark.parametrize("damage", ["short", "garbled", "negative", "columns"])
def test_damaged_table_fails(tmp_path, damage):
    values = np.arange(0, 8)
    currents = [(1e-4, 2e-4)] * len(values)
    if damage == "short":
        values = values[:-1]
        currents = currents[:-1]
    if damage == "negative":
        currents[3] = (-1e-4, 2e-4)
    write_rows(tmp_path / "t.txt", values, currents)
    if damage == "garbled":
        text = (tmp_path / "t.txt").read_text().replace("2.000000e-04", "2.0x0e-04", 1)
        (tmp_path / "t.txt").write_text(text)
    if damage == "columns":
        text = (tmp_path / "t.txt").read_text().replace("\n", " 1\n", 1)
        (tmp_path / "t.txt").write_text(text)
    with pytest.raises(BenchError):
        dac_seeds.read_table(tmp_path / "t.txt", np.arange(8))


def test_sweep_bits_count_in_binary():
    lines = dac_seeds.sweep_bits("code")
    assert len(lines) == 10

    def level(line, value):
        expression = line.split("V=", 1)[1].replace("{vdd}", "1").replace("v(sweep)", str(value))
        return eval(expression, {"floor": np.floor, "abs": abs})
    for value in (0, 1, 511, 512, 1023, 682):
        bits = [level(line, value) for line in lines]
        assert sum(int(bit) << index for index, bit in enumerate(bits)) == value
    detune = dac_seeds.sweep_bits("detune")
    assert len(detune) == 9

    def signed(value):
        sign = 1 if value < 0 else 0
        magnitude = [level(line, value) for line in detune[1:]]
        return sign, sum(int(bit) << index for index, bit in enumerate(magnitude))
    assert signed(-255) == (1, 255)
    assert signed(-1) == (1, 1)
    assert signed(0) == (0, 0)
    assert signed(200) == (0, 200)


def test_stages_give_way_to_resistors():
    text = ".subckt ring_stage inp inn outp outn vt vdd vss\nNpair outn inp tail vss nmos_slvt l=20n nfin=4\n" \
           ".ends ring_stage\n.subckt other a vss\nRa a vss 1k\n.ends other\n"
    out = dac_seeds.without_stages(text)
    assert "Npair" not in out
    assert "Rhold_p outp vss 1meg" in out and "Rhold_n outn vss 1meg" in out
    assert "Ra a vss 1k" in out
    with pytest.raises(ValueError):
        dac_seeds.without_stages(text.replace(".ends ring_stage\n", ""))
    with pytest.raises(ValueError):
        dac_seeds.without_stages(text.replace(" outp ", " out_p "))


def test_unknown_ring_pin_fails():
    with pytest.raises(ValueError):
        dac_seeds.pin_nets(["inj_ip", "gremlin"], "main", 11, 512, 0, 1)
    nets = dac_seeds.pin_nets(["code1", "code0", "band1", "band0", "ip", "vss"], "main", 2, 1, 0, 1)
    assert nets == ["0", "high", "high", "0", "main_ip", "0"]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

LSB = 2.5e-4               # share of frequency a code


def linear(gain=LSB, size=dac_seeds.CODES):
    return 1 + gain * np.arange(size)


def test_exponent_of_a_power_law():
    currents = np.array([2e-4, 3e-4, 4e-4])
    assert dac_seeds.exponent(5e9 * (currents / 3e-4) ** 0.8, currents) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        dac_seeds.exponent([4e9, 4e9], [3e-4, 3e-4])
    with pytest.raises(ValueError):
        dac_seeds.exponent([4e9, -4e9], [3e-4, 4e-4])


def test_relative_table():
    table = dac_seeds.relative([1e-4, 4e-4], 0.5)
    assert table == pytest.approx([1.0, 2.0])
    with pytest.raises(ValueError):
        dac_seeds.relative([1e-4, float("nan")], 0.5)
    with pytest.raises(ValueError):
        dac_seeds.relative([1e-4, 2e-4], 0.0)


def test_linear_rings_track():
    main = linear()
    replica = linear(1.3 * LSB)
    # only the rounding of the followed code remains, at most half a code
    assert dac_seeds.tracking_error(main, replica, 500, 300) <= 0.5 * LSB * 1.02
    assert dac_seeds.worst_tracking(main, replica, range(256, 769, 64)) <= 0.5 * LSB * 1.02


def test_a_carry_error_shows_in_tracking():
    main = linear()
    step = 12 * LSB
    main[576:] += step                  # a unit 12 codes too strong from code 576 on
    replica = linear()
    # The step also raises the main ring's gain counted over 512 codes, which
    # takes back 12/512 of the 80 codes followed, about 2 codes.
    expected = step - 80 * LSB * 12 / 512
    error = dac_seeds.tracking_error(main, replica, 540, 540)
    assert error == pytest.approx(expected, rel=0.15)
    # the same error with the rings swapped
    assert dac_seeds.tracking_error(replica, main, 540, 540) == pytest.approx(expected, rel=0.15)
    # far from the carry, the rounding of the followed code only
    assert dac_seeds.tracking_error(main, replica, 300, 300) < LSB
    assert dac_seeds.worst_tracking(main, replica, [300, 540]) == pytest.approx(expected, rel=0.15)


def test_tracking_past_the_dac_fails():
    with pytest.raises(ValueError):
        dac_seeds.tracking_error(linear(), linear(), 20, 20)
    flat = np.ones(dac_seeds.CODES)
    with pytest.raises(ValueError):
        dac_seeds.tracking_error(flat, linear(), 512, 512)


def detune_table(up=1e-4, down=1e-4, size=255):
    codes = np.arange(-size, size + 1)
    return np.where(codes >= 0, codes * up, codes * down)


def test_even_detune_steps():
    low, high = dac_seeds.detune_steps(detune_table(), 0.011)
    # 110 codes of lock range: 13.75 codes a step, rounded
    assert 0.9 < low <= 1.0 <= high < 1.1


def test_unequal_signs_come_out_in_calibration():
    low, high = dac_seeds.detune_steps(detune_table(up=1.2e-4, down=0.8e-4), 0.011, offsets=(0,))
    assert 0.85 < low and high < 1.15
    # a trim that moves a step across zero detune meets the change of gain
    even = dac_seeds.detune_steps(detune_table(), 0.011, offsets=(-6,))
    low, high = dac_seeds.detune_steps(detune_table(up=1.5e-4, down=0.6e-4), 0.011, offsets=(-6,))
    assert high - low > (even[1] - even[0]) + 0.05


def test_a_detune_carry_error_shows_in_the_steps():
    table = detune_table()
    table[255 + 32:] += 8e-4            # bit 5 eight codes strong
    low, high = dac_seeds.detune_steps(table, 0.011)
    assert high > 1.4
    table = detune_table()
    table[:255 - 31] += 8e-4            # on the slower side, the step shrinks
    low, high = dac_seeds.detune_steps(table, 0.011)
    assert low < 0.6


def test_bad_detune_tables_fail():
    with pytest.raises(ValueError):
        dac_seeds.detune_steps(detune_table(size=20), 0.011)
    with pytest.raises(ValueError):
        dac_seeds.detune_steps(-detune_table(), 0.011)
    with pytest.raises(ValueError):
        dac_seeds.detune_steps(detune_table(up=2e-5), 0.011)
    with pytest.raises(ValueError):
        dac_seeds.detune_steps(detune_table()[:-1], 0.011)
    with pytest.raises(ValueError):
        dac_seeds.detune_steps(detune_table(), -0.01)
