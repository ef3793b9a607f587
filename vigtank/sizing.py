"""Filter inductor sizing from filter bench runs: the cycle-averaged node at cs with other inductors in place of Lf."""

import sys
from pathlib import Path

import numpy as np

from . import measure, post

QUALITY = 8
QUALITY_FREQUENCY = 4.88e9
CANDIDATES = (0.3e-9, 0.6e-9, 0.9e-9, 1.2e-9, 1.5e-9, 2.0e-9)


def split(folder):
    """Cycle-averaged admittance at cs less the filter branch, the feed's impedance, and 2f0."""
    folder = Path(folder)
    state = post.running_state(folder)
    tables = post.instants(folder, state)
    sweep = tables[0]["frequency"]
    voltages = [table["vcs_re"] + 1j * table["vcs_im"] for table in tables]
    node = measure.cycle_admittance(sweep, voltages, [table["ics_re"] + 1j * table["ics_im"] for table in tables])
    twice_f0 = 2 * state["f0"]
    if measure.at_frequency(sweep, node, twice_f0).real <= 0:
        raise measure.MeasureError(f"{folder}: the node's conductance at 2f0 is not positive")

    # The branch is linear, so every instant must give it the same admittance. Its current runs from feed to cs.
    branches = [-(table["ilf_re"] + 1j * table["ilf_im"]) / voltage for table, voltage in zip(tables, voltages)]
    branch = np.mean(branches, axis=0)
    if max(np.max(np.abs(each - branch) / np.abs(branch)) for each in branches) > 0.01:
        raise measure.MeasureError(f"{folder}: the filter branch differs between instants")

    inductance, resistance = tables[0]["lf_h"][0], tables[0]["rf_ohm"][0]
    if not (inductance > 0 and resistance > 0):
        raise measure.MeasureError(f"{folder}: no filter inductance or resistance recorded")
    feed = 1 / branch - 1j * 2 * np.pi * sweep * inductance - resistance
    return sweep, twice_f0, node - branch, feed


def with_inductor(sweep, rest, feed, inductance):
    resistance = 2 * np.pi * QUALITY_FREQUENCY * inductance / QUALITY
    return rest + 1 / (feed + 1j * 2 * np.pi * sweep * inductance + resistance)


def rows(folder, candidates=CANDIDATES):
    sweep, twice_f0, rest, feed = split(folder)
    for inductance in candidates:
        admittance = with_inductor(sweep, rest, feed, inductance)
        # No crossing is a result here, since the table shows where Lf leaves the node inductive.
        try:
            found = measure.resonance(sweep, admittance, post.SEARCH_FROM_F0 * twice_f0 / 2, sweep[-1])[0]
        except measure.MeasureError:
            found = float("nan")
        yield twice_f0, inductance, found, abs(1 / measure.at_frequency(sweep, admittance, twice_f0))


def main(folders):
    if not folders:
        sys.exit("usage: python3 -m vigtank.sizing RUN_FOLDER...")
    print(f"{'run':<18} {'2f0_ghz':>8} {'lf_nh':>6} {'filter_ghz':>11} {'z_2f0_ohm':>10}")
    try:
        for folder in folders:
            for twice_f0, inductance, found, impedance in rows(folder):
                reading = "none" if np.isnan(found) else f"{found / 1e9:.2f}"
                print(f"{Path(folder).name:<18} {twice_f0 / 1e9:8.2f} {inductance * 1e9:6.2f} {reading:>11} {impedance:10.1f}")
    except measure.MeasureError as error:
        sys.exit(f"sizing: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
