import shutil
import subprocess

import pytest

from vigtank import logic
from vigtank.logic import LogicError

ROOT = logic.ROOT


def write_linear_table(path, step_mhz=31.0, kvco_mhz_v=90.0):
    # f = 2550 MHz at code 0 and 0.6 V, falling by one step a code and with tuning
    lines = []
    for code in range(8):
        for index in range(25):
            vtune = index * 0.05
            lines.append(f"{code} {vtune:.2f} {2550 - step_mhz * code - kvco_mhz_v * (vtune - 0.6):.3f}")
    path.write_text("\n".join(lines) + "\n")
    return path


# PARSERS
BENCH_TEXT = """search channel=2430 start=0.200 code=4 windows=3
failed at 8390.6 ns: bit 0 turned off 62.5 ns after its bias rose
search channel=2600 start=1.000 code=0 windows=4
failures = 1
"""


def test_bench_output_known_answer():
    results, failures, messages = logic.parse_bench(BENCH_TEXT)
    assert results == [{"channel": 2430, "start": 0.2, "code": 4, "windows": 3},
                       {"channel": 2600, "start": 1.0, "code": 0, "windows": 4}]
    assert failures == 1
    assert messages[0].endswith("62.5 ns after its bias rose")


def test_bench_output_without_its_count_fails():
    with pytest.raises(LogicError, match="did not finish"):
        logic.parse_bench(BENCH_TEXT.replace("failures = 1\n", ""))


def test_bench_output_with_a_garbled_line_fails():
    with pytest.raises(LogicError, match="unparsed"):
        logic.parse_bench(BENCH_TEXT.replace("code=4", "code=x"))
    with pytest.raises(LogicError, match="unparsed"):
        logic.parse_bench(BENCH_TEXT + "failures = 1\n")


def test_bench_count_must_match_its_messages():
    with pytest.raises(LogicError, match="counts 0"):
        logic.parse_bench(BENCH_TEXT.replace("failures = 1", "failures = 0"))


def test_reset_output():
    text = "unknown: done in reset with every input unknown\nunknown: busy in a search\nreset_unknowns = 2\n"
    assert logic.parse_reset(text)[0] == 2
    with pytest.raises(LogicError, match="did not finish"):
        logic.parse_reset("unknown: done in a search\n")
    with pytest.raises(LogicError, match="unparsed"):
        logic.parse_reset("reset_unknowns = two\n")
    with pytest.raises(LogicError, match="counts 0"):
        logic.parse_reset("unknown: done in a search\nreset_unknowns = 0\n")


# TABLE
def test_table_reads_every_point(tmp_path):
    table = logic.read_table(write_linear_table(tmp_path / "table.txt"))
    assert len(table) == 200
    assert logic.held_mhz(table, 0) == pytest.approx(2550)
    assert logic.held_mhz(table, 7) == pytest.approx(2333)
    channels = logic.bench_channels(table)
    assert min(channels) < 2333 and max(channels) > 2550
    assert set(logic.CHANNELS_MHZ) <= set(channels) and len(logic.CHANNELS_MHZ) == 48


def test_table_with_a_missing_or_garbled_point_fails(tmp_path):
    path = write_linear_table(tmp_path / "table.txt")
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(LogicError, match="missing"):
        logic.read_table(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:10] + ["3 0.60 fast"] + lines[10:]) + "\n")
    with pytest.raises(LogicError, match="not 'code vtune_v f_mhz'"):
        logic.read_table(tmp_path / "garbled.txt")
    (tmp_path / "twice.txt").write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(LogicError, match="twice"):
        logic.read_table(tmp_path / "twice.txt")
    with pytest.raises(LogicError, match="no frequency table"):
        logic.read_table(tmp_path / "absent.txt")


def test_main_fails_on_a_bad_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "bad.txt").write_text("0 0.00 2500\n")
    assert logic.main([str(tmp_path / "bad.txt")]) == 1


# ICARUS
def test_search_known_answers(tmp_path):
    # 2430 MHz lies 4 MHz above code 4 and 27 below code 3; 2453 MHz the other way round.
    # 2530 MHz is above every trial, so code 0 gets a fourth window and code 1 is nearer.
    table = write_linear_table(tmp_path / "table.txt")
    results, failures, _ = logic.run_search_bench(table, [(2430, 1.0), (2453, 0.2), (2530, 1.0), (2300, 0.2),
                                                          (2600, 1.0)], tmp_path / "run")
    assert failures == 0
    assert [(result["code"], result["windows"]) for result in results] == [(4, 3), (3, 3), (1, 4), (7, 3), (0, 4)]
    assert logic.search(table, [2430], [0.2, 1.0], tmp_path / "again") == [
        {"channel": 2430, "start": 0.2, "code": 4, "windows": 3},
        {"channel": 2430, "start": 1.0, "code": 4, "windows": 3}]


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl")
    with open(ROOT / "tests" / "faults" / "nearer_reversed.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=patch, check=True)
    table = write_linear_table(tmp_path / "table.txt")
    _, failures, messages = logic.run_search_bench(table, [(2430, 1.0), (2453, 0.2)], tmp_path / "run",
                                                   rtl=copy / "rtl" / "band_select.sv")
    # The bench's own searches at 2440 MHz, after a reset and after a dead core, fail as well
    assert failures == 4
    assert all("ended on code" in message for message in messages)
    assert any("2430 MHz from 1.00 V ended on code 3" in message for message in messages)
    assert any("2453 MHz from 0.20 V ended on code 4" in message for message in messages)


def test_dead_core_ending_on_code_0_is_caught(tmp_path):
    # Without the floor a dead core runs four windows of count 0 and ends on code 0 with done
    source = logic.RTL.read_text()
    floor = "count_ref < 12'(COUNT_FLOOR_MHZ)"
    assert source.count(floor) == 1
    rtl = tmp_path / "band_select.sv"
    rtl.write_text(source.replace(floor, "1'b0"))
    table = write_linear_table(tmp_path / "table.txt")
    _, failures, messages = logic.run_search_bench(table, [(2430, 1.0)], tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any("dead core after reset ended with error 0, done 1" in message for message in messages)
    assert any("dead core after a search left gate 000" in message for message in messages)


def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic.run_reset_test(tmp_path)[0] == 0
