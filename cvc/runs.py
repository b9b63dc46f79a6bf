import sys
from pathlib import Path

import numpy as np

from . import measure


def reading(folder):
    """The calibrated reading of one channel run folder, and the sensor capacitance the bench used."""
    folder = Path(folder)
    values = measure.read_values(folder / "units.txt")
    if "sensor" not in values:
        raise measure.MeasurementError(f"{folder}: the run did not print the bench's sensor capacitance")
    return measure.read(measure.read_table(folder / "channel.txt"), values), values["sensor"]


# LINEARITY

def deviation_from_line(sensors, readings):
    """The largest deviation of the readings from the line through the smallest and largest sensor's readings,
    as a share of that span."""
    order = np.argsort(sensors)
    sensors, readings = np.asarray(sensors)[order], np.asarray(readings)[order]
    if len(sensors) < 3 or sensors[0] == sensors[-1]:
        raise measure.MeasurementError("linearity needs at least three different sensor values")
    slope = (readings[-1] - readings[0]) / (sensors[-1] - sensors[0])
    line = readings[0] + slope * (sensors - sensors[0])
    deviations = (readings - line) / (readings[-1] - readings[0])
    return measure.worst(deviations), dict(zip(sensors, deviations))


# RANGE

def reading_error(folder):
    """The sensor capacitance of one channel run, its reading, and its error as the channel bench's err_pf takes
    it: the worst over the whole reading and each kept round alone."""
    result, sensor = reading(folder)
    errors = [capacitance - sensor for capacitance in [result.capacitance, *result.per_round]]
    return sensor, result, measure.worst(errors)


def range_errors(folders):
    """The error of each run that gave a reading, and the message of each that did not: two lists of
    (folder, ...) pairs."""
    read, stopped = [], []
    for folder in folders:
        try:
            read.append((folder, *reading_error(folder)))
        except measure.MeasurementError as error:
            stopped.append((folder, str(error)))
    return read, stopped


# REFERENCE SWAP

def swap_shift(normal, swapped):
    """How far the sensor's level moved when the two reference arrays were exchanged, in farad, on the slope of
    the normal run. The swapped run reads its sensor level only, since its reference periods come in the other
    order."""
    table = measure.read_table(Path(normal) / "channel.txt")
    reading_normal = measure.read(table, measure.read_values(Path(normal) / "units.txt"))
    level1, level2, level_normal = reading_normal.levels.values()
    reference1, reference2 = reading_normal.references
    kept, _, _ = measure.kept_rounds(measure.read_table(Path(swapped) / "channel.txt"))
    level_swapped = kept.mean(axis=0)[2]
    return (level_swapped - level_normal) * (reference2 - reference1) / (level2 - level1)


# NOMINAL REFERENCES

NOMINAL_REFERENCES = (5e-12, 30e-12)


def nominal_reading(folder):
    """The reading of a channel run calibrated with the nominal C_ref1 and C_ref2 in place of the values that the
    run simulated, with the sensor capacitance that the bench used and the references as simulated."""
    result, sensor = reading(folder)
    nominal = measure.calibrate(*result.levels.values(), *NOMINAL_REFERENCES)
    return nominal, sensor, result.references


# LOOP CHECK

def step_from_loop(frequency, loop, times):
    """The unit step response of T/(1 + T) at the given times, from the loop gain T sampled over frequency. The
    real part of the closed loop, interpolated in log frequency, is integrated against sin(wt)/w on a grid that
    is 1 % apart at low frequency and holds 20 points to each period of the latest time; T must be large at the
    lowest frequency and small at the highest."""
    frequency, loop, times = np.asarray(frequency, float), np.asarray(loop, complex), np.asarray(times, float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("the loop gain needs at least ten rising frequencies")
    if abs(loop[0]) < 100 or abs(loop[-1]) > 0.1:
        raise measure.MeasurementError("the loop gain does not span from above 100 to below 0.1")
    lowest, highest = 2 * np.pi * frequency[0], 2 * np.pi * frequency[-1]
    spacing = 2 * np.pi / (20 * max(times.max(), 1e-12))
    knee = min(max(spacing / 0.01, lowest), highest)
    omega = np.concatenate((np.geomspace(lowest, knee, max(int(np.log(knee / lowest) / 0.01), 2)),
                            np.arange(knee, highest, spacing)[1:]))
    closed = loop / (1 + loop)
    real = np.interp(np.log(omega), np.log(2 * np.pi * frequency), closed.real)
    weight = real / omega
    # The band under the lowest frequency, where T/(1 + T) is 1, adds Si(w0 t), which is about w0 t.
    return np.array([(2 / np.pi) * (np.trapezoid(weight * np.sin(omega * t), omega) + lowest * t) for t in times])


def overshoot(time, signal, start):
    """How far a step response passes its final value, as a share of the step; the step is taken from the value
    at start to the mean of the last tenth of the record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if start < time[0] or start >= time[-1]:
        raise measure.MeasurementError("the step starts outside the record")
    before = np.interp(start, time, signal)
    final = np.mean(signal[time >= time[-1] - 0.1 * (time[-1] - start)])
    after = signal[time > start] - before
    size = final - before
    if size == 0:
        raise measure.MeasurementError("the record holds no step")
    peak = np.max(after) if size > 0 else np.min(after)
    return peak / size - 1


def loop_check(folder):
    """The overshoot of the closed loop from the probe's loop gain and from the transient step of the same run,
    less the same transient without the step."""
    folder = Path(folder)
    gain = measure.read_table(folder / "loop_gain_selected.txt")
    step = measure.read_table(folder / "step_selected.txt")
    reference = measure.read_table(folder / "step_reference.txt")
    loop = gain["magnitude"] * np.exp(1j * np.radians(gain["phase"]))
    # The bench steps 1 mV in series at 0.5 us; the record ends at 4 us.
    start = 0.5005e-6
    times = np.linspace(0, step["time"][-1] - start, 2000)
    predicted = step_from_loop(gain["frequency"], loop, times)
    response = step["v(out)"] - np.interp(step["time"], reference["time"], reference["v(out)"])
    return overshoot(times + start, predicted, start), overshoot(step["time"], response, start)


def main(arguments):
    if arguments[:1] == ["linearity"] and len(arguments) >= 4:
        sensors, readings = [], []
        for folder in arguments[1:]:
            result, sensor = reading(folder)
            sensors.append(sensor)
            readings.append(result.capacitance)
            print(f"reading_pf = {result.capacitance * 1e12:.6f} # sensor {sensor * 1e12:.3f} pF, {folder}")
        worst, deviations = deviation_from_line(sensors, readings)
        for sensor, deviation in deviations.items():
            print(f"deviation_{sensor * 1e12:.0f}pf = {deviation:.3e}")
        print(f"lambda = {worst:.3e}")
    elif arguments[:1] == ["range"] and len(arguments) >= 2:
        read, stopped = range_errors(arguments[1:])
        for folder, sensor, result, error in read:
            print(f"range_err_pf = {abs(error) * 1e12:.6f} # sensor {sensor * 1e12:.3f} pF, reading "
                  f"{result.capacitance * 1e12:.6f} pF{', flagged' if result.flagged else ''}, {folder}")
        for folder, message in stopped:
            print(f"no_reading = {folder}: {message}")
        if read:
            folder, sensor, _, error = max(read, key=lambda row: abs(row[3]))
            print(f"worst_err_pf = {abs(error) * 1e12:.6f} # sensor {sensor * 1e12:.3f} pF, {folder}")
        print(f"runs_read = {len(read)}")
        print(f"runs_without_reading = {len(stopped)}")
        if stopped:
            raise measure.MeasurementError(f"{len(stopped)} of {len(arguments) - 1} runs gave no reading")
    elif arguments[:1] == ["swap"] and len(arguments) == 3:
        print(f"swap_shift_ff = {swap_shift(arguments[1], arguments[2]) * 1e15:.4f}")
    elif arguments[:1] == ["nominal"] and len(arguments) >= 2:
        for folder in arguments[1:]:
            nominal, sensor, (reference1, reference2) = nominal_reading(folder)
            print(f"nominal_reading_pf = {nominal * 1e12:.5f} # sensor {sensor * 1e12:.3f} pF, C_ref1 {reference1 * 1e12:.4f} pF, "
                  f"C_ref2 {reference2 * 1e12:.4f} pF as simulated, {folder}")
            print(f"nominal_err_pf = {(nominal - sensor) * 1e12:.5f}")
    elif arguments[:1] == ["loop-check"] and len(arguments) == 2:
        probe, step = loop_check(arguments[1])
        print(f"probe_overshoot_pct = {probe * 100:.3f}")
        print(f"step_overshoot_pct = {step * 100:.3f}")
    else:
        raise measure.MeasurementError("usage: python3 -m cvc.runs linearity FOLDER... | range FOLDER... | swap NORMAL SWAPPED | "
                                       "nominal FOLDER... | loop-check FOLDER")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasurementError as error:
        print(f"Error: {error}")
        sys.exit(1)
