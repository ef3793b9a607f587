import math
import re
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


class NotOscillating(MeasureError):
    pass


class Unsettled(MeasureError):
    pass


# SIGNAL CHECKS

def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if t.size < 3:
        raise MeasureError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _window(t, v, start, stop=None):
    t, v = _signal(t, v)
    if stop is None:
        stop = t[-1]
    slack = 1e-9 * (t[-1] - t[0])  # rounding of the last time point
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples from {start:g} to {stop:g} s")
    return t[inside], v[inside]


def _average(t, v):
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


# CROSSINGS AND PERIODS

def crossings(t, v, level=0.0, edge="rise"):
    t, v = _signal(t, v)
    offset = v - level
    before, after = offset[:-1], offset[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    share = before[index] / (before[index] - after[index])
    return t[index] + share * (t[index + 1] - t[index])


def _rising_edges(t, v):
    return crossings(t, v, _average(t, v), "rise")


def frequency(t, v, start, stop=None):
    t, v = _window(t, v, start, stop)
    edges = _rising_edges(t, v)
    periods = edges.size - 1
    if periods < 4:
        raise MeasureError(f"only {max(periods, 0)} whole periods in the window, 4 needed")
    return periods / (edges[-1] - edges[0])


def amplitude(t, v, start, stop=None):
    t, v = _window(t, v, start, stop)
    edges = _rising_edges(t, v)
    if edges.size < 3:
        raise MeasureError(f"only {max(edges.size - 1, 0)} whole cycles in the window, 2 needed")
    bounds = np.searchsorted(t, edges)
    swings = [np.ptp(v[first:last]) / 2 for first, last in zip(bounds[:-1], bounds[1:])]
    return float(np.mean(swings))


# A steady figure is void when its window's two halves differ by more than this
SETTLED_FREQUENCY_HZ = 0.5e6
SETTLED_AMPLITUDE = 0.01


def settled(t, v, start, stop=None):
    """Frequency and amplitude over a window, raising Unsettled if they still move between its halves."""
    t, v = _window(t, v, start, stop)
    start, stop = t[0], t[-1]
    middle = (start + stop) / 2
    whole = frequency(t, v, start, stop), amplitude(t, v, start, stop)
    (f_early, a_early), (f_late, a_late) = ((frequency(t, v, first, last), amplitude(t, v, first, last))
                                            for first, last in ((start, middle), (middle, stop)))
    if abs(f_late - f_early) > SETTLED_FREQUENCY_HZ:
        raise Unsettled(f"the frequency moves from {f_early / 1e6:.2f} to {f_late / 1e6:.2f} MHz "
                        f"between the halves of {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    if abs(a_late - a_early) > SETTLED_AMPLITUDE * whole[1]:
        raise Unsettled(f"the amplitude moves from {a_early * 1e3:.1f} to {a_late * 1e3:.1f} mV "
                        f"between the halves of {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return whole


def steady(t, v, start, reading, drift, floor, what):
    """reading(t, v, start[, stop]) over the window from start, raising Unsettled while its two halves differ by
    more than drift of the whole reading or floor, whichever is larger."""
    stop = _window(t, v, start)[0][-1]
    middle = (start + stop) / 2
    whole = reading(t, v, start)
    early = reading(t, v, start, middle)
    late = reading(t, v, middle)
    if abs(late - early) > max(drift * abs(whole), floor):
        raise Unsettled(f"{what} moves from {early:.6g} to {late:.6g} between the halves of "
                        f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return whole


def envelope(t, v):
    t, v = _signal(t, v)
    positive = v >= 0
    bounds = np.nonzero(positive[1:] != positive[:-1])[0] + 1
    if bounds.size < 2:
        raise MeasureError("no whole half cycle around 0 V")
    times, peaks = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        top = first + int(np.argmax(np.abs(v[first:last])))
        times.append(t[top])
        peaks.append(abs(v[top]))
    return np.array(times), np.array(peaks)


def t90(t, v, final_start, final_stop=None, least_final=0.6, fraction=0.9):
    final = amplitude(t, v, final_start, final_stop)
    if final < least_final:
        raise NotOscillating(f"final amplitude {final:.4g} V is below {least_final:g} V")
    times, peaks = envelope(t, v)
    reached = np.nonzero(peaks >= fraction * final)[0]
    if reached.size == 0:
        raise MeasureError(f"envelope never reaches {fraction:g} of {final:.4g} V")
    return float(times[reached[0]])


# DERIVED FIGURES

def divide_ratio(t, v_in, v_out, start, stop=None):
    """Input periods per output period, counted between the first and last output edges in the window."""
    time, fast = _window(t, v_in, start, stop)
    _, slow = _window(t, v_out, start, stop)
    fast_edges = _rising_edges(time, fast)
    slow_edges = _rising_edges(time, slow)
    if slow_edges.size < 3:
        raise MeasureError(f"only {max(slow_edges.size - 1, 0)} whole output periods in the window, 2 needed")
    inside = np.count_nonzero((fast_edges >= slow_edges[0]) & (fast_edges < slow_edges[-1]))
    return inside / (slow_edges.size - 1)


def mean_power(t, i_source, volts, start, stop=None):
    t, current = _window(t, i_source, start, stop)
    power = -volts * _average(t, current)
    if power < 0:
        raise MeasureError(f"source delivers negative power ({power:.4g} W)")
    return power


def channel_step(upper, lower, first_channel, last_channel):
    """Step between two adjacent bands, where a channel lies between them, and 0 where none does."""
    for value in (upper, lower, first_channel, last_channel):
        if not math.isfinite(value):
            raise MeasureError("a band or channel frequency is not finite")
    if upper <= lower:
        raise MeasureError(f"the higher band code does not tune lower: {upper:.6g} against {lower:.6g}")
    if last_channel < first_channel:
        raise MeasureError("the channel range is reversed")
    if lower > last_channel or upper < first_channel:
        return 0.0
    return upper - lower


def peak_to_peak(t, v, start, stop=None):
    t, v = _window(t, v, start, stop)
    return float(np.ptp(v))


def imbalance_pct(t, v_p, v_n, start, stop=None):
    swing_p = amplitude(t, v_p, start, stop)
    swing_n = amplitude(t, v_n, start, stop)
    return 100 * abs(swing_p - swing_n) / ((swing_p + swing_n) / 2)


def mean(t, v, start, stop=None):
    t, v = _window(t, v, start, stop)
    return _average(t, v)


def harmonic(t, v, frequency, start, stop=None):
    """Complex peak amplitude of v at frequency, over the whole periods that fit in the window."""
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, not {frequency:g}")
    t, v = _signal(t, v)
    if stop is None:
        stop = t[-1]
    periods = math.floor((stop - start) * frequency)
    if periods < 4:
        raise MeasureError(f"only {max(periods, 0)} whole periods of {frequency:g} Hz in the window, 4 needed")
    t, v = _window(t, v, start, start + periods / frequency)
    phasor = v * np.exp(-2j * np.pi * frequency * t)
    return complex(2 * np.sum((phasor[1:] + phasor[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


# NODE ADMITTANCE

def cycle_admittance(frequency, voltages, currents):
    """Admittance at a node averaged over instants of a cycle, each from its test current and node voltage."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise MeasureError("the sweep holds under 3 frequencies")
    if len(voltages) != len(currents) or not voltages:
        raise MeasureError(f"{len(voltages)} voltage and {len(currents)} current records")
    admittances = []
    for index, (voltage, current) in enumerate(zip(voltages, currents)):
        voltage = np.asarray(voltage, dtype=complex)
        current = np.asarray(current, dtype=complex)
        if voltage.shape != frequency.shape or current.shape != frequency.shape:
            raise MeasureError(f"instant {index} does not match the sweep")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise MeasureError(f"instant {index} holds NaN or inf")
        if np.any(voltage == 0) or np.any(current == 0):
            raise MeasureError(f"instant {index} holds a zero voltage or current")
        admittances.append(current / voltage)
    return np.mean(admittances, axis=0)


def resonance(frequency, admittance, low, high):
    """Lowest frequency in [low, high] at which the susceptance turns from inductive to capacitive.

    Returns the frequency and the conductance there.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 3:
        raise MeasureError("frequency and admittance differ in shape or hold under 3 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MeasureError("admittance holds NaN or inf")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    susceptance = admittance.imag
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0)
                       & (frequency[:-1] >= low) & (frequency[1:] <= high))[0]
    if index.size == 0:
        raise MeasureError(f"no resonance from {low:g} to {high:g} Hz")
    first = index[0]
    share = susceptance[first] / (susceptance[first] - susceptance[first + 1])
    found = frequency[first] + share * (frequency[first + 1] - frequency[first])
    conductance = admittance.real[first] + share * (admittance.real[first + 1] - admittance.real[first])

    # A passive node dissipates. Negative conductance means the test current was read with the wrong sign.
    if conductance <= 0:
        raise MeasureError(f"conductance {conductance:.4g} S at the resonance is not positive")
    return float(found), float(conductance)


def at_frequency(frequency, values, wanted):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return complex(np.interp(wanted, frequency, values.real) + 1j * np.interp(wanted, frequency, values.imag))


def worst(values, largest=True):
    if not values:
        raise MeasureError("no values to pick from")
    for name, value in values.items():
        if math.isnan(value):
            raise MeasureError(f"{name} is NaN")
    pick = max if largest else min
    name = pick(values, key=values.get)
    return name, values[name]


# DEVICE STRESS

KIT_MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)(_rf)?")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str


def stress(devices, node_voltage, substrate="0", rating="hv"):
    cache = {}

    def volts(node):
        if node not in cache:
            cache[node] = np.asarray(node_voltage(node), dtype=float)
        return cache[node]

    found = {}

    def keep(key, value, where):
        if key not in found or value > found[key][0]:
            found[key] = (value, where)

    for device in devices:
        match = KIT_MOS.fullmatch(device.model.lower())
        if not match:
            raise MeasureError(f"{device.name}: unknown model {device.model}")
        kind, polarity = match.group(1), match.group(2)
        node = {"d": device.d, "g": device.g, "s": device.s, "b": device.b, "sub": substrate}

        # terminal ratings
        for plus, minus in (("g", "s"), ("g", "d"), ("d", "s")):
            value = float(np.max(np.abs(volts(node[plus]) - volts(node[minus]))))
            keep(kind, value, f"{device.name} {plus}-{minus}")

        # junctions, positive when forward
        if polarity == "nmos":
            junctions = (("b", "s"), ("b", "d"))
        else:
            junctions = (("s", "b"), ("d", "b"), ("sub", "b"))
        for plus, minus in junctions:
            value = float(np.max(volts(node[plus]) - volts(node[minus])))
            keep("junction", value, f"{device.name} {plus}-{minus}")

    if rating not in found:
        raise MeasureError(f"no sg13_{rating} device to rate")
    result = {}
    for key, figure in (("hv", "hv_max_v"), ("lv", "lv_max_v"), ("junction", "junction_fwd_v")):
        if key in found:
            result[figure], result[f"{key}_where"] = found[key]
    return result


# DESCRIBING FUNCTION

CYCLE_POINTS = 512

def cycle_admittance_table(t, current, drive_amplitude, frequency, skip=2):
    """Fundamental admittance over each whole drive cycle, for a drive A(t) sin(2 pi f t).

    current is the current into the driven port and drive_amplitude a function of time giving A.
    Returns the amplitude at each cycle's middle, and the conductance and capacitance there.
    """
    t, current = _signal(t, current)
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, not {frequency:g}")
    period = 1.0 / frequency
    cycles = math.floor((t[-1] - t[0]) / period)
    if cycles - skip < 8:
        raise MeasureError(f"only {cycles} drive cycles, {skip + 8} needed")
    amplitudes, conductances, capacitances = [], [], []
    for cycle in range(skip, cycles):
        start = t[0] + cycle * period
        if np.count_nonzero((t >= start) & (t <= start + period)) < 16:
            raise MeasureError(f"cycle {cycle} holds under 16 samples")

        # Resampled on exactly one period, so that no part-cycle leaks in
        window = start + period * np.arange(CYCLE_POINTS) / CYCLE_POINTS
        phasor = np.interp(window, t, current) * np.exp(-2j * np.pi * frequency * window)
        fundamental = 2 * np.mean(phasor)
        amplitude = float(drive_amplitude(start + period / 2))
        if not amplitude > 0:
            raise MeasureError(f"drive amplitude {amplitude:g} V at cycle {cycle} is not positive")
        admittance = fundamental / (-1j * amplitude)
        capacitance = admittance.imag / (2 * np.pi * frequency)

        # A capacitance under a rising amplitude draws C dA/dt in phase with the
        # drive, and its quadrature current, growing over a cycle that starts at
        # the sine's zero, takes half of that back. The rest would read as
        # conductance.
        slope = (drive_amplitude(start + period) - drive_amplitude(start)) / period
        amplitudes.append(amplitude)
        conductances.append(admittance.real - 0.5 * capacitance * slope / amplitude)
        capacitances.append(capacitance)
    return np.array(amplitudes), np.array(conductances), np.array(capacitances)


def cycle_harmonic_table(t, current, frequency, order, skip=2):
    """Complex peak amplitude of the current's harmonic of this order over each whole drive cycle."""
    t, current = _signal(t, current)
    if not (frequency > 0 and order >= 1):
        raise MeasureError(f"need a positive frequency and order, not {frequency:g} and {order}")
    period = 1.0 / frequency
    cycles = math.floor((t[-1] - t[0]) / period)
    if cycles - skip < 8:
        raise MeasureError(f"only {cycles} drive cycles, {skip + 8} needed")
    phasors = []
    for cycle in range(skip, cycles):
        window = t[0] + cycle * period + period * np.arange(CYCLE_POINTS) / CYCLE_POINTS
        phasors.append(2 * np.mean(np.interp(window, t, current) * np.exp(-2j * np.pi * order * frequency * window)))
    return np.array(phasors)

