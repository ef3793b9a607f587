import re
import shutil
from pathlib import Path

import pytest

from vigtank import flow
from vigtank.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def assemble(folder, route="route_clean.log", drc=None, slow="sta_slow.rpt", fast="sta_fast.rpt"):
    reports, logs, results = folder / "reports", folder / "logs", folder / "results"
    reports.mkdir()
    logs.mkdir()
    results.mkdir()
    shutil.copy(CASES / "final_head_def.txt", results / flow.FINAL_DEF)
    shutil.copy(CASES / route, logs / flow.ROUTE_LOG)
    shutil.copy(CASES / "drt_antennas.log", reports / flow.ANTENNA_REPORT)
    if drc:
        shutil.copy(CASES / drc, reports / flow.DRC_REPORT)
    else:
        (reports / flow.DRC_REPORT).write_text("")
    shutil.copy(CASES / slow, reports / "6_sta_slow.rpt")
    shutil.copy(CASES / fast, reports / "6_sta_fast.rpt")
    return reports, logs, results


def set_slacks(path, setup, hold):
    text = path.read_text()
    text = re.sub(r"(?m)^worst slack max .*$", f"worst slack max {setup}", text)
    text = re.sub(r"(?m)^worst slack min .*$", f"worst slack min {hold}", text)
    path.write_text(text)


def test_known_run(tmp_path, capsys):
    # Setup is worst at slow, hold at fast
    found = flow.figures(*assemble(tmp_path))
    assert found == {"drc_violations": 0, "antenna_violations": 0, "setup_slack_ns": 3.0265, "hold_slack_ns": 0.1222,
                     "die_area_um2": pytest.approx(179.89 * 150.0)}
    flow.report(found)
    assert capsys.readouterr().out.splitlines() == [
        "drc_violations = 0", "antenna_violations = 0", "setup_slack_ns = 3.0265", "hold_slack_ns = 0.1222",
        "die_area_um2 = 26983.5"]


def test_violations_are_the_last_counts(tmp_path):
    found = flow.figures(*assemble(tmp_path, route="route_violations.log", drc="route_drc.rpt"))
    assert found["drc_violations"] == 2
    assert found["antenna_violations"] == 1


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.5, 0.30), (2.5, -0.02), 1.5, -0.02),
    ((2.5, -0.02), (1.5, 0.30), 1.5, -0.02),
    ((-0.4, 0.02), (0.7, 0.01), -0.4, 0.01),
    ((0.7, 0.01), (-0.4, 0.02), -0.4, 0.01),
])
def test_worst_of_both_corners(tmp_path, slow, fast, setup, hold):
    reports, logs, results = assemble(tmp_path)
    set_slacks(reports / "6_sta_slow.rpt", *slow)
    set_slacks(reports / "6_sta_fast.rpt", *fast)
    found = flow.figures(reports, logs, results)
    assert found["setup_slack_ns"] == setup
    assert found["hold_slack_ns"] == hold


@pytest.mark.parametrize("missing", ["reports/6_sta_fast.rpt", "reports/5_route_drc.rpt",
                                     "reports/drt_antennas.log", "logs/5_2_route.log"])
def test_missing_report_fails(tmp_path, missing):
    reports, logs, results = assemble(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow.figures(reports, logs, results)


def test_corner_report_of_the_wrong_corner_fails(tmp_path):
    with pytest.raises(FlowError, match="corner fast"):
        flow.figures(*assemble(tmp_path, fast="sta_slow.rpt"))


@pytest.mark.parametrize("line", ["worst slack min .*", "## slack", "## constraints"])
def test_missing_section_fails(tmp_path, line):
    reports, logs, results = assemble(tmp_path)
    path = reports / "6_sta_slow.rpt"
    path.write_text(re.sub(rf"(?m)^{line}\n", "", path.read_text()))
    with pytest.raises(FlowError, match="worst slack min|no section"):
        flow.figures(reports, logs, results)


def test_untimed_paths_fail(tmp_path):
    reports, logs, results = assemble(tmp_path)
    path = reports / "6_sta_fast.rpt"
    path.write_text(path.read_text().replace(
        "## constraints\n", "## constraints\nWarning: There are 14 input ports missing set_input_delay.\n  chan_mhz[0]\n"))
    with pytest.raises(FlowError, match="missing set_input_delay"):
        flow.figures(reports, logs, results)


@pytest.mark.parametrize("value", ["3.02.65", "INF", "nan"])
def test_garbled_slack_fails(tmp_path, value):
    reports, logs, results = assemble(tmp_path)
    set_slacks(reports / "6_sta_fast.rpt", value, 0.1222)
    with pytest.raises(FlowError, match="slack"):
        flow.figures(reports, logs, results)


def test_stray_line_in_the_slack_fails(tmp_path):
    reports, logs, results = assemble(tmp_path)
    path = reports / "6_sta_slow.rpt"
    path.write_text(path.read_text().replace("## slack\n", "## slack\nError: no paths found\n"))
    with pytest.raises(FlowError, match="unparsed"):
        flow.figures(reports, logs, results)


def test_garbled_drc_report_fails(tmp_path):
    reports, logs, results = assemble(tmp_path, route="route_violations.log", drc="route_drc.rpt")
    path = reports / flow.DRC_REPORT
    path.write_text(path.read_text().replace("violation type:", "violation tpye:", 1))
    with pytest.raises(FlowError, match="unparsed"):
        flow.figures(reports, logs, results)


def test_drc_report_and_log_that_disagree_fail(tmp_path):
    with pytest.raises(FlowError, match="counts 0"):
        flow.figures(*assemble(tmp_path, drc="route_drc.rpt"))


@pytest.mark.parametrize("message", ["DRT-0199", "ANT-0002", "ANT-0001"])
def test_route_log_without_a_count_fails(tmp_path, message):
    reports, logs, results = assemble(tmp_path)
    path = logs / flow.ROUTE_LOG
    path.write_text(re.sub(rf"(?m)^\[INFO {message}\].*\n", "", path.read_text()))
    with pytest.raises(FlowError, match="no line"):
        flow.figures(reports, logs, results)


@pytest.mark.parametrize("area_line, units_line", [
    ("DIEAREA ( 0 0 ) ( 179890 0 ) ;", "UNITS DISTANCE MICRONS 1000 ;"),
    ("DIEAREA ( 0 0 ) ( 100 0 ) ( 100 100 ) ( 0 100 ) ;", "UNITS DISTANCE MICRONS 1000 ;"),
    ("DIEAREA ( 0 0 ) ( 179890 150000 ) ;", ""),
    ("", "UNITS DISTANCE MICRONS 1000 ;"),
])
def test_die_that_is_no_rectangle_or_has_no_units_fails(tmp_path, area_line, units_line):
    reports, logs, results = assemble(tmp_path)
    text = (CASES / "final_head_def.txt").read_text()
    text = text.replace("DIEAREA ( 0 0 ) ( 179890 150000 ) ;", area_line)
    text = text.replace("UNITS DISTANCE MICRONS 1000 ;", units_line)
    (results / flow.FINAL_DEF).write_text(text)
    with pytest.raises(FlowError):
        flow.figures(reports, logs, results)


def test_die_area_scales_with_the_units(tmp_path):
    reports, logs, results = assemble(tmp_path)
    text = (CASES / "final_head_def.txt").read_text().replace("MICRONS 1000", "MICRONS 2000")
    (results / flow.FINAL_DEF).write_text(text)
    assert flow.figures(reports, logs, results)["die_area_um2"] == pytest.approx(179.89 * 150.0 / 4)


def test_missing_def_fails(tmp_path):
    reports, logs, results = assemble(tmp_path)
    (results / flow.FINAL_DEF).unlink()
    with pytest.raises(FlowError):
        flow.figures(reports, logs, results)
