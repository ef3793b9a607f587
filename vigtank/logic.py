import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "band_select.sv"
VCO = ROOT / "benches" / "vco_behaviour.sv"
BENCH = ROOT / "benches" / "band_select_tb.sv"
RESET_BENCH = ROOT / "benches" / "band_select_reset_tb.sv"
DEFAULT_TABLE = ROOT / "tests" / "cases" / "vco_table_tt.txt"

CODES = 8
TUNING_POINTS = 25
TUNING_STEP_V = 0.05
HOLD_V = 0.6
STARTS_V = (0.2, 1.0)
BEYOND_MHZ = 25  # how far past either end of the table the out-of-range channels lie
COMPILE_SECONDS = 120
RUN_SECONDS = 1200

IEEE_802_15_4_MHZ = [2405 + 5 * k for k in range(16)]
BLE_MHZ = [2402 + 2 * k for k in range(40)]
CHANNELS_MHZ = sorted(set(IEEE_802_15_4_MHZ) | set(BLE_MHZ))


class LogicError(RuntimeError):
    pass


# TABLE
def read_table(path):
    """f_mhz by (code, tuning index) from lines of 'code vtune_v f_mhz'; every grid point exactly once."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no frequency table at {path}")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            code, vtune, f_mhz = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise LogicError(f"{path}:{number}: not 'code vtune_v f_mhz': {line!r}") from None
        index = round(vtune / TUNING_STEP_V)
        if not 0 <= code < CODES or not 0 <= index < TUNING_POINTS or abs(vtune - index * TUNING_STEP_V) > 1e-6:
            raise LogicError(f"{path}:{number}: point off the grid: {line!r}")
        if not math.isfinite(f_mhz) or f_mhz <= 0:
            raise LogicError(f"{path}:{number}: frequency is not a positive number: {line!r}")
        if (code, index) in table:
            raise LogicError(f"{path}:{number}: code {code} at {vtune} V is given twice")
        table[code, index] = f_mhz
    missing = [(code, index) for code in range(CODES) for index in range(TUNING_POINTS) if (code, index) not in table]
    if missing:
        code, index = missing[0]
        raise LogicError(f"{path}: {len(missing)} points missing, the first code {code} at {index * TUNING_STEP_V:.2f} V")
    return table


def write_table(table, path):
    lines = [f"{code} {index * TUNING_STEP_V:.2f} {table[code, index]:.6f}"
             for code in range(CODES) for index in range(TUNING_POINTS)]
    Path(path).write_text("\n".join(lines) + "\n")


def held_mhz(table, code):
    return table[code, round(HOLD_V / TUNING_STEP_V)]


def bench_channels(table):
    """Every channel, the middle of every band pair, and one channel past each end of the table."""
    pairs = [round((held_mhz(table, code) + held_mhz(table, code + 1)) / 2 + offset)
             for code in range(CODES - 1) for offset in (-4, 4)]
    highest = max(held_mhz(table, code) for code in range(CODES))
    lowest = min(held_mhz(table, code) for code in range(CODES))
    beyond = [math.floor(lowest) - BEYOND_MHZ, math.ceil(highest) + BEYOND_MHZ]
    return sorted(set(CHANNELS_MHZ) | set(pairs) | set(beyond))


# OUTPUT OF THE BENCHES
SEARCH_LINE = re.compile(r"search channel=(\d+) start=(\d+\.\d+) code=([0-7]) windows=(\d+)")
FAILED_LINE = re.compile(r"failed at [\d.]+ ns: .+")
UNKNOWN_LINE = re.compile(r"unknown: .+")


def figure_line(name, line):
    match = re.fullmatch(rf"{name} = (\d+)", line)
    return int(match.group(1)) if match else None


def parse_bench(text):
    """Search results, the failure count and the failure messages; the count must match the messages."""
    results, messages, failures = [], [], None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SEARCH_LINE.fullmatch(line)
        if match:
            channel, start, code, windows = match.groups()
            results.append({"channel": int(channel), "start": float(start), "code": int(code), "windows": int(windows)})
        elif FAILED_LINE.fullmatch(line):
            messages.append(line)
        elif figure_line("failures", line) is not None and failures is None:
            failures = figure_line("failures", line)
        else:
            raise LogicError(f"unparsed line from the search bench: {line!r}")
    if failures is None:
        raise LogicError("the search bench printed no failure count, so it did not finish")
    if failures != len(messages):
        raise LogicError(f"the search bench counts {failures} failures but printed {len(messages)}")
    return results, failures, messages


def parse_reset(text):
    unknowns, messages = None, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if UNKNOWN_LINE.fullmatch(line):
            messages.append(line)
        elif figure_line("reset_unknowns", line) is not None and unknowns is None:
            unknowns = figure_line("reset_unknowns", line)
        else:
            raise LogicError(f"unparsed line from the reset test: {line!r}")
    if unknowns is None:
        raise LogicError("the reset test printed no count, so it did not finish")
    if unknowns != len(messages):
        raise LogicError(f"the reset test counts {unknowns} unknowns but printed {len(messages)}")
    return unknowns, messages


# ICARUS
def run(command, seconds, what):
    try:
        done = subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} did not finish within {seconds} s") from None
    if done.returncode != 0:
        raise LogicError(f"{what} failed ({done.returncode}): {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def compile_bench(sources, output):
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"no source {source}")
    run(["iverilog", "-g2012", "-o", output, *sources], COMPILE_SECONDS, f"iverilog for {Path(output).name}")


def run_search_bench(table_path, searches, folder, rtl=RTL):
    """Runs every (channel, start) search in one vvp run; returns results, failures and messages."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = read_table(table_path)
    for channel, start in searches:
        if channel != int(channel) or not 0 <= channel < 4096:
            raise LogicError(f"channel {channel} MHz is not a 12-bit whole number")
        if not 0.0 <= start <= TUNING_STEP_V * (TUNING_POINTS - 1):
            raise LogicError(f"start {start} V is outside the table")
    write_table(table, folder / "table.txt")
    (folder / "searches.txt").write_text("".join(f"{int(channel)} {start:.4f}\n" for channel, start in searches))

    program = folder / "band_select_tb.vvp"
    compile_bench([VCO, rtl, BENCH], program)
    text = run(["vvp", "-n", program, f"+table={folder / 'table.txt'}", f"+searches={folder / 'searches.txt'}"],
               RUN_SECONDS, "the search bench")
    (folder / "band_select_tb.log").write_text(text)
    results, failures, messages = parse_bench(text)

    found = [(result["channel"], round(result["start"], 3)) for result in results]
    asked = [(int(channel), round(start, 3)) for channel, start in searches]
    if found != asked:
        raise LogicError(f"the search bench reported {len(found)} searches of the {len(asked)} asked for, "
                         "or in another order")
    return results, failures, messages


def search(table_path, channels_mhz, starts_v, folder):
    """The RTL search against the behavioural VCO, for every channel from every start voltage."""
    searches = [(channel, start) for channel in channels_mhz for start in starts_v]
    results, _, _ = run_search_bench(table_path, searches, folder)
    return results


def run_reset_test(folder, rtl=RTL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "band_select_reset_tb.vvp"
    compile_bench([rtl, RESET_BENCH], program)
    text = run(["vvp", "-n", program], RUN_SECONDS, "the reset test")
    (folder / "band_select_reset_tb.log").write_text(text)
    return parse_reset(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vigtank.logic")
    parser.add_argument("table", nargs="?", default=str(DEFAULT_TABLE), help="frequency table, code vtune_v f_mhz")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

    try:
        table = read_table(arguments.table)
        searches = [(channel, start) for channel in bench_channels(table) for start in STARTS_V]
        _, failures, messages = run_search_bench(arguments.table, searches, folder)
        unknowns, unknown_messages = run_reset_test(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for message in messages + unknown_messages:
        print(message, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
