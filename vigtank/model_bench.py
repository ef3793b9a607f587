"""Command benches of the VCO model: block simulations at the sign-off's corner, and the model built on them."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

from . import logic, measure, model, spice, waveform
from .post import figure, setting

DRIVE_HZ = 2.44e9  # the middle of the bands; a drive 3 % off a band moved the model by 0.05 % at tt
REFERENCE_STOP, REFERENCE_FROM = 25e-9, 10e-9  # from its operating point the core settles within 5 ns
TUNING_ENDS = (0.2, 1.0)


class Integration(NamedTuple):
    """How a drive or reference run is integrated, and the drive's amplitude ramp (V, V, s)."""
    method: str
    step: str
    first: float = 0.7
    last: float = 2.3
    rise: float = 40e-9


# Trapezoidal integration: the reference at 2 ps reads within 0.006 % of a converged step, and the drive at
# 5 ps within 0.005 % of one at 2 ps; gear at 2 ps read the reference 0.03 % low (doc/runs/integration.txt).
# The running amplitudes lie between 1.09 and 2.02 V at every corner (doc/runs/model_curves.txt), and the
# model refits model.NEAR_HALF_WIDTH (0.25 V) either side of them.
DRIVE = Integration("trap", "5p")
REFERENCE = Integration("trap", "2p")


def corner_name():
    value = os.environ.get("SIGNOFF_CORNER")
    if not value:
        raise measure.MeasureError("SIGNOFF_CORNER is not set")
    return value


# BLOCK SIMULATIONS
SKIP_CYCLES = 4  # the tank's inductor current starts with an offset that decays in 0.65 ns


def drive_run(folder, code, tuning, third=None, setup=DRIVE):
    """One drive of the loaded core: amplitude, conductance, capacitance and third-harmonic current per cycle."""
    name = f"drive_code{code}_vt{tuning:g}_{'second' if third else 'first'}"
    control = f"""
option method={setup.method} reltol=1e-4
save i(vsense_p) i(vsense_n)
tran {setup.step} {setup.rise} 0 {setup.step}
wrdata {name}.txt i(vsense_p) i(vsense_n)
"""
    params = {"code": code, "vt": tuning, "drive_hz": DRIVE_HZ, "amp_first": setup.first,
              "amp_last": setup.last, "amp_rise": setup.rise}
    if third:
        params.update(third)
    spice.run(folder, name, spice.deck("model_drive.sp", params, control))
    table = waveform.read_table(folder / f"{name}.txt")
    current = (table["i(vsense_p)"] - table["i(vsense_n)"]) / 2
    rate = (setup.last - setup.first) / setup.rise
    cycles = measure.cycle_admittance_table(table["time"], current, lambda time: setup.first + rate * time,
                                            DRIVE_HZ, skip=SKIP_CYCLES)
    harmonic = measure.cycle_harmonic_table(table["time"], current, DRIVE_HZ, 3, skip=SKIP_CYCLES)
    return cycles, harmonic


def drive(folder, code, tuning, setup=DRIVE):
    """The loaded core's describing function, from two drives.

    The first drive is a pure sine. Its third-harmonic current, flowing into the tank and the core's own
    capacitance, gives the third harmonic that the running core carries at each amplitude (6 % of the
    fundamental at ff_cold). The second drive carries that harmonic too, and its fundamental gives the core.
    """
    (amplitudes, _, capacitances), currents = drive_run(folder, code, tuning, setup=setup)
    voltages = [model.third_harmonic_voltage(current, capacitance, DRIVE_HZ)
                for current, capacitance in zip(currents, capacitances)]
    real = np.polyfit(amplitudes, np.real(voltages), 2)[::-1]
    imaginary = np.polyfit(amplitudes, np.imag(voltages), 2)[::-1]
    third = {f"third_re{power}": float(real[power]) for power in range(3)}
    third.update({f"third_im{power}": float(imaginary[power]) for power in range(3)})
    cycles, _ = drive_run(folder, code, tuning, third, setup)
    return model.CoreAdmittance(*cycles)


# The table's ten drives are independent, and in the sign-off's last minutes a
# landing run can be all that is left to run, so four run at once, each in
# its own folder.
DRIVE_WORKERS = 4


def oscillations(folder, points):
    """The model's frequency and amplitude at each (code, tuning), from drives run side by side."""
    def one(point):
        code, tuning = point
        return model.oscillation(drive(folder / f"code{code}_vt{tuning:g}", code, tuning))

    with ThreadPoolExecutor(DRIVE_WORKERS) as pool:
        return list(pool.map(one, points))


def reference(folder, code, tuning, setup=REFERENCE):
    """The loaded core with its tank, running: the transistors that the model must match."""
    name = f"reference_code{code}_vt{tuning:g}"
    control = f"""
option method={setup.method} reltol=1e-4
save v(tp) v(tn)
tran {setup.step} {REFERENCE_STOP} 0 {setup.step}
wrdata {name}.txt v(tp) v(tn)
"""
    spice.run(folder, name, spice.deck("model_reference.sp", {"code": code, "vt": tuning}, control))
    table = waveform.read_table(folder / f"{name}.txt")
    differential = table["v(tp)"] - table["v(tn)"]
    frequency = measure.frequency(table["time"], differential, REFERENCE_FROM)

    # The model's amplitude is the fundamental's, which the running core's
    # third harmonic keeps apart from the waveform's peak.
    amplitude = abs(measure.harmonic(table["time"], differential, frequency, REFERENCE_FROM))
    return frequency, amplitude


def error_pct(modelled, simulated):
    return 100 * abs(modelled - simulated) / simulated


# BENCHES
def agreement(folder):
    code = int(setting("code"))
    errors = []
    for tuning in TUNING_ENDS:
        tag = f"{tuning:g}".replace(".", "p")
        frequency, amplitude = model.oscillation(drive(folder, code, tuning))
        simulated, simulated_amplitude = reference(folder, code, tuning)
        figure(f"f_model_{tag}_mhz", frequency / 1e6)
        figure(f"f_transistor_{tag}_mhz", simulated / 1e6)
        figure(f"amp_model_{tag}_mv", amplitude * 1e3)
        figure(f"amp_fundamental_{tag}_mv", simulated_amplitude * 1e3)
        errors.append(error_pct(frequency, simulated))
    figure("f_err_pct", max(errors))


# FREQUENCY TABLE FOR THE SEARCH
CODES = range(8)
HOLD_V = 0.6
SHAPE_CODE = 4
TABLE_GRID = [round(0.05 * step, 2) for step in range(25)]  # 0 to 1.2 V


def tuning_shape(ends, held):
    """Frequency against tuning of the middle band, relative to its value at the hold voltage (held), from its
    frequencies at 0.2 and 1.0 V (ends)."""
    points = [(0.2, ends[0]), (HOLD_V, held), (1.0, ends[1])]
    coefficients = np.polyfit([tuning for tuning, _ in points], [frequency for _, frequency in points], 2)
    held = np.polyval(coefficients, HOLD_V)
    return lambda tuning: float(np.polyval(coefficients, min(max(tuning, 0.2), 1.0)) / held)


def frequency_table(folder):
    """f(code, 0.6 V) from a drive run of each code; other tuning voltages follow the middle band's shape.

    The search counts only at the hold voltage, so the shape serves only while the tuning line settles, and
    it stays flat outside 0.2 to 1.0 V, which the line never leaves.
    """
    points = [(code, HOLD_V) for code in CODES] + [(SHAPE_CODE, 0.2), (SHAPE_CODE, 1.0)]
    found = [frequency for frequency, _ in oscillations(folder, points)]
    held = dict(zip(CODES, found))
    shape = tuning_shape(found[len(CODES):], held[SHAPE_CODE])
    lines = ["# f(code, vtune) of the VCO model at this corner, written by python3 -m vigtank.model_bench",
             "# code vtune_v f_mhz"]
    for code in CODES:
        lines += [f"{code} {tuning:.2f} {held[code] * shape(tuning) / 1e6:.3f}" for tuning in TABLE_GRID]
    path = folder / "vco_table.txt"
    path.write_text("\n".join(lines) + "\n")
    return held, path


# LANDING
CHANNELS_MHZ = sorted({2405 + 5 * k for k in range(16)} | {2402 + 2 * k for k in range(40)})
START_V = (0.2, 1.0)


def landing(folder):
    held, table = frequency_table(folder)
    for code in CODES:
        figure(f"f_hold_code{code}_mhz", held[code] / 1e6)
    searches = logic.search(table, CHANNELS_MHZ, START_V, folder)
    channel, worst = landing_error(held, searches, len(CHANNELS_MHZ) * len(START_V))
    figure("worst_channel_mhz", channel)
    figure("err_mhz", worst)
    figure("windows_max", max(run["windows"] for run in searches))


def landing_error(held, searches, expected):
    """Worst distance from f(code, 0.6 V) of the code that each search chose to its channel, in MHz."""
    if len(searches) != expected:
        raise measure.MeasureError(f"{len(searches)} searches came back, {expected} were run")
    distances = {}
    for run in searches:
        if run["code"] not in held:
            raise measure.MeasureError(f"a search chose code {run['code']}, which the model has no frequency for")
        distances[run["channel"], run["start"]] = abs(held[run["code"]] / 1e6 - run["channel"])
    (channel, _), worst = max(distances.items(), key=lambda item: item[1])
    return channel, worst


# CURVES FOR THE DATASHEET
CURVE_TUNING = (0.2, 0.4, 0.6, 0.8, 1.0)


def curves(folder):
    """f and amplitude against tuning for every code, into curves.txt; a record, too long for CI."""
    lines = ["# code vtune_v f_mhz amp_mv, VCO model at " + corner_name()]
    points = [(code, tuning) for code in CODES for tuning in CURVE_TUNING]
    for (code, tuning), (frequency, amplitude) in zip(points, oscillations(folder, points)):
        lines.append(f"{code} {tuning:.2f} {frequency / 1e6:.3f} {amplitude * 1e3:.1f}")
    (folder / "curves.txt").write_text("\n".join(lines) + "\n")
    figure("points", len(lines) - 1)


# INTEGRATION STUDY, a record made by make doc/runs/integration.txt
STUDY_REFERENCES = [Integration(method, step) for method, step in
                    (("gear", "5p"), ("gear", "2p"), ("gear", "0.5p"), ("trap", "5p"), ("trap", "2p"), ("trap", "1p"))]
STUDY_DRIVES = [Integration("gear", "2p", 0.4, 2.3, 57e-9), Integration("trap", "5p", 0.4, 2.3, 57e-9),
                DRIVE, Integration("trap", "2p"), Integration("trap", "10p")]


def integration(folder):
    """Frequency at tuning 0.6 V from the reference and the model under each integration, into integration.txt."""
    code = int(setting("code"))
    lines = [f"# run method step amp_first_v amp_last_v rise_ns f_mhz, code {code} at 0.6 V, {corner_name()}"]
    for setup in STUDY_REFERENCES:
        frequency, _ = reference(folder, code, HOLD_V, setup)
        lines.append(f"reference {setup.method} {setup.step} - - - {frequency / 1e6:.3f}")
    for setup in STUDY_DRIVES:
        frequency, _ = model.oscillation(drive(folder, code, HOLD_V, setup))
        lines.append(f"model {setup.method} {setup.step} {setup.first:g} {setup.last:g} {setup.rise * 1e9:g} "
                     f"{frequency / 1e6:.3f}")
    (folder / "integration.txt").write_text("\n".join(lines) + "\n")
    figure("runs", len(lines) - 1)


BENCHES = {"model": agreement, "landing": landing, "curves": curves, "integration": integration}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m vigtank.model_bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](spice.run_folder())
    except (logic.LogicError, measure.MeasureError, model.ModelError, spice.SpiceError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
