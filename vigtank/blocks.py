"""Figures of the drawn blocks' own benches, printed as 'name = number' from the tables that each deck writes."""

import sys

from . import measure, waveform
from .post import dispatch, figure

SWING_READ = 8e-9  # the buffer bench's last 8 ns, after the tank has rung up
STAGE_READ = 5e-9  # eight periods of the first stage's output at 3.2 GHz in
DC_READ = 10e-9
LEAST_TANK = 0.3  # differential peak, V: below it the drive did not reach the buffer
STAGE_RATIO_DRIFT = 0.01
DC_DRIFT = 0.01
DROP_FLOOR = 0.1e-3  # V


def _column(table, name):
    if name not in table:
        raise measure.MeasureError(f"the bench's table holds no {name}")
    return table[name]


def buffer_swing(folder):
    table = waveform.read_table(folder / "buffer_swing.txt")
    time = table["time"]
    start = time[-1] - SWING_READ
    _, tank = measure.settled(time, _column(table, "v(tp)") - _column(table, "v(tn)"), start)
    if tank < LEAST_TANK:
        raise measure.NotOscillating(f"the tank swings {tank * 1e3:.0f} mV, so the drive never reached the buffer")
    figure("tank_mv", tank * 1e3)
    swings = [measure.settled(time, _column(table, f"v({node})"), start)[1] for node in ("lo_p", "lo_n")]
    figure("lo_mv", min(swings) * 1e3)


def divider_stage(folder):
    table = waveform.read_table(folder / "divider_stage.txt")
    time = table["time"]
    start = time[-1] - STAGE_READ

    def ratio(t, output, first, last=None):
        return measure.divide_ratio(t, _column(table, "v(in)"), output, first, last)

    figure("ratio", measure.steady(time, _column(table, "v(half)"), start, ratio, STAGE_RATIO_DRIFT, 0.0,
                            "the division ratio"))
    figure("clock_swing_v", measure.peak_to_peak(time, _column(table, "v(clock)"), start))


def feed_switch(folder):
    on = waveform.read_table(folder / "feed_switch.txt")
    time = on["time"]
    start = time[-1] - DC_READ
    vdd = _column(on, "v(vdd)")
    drop = measure.steady(time, vdd - _column(on, "v(xfeed.head)"), start, measure.mean, DC_DRIFT, DROP_FLOOR,
                   "the header's drop")
    if drop < 0:
        raise measure.MeasureError(f"the header's drop is negative ({drop * 1e3:.3g} mV), so the supply feeds nothing")
    figure("drop_mv", drop * 1e3)
    feed_drop = measure.steady(time, vdd - _column(on, "v(feed)"), start, measure.mean, DC_DRIFT, DROP_FLOOR,
                        "the feed's drop")
    figure("feed_drop_mv", feed_drop * 1e3)


BENCHES = {"buffer_swing": buffer_swing, "divider_stage": divider_stage, "feed_switch": feed_switch}


def main(argv):
    dispatch("vigtank.blocks", BENCHES, argv)


if __name__ == "__main__":
    main(sys.argv[1:])
