import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
CUT, ENCLOSURE = 0.19, 0.05
BUS, TRACK = 0.5, 1.0  # M2 bus width and track pitch beside a row

# MOS PCell geometry: first strip centre, first gate edge, and strip to gate to strip less the length
STRIP, GATE, SPACING = 0.15, 0.34, 0.38

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


# PRIMITIVES

def rect(cell, layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def wire(cell, metal, x1, y1, x2, y2, width):
    """A straight run, widened by half its width at both ends so that it covers the via pads."""
    half = width / 2
    rect(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, level, x, y):
    """One cut from Metal<level> to the metal above, centred on (x, y), with both landing pads."""
    half = CUT / 2
    rect(cell, CUTS[level - 1], x - half, y - half, x + half, y + half)
    for metal in METALS[level - 1:level + 1]:
        rect(cell, metal, x - half - ENCLOSURE, y - half - ENCLOSURE, x + half + ENCLOSURE, y + half + ENCLOSURE)


def stack(cell, low, high, x, y):
    for level in range(low, high):
        via(cell, level, x, y)
    # Metals met only inside the stack need their minimum area.
    for metal in METALS[low:high - 1]:
        rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(cell, metal, x, y, net):
    cell.shapes(layout.layer(LAYERS[metal][0], 25)).insert(pya.DText(net, pya.DTrans(x, y)))
    return metal, x, y


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    missing = [key for key in params if key not in cell.pcell_parameters_by_name()]
    if missing:
        raise ValueError(f"{name} has no parameter {missing}")
    return cell


def place(parent, child, x, y, mirror=False):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(0, mirror, x, y)))


def um(value):
    return f"{value:g}u"


# TAPS AND RINGS

def tap(cell, kind, x, y, width, height):
    """A ptap1 or ntap1 with its lower left Activ corner at (x, y)."""
    place(cell, pcell(kind, w=um(width), l=um(height)), x, y)


def ring(cell, kind, x1, y1, x2, y2, width=1.0, gap=0.3):
    """Four tap bars a corner gap apart under a closed Metal1 frame; (x1, y1, x2, y2) is the outer Activ edge."""
    tap(cell, kind, x1, y1, x2 - x1, width)
    tap(cell, kind, x1, y2 - width, x2 - x1, width)
    tap(cell, kind, x1, y1 + width + gap, width, y2 - y1 - 2 * (width + gap))
    tap(cell, kind, x2 - width, y1 + width + gap, width, y2 - y1 - 2 * (width + gap))
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2))
    for left, bottom, right, top in sides:
        rect(cell, "Metal1", left + 0.08, bottom + 0.08, right - 0.08, top - 0.08)
        # The bars' own pSD leaves a notch at each corner.
        if kind == "ptap1":
            rect(cell, "pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)


# ROWS OF FINGERS

class Row:
    """MOS fingers in a cell of their own, source and drain buses on tracks above, gate buses on tracks below.

    A unit is one PCell: (finger width, length, nets from left to right as strip gate strip ... strip).
    A track lists the nets whose buses share it end to end. A gate with no gate bus is a dummy, tied to
    the strip beside it of its own net. reach widens a bus to x (low, high), where None keeps that end;
    a key "gate NET" widens only the gate bus of a net that has both.
    """

    def __init__(self, name, device, units, tracks, gate_tracks, reach=None, gap=1.0):
        self.cell = layout.create_cell(name)
        strips, gates = [], []
        x = 0.0
        for finger, length, nets in units:
            nets = nets.split()
            count = len(nets) // 2
            pitch = length + SPACING
            place(self.cell, pcell(device, w=um(finger * count), l=um(length), ng=count), x, 0)
            for index in range(count + 1):
                strips.append((x + STRIP + index * pitch, nets[2 * index], finger))
            for index in range(count):
                centre = x + GATE + length / 2 + index * pitch
                gates.append((centre, length, nets[2 * index + 1], nets[2 * index], nets[2 * index + 2]))
            x += 2 * STRIP + count * pitch + gap
        self.width = x - gap
        finger = max(unit[0] for unit in units)

        self.bus, self.gate_bus = {}, {}
        for index, nets in enumerate(tracks):
            self.bus.update({net: finger + TRACK * (index + 1) for net in nets})
        for index, nets in enumerate(gate_tracks):
            self.gate_bus.update({net: -1.5 - TRACK * index for net in nets})

        # BUSES
        users = {}
        for x, net, _ in strips:
            users.setdefault((self.bus[net], net), []).append(x)
        for x, _, net, _, _ in gates:
            if net in self.gate_bus:
                users.setdefault((self.gate_bus[net], net), []).append(x)
        spans, self.span, self.gate_span = {}, {}, {}
        for (y, net), places in users.items():
            low, high = min(places) - 0.5, max(places) + 0.5
            key = f"gate {net}" if y < 0 and f"gate {net}" in (reach or {}) else net
            wanted_low, wanted_high = (reach or {}).get(key, (None, None))
            low = low if wanted_low is None else min(low, wanted_low)
            high = high if wanted_high is None else max(high, wanted_high)
            spans.setdefault(y, []).append((low, high, net))
            (self.span if y > 0 else self.gate_span)[net] = (low, high)
            rect(self.cell, "Metal2", low, y - BUS / 2, high, y + BUS / 2)
        for y, track in spans.items():
            track.sort()
            for (_, high, net), (low, _, other) in zip(track, track[1:]):
                if low - high < 0.5:
                    raise ValueError(f"{name}: buses {net} and {other} collide on the track at {y}")

        # STRIPS
        for x, net, height in strips:
            wire(self.cell, "Metal1", x, height - 0.2, x, self.bus[net], 0.29)
            via(self.cell, 1, x, self.bus[net])

        # GATES
        for x, length, net, left, right in gates:
            half = length / 2
            rect(self.cell, "GatPoly", x - half, -0.72, x + half, 0)
            rect(self.cell, "Cont", x - 0.08, -0.58, x + 0.08, -0.42)
            rect(self.cell, "Metal1", x - 0.15, -0.63, x + 0.15, -0.37)
            if net in self.gate_bus:
                wire(self.cell, "Metal1", x, -0.5, x, self.gate_bus[net], 0.29)
                via(self.cell, 1, x, self.gate_bus[net])
                continue
            if net not in (left, right):
                raise ValueError(f"{name}: dummy gate {net} has no strip of its net beside it")
            side = -1 if left == net else 1
            strip = x + side * (half + GATE - STRIP)
            rect(self.cell, "Metal1", strip + side * 0.08, -0.63, x, -0.37)
            rect(self.cell, "Metal1", strip - 0.08, -0.63, strip + 0.08, 0)

        # Blanket layers close the gaps between units.
        rect(self.cell, "ThickGateOx", -0.62, -1.0, self.width + 0.62, finger + 0.62)
        if device == "pmosHV":
            rect(self.cell, "NWell", -0.62, -0.62, self.width + 0.62, finger + 0.62)
            rect(self.cell, "pSD", -0.18, -0.4, self.width + 0.18, finger + 0.4)

    def at(self, parent, x, y, mirror=False):
        """Places the row with its Activ bottom edge at y (top edge when mirrored) and notes where its buses run."""
        place(parent, self.cell, x, y, mirror)
        sign = -1 if mirror else 1
        self.x = x
        self.tracks = {net: y + sign * value for net, value in self.bus.items()}
        self.gate_tracks = {net: y + sign * value for net, value in self.gate_bus.items()}
        self.spans = {net: (x + low, x + high) for net, (low, high) in self.span.items()}
        self.gate_spans = {net: (x + low, x + high) for net, (low, high) in self.gate_span.items()}
        return self


# OP-AMP

def pair_fingers(pattern):
    """Two-finger units of the input pair in the given order, sources shared, one dummy at each end."""
    nets = ["tail", "tail", "tail"]
    for unit in pattern:
        gate, drain = ("inp", "fold_p") if unit == "A" else ("inm", "fold_m")
        nets += [gate, drain, gate, "tail"]
    return " ".join(nets + ["tail", "tail"])


def output_fingers(fingers):
    """XMO2 drains and sources alternating from a vdd strip, with a dummy at each end."""
    nets = ["vdd", "vdd", "vdd"]
    for index in range(1, fingers + 1):
        nets += ["vbp", "out" if index % 2 else "vdd"]
    return " ".join(nets + [nets[-1], nets[-1]])


def opamp():
    """Draws cvc_opamp; returns the cell and its pins as {net: (metal, x, y)}."""
    top = layout.create_cell("cvc_opamp")
    pins = {}
    height, right = 73.5, 155.6
    top_y, pair_y, bottom_y = 56.5, 47.0, 17.0
    pair_x, top_x, bottom_x, out_x = 4.55, 20.52, 14.92, 86.0
    tail_x, stage1_x, mirror_x, out_trunk = 26.0, 80.0, 81.5, 101.0
    cap_x, cap_y, resistor_x, resistor_y = 103.0, 1.1, 92.0, 21.5

    # INPUT PAIR
    # XMI1 (A) and XMI2 (B) have five two-finger units each, so their centroids stay 0.2 unit apart.
    pair = Row("cvc_opamp_pair", "pmosHV", [(20, 3, pair_fingers("ABBABAABBA"))],
               [["tail"], ["fold_p"], ["fold_m"]], [["inm"], ["inp"]],
               reach={"inm": (-pair_x, None), "inp": (1.0, None)}).at(top, pair_x, pair_y, mirror=True)

    # TAIL WELL AND GUARD RINGS
    well = (pair_x - 2.5, pair.tracks["fold_m"] - 2.0, pair_x + pair.width + 2.5, pair.gate_tracks["inp"] + 1.8)
    ring(top, "ntap1", *well)
    rect(top, "NWell", well[0] - 0.24, well[1] - 0.24, well[2] + 0.24, well[3] + 0.24)
    ring(top, "ptap1", well[0] - 2.0, well[1] - 2.0, well[2] + 2.0, well[3] + 2.0)
    wire(top, "Metal2", well[0] + 0.5, pair.tracks["tail"], well[2] - 0.5, pair.tracks["tail"], BUS)
    for x in (well[0] + 0.5, well[2] - 0.5):
        via(top, 1, x, pair.tracks["tail"])

    # UPPER ROW: TAIL SOURCE AND CASCODE MIRROR
    upper = Row("cvc_opamp_upper", "pmosHV", [
        (10, 1, "tail_src tail_src tail_src vcp tail vcp tail_src vcp tail vcp tail_src vcp tail vcp "
                "tail_src tail_src tail_src"),  # XMT2
        (10, 2, "vdd vdd vdd vbp tail_src vbp vdd vbp tail_src vbp vdd vbp tail_src vbp vdd vdd vdd"),  # XMT1
        (10, 2, "load_p load_p load_p mirror vdd mirror load_m mirror vdd mirror "
                "load_p load_p load_p"),  # XMP1 ABBA XMP2 by finger
        (10, 1, "load_p vcp stage1"), (10, 1, "load_m vcp mirror"),  # XMP3 ABBA XMP4
        (10, 1, "load_m vcp mirror"), (10, 1, "load_p vcp stage1"),
    ], [["tail", "load_p"], ["tail_src", "load_m"], ["stage1"], ["mirror"], ["vdd"]], [["vbp", "mirror"], ["vcp"]],
        reach={"stage1": (None, stage1_x - top_x + 0.5), "mirror": (None, mirror_x - top_x + 0.5),
               "vcp": (9.0 - top_x, None), "vbp": (12.0 - top_x, None)}).at(top, top_x, top_y)

    # LOWER ROW: FOLDING SINKS AND CASCODES
    lower = Row("cvc_opamp_lower", "nmosHV", [
        (8, 4, "fold_p fold_p fold_p vbn vss vbn fold_m vbn vss vbn fold_p vbn vss vbn fold_m vbn vss vbn "
               "fold_p vbn vss vbn fold_m fold_m fold_m"),  # XMN1 and XMN2 as a bb aa bb aa b
        (10, 1, "fold_p vcn stage1"), (10, 1, "fold_m vcn mirror"),  # XMN3 ABBA XMN4
        (10, 1, "fold_m vcn mirror"), (10, 1, "fold_p vcn stage1"),
    ], [["fold_p"], ["fold_m"], ["stage1"], ["mirror"], ["vss"]], [["vbn", "vcn"]],
        reach={"stage1": (None, stage1_x - bottom_x + 0.5), "mirror": (None, mirror_x - bottom_x + 0.5),
               "vbn": (10.0 - bottom_x, None)}).at(top, bottom_x, bottom_y, mirror=True)

    # OUTPUT STAGE
    pull_up = Row("cvc_opamp_pull_up", "pmosHV", [(10, 2, output_fingers(27))], [["out"], [], [], [], ["vdd"]],
                  [["vbp"]], reach={"out": (out_trunk - out_x - 0.5, None), "vbp": (-0.5, None)}).at(top, out_x, top_y)
    pull_down = Row("cvc_opamp_pull_down", "nmosHV", [
        (10, 1, "vss vss vss stage1 out stage1 vss stage1 out stage1 vss stage1 out stage1 vss stage1 out stage1 "
                "vss vss vss")],  # XMO1
        [["out"], [], [], [], ["vss"]], [["stage1"]],
        reach={"out": (None, out_trunk - out_x + 0.5), "stage1": (stage1_x - out_x - 0.5, None)}
    ).at(top, out_x, bottom_y, mirror=True)

    # SUPPLY RAILS AND WELL TIES
    vdd_y, vss_y = upper.tracks["vdd"], lower.tracks["vss"]
    rect(top, "Metal2", 0, vdd_y - BUS / 2, right, vdd_y + 1.75)
    rect(top, "Metal2", 0, vss_y - 1.75, out_x + pull_down.width + 0.3, vss_y + BUS / 2)
    for row in (upper, pull_up):
        tap(top, "ntap1", row.x, vdd_y + 0.6, row.width, 1.0)
        rect(top, "NWell", row.x - 0.62, top_y - 0.62, row.x + row.width + 0.62, vdd_y + 1.84)
        for x in range(int(row.x) + 1, int(row.x + row.width)):
            via(top, 1, x, vdd_y + 1.1)
    tap(top, "ptap1", 1.0, vss_y - 1.6, out_x + pull_down.width - 1.0, 1.0)
    for x in range(2, int(out_x + pull_down.width)):
        via(top, 1, x, vss_y - 1.1)
    # The guard ring reaches the substrate ties by Metal1 on both sides of the lower row.
    for x in (well[0] - 1.5, well[2] + 1.5):
        rect(top, "Metal1", x - 0.42, vss_y - 1.52, x + 0.42, well[1] - 1.5)

    # TAIL, FOLDING NODES, STAGE 1, MIRROR
    wire(top, "Metal3", tail_x, upper.tracks["tail"], tail_x, well[3] - 0.5, 0.5)
    stack(top, 1, 3, tail_x, well[3] - 0.5)
    via(top, 2, tail_x, upper.tracks["tail"])
    for x, net in ((30.0, "fold_p"), (31.5, "fold_m"), (60.0, "fold_p"), (61.5, "fold_m")):
        wire(top, "Metal3", x, pair.tracks[net], x, lower.tracks[net], 0.5)
        via(top, 2, x, pair.tracks[net])
        via(top, 2, x, lower.tracks[net])
    wire(top, "Metal3", stage1_x, upper.tracks["stage1"], stage1_x, lower.tracks["stage1"], 0.5)
    for y in (upper.tracks["stage1"], lower.tracks["stage1"], pull_down.gate_tracks["stage1"]):
        via(top, 2, stage1_x, y)
    wire(top, "Metal3", mirror_x, upper.tracks["mirror"], mirror_x, lower.tracks["mirror"], 0.5)
    for y in (upper.tracks["mirror"], upper.gate_tracks["mirror"], lower.tracks["mirror"]):
        via(top, 2, mirror_x, y)

    # BIAS AND INPUTS TO THE EDGES
    for x, y, net in ((6.0, pair.gate_tracks["inp"], "inp"), (9.0, upper.gate_tracks["vcp"], "vcp"),
                      (12.0, upper.gate_tracks["vbp"], "vbp")):
        wire(top, "Metal3", x, y, x, height - 0.25, 0.5)
        via(top, 2, x, y)
        pins[net] = label(top, "Metal3", x, height - 0.3, net)
    for x, net in ((10.0, "vbn"), (74.0, "vcn")):
        wire(top, "Metal3", x, lower.gate_tracks[net], x, 0.25, 0.5)
        via(top, 2, x, lower.gate_tracks[net])
        pins[net] = label(top, "Metal3", x, 0.3, net)
    wire(top, "Metal4", 40.0, upper.gate_tracks["vbp"], out_x + 1.0, upper.gate_tracks["vbp"], 0.5)
    stack(top, 2, 4, 40.0, upper.gate_tracks["vbp"])
    stack(top, 2, 4, out_x + 1.0, upper.gate_tracks["vbp"])
    pins["inm"] = label(top, "Metal2", 0.3, pair.gate_tracks["inm"], "inm")

    # COMPENSATION
    # XRZ's pins sit 0.28 um beyond its body. The upper one, comp, climbs to the top plate.
    place(top, pcell("cmim", w=um(52), l=um(52)), cap_x, cap_y)
    place(top, pcell("rppd", w=um(1), l=um(10), b=0), resistor_x, resistor_y)
    stage1_pin, comp_pin, comp_y = resistor_y - 0.28, resistor_y + 10.28, resistor_y + 13.0
    via(top, 1, resistor_x + 0.5, stage1_pin)
    wire(top, "Metal2", resistor_x + 0.5, stage1_pin, resistor_x + 0.5, pull_down.gate_tracks["stage1"], 0.29)
    wire(top, "Metal1", resistor_x + 0.5, comp_pin, resistor_x + 0.5, comp_y, 0.3)
    place(top, pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                     vt1_columns=1, vt1_rows=1), resistor_x + 0.5, comp_y)
    rect(top, "TopMetal1", resistor_x - 0.32, comp_y - 1.0, cap_x + 2.0, comp_y + 1.0)
    # Metal5 is the bottom plate, on out. A tab reaches the out trunk left of the capacitor.
    wire(top, "Metal3", out_trunk, pull_up.tracks["out"], out_trunk, 0.25, 0.5)
    via(top, 2, out_trunk, pull_up.tracks["out"])
    via(top, 2, out_trunk, pull_down.tracks["out"])
    rect(top, "Metal5", out_trunk - 0.5, 26.0, cap_x, 28.0)
    place(top, pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), out_trunk, 27.0)
    pins["out"] = label(top, "Metal3", out_trunk, 0.3, "out")

    pins["vdd"] = label(top, "Metal2", 0.3, vdd_y + 0.75, "vdd")
    pins["vss"] = label(top, "Metal2", 0.3, vss_y - 0.75, "vss")
    return top, pins


# SWITCHES

def alternate(outer, gate, inner, fingers):
    nets = [outer]
    for index in range(fingers):
        nets += [gate, inner if index % 2 == 0 else outer]
    return " ".join(nets)


def shifted(reach, x):
    """Bus ends given in the parent's x, for a row placed at x."""
    return {net: tuple(None if end is None else end - x for end in ends) for net, ends in reach.items()}


def riser(cell, x, y1, y2, taps=(), width=0.3):
    """A Metal3 run from y1 to y2 with a Via2 onto each Metal2 bus it taps."""
    wire(cell, "Metal3", x, y1, x, y2, width)
    for y in taps:
        via(cell, 2, x, y)


def switch_frame(cell, width, height, rail, enable, control, gate):
    """Draws a switch cell's substrate ring and vdd rail, and its three n-wells with their ties.

    enable is (x, y, width, finger) of the inverter PMOS, whose well is on vddd; control is (x, y, width, track)
    of the latch and driver PMOS row, whose well is on vdrv; gate is (x, y, width, finger) of the transmission
    gate's PMOS, whose well is on vdd.
    """
    ring(cell, "ptap1", 0, 0, width, height)
    rect(cell, "Metal2", 0, rail, width, rail + 2.0)

    # VDDD WELL
    # The tie sits left of the row, and its Metal1 reaches the source strip directly.
    x, y, row_width, finger = enable
    tap(cell, "ntap1", x - 2.4, y, 1.0, finger)
    rect(cell, "Metal1", x - 1.6, y + finger - 0.7, x + 0.23, y + finger - 0.3)
    rect(cell, "NWell", x - 2.64, y - 0.62, x + row_width + 0.62, y + finger + 0.62)

    # VDRV WELL
    x, y, row_width, track = control
    tap(cell, "ntap1", x, track + 0.6, row_width, 1.0)
    rect(cell, "Metal2", x, track - BUS / 2, x + row_width, track + 1.75)
    for tie_x in range(int(x) + 1, int(x + row_width)):
        via(cell, 1, tie_x, track + 1.1)
    rect(cell, "NWell", x - 0.62, y - 0.62, x + row_width + 0.62, track + 1.84)

    # VDD WELL
    # The tie runs beside the fingers, whose far end would otherwise lie more than 20 um from it (LU.a).
    x, y, row_width, finger = gate
    tie_x = x + row_width + 1.0
    tap(cell, "ntap1", tie_x, y, 1.0, finger)
    rect(cell, "NWell", x - 0.62, y - 0.62, tie_x + 1.3, y + finger + 0.62)
    stack(cell, 1, 3, tie_x + 0.5, y + finger - 1.0)
    riser(cell, tie_x + 0.5, y + finger - 1.0, rail + 1.0, [rail + 1.0])


def control_wiring(cell, rows, x, ready_y, ready_end):
    """Risers of the enable inverter, latch, ready lane and drivers, shared by both switch cells at the x given."""
    nmos, pmos, enable, tg_n = rows

    # ENABLE
    riser(cell, x["en_n"], nmos.tracks["en_n"], enable.tracks["en_n"], [nmos.tracks["en_n"], enable.tracks["en_n"]])
    riser(cell, x["en"], nmos.gate_tracks["en"], enable.gate_tracks["en"],
          [nmos.gate_tracks["en"], enable.gate_tracks["en"]])
    riser(cell, x["gate en_n"], nmos.gate_tracks["en_n"], enable.tracks["en_n"],
          [nmos.gate_tracks["en_n"], enable.tracks["en_n"]])

    # LATCH
    riser(cell, x["open_n"], nmos.tracks["open_n"], pmos.gate_tracks["open_n"],
          [nmos.tracks["open_n"], pmos.gate_tracks["open_n"]])
    riser(cell, x["close_n"], nmos.tracks["close_n"], pmos.tracks["close_n"],
          [nmos.tracks["close_n"], pmos.gate_tracks["close_n"], pmos.tracks["close_n"]])
    riser(cell, x["load open_n"], pmos.gate_tracks["open_n"], pmos.tracks["open_n"],
          [pmos.gate_tracks["open_n"], pmos.tracks["open_n"]])
    riser(cell, x["gate close_n"], nmos.gate_tracks["close_n"], pmos.gate_tracks["close_n"],
          [nmos.gate_tracks["close_n"], pmos.gate_tracks["close_n"]])
    riser(cell, x["gate open_n"], nmos.gate_tracks["open_n"], pmos.gate_tracks["open_n"],
          [nmos.gate_tracks["open_n"], pmos.gate_tracks["open_n"]])

    # READY
    # ready reaches the left edge on a lane under the PMOS gates, because por holds the gate track there.
    rect(cell, "Metal2", 0, ready_y - 0.25, ready_end, ready_y + 0.25)
    riser(cell, x["ready"], nmos.gate_tracks["ready"], ready_y, [nmos.gate_tracks["ready"], ready_y])

    # DRIVERS
    riser(cell, x["ngate"], nmos.tracks["ngate"], pmos.tracks["ngate"],
          [nmos.tracks["ngate"], tg_n.gate_tracks["ngate"], pmos.tracks["ngate"]])
    riser(cell, x["pgate"], nmos.tracks["pgate"], pmos.tracks["pgate"], [nmos.tracks["pgate"], pmos.tracks["pgate"]])


def switch_large():
    """Draws cvc_switch_l; returns the cell, its outline and its ports as {net: (metal, x, y)}, unlabelled."""
    cell = layout.create_cell("cvc_switch_l")
    width, height, rail = 43.8, 32.5, 29.25
    n_x, n_y, enable_x, p_x, p_y = 2.5, 10.0, 4.5, 13.0, 16.0
    tg_n_x, tg_p_x, tg_y = 25.5, 31.0, 4.5

    # CONTROL NMOS
    nmos = Row("cvc_switch_l_nmos", "nmosHV", [
        (1, 0.45, "vss en en_n"),  # XM1
        (1, 0.6, "vss por open_n"),  # XM7
        (5, 0.6, "vss en_n open_n en_n vss"),  # XM4
        (5, 0.6, "close_n ready close_foot en vss en close_foot ready close_n"),  # XM3 inside XM14
        (6, 1, "vss close_n ngate close_n vss"),  # XM9
        (3, 0.6, "vss open_n pgate open_n vss"),  # XM11
    ], [["en_n", "open_n", "close_n", "ngate", "pgate"], ["close_foot"], ["vss"]],
        [["en", "close_n", "open_n"], ["por", "en_n", "ready"]],
        reach=shifted({"vss": (0, None), "en": (0, None), "por": (0, None), "en_n": (None, 4.8),
                       "gate close_n": (15.9, None), "gate open_n": (21.4, None), "ngate": (17.2, None),
                       "pgate": (20.4, tg_p_x + 1.0)}, n_x), gap=1.5
    ).at(cell, n_x, n_y, mirror=True)

    # ENABLE INVERTER PMOS
    enable = Row("cvc_switch_l_enable", "pmosHV", [(3, 0.4, "vddd en en_n")], [["en_n"], ["vddd"]], [["en"]],
                 reach=shifted({"en_n": (3.8, 8.8), "vddd": (0, None)}, enable_x)).at(cell, enable_x, p_y)

    # LATCH AND DRIVER PMOS
    pmos = Row("cvc_switch_l_pmos", "pmosHV", [
        (0.3, 1, "close_n open_n vdrv close_n open_n"),  # XM5, XM6
        (4, 0.5, "vdrv close_n ngate close_n vdrv"),  # XM8
        (6, 0.5, "vdrv open_n pgate open_n vdrv"),  # XM10
    ], [["close_n", "open_n", "ngate", "pgate"], ["vdrv"]], [["close_n"], ["open_n"]],
        reach=shifted({"vdrv": (0, None), "close_n": (None, 13.5), "gate close_n": (12.5, None),
                       "gate open_n": (6.3, None)}, p_x)
    ).at(cell, p_x, p_y)

    # TRANSMISSION GATE
    # b, the summing side, takes the outer strips. The NMOS stands 2 um higher, so that both rows share their
    # a and b tracks, and the PMOS gate track is the pgate bus of the control row.
    tg_n = Row("cvc_switch_l_tg_n", "nmosHV", [(20, 0.6, alternate("b", "ngate", "a", 4))], [["b"], ["a"]],
               [["ngate"]], reach=shifted({"ngate": (17.2, None), "a": (25.0, None), "b": (None, tg_p_x + 0.5)}, tg_n_x)
               ).at(cell, tg_n_x, tg_y + 2.0)
    tg_p = Row("cvc_switch_l_tg_p", "pmosHV", [(22, 0.5, alternate("b", "pgate", "a", 10))], [["b"], ["a"]],
               [["pgate"]], reach=shifted({"a": (tg_n_x + 3.0, None), "b": (None, width)}, tg_p_x)
               ).at(cell, tg_p_x, tg_y)

    # WELLS, TIES, RAIL AND RING
    switch_frame(cell, width, height, rail, (enable_x, p_y, enable.width, 3),
                 (p_x, p_y, pmos.width, pmos.tracks["vdrv"]), (tg_p_x, tg_y, tg_p.width, 22))
    via(cell, 1, 0.5, nmos.tracks["vss"])
    # The rows' ThickGateOx would leave gaps under 0.86 um here (TGO.e), so it is closed across them.
    rect(cell, "ThickGateOx", n_x + nmos.width, tg_y + 1.0, tg_n_x, n_y + 1.0)
    rect(cell, "ThickGateOx", p_x + pmos.width, p_y - 1.0, tg_n_x, p_y + 6.62)
    rect(cell, "ThickGateOx", tg_n_x + tg_n.width, tg_y + 1.0, tg_p_x, tg_y + 22.62)

    # CONTROL WIRING
    ready_y = p_y - 0.5
    control_wiring(cell, (nmos, pmos, enable, tg_n),
                   {"en_n": 4.3, "en": 5.0, "gate en_n": 8.3, "open_n": 6.8, "close_n": 13.0, "load open_n": 15.5,
                    "gate close_n": 16.4, "gate open_n": 21.9, "ready": 14.2, "ngate": 17.7, "pgate": 20.9},
                   ready_y, 14.35)

    # INPUT SIDE TO THE LEFT EDGE
    a_x, a_y = 25.2, tg_n.tracks["a"]
    stack(cell, 2, 4, a_x, a_y)
    rect(cell, "Metal4", 0, a_y - 0.25, a_x + 0.2, a_y + 0.25)

    ports = {"a": ("Metal4", 0.3, a_y), "b": ("Metal2", width - 0.3, tg_p.tracks["b"]),
             "vss": ("Metal2", 0.3, nmos.tracks["vss"]), "vdd": ("Metal2", 0.3, rail + 1.0),
             "en": ("Metal2", 0.3, nmos.gate_tracks["en"]), "por": ("Metal2", 0.3, nmos.gate_tracks["por"]),
             "ready": ("Metal2", 0.3, ready_y), "vddd": ("Metal2", 0.3, enable.tracks["vddd"]),
             "vdrv": ("Metal2", 0.3, pmos.tracks["vdrv"])}
    return cell, (width, height), ports


def switch_small():
    """Draws cvc_switch_s; returns the cell, its outline and its ports as {net: (metal, x, y)}, unlabelled."""
    cell = layout.create_cell("cvc_switch_s")
    width, height, rail = 31.8, 23.75, 20.25
    n_x, n_y, enable_x, p_x, p_y = 2.5, 8.0, 4.5, 13.5, 14.0
    tg_n_x, tg_p_x, tg_y = 23.4, 26.0, 4.5

    # CONTROL NMOS
    nmos = Row("cvc_switch_s_nmos", "nmosHV", [
        (0.5, 0.45, "vss en en_n"),  # XM1
        (1, 0.6, "vss por open_n"),  # XM7
        (4, 0.6, "vss en_n open_n"),  # XM4
        (4, 0.6, "vss en close_foot ready close_n"),  # XM3, XM14
        (4, 1, "vss close_n ngate close_n vss"),  # XM9
        (1, 0.6, "vss open_n pgate"),  # XM11
    ], [["en_n", "open_n", "close_n", "ngate", "pgate"], ["close_foot"], ["vss"]],
        [["en", "close_n", "open_n"], ["por", "en_n", "ready"]],
        reach=shifted({"vss": (0, width), "en": (0, None), "por": (0, None), "en_n": (None, 4.8),
                       "gate en_n": (7.8, None), "gate close_n": (15.6, None), "gate open_n": (20.3, None),
                       "ngate": (None, 18.8), "pgate": (20.9, tg_p_x + 1.0)}, n_x), gap=2.0
    ).at(cell, n_x, n_y, mirror=True)

    # ENABLE INVERTER PMOS
    enable = Row("cvc_switch_s_enable", "pmosHV", [(1, 0.4, "vddd en en_n")], [["en_n"], ["vddd"]], [["en"]],
                 reach=shifted({"en_n": (3.8, 8.8), "vddd": (0, None)}, enable_x)).at(cell, enable_x, p_y)

    # LATCH AND DRIVER PMOS
    pmos = Row("cvc_switch_s_pmos", "pmosHV", [
        (0.3, 1, "close_n open_n vdrv close_n open_n"),  # XM5, XM6
        (1, 0.5, "vdrv close_n ngate"),  # XM8
        (2, 0.5, "vdrv open_n pgate"),  # XM10
    ], [["close_n", "open_n", "ngate", "pgate"], ["vdrv"]], [["close_n"], ["open_n"]],
        reach=shifted({"vdrv": (0, None), "close_n": (None, 14.8), "pgate": (None, 21.8),
                       "gate close_n": (12.8, None), "gate open_n": (6.4, None)}, p_x)
    ).at(cell, p_x, p_y)

    # TRANSMISSION GATE
    # Both sides leave at the right edge, so that neither crosses the control rows.
    tg_n = Row("cvc_switch_s_tg_n", "nmosHV", [(4, 0.6, "b ngate a")], [["b"], ["a"]], [["ngate"]],
               reach=shifted({"ngate": (17.8, None), "a": (None, tg_p_x + 1.0), "b": (None, tg_p_x + 0.5)}, tg_n_x)
               ).at(cell, tg_n_x, tg_y + 2.0)
    tg_p = Row("cvc_switch_s_tg_p", "pmosHV", [(6, 0.5, alternate("b", "pgate", "a", 2))], [["b"], ["a"]],
               [["pgate"]], reach=shifted({"a": (None, width), "b": (None, width)}, tg_p_x)).at(cell, tg_p_x, tg_y)

    # WELLS, TIES, RAIL AND RING
    switch_frame(cell, width, height, rail, (enable_x, p_y, enable.width, 1),
                 (p_x, p_y, pmos.width, pmos.tracks["vdrv"]), (tg_p_x, tg_y, tg_p.width, 6))
    for x in (0.5, width - 0.5):
        via(cell, 1, x, nmos.tracks["vss"])
    # The rows' ThickGateOx would leave a gap under 0.86 um here (TGO.e), so it is closed across it.
    rect(cell, "ThickGateOx", tg_n_x + tg_n.width, tg_y + 1.0, tg_p_x, tg_y + 6.62)

    # CONTROL WIRING
    ready_y = p_y - 0.5
    control_wiring(cell, (nmos, pmos, enable, tg_n),
                   {"en_n": 4.3, "en": 5.0, "gate en_n": 8.3, "open_n": 6.9, "close_n": 14.3, "load open_n": 16.75,
                    "gate close_n": 16.1, "gate open_n": 20.6, "ready": 13.5, "ngate": 18.3, "pgate": 21.4},
                   ready_y, 13.65)

    ports = {"a": ("Metal2", width - 0.3, tg_p.tracks["a"]), "b": ("Metal2", width - 0.3, tg_p.tracks["b"]),
             "vss": ("Metal2", 0.3, nmos.tracks["vss"]), "vdd": ("Metal2", 0.3, rail + 1.0),
             "en": ("Metal2", 0.3, nmos.gate_tracks["en"]), "por": ("Metal2", 0.3, nmos.gate_tracks["por"]),
             "ready": ("Metal2", 0.3, ready_y), "vddd": ("Metal2", 0.3, enable.tracks["vddd"]),
             "vdrv": ("Metal2", 0.3, pmos.tracks["vdrv"])}
    return cell, (width, height), ports


# CHARGE AMPLIFIER CORE

def core():
    """The op-amp with its left edge, where sum leaves it, on x = 0, and the switches in a column to its left."""
    top = layout.create_cell("cvc_core")
    amp, pins = opamp()
    place(top, amp, 0, 0)
    large, (large_width, large_height), large_ports = switch_large()
    small, (small_width, small_height), small_ports = switch_small()
    hub_y = pins["inm"][2]

    # FLOOR PLAN
    # The transfer switches stand one above the other at the same orientation, the middle one with its b on the
    # height of inm, and the reset switch closes the column below them. Rings 0.5 um apart keep their contacts
    # and Metal1 clear of each other.
    channel, pitch = 8.5, large_height + 0.5
    right = -channel
    left = right - large_width
    b_y = large_ports["b"][2]
    rows = {"sel1": hub_y - b_y + pitch, "sel2": hub_y - b_y, "sel3": hub_y - b_y - pitch}
    reset_x, reset_y = right - small_width, rows["sel3"] - small_height - 0.5
    for y in rows.values():
        place(top, large, left, y)
    place(top, small, reset_x, reset_y)

    # SUMMING NODE
    # Each transfer switch reaches the hub over 5.5 um across and 33 um along the channel, the middle one
    # by a jog, so that the three arms are equal. The reset switch joins on the link to inm.
    strap = 0.5
    hub_x, jog_x, reset_lane = right + 5.5, right + 2.5, right + 7.0
    rise = rows["sel1"] - rows["sel2"]
    wire(top, "Metal2", right, rows["sel1"] + b_y, hub_x, rows["sel1"] + b_y, strap)
    wire(top, "Metal2", hub_x, rows["sel1"] + b_y, hub_x, rows["sel3"] + b_y, strap)
    wire(top, "Metal2", right, rows["sel3"] + b_y, hub_x, rows["sel3"] + b_y, strap)
    jog = [(right, hub_y), (jog_x, hub_y), (jog_x, hub_y + rise / 2), (jog_x + 1.5, hub_y + rise / 2),
           (jog_x + 1.5, hub_y), (hub_x, hub_y)]
    for (x1, y1), (x2, y2) in zip(jog, jog[1:]):
        wire(top, "Metal2", x1, y1, x2, y2, strap)
    wire(top, "Metal2", hub_x, hub_y, 0.3, hub_y, strap)
    reset_a = reset_y + small_ports["a"][2]
    wire(top, "Metal2", right, reset_a, reset_lane, reset_a, strap)
    wire(top, "Metal2", reset_lane, reset_a, reset_lane, hub_y, strap)

    # SUPPLIES TO THE OP-AMP
    # vdd climbs from the top switch's rail to cross above the column, and vss crosses below the reset arm, so
    # that neither runs beside the summing node.
    vdd_y, feed_y = rows["sel1"] + large_ports["vdd"][2], rows["sel1"] + large_height + 1.5
    rect(top, "Metal2", right, vdd_y - 1.0, right + 2.0, feed_y + 1.0)
    rect(top, "Metal2", right, feed_y - 1.0, 2.0, feed_y + 1.0)
    rect(top, "Metal2", 0.5, pins["vdd"][2] - 1.0, 2.0, feed_y + 1.0)
    vss_y = reset_y + small_ports["vss"][2]
    rect(top, "Metal2", right, vss_y - 0.25, 3.0, vss_y + 0.25)
    rect(top, "Metal2", 2.0, vss_y - 0.25, 3.0, pins["vss"][2])

    # SHARED SUPPLY AND CONTROL TRUNKS
    # Every trunk runs the height of the column, so that each input and select crosses the same ones.
    trunks = {"vdrv": (left - 1.0, 0.5), "por": (left - 2.0, 0.5), "ready": (left - 3.0, 0.5),
              "vddd": (left - 4.0, 0.5), "vdd": (left - 5.5, 1.0), "vss": (left - 7.0, 1.0)}
    edge, bottom, top_y = left - 8.5, reset_y, rows["sel1"] + large_height
    cells = [(left, y, large_ports) for y in rows.values()] + [(reset_x, reset_y, small_ports)]
    for net, (x, trunk_width) in trunks.items():
        rect(top, "Metal3", x - trunk_width / 2, bottom, x + trunk_width / 2, top_y)
        for cell_x, y, ports in cells:
            tap_y, height = y + ports[net][2], 2.0 if net == "vdd" else 0.5
            rect(top, "Metal2", x - trunk_width / 2, tap_y - height / 2, cell_x, tap_y + height / 2)
            via(top, 2, x, tap_y)
    for index, net in enumerate(("vdrv", "por", "ready", "vddd")):
        label(top, "Metal3", trunks[net][0], bottom + 0.3 + 2.0 * index, net)

    # INPUTS AND SELECTS TO THE LEFT EDGE
    for index, (name, y) in enumerate(rows.items(), 1):
        a_y, en_y = y + large_ports["a"][2], y + large_ports["en"][2]
        rect(top, "Metal4", edge, a_y - 0.25, left, a_y + 0.25)
        rect(top, "Metal2", edge, en_y - 0.25, left, en_y + 0.25)
        label(top, "Metal4", edge + 0.3, a_y, f"in{index}")
        label(top, "Metal2", edge + 0.3, en_y, name)
    rst_y = reset_y + small_ports["en"][2]
    rect(top, "Metal2", edge, rst_y - 0.25, reset_x, rst_y + 0.25)
    label(top, "Metal2", edge + 0.3, rst_y, "rst")
    fb_y = reset_y + small_ports["b"][2]
    wire(top, "Metal2", right, fb_y, right + 1.0, fb_y, strap)
    label(top, "Metal2", right + 0.8, fb_y, "fb")

    ports = {"inp": "vplus", "inm": "sum"}
    for net, (metal, x, y) in pins.items():
        label(top, metal, x, y, ports.get(net, net))
    return top


if globals().get("cell") == "cvc_opamp":
    opamp()
elif globals().get("cell") in ("cvc_switch_l", "cvc_switch_s"):
    alone, _, pins = switch_large() if globals().get("cell") == "cvc_switch_l" else switch_small()
    for net, (metal, x, y) in pins.items():
        label(alone, metal, x, y, net)
else:
    core()
layout.write(out)
