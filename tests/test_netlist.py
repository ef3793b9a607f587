import subprocess
from pathlib import Path

import pytest

from vigtank.measure import Device, MeasureError
from vigtank.netlist import devices
from vigtank.waveform import node, read_raw

CASES = Path(__file__).parent / "cases"

EXPECTED = [
    Device("xcore.xpair.xm1", "sg13_hv_pmos", "tp", "tn", "cs", "cs"),
    Device("xcore.xpair.xm2", "sg13_hv_pmos", "tn", "tp", "cs", "cs"),
    Device("xcore.xpair.xm3", "sg13_hv_pmos", "xcore.xpair.mirror", "xcore.xpair.mirror", "cs", "cs"),
    Device("xcore.xvar", "sg13_hv_pmos", "vtune", "tp", "vtune", "vtune"),
    Device("xcore.xsw", "sg13_hv_nmos", "xcore.sw_p", "sel", "xcore.sw_n", "0"),
    Device("xcore.xinv.xmp", "sg13_lv_pmos", "xcore.sense", "xcore.sw_p", "vdd", "vdd"),
    Device("xcore.xinv.xmn", "sg13_lv_nmos", "xcore.sense", "xcore.sw_p", "gnd", "gnd"),
    Device("xbias", "sg13_hv_nmos", "bias", "bias", "0", "0"),
]


def test_two_level_device_list():
    assert devices(CASES / "netlist_top.sp") == EXPECTED


def test_node_names_match_ngspice(tmp_path):
    raw = tmp_path / "case.raw"
    subprocess.run(["ngspice", "-b", "-r", str(raw), str(CASES / "netlist_top.sp")],
                   cwd=tmp_path, check=True, capture_output=True)
    vectors = read_raw(raw)
    assert "v(xcore.xpair.mirror)" in vectors
    for device in EXPECTED:
        for name in (device.d, device.g, device.s, device.b):
            assert node(vectors, name).shape == vectors["time"].shape


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_kit_passives_are_skipped(tmp_path):
    deck = write(tmp_path, "deck.sp", """passives around one switch
XR1 a b vss rhigh w=0.5u l=12u
XC1 a 0 cparasitic C=3f
XM1 a g b vss sg13_hv_nmos w=10u l=0.6u
.end
XM2 a g b vss sg13_hv_nmos w=10u l=0.6u
""")
    assert devices(deck) == [Device("xm1", "sg13_hv_nmos", "a", "g", "b", "vss")]


def test_unused_clash_is_ignored(tmp_path):
    deck = write(tmp_path, "deck.sp", """clash in a cell that is never used
.subckt spare a
.ends
.subckt spare a b
.ends
XM1 a g 0 0 sg13_hv_nmos
""")
    assert devices(deck) == [Device("xm1", "sg13_hv_nmos", "a", "g", "0", "0")]


def test_netlist_file_without_title(tmp_path):
    cell = write(tmp_path, "cell.spice", """.subckt cell a
XM1 a a 0 0 sg13_hv_nmos w=1u l=0.6u
.ends
x1 p cell
""")
    assert devices(cell) == [Device("x1.xm1", "sg13_hv_nmos", "p", "p", "0", "0")]


@pytest.mark.parametrize("text", [
    "wrong node count\n.include cells.spice\nx1 a b c two_ports\n",
    "kit MOS with three nodes\nXM1 d g s sg13_hv_nmos w=1u l=0.6u\n",
    "missing include\n.include nowhere.spice\nx1 a b two_ports\n",
    "no .ends\n.subckt open a\nXM1 a a 0 0 sg13_hv_nmos\n",
    "no devices\nr1 a 0 1k\n",
    "two definitions\n.include cells.spice\n.subckt two_ports a b\n.ends\nx1 a b two_ports\n",
])
def test_broken_netlist_raises(tmp_path, text):
    write(tmp_path, "cells.spice", ".subckt two_ports a b\nXM1 a b 0 0 sg13_hv_nmos\n.ends\n")
    with pytest.raises(MeasureError):
        devices(write(tmp_path, "deck.sp", text))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(MeasureError):
        devices(tmp_path / "absent.sp")
