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
