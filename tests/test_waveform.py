import subprocess

import numpy as np
import pytest

from vigtank.measure import MeasureError
from vigtank.waveform import node, read_raw, read_table

DECK = """naming of subcircuit nodes
.subckt stage a b
r1 a mid 1k
r2 mid b 1k
.ends
.subckt chain a b
xfirst a inner stage
xsecond inner b stage
.ends
v1 in 0 sin(0 1 1g)
xchain in out chain
rload out 0 2k
.control
set wr_singlescale
set wr_vecnames
tran 10p 2n
wrdata {folder}/table.txt v(out) xchain.inner I(V1)
write {folder}/wave.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "deck.sp").write_text(DECK.format(folder=folder))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def write_table(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(str(x) for x in row) for row in rows) + "\n")
    return path


def write_raw(path, names, values, flags="real", points=None):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(values) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes())
    return path


ROWS = [[0.0, 0.1, -1e-3], [1e-12, 0.2, -2e-3], [2e-12, 0.3, -3e-3], [3e-12, 0.4, -4e-3]]


# WRDATA TABLE

def test_table_from_ngspice(simulated):
    table = read_table(simulated / "table.txt")
    assert list(table) == ["time", "v(out)", "xchain.inner", "i(v1)"]
    source = np.sin(2 * np.pi * 1e9 * table["time"])
    assert table["v(out)"] == pytest.approx(source * 2 / 6, abs=1e-6)
    assert table["xchain.inner"] == pytest.approx(source * 4 / 6, abs=1e-6)
    assert table["i(v1)"] == pytest.approx(-source / 6e3, abs=1e-9)


def test_table_of_known_rows(tmp_path):
    table = read_table(write_table(tmp_path / "ok.txt", " time  V(TP)  i(vdd)", ROWS))
    assert table["v(tp)"] == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert table["i(vdd)"][-1] == -4e-3


def test_frequency_sweep_table(tmp_path):
    rows = [[3e9, 28.1], [5.25e9, 96.6], [7.5e9, 36.0]]
    table = read_table(write_table(tmp_path / "filter.txt", "frequency zcs", rows))
    assert table["frequency"] == pytest.approx([3e9, 5.25e9, 7.5e9])


@pytest.mark.parametrize("header, rows", [
    ("time v(tp) i(vdd)", [ROWS[0], ROWS[1], ROWS[2][:2]]),
    ("time v(tp) i(vdd)", [ROWS[0], ROWS[1], [2e-12, "0.3x", 0.0]]),
    ("time v(tp) i(vdd)", [ROWS[0], ROWS[1], [2e-12, "nan", 0.0]]),
    ("time v(tp) i(vdd)", [ROWS[0], ROWS[1]]),
    ("time v(tp) i(vdd)", [ROWS[0], ROWS[2], ROWS[1]]),
    ("time v(tp) time i(vdd)", [[0, 1, 0, 2], [1, 1, 1, 2], [2, 1, 2, 2]]),
    ("frequency v(cs) v(cs)", [[1e9, 1, 0], [2e9, 1, 1], [3e9, 1, 2]]),
    ("v(tp) time i(vdd)", ROWS),
])
def test_garbled_table_raises(tmp_path, header, rows):
    with pytest.raises(MeasureError):
        read_table(write_table(tmp_path / "bad.txt", header, rows))


def test_missing_or_empty_table_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "empty.txt")


# BINARY RAW FILE

def test_raw_from_ngspice(simulated):
    vectors = read_raw(simulated / "wave.raw")
    source = np.sin(2 * np.pi * 1e9 * vectors["time"])
    assert node(vectors, "xchain.inner") == pytest.approx(source * 4 / 6, abs=1e-6)
    assert node(vectors, "XCHAIN.XFIRST.MID") == pytest.approx(source * 5 / 6, abs=1e-6)
    assert node(vectors, "out") == pytest.approx(source * 2 / 6, abs=1e-6)
    assert vectors["i(v1)"] == pytest.approx(-source / 6e3, abs=1e-9)
    assert not node(vectors, "gnd").any() and not node(vectors, "0").any()


def test_either_node_spelling(tmp_path):
    values = [[0, 1, 2], [1, 1, 2], [2, 1, 2]]
    old = read_raw(write_raw(tmp_path / "old.raw", ["time", "x1.x2.n", "v(top)"], values))
    assert node(old, "x1.x2.n") == pytest.approx([1, 1, 1])
    assert node(old, "top") == pytest.approx([2, 2, 2])
    with pytest.raises(MeasureError):
        node(old, "x1.n")


def test_cut_off_raw_raises(simulated, tmp_path):
    content = (simulated / "wave.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:-5])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "long.raw").write_bytes(content + content[:40])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "long.raw")


@pytest.mark.parametrize("names, values, flags, points", [
    (["time", "v(a)"], [[0, 1], [1, 1], [2, np.inf]], "real", None),
    (["time", "v(a)"], [[0, 1], [2, 1], [1, 1]], "real", None),
    (["time", "v(a)"], [[0, 1], [1, 1]], "real", None),
    (["time", "v(a)"], [[0, 1], [1, 1], [2, 1]], "complex", None),
    (["time", "v(a)"], [[0, 1], [1, 1], [2, 1]], "real", "three"),
    (["v(a)", "time"], [[1, 0], [1, 1], [1, 2]], "real", None),
])
def test_garbled_raw_raises(tmp_path, names, values, flags, points):
    with pytest.raises(MeasureError):
        read_raw(write_raw(tmp_path / "bad.raw", names, values, flags, points))


def test_missing_empty_or_text_raw_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "empty.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 1\nNo. Points: 3\nValues:\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "text.raw")
