import math

import numpy as np
import pytest

from vigtank import measure, model

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# LEESON ESTIMATE

def test_leeson_known_answer():
    # 1 V differential peak, 300 ohm, F = 1, Q = 10, 300 K, 2.441 GHz, 3 MHz
    assert model.leeson_dbc(2.441e9, 3e6, 1.0, 300, 1.0, 10, 300) == pytest.approx(-140.85, abs=0.05)


def test_leeson_uses_four_kt_and_falls_with_amplitude():
    once = model.leeson_dbc(2.441e9, 3e6, 1.0, 300, 1.0, 10, 300)
    # 2kT in place of 4kT would read 3 dB lower
    assert once > -143.0
    assert model.leeson_dbc(2.441e9, 3e6, 2.0, 300, 1.0, 10, 300) == pytest.approx(once - 20 * math.log10(2), abs=1e-9)
    assert model.leeson_dbc(2.441e9, 6e6, 1.0, 300, 2.0, 10, 300) == pytest.approx(once - 3.01, abs=0.01)


@pytest.mark.parametrize("term", range(7))
def test_leeson_refuses_a_term_that_is_not_positive(term):
    terms = [2.441e9, 3e6, 1.0, 300, 1.0, 10, 300]
    terms[term] = 0.0
    with pytest.raises(model.ModelError):
        model.leeson_dbc(*terms)


# TANK

def test_tank_is_two_nanohenry_of_q_ten():
    admittance = model.tank_admittance(2.44e9)
    assert -admittance.imag / admittance.real == pytest.approx(10.0, rel=0.01)
    assert model.parallel_inductance(2.44e9) == pytest.approx(2.0e-9 * 1.01, rel=0.002)


def test_garbled_tank_netlist_fails():
    with pytest.raises(model.ModelError):
        model.tank_elements(CASES / "tank_garbled.spice")


def test_spice_numbers():
    assert model.spice_number("0.667n") == pytest.approx(0.667e-9)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(model.ModelError):
        model.spice_number("n0.6")


# STEADY STATE

ELEMENTS = (0.667e-9, 0.5, 1.53)


def linear_core(gain, slope, capacitance):
    amplitudes = np.linspace(0.8, 2.3, 60)
    return model.CoreAdmittance(amplitudes, -gain + slope * amplitudes, np.full(amplitudes.size, capacitance))


def test_oscillation_balances_core_against_tank():
    core = linear_core(10e-3, 4e-3, 2.2e-12)
    frequency, amplitude = model.oscillation(core, ELEMENTS)
    loss = model.tank_admittance(frequency, ELEMENTS).real
    assert amplitude == pytest.approx((10e-3 - loss) / 4e-3, rel=1e-3)
    inductance = model.parallel_inductance(frequency, ELEMENTS)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * 2.2e-12)), rel=1e-6)


def test_more_capacitance_lowers_the_frequency():
    low, _ = model.oscillation(linear_core(10e-3, 4e-3, 2.4e-12), ELEMENTS)
    high, _ = model.oscillation(linear_core(10e-3, 4e-3, 2.2e-12), ELEMENTS)
    assert high / low == pytest.approx(math.sqrt(2.4 / 2.2), rel=2e-3)


def test_a_core_without_gain_does_not_oscillate():
    with pytest.raises(model.ModelError):
        model.oscillation(linear_core(1e-3, 4e-3, 2.2e-12), ELEMENTS)


def test_core_needs_rising_amplitudes():
    amplitudes = np.linspace(2.3, 0.8, 60)
    with pytest.raises(model.ModelError):
        model.CoreAdmittance(amplitudes, np.zeros(60), np.ones(60))


# DESCRIBING FUNCTION

def test_cycle_admittance_of_a_known_rc():
    frequency, rate = 2.44e9, 1.5 / 45e-9
    t = np.linspace(0, 45e-9, 45001)
    drive = 0.8 + rate * t
    phase = 2 * np.pi * frequency * t
    voltage = drive * np.sin(phase)
    # 250 ohm against 2.1 pF
    dvdt = rate * np.sin(phase) + drive * 2 * np.pi * frequency * np.cos(phase)
    current = voltage / 250 + 2.1e-12 * dvdt
    amplitudes, conductances, capacitances = measure.cycle_admittance_table(
        t, current, lambda time: 0.8 + rate * time, frequency)
    middle = amplitudes.size // 2
    assert conductances[middle] == pytest.approx(1 / 250, rel=0.002)
    assert capacitances[middle] == pytest.approx(2.1e-12, rel=0.005)
    assert np.all(np.diff(amplitudes) > 0)


def test_cycle_admittance_sees_a_negative_conductance():
    frequency = 2.44e9
    t = np.linspace(0, 10e-9, 20001)
    current = -np.sin(2 * np.pi * frequency * t) / 100
    _, conductances, _ = measure.cycle_admittance_table(t, current, lambda time: 1.0, frequency)
    assert np.all(conductances == pytest.approx(-0.01, rel=0.01))


def test_cycle_admittance_needs_enough_cycles():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.cycle_admittance_table(t, np.cos(t * 1e10), lambda time: 1.0, 2.44e9)


# THIRD HARMONIC

def test_cycle_harmonic_reads_a_known_third():
    frequency = 2.44e9
    t = np.linspace(0, 10e-9, 40001)
    current = 0.01 * np.sin(2 * np.pi * frequency * t) + 0.002 * np.cos(6 * np.pi * frequency * t + 0.5)
    third = measure.cycle_harmonic_table(t, current, frequency, 3)
    assert np.all(np.abs(third - 0.002 * np.exp(0.5j)) < 2e-6)
    first = measure.cycle_harmonic_table(t, current, frequency, 1)
    assert np.all(np.abs(first - (-0.01j)) < 2e-6)


def test_third_harmonic_voltage_across_tank_and_core():
    frequency, capacitance, current = 2.4e9, 2.0e-12, 1e-3
    omega = 2 * math.pi * 3 * frequency
    expected = -current / (model.tank_admittance(3 * frequency, ELEMENTS) + 1j * omega * capacitance)
    voltage = model.third_harmonic_voltage(current, capacitance, frequency, ELEMENTS)
    assert voltage == pytest.approx(expected)
    # The core's capacitance at 3 f0 less the tank's 2 nH, whose loss hardly counts there
    assert abs(voltage) == pytest.approx(current / (omega * capacitance - 1 / (omega * 2.001e-9)), rel=0.01)


def test_local_fit_keeps_cycles_near_the_amplitude():
    amplitudes = np.linspace(0.4, 2.3, 120)
    core = model.CoreAdmittance(amplitudes, -10e-3 + 4e-3 * amplitudes, 2e-12 + 0.1e-12 * amplitudes**2)
    local = core.near(1.5)
    assert 1.24 < local.low < local.high < 1.76
    assert local.capacitance(1.5) == pytest.approx(2.225e-12, rel=1e-6)
    with pytest.raises(model.ModelError):
        core.near(5.0)
