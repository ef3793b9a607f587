"""Frequency, amplitude and phase-noise model of the vigtank VCO."""

import math
import re
from pathlib import Path

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parent.parent
TANK_NETLIST = ROOT / "spice" / "vco_tank.spice"


class ModelError(ValueError):
    pass


# TANK
def tank_elements(path=TANK_NETLIST):
    """Half inductance, coupling and series resistance of the lumped tank."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        values[words[0].lower()] = words[-1]
    try:
        half = spice_number(values["l_p"])
        coupling = spice_number(values["k_pn"])
        series = spice_number(values["r_p"])
    except KeyError as missing:
        raise ModelError(f"{path} has no element {missing}") from None
    if spice_number(values["l_n"]) != half or spice_number(values["r_n"]) != series:
        raise ModelError(f"{path}: the tank halves differ")
    return half, coupling, series


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def tank_admittance(frequency, elements=None):
    """Differential admittance between tp and tn: both halves in series, each seeing L (1 + k)."""
    half, coupling, series = elements or tank_elements()
    omega = 2 * math.pi * frequency
    return 1.0 / complex(2 * series, 2 * omega * half * (1 + coupling))


# FREQUENCY
def resonance(inductance, capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def parallel_inductance(frequency, elements=None):
    """Inductance that, with the tank's loss as a parallel conductance, has the same admittance."""
    susceptance = tank_admittance(frequency, elements).imag
    return -1.0 / (2 * math.pi * frequency * susceptance)


# PHASE NOISE
def noise_factor(density, conductance, temperature):
    """Short-circuit noise current density over the loaded tank's own thermal noise, 4 k T G."""
    if not (density > 0 and conductance > 0 and temperature > 0):
        raise ModelError("noise density, conductance and temperature must be positive")
    return density / (4 * BOLTZMANN * temperature * conductance)


def loaded_quality(frequency, conductance):
    """The tank's susceptance at f0 over the loaded conductance, since at f0 the core cancels that susceptance."""
    return abs(tank_admittance(frequency).imag) / conductance


def carrier_power(amplitude, resistance):
    """Power of a differential peak amplitude in the loaded tank's parallel resistance."""
    return amplitude**2 / (2 * resistance)


def leeson_dbc(frequency, offset, amplitude, resistance, noise_factor, quality, temperature):
    """Leeson's estimate, 2 F k T / Ps (f0 / (2 Q df))^2, with Ps = A^2 / (2 Rp)."""
    if min(frequency, offset, amplitude, resistance, noise_factor, quality, temperature) <= 0:
        raise ModelError("every term of the Leeson estimate must be positive")
    power = carrier_power(amplitude, resistance)
    spread = frequency / (2 * quality * offset)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power * spread**2)


# CORE, FROM ITS DESCRIBING FUNCTION
NEAR_HALF_WIDTH = 0.25  # V either side of the amplitude found, for the local refit


class CoreAdmittance:
    """Large-signal differential conductance and capacitance of the loaded core against amplitude.

    Both come from one drive run whose amplitude rises slowly, smoothed by a polynomial in A: a cubic over
    the whole run, or a quadratic over the cycles near one amplitude (near()).
    """

    def __init__(self, amplitudes, conductances, capacitances, order=3):
        self.amplitudes = [float(value) for value in amplitudes]
        self.conductances = [float(value) for value in conductances]
        self.capacitances = [float(value) for value in capacitances]
        if len(self.amplitudes) < 2 * (order + 1):
            raise ModelError(f"{len(self.amplitudes)} cycles are too few to fit the core")
        if any(later <= earlier for earlier, later in zip(self.amplitudes, self.amplitudes[1:])):
            raise ModelError("the drive amplitude does not rise from cycle to cycle")
        self.low, self.high = self.amplitudes[0], self.amplitudes[-1]
        self.conductance_fit = _polyfit(self.amplitudes, self.conductances, order)
        self.capacitance_fit = _polyfit(self.amplitudes, self.capacitances, order)

    def conductance(self, amplitude):
        return _polyval(self.conductance_fit, amplitude)

    def capacitance(self, amplitude):
        return _polyval(self.capacitance_fit, amplitude)

    def near(self, amplitude, half_width=NEAR_HALF_WIDTH):
        chosen = [index for index, value in enumerate(self.amplitudes) if abs(value - amplitude) <= half_width]
        return CoreAdmittance([self.amplitudes[index] for index in chosen],
                              [self.conductances[index] for index in chosen],
                              [self.capacitances[index] for index in chosen], order=2)


def _polyfit(x, y, order):
    import numpy as np

    return [float(value) for value in np.polyfit(np.asarray(x), np.asarray(y, dtype=float), order)]


def _polyval(coefficients, x):
    value = 0.0
    for coefficient in coefficients:
        value = value * x + coefficient
    return value


def third_harmonic_voltage(current, capacitance, frequency, elements=None):
    """Third harmonic across the tank when the core's harmonic current flows into the tank and the core's own
    capacitance in parallel."""
    omega = 2 * math.pi * 3 * frequency
    return -current / (tank_admittance(3 * frequency, elements) + 1j * omega * capacitance)


# STEADY STATE
def steady_amplitude(core, tank_conductance):
    """Amplitude at which the pair's large-signal conductance just cancels the loaded tank's loss."""
    steps = 400
    grid = [core.low + (core.high - core.low) * index / steps for index in range(steps + 1)]
    net = [core.conductance(amplitude) + tank_conductance for amplitude in grid]
    for index in range(steps):
        if net[index] < 0 <= net[index + 1]:
            share = net[index] / (net[index] - net[index + 1])
            return grid[index] + share * (grid[index + 1] - grid[index])
    raise ModelError(f"the core's loss never balances the tank's between {core.low:.3g} and {core.high:.3g} V")


def balance(core, elements=None, guess=2.44e9):
    """Frequency and amplitude at which core and tank balance, found by fixed-point iteration."""
    frequency = guess
    for _ in range(50):
        amplitude = steady_amplitude(core, tank_admittance(frequency, elements).real)
        capacitance = core.capacitance(amplitude)
        if capacitance <= 0:
            raise ModelError(f"core capacitance {capacitance:.4g} F is not positive")
        following = resonance(parallel_inductance(frequency, elements), capacitance)
        if abs(following - frequency) < 1e-7 * frequency:
            return following, amplitude
        frequency = following
    raise ModelError("frequency and amplitude do not settle")


def oscillation(core, elements=None, guess=2.44e9):
    """The balance on the whole run, then again on the cycles near the amplitude found."""
    frequency, amplitude = balance(core, elements, guess)
    return balance(core.near(amplitude), elements, frequency)
