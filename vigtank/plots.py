"""Datasheet plots, drawn from the committed records."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)


class PlotError(ValueError):
    pass


def read_curves(path):
    """{corner: {code: (tuning, f_mhz, amp_mv) arrays}} from the model's curve record."""
    curves = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            corner, code, tuning, frequency, amplitude = words[0], int(words[1]), *map(float, words[2:5])
            if len(words) != 5:
                raise ValueError
        except (ValueError, IndexError):
            raise PlotError(f"{path}:{number}: not 'corner code vtune f_mhz amp_mv': {line!r}") from None
        curves.setdefault(corner, {}).setdefault(code, []).append((tuning, frequency, amplitude))
    missing = [corner for corner in CORNERS if corner not in curves or len(curves[corner]) != 8]
    if missing:
        raise PlotError(f"{path}: no full set of eight codes at {', '.join(missing)}")
    return {corner: {code: np.array(sorted(points)).T for code, points in codes.items()}
            for corner, codes in curves.items()}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# MODEL CURVES
def model_curves(record, frequency_png):
    curves = read_curves(record)
    stem = Path(frequency_png)

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for code, (tuning, frequency, _) in curves[corner].items():
            axes.plot(tuning, frequency, color=COLOURS[corner], lw=1, label=corner if code == 0 else None)
    axes.axhspan(2400, 2483.5, color="0.9", zorder=0)
    axes.set_xlabel("tuning voltage (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Model: frequency per band code, codes 0 (top) to 7")
    axes.legend(fontsize=8, ncol=5, loc="upper center")
    save(figure, stem)

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes = sorted(curves[corner])
        gains = [(curves[corner][code][1][-1] - curves[corner][code][1][0])
                 / (curves[corner][code][0][-1] - curves[corner][code][0][0]) for code in codes]
        axes.plot(codes, np.abs(gains), "o-", color=COLOURS[corner], label=corner)
    axes.set_xlabel("band code")
    axes.set_ylabel("KVCO over 0.2 to 1.0 V (MHz/V)")
    axes.set_title("Model: tuning gain per band")
    axes.legend(fontsize=8)
    save(figure, stem.with_name(stem.name.replace("frequency", "kvco")))

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes = sorted(curves[corner])
        axes.plot(codes, [curves[corner][code][2].min() for code in codes], "o-", color=COLOURS[corner], label=corner)
    axes.set_xlabel("band code")
    axes.set_ylabel("fundamental, differential peak (mV)")
    axes.set_title("Model: least amplitude over tuning")
    axes.legend(fontsize=8)
    save(figure, stem.with_name(stem.name.replace("frequency", "amplitude")))


# PHASE NOISE WITH AND WITHOUT THE FILTER
def read_pnoise(path):
    """{(bypassed, code): l3m_dbc} from the phase-noise record."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("pnoise"):
            continue
        head = re.search(r"bypassed=([\d.]+) code=([\d.]+):", line)
        level = re.search(r"\bl3m_dbc=([-\d.]+)", line)
        if not head or not level:
            raise PlotError(f"{path}: unreadable line {line[:60]!r}")
        found[int(float(head.group(1))), int(float(head.group(2)))] = float(level.group(1))
    if len(found) < 4:
        raise PlotError(f"{path}: {len(found)} estimates, 4 expected")
    return found


def pnoise_filter(record, png):
    levels = read_pnoise(record)
    offsets = np.logspace(5, 7, 50)
    figure, axes = plt.subplots(figsize=SIZE)
    for (bypassed, code), level in sorted(levels.items()):
        # Leeson's 1/f^2 region, through the estimate at 3 MHz
        curve = level + 20 * np.log10(3e6 / offsets)
        style = "--" if bypassed else "-"
        label = f"code {code}, {'cs on the feed node' if bypassed else 'with the 2f0 filter'}"
        axes.semilogx(offsets, curve, style, label=label)
    axes.axhline(-122, color="0.5", lw=0.8)
    axes.axvline(3e6, color="0.8", lw=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("Model estimate at tt, worse tuning end (1/f^2 region only)")
    axes.legend(fontsize=8)
    save(figure, png)


# START-UP
def startup(table_path, png):
    from . import waveform

    table = waveform.read_table(table_path)
    names = [name for name in table if name != "time"]
    plus = next((name for name in names if name.endswith("tp)")), None)
    minus = next((name for name in names if name.endswith("tn)")), None)
    if plus is None or minus is None:
        raise PlotError(f"{table_path}: no tank node voltages")
    time = table["time"] * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, table[plus] - table[minus], lw=0.4, color="tab:blue")
    axes.set_xlabel("time from the start of the supply ramp (ns)")
    axes.set_ylabel("tp - tn (V)")
    axes.set_title("Start-up with the assist at ss_hot, code 7, from 1 mV (extracted core)")
    save(figure, png)


PLOTS = {"curves": model_curves, "pnoise": pnoise_filter, "startup": startup}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: python3 -m vigtank.plots {{{'|'.join(PLOTS)}}} RECORD PNG", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except (OSError, PlotError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
