"""Figures of the benches that judge a start or a mode: start-up from the supply ramp, wake-up from en, power-down current."""

import sys

import numpy as np

from . import measure, waveform
from .post import dispatch, figure, setting, tank

SETTLED_WINDOW = 15e-9  # read window at the end of each settled run
LEAST_FINAL = 0.6  # a core below this amplitude is not running
FRACTION = 0.9

# The core must have fallen this far below its final amplitude before en
# rises again, else the wake-up would time a core that never stopped.
STOPPED = 0.1

POWERDOWN_WINDOW = 200e-9  # the supply current is read over the end of the run
POWERDOWN_DRIFT = 0.01  # and voided when its halves differ by more than 1 %
# of the reading, or by more than 1 nA where the reading is a few nA: a drift
# under a thousandth of the tightest limit (pd_current_tt, 1 uA) cannot move
# a verdict, and at ss_cold the leakage of the nodes started at mid-supply is
# about 1.4 nA and still falls by a few per cent over the window.
POWERDOWN_DRIFT_FLOOR = 1e-9


def final_amplitude(folder):
    """Amplitude of the run that starts settled, voided unless it holds still over the read window."""
    time, differential = tank(waveform.read_table(folder / "settled.txt"))
    _, amplitude = measure.settled(time, differential, time[-1] - SETTLED_WINDOW)
    if amplitude < LEAST_FINAL:
        raise measure.NotOscillating(f"the settled core swings {amplitude * 1e3:.0f} mV, so it is not running")
    return amplitude


def rise_time(time, differential, start, stop, final):
    """Time from start until the envelope first reaches 90 % of final, within start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    times, peaks = measure.envelope(time[inside], differential[inside])
    reached = np.nonzero(peaks >= FRACTION * final)[0]
    if reached.size == 0:
        raise measure.MeasureError(f"the envelope stays under {FRACTION * final * 1e3:.0f} mV "
                                   f"from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(times[reached[0]] - start)


def startup(folder):
    final = final_amplitude(folder)
    figure("amp_final_mv", final * 1e3)
    time, differential = tank(waveform.read_table(folder / "startup.txt"))
    figure("t90_ns", rise_time(time, differential, time[0], time[-1], final) * 1e9)


def enable_edges(time, enable, vdd):
    """Rising and falling edges of en, which must rise, fall and rise again in that order."""
    level = vdd / 2
    rising = measure.crossings(time, enable, level, "rise")
    falling = measure.crossings(time, enable, level, "fall")
    if rising.size != 2 or falling.size != 1 or not rising[0] < falling[0] < rising[1]:
        raise measure.MeasureError(f"en should rise, fall and rise again, but rises {rising.size} "
                                   f"and falls {falling.size} times")
    return rising, falling[0]


def wakeup(folder):
    final = final_amplitude(folder)
    figure("amp_final_mv", final * 1e3)
    table = waveform.read_table(folder / "wakeup.txt")
    time, differential = tank(table)
    vdd = setting("vdd")
    rising, falling = enable_edges(time, table["v(en)"], vdd)

    # The second start only shows the re-arm if the timer had run out before
    # en fell, and the assist must be on again once en rises.
    gate = table["v(xvco.xosc.xsupply.xfeed.assist_g)"]
    ends = measure.crossings(time, gate, vdd / 2, "rise")
    ends = ends[(ends > rising[0]) & (ends < falling)]
    if ends.size == 0:
        raise measure.MeasureError(f"the assist still runs when en falls at {falling * 1e9:.1f} ns, "
                                   "so the run does not show the timer re-arm")
    figure("assist_ns", (ends[0] - rising[0]) * 1e9)
    if np.interp(rising[1] + 1e-9, time, gate) > vdd / 2:
        raise measure.MeasureError(f"the assist is off 1 ns after en rises again at {rising[1] * 1e9:.1f} ns")

    times = []
    for edge, stop in ((rising[0], falling), (rising[1], time[-1])):
        before = (time > edge - 2e-9) & (time <= edge)
        if np.count_nonzero(before) < 3:
            raise measure.MeasureError(f"no samples in the 2 ns before en rises at {edge * 1e9:.1f} ns")
        swing = np.max(np.abs(differential[before]))
        if swing > STOPPED * final:
            raise measure.MeasureError(f"the core still swings {swing * 1e3:.0f} mV when en rises "
                                       f"at {edge * 1e9:.1f} ns")
        times.append(rise_time(time, differential, edge, stop, final))
    figure("wake_first_ns", times[0] * 1e9)
    figure("wake_again_ns", times[1] * 1e9)
    figure("wake_t90_ns", max(times) * 1e9)


def powerdown(folder):
    table = waveform.read_table(folder / "powerdown.txt")
    time = table["time"]
    start = time[-1] - POWERDOWN_WINDOW
    vdd = setting("vdd")

    # Every node the deck writes besides the supply and the tank is one that
    # its .ic starts at mid-supply.
    started = [name for name in table if name not in ("time", "i(vsup)", "v(vdd)", "v(xvco.tp)", "v(xvco.tn)")]
    if not started:
        raise measure.MeasureError("the deck wrote no node that starts at mid-supply")
    for name in started:
        if abs(table[name][0] - vdd / 2) > 0.02 * vdd:
            raise measure.MeasureError(f"{name} starts at {table[name][0]:.4g} V, not at mid-supply")

    supply = measure.mean(time, table["v(vdd)"], start)
    if abs(supply - vdd) > 0.01 * vdd:
        raise measure.MeasureError(f"the supply sits at {supply:.4g} V, not {vdd:.4g} V")
    swing = measure.peak_to_peak(time, table["v(xvco.tp)"] - table["v(xvco.tn)"], start)
    if swing > 0.01:
        raise measure.MeasureError(f"the tank swings {swing * 1e3:.0f} mV peak to peak with en low")
    # The nodes started at mid-supply drain for microseconds; a current that
    # still moves between the halves of the window is not the steady one.
    current = measure.steady(time, -table["i(vsup)"], start, measure.mean, POWERDOWN_DRIFT, POWERDOWN_DRIFT_FLOOR,
                             "the supply current")
    if current < 0:
        raise measure.MeasureError(f"the supply sinks {-current * 1e6:.3g} uA")
    figure("pd_current_ua", current * 1e6)


BENCHES = {"startup": startup, "wakeup": wakeup, "powerdown": powerdown}


def main(argv):
    dispatch("vigtank.modes", BENCHES, argv)


if __name__ == "__main__":
    main(sys.argv[1:])
