import math

import numpy as np
import pytest

from vigtank import measure
from vigtank.measure import (Device, MeasureError, NotOscillating, Unsettled, amplitude, channel_step, crossings,
                             divide_ratio, envelope, frequency, imbalance_pct, mean_power,
                             peak_to_peak, settled, stress, t90, worst)

F0 = 2.4e9
PERIOD = 1 / F0


def grid(stop, step=1e-12):
    # Uneven steps, as ngspice takes them, so that a plain sample mean would be biased.
    rng = np.random.default_rng(7)
    t = np.cumsum(step * rng.uniform(0.5, 1.5, int(1.2 * stop / step)))
    return np.concatenate(([0.0], t[t < stop], [stop]))


def sine(t, frequency=F0, amplitude=1.0, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency * t)


# CROSSINGS, FREQUENCY, AMPLITUDE

def test_sine_frequency_amplitude_and_swing():
    t = grid(12e-9)
    v = sine(t, amplitude=0.8, offset=0.3)
    assert frequency(t, v, 2e-9, 12e-9) == pytest.approx(F0, rel=1e-4)
    assert amplitude(t, v, 2e-9) == pytest.approx(0.8, rel=0.01)
    assert peak_to_peak(t, v, 2e-9) == pytest.approx(1.6, rel=0.01)


def test_rising_and_falling_crossings_differ():
    t = grid(2e-9)
    v = sine(t)
    rises = crossings(t, v, level=0.5, edge="rise")
    falls = crossings(t, v, level=0.5, edge="fall")
    assert rises.size == falls.size == 5
    assert rises == pytest.approx((np.arange(5) + 1 / 12) * PERIOD, abs=1e-14)
    assert falls == pytest.approx((np.arange(5) + 5 / 12) * PERIOD, abs=1e-14)


def test_unknown_edge_raises():
    t = grid(1e-9)
    with pytest.raises(MeasureError):
        crossings(t, sine(t), edge="both")


def test_too_few_periods_raise():
    t = grid(10e-9)
    v = sine(t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.1e-9, 0.1e-9 + 3.5 * PERIOD)
    with pytest.raises(MeasureError):
        amplitude(t, v, 0.1e-9, 0.1e-9 + 1.5 * PERIOD)


def test_window_outside_waveform_raises():
    t = grid(5e-9)
    with pytest.raises(MeasureError):
        frequency(t, sine(t), 1e-9, 8e-9)
    with pytest.raises(MeasureError):
        amplitude(t, sine(t), 4e-9, 3e-9)


def test_bad_samples_raise():
    t = grid(5e-9)
    v = sine(t)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        frequency(t, v, 0)
    shuffled = t.copy()
    shuffled[[200, 201]] = shuffled[[201, 200]]
    with pytest.raises(MeasureError):
        frequency(shuffled, sine(t), 0)


# DIVIDER AND POWER

def test_divide_ratio_of_sixteen():
    t = grid(60e-9)
    fast = np.tanh(8 * sine(t))
    slow = 1.2 * (np.tanh(8 * sine(t, frequency=F0 / 16)) + 1) / 2
    assert divide_ratio(t, fast, slow, 5e-9) == 16
    with pytest.raises(MeasureError, match="output periods"):
        divide_ratio(t, fast, slow, 52e-9)


def test_mean_power_of_supplying_source():
    t = grid(10e-9)
    current = -5e-3 + 2e-3 * sine(t)
    assert mean_power(t, current, 1.2, 1e-9) == pytest.approx(6e-3, rel=0.01)
    with pytest.raises(MeasureError):
        mean_power(t, -current, 1.2, 1e-9)


# START-UP

def growing(t, tau=2e-9, start=1e-3, final=1.0):
    return np.minimum(start * np.exp(t / tau), final) * sine(t)


def test_envelope_of_steady_sine():
    t = grid(3e-9)
    times, peaks = envelope(t, sine(t, amplitude=0.5))
    assert peaks == pytest.approx(0.5, rel=1e-3)
    assert times[0] == pytest.approx(0.75 * PERIOD, abs=2e-12)
    assert np.diff(times) == pytest.approx(PERIOD / 2, abs=4e-12)


def test_t90_of_exponential_growth():
    t = grid(40e-9)
    v = growing(t)
    expected = 2e-9 * math.log(0.9 / 1e-3)
    found = t90(t, v, 30e-9)
    assert expected - 1e-12 <= found <= expected + PERIOD / 2 + 5e-12
    expected = 2e-9 * math.log(0.5 / 1e-3)
    found = t90(t, v, 30e-9, fraction=0.5)
    assert expected - 1e-12 <= found <= expected + PERIOD / 2 + 5e-12


def test_ring_down_is_not_oscillating():
    t = grid(40e-9)
    decaying = np.exp(-t / 2e-9) * sine(t)
    with pytest.raises(NotOscillating):
        t90(t, decaying, 30e-9)
    with pytest.raises(NotOscillating):
        t90(t, growing(t, final=0.5), 30e-9)


# IMBALANCE

def test_imbalance_in_both_orders():
    t = grid(10e-9)
    strong = sine(t, amplitude=1.0)
    weak = -sine(t, amplitude=0.9)
    expected = 100 * 0.1 / 0.95
    assert imbalance_pct(t, strong, weak, 2e-9) == pytest.approx(expected, rel=0.01)
    assert imbalance_pct(t, weak, strong, 2e-9) == pytest.approx(expected, rel=0.01)


# WORST

def test_worst_in_both_orders():
    assert worst({"ss_hot": 0.61, "ff_cold": 0.93}) == ("ff_cold", 0.93)
    assert worst({"ff_cold": 0.93, "ss_hot": 0.61}) == ("ff_cold", 0.93)
    assert worst({"ss_hot": 0.61, "ff_cold": 0.93}, largest=False) == ("ss_hot", 0.61)
    assert worst({"ff_cold": 0.93, "ss_hot": 0.61}, largest=False) == ("ss_hot", 0.61)


def test_worst_of_nothing_or_nan_raises():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"tt": 1.0, "ss_cold": float("nan")})


# DEVICE STRESS

TIME = np.linspace(0, 1e-9, 201)
SWING = np.sin(2 * np.pi * 2e9 * TIME)


def nodes(**levels):
    table = {name: np.broadcast_to(np.asarray(level, dtype=float), TIME.shape) for name, level in levels.items()}
    table["0"] = np.zeros_like(TIME)
    return table.__getitem__


def test_hv_and_lv_ratings_in_both_orders():
    volts = nodes(tp=0.6 + 1.4 * SWING, tn=0.6 - 1.4 * SWING, cs=1.2, out=1.1, vdd=1.2)
    pair = Device("xm1", "sg13_hv_pmos", "tp", "tn", "cs", "cs")
    switch = Device("xsw", "sg13_hv_nmos", "tp", "0", "0", "0")
    inverter = Device("xmn", "sg13_lv_nmos", "out", "vdd", "0", "0")
    for order in ([pair, switch, inverter], [inverter, switch, pair]):
        result = stress(order, volts)
        assert result["hv_max_v"] == pytest.approx(2.8, rel=1e-3)
        assert result["hv_where"] == "xm1 g-d"
        assert result["lv_max_v"] == pytest.approx(1.2)
        assert result["lv_where"] == "xmn g-s"


def test_nmos_junction_reverse_is_negative():
    volts = nodes(d=1.0, g=1.0, s=0.2)
    result = stress([Device("xmn", "sg13_hv_nmos", "d", "g", "s", "0")], volts)
    assert result["junction_fwd_v"] == pytest.approx(-0.2)
    assert result["junction_where"] == "xmn b-s"


def test_nmos_junction_forward_when_source_dips():
    volts = nodes(d=1.0, g=1.0, s=-0.3 * SWING)
    result = stress([Device("xmn", "sg13_hv_nmos", "d", "g", "s", "0")], volts)
    assert result["junction_fwd_v"] == pytest.approx(0.3, rel=1e-3)


def test_pmos_junctions_in_both_orders():
    volts = nodes(d=1.2 + 0.3 * SWING, g=0.0, s=1.2, well=1.1)
    lifted = Device("xmp", "sg13_hv_pmos", "d", "g", "s", "well")
    tied = Device("xmt", "sg13_hv_pmos", "well", "g", "well", "well")
    for order in ([lifted, tied], [tied, lifted]):
        result = stress(order, volts)
        assert result["junction_fwd_v"] == pytest.approx(0.4, rel=1e-3)
        assert result["junction_where"] == "xmp d-b"


def test_pmos_well_below_substrate():
    volts = nodes(g=0.5, well=-0.25, vss=0.1)
    device = Device("xmv", "sg13_hv_pmos", "well", "g", "well", "well")
    assert stress([device], volts)["junction_fwd_v"] == pytest.approx(0.25)
    result = stress([device], volts, substrate="vss")
    assert result["junction_fwd_v"] == pytest.approx(0.35)
    assert result["junction_where"] == "xmv sub-b"


def test_stress_needs_known_hv_devices():
    volts = nodes(a=1.0)
    with pytest.raises(MeasureError):
        stress([Device("xmn", "sg13_lv_nmos", "a", "a", "0", "0")], volts)
    with pytest.raises(MeasureError):
        stress([Device("xq", "npn13g2", "a", "a", "0", "0")], volts)
    with pytest.raises(MeasureError):
        stress([], volts)


def test_lv_block_rated_without_hv_devices():
    volts = nodes(vdd=1.2, y=1.2, clk=1.0 * (SWING > 0), stack=-0.25 * SWING)
    switch = Device("xm6", "sg13_lv_nmos", "stack", "clk", "0", "0")
    evaluate = Device("xm5", "sg13_lv_nmos", "y", "0", "stack", "0")
    for order in ([switch, evaluate], [evaluate, switch]):
        result = stress(order, volts, rating="lv")
        assert result["lv_max_v"] == pytest.approx(1.45, rel=1e-3)
        assert result["lv_where"] == "xm5 d-s"
        assert result["junction_fwd_v"] == pytest.approx(0.25, rel=1e-3)
        assert "hv_max_v" not in result
    with pytest.raises(MeasureError):
        stress([Device("xsw", "sg13_hv_nmos", "y", "0", "0", "0")], volts, rating="lv")


# BAND STEP IN THE CHANNELS

def test_channel_step_where_a_channel_lies_between_bands():
    assert channel_step(2450.0, 2418.0, 2402.0, 2480.0) == pytest.approx(32.0)
    assert channel_step(2495.0, 2461.0, 2402.0, 2480.0) == pytest.approx(34.0)
    assert channel_step(2410.0, 2371.0, 2402.0, 2480.0) == pytest.approx(39.0)


def test_channel_step_is_zero_outside_the_channels():
    assert channel_step(2560.0, 2524.0, 2402.0, 2480.0) == 0.0
    assert channel_step(2390.0, 2355.0, 2402.0, 2480.0) == 0.0


def test_channel_step_refuses_swapped_bands_and_bad_values():
    with pytest.raises(MeasureError):
        channel_step(2418.0, 2450.0, 2402.0, 2480.0)
    with pytest.raises(MeasureError):
        channel_step(2450.0, 2418.0, 2480.0, 2402.0)
    with pytest.raises(MeasureError):
        channel_step(float("nan"), 2418.0, 2402.0, 2480.0)


# DRIFT TEST

def test_settled_passes_a_steady_oscillation():
    t = grid(20e-9)
    f, a = settled(t, sine(t, amplitude=0.9), 4e-9)
    assert f == pytest.approx(F0, rel=1e-4)
    assert a == pytest.approx(0.9, rel=0.01)


def test_settled_voids_a_falling_band():
    # 2 MHz of chirp across the window, as a bank node draining through its rhigh gives
    t = grid(20e-9)
    chirp = F0 * t + 0.5 * 2e6 / 16e-9 * (t - 4e-9).clip(0) ** 2
    with pytest.raises(Unsettled, match="frequency moves"):
        settled(t, np.sin(2 * np.pi * chirp), 4e-9)


def test_settled_voids_a_growing_amplitude():
    t = grid(20e-9)
    with pytest.raises(Unsettled, match="amplitude moves"):
        settled(t, sine(t) * (1 + 0.05 * t / 20e-9), 4e-9)


def test_settled_fails_on_a_garbled_or_short_waveform():
    t = grid(20e-9)
    v = sine(t)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError):
        settled(t, v, 4e-9)
    with pytest.raises(MeasureError):
        settled(t, sine(t), 19.5e-9)
    with pytest.raises(MeasureError):
        settled(t, np.zeros_like(t), 4e-9)


@pytest.mark.parametrize("early, late", [(1.0, 1.05), (1.05, 1.0)])
def test_steady_voids_a_reading_that_moves_between_its_halves(early, late):
    t = np.linspace(0, 20e-9, 2001)
    v = np.where(t < 15e-9, early, late)
    with pytest.raises(measure.Unsettled):
        measure.steady(t, v, 10e-9, measure.mean, 0.01, 0.0, "the level")
    # A floor larger than the move lets it stand, read over the whole window
    assert measure.steady(t, v, 10e-9, measure.mean, 0.01, 0.1, "the level") == pytest.approx((early + late) / 2, rel=1e-3)


def test_steady_reads_a_level_that_holds():
    t = np.linspace(0, 20e-9, 2001)
    assert measure.steady(t, 0.8 + 0 * t, 10e-9, measure.mean, 0.01, 0.0, "the level") == pytest.approx(0.8)


def test_steady_outside_the_waveform_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.steady(t, 0.8 + 0 * t, 30e-9, measure.mean, 0.01, 0.0, "the level")
