import math
from pathlib import Path

import numpy as np
import pytest

from vigtank import model, netlist, pnoise, spice, waveform
from vigtank.measure import MeasureError, NotOscillating

CASES = Path(__file__).parent / "cases"

# Design review R5: 1 V, 300 ohm, F = 1, Q = 10, 300 K, 2.441 GHz, 3 MHz
R5 = {"frequency": 2.441e9, "offset": 3e6, "amplitude": 1.0, "resistance": 300.0, "noise_factor": 1.0,
      "quality": 10.0, "temperature": 300.0}
R5_DBC = -140.85
FOUR_KT_300 = 4 * model.BOLTZMANN * 300.0


# LEESON

def test_leeson_known_answer():
    assert model.leeson_dbc(**R5) == pytest.approx(R5_DBC, abs=0.02)


def test_leeson_catches_half_the_noise_and_the_amplitude():
    assert model.leeson_dbc(**{**R5, "noise_factor": 0.5}) == pytest.approx(R5_DBC - 3.01, abs=0.02)
    assert model.leeson_dbc(**{**R5, "amplitude": 2.0}) == pytest.approx(R5_DBC - 6.02, abs=0.02)


def test_noise_factor_of_the_tank_alone_is_one():
    assert model.noise_factor(FOUR_KT_300 / 300, 1 / 300, 300.0) == pytest.approx(1.0, rel=1e-9)
    assert model.noise_factor(FOUR_KT_300 / 150, 1 / 300, 300.0) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.noise_factor(FOUR_KT_300 / 300, -1 / 300, 300.0)


# RESISTOR THROUGH NGSPICE

STATE = {"amplitude": 1.0, "f0": R5["frequency"], "tp_mean": 0.02, "tn_mean": -0.01, "cs_mean": 0.8}


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* none\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(path))
    return tmp_path


def resistor_spectra(folder):
    spice.run(folder, "instant", spice.deck(str(CASES / "pnoise_resistor.sp"), {}, pnoise.instant_control(STATE)))
    return pnoise.instant_spectra(folder, STATE["f0"])


def test_lone_resistor_gives_the_r5_answer(signoff_env):
    spectra = resistor_spectra(signoff_env)
    assert len(spectra) == pnoise.INSTANTS
    for total, devices in spectra:
        assert total == pytest.approx(FOUR_KT_300 / 300, rel=1e-3)
        assert set(devices) == {"r_tank"}

    terms = pnoise.estimate(STATE, spectra, 1 / 300, 300.0)
    assert terms["factor"] == pytest.approx(1.0, rel=5e-3)
    assert terms["resistance"] == pytest.approx(300.0)
    level = model.leeson_dbc(STATE["f0"], pnoise.OFFSET, STATE["amplitude"], terms["resistance"],
                             terms["factor"], 10.0, 300.0)
    assert level == pytest.approx(R5_DBC, abs=0.03)

    # The path's own Q comes from the tank model, 9.68 against 300 ohm
    assert terms["quality"] == pytest.approx(abs(model.tank_admittance(STATE["f0"]).imag) * 300)
    assert terms["level"] == pytest.approx(level + 20 * math.log10(10.0 / terms["quality"]), abs=1e-6)


def test_lone_resistor_loss_and_quiet_noise(signoff_env):
    spice.run(signoff_env, "loss", spice.deck(str(CASES / "pnoise_resistor_loss.sp"), {},
                                              pnoise.loss_control(STATE["f0"])))
    conductance = pnoise.loaded_conductance(waveform.read_table(signoff_env / "loss.txt"), STATE["f0"])
    assert conductance == pytest.approx(1 / 300, rel=1e-4)
    density = pnoise.quiet_density(signoff_env / "quiet.raw", STATE["f0"])
    assert model.noise_factor(density, conductance, 300.0) == pytest.approx(1.0, rel=5e-3)


def test_missing_instant_fails(signoff_env):
    resistor_spectra(signoff_env)
    (signoff_env / "instant_5.raw").unlink()
    with pytest.raises(MeasureError):
        pnoise.instant_spectra(signoff_env, STATE["f0"])


def test_extra_instant_fails(signoff_env):
    resistor_spectra(signoff_env)
    (signoff_env / f"instant_{pnoise.INSTANTS}.raw").write_bytes((signoff_env / "instant_0.raw").read_bytes())
    with pytest.raises(MeasureError):
        pnoise.instant_spectra(signoff_env, STATE["f0"])


# GARBLED NOISE TABLES

def write_raw(path, names, rows, plotname="Noise Spectral Density Curves - (V^2 or A^2)/Hz", count=None, cut=0):
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: case", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names) if count is None else count}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    data = rows.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


NAMES = ["frequency", "inoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise_n.x1.nr1", "onoise_spectrum"]


def rows(first=2e-22, second=1e-22):
    return [[frequency, first + second, first, first, second, first + second] for frequency in (2.4e9, 2.45e9, 2.5e9)]


def test_clean_table_reads(tmp_path):
    total, devices = pnoise.spectrum(write_raw(tmp_path / "case.raw", NAMES, rows()), 2.45e9)
    assert total == pytest.approx(3e-22)
    assert devices == {"r1": pytest.approx(2e-22), "n.x1.nr1": pytest.approx(1e-22)}


@pytest.mark.parametrize("garble", [
    {"cut": 8},
    {"count": len(NAMES) + 1},
    {"plotname": "Integrated Noise - V^2 or A^2"},
    {"names": ["time"] + NAMES[1:]},
    {"rows": rows(first=float("nan"))},
    {"rows": rows(second=-1e-24)},
    {"rows": [row[:-1] + [5e-22] for row in rows()]},
    {"names": NAMES[:-1] + ["onoise_total"]},
    {"frequency": 3e9},
])
def test_garbled_table_fails(tmp_path, garble):
    frequency = garble.pop("frequency", 2.45e9)
    names = garble.pop("names", NAMES)
    table = garble.pop("rows", rows())
    path = write_raw(tmp_path / "case.raw", names, table, **garble)
    with pytest.raises(MeasureError):
        pnoise.spectrum(path, frequency)


def test_missing_or_text_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        pnoise.spectrum(tmp_path / "nowhere.raw", 2.45e9)
    text = tmp_path / "text.raw"
    text.write_text("Title: case\nPlotname: Noise Spectral Density Curves\nValues:\n0 2.45e9\n")
    with pytest.raises(MeasureError):
        pnoise.spectrum(text, 2.45e9)


# WORSE TUNING END

@pytest.mark.parametrize("levels, expected", [
    ({"top": -131.5, "bot": -133.0}, ("top", -131.5)),
    ({"top": -133.0, "bot": -131.5}, ("bot", -131.5)),
    ({"bot": -131.5, "top": -133.0}, ("bot", -131.5)),
    ({"bot": -133.0, "top": -131.5}, ("top", -131.5)),
])
def test_worse_end_in_both_orders(levels, expected):
    assert pnoise.worst_level(levels) == expected


def test_worse_end_refuses_nan():
    with pytest.raises(MeasureError):
        pnoise.worst_level({"top": float("nan"), "bot": -133.0})


# RUNNING STATE AND INSTANTS

def running_table(amplitude, frequency=2.4e9, stop=pnoise.RUN_STOP, step=2e-12):
    time = np.arange(0, stop + step / 2, step)
    swing = amplitude(time) / 2 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(tp)": 0.01 + swing, "v(tn)": -0.02 - swing, "v(cs)": 0.86 + 0 * time}


def test_settled_running_state():
    state = pnoise.running_state(running_table(lambda t: 1.4 + 0 * t), 1.2)
    assert state["amplitude"] == pytest.approx(1.4, rel=2e-3)
    assert state["f0"] == pytest.approx(2.4e9, rel=1e-4)
    assert state["tp_mean"] == pytest.approx(0.01, abs=2e-3)
    assert state["tn_mean"] == pytest.approx(-0.02, abs=2e-3)
    assert state["cs_mean"] == pytest.approx(0.86)


def test_growing_or_dead_core_fails():
    with pytest.raises(MeasureError):
        pnoise.running_state(running_table(lambda t: 1.0 + t / 40e-9), 1.2)
    with pytest.raises(NotOscillating):
        pnoise.running_state(running_table(lambda t: 0.1 + 0 * t), 1.2)


def test_held_voltages_follow_the_cycle():
    held = pnoise.held_voltages(STATE)
    first = 0.5 * math.cos(math.pi / 16)
    assert held[0] == pytest.approx((STATE["tp_mean"] + first, STATE["tn_mean"] - first))
    differential = [positive - negative for positive, negative in held]
    assert differential[0] > 0 > differential[-1]
    assert sum(differential) == pytest.approx(pnoise.INSTANTS * (STATE["tp_mean"] - STATE["tn_mean"]), abs=1e-12)


# DEVICE GROUPS

CORE = [("xcore.xmos0", "sg13_hv_pmos", ("cs", "tn", "tp", "cs")),
        ("xcore.xmos2", "sg13_hv_pmos", ("vtune", "tp", "vtune", "vtune")),
        ("xcore.xmos1", "sg13_hv_nmos", ("sw_p", "gate2", "sw_n", "vss")),
        ("xcore.x7", "rhigh", ("bias2", "sw_p", "vss")),
        ("xcore.x9", "cap_cmim", ("tn", "sw_n")),
        ("xcore.x363", "cap_cmim", ("tn", "vss"))]
FEED = [("xsupply.xfeed.Xmos1", "sg13_lv_pmos", ("head", "en_b", "vdd", "vdd")),
        ("xsupply.xfeed.X12", "rppd", ("head", "feed", "vss"))]


@pytest.mark.parametrize("device, expected", [
    ("n.xcore.xmos0.nsg13_hv_pmos", "pair"),
    ("n.xcore.xmos2.nsg13_hv_pmos", "varactors"),
    ("n.xcore.xmos1.nsg13_hv_nmos", "bank"),
    ("n.xcore.x7.nr1", "bank"),
    ("r.xcore.x9.r1", "bank"),
    ("r.xcore.x363.r1", "other"),
    ("n.xsupply.xfeed.xr1.nr1", "feed"),
    ("r.xsupply.xfilter.r_f", "feed"),
    ("r.xtank.r_p", "tank"),
    ("n.xbuf.xm1.nsg13_lv_nmos", "buffer"),
    ("r.xmix.rp", "buffer"),
    ("rtun", "varactors"),
    ("rg2", "bank"),
    ("rsup", "feed"),
])
def test_device_groups(device, expected):
    assert pnoise.group(device, CORE) == expected


def test_core_leaves_and_their_groups():
    found = {name: (kind, nets) for name, kind, nets in netlist.leaves(CASES / "netlist_cells.spice", "core_cell",
                                                                         "xcore.")}
    assert found["xcore.xpair.xm3"] == ("sg13_hv_pmos", ("xpair.mirror", "xpair.mirror", "cs", "cs"))
    assert found["xcore.xr1"] == ("rhigh", ("sw_p", "vdd", "gnd"))
    groups = {name: pnoise.core_group(*found[name]) for name in ("xcore.xpair.xm1", "xcore.xvar", "xcore.xsw",
                                                                 "xcore.xr1", "xcore.xcp")}
    assert groups == {"xcore.xpair.xm1": "pair", "xcore.xvar": "varactors", "xcore.xsw": "bank",
                      "xcore.xr1": "bank", "xcore.xcp": "bank"}
    with pytest.raises(MeasureError):
        netlist.leaves(CASES / "netlist_cells.spice", "vco_core")


def test_silent_poly_resistor_fails():
    devices = {"n.xcore.x7.nr1": 1e-27, "n.xsupply.xfeed.x12.nr1": 4e-24, "r.xtank.r_p": 3e-23, "r.xtank.r_n": 3e-23}
    pnoise.require_poly_noise(devices, CORE, FEED)
    for silent in devices:
        with pytest.raises(MeasureError):
            pnoise.require_poly_noise({**devices, silent: 0.0}, CORE, FEED)
        with pytest.raises(MeasureError):
            pnoise.require_poly_noise({name: value for name, value in devices.items() if name != silent}, CORE, FEED)


def test_feed_without_its_resistor_fails():
    devices = {"n.xcore.x7.nr1": 1e-27, "r.xtank.r_p": 3e-23, "r.xtank.r_n": 3e-23}
    with pytest.raises(MeasureError):
        pnoise.require_poly_noise(devices, CORE, FEED[:1])
