"""Writes the synthetic channel records in this folder. Run it from anywhere; the files it writes are committed."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
CLOCK = 100e-9
STEP_CLOCKS = 50
SAMPLE_CLOCK = 32
CLAMP_CLOCKS = (33, 49)
UNIT_AREA_F = 1.5e-15 * 40.77**2  # 2.5 pF MIM unit, area part
UNIT_EDGE_F = 40e-18 * 4 * 40.77  # its perimeter part


def units(scale=1.0, edge=1.0):
    value = UNIT_AREA_F * scale + UNIT_EDGE_F * edge
    return [value] * 2, [value] * 12


def staircase(path, period_capacitances, vdd=3.3, feedback=50e-12, offset=0.037, drift=2e3, top=None, rounds=3):
    """cds_out of an ideal channel. period_capacitances holds the three inputs' C, parasitics included."""
    gain = 8 / (8 + 2 + 0.25)
    step_v = 0.25 * vdd
    clamp_level = 0.45 * vdd + offset
    rows, time = [], 0.0
    for round_index in range(rounds + 1):
        for phase, capacitance in enumerate(period_capacitances):
            reset = 0.2 * vdd + 0.004
            high = reset + step_v * (1 + capacitance / feedback)
            if top is not None:
                high = min(high, top)
            levels = [reset, high, reset, high]
            previous = levels[0]
            steps = 1 if round_index == rounds and phase == 0 else 4
            for step in range(steps):
                start = time
                held = clamp_level + gain * (levels[step] - previous) + drift * start
                previous = levels[step]
                for clock, sample, clamped in ((0, 0, 0), (SAMPLE_CLOCK, 0, 0), (SAMPLE_CLOCK + 0.02, 1, 0),
                                               (SAMPLE_CLOCK + 0.98, 1, 0), (CLAMP_CLOCKS[0], 0, 0),
                                               (CLAMP_CLOCKS[0] + 0.02, 0, 1), (CLAMP_CLOCKS[1], 0, 1),
                                               (CLAMP_CLOCKS[1] + 0.02, 0, 0)):
                    level = clamp_level + drift * start if clamped else held
                    rows.append((start + clock * CLOCK, level, 1.2 * sample, 1.2 * (phase & 1), 1.2 * (phase >> 1), 1.2 * clamped))
                time = start + STEP_CLOCKS * CLOCK
            if steps == 1:
                break
    lines = ["# Written by tests/cases/make_cases.py.", "time v(cds_out) v(sample) v(phase0) v(phase1) v(clamp)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def unit_file(path, reference1, reference2, sensor):
    lines = ["# Written by tests/cases/make_cases.py.", f"sensor = {sensor:.10e}"]
    lines += [f"r1u{index} = {value:.10e}" for index, value in enumerate(reference1, start=1)]
    lines += [f"r2u{index} = {value:.10e}" for index, value in enumerate(reference2, start=1)]
    path.write_text("\n".join(lines) + "\n")


def main():
    parasitic = 3.7e-12

    # staircase with a known offset and C_x = 12 pF
    reference1, reference2 = units()
    staircase(HERE / "staircase.txt", [sum(reference1) + parasitic, sum(reference2) + parasitic, 12e-12 + parasitic])
    unit_file(HERE / "staircase_units.txt", reference1, reference2, 12e-12)

    # the same record with the C_ref1 and C_ref2 periods exchanged
    staircase(HERE / "swapped.txt", [sum(reference2) + parasitic, sum(reference1) + parasitic, 12e-12 + parasitic])

    # exchanged again, with the sensor reading 2 fF more, as a memory of the previous period would
    staircase(HERE / "swapped_shift.txt", [sum(reference2) + parasitic, sum(reference1) + parasitic,
                                            12.002e-12 + parasitic])

    # references 10% over in area, with their own perimeter term
    reference1, reference2 = units(scale=1.1, edge=1.3)
    staircase(HERE / "scaled.txt", [sum(reference1) + parasitic, sum(reference2) + parasitic, 20e-12 + parasitic])
    unit_file(HERE / "scaled_units.txt", reference1, reference2, 20e-12)

    # readings near and past the range, at the bcs and wcs capacitor ratios and supplies
    for corner, scale, vdd in (("bcs", 0.9, 3.6), ("wcs", 1.1, 3.0)):
        reference1, reference2 = units(scale=scale, edge=scale)
        for sensor in (0, 31, 35, 40):
            name = f"range_{corner}_{sensor}pf"
            staircase(HERE / f"{name}.txt", [sum(reference1) + parasitic, sum(reference2) + parasitic, sensor * 1e-12 + parasitic],
                      vdd=vdd, feedback=50e-12 * scale, top=2.35)
            unit_file(HERE / f"{name}_units.txt", reference1, reference2, sensor * 1e-12)


if __name__ == "__main__":
    main()
