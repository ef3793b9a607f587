"""Figures of the vigtank benches, printed as 'name = number' from the waveforms that each deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, waveform

SETTLED = 55e-9  # after the 10 ns supply ramp the core needs up to 45 ns at ss_hot to reach full swing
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


def band(folder):
    code = int(setting("code"))
    vdd = setting("vdd")
    runs = {name: waveform.read_table(folder / f"{name}.txt") for name in ("top", "bottom", "next")}

    frequency = {name: measure.frequency(*tank(table), SETTLED) for name, table in runs.items()}
    figure("f_top_mhz", frequency["top"] / 1e6)
    figure("f_bot_mhz", frequency["bottom"] / 1e6)
    figure("kvco_mhz_v", (frequency["top"] - frequency["bottom"]) / 1e6 / TUNING_SPAN)
    if code < 7:
        figure("overlap_mhz", (frequency["next"] - frequency["bottom"]) / 1e6)

    amplitudes = [measure.amplitude(*tank(runs[name]), SETTLED) for name in ("top", "bottom")]
    figure("amp_mv", min(amplitudes) * 1e3)

    for name in ("top", "bottom"):
        table = runs[name]
        time, differential = tank(table)
        figure("div_ratio", measure.divide_ratio(time, differential, table["v(div16)"], SETTLED))
        figure("power_mw", measure.mean_power(time, table["i(vsup)"], vdd, SETTLED) * 1e3)
        figure("lo_mv", min(measure.amplitude(time, table[node] - vdd, SETTLED) for node in ("v(lo_p)", "v(lo_n)")) * 1e3)
        figure("vtune_ripple_mv", measure.peak_to_peak(time, table["v(vtune)"], SETTLED) * 1e3)


def filter_resonance(folder):
    sweep = waveform.read_table(folder / "filter.txt")
    source_volts = sweep["vcs_dc"][0]
    if not 0.2 < source_volts < setting("vdd"):
        raise measure.MeasureError(f"the pair's sources sit at {source_volts:.3g} V, so the AC run is not powered")
    impedance = sweep["zcs_re"] + 1j * sweep["zcs_im"]
    figure("filter_ghz", measure.resonance(sweep["frequency"], impedance, 3e9, 10e9) / 1e9)


def startup(folder):
    table = waveform.read_table(folder / "startup.txt")
    time, differential = tank(table)
    final_start = time[-1] - 20e-9
    figure("amp_final_mv", measure.amplitude(time, differential, final_start) * 1e3)
    figure("t90_ns", measure.t90(time, differential, final_start) * 1e9)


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


def imbalance(folder):
    table = waveform.read_table(folder / "imbalance.txt")
    time = table["time"]
    differential = table["v(xvco.tp)"] - table["v(xvco.tn)"]
    figure("amp_mv", measure.amplitude(time, differential, SETTLED) * 1e3)
    figure("imbalance_pct", measure.imbalance_pct(time, table["v(xvco.tp)"], table["v(xvco.tn)"], SETTLED))


def core(folder):
    table = waveform.read_table(folder / "core.txt")
    time = table["time"]
    differential = table["v(tp)"] - table["v(tn)"]
    figure("f_mhz", measure.frequency(time, differential, SETTLED) / 1e6)
    figure("amp_mv", measure.amplitude(time, differential, SETTLED) * 1e3)


BENCHES = {"core": core, "band": band, "filter": filter_resonance, "startup": startup, "ratings": ratings, "imbalance": imbalance}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m vigtank.post {{{'|'.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[0]](folder)
    except measure.MeasureError as error:
        sys.exit(f"{argv[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
