import pytest

from vigtank import plots

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def write_curves(path, corners=plots.CORNERS):
    lines = ["# corner code vtune f_mhz amp_mv"]
    for corner in corners:
        for code in range(8):
            for tuning in (1.0, 0.2, 0.6):
                lines.append(f"{corner} {code} {tuning} {2500 - 30 * code - 80 * (tuning - 0.6):.1f} {1500 - 10 * code}")
    path.write_text("\n".join(lines) + "\n")


def test_curves_are_read_in_tuning_order(tmp_path):
    write_curves(tmp_path / "curves.txt")
    curves = plots.read_curves(tmp_path / "curves.txt")
    tuning, frequency, amplitude = curves["ss_hot"][3]
    assert list(tuning) == [0.2, 0.6, 1.0]
    assert frequency[0] - frequency[-1] == pytest.approx(64.0)
    assert amplitude[0] == pytest.approx(1470.0)


def test_curves_short_of_a_corner_fail():
    with pytest.raises(plots.PlotError):
        plots.read_curves(CASES / "curves_short.txt")


def test_garbled_curve_line_fails(tmp_path):
    write_curves(tmp_path / "curves.txt")
    with open(tmp_path / "curves.txt", "a") as stream:
        stream.write("tt 3 0.6 fast 1500\n")
    with pytest.raises(plots.PlotError):
        plots.read_curves(tmp_path / "curves.txt")


def test_pnoise_record_needs_four_estimates(tmp_path):
    record = tmp_path / "pnoise.txt"
    record.write_text("pnoise tt bypassed=0.0 code=0.0: l3m_top_dbc=-140.1, l3m_dbc=-140.19\n")
    with pytest.raises(plots.PlotError):
        plots.read_pnoise(record)


def test_pnoise_record_is_read_by_filter_and_code(tmp_path):
    record = tmp_path / "pnoise.txt"
    record.write_text("".join(f"pnoise tt bypassed={b}.0 code={c}.0: l3m_top_dbc=-1, l3m_dbc={-140 + b + c / 10}\n"
                              for b in (0, 1) for c in (0, 7)))
    levels = plots.read_pnoise(record)
    assert levels[1, 7] == pytest.approx(-138.3)
    assert levels[0, 0] == pytest.approx(-140.0)
