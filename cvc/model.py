from dataclasses import dataclass, field

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
CLOCK = 100e-9
ROUNDS = 16  # periods of each signal in one reading
REFERENCES = (5e-12, 30e-12)
P_WEIGHTS = (0.0, 0.5, -1.0, 0.5)  # P = (X1 + X3)/2 - X2
HIGH_STEPS = (False, True, False, True)  # V+ and the shield at V_H in steps 1 and 3


@dataclass
class Timing:
    step: float  # T_s
    sample: float  # step start to the ADC strobe
    release: float  # step start to the clamp opening

    @classmethod
    def of(cls, slow):
        if slow:
            return cls(200 * CLOCK, 133 * CLOCK, 194 * CLOCK)
        return cls(50 * CLOCK, 32 * CLOCK, 49 * CLOCK)


@dataclass
class Blocks:
    """What the block runs at one corner give the model."""
    levels: tuple  # V_L, V_H, V_CL
    level_supply_slope: tuple  # d(V_L, V_H, V_CL)/dVDD
    cf: float  # C_f from its units
    ccds: float  # C_cds from its units
    error_low: tuple  # op-amp error voltage against output level, common mode at V_L
    error_high: tuple  # the same at V_H
    cds_gain: tuple  # CDS gain against the ADC node's level
    injection: tuple  # clamp levels, and the ADC node's step when the clamp opens there
    settling: dict  # per capacitance: residual at the strobe after an up and a down step
    clamp_residue: dict  # per capacitance: output left at the clamp opening per volt of kick
    noise_levels: dict = field(default_factory=dict)  # frequency and density of vl, vh and vcl
    noise_loop: dict = field(default_factory=dict)  # per signal: frequency, output density, level-to-output gain
    temperature: float = 300.15


def interpolate(table, x):
    xs, ys = table
    if not xs[0] <= x <= xs[-1]:
        raise measure.MeasurementError(f"{x:.4g} lies outside the block run's range {xs[0]:.4g} to {xs[-1]:.4g}")
    return float(np.interp(x, xs, ys))


def by_capacitance(table, capacitance):
    """A per-capacitance figure, linear between the capacitances that the block runs used."""
    points = sorted(table)
    values = [table[point] for point in points]
    if not points[0] * 0.999 <= capacitance <= points[-1] * 1.001:
        raise measure.MeasurementError(f"{capacitance:.3g} F lies outside the step runs' {points[0]:.3g} to {points[-1]:.3g} F")
    return np.array([np.interp(capacitance, points, [value[index] for value in values]) for index in range(len(values[0]))])


# CHARGE TRANSFER

def error_voltage(blocks, high, output):
    """v(inp) - v(inm) that holds the output at its level, from the op-amp's DC runs."""
    return interpolate(blocks.error_high if high else blocks.error_low, output)


def follower_level(blocks, level):
    """The output with rst closed and no input selected: out = V+ - e(out)."""
    output = level
    for _ in range(20):
        output = level - error_voltage(blocks, False, output)
    return output


def transfer(blocks, capacitance, cp1, output, high_before, high_after):
    """The settled output after V+ and the shield move together, from charge conservation on the summing node:
    C_f dout = (C + C_f) dV+ - (C + C_p1 + C_f) de."""
    low, high = blocks.levels[:2]
    step = (high if high_after else low) - (high if high_before else low)
    before = error_voltage(blocks, high_before, output)
    after = output
    for _ in range(50):
        change = ((capacitance + blocks.cf) * step
                  - (capacitance + cp1 + blocks.cf) * (error_voltage(blocks, high_after, after) - before)) / blocks.cf
        after, previous = output + change, after
        if abs(after - previous) < 1e-12:
            return after
    raise measure.MeasurementError("the charge transfer did not converge")


def cds_step(blocks, start, end, node):
    """The ADC node's move while the output goes from start to end, with the CDS gain at the node's level."""
    steps = 64
    outputs = np.linspace(start, end, steps + 1)
    for before, after in zip(outputs[:-1], outputs[1:]):
        gain = interpolate(blocks.cds_gain, node)
        node += gain * (after - before)
    return node


# ONE READING

@dataclass
class Period:
    samples: list  # X0 to X3
    settled: list  # settled output of each step
    output_at_release: float  # after step 3, for the next period


def period(blocks, capacitance, cp1, previous_release):
    """X0 to X3 of one period. Offset, reset and select injection fall before V0, so the period starts from the
    follower level at V_L."""
    low, _, clamp_level = blocks.levels
    injection = interpolate((blocks.injection[0], blocks.injection[1]), clamp_level)
    rise, fall = by_capacitance(blocks.settling, capacitance)
    residue = float(by_capacitance(blocks.clamp_residue, capacitance)[0])

    settled = [follower_level(blocks, low)]
    for step in range(1, 4):
        settled.append(transfer(blocks, capacitance, cp1, settled[-1], HIGH_STEPS[step - 1], HIGH_STEPS[step]))

    samples, release = [], previous_release
    for step in range(4):
        change = settled[step] - (settled[step - 1] if step else previous_release)
        residual = (rise if change > 0 else fall) if step else 0.0
        strobe = settled[step] + residual * change
        node = cds_step(blocks, release, strobe, clamp_level + injection)
        samples.append(node)
        release = settled[step] + residue * (node - clamp_level)
    return Period(samples, settled, release)


def levels_of_reading(blocks, sensor, cp1, rounds=3):
    """M of C_ref1, C_ref2 and the sensor from the last round, the rounds before it settling the history."""
    release = follower_level(blocks, blocks.levels[0])
    levels = None
    for _ in range(rounds):
        levels = []
        for capacitance in (*REFERENCES, sensor):
            result = period(blocks, capacitance, cp1, release)
            release = result.output_at_release
            levels.append(measure.period_value(result.samples))
    return levels


def reading(blocks, sensor, cp1):
    level1, level2, level_x = levels_of_reading(blocks, sensor, cp1)
    return measure.calibrate(level1, level2, level_x, *REFERENCES)


def nonlinearity(blocks, cp1, sensors=(5e-12, 10e-12, 20e-12, 30e-12)):
    from .runs import deviation_from_line
    readings = [reading(blocks, sensor, cp1) for sensor in sensors]
    worst, _ = deviation_from_line(sensors, readings)
    return worst, dict(zip(sensors, readings))


# NOISE

def sensitivities(levels):
    """dC_x,cal/dM of C_ref1, C_ref2 and the sensor, from C_x,cal = C_ref1 + (C_ref2 - C_ref1)(M_x - M_1)/(M_2 - M_1)."""
    level1, level2, level_x = levels
    scale = (REFERENCES[1] - REFERENCES[0]) / (level2 - level1)
    return (scale * (level_x - level2) / (level2 - level1), -scale * (level_x - level1) / (level2 - level1), scale)


def instants(timing):
    """Strobe and clamp-opening instants of one reading, with the signal and step of each."""
    rows = []
    for round_index in range(ROUNDS):
        for signal in range(3):
            start = (round_index * 3 + signal) * 4 * timing.step
            for step in range(4):
                rows.append((start + step * timing.step + timing.sample, signal, step, "strobe"))
                rows.append((start + step * timing.step + timing.release, signal, step, "release"))
    return rows


def weights(timing, sensitivity, gain):
    """Weight of the output at each instant in the reading, and of V_CL at each clamp opening. X_k takes
    g(out at its strobe - out at the clamp opening before it) + V_CL at that opening."""
    output, clamp = [], []
    for time, signal, step, kind in instants(timing):
        share = sensitivity[signal] / ROUNDS
        if kind == "strobe":
            output.append((time, signal, step, share * gain * P_WEIGHTS[step]))
        elif step < 3:
            output.append((time, signal, step, -share * gain * P_WEIGHTS[step + 1]))
            clamp.append((time, signal, step, share * P_WEIGHTS[step + 1]))
    return output, clamp


def reading_weights(blocks, timing, sensor, cp1):
    """The weights of one reading at this sensor, and the CDS gain at V_CL that they hold."""
    gain = interpolate(blocks.cds_gain, blocks.levels[2])
    output_rows, clamp_rows = weights(timing, sensitivities(levels_of_reading(blocks, sensor, cp1)), gain)
    return output_rows, clamp_rows, gain


def frequency_grid():
    low = np.logspace(-1, 4, 400, endpoint=False)
    return np.concatenate((low, np.arange(1e4, 2e7, 100.0)))


def variance(frequencies, density, rows):
    """Variance of sum(w_i n(t_i)) for a stationary noise n, with density[signal] its amplitude density in each
    signal's period: the integral of |sum w_i A_s(f) exp(-j 2 pi f t_i)|^2 over f."""
    times = np.array([row[0] for row in rows])
    amounts = np.array([row[3] for row in rows])
    signals = np.array([row[1] for row in rows])
    power = np.zeros_like(frequencies)
    for start in range(0, len(frequencies), 2000):
        chunk = frequencies[start:start + 2000]
        phases = np.exp(-2j * np.pi * np.outer(chunk, times))
        amplitudes = np.stack([density[signal][start:start + 2000] for signal in signals], axis=1)
        power[start:start + 2000] = np.abs(np.sum(phases * amplitudes * amounts, axis=1)) ** 2
    return np.trapezoid(power, frequencies)


def on_grid(frequencies, table):
    source, values = table
    return np.exp(np.interp(np.log(frequencies), np.log(source), np.log(np.maximum(values, 1e-30))))


# Below this the loop's noise bench, whose summing node is held by a resistor to the output, departs from the
# switched loop, which holds its charge. There the gain is held at its value at the edge and the loop's own noise
# rises as flicker noise (density as 1/sqrt(f)).
LOOP_BENCH_FLOOR = 30e3


def below_floor(frequencies, density, flicker):
    edge = np.interp(LOOP_BENCH_FLOOR, frequencies, density)
    low = frequencies < LOOP_BENCH_FLOOR
    held = edge * np.sqrt(LOOP_BENCH_FLOOR / frequencies) if flicker else np.full_like(frequencies, edge)
    return np.where(low, held, density)


def noise(blocks, timing, sensor, cp1):
    """rms noise of one calibrated reading, in farad, and the share of each source."""
    output_rows, clamp_rows, gain = reading_weights(blocks, timing, sensor, cp1)
    frequencies = frequency_grid()
    signals = ("ref1", "ref2", "sensor")

    loop = [below_floor(frequencies, on_grid(frequencies, blocks.noise_loop[name][:2]), True) for name in signals]
    follow = [below_floor(frequencies, on_grid(frequencies, (blocks.noise_loop[name][0], blocks.noise_loop[name][2])),
                          False) for name in signals]
    parts = {"loop": variance(frequencies, loop, output_rows)}
    for name, high in (("vh", True), ("vl", False)):
        level = on_grid(frequencies, blocks.noise_levels[name])
        rows = [row for row in output_rows if HIGH_STEPS[row[2]] == high]
        parts[name] = variance(frequencies, [level * follow[index] for index in range(3)], rows)
    clamp_noise = on_grid(frequencies, blocks.noise_levels["vcl"])
    parts["vcl"] = variance(frequencies, [clamp_noise] * 3, clamp_rows)
    node = blocks.ccds / gain
    parts["clamp_ktc"] = sum(row[3] ** 2 for row in clamp_rows) * BOLTZMANN * blocks.temperature / node
    return float(np.sqrt(sum(parts.values()))), {name: float(np.sqrt(value)) for name, value in parts.items()}


# DRIFT

def drift_sensitivity(blocks, timing, sensor, cp1):
    """Error of one reading per V/s of a drift that is linear over the reading: of V_H against V_L (the
    excitation) and of V_CL. Within a period a linear drift cancels; across a round it does not."""
    output_rows, clamp_rows, _ = reading_weights(blocks, timing, sensor, cp1)
    follow = [1 + capacitance / blocks.cf for capacitance in (*REFERENCES, sensor)]
    excitation = sum(amount * follow[signal] * time for time, signal, step, amount in output_rows if HIGH_STEPS[step])
    clamp = sum(amount * time for time, signal, step, amount in clamp_rows)
    return excitation, clamp
