# ---------------------------------------------------------------------------
# test_mismatch.py: threshold offsets on a copy of a netlist
# ---------------------------------------------------------------------------
import pathlib
import re

import numpy as np
import pytest

from hawq import mismatch

CASES = pathlib.Path(__file__).parent / "cases"
PAIR = (CASES / "mismatch_pair.sp").read_text()
OFFSET = re.compile(r"\bdelvtrand=(\S+)")


def lines_of(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


# ---------------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------------

def test_twenty_distinct_seeds():
    names = mismatch.seed_names()
    assert len(names) == 20
    assert len({mismatch.seed_number(name) for name in names}) == 20


def test_seed_number_is_fixed():
    assert mismatch.seed_number("agate") == mismatch.seed_number("agate")
    assert mismatch.seed_number("agate") != mismatch.seed_number("basalt")


@pytest.mark.parametrize("content", ["", "# only a comment\n", "agate\nagate\n", "agate\nBad Name\n"])
def test_bad_seed_file_fails(tmp_path, content):
    path = tmp_path / "seeds.txt"
    path.write_text(content)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seed_names(path)


def test_missing_seed_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.seed_names(tmp_path / "none.txt")


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------

def test_one_offset_per_transistor():
    text, table = mismatch.offsets(PAIR, "agate")
    transistors = [line for line in lines_of(text) if line[0] in "Nn"]
    assert len(transistors) == 7
    assert all(len(OFFSET.findall(line)) == 1 for line in transistors)
    assert len(table) == 7
    for line in transistors:
        assert float(OFFSET.search(line).group(1)) == pytest.approx(table[line.split()[0]], abs=1e-9)


def test_same_seed_same_file():
    assert mismatch.offsets(PAIR, "agate")[0] == mismatch.offsets(PAIR, "agate")[0]
    assert mismatch.offsets(PAIR, "agate")[0] != mismatch.offsets(PAIR, "basalt")[0]


def test_each_instance_draws_its_own_offset():
    _, table = mismatch.offsets(PAIR, "agate")
    assert table["N.xfirst.nin_p"] != table["N.xsecond.nin_p"]
    assert len(set(table.values())) == 7


def test_instances_expand_to_their_nodes():
    text, _ = mismatch.offsets(PAIR, "agate")
    body = lines_of(text)
    assert not any(line[0] in "Xx" for line in body)
    assert "N.xfirst.nin_p d a xfirst.tail 0 nmos_slvt" in text
    assert "N.xsecond.nin_p b c xsecond.tail 0 nmos_slvt" in text
    assert "N.xfirst.ntail xfirst.tail 0 0 0 nmos_lvt l=40n nfin=4 delvtrand=" in text


def test_passives_and_sources_are_untouched():
    text, _ = mismatch.offsets(PAIR, "agate")
    body = lines_of(text)
    assert "R.xfirst.rload_p c vdd {2k*rscale}" in body
    assert "C.xsecond.cw_tail xsecond.tail 0 {cwire*cscale}" in body
    assert "Vdd vdd 0 0.7" in body
    assert "Cload c 0 {1f*cscale}" in body
    assert not any("delvtrand" in line for line in body if line[0] not in "Nn")


def test_offsets_have_the_sigma():
    netlist = "\n".join(f"N{index} d g 0 0 nmos_lvt l=20n nfin=1" for index in range(4000))
    _, table = mismatch.offsets(netlist, "basalt")
    values = np.array(list(table.values()))
    assert np.std(values) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(values)) < 0.0015


def test_garbled_transistor_fails():
    with pytest.raises(mismatch.MismatchError, match="kit model"):
        mismatch.offsets((CASES / "mismatch_garbled.sp").read_text(), "agate")


@pytest.mark.parametrize("netlist", [
    "N1 d g s nmos_lvt l=20n nfin=1",
    "N1 d g s b nmos_lvt l=20n nfin",
    "N1 d g s b nokit_lvt l=20n nfin=1",
    "N1 d g s b nmos_lvt l=20n nfin=1 delvtrand=0.01",
    "X1 a b undefined",
    ".subckt cell a\nN1 a a 0 0 nmos_lvt l=20n nfin=1\n",
    ".include other.sp\nN1 d g 0 0 nmos_lvt l=20n nfin=1",
    ".subckt cell a b\nN1 a a 0 0 nmos_lvt l=20n nfin=1\n.ends\nX1 a cell",
    "C1 a 0 1f",
])
def test_unreadable_netlist_fails(netlist):
    with pytest.raises(mismatch.MismatchError):
        mismatch.offsets(netlist, "agate")


def test_assigned_offsets_land_on_their_devices():
    text, table = mismatch.assign(PAIR, {"N.xsecond.nin_n": 0.015}, "one device")
    assert table["N.xsecond.nin_n"] == 0.015
    assert sum(1 for value in table.values() if value) == 1
    assert "N.xsecond.nin_n a d xsecond.tail 0 nmos_slvt l=20n nfin=8 delvtrand=1.500000e-02" in text
    assert text.count("delvtrand=0.000000e+00") == 6


def test_assigned_offset_on_no_device_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.assign(PAIR, {"N.xthird.nin_n": 0.015}, "no device")
