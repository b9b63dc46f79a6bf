import os
import re
import sys
from pathlib import Path

from . import blocks as block_runs
from . import measure, model, runs

ROOT = block_runs.ROOT
CHANNEL = ROOT / "benches" / "channel.sp"
SENSORS = (10e-12, 30e-12)


def defined_cells(netlist):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def channel_deck(corner, sensor, cells):
    """The channel bench with the sign-off's models and netlists in place of its own, at this corner."""
    lines = [f"* channel run at {sensor * 1e12:g} pF for the agreement bench", f".include {corner.header}",
             f".include {corner.netlist}"]
    for line in CHANNEL.read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == [".lib"] or (words[:1] == [".include"] and not words[1].startswith("../spice/")):
            continue
        if words[:1] == [".include"]:
            cell = Path(words[1]).stem.lower()
            if cell in cells:
                continue
            line = f".include {ROOT / 'spice' / Path(words[1]).name}"
        if line.strip().lower() == ".end":
            break
        lines.append(line.replace("$ROOT/build/rtl/cvc_sequencer.vvp", "./cosim"))
    vddd = os.environ.get("SIGNOFF_VDDD")
    if vddd is None:
        raise measure.MeasurementError("the sign-off environment lacks SIGNOFF_VDDD")
    # The corner's values follow the bench's own defaults, and ngspice keeps the last.
    lines += [f".param vdd={corner.vdd:g} vddd={vddd} cx={sensor:g} cp1={corner.cp1:g} cp2={corner.cp2:g} slow=0",
              ".end"]
    return "\n".join(lines) + "\n"


def channel_error(corner, sensor, cells):
    folder = corner.folder / f"channel_{sensor * 1e12:.0f}p"
    folder.mkdir(parents=True, exist_ok=True)
    image = ROOT / "build" / "rtl" / "cvc_sequencer.vvp"
    if not image.is_file():
        raise measure.MeasurementError(f"{image} is missing; make rtl builds it")
    link = folder / "cosim"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    (folder / "run.sp").write_text(channel_deck(corner, sensor, cells))
    block_runs.run_ngspice(folder, f"channel run at {sensor * 1e12:g} pF")
    reading, bench_sensor = runs.reading(folder)
    measure.check_bias(measure.read_table(folder / "channel.txt"), reading.instants[reading.first], reading.instants[-1])
    return reading.capacitance - bench_sensor


def main():
    corner = block_runs.Corner.from_environment()
    if corner.slow:
        raise measure.MeasurementError("the agreement is judged in fast mode")
    blocks, _ = block_runs.run_all(corner, noise=False)
    cells = defined_cells(corner.netlist)
    differences = []
    for sensor in SENSORS:
        model_error = model.reading(blocks, sensor, corner.cp1) - sensor
        transistor_error = channel_error(corner, sensor, cells)
        differences.append(abs(model_error - transistor_error))
        print(f"model_err_{sensor * 1e12:.0f}p_pf = {model_error * 1e12:.6f}")
        print(f"transistor_err_{sensor * 1e12:.0f}p_pf = {transistor_error * 1e12:.6f}")
    print(f"agree_pf = {max(differences) * 1e12:.6f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"Error: agree: {error}")
        sys.exit(1)
