"""Figures of the vigtank benches, printed as 'name = number' from the waveforms that each deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, waveform

READ = 20e-9  # the steady decks start settled, and each figure is read over the last 20 ns of its run
DIVIDER_READ = 25e-9  # div16 needs two whole periods
TUNING_SPAN = 0.8  # 0.2 V to 1.0 V


def figure(name, value):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def tank(table):
    return table["time"], table["v(xvco.tp)"] - table["v(xvco.tn)"]


def read_start(time, length=READ):
    return time[-1] - length


def settled(time, differential):
    """Frequency and amplitude at the end of a steady run, void while they still move."""
    return measure.settled(time, differential, read_start(time))


def band(folder):
    code = int(setting("code"))
    vdd = setting("vdd")
    names = ("top", "bottom", "next") if code < 7 else ("top", "bottom")
    runs = {name: waveform.read_table(folder / f"{name}.txt") for name in names}

    frequency = {}
    amplitudes = []
    for name, table in runs.items():
        frequency[name], amplitude = settled(*tank(table))
        if name != "next":
            amplitudes.append(amplitude)
    figure("f_top_mhz", frequency["top"] / 1e6)
    figure("f_bot_mhz", frequency["bottom"] / 1e6)
    figure("kvco_mhz_v", (frequency["top"] - frequency["bottom"]) / 1e6 / TUNING_SPAN)
    if code < 7:
        figure("overlap_mhz", (frequency["next"] - frequency["bottom"]) / 1e6)

    figure("amp_mv", min(amplitudes) * 1e3)

    for name in ("top", "bottom"):
        table = runs[name]
        time, differential = tank(table)
        start = read_start(time)
        divider_start = read_start(time, DIVIDER_READ)
        figure("div_ratio", measure.divide_ratio(time, differential, table["v(div16)"], divider_start))
        figure("power_mw", measure.mean_power(time, table["i(vsup)"], vdd, start) * 1e3)
        figure("lo_mv", min(measure.amplitude(time, table[node] - vdd, start) for node in ("v(lo_p)", "v(lo_n)")) * 1e3)
        figure("vtune_ripple_mv", measure.peak_to_peak(time, table["v(vtune)"], start) * 1e3)


CHANNELS_MHZ = (2402.0, 2480.0)


def plan(folder):
    code = int(setting("code"))
    this = settled(*tank(waveform.read_table(folder / "this.txt")))[0] / 1e6
    figure("f_mid_mhz", this)
    if code < 7:
        following = settled(*tank(waveform.read_table(folder / "next.txt")))[0] / 1e6
        step = this - following
        figure("step_mhz", step)
        figure("channel_step_mhz", measure.channel_step(this, following, *CHANNELS_MHZ))


STEADY_WINDOW = 20e-9  # the last 20 ns of the filter decks' transients, which their meas lines also use

# The resonance search starts above the fundamental, because the tank's own
# resonance shows at cs through whichever pair device conducts.
SEARCH_FROM_F0 = 1.1


def steady(time, differential):
    """Amplitude and frequency over the last window of a transient, voided unless the core runs settled."""
    frequency, amplitude = measure.settled(time, differential, time[-1] - STEADY_WINDOW)
    if amplitude < 0.6:
        raise measure.NotOscillating(f"the core swings {amplitude * 1e3:.0f} mV, so it is not running")
    return amplitude, frequency


def running_state(folder):
    """The filter deck's transient, with the core settled and cs between ground and the supply."""
    running = waveform.read_table(folder / "running.txt")
    time = running["time"]
    start = time[-1] - STEADY_WINDOW
    amplitude, f0 = steady(time, running["v(tp)"] - running["v(tn)"])
    state = {"amplitude": amplitude, "f0": f0}
    for node in ("tp", "tn", "cs", "vdd"):
        state[f"{node}_mean"] = measure.mean(time, running[f"v({node})"], start)
    for node in ("tp", "tn"):
        state[f"{node}_swing"] = measure.peak_to_peak(time, running[f"v({node})"], start) / 2
    if not 0.2 < state["cs_mean"] < state["vdd_mean"]:
        raise measure.MeasureError(f"the pair's sources sit at {state['cs_mean']:.3g} V with the supply at "
                                   f"{state['vdd_mean']:.3g} V, so cs is not powered")
    return state


def instants(folder, state):
    """The filter deck's AC runs, each checked against the instant of the running cycle that it holds."""
    first = waveform.read_table(folder / "instant_0.txt")
    count = int(round(first["instants"][0]))
    if count < 4:
        raise measure.MeasureError(f"{count} instants of the cycle, 4 needed")
    if (folder / f"instant_{count}.txt").exists():
        raise measure.MeasureError(f"instant_{count}.txt lies beyond the {count} instants")
    tables = [first] + [waveform.read_table(folder / f"instant_{index}.txt") for index in range(1, count)]

    tolerance = 2e-3 + 0.01 * state["tp_swing"]
    for index, table in enumerate(tables):
        if np.any(table["instants"] != count) or not np.array_equal(table["frequency"], first["frequency"]):
            raise measure.MeasureError(f"instant {index} belongs to another run")
        theta = (index + 0.5) * np.pi / count
        if abs(table["theta_rad"][0] - theta) > 1e-6:
            raise measure.MeasureError(f"instant {index} is held at {table['theta_rad'][0]:.4g} rad, not {theta:.4g}")
        held = {"tp": state["tp_mean"] + state["tp_swing"] * np.cos(theta),
                "tn": state["tn_mean"] - state["tn_swing"] * np.cos(theta),
                "cs": state["cs_mean"], "vdd": state["vdd_mean"]}
        for node, volts in held.items():
            found = table[f"{node}_v"][0]
            if abs(found - volts) > (0.02 if node == "vdd" else tolerance):
                raise measure.MeasureError(
                    f"instant {index} holds {node} at {found:.4g} V, the running core gives {volts:.4g} V")
    return tables


def filter_resonance(folder):
    state = running_state(folder)
    figure("amp_mv", state["amplitude"] * 1e3)
    figure("cs_mean_v", state["cs_mean"])
    tables = instants(folder, state)

    sweep = tables[0]["frequency"]
    admittance = measure.cycle_admittance(
        sweep,
        [table["vcs_re"] + 1j * table["vcs_im"] for table in tables],
        [table["ics_re"] + 1j * table["ics_im"] for table in tables])
    f0 = state["f0"]
    figure("twice_f0_ghz", 2 * f0 / 1e9)
    figure("z_2f0_ohm", abs(1 / measure.at_frequency(sweep, admittance, 2 * f0)))

    found, conductance = measure.resonance(sweep, admittance, SEARCH_FROM_F0 * f0, sweep[-1])
    figure("g_res_ms", conductance * 1e3)
    figure("filter_ghz", found / 1e9)


def filter_effect(folder):
    table = waveform.read_table(folder / "effect.txt")
    time = table["time"]
    start = time[-1] - STEADY_WINDOW
    amplitude, f0 = steady(time, table["v(tp)"] - table["v(tn)"])
    figure("amp_mv", amplitude * 1e3)
    figure("f0_mhz", f0 / 1e6)
    supply = -measure.mean(time, table["i(vsup)"], start)
    if supply <= 0:
        raise measure.MeasureError(f"the supply sinks {-supply * 1e3:.3g} mA")
    figure("idd_ma", supply * 1e3)
    figure("i_2f0_ma", abs(measure.harmonic(time, table["i(vsense)"], 2 * f0, start)) * 1e3)
    figure("v_2f0_mv", abs(measure.harmonic(time, table["v(cs)"], 2 * f0, start)) * 1e3)
    figure("cs_mean_v", measure.mean(time, table["v(cs)"], start))


def budget(folder):
    """Power of the core, the buffer and the prescaler, each on its own supply, with the core settled."""
    table = waveform.read_table(folder / "budget.txt")
    time = table["time"]
    start = time[-1] - STEADY_WINDOW
    vdd = setting("vdd")
    amplitude, f0 = steady(time, table["v(tp)"] - table["v(tn)"])
    powers = {}
    for block, source in (("core", "vcore"), ("buffer", "vbuf"), ("prescaler", "vpre")):
        powers[block] = measure.mean_power(time, table[f"i({source})"], vdd, start) * 1e3
        figure(f"{block}_mw", powers[block])
    figure("total_mw", sum(powers.values()))
    figure("amp_mv", amplitude * 1e3)
    figure("f0_mhz", f0 / 1e6)


def ratings(folder):
    vectors = waveform.read_raw(folder / "ratings.raw")
    time = vectors["time"]
    differential = waveform.node(vectors, "xvco.tp") - waveform.node(vectors, "xvco.tn")
    amplitude = measure.amplitude(time, differential, time[-1] - 20e-9)
    figure("amp_end_mv", amplitude * 1e3)
    if amplitude < 0.6:
        raise measure.NotOscillating(f"the core ends at {amplitude * 1e3:.0f} mV, so its ratings say nothing")
    found = measure.stress(netlist.devices(folder / "run.sp"), lambda name: waveform.node(vectors, name))
    for name in ("hv_max_v", "lv_max_v", "junction_fwd_v"):
        if name not in found:
            raise measure.MeasureError(f"the netlist gave no {name}")
        figure(name, found[name])
    for name in ("hv_where", "lv_where", "junction_where"):
        if name in found:
            print(f"* {name}: {found[name]}")


def block_ratings(folder, raw, rating):
    vectors = waveform.read_raw(folder / raw)
    found = measure.stress(netlist.devices(folder / "run.sp"), lambda name: waveform.node(vectors, name), rating=rating)
    kinds = [kind for kind in ("hv", "lv") if f"{kind}_max_v" in found]
    for kind in kinds:
        figure(f"{kind}_max_v", found[f"{kind}_max_v"])
    figure("junction_fwd_v", found["junction_fwd_v"])
    for key in kinds + ["junction"]:
        print(f"* {key}_where: {found[f'{key}_where']}")


def buffer(folder):
    block_ratings(folder, "buffer.raw", "lv")


def prescaler(folder):
    block_ratings(folder, "prescaler.raw", "lv")


def imbalance(folder):
    table = waveform.read_table(folder / "imbalance.txt")
    time = table["time"]
    differential = table["v(xvco.tp)"] - table["v(xvco.tn)"]
    figure("amp_mv", settled(time, differential)[1] * 1e3)
    figure("imbalance_pct", measure.imbalance_pct(time, table["v(xvco.tp)"], table["v(xvco.tn)"], read_start(time)))


def core(folder):
    table = waveform.read_table(folder / "core.txt")
    time = table["time"]
    frequency, amplitude = settled(time, table["v(tp)"] - table["v(tn)"])
    figure("f_mhz", frequency / 1e6)
    figure("amp_mv", amplitude * 1e3)


BENCHES = {"core": core, "band": band, "plan": plan, "filter": filter_resonance, "filter_effect": filter_effect,
           "budget": budget, "ratings": ratings, "buffer": buffer, "prescaler": prescaler, "imbalance": imbalance}


def dispatch(module, benches, argv):
    """Runs the post of the bench that argv names on the run folder that the sign-off gives it."""
    if len(argv) != 1 or argv[0] not in benches:
        sys.exit(f"usage: python3 -m {module} {{{'|'.join(benches)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        benches[argv[0]](folder)
    except measure.MeasureError as error:
        sys.exit(f"{argv[0]}: {error}")


def main(argv):
    dispatch("vigtank.post", BENCHES, argv)


if __name__ == "__main__":
    main(sys.argv[1:])
