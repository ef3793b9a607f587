import numpy as np
import pytest

from vigtank import post
from vigtank.measure import MeasureError

F0 = 2.4e9


def write_core(folder, positive, negative, stop=80e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    rows = np.column_stack([time, positive(time), negative(time)])
    lines = ["time v(tp) v(tn)"] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "core.txt").write_text("\n".join(lines) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_core_of_a_known_tank(tmp_path, capsys):
    # Unequal halves: the sum of the nodes would read 100 mV, the difference 800 mV.
    write_core(tmp_path, lambda t: 0.35 * np.sin(2 * np.pi * F0 * t), lambda t: -0.45 * np.sin(2 * np.pi * F0 * t))
    post.core(tmp_path)
    found = figures(capsys)
    assert found["f_mhz"] == pytest.approx(2400, rel=1e-4)
    assert found["amp_mv"] == pytest.approx(800, rel=0.01)


def test_core_reads_only_the_settled_swing(tmp_path, capsys):
    def swing(t):
        return np.where(t < 50e-9, 0.1, 0.3) * np.sin(2 * np.pi * F0 * t)
    write_core(tmp_path, swing, lambda t: -swing(t))
    post.core(tmp_path)
    assert figures(capsys)["amp_mv"] == pytest.approx(600, rel=0.01)


def test_core_that_does_not_oscillate_fails(tmp_path):
    write_core(tmp_path, lambda t: 0.6 + 0 * t, lambda t: 0.6 + 0 * t)
    with pytest.raises(MeasureError):
        post.core(tmp_path)


def test_core_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.core(tmp_path)


def write_budget(folder, amplitude, currents, stop=30e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    swing = amplitude(time) * np.sin(2 * np.pi * F0 * time) / 2
    columns = [time, swing, -swing] + [np.full_like(time, -current) for current in currents]
    lines = ["time v(tp) v(tn) i(vcore) i(vbuf) i(vpre)"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in np.column_stack(columns)]
    (folder / "budget.txt").write_text("\n".join(lines) + "\n")


def test_budget_splits_the_power_by_block(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_budget(tmp_path, lambda t: 1.4 + 0 * t, (9e-3, 2.5e-3, 0.2e-3))
    post.budget(tmp_path)
    found = figures(capsys)
    assert found["core_mw"] == pytest.approx(10.8, rel=1e-3)
    assert found["buffer_mw"] == pytest.approx(3.0, rel=1e-3)
    assert found["prescaler_mw"] == pytest.approx(0.24, rel=1e-3)
    assert found["total_mw"] == pytest.approx(14.04, rel=1e-3)
    assert found["amp_mv"] == pytest.approx(1400, rel=0.01)
    assert found["f0_mhz"] == pytest.approx(2400, rel=1e-4)


def test_budget_of_a_growing_swing_is_void(tmp_path, monkeypatch):
    # 1.2 V growing by 10 % over the 20 ns window: the amplitude moves by about 5 % between its halves.
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_budget(tmp_path, lambda t: 1.2 * (1 + 0.1 * (t - 10e-9) / 20e-9), (9e-3, 2.5e-3, 0.2e-3))
    with pytest.raises(MeasureError):
        post.budget(tmp_path)


def test_budget_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        post.budget(tmp_path)


def write_band_run(path, frequency, amplitude=1.2, stop=30e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * time
    swing = amplitude / 2 * np.sin(phase)
    divided = np.where(np.sin(phase / 16) > 0, 1.2, 0.0)
    columns = [time, swing, -swing, 1.2 - 0.45 * np.sin(phase), 1.2 + 0.45 * np.sin(phase), divided,
               np.full_like(time, 0.6), np.full_like(time, -12e-3)]
    lines = ["time v(xvco.tp) v(xvco.tn) v(lo_p) v(lo_n) v(div16) v(vtune) i(vsup)"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def test_band_of_the_lowest_code_needs_no_next_band(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_band_run(tmp_path / "top.txt", 2.36e9)
    write_band_run(tmp_path / "bottom.txt", 2.30e9)
    post.band(tmp_path)
    found = figures(capsys)
    assert found["f_top_mhz"] == pytest.approx(2360, rel=1e-4)
    assert found["kvco_mhz_v"] == pytest.approx(75, rel=1e-3)
    assert "overlap_mhz" not in found


def test_band_below_the_lowest_code_needs_its_next_band(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "3")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_band_run(tmp_path / "top.txt", 2.46e9)
    write_band_run(tmp_path / "bottom.txt", 2.40e9)
    with pytest.raises(MeasureError):
        post.band(tmp_path)
