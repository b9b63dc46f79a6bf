import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .model import Blocks

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
# Levels above the cells that the sign-off netlists, included from their own files.
HIERARCHY = ("cvc_levelgen", "cvc_cds")
# The step runs hold C_ref1 and C_ref2; their residuals are taken as linear in C between them. Each run costs
# about 25 s, most of it ngspice's transient fallback for the operating point.
STEP_CAPACITANCES = (5e-12, 30e-12)
CPU = {}  # user seconds of each block run
# The lines of an ngspice log that void its results. A singular-matrix warning on a PSP noise node is not one.
FAILURES = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                      r"interrupted due to error|timestep too small|no such command|Unable to open input file", re.I | re.M)


@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    cp1: float
    cp2: float
    cx: float
    slow: bool

    @classmethod
    def from_environment(cls):
        environment = os.environ
        try:
            return cls(Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                       Path(environment["SIGNOFF_DIR"]), float(environment["SIGNOFF_VDD"]),
                       float(environment["SIGNOFF_TEMP"]), value(environment.get("SIGNOFF_CP1", "300p")),
                       value(environment.get("SIGNOFF_CP2", "150p")), value(environment.get("SIGNOFF_CX", "10p")),
                       float(environment.get("SIGNOFF_SLOW", "0")) > 0.5)
        except KeyError as missing:
            raise measure.MeasurementError(f"the sign-off environment lacks {missing}") from None


def value(text):
    """A SPICE number with its scale suffix (10p, 1n, 300p)."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*(meg|[fpnumkg]?)\s*", text.lower())
    if not match:
        raise measure.MeasurementError(f"not a SPICE number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


# RUNS

def simulate(corner, deck, name, parameters=None):
    """One block deck behind the sign-off header and netlist, in a folder of its own."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"llashieldcvc model block run {name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in HIERARCHY]
    lines += [f".param cp1={corner.cp1:g} cp2={corner.cp2:g} cx={corner.cx:g} slow={int(corner.slow)}"]
    lines += [f".param {key}={setting:g}" for key, setting in (parameters or {}).items()]
    lines += [f".include {DECKS / (deck + '.sp')}", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    CPU[name] = run_ngspice(folder, f"block run {name}")
    return folder


def run_ngspice(folder, what):
    """ngspice on folder/run.sp, its log in folder/run.log; returns its user CPU seconds."""
    # ngspice takes the kit's models, its start-up lines and one thread from the sign-off's SPICE_USERINIT_DIR.
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise measure.MeasurementError("SPICE_USERINIT_DIR is not set, so ngspice would start without the kit's models")
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failure = FAILURES.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise measure.MeasurementError(f"{what} failed ({reason}); see {folder / 'run.log'}")
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - spent


def rows(path, tag):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: the block run wrote no results")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                found.append([float(word) for word in words[1:]])
            except ValueError:
                raise measure.MeasurementError(f"{path}: not a row of numbers: {line!r}") from None
    if not found:
        raise measure.MeasurementError(f"{path}: no row tagged {tag}")
    return found


def check_bias_row(path):
    """Fails unless the 'bias' row of a block run (bias current, bias diode) lies in the measurement's windows."""
    current, diode = rows(path, "bias")[0]
    measure.check_bias({"i(vbias_sense)": np.array([current]), "v(ibias)": np.array([diode])}, supply=False)


def spectrum(path, column):
    table = measure.read_table(path)
    frequency = measure.column(table, "frequency")
    return frequency, np.abs(measure.column(table, column))


# BLOCKS

def opamp(corner):
    folder = simulate(corner, "opamp_dc", "opamp_dc")
    tables = []
    for name in ("low", "high"):
        table = measure.read_table(folder / f"opamp_{name}.txt")
        measure.check_bias(table, supply=False)
        output, error = measure.column(table, "v(out)"), measure.column(table, "error")
        order = np.argsort(output)
        tables.append((output[order], error[order]))
    return tables


def cds(corner):
    folder = simulate(corner, "cds_cv", "cds_cv")
    points = np.array(rows(folder / "cds_cv.txt", "gain"))
    capacitance = rows(folder / "cds_cv.txt", "ccds")[0][0]
    return (points[:, 0], points[:, 1]), capacitance


def injection(corner):
    folder = simulate(corner, "injection", "injection")
    points = np.array(rows(folder / "injection.txt", "injection"))
    return points[:, 0], points[:, 2] - points[:, 1]


def levels(corner):
    folder = simulate(corner, "levels", "levels")
    check_bias_row(folder / "levels.txt")
    nominal = rows(folder / "levels.txt", "levels")[0]
    raised = rows(folder / "levels.txt", "levels_up")[0]
    slope = tuple((up - down) / 0.01 for up, down in zip(raised, nominal))
    noise = {name: spectrum(folder / f"noise_{file}.txt", "onoise_spectrum")
             for name, file in (("vh", "high"), ("vl", "low"), ("vcl", "clamp"))}
    return tuple(nominal), slope, noise


def resistor_noise(corner):
    """Ratio of an rppd unit's .noise density to 4kTR, which must be near 1 for the divider's noise to count."""
    folder = simulate(corner, "resistor_noise", "resistor_noise")
    resistance = rows(folder / "resistor_noise.txt", "resistance")[0][0]
    density = rows(folder / "resistor_noise.txt", "density")[0][0]
    return density ** 2 / (4 * 1.380649e-23 * (corner.temp + 273.15) * resistance)


def loop_noise(corner):
    found = {}
    for name, capacitance in (("ref1", 5e-12), ("ref2", 30e-12), ("sensor", corner.cx)):
        folder = simulate(corner, "noise_loop", f"noise_loop_{name}", {"csignal": capacitance})
        check_bias_row(folder / "noise_bias.txt")
        table = measure.read_table(folder / "noise_loop.txt")
        frequency = measure.column(table, "frequency")
        output = np.abs(measure.column(table, "onoise_spectrum"))
        follow = output / np.abs(measure.column(table, "inoise_spectrum"))
        found[name] = (frequency, output, follow)
    return found


def step(corner, capacitance, cf_out):
    """Residual at the strobe after an up and a down step, and the output left at the clamp opening per volt
    of kick, read against the levels that the loop settles to. The summing node's leakage drifts the output
    (up to about 20 uV/us hot), so the settled level is taken back from the late read along that drift."""
    folder = simulate(corner, "step", f"step_{capacitance * 1e12:.0f}p", {"csignal": capacitance})
    table = measure.read_table(folder / "step.txt")
    time, out, node = measure.column(table, "time"), measure.column(table, "v(out)"), measure.column(table, "v(cds_out)")
    cf_out.append(measure.read_values(folder / "step_values.txt")["cf"])
    slow = corner.slow
    sample, hold, late = (13.3e-6, 6e-6, 20e-6) if slow else (3.2e-6, 1.6e-6, 6e-6)
    gap = sample + late + 1e-6
    starts = [10e-6, 10e-6 + gap, 10e-6 + 2 * gap]
    close = starts[2] + sample + 0.1e-6
    release = close + hold

    def at(signal, instant):
        return float(np.interp(instant, time, signal))

    def settled(instant):
        """The output at instant as the loop settles, from the late read and the leakage drift just before it."""
        drift = (at(out, instant + late) - at(out, instant + late - 1e-6)) / 1e-6
        return at(out, instant + late) - drift * late

    before = at(out, starts[0] - 0.05e-6)
    up_strobe, up_settled = at(out, starts[0] + sample), settled(starts[0] + sample)
    down_strobe, down_settled = at(out, starts[1] + sample), settled(starts[1] + sample)
    rise = (up_strobe - up_settled) / (up_settled - before)
    fall = (down_strobe - down_settled) / (down_settled - up_settled)
    measure.check_bias(table, starts[0] - 0.05e-6, release + late)
    kick = at(node, close - 0.01e-6) - at(node, release - 0.01e-6)
    residue = (at(out, release) - settled(release)) / kick
    return (rise, fall), (residue,)


def run_all(corner, noise=True):
    error_low, error_high = opamp(corner)
    cds_gain, ccds = cds(corner)
    nominal, slope, level_noise = levels(corner)
    settling, residue, cf = {}, {}, []
    for capacitance in STEP_CAPACITANCES:
        settling[capacitance], residue[capacitance] = step(corner, capacitance, cf)
    blocks = Blocks(levels=nominal, level_supply_slope=slope, cf=float(np.mean(cf)), ccds=ccds,
                    error_low=error_low, error_high=error_high, cds_gain=cds_gain, injection=injection(corner),
                    settling=settling, clamp_residue=residue, noise_levels=level_noise, noise_loop=loop_noise(corner) if noise else {},
                    temperature=corner.temp + 273.15)
    (corner.folder / "cpu.txt").write_text("".join(f"{name} {seconds:.2f}\n" for name, seconds in CPU.items()))
    return blocks, {"resistor_noise_ratio": resistor_noise(corner)}
