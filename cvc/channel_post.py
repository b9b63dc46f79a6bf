import os
import sys
from pathlib import Path

import numpy as np

from . import measure


def window_mean(time, signal, start, end):
    if end > time[-1] or start < time[0]:
        raise measure.MeasurementError(f"the run ends at {time[-1]:.4g} s, before the window {start:.4g} to {end:.4g} s closes")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (end - start)


def clamp_openings(time, clamp, instants):
    """The instant the clamp opens after each strobe, before the next strobe."""
    threshold = (np.max(clamp) + np.min(clamp)) / 2
    closed = clamp > threshold
    openings = time[1:][closed[:-1] & ~closed[1:]]
    found = []
    for start, end in zip(instants[:-1], instants[1:]):
        after = openings[(openings > start) & (openings < end)]
        if len(after) != 1:
            raise measure.MeasurementError(f"{len(after)} clamp openings between two strobes, not one")
        found.append(after[0])
    return np.array(found)


def clamp_spread(time, vcl, openings, first):
    """The largest spread of vcl over the clamp openings of steps R, 1 and 2 in each kept period."""
    spreads = []
    for start in range(first, len(openings) - 2, 4):
        levels = np.interp(openings[start:start + 3], time, vcl)
        spreads.append(np.max(levels) - np.min(levels))
    return max(spreads)


def reset_settling(time, out, instants, openings, first):
    """The largest change of the op-amp output in step R from the ADC strobe to the clamp opening."""
    return max(abs(np.interp(openings[start], time, out) - np.interp(instants[start], time, out))
               for start in range(first, len(openings), 4))


def main(folder):
    folder = Path(folder)
    table = measure.read_table(folder / "channel.txt")
    values = measure.read_values(folder / "units.txt")
    reading = measure.read(table, values)
    if "sensor" not in values:
        raise measure.MeasurementError("the run did not print the bench's sensor capacitance")
    errors = [capacitance - values["sensor"] for capacitance in [reading.capacitance, *reading.per_round]]

    time = measure.column(table, "time")
    instants, first = reading.instants, reading.first
    kept_periods = (len(instants) - first) // measure.STEPS_PER_PERIOD
    period_length = np.mean(np.diff(instants[0:first + kept_periods * measure.STEPS_PER_PERIOD:measure.STEPS_PER_PERIOD]))
    start, end = instants[first], instants[first] + kept_periods * period_length
    measure.check_bias(table, start, end)
    supply = -window_mean(time, measure.column(table, "i(vvdd)"), start, end)
    inside = (time > start) & (time < end)

    print(f"cx_cal_pf = {reading.capacitance * 1e12:.6f}")
    print(f"flagged = {int(reading.flagged)}")
    print(f"err_pf = {abs(measure.worst(errors)) * 1e12:.6f}")
    print(f"idd_ma = {supply * 1e3:.6f}")
    print(f"out_peak_v = {np.max(measure.column(table, 'v(xdut.out)')[inside]):.6f}")
    print(f"cds_peak_v = {np.max(measure.column(table, 'v(cds_out)')[inside]):.6f}")
    print(f"cds_low_v = {np.min(measure.column(table, 'v(cds_out)')[inside]):.6f}")
    openings = clamp_openings(time, measure.column(table, "v(clamp)"), instants)
    spread = clamp_spread(time, measure.column(table, "v(xdut.xopen.vcl)"), openings, first)
    settling = reset_settling(time, measure.column(table, "v(xdut.out)"), instants, openings, first)
    print(f"vcl_spread_uv = {spread * 1e6:.3f}")
    print(f"v0_settle_uv = {settling * 1e6:.3f}")
    for signal, level in reading.levels.items():
        print(f"m_{signal.lower()}_v = {level:.7f}")
    print(f"cref1_pf = {reading.references[0] * 1e12:.6f}")
    print(f"cref2_pf = {reading.references[1] * 1e12:.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (measure.MeasurementError, KeyError) as error:
        print(f"Error: channel measurement: {error}")
        sys.exit(1)
