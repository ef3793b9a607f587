import math

import numpy as np
import pytest

from vigtank import post, sizing
from vigtank.measure import MeasureError, NotOscillating, cycle_admittance, harmonic, resonance

F0 = 2.45e9
SWEEP = np.linspace(1e9, 10e9, 361)
COUNT = 8
THETAS = (np.arange(COUNT) + 0.5) * np.pi / COUNT

# Node of 0.4 nH and 2.6 pF, 4.935 GHz, whose capacitance and conductance move over the cycle
INDUCTANCE = 0.4e-9
CAPACITANCE = 2.6e-12
CONDUCTANCE = 0.06
RESONANCE = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))


def node_admittance(theta, frequency=SWEEP):
    omega = 2 * np.pi * frequency
    swing = math.cos(2 * theta)
    return (CONDUCTANCE * (1 + 0.5 * swing) + 1j * omega * CAPACITANCE * (1 + 0.4 * swing)
            + 1 / (1j * omega * INDUCTANCE))


def records(current=1.0):
    currents = [np.full(SWEEP.shape, current, dtype=complex) for _ in THETAS]
    voltages = [np.full(SWEEP.shape, 1.0 + 0j) / node_admittance(theta) for theta in THETAS]
    return voltages, currents


# CYCLE-AVERAGED RESONANCE

def test_time_varying_rlc_node_gives_its_resonance():
    admittance = cycle_admittance(SWEEP, *records())
    found, conductance = resonance(SWEEP, admittance, 3e9, 10e9)
    assert found == pytest.approx(RESONANCE, rel=2e-3)
    assert conductance == pytest.approx(CONDUCTANCE, rel=0.01)


def test_single_instant_differs_from_the_average():
    found, _ = resonance(SWEEP, node_admittance(THETAS[0]), 3e9, 10e9)
    assert abs(found / RESONANCE - 1) > 0.05


def test_reading_follows_the_recorded_current():
    voltages, currents = records()
    doubled = [2 * current for current in currents]
    _, conductance = resonance(SWEEP, cycle_admittance(SWEEP, voltages, doubled), 3e9, 10e9)
    assert conductance == pytest.approx(2 * CONDUCTANCE, rel=0.01)
    assert abs(conductance / CONDUCTANCE - 1) > 0.5


def test_swapped_current_sign_raises():
    voltages, currents = records()
    with pytest.raises(MeasureError):
        resonance(SWEEP, cycle_admittance(SWEEP, voltages, [-current for current in currents]), 3e9, 10e9)


def test_lowest_resonance_in_the_window():
    # Filter inductor, node capacitance and a series path like the tank's common mode:
    # parallel resonances near 2.2 and 9.5 GHz around a series one near 6.5 GHz
    omega = 2 * np.pi * SWEEP
    admittance = (0.05 + 1 / (1j * omega * 1.2e-9) + 1j * omega * 2e-12
                  + 1 / (1j * omega * 0.3e-9 + 1 / (1j * omega * 2e-12)))
    assert resonance(SWEEP, admittance, 1.5e9, 10e9)[0] == pytest.approx(2.2e9, rel=0.03)
    assert resonance(SWEEP, admittance, 3e9, 10e9)[0] == pytest.approx(9.5e9, rel=0.03)


def test_no_resonance_or_short_sweep_raises():
    admittance = cycle_admittance(SWEEP, *records())
    with pytest.raises(MeasureError):
        resonance(SWEEP, admittance, 6e9, 10e9)
    with pytest.raises(MeasureError):
        resonance(SWEEP, admittance, 3e9, 12e9)


@pytest.mark.parametrize("damage", ["nan", "zero", "short", "none"])
def test_garbled_instants_raise(damage):
    voltages, currents = records()
    if damage == "nan":
        voltages[3][100] = np.nan
    elif damage == "zero":
        voltages[3][100] = 0
    elif damage == "short":
        voltages[3] = voltages[3][:-1]
    else:
        voltages, currents = [], []
    with pytest.raises(MeasureError):
        cycle_admittance(SWEEP, voltages, currents)


# HARMONIC

def uneven(stop, step=2e-12):
    rng = np.random.default_rng(3)
    t = np.cumsum(step * rng.uniform(0.5, 1.5, int(1.2 * stop / step)))
    return np.concatenate(([0.0], t[t < stop], [stop]))


def test_harmonic_amplitude_and_phase():
    t = uneven(30e-9)
    current = 9e-3 + 4e-3 * np.sin(2 * np.pi * F0 * t) + 3e-3 * np.cos(4 * np.pi * F0 * t + 0.5)
    found = harmonic(t, current, 2 * F0, 10e-9)
    assert abs(found) == pytest.approx(3e-3, rel=0.01)
    assert np.angle(found) == pytest.approx(0.5, abs=0.01)
    assert abs(harmonic(t, current, F0, 10e-9)) == pytest.approx(4e-3, rel=0.01)


def test_harmonic_needs_whole_periods():
    t = uneven(12e-9)
    with pytest.raises(MeasureError):
        harmonic(t, np.sin(2 * np.pi * F0 * t), F0, 11e-9)
    with pytest.raises(MeasureError):
        harmonic(t, np.sin(2 * np.pi * F0 * t), -F0, 1e-9)


# FILTER BENCH RECORD

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def running_core(folder, amplitude=0.8, source=0.9):
    t = uneven(80e-9, step=4e-12)
    swing = amplitude * np.sin(2 * np.pi * F0 * t)
    write_table(folder / "running.txt", {
        "time": t, "v(tp)": 0.01 + swing, "v(tn)": -0.01 - swing,
        "v(cs)": source + 0.05 * np.cos(4 * np.pi * F0 * t), "v(vdd)": 1.2 + 0 * t})


def held_instants(folder, amplitude=0.8, source=0.9, current=1.0, count=COUNT, supply=1.2):
    # current is the test current as recorded, while the node always sees 1 A going in
    for index in range(count):
        theta = (index + 0.5) * np.pi / count
        voltage = 1 / node_admittance(theta)
        flat = np.ones_like(SWEEP)
        write_table(folder / f"instant_{index}.txt", {
            "frequency": SWEEP, "vcs_re": voltage.real, "vcs_im": voltage.imag,
            "ics_re": current * flat, "ics_im": 0 * flat, "ilf_re": 0 * flat, "ilf_im": 0 * flat,
            "theta_rad": theta * flat, "instants": count * flat,
            "tp_v": (0.01 + amplitude * math.cos(theta)) * flat,
            "tn_v": (-0.01 - amplitude * math.cos(theta)) * flat, "cs_v": source * flat, "vdd_v": supply * flat})


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


@pytest.fixture
def record(tmp_path):
    running_core(tmp_path)
    held_instants(tmp_path)
    return tmp_path


def test_filter_bench_reads_the_node(record, capsys):
    post.filter_resonance(record)
    found = figures(capsys.readouterr().out)
    assert found["filter_ghz"] == pytest.approx(RESONANCE / 1e9, rel=2e-3)
    assert found["g_res_ms"] == pytest.approx(CONDUCTANCE * 1e3, rel=0.01)
    assert found["twice_f0_ghz"] == pytest.approx(2 * F0 / 1e9, rel=1e-4)
    assert found["amp_mv"] == pytest.approx(1600, rel=0.01)
    assert found["cs_mean_v"] == pytest.approx(0.9, abs=1e-3)


def test_filter_bench_with_wrong_current_fails(record, capsys):
    held_instants(record, current=-1.0)
    with pytest.raises(MeasureError):
        post.filter_resonance(record)
    capsys.readouterr()
    held_instants(record, current=2.0)
    post.filter_resonance(record)
    found = figures(capsys.readouterr().out)
    assert abs(found["g_res_ms"] / (CONDUCTANCE * 1e3) - 1) > 0.5


@pytest.mark.parametrize("damage", ["missing", "extra", "garbled", "running", "theta"])
def test_filter_bench_with_broken_record_fails(record, damage):
    if damage == "missing":
        (record / "instant_5.txt").unlink()
    elif damage == "extra":
        (record / f"instant_{COUNT}.txt").write_text((record / "instant_0.txt").read_text())
    elif damage == "garbled":
        lines = (record / "instant_2.txt").read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        (record / "instant_2.txt").write_text("\n".join(lines) + "\n")
    elif damage == "running":
        (record / "running.txt").unlink()
    else:
        held_instants(record, count=COUNT - 1)
        (record / f"instant_{COUNT - 1}.txt").unlink()
        text = (record / "instant_0.txt").read_text().replace(f"{COUNT - 1:.12e}", f"{COUNT:.12e}")
        (record / "instant_0.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.filter_resonance(record)


@pytest.mark.parametrize("held", [{"amplitude": 0.75}, {"source": 0.85}, {"supply": 0.0}])
def test_filter_bench_needs_the_running_state(record, held):
    held_instants(record, **held)
    with pytest.raises(MeasureError):
        post.filter_resonance(record)


def test_filter_bench_voids_a_dead_core(record):
    running_core(record, amplitude=0.2)
    with pytest.raises(NotOscillating):
        post.filter_resonance(record)


@pytest.mark.parametrize("source", [0.05, 1.25])
def test_filter_bench_voids_an_unpowered_node(record, source):
    running_core(record, source=source)
    held_instants(record, source=source)
    with pytest.raises(MeasureError):
        post.filter_resonance(record)


# FILTER EFFECT RECORD

def test_filter_effect_figures(tmp_path, capsys):
    t = uneven(80e-9, step=4e-12)
    swing = 0.7 * np.sin(2 * np.pi * F0 * t)
    write_table(tmp_path / "effect.txt", {
        "time": t, "v(tp)": swing, "v(tn)": -swing, "v(cs)": 0.9 + 0.08 * np.cos(4 * np.pi * F0 * t),
        "i(vsup)": -9e-3 + 1e-3 * np.sin(4 * np.pi * F0 * t),
        "i(vsense)": 9e-3 + 6e-3 * np.sin(4 * np.pi * F0 * t) + 2e-3 * np.sin(8 * np.pi * F0 * t)})
    post.filter_effect(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["amp_mv"] == pytest.approx(1400, rel=0.01)
    assert found["f0_mhz"] == pytest.approx(F0 / 1e6, rel=1e-4)
    assert found["idd_ma"] == pytest.approx(9, rel=0.01)
    assert found["i_2f0_ma"] == pytest.approx(6, rel=0.01)
    assert found["v_2f0_mv"] == pytest.approx(80, rel=0.01)


def test_filter_effect_with_sinking_supply_fails(tmp_path):
    t = uneven(80e-9, step=4e-12)
    swing = 0.7 * np.sin(2 * np.pi * F0 * t)
    write_table(tmp_path / "effect.txt", {
        "time": t, "v(tp)": swing, "v(tn)": -swing, "v(cs)": 0.9 + 0 * t,
        "i(vsup)": 9e-3 + 0 * t, "i(vsense)": 9e-3 + 0 * t})
    with pytest.raises(MeasureError):
        post.filter_effect(tmp_path)


# SIZING FROM THE RECORD

FEED_RESISTANCE = 31.0
FEED_BYPASS = 20e-12
RECORDED_INDUCTANCE = 1.2e-9


def filter_branch(inductance, frequency=SWEEP):
    omega = 2 * np.pi * frequency
    feed = 1 / (1 / FEED_RESISTANCE + 1j * omega * FEED_BYPASS)
    return 1 / (feed + 1j * omega * inductance + 2 * np.pi * 4.88e9 * inductance / 8)


def rest_of_node(frequency=SWEEP):
    return CONDUCTANCE + 1j * 2 * np.pi * frequency * CAPACITANCE


def sized_record(folder, branch_scale=None, current=1.0):
    running_core(folder)
    for index in range(COUNT):
        theta = (index + 0.5) * np.pi / COUNT
        branch = filter_branch(RECORDED_INDUCTANCE)
        if branch_scale is not None and index == 3:
            branch = branch_scale * branch
        voltage = 1 / (rest_of_node() + branch)
        into_filter = voltage * branch
        flat = np.ones_like(SWEEP)
        write_table(folder / f"instant_{index}.txt", {
            "frequency": SWEEP, "vcs_re": voltage.real, "vcs_im": voltage.imag,
            "ics_re": current * flat, "ics_im": 0 * flat, "ilf_re": -into_filter.real, "ilf_im": -into_filter.imag,
            "theta_rad": theta * flat, "instants": COUNT * flat,
            "tp_v": (0.01 + 0.8 * math.cos(theta)) * flat, "tn_v": (-0.01 - 0.8 * math.cos(theta)) * flat,
            "cs_v": 0.9 * flat, "vdd_v": 1.2 * flat, "lf_h": RECORDED_INDUCTANCE * flat,
            "rf_ohm": 2 * np.pi * 4.88e9 * RECORDED_INDUCTANCE / 8 * flat})


def test_sizing_moves_the_resonance_with_the_inductor(tmp_path):
    sized_record(tmp_path)
    found = {inductance: resonance for _, inductance, resonance, _ in sizing.rows(tmp_path, (0.3e-9, 0.6e-9))}
    fine = np.linspace(2e9, 10e9, 80001)
    for inductance, resonance_found in found.items():
        susceptance = (rest_of_node(fine) + filter_branch(inductance, fine)).imag
        expected = fine[np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0][0]]
        assert resonance_found == pytest.approx(expected, rel=3e-3)
    assert found[0.3e-9] / found[0.6e-9] == pytest.approx(math.sqrt(2), rel=0.05)


def test_sizing_rejects_an_inconsistent_branch(tmp_path):
    sized_record(tmp_path, branch_scale=2.0)
    with pytest.raises(MeasureError):
        list(sizing.rows(tmp_path))
    sized_record(tmp_path, branch_scale=-1.0)
    with pytest.raises(MeasureError):
        list(sizing.rows(tmp_path))
    sized_record(tmp_path, current=-1.0)
    with pytest.raises(MeasureError):
        list(sizing.rows(tmp_path))
