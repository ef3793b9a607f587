"""Phase noise at 3 MHz offset, a Leeson estimate from the running core, its .noise spectra and its loaded Q."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model, netlist, spice, waveform

OFFSET = 3e6
TUNING = {"top": 0.2, "bot": 1.0}
KELVIN = 273.15

RUN_STOP = 40e-9
WINDOW = 15e-9
SETTLED = 0.005  # largest change of amplitude and frequency between the halves of the window
INSTANTS = 8
SPREAD = 0.01  # the noise and loss sweeps run from 0.99 f0 to 1.01 f0

# Noise factor of the loaded tank with the pair held off. A passive network at
# one temperature gives exactly 1. The buffer and the feed carry bias current
# and add a little, while a wrong temperature or a dropped factor lands far
# outside.
QUIET_FACTOR = (0.97, 1.5)

GROUPS = ("pair", "varactors", "bank", "feed", "tank", "buffer", "other")


class NoiseError(measure.MeasureError):
    pass


# RUNNING STATE

def running_control():
    return f"""
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(cs)
tran 5p {RUN_STOP:g} 0 5p
wrdata running.txt v(tp) v(tn) v(cs)
"""


def running_state(table, vdd):
    """Differential peak amplitude, frequency and mean node voltages over the last window, if settled."""
    time = table["time"]
    stop = time[-1]
    start, middle = stop - WINDOW, stop - WINDOW / 2
    differential = table["v(tp)"] - table["v(tn)"]
    amplitude = measure.amplitude(time, differential, start)
    if amplitude < 0.6:
        raise measure.NotOscillating(f"the core swings {amplitude * 1e3:.0f} mV, so it is not running")
    for reading in (measure.amplitude, measure.frequency):
        early, late = (reading(time, differential, first, last) for first, last in ((start, middle), (middle, stop)))
        if abs(late - early) > SETTLED * abs(early):
            raise measure.MeasureError(
                f"the core has not settled: {reading.__name__} moves from {early:.5g} to {late:.5g}")
    state = {"amplitude": amplitude, "f0": measure.frequency(time, differential, start)}
    for node in ("tp", "tn", "cs"):
        state[f"{node}_mean"] = measure.mean(time, table[f"v({node})"], start)
    if not 0.2 < state["cs_mean"] < vdd:
        raise measure.MeasureError(f"the pair's sources sit at {state['cs_mean']:.3g} V, so cs is not powered")
    return state


# INSTANTS OF THE CYCLE

def held_voltages(state, count=INSTANTS):
    """tp and tn at mean +- A/2 cos(theta), theta_k = (k + 0.5) pi / count over half a cycle."""
    half = state["amplitude"] / 2
    held = []
    for index in range(count):
        theta = (index + 0.5) * math.pi / count
        held.append((state["tp_mean"] + half * math.cos(theta), state["tn_mean"] - half * math.cos(theta)))
    return held


def sweep(f0):
    return f"lin 3 {(1 - SPREAD) * f0:.6g} {(1 + SPREAD) * f0:.6g}"


def instant_control(state, count=INSTANTS):
    """One .noise a held instant, each written as instant_K.raw."""
    lines = ["set sqrnoise", f"alter vhold_cs dc = {state['cs_mean']:.6g}"]

    # Each noise analysis makes a spectral plot and then an integrated one, so the k-th spectrum is noise(2k+1).
    for index, (positive, negative) in enumerate(held_voltages(state, count)):
        lines += [f"alter vhold_p dc = {positive:.6g}",
                  f"alter vhold_n dc = {negative:.6g}",
                  f"noise v(sense) iref {sweep(state['f0'])} 1",
                  f"write instant_{index}.raw noise{2 * index + 1}.all"]
    return "\n".join(lines)


# NOISE TABLES

def read_noise(path):
    """Frequency and every vector of an ngspice noise spectrum in a binary raw file, names in order."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no Binary: line, not a binary raw file")
    header = content[:marker].decode("latin-1").splitlines()
    fields, names = {}, []
    for position, line in enumerate(header):
        key, _, value = line.partition(":")
        if key.strip().lower() == "variables":
            names = [entry.split()[1].lower() for entry in header[position + 1:] if len(entry.split()) >= 2]
            break
        fields[key.strip().lower()] = value.strip()
    if not fields.get("plotname", "").startswith("Noise Spectral Density"):
        raise NoiseError(f"{path}: holds {fields.get('plotname')!r}, not a noise spectrum")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: bad or missing header line {error}") from error
    if len(names) != count or not names or names[0] != "frequency":
        raise NoiseError(f"{path}: {len(names)} names for {count} variables, or no frequency first")
    if fields.get("flags", "").lower() != "real":
        raise NoiseError(f"{path}: flags {fields.get('flags')!r}, real data expected")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise NoiseError(f"{path}: {len(data)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if points < 1 or np.any(np.diff(values[:, 0]) <= 0):
        raise NoiseError(f"{path}: no points, or frequency does not increase")
    return values[:, 0].copy(), [(name, values[:, column].copy()) for column, name in enumerate(names) if column]


def device_totals(vectors):
    """Each device's own total; its parts carry the total's name and a suffix."""
    names = [name for name, _ in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    return [name for name in names if not any(name.startswith(other + "_") for other in known if other != name)]


def spectrum(path, frequency):
    """Output noise density at frequency and each device's share of it, checked for sign and sum."""
    sweep_points, vectors = read_noise(path)
    if not sweep_points[0] <= frequency <= sweep_points[-1]:
        raise NoiseError(f"{path}: {frequency:g} Hz lies outside {sweep_points[0]:g} to {sweep_points[-1]:g} Hz")
    at = {}
    for name, values in vectors:
        if not np.all(np.isfinite(values)):
            raise NoiseError(f"{path}: {name} is not finite")
        if np.any(values < 0):
            raise NoiseError(f"{path}: {name} is negative ({values.min():.3g}), a device gives negative noise")
        at[name] = float(np.interp(frequency, sweep_points, values))
    if "onoise_spectrum" not in at:
        raise NoiseError(f"{path}: no onoise_spectrum")
    total = at["onoise_spectrum"]
    devices = {name[len("onoise_"):]: at[name] for name in device_totals(vectors)}
    if not total > 0 or abs(sum(devices.values()) - total) > 1e-6 * total:
        raise NoiseError(f"{path}: the devices add up to {sum(devices.values()):.4g}, the total is {total:.4g}")
    return total, devices


def instant_spectra(folder, frequency, count=INSTANTS):
    found = [spectrum(Path(folder) / f"instant_{index}.raw", frequency) for index in range(count)]
    if (Path(folder) / f"instant_{count}.raw").exists():
        raise NoiseError(f"instant_{count}.raw lies beyond the {count} instants")
    return found


# DEVICE GROUPS

def core_group(kind, nets):
    if kind == "sg13_hv_pmos":
        return "varactors" if "vtune" in nets else "pair"
    if kind in ("sg13_hv_nmos", "rhigh"):
        return "bank"
    if kind == "cap_cmim":
        if "vtune" in nets:
            return "varactors"
        return "other" if set(nets) <= {"tp", "tn", "vss"} else "bank"
    return "other"


TOP_GROUPS = (("xtank", "tank"), ("xbuf|xmix", "buffer"), ("xsupply|rsup|rtie", "feed"), ("rtun", "varactors"),
              (r"r[gb]\d", "bank"))


def group(device, core):
    """Group of an ngspice noise source name, such as n.xcore.xmos0.nsg13_hv_pmos or rtun."""
    path = device.split(".", 1)[1] if "." in device else device
    top = path.split(".")[0]
    if top == "xcore":
        for name, kind, nets in core:
            if path.startswith(name + "."):
                return core_group(kind, nets)
        return "other"
    for pattern, name in TOP_GROUPS:
        if re.fullmatch(pattern, top):
            return name
    return "other"


def group_shares(spectra, core):
    """Share of each group in the noise averaged over the instants."""
    sums = dict.fromkeys(GROUPS, 0.0)
    for _, devices in spectra:
        for device, value in devices.items():
            sums[group(device, core)] += value / len(spectra)
    total = sum(sums.values())
    return {name: value / total for name, value in sums.items()}


def require_poly_noise(devices, core, feed):
    """Each of the bank's rhigh, the feed's rppd and both tank resistors must make noise."""
    feed_resistors = [f"n.{name.lower()}." for name, kind, _ in feed if kind == "rppd"]
    if not feed_resistors:
        raise NoiseError("the feed holds no rppd")
    expected = [f"n.{name.lower()}." for name, kind, _ in core if kind == "rhigh"]
    expected += feed_resistors + ["r.xtank.r_p", "r.xtank.r_n"]
    for source in expected:
        values = [value for device, value in devices.items() if device == source or device.startswith(source)]
        if not values or not all(value > 0 for value in values):
            raise NoiseError(f"{source.rstrip('.')} makes no noise in the .noise run")


# LOADED TANK

def loss_control(f0):
    return f"""
set wr_singlescale
set wr_vecnames
ac {sweep(f0)}
let ydiff = 1/(v(tp) - v(tn))
let g_re = real(ydiff)
let b_im = imag(ydiff)
wrdata loss.txt g_re b_im
set sqrnoise
noise v(tp,tn) iprobe {sweep(f0)}
write quiet.raw noise1.all
"""


def loaded_conductance(table, f0):
    if not table["frequency"][0] <= f0 <= table["frequency"][-1]:
        raise measure.MeasureError(f"the loss sweep misses f0 = {f0:g} Hz")
    conductance = float(np.interp(f0, table["frequency"], table["g_re"]))
    if not conductance > 0:
        raise measure.MeasureError(f"the loaded tank's conductance {conductance:.4g} S is not positive")
    return conductance


def quiet_density(path, f0):
    """Equivalent noise current across the tank with the pair held off, from the open-circuit noise voltage."""
    sweep_points, vectors = read_noise(path)
    named = dict(vectors)
    if "inoise_spectrum" not in named:
        raise NoiseError(f"{path}: no inoise_spectrum")
    values = named["inoise_spectrum"]
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise NoiseError(f"{path}: the input noise is not finite and positive")
    return float(np.interp(f0, sweep_points, values))


# ESTIMATE

def estimate(state, spectra, conductance, temperature):
    """Leeson's estimate at OFFSET with the instants' noise averaged in equal weights."""
    # Equal weights give the time average of the cyclostationary noise. The
    # impulse sensitivity, which counts the instants near the zero crossings
    # more, is not applied, so the figure is an estimate and is reported as one.
    density = sum(total for total, _ in spectra) / len(spectra)
    factor = model.noise_factor(density, conductance, temperature)
    quality = model.loaded_quality(state["f0"], conductance)
    resistance = 1 / conductance
    level = model.leeson_dbc(state["f0"], OFFSET, state["amplitude"], resistance, factor, quality, temperature)
    return {"level": level, "amplitude": state["amplitude"], "f0": state["f0"], "factor": factor,
            "quality": quality, "resistance": resistance, "density": density}


def worst_level(levels):
    """The higher, that is worse, phase noise of the tuning ends."""
    return measure.worst(levels, largest=True)


# BENCH

FIGURES = (("level", "l3m_{end}_dbc", 1), ("amplitude", "amp_{end}_mv", 1e3), ("f0", "f0_{end}_mhz", 1e-6),
           ("factor", "noise_factor_{end}", 1), ("quality", "q_loaded_{end}", 1), ("resistance", "rp_{end}_ohm", 1),
           ("density", "si_{end}_pa2hz", 1e24), ("quiet", "quiet_factor_{end}", 1))


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(value)


def tuning_end(folder, end, params, core, feed, temperature, vdd):
    folder = Path(folder) / end
    spice.run(folder, "running", spice.deck("pnoise_running.sp", params, running_control()))
    state = running_state(waveform.read_table(folder / "running.txt"), vdd)

    spice.run(folder, "instant", spice.deck("pnoise_instant.sp", params, instant_control(state)))
    spectra = instant_spectra(folder, state["f0"])
    for _, devices in spectra:
        require_poly_noise(devices, core, feed)

    # With the pair off the network is nearly passive, so its noise must come
    # close to 4 k T G_L. That ties ngspice's temperature and the loss reading to
    # the figures below.
    spice.run(folder, "loss", spice.deck("pnoise_loss.sp", params, loss_control(state["f0"])))
    conductance = loaded_conductance(waveform.read_table(folder / "loss.txt"), state["f0"])
    quiet = model.noise_factor(quiet_density(folder / "quiet.raw", state["f0"]), conductance, temperature)
    if not QUIET_FACTOR[0] <= quiet <= QUIET_FACTOR[1]:
        raise NoiseError(f"with the pair off the tank's noise is {quiet:.3g} times its thermal noise")

    terms = estimate(state, spectra, conductance, temperature)
    terms["quiet"] = quiet
    return terms, group_shares(spectra, core)


def main():
    folder = spice.run_folder()
    try:
        temperature = setting("temp") + KELVIN
        vdd = setting("vdd")
        bypassed = setting("bypassed", 0.0)
        if bypassed not in (0.0, 1.0):
            raise measure.MeasureError(f"bypassed is {bypassed:g}, 0 or 1 expected")
        core = netlist.leaves(spice.signoff_file("NETLIST"), "vco_core", "xcore.")
        feed = netlist.leaves(spice.signoff_file("NETLIST"), "vco_feed", "xsupply.xfeed.")

        levels = {}
        for end, tuning in TUNING.items():
            params = {"vt": tuning, "bypassed": int(bypassed)}
            terms, shares = tuning_end(folder, end, params, core, feed, temperature, vdd)
            levels[end] = terms["level"]
            for term, name, scale in FIGURES:
                value = terms[term] * scale
                if not math.isfinite(value):
                    raise measure.MeasureError(f"{name.format(end=end)} is not a finite number")
                print(f"{name.format(end=end)} = {value:.6g}")
            print(f"* noise shares at {tuning:g} V: "
                  + ", ".join(f"{name} {100 * share:.1f} %" for name, share in shares.items()))

        end, level = worst_level(levels)
        print(f"* worse tuning end: {TUNING[end]:g} V")
        print(f"l3m_dbc = {level:.6g}")
    except (measure.MeasureError, model.ModelError, spice.SpiceError) as error:
        sys.exit(f"pnoise: {error}")


if __name__ == "__main__":
    main()
