import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from cvc import measure, runs  # noqa: E402

RECORDS = ROOT / "build" / "records"
# Each curve names the runs that it is drawn from.
CHANNEL_RUNS = {
    "tt (3.3 V, 27 C)": RECORDS / "model_linearity" / "spec" / "channel",
    "slow (ss, 3.0 V, -20 C)": RECORDS / "datasheet" / "spec" / "channel",
    "fast (ff, 3.6 V, 85 C)": RECORDS / "linearity" / "spec" / "channel",
}
MODEL_RUNS = RECORDS / "datasheet_model" / "spec" / "model"
LOOP_RUNS = RECORDS / "loop_check" / "rows" / "spec" / "loop"
STAIRCASE_RUN = RECORDS / "model_linearity" / "spec" / "channel" / "tt_cp1_300p_cp2_150p_cx_10p_slow_0.0"
OUT = ROOT / "doc"


def style(axes):
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.tick_params(labelsize=8)


def error_curves():
    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=110)
    markers = iter("osd")
    for label, folder in CHANNEL_RUNS.items():
        folders = sorted(folder.glob("*_slow_0*"))
        if len(folders) < 4:
            raise measure.MeasurementError(f"{folder}: the channel runs of {label} are missing")
        points = sorted((sensor, reading.capacitance - sensor) for reading, sensor in map(runs.reading, folders))
        sensors, errors = zip(*points)
        axes.plot(np.array(sensors) * 1e12, np.array(errors) * 1e15, marker=next(markers), label=f"{label}, extracted core")
    for log in sorted(MODEL_RUNS.glob("*_cp1_300p_cp2_150p_slow_0*/command.log")):
        if "vdd" in log.parent.name:
            continue
        text = log.read_text()
        pairs = [(float(size), float(value)) for size, value in re.findall(r"^reading_(\d+)p_pf = (\S+)$", text, re.M)]
        if len(pairs) < 4:
            raise measure.MeasurementError(f"{log}: the model printed no readings")
        sizes, readings = zip(*sorted(pairs))
        axes.plot(sizes, (np.array(readings) - np.array(sizes)) * 1e3, linestyle="--", color="0.4", linewidth=0.8)
    axes.plot([], [], linestyle="--", color="0.4", linewidth=0.8, label="model, three corners")
    axes.set_xlabel("C_x (pF)", fontsize=9)
    axes.set_ylabel("C_x,cal - C_x (fF)", fontsize=9)
    axes.set_title("Calibrated error, fast mode, C_p1 300 pF, C_p2 150 pF", fontsize=9)
    axes.legend(fontsize=7)
    style(axes)
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_error.png")


def loop_gain():
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, figsize=(5.2, 4.0), dpi=110, sharex=True)
    for run, mode, label in (("tt_cp1_300p_cx_30p", "selected", "tt, C_p1 300 pF, 30 pF selected"),
                             ("tt_cp1_300p_cx_30p", "reset", "tt, reset follower"),
                             ("fast_cp1_0_cx_30p", "selected", "fast, C_p1 0, 30 pF selected (least margin)")):
        table = measure.read_table(LOOP_RUNS / run / f"loop_gain_{mode}.txt")
        frequency = measure.column(table, "frequency")
        magnitude_axes.semilogx(frequency, 20 * np.log10(measure.column(table, "magnitude")), label=label)
        phase_axes.semilogx(frequency, measure.column(table, "phase"), label=label)
    magnitude_axes.axhline(0, color="0.5", linewidth=0.6)
    phase_axes.axhline(-180, color="0.5", linewidth=0.6)
    magnitude_axes.set_ylabel("loop gain (dB)", fontsize=9)
    phase_axes.set_ylabel("phase (deg)", fontsize=9)
    phase_axes.set_xlabel("frequency (Hz)", fontsize=9)
    magnitude_axes.set_title("Charge amplifier loop gain, extracted core", fontsize=9)
    magnitude_axes.legend(fontsize=7)
    for axes in (magnitude_axes, phase_axes):
        style(axes)
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_loop.png")


def staircase():
    table = measure.read_table(STAIRCASE_RUN / "channel.txt")
    reading = measure.read(table, measure.read_values(STAIRCASE_RUN / "units.txt"))
    time = measure.column(table, "time")
    start = reading.instants[reading.first] - 3.2e-6  # the strobe of step R comes 3.2 us into it
    end = start + 60e-6
    inside = (time >= start) & (time <= end)
    figure, axes = plt.subplots(figsize=(5.2, 3.0), dpi=110)
    axes.plot((time[inside] - start) * 1e6, measure.column(table, "v(xdut.out)")[inside], label="op-amp output", linewidth=0.8)
    axes.plot((time[inside] - start) * 1e6, measure.column(table, "v(cds_out)")[inside], label="cds_out (ADC)", linewidth=0.8)
    strobes = reading.instants[(reading.instants >= start) & (reading.instants <= end)]
    axes.plot((strobes - start) * 1e6, np.interp(strobes, time, measure.column(table, "v(cds_out)")), "k.", markersize=4,
              label="ADC strobes")
    for index, name in enumerate(("C_ref1", "C_ref2", "sensor")):
        axes.text(index * 20 + 10, 0.3, name, ha="center", fontsize=8)
    axes.set_xlabel("time in the round (us)", fontsize=9)
    axes.set_ylabel("V", fontsize=9)
    axes.set_title("One round at tt, fast mode, C_x 10 pF, extracted core", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    style(axes)
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_round.png")


if __name__ == "__main__":
    try:
        error_curves()
        loop_gain()
        staircase()
    except measure.MeasurementError as error:
        print(f"Error: datasheet plots: {error}")
        sys.exit(1)
