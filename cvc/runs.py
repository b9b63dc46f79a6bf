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
    elif arguments[:1] == ["swap"] and len(arguments) == 3:
        print(f"swap_shift_ff = {swap_shift(arguments[1], arguments[2]) * 1e15:.4f}")
    else:
        raise measure.MeasurementError("usage: python3 -m cvc.runs linearity FOLDER... | swap NORMAL SWAPPED")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasurementError as error:
        print(f"Error: {error}")
        sys.exit(1)
