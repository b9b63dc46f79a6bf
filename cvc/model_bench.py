import sys

from . import blocks as block_runs
from . import measure, model

BUDGET = 0.01e-12  # drift error allowed in one reading


NOISE_SUPPLY = 3.0  # the noise row's supply


def evaluate(corner):
    # The loop's noise runs are made only at the noise row's supply, because each costs about 11 s.
    with_noise = abs(corner.vdd - NOISE_SUPPLY) < 1e-6
    blocks, extra = block_runs.run_all(corner, with_noise)
    timing = model.Timing.of(corner.slow)
    figures = {}

    ratio = extra["resistor_noise_ratio"]
    if not 0.5 < ratio < 2:
        raise measure.MeasurementError(f"an rppd unit makes {ratio:.3g} times 4kTR in .noise, so the divider's "
                                       "noise would be missing")
    figures["resistor_noise_ratio"] = ratio

    worst, readings = model.nonlinearity(blocks, corner.cp1)
    figures["lambda"] = abs(worst)
    for sensor, capacitance in readings.items():
        figures[f"reading_{sensor * 1e12:.0f}p_pf"] = capacitance * 1e12
    for sensor in (10e-12, 30e-12):
        figures[f"err_{sensor * 1e12:.0f}p_pf"] = (readings[sensor] - sensor) * 1e12

    if with_noise:
        rms, parts = model.noise(blocks, timing, corner.cx, corner.cp1)
        figures["noise_ff"] = rms * 1e15
        for name, part in parts.items():
            figures[f"noise_{name}_ff"] = part * 1e15

    excitation, clamp = model.drift_sensitivity(blocks, timing, corner.cx, corner.cp1)
    # A linear drift of V_CL cancels within each period (the clamp openings are evenly spaced), so only its
    # sensitivity is printed.
    figures["drift_excitation_uv_per_ms"] = BUDGET / abs(excitation) * 1e3
    figures["drift_clamp_ff_per_mv_per_ms"] = clamp * 1e15
    low_slope, high_slope, clamp_slope = blocks.level_supply_slope
    supply = abs(excitation * (high_slope - low_slope) + clamp * clamp_slope)
    figures["drift_supply_mv_per_ms"] = BUDGET / supply

    figures["cf_pf"] = blocks.cf * 1e12
    figures["cds_gain"] = model.interpolate(blocks.cds_gain, blocks.levels[2])
    for capacitance, (rise, fall) in blocks.settling.items():
        figures[f"settle_rise_{capacitance * 1e12:.0f}p"] = rise
        figures[f"settle_fall_{capacitance * 1e12:.0f}p"] = fall
        figures[f"clamp_residue_{capacitance * 1e12:.0f}p"] = blocks.clamp_residue[capacitance][0]
    return figures


def main():
    corner = block_runs.Corner.from_environment()
    for name, figure in evaluate(corner).items():
        print(f"{name} = {figure:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"Error: model: {error}")
        sys.exit(1)
