import numpy as np
import pytest

from test_waveform import write_raw
from vigtank import post
from vigtank.measure import MeasureError

TIME = np.linspace(0, 1e-9, 201)
SWING = np.sin(2 * np.pi * 2e9 * TIME)

CASCODED = """buffer stand-in
.subckt stage gate out vdd
xm1 x gate 0 0 sg13_lv_nmos w=48u l=0.13u
xm2 out vdd x 0 sg13_lv_nmos w=24u l=0.13u
{extra}
.ends
xbuf gate out vdd stage
.end
"""

SPARE_HV = "xm3 out vdd 0 0 sg13_hv_nmos w=10u l=0.6u"


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if not line.startswith("*"))}


def record(folder, extra=""):
    (folder / "run.sp").write_text(CASCODED.format(extra=extra))
    levels = {"v(gate)": 0.45 + 0.8 * SWING, "v(xbuf.x)": 0.3 - 0.4 * SWING,
              "v(out)": 1.0 - 0.4 * SWING, "v(vdd)": 1.2 + 0 * TIME}
    names = ["time"] + list(levels)
    values = np.column_stack([TIME] + list(levels.values()))
    write_raw(folder / "buffer.raw", names, values)
    return folder


# The input's gate-to-drain voltage peaks at 1.35 V, above its own gate-to-source voltage (1.25 V)
# and the cascode's (1.3 V). The shared drain dips 0.1 V below ground.
def test_buffer_rates_the_cascoded_lv_pair(tmp_path, capsys):
    post.buffer(record(tmp_path))
    output = capsys.readouterr().out
    found = figures(output)
    assert found["lv_max_v"] == pytest.approx(1.35, rel=1e-3)
    assert found["junction_fwd_v"] == pytest.approx(0.1, rel=1e-3)
    assert "hv_max_v" not in found
    assert "* lv_where: xbuf.xm1 g-d" in output


def test_buffer_prints_an_hv_device_too(tmp_path, capsys):
    post.buffer(record(tmp_path, SPARE_HV))
    found = figures(capsys.readouterr().out)
    assert found["hv_max_v"] == pytest.approx(1.4, rel=1e-3)
    assert found["lv_max_v"] == pytest.approx(1.35, rel=1e-3)


def test_buffer_without_lv_devices_fails(tmp_path):
    folder = record(tmp_path)
    (folder / "run.sp").write_text(CASCODED.replace("sg13_lv_nmos", "sg13_hv_nmos").format(extra=""))
    with pytest.raises(MeasureError):
        post.buffer(folder)


def test_buffer_without_its_raw_file_fails(tmp_path):
    (record(tmp_path) / "buffer.raw").unlink()
    with pytest.raises(MeasureError):
        post.buffer(tmp_path)
