import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasurementError

# Ratings of the process specification: gate-source voltage in sections 2.1 and 2.2 (1.2 V devices) and
# 2.4 and 2.5 (3.3 V devices); drain-source breakdown in the same sections, lowest value of the range.
RATINGS = {
    "lv": {"vgs": 1.65, "vds": 2.0},
    "hv": {"vgs": 3.3, "vds": 5.3},
}
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(.*)$")


@dataclass
class Device:
    name: str
    nodes: tuple  # drain, gate, source, bulk
    kind: str  # "lv" or "hv"

    @property
    def rating(self):
        return RATINGS[self.kind]


@dataclass
class Stress:
    device: Device
    vgs: float  # largest magnitude over the run
    vgd: float
    vds: float
    peak_s: float  # time of the largest |V_GS| or |V_GD|
    gate_over_s: float  # time with |V_GS| or |V_GD| above the gate rating
    vds_over_s: float

    @property
    def gate(self):
        return max(self.vgs, self.vgd)


# FILES

def read_devices(path):
    """MOS instances of an ngspice 'listing expand', with their flattened node names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such device listing")
    devices = []
    for line in path.read_text(errors="replace").splitlines():
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        words = rest.split()
        # Resistors and other compiled models share the n. prefix; a MOS has four nodes and a mos model.
        if len(words) < 5 or "mos" not in words[4].lower():
            continue
        model = words[4].lower()
        kind = "hv" if "_hv_" in model else "lv" if "_lv_" in model else None
        if kind is None:
            raise MeasurementError(f"{path}: {name} uses model {model!r}, which is neither a 1.2 V nor a 3.3 V device")
        devices.append(Device(name.lower(), tuple(node.lower() for node in words[:4]), kind))
    if not devices:
        raise MeasurementError(f"{path}: the listing holds no MOS device")
    return devices


def read_raw(path):
    """Time and node voltages of an ngspice binary raw file with real data."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    with path.open("rb") as handle:
        header = {}
        names = []
        while True:
            line = handle.readline()
            if not line:
                raise MeasurementError(f"{path}: the raw file ends before its binary data")
            text = line.decode("latin-1").rstrip("\n")
            if text.startswith("Binary:"):
                break
            if text.startswith("Values:"):
                raise MeasurementError(f"{path}: an ASCII raw file; binary expected")
            if text.startswith("\t") and "Variables" in header:
                fields = text.split()
                names.append(fields[1].lower())
                continue
            key, _, value = text.partition(":")
            header[key.strip()] = value.strip()
        offset = handle.tell()
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the header gives no variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise MeasurementError(f"{path}: complex data; a transient run is expected")
    if len(names) != variables:
        raise MeasurementError(f"{path}: {len(names)} variables listed where the header counts {variables}")
    expected = offset + 8 * variables * points
    if path.stat().st_size < expected:
        raise MeasurementError(f"{path}: the binary data is cut short")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, variables))
    columns = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        columns[key] = index
    return data, columns


# STRESS

def voltage(data, columns, node):
    if node in ("0", "gnd"):
        return np.zeros(data.shape[0])
    if node not in columns:
        raise MeasurementError(f"node {node} is not in the raw file")
    return np.asarray(data[:, columns[node]])


def stress(devices, data, columns):
    """Each device's largest voltages over the whole run, from its first point on.

    A MOS is symmetric and the netlist's drain and source are arbitrary, so the gate is held to its rating
    against both ends."""
    time = np.asarray(data[:, columns["time"]])
    step = np.diff(time, append=time[-1])
    found = []
    for device in devices:
        drain, gate, source, _ = (voltage(data, columns, node) for node in device.nodes)
        vgs = np.abs(gate - source)
        vgd = np.abs(gate - drain)
        vds = np.abs(drain - source)
        gate_peak = np.maximum(vgs, vgd)
        gate_over = float(np.sum(step[gate_peak > device.rating["vgs"]]))
        vds_over = float(np.sum(step[vds > device.rating["vds"]]))
        peak = float(time[int(np.argmax(gate_peak))])
        found.append(Stress(device, float(vgs.max()), float(vgd.max()), float(vds.max()), peak, gate_over, vds_over))
    return found


def report(found, out):
    """A table of every device, worst first, and the figures of the run."""
    found = sorted(found, key=lambda item: item.gate / item.device.rating["vgs"], reverse=True)
    with open(out, "w") as table:
        table.write(f"{'device':60s} {'kind':4s} {'vgs_v':>7s} {'vgd_v':>7s} {'vds_v':>7s} {'peak_us':>9s} "
                    f"{'gate_over_ns':>12s} {'vds_over_ns':>11s}\n")
        for item in found:
            table.write(f"{item.device.name:60s} {item.device.kind:4s} {item.vgs:7.3f} {item.vgd:7.3f} {item.vds:7.3f} "
                        f"{item.peak_s * 1e6:9.3f} {item.gate_over_s * 1e9:12.3f} {item.vds_over_s * 1e9:11.3f}\n")
    figures = {}
    for kind in ("hv", "lv"):
        group = [item for item in found if item.device.kind == kind]
        if not group:
            continue
        figures[f"{kind}_devices"] = len(group)
        figures[f"{kind}_vgs_max_v"] = max(item.vgs for item in group)
        figures[f"{kind}_vgd_max_v"] = max(item.vgd for item in group)
        figures[f"{kind}_vds_max_v"] = max(item.vds for item in group)
        figures[f"{kind}_gate_over_count"] = sum(item.gate_over_s > 0 for item in group)
        figures[f"{kind}_gate_over_ns"] = max(item.gate_over_s for item in group) * 1e9
        figures[f"{kind}_vds_over_count"] = sum(item.vds_over_s > 0 for item in group)
    return figures, found


def describe(item):
    drain, gate, source, _ = item.device.nodes
    return (f"{item.device.name}: |V_GS| {item.vgs:.3f} V, |V_GD| {item.vgd:.3f} V, |V_DS| {item.vds:.3f} V "
            f"(gate {gate}, drain {drain}, source {source}), largest at {item.peak_s * 1e6:.3f} us")


def main(folder):
    folder = Path(folder)
    devices = read_devices(folder / "devices.txt")
    data, columns = read_raw(folder / "stress.raw")
    figures, found = report(stress(devices, data, columns), folder / "stress.txt")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for item in found[:5]:
        print(f"# {describe(item)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasurementError as error:
        print(f"Error: gate stress: {error}")
        sys.exit(1)
