import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd", "ng")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Magic's netlist with each set of parallel fingers (same model, gate, bulk, length and drain-source pair)
    as one device: w, ng and the junction areas and perimeters summed. Every other line is kept as it is."""
    merged, output = {}, []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        settings = dict(word.split("=", 1) for word in words[6:])
        key = (model, gate, bulk, frozenset((drain, source)), settings["l"], settings.get("pre_layout"))
        if key not in merged:
            merged[key] = {"nodes": (drain, gate, source, bulk), "settings": settings,
                           "sums": {field: 0.0 for field in SUMMED}, "name": name}
            output.append(key)
        device = merged[key]
        # A finger drawn the other way round brings its source junction to the kept device's drain.
        flipped = drain != device["nodes"][0]
        for field in SUMMED:
            source_field = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(field, field) if flipped else field
            device["sums"][field] += number(settings.get(source_field, "1" if field == "ng" else "0"))
    text = []
    for entry in output:
        if isinstance(entry, str):
            text.append(entry)
            continue
        device = merged[entry]
        settings = dict(device["settings"])
        for field, total in device["sums"].items():
            settings[field] = f"{round(total):d}" if field == "ng" else f"{total:.6g}"
        fields = " ".join(f"{key}={setting}" for key, setting in settings.items())
        text.append(f"{device['name']} {' '.join(device['nodes'])} {entry[0]} {fields}")
    return text


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{source}: continuation lines are not read")
    merged = merge(lines)
    before = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    header = f"* {Path(source).name} with parallel fingers merged by layout/merge_fingers.py: {before} transistors in {after}"
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join([header] + merged) + "\n")
    print(f"{target}: {before} transistors in {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/merge_fingers.py EXTRACTED MERGED")
    main(*sys.argv[1:])
