import pytest

from vigtank import measure, model, model_bench

HELD = {0: 2480e6, 1: 2450e6, 2: 2420e6}


def search(channel, start, code):
    return {"channel": channel, "start": start, "code": code, "windows": 3}


def test_landing_error_known_answer():
    runs = [search(2476, 0.2, 0), search(2440, 1.0, 1)]
    assert model_bench.landing_error(HELD, runs, 2) == (2440, pytest.approx(10.0))


def test_landing_error_picks_the_worst_in_both_orders():
    runs = [search(2470, 0.2, 0), search(2435, 0.2, 2)]
    assert model_bench.landing_error(HELD, runs, 2)[1] == pytest.approx(15.0)
    assert model_bench.landing_error(HELD, runs[::-1], 2)[1] == pytest.approx(15.0)


def test_landing_error_needs_every_search():
    with pytest.raises(measure.MeasureError):
        model_bench.landing_error(HELD, [search(2470, 0.2, 0)], 2)


def test_landing_error_refuses_a_code_without_a_frequency():
    with pytest.raises(measure.MeasureError):
        model_bench.landing_error(HELD, [search(2470, 0.2, 5)], 1)


def test_channels_are_every_channel_of_both_standards_once():
    channels = model_bench.CHANNELS_MHZ
    assert channels[0] == 2402 and channels[-1] == 2480
    assert 2405 in channels and 2475 in channels and 2404 in channels
    assert len(channels) == len(set(channels)) == 48


def running_amplitudes():
    """Differential peak amplitudes in the committed model curves, in volts."""
    path = model_bench.spice.ROOT / "doc" / "runs" / "model_curves.txt"
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert rows and all(len(row) == 5 for row in rows)
    return [float(row[4]) / 1e3 for row in rows]


def test_drive_spans_every_running_amplitude_with_the_fit_around_it():
    setup = model_bench.DRIVE
    rate = (setup.last - setup.first) / setup.rise
    first_fitted = setup.first + rate * model_bench.SKIP_CYCLES / model_bench.DRIVE_HZ
    amplitudes = running_amplitudes()
    assert first_fitted < min(amplitudes) - model.NEAR_HALF_WIDTH
    assert setup.last > max(amplitudes) + model.NEAR_HALF_WIDTH
