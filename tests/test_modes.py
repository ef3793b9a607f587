import numpy as np
import pytest

from vigtank import modes
from vigtank.measure import MeasureError, NotOscillating, Unsettled

F0 = 2.4e9
STEP = 20e-12
VDD = 1.2


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def write(path, columns):
    names = list(columns)
    values = np.column_stack([columns[name] for name in names])
    np.savetxt(path, values, header=" ".join(names), comments="", fmt="%.10e")


def grid(stop):
    return np.arange(0.0, stop, STEP)


def tank(time, envelope):
    differential = envelope * np.sin(2 * np.pi * F0 * time)
    return {"time": time, "v(xvco.tp)": differential / 2, "v(xvco.tn)": -differential / 2}


def growth(time, start, middle, final=1.1, width=2e-9):
    """Logistic envelope from 0 at start, half of final at middle; 90 % of 1.0 V at middle + 3.01 ns."""
    return np.where(time >= start, final / (1 + np.exp(-(time - middle) / width)), 0.0)


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def settled_run(folder, envelope=None):
    time = grid(30e-9)
    write(folder / "settled.txt", tank(time, np.ones_like(time) if envelope is None else envelope(time)))


# START-UP

def test_startup_times_the_envelope_against_the_settled_run(tmp_path, capsys):
    settled_run(tmp_path)
    time = grid(60e-9)
    write(tmp_path / "startup.txt", tank(time, growth(time, 0, 25e-9)))
    modes.startup(tmp_path)
    found = figures(capsys)
    assert found["amp_final_mv"] == pytest.approx(1000, rel=0.01)
    assert found["t90_ns"] == pytest.approx(28.0, abs=0.3)


def test_startup_voids_a_settled_run_that_still_grows(tmp_path):
    settled_run(tmp_path, lambda time: 0.9 + 0.2 * time / 30e-9)
    time = grid(60e-9)
    write(tmp_path / "startup.txt", tank(time, growth(time, 0, 25e-9)))
    with pytest.raises(Unsettled):
        modes.startup(tmp_path)


def test_startup_fails_on_a_dead_core_a_short_run_or_a_missing_file(tmp_path):
    settled_run(tmp_path, lambda time: 0.3 * np.ones_like(time))
    time = grid(60e-9)
    write(tmp_path / "startup.txt", tank(time, growth(time, 0, 25e-9)))
    with pytest.raises(NotOscillating):
        modes.startup(tmp_path)

    settled_run(tmp_path)
    write(tmp_path / "startup.txt", tank(time, growth(time, 0, 80e-9)))
    with pytest.raises(MeasureError, match="stays under"):
        modes.startup(tmp_path)

    (tmp_path / "startup.txt").unlink()
    with pytest.raises(MeasureError):
        modes.startup(tmp_path)


# WAKE-UP

def enable(time, edges):
    """en from a logic output, toggling at each time in edges, starting low."""
    level = np.zeros_like(time)
    for number, edge in enumerate(edges):
        level = np.where(time >= edge, VDD * (1 - number % 2), level)
    return level


def wake_run(folder, first, again, edges=(20e-9, 80e-9, 100e-9), assist=45e-9, rearm=2e-9):
    time = grid(160e-9)
    rise, fall, rise_again = edges
    envelope = np.where(time < fall, growth(time, rise, rise + first - 3.01e-9),
                        growth(time, rise_again, rise_again + again - 3.01e-9))
    columns = tank(time, envelope)
    columns["v(en)"] = enable(time, edges)

    # the assist's PMOS gate: low from power-down until its timer runs out
    timed_out = (time > rise + assist) & (time < fall + rearm)
    columns["v(xvco.xosc.xsupply.xfeed.assist_g)"] = np.where(timed_out, VDD, 0.0)
    write(folder / "wakeup.txt", columns)


@pytest.mark.parametrize("first, again", [(20e-9, 26e-9), (26e-9, 20e-9)])
def test_wakeup_reports_the_slower_of_both_edges(tmp_path, capsys, first, again):
    settled_run(tmp_path)
    wake_run(tmp_path, first, again)
    modes.wakeup(tmp_path)
    found = figures(capsys)
    assert found["wake_first_ns"] == pytest.approx(first * 1e9, abs=0.3)
    assert found["wake_again_ns"] == pytest.approx(again * 1e9, abs=0.3)
    assert found["wake_t90_ns"] == pytest.approx(26, abs=0.3)
    assert found["assist_ns"] == pytest.approx(45, abs=0.1)


def test_wakeup_fails_when_en_does_not_toggle_or_the_core_never_stops(tmp_path):
    settled_run(tmp_path)
    wake_run(tmp_path, 20e-9, 20e-9, edges=(20e-9, 170e-9, 180e-9))
    with pytest.raises(MeasureError, match="rise, fall and rise"):
        modes.wakeup(tmp_path)

    wake_run(tmp_path, 20e-9, 20e-9, assist=70e-9)
    with pytest.raises(MeasureError, match="re-arm"):
        modes.wakeup(tmp_path)

    wake_run(tmp_path, 20e-9, 20e-9, rearm=30e-9)
    with pytest.raises(MeasureError, match="assist is off"):
        modes.wakeup(tmp_path)

    # en low for 0.4 ns only: the tank still swings when en rises again
    time = grid(160e-9)
    columns = tank(time, growth(time, 20e-9, 37e-9))
    columns["v(en)"] = enable(time, (20e-9, 80e-9, 80.4e-9))
    columns["v(xvco.xosc.xsupply.xfeed.assist_g)"] = np.where((time > 65e-9) & (time < 80.2e-9), VDD, 0.0)
    write(tmp_path / "wakeup.txt", columns)
    with pytest.raises(MeasureError, match="still swings"):
        modes.wakeup(tmp_path)


# POWER-DOWN

def powerdown_run(folder, current=-3e-6, supply=VDD, swing=0.0, start=VDD / 2):
    time = np.linspace(0, 1.5e-6, 1501)
    columns = tank(time, swing * np.ones_like(time))
    columns["i(vsup)"] = current + 50e-6 * np.exp(-time / 50e-9)
    columns["v(vdd)"] = supply * np.ones_like(time)
    columns["v(xvco.xpre.xdiv2.x)"] = start * np.exp(-time / 200e-9)
    write(folder / "powerdown.txt", columns)


def test_powerdown_reads_the_current_at_the_end(tmp_path, capsys):
    powerdown_run(tmp_path)
    modes.powerdown(tmp_path)
    assert figures(capsys)["pd_current_ua"] == pytest.approx(3.0, rel=1e-3)


def test_powerdown_drift_is_judged_against_the_reading_and_a_floor_of_1_na(tmp_path, capsys):
    # halves of 1.43 and 1.34 nA, as at ss_cold: 6 % apart, but under the 1 nA floor
    powerdown_run(tmp_path, current=-2.6e-9 + 1.3e-9 * np.linspace(0, 1, 1501))
    modes.powerdown(tmp_path)
    assert figures(capsys)["pd_current_ua"] == pytest.approx(0.001387, rel=0.01)
    # about 9 nA with halves 1.5 nA apart: over both 1 % of the reading and the floor
    powerdown_run(tmp_path, current=-30e-9 + 22.5e-9 * np.linspace(0, 1, 1501))
    with pytest.raises(Unsettled):
        modes.powerdown(tmp_path)


def test_powerdown_fails_without_supply_with_a_running_core_or_a_bad_file(tmp_path):
    powerdown_run(tmp_path, supply=0.6)
    with pytest.raises(MeasureError, match="supply sits"):
        modes.powerdown(tmp_path)
    powerdown_run(tmp_path, swing=0.5)
    with pytest.raises(MeasureError, match="tank swings"):
        modes.powerdown(tmp_path)
    powerdown_run(tmp_path, start=0.0)
    with pytest.raises(MeasureError, match="not at mid-supply"):
        modes.powerdown(tmp_path)
    powerdown_run(tmp_path, current=3e-6)
    with pytest.raises(MeasureError, match="sinks"):
        modes.powerdown(tmp_path)
    powerdown_run(tmp_path, current=-3e-6 - 2e-6 * np.linspace(0, 1, 1501))
    with pytest.raises(Unsettled):
        modes.powerdown(tmp_path)
    (tmp_path / "powerdown.txt").write_text("time i(vsup)\n0 1\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        modes.powerdown(tmp_path)
