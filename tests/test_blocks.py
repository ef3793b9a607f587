import numpy as np
import pytest

from vigtank import blocks
from vigtank.measure import MeasureError

F0 = 2.44e9


def write_table(path, names, time, *columns):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in np.column_stack([time, *columns])]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# BUFFER SWING

def write_swing(folder, tank, lo_p, lo_n, stop=20e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    phase = np.sin(2 * np.pi * F0 * time)
    write_table(folder / "buffer_swing.txt", ["v(tp)", "v(tn)", "v(lo_p)", "v(lo_n)", "v(vdd)", "i(vsup)"], time,
                tank(time) / 2 * phase, -tank(time) / 2 * phase, 1.2 - lo_p(time) * phase, 1.2 + lo_n(time) * phase,
                np.full_like(time, 1.2), np.full_like(time, -3e-3))


@pytest.mark.parametrize("lo_p, lo_n", [(0.45, 0.41), (0.41, 0.45)])
def test_swing_takes_the_weaker_output(tmp_path, capsys, lo_p, lo_n):
    write_swing(tmp_path, lambda t: 1.0 + 0 * t, lambda t: lo_p + 0 * t, lambda t: lo_n + 0 * t)
    blocks.buffer_swing(tmp_path)
    found = figures(capsys)
    assert found["tank_mv"] == pytest.approx(1000, rel=0.01)
    assert found["lo_mv"] == pytest.approx(410, rel=0.01)


def test_swing_still_growing_is_void(tmp_path):
    write_swing(tmp_path, lambda t: 1.0 + 0 * t, lambda t: 0.2 + 0.02e9 * t, lambda t: 0.45 + 0 * t)
    with pytest.raises(MeasureError):
        blocks.buffer_swing(tmp_path)


def test_swing_without_a_tank_fails(tmp_path):
    write_swing(tmp_path, lambda t: 0.1 + 0 * t, lambda t: 0.45 + 0 * t, lambda t: 0.45 + 0 * t)
    with pytest.raises(MeasureError):
        blocks.buffer_swing(tmp_path)


def test_swing_table_missing_a_column_fails(tmp_path):
    time = np.arange(0.0, 20e-9, 2e-12)
    swing = 0.5 * np.sin(2 * np.pi * F0 * time)
    write_table(tmp_path / "buffer_swing.txt", ["v(tp)", "v(tn)"], time, swing, -swing)
    with pytest.raises(MeasureError, match="lo_p"):
        blocks.buffer_swing(tmp_path)


# DIVIDER STAGE

def write_stage(folder, fin, divide, stop=10e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    drive = 0.8 + 0.4 * np.sin(2 * np.pi * fin * time)
    clock = np.where(np.sin(2 * np.pi * fin * time) > 0, 1.2, 0.0)
    # The output lags the drive by 30 ps, as a real stage's does.
    half = np.where(np.sin(2 * np.pi * fin * (time - 30e-12) / divide) > 0, 1.2, 0.0)
    write_table(folder / "divider_stage.txt", ["v(in)", "v(clock)", "v(half)", "i(vsup)"], time,
                drive, clock, half, np.full_like(time, -1e-4))


@pytest.mark.parametrize("divide", [1, 2])
def test_stage_counts_input_periods(tmp_path, capsys, divide):
    write_stage(tmp_path, 3.2e9, divide)
    blocks.divider_stage(tmp_path)
    found = figures(capsys)
    assert found["ratio"] == pytest.approx(divide)
    assert found["clock_swing_v"] == pytest.approx(1.2)


def test_stage_that_changes_ratio_in_its_window_is_void(tmp_path):
    time = np.arange(0.0, 10e-9, 1e-12)
    fin = 3.2e9
    drive = 0.8 + 0.4 * np.sin(2 * np.pi * fin * time)
    slow = np.where(np.sin(np.pi * fin * time / 2) > 0, 1.2, 0.0)
    fast = np.where(np.sin(np.pi * fin * time) > 0, 1.2, 0.0)
    half = np.where(time < 7.5e-9, fast, slow)
    write_table(tmp_path / "divider_stage.txt", ["v(in)", "v(clock)", "v(half)", "i(vsup)"], time,
                drive, drive, half, np.full_like(time, -1e-4))
    with pytest.raises(MeasureError):
        blocks.divider_stage(tmp_path)


def test_stopped_stage_fails(tmp_path):
    time = np.arange(0.0, 10e-9, 1e-12)
    drive = 0.8 + 0.4 * np.sin(2 * np.pi * 3.2e9 * time)
    write_table(tmp_path / "divider_stage.txt", ["v(in)", "v(clock)", "v(half)", "i(vsup)"], time,
                drive, drive, np.full_like(time, 1.2), np.full_like(time, -1e-4))
    with pytest.raises(MeasureError):
        blocks.divider_stage(tmp_path)


# FEED SWITCH

def write_feed(folder, head, feed, stop=20e-9, step=10e-12):
    time = np.arange(0.0, stop, step)
    write_table(folder / "feed_switch.txt", ["v(vdd)", "v(xfeed.head)", "v(feed)"], time,
                np.full_like(time, 1.14), head(time), feed(time))


def test_feed_reads_the_header_and_the_feed_apart(tmp_path, capsys):
    # The header drops 25 mV and the feed resistor 290 mV more; swapped, both would read wrong.
    write_feed(tmp_path, lambda t: 1.115 + 0 * t, lambda t: 0.825 + 0 * t)
    blocks.feed_switch(tmp_path)
    found = figures(capsys)
    assert found["drop_mv"] == pytest.approx(25, rel=1e-3)
    assert found["feed_drop_mv"] == pytest.approx(315, rel=1e-3)


def test_feed_still_moving_is_void(tmp_path):
    write_feed(tmp_path, lambda t: 1.115 - 0.5e6 * t, lambda t: 0.825 + 0 * t)
    with pytest.raises(MeasureError):
        blocks.feed_switch(tmp_path)


def test_feed_above_its_supply_fails(tmp_path):
    write_feed(tmp_path, lambda t: 1.16 + 0 * t, lambda t: 0.825 + 0 * t)
    with pytest.raises(MeasureError):
        blocks.feed_switch(tmp_path)


def test_feed_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.feed_switch(tmp_path)
