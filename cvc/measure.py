import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEPS_PER_PERIOD = 4
SIGNALS = ("C_ref1", "C_ref2", "sensor")
READ_RANGE = (2e-12, 32e-12)
# The state a channel run must hold over its kept window before it gives a reading: the supply inside the
# specified 3.0 to 3.6 V with 1 % to spare, the host's bias current within 1 % of 10 uA, and the bias bank's
# reference diode between 0.65 and 0.95 V (0.72 V at ff, 85 C to 0.88 V at ss, -20 C).
SUPPLY_WINDOW = (2.97, 3.636)
BIAS_CURRENT_WINDOW = (9.9e-6, 10.1e-6)
BIAS_DIODE_WINDOW = (0.65, 0.95)
UNIT_NAMES = {"r1u": "ref1", "r2u": "ref2"}


class MeasurementError(Exception):
    pass


@dataclass
class Reading:
    capacitance: float  # C_x,cal from the mean of every round kept
    per_round: list  # C_x,cal from each kept round alone
    levels: dict  # mean P of each signal
    references: tuple  # C_ref1 and C_ref2 used
    instants: np.ndarray  # ADC strobe times
    first: int  # index in instants of the first kept period's X0

    @property
    def flagged(self):
        return not READ_RANGE[0] <= self.capacitance <= READ_RANGE[1]


# FILES

def read_table(path):
    """Columns of an ngspice wrdata table with one scale and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform table")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasurementError(f"{path}: the waveform table is empty")
    names = lines[0][1].split()
    rows = []
    for number, line in lines[1:]:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(row)} columns where the header names {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: the waveform table holds fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards in the first column")
    # ngspice writes a breakpoint twice; the later row holds the value after the step.
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_values(path):
    """'name = number' lines, as ngspice's print writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file of printed values")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not 'name = number': {line[:60]!r}") from None
        if not equals:
            raise MeasurementError(f"{path}:{number}: not 'name = number': {line[:60]!r}")
    return values


def reference_values(values):
    """C_ref1 and C_ref2 as the sums of their MIM units, as simulated in this very run."""
    sums = {}
    for name, value in values.items():
        prefix = name.rstrip("0123456789")
        if prefix in UNIT_NAMES:
            if not 0 < value < 1e-9:
                raise MeasurementError(f"unit {name} reads {value:g} F, which is no MIM unit")
            sums.setdefault(UNIT_NAMES[prefix], []).append(value)
    for array in ("ref1", "ref2"):
        if array not in sums:
            raise MeasurementError(f"no unit of {array} was read back from the run")
    return math.fsum(sums["ref1"]), math.fsum(sums["ref2"])


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise MeasurementError(f"the waveform table has no column {names[0]}")


# STATE

def check_bias(table, start=None, end=None, supply=True):
    """Fails unless the bias current, the bias diode and (with supply) the supply stay in their windows, over
    the rows from start to end in time, or over every row of a table without time."""
    inside = np.ones(len(next(iter(table.values()))), dtype=bool)
    if start is not None:
        time = column(table, "time")
        inside = (time >= start) & (time <= end)
        if not np.any(inside):
            raise MeasurementError(f"the run holds no point between {start:.4g} and {end:.4g} s")
    windows = [("i(vbias_sense)", BIAS_CURRENT_WINDOW, "bias current"), ("v(ibias)", BIAS_DIODE_WINDOW, "bias diode")]
    if supply:
        windows.append(("v(vdd)", SUPPLY_WINDOW, "supply"))
    for name, (low, high), what in windows:
        signal = column(table, name)[inside]
        if np.min(signal) < low or np.max(signal) > high:
            raise MeasurementError(f"the {what} ({name}) spans {np.min(signal):.4g} to {np.max(signal):.4g}, "
                                   f"outside {low:g} to {high:g}")


# SAMPLES

def rising_edges(time, signal):
    """Instants where a logic signal crosses half its swing upwards, interpolated."""
    threshold = (np.max(signal) + np.min(signal)) / 2
    if np.max(signal) - np.min(signal) < 0.1:
        raise MeasurementError("the sample strobe never toggles")
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + share * (time[starts + 1] - time[starts])


def values_at(time, signal, instants):
    return np.interp(instants, time, signal)


def phase_codes(time, phase0, phase1, instants):
    high = (max(np.max(phase0), np.max(phase1)) + min(np.min(phase0), np.min(phase1))) / 2
    bits0 = values_at(time, phase0, instants) > high
    bits1 = values_at(time, phase1, instants) > high
    return bits0.astype(int) + 2 * bits1.astype(int)


def periods(samples, codes):
    """Group the ADC samples into periods of four, X0 (step R) to X3, by the phase code."""
    groups, start = [], 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[start]:
            groups.append((int(codes[start]), list(samples[start:index])))
            start = index
    # The run stops a little after its last whole round, so a short group at the end is dropped.
    if groups and len(groups[-1][1]) < STEPS_PER_PERIOD:
        groups.pop()
    for code, group in groups:
        if len(group) != STEPS_PER_PERIOD:
            raise MeasurementError(f"a period of {SIGNALS[code] if code < 3 else code} holds {len(group)} samples, not {STEPS_PER_PERIOD}")
        if code > 2:
            raise MeasurementError(f"phase code {code} names no signal")
    return groups


def period_value(samples):
    """P = (X1 + X3)/2 - X2, in which V_CL, the ADC offset and a linear drift cancel."""
    _, x1, x2, x3 = samples
    return (x1 + x3) / 2 - x2


def rounds(groups):
    """Periods in whole rounds, C_ref1, C_ref2 and sensor in that order."""
    found = []
    for index in range(0, len(groups) - len(SIGNALS) + 1, len(SIGNALS)):
        codes = [code for code, _ in groups[index:index + len(SIGNALS)]]
        if codes != [0, 1, 2]:
            raise MeasurementError(f"round {len(found) + 1} runs through phases {codes}, not [0, 1, 2]")
        found.append([period_value(samples) for _, samples in groups[index:index + len(SIGNALS)]])
    return found


# CALIBRATION

def calibrate(level1, level2, level_x, reference1, reference2):
    """C_x,cal = C_ref1 + (C_ref2 - C_ref1)(M_x - M_1)/(M_2 - M_1)."""
    if not reference2 > reference1 > 0:
        raise MeasurementError(f"C_ref2 ({reference2:g} F) must exceed C_ref1 ({reference1:g} F)")
    if not level2 > level1:
        raise MeasurementError(f"the C_ref2 period reads {level2:.6g} V against {level1:.6g} V for C_ref1; "
                               "the reference phases are swapped or a reference is open")
    return reference1 + (reference2 - reference1) * (level_x - level1) / (level2 - level1)


def kept_rounds(table, keep=2):
    """P of each signal in the last `keep` whole rounds, the ADC strobe times, and the index of the first kept X0."""
    time = column(table, "time")
    instants = rising_edges(time, column(table, "v(sample)", "sample"))
    samples = values_at(time, column(table, "v(cds_out)", "cds_out"), instants)
    codes = phase_codes(time, column(table, "v(phase0)", "phase0"), column(table, "v(phase1)", "phase1"), instants)
    whole = rounds(periods(samples, codes))
    if len(whole) < keep + 1:
        raise MeasurementError(f"the run holds {len(whole)} whole rounds; {keep + 1} are needed, one to discard")
    first = (len(whole) - keep) * len(SIGNALS) * STEPS_PER_PERIOD
    return np.array(whole[-keep:]), instants, first


def read(table, values, keep=2):
    """The calibrated reading from the last `keep` whole rounds; earlier rounds are discarded."""
    kept, instants, first = kept_rounds(table, keep)
    reference1, reference2 = reference_values(values)
    level1, level2, level_x = kept.mean(axis=0)
    per_round = [calibrate(*levels, reference1, reference2) for levels in kept]
    return Reading(calibrate(level1, level2, level_x, reference1, reference2), per_round,
                   dict(zip(SIGNALS, (level1, level2, level_x))), (reference1, reference2), instants, first)


def worst(values):
    """The value of largest magnitude; of two with equal magnitude, the positive one, whatever the order."""
    values = list(values)
    if not values:
        raise MeasurementError("no value to pick the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasurementError("a value to pick the worst of is not a number")
    return max(values, key=lambda value: (abs(value), value))
