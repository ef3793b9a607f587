from pathlib import Path

import pytest

from vigtank.measure import MeasureError
from vigtank.reduce import main, reduce

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def merged(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Xmos"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            key = (words[1], words[2], words[3], words[5], values["w"], values["ad"], values["as"])
            found[key] = int(values["m"])
    return found


def test_parallel_fingers_merge_with_their_count():
    found = merged(reduce(CASE.read_text()))
    assert found[("cs", "tp", "tn", "sg13_hv_pmos", "5u", "0.95p", "0.95p")] == 2
    assert found[("cs", "tn", "tp", "sg13_hv_pmos", "5u", "0.95p", "0.95p")] == 4
    assert found[("cs", "tn", "tp", "sg13_hv_pmos", "10u", "0.95p", "0.95p")] == 1
    assert sum(found.values()) == 11


def test_drain_and_source_swap_with_their_own_areas():
    found = merged(reduce(CASE.read_text()))
    assert found[("cs", "tp", "tn", "sg13_hv_pmos", "5u", "0.95p", "1.7p")] == 2
    assert found[("cs", "tp", "tn", "sg13_hv_pmos", "5u", "1.7p", "0.95p")] == 1


def test_everything_but_the_fingers_is_kept():
    text = reduce(CASE.read_text())
    for line in ("X8 tp sw_p cap_cmim l=11.2u w=11.2u", "X9 sw_p bias vss rhigh l=12u w=0.5u",
                 "Cw0 tp vss 12.5f", "Cw1 tn vss 1.25e-14", "Rfloat0 net_4 0 1e15"):
        assert line in text.splitlines()
    assert text.splitlines()[0] == "* core_cell, extracted by Magic"
    assert ".subckt core_cell tp tn cs vss" in text
    assert text.rstrip().endswith(".ends core_cell")


@pytest.mark.parametrize("text", [
    "",
    ".subckt a x y\nX0 x y sg13_hv_pmos w=1u\n.ends a\n",
    ".subckt a x y\nC0 x y 1f\n.ends a\n",
    ".subckt a d g s b\nX0 d g s b sg13_hv_pmos w=1u m=two\n.ends a\n",
    ".subckt a d g s b\nX0 d g s b sg13_hv_pmos w=1u l=1u\n",
    "+ w=1u\n.subckt a d g s b\n.ends a\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        reduce(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
