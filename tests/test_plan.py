import numpy as np
import pytest

from vigtank import post
from vigtank.measure import MeasureError


def write_band(path, frequency, amplitude=0.7):
    time = np.arange(0, 60e-9, 2e-12)
    swing = amplitude * np.sin(2 * np.pi * frequency * time)
    with open(path, "w") as stream:
        stream.write("time v(xvco.tp) v(xvco.tn)\n")
        for row in zip(time, swing / 2, -swing / 2):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_plan_reads_both_bands_and_the_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CODE", "3")
    write_band(tmp_path / "this.txt", 2.450e9)
    write_band(tmp_path / "next.txt", 2.417e9)
    post.plan(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["f_mid_mhz"] == pytest.approx(2450, abs=0.5)
    assert found["step_mhz"] == pytest.approx(33, abs=0.7)
    assert found["channel_step_mhz"] == pytest.approx(33, abs=0.7)


def test_plan_of_the_lowest_band_has_no_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    write_band(tmp_path / "this.txt", 2.380e9)
    post.plan(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["f_mid_mhz"] == pytest.approx(2380, abs=0.5)
    assert "step_mhz" not in found


def test_plan_with_the_bands_swapped_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "3")
    write_band(tmp_path / "this.txt", 2.417e9)
    write_band(tmp_path / "next.txt", 2.450e9)
    with pytest.raises(MeasureError):
        post.plan(tmp_path)


def test_plan_without_the_next_band_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "3")
    write_band(tmp_path / "this.txt", 2.450e9)
    with pytest.raises(MeasureError):
        post.plan(tmp_path)
