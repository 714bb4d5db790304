import os
import sys

import klayout.db as db

from kit import ROOT, TECH  # the kit's technology and PCells

OUTPUT = os.path.join(ROOT, "build/gds/vco.gds")
PORTS = ["CTRL", "TRIM2", "TRIM1", "TRIM0", "OUT", "VDD", "VSS", "IB"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
}

# ROUTING PITCHES
STUB = 0.22    # Metal2 stub width, encloses a 0.19 via by 0.015
TRACK = 0.30   # Metal3 track and Metal4 link width
PITCH = 0.60   # track and link pitch
VIA = 0.19
PAD = 0.29     # Metal1 landing pad under Via1, with 0.05 ends

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vco")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: value if isinstance(value, int) else str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layer_index[layer]))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


# ELEMENTS
# Every element is placed with its top edge on the row line and hands back its pins as
# (net, x, y, layer). The router lands a Metal2 stub on each pin and runs it up into the
# channel above the row.

class Mos:
    gate_column = 0.6   # from the active edge to the gate's Metal2 stub
    margin = 0.3

    def __init__(self, name, kind, drain, gate, source, w, l, ng=1):
        self.name, self.kind = name, kind
        self.nets = (drain, gate, source)
        self.w, self.l, self.ng = w, l, ng
        self.finger = w / ng

    def size(self):
        length = 0.68 + self.ng * self.l + (self.ng - 1) * 0.38
        return self.margin + self.gate_column + length + 0.4, self.finger + 0.6

    def place(self, x0, row_top):
        drain, gate, source = self.nets
        active_left = x0 + self.margin + self.gate_column
        active_top = row_top - 0.6
        cell = pcell(self.kind, active_left, active_top - self.finger,
                     w=f"{self.w:g}u", l=f"{self.l:g}u", ng=self.ng)
        strips = [box.moved(db.DVector(active_left, active_top - self.finger)) for box in boxes(cell, "Metal1")]
        gates = [box.moved(db.DVector(active_left, active_top - self.finger)) for box in boxes(cell, "GatPoly")]
        pins = []
        for index, strip in enumerate(strips):
            pins.append((source if index % 2 == 0 else drain, strip.center().x, active_top - 0.15, "Metal1"))

        # gate contacts on poly heads above the active
        column = active_left - self.gate_column
        for finger in gates:
            centre = finger.center().x
            rect("GatPoly", min(finger.left, centre - 0.15), active_top + 0.10, max(finger.right, centre + 0.15), active_top + 0.51)
            rect("GatPoly", finger.left, active_top, finger.right, active_top + 0.2)
            square("Cont", centre, active_top + 0.36, 0.16)
        rect("Metal1", column - PAD / 2, active_top + 0.23, gates[-1].center().x + 0.13, active_top + 0.49)
        pins.append((gate, column, active_top + 0.36, "Metal1"))
        return pins


class Tap:
    def __init__(self, kind, net, height):
        self.kind, self.net, self.height = kind, net, height

    def size(self):
        return 1.0 + 2 * 0.6, self.height + 0.6

    def place(self, x0, row_top):
        pcell(self.kind, x0 + 0.6, row_top - 0.6 - self.height, w="1u", l=f"{self.height:g}u")
        return [(self.net, x0 + 1.1, row_top - 0.75, "Metal1")]


class Resistor:
    # The lower end leaves on a Metal1 jog to its own stub beside the body.
    def __init__(self, name, kind, lower, upper, length):
        self.name, self.kind = name, kind
        self.lower, self.upper, self.length = lower, upper, length

    def size(self):
        return 2.1, self.length + 1.3

    def place(self, x0, row_top):
        body = x0 + 1.1
        bottom = row_top - 0.65 - self.length
        pcell(self.kind, body, bottom, w="0.5u", l=f"{self.length:g}u")
        contact = {"rppd": (0.13, 0.43), "rhigh": (0.15, 0.41)}[self.kind]
        rect("Metal1", body - 0.8 - PAD / 2, bottom - contact[1], body + 0.48, bottom - contact[0])
        return [(self.upper, body + 0.25, bottom + self.length + sum(contact) / 2, "Metal1"),
                (self.lower, body - 0.8, bottom - sum(contact) / 2, "Metal1")]


KEEPOUTS = []  # capacitor areas that no Metal4 link crosses


class Capacitor:
    # The top plate runs up on a 1.64 um TopMetal1 strip, past the Metal5 plate, to a via
    # stack; the bottom plate reaches a via stack on a tab at the far side.
    def __init__(self, name, top_net, bottom_net, side, strip="left"):
        self.name, self.nets, self.side, self.strip = name, (top_net, bottom_net), side, strip

    def size(self):
        return max(self.side, 1.64) + 4.8, max(self.side, 1.64) + 4.4

    def place(self, x0, row_top):
        top_net, bottom_net = self.nets
        plate = max(self.side, 1.64)
        left = x0 + 2.4 + (plate - self.side) / 2
        bottom = row_top - 3.8 - self.side
        pcell("cmim", left, bottom, w=f"{self.side:g}u", l=f"{self.side:g}u")
        KEEPOUTS.append(db.DBox(x0, row_top - self.size()[1], x0 + self.size()[0], row_top))
        centre = left + self.side / 2
        strip = {"left": left - (plate - self.side) / 2 + 0.82, "right": left + self.side + (plate - self.side) / 2 - 0.82}[self.strip]
        stack_y = bottom + self.side + 0.6 + 0.21 + 0.82 + 0.2
        rect("TopMetal1", centre - plate / 2, bottom - 0.05, centre + plate / 2, bottom + self.side + 0.05)
        rect("TopMetal1", strip - 0.82, bottom - 0.05, strip + 0.82, stack_y + 0.82)
        pcell("via_stack", strip, stack_y, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
        tab_x = left - 1.5 if self.strip == "right" else left + self.side + 1.5
        rect("Metal5", tab_x - 0.3, bottom - 0.6, tab_x + 0.3, bottom + 0.4)
        rect("Metal5", min(tab_x, left), bottom - 0.6, max(tab_x, left + self.side), bottom + 0.4)
        pcell("via_stack", tab_x, bottom - 0.1, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
        return [(top_net, strip, stack_y, "Metal2"), (bottom_net, tab_x, bottom - 0.1, "Metal2")]


class Gap:
    def __init__(self, width):
        self.width = width

    def size(self):
        return self.width, 0

    def place(self, x0, row_top):
        return []


# ROUTER
# Each row hands its pins up to the channel above it. There every net runs on a Metal3 track,
# and nets whose spans do not overlap share a track height, so a channel is only as tall as
# its busiest column. A net that reaches several channels is joined by one Metal4 link at its
# own column. Metal2 stubs, Metal3 tracks and Metal4 links never cross on one layer.
# The ramp and the reset loop take the lowest free heights with an empty height beside them,
# and their links keep 2 um from any other, 4 um from the ramp's: the ramp runs on 414 fF and the pulse timer on
# 10 fF, so every femtofarad of wire there moves the frequency.
QUIET = ["RAMP", "T", "CO", "CD", "RST", "RSTB", "TS", "TAIL", "VREF"]
QUIET_SPACING = 2.0
RAMP_SPACING = 4.0
SUPPLIES = ["VSS", "VDD"]
CLEARANCE = 0.6  # between track ends on one height


def place_row(elements, x0, row_top):
    pins, x = [], x0
    for element in elements:
        pins += element.place(x, row_top)
        x += element.size()[0]
    return pins, x


def row_height(elements):
    return max(element.size()[1] for element in elements)


def choose_links(spans, blocked, left_edge, right_edge):
    """spans: {net: {channel: [x]}}; blocked: [(row, left, right)] that no link may cross."""
    links = {}
    ranked = sorted(spans, key=lambda name: (name not in QUIET, QUIET.index(name) if name in QUIET else 0, -len(spans[name]), name))
    for net in ranked:
        if len(spans[net]) < 2:
            continue
        first, last = min(spans[net]), max(spans[net])
        xs = sorted(x for positions in spans[net].values() for x in positions)
        wanted = xs[len(xs) // 2]

        def free(candidate):
            if not left_edge + 0.5 < candidate < right_edge - 0.5:
                return False
            for other, x in links.items():
                spacing = PITCH
                if net in QUIET or other in QUIET:
                    spacing = RAMP_SPACING if "RAMP" in (net, other) else QUIET_SPACING
                if abs(candidate - x) < spacing:
                    return False
            return not any(first < row <= last and left - 0.6 < candidate < right + 0.6 for row, left, right in blocked)
        for step in range(4000):
            found = [c for c in (wanted + step * 0.05, wanted - step * 0.05) if free(c)]
            if found:
                links[net] = round(found[0] / 0.005) * 0.005
                break
        else:
            raise RuntimeError(f"no link column for {net}")
    return links


def pack(intervals):
    """intervals: {net: (low, high)} in one channel; returns {net: height index}."""
    taken = {}  # height: [(low, high, net)]

    def clear(height, low, high, margin):
        return all(high + margin <= other_low or low - margin >= other_high for other_low, other_high, _ in taken.get(height, []))

    def quiet_beside(height, low, high):
        return any(net in QUIET and not (high + 1.0 <= other_low or low - 1.0 >= other_high)
                   for level in (height - 1, height + 1) for other_low, other_high, net in taken.get(level, []))

    order = [net for net in SUPPLIES if net in intervals] + [net for net in QUIET if net in intervals]
    order += sorted(set(intervals) - set(order), key=lambda name: (intervals[name][0], name))
    heights = {}
    for net in order:
        low, high = intervals[net]
        height = 0
        while True:
            if net in QUIET:
                fits = clear(height, low, high, CLEARANCE) and height > 0 and all(
                    clear(level, low - 1.0, high + 1.0, 0) for level in (height - 1, height + 1))
            else:
                fits = clear(height, low, high, CLEARANCE) and not quiet_beside(height, low, high)
            if fits:
                break
            height += 1
        heights[net] = height
        taken.setdefault(height, []).append((low, high, net))
    return heights


def track_span(xs):
    low, high = min(xs) - 0.2, max(xs) + 0.2
    if high - low < 1.0:
        low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
    return low, high


# CIRCUIT
def n(name, d, g, s, w, l, ng=1):
    return Mos(name, "nmos", d, g, s, w, l, ng)


def p(name, d, g, s, w, l, ng=1):
    return Mos(name, "pmos", d, g, s, w, l, ng)


def ptap(height=1.0):
    return Tap("ptap1", "VSS", height)


def ntap(height=1.0):
    return Tap("ntap1", "VDD", height)


def nmos_dummy(w, l, ng=1):
    return n("dummy", "VSS", "VSS", "VSS", w, l, ng)


def pmos_dummy(w, l):
    return p("dummy", "VDD", "VDD", "VDD", w, l)


# gaps that line up the ramp, timer and flop devices of each row with those below
ALIGN_SWITCHES = 20.0
ALIGN_TIMER = 5.0
ALIGN_FLOP = 15.0
ALIGN_MIRROR = 8.0
ALIGN_BIAS = 1.0

# R1 and R2 segments interleave, mirrored about the centre; the divider units follow
r1 = ["S1", "R1A1", "R1A2", "R1M", "R1B1", "R1B2", "VSS"]
r2 = ["S2", "R2A1", "R2A2", "R2A3", "R2M", "R2B1", "R2B2", "R2B3", "VSS"]
r1_segments = [Resistor(f"R1_{k}", "rppd", r1[k], r1[k + 1], 27.75) for k in range(6)]
r2_segments = [Resistor(f"R2_{k}", "rppd", r2[k], r2[k + 1], 22) for k in range(8)]
interleave = [2, 1, 2, 1, 2, 1, 2, 2, 1, 2, 1, 2, 1, 2]
segments = {1: iter(r1_segments), 2: iter(r2_segments)}
divider_nets = ["VDD", "RT1", "RT2", "RT3", "RT4", "VREF", "RB1", "RB2", "RB3", "VSS"]
divider = [Resistor(f"RD{k}", "rhigh", divider_nets[k], divider_nets[k + 1], 20) for k in range(9)]
resistor_row = [Gap(1.0)] + [next(segments[k]) for k in interleave] + [Gap(4.0)] + divider

# input and replica devices common-centroid, then the tail and bias sinks under the comparator
analog_nmos = [ptap(16), nmos_dummy(16, 1),
               n("M1A", "PD", "CTRL", "S1", 16, 1), n("M2A", "PD", "G2", "S2", 16, 1),
               n("M3A", "G2", "G2", "N4", 16, 1), n("M4A", "N4", "N4", "VSS", 16, 1), ptap(16),
               n("M4B", "N4", "N4", "VSS", 16, 1), n("M3B", "G2", "G2", "N4", 16, 1),
               n("M2B", "PD", "G2", "S2", 16, 1), n("M1B", "PD", "CTRL", "S1", 16, 1),
               nmos_dummy(16, 1), ptap(16), Gap(ALIGN_BIAS),
               n("MNT", "TAIL", "NB", "VSS", 20, 2), ptap(16), n("MTS", "TS", "NB", "VSS", 8, 2),
               n("MNB", "NB", "NB", "VSS", 4, 2), n("MNF", "PD", "NB", "VSS", 1.5, 2), ptap(16)]

# trim inverters, ramp capacitor and reset switch, comparator pair, pulse timer, flop
logic_nmos = [ptap(),
              n("MIN2", "TRIMB2", "TRIM2", "VSS", 0.3, 0.13), n("MIN1", "TRIMB1", "TRIM1", "VSS", 0.3, 0.13),
              n("MIN0", "TRIMB0", "TRIM0", "VSS", 0.3, 0.13), ptap(),
              Capacitor("CR", "RAMP", "VSS", 16.0, strip="right"), n("MR", "RAMP", "RST", "VSS", 1.5, 0.13), ptap(5),
              nmos_dummy(10, 0.5, 2), n("MCA", "CO", "RAMP", "TAIL", 10, 0.5, 2),
              n("MCB", "CD", "VREF", "TAIL", 10, 0.5, 2), nmos_dummy(10, 0.5, 2), ptap(5),
              n("MTW", "T", "CO", "TS", 0.5, 0.13), Capacitor("CT", "T", "VSS", 2.1),
              n("MRBN", "RSTB", "T", "VSS", 0.6, 0.3), n("MRN", "RST", "RSTB", "VSS", 0.5, 0.3),
              Capacitor("CH", "VREF", "RSTB", 1.2, strip="right"), ptap(),
              n("MG1N", "QB", "RSTB", "M", 0.5, 0.3), n("MMN", "MB", "M", "VSS", 0.5, 0.5),
              n("MFN", "MF", "MB", "VSS", 0.3, 1), n("MK1N", "MF", "RST", "M", 0.5, 0.3), ptap(),
              n("MG2N", "MB", "RST", "S", 0.5, 0.3), n("MSN", "Q", "S", "VSS", 0.5, 0.5),
              n("MSFN", "SF", "Q", "VSS", 0.3, 1), n("MK2N", "SF", "RSTB", "S", 0.5, 0.3),
              n("MB1N", "QB", "Q", "VSS", 0.5, 0.3), n("MB2N", "OUT", "QB", "VSS", 1, 0.13), ptap(),
              Capacitor("CREF", "VREF", "VSS", 10)]

logic_pmos = [ntap(),
              p("MIP2", "TRIMB2", "TRIM2", "VDD", 0.5, 0.13), p("MIP1", "TRIMB1", "TRIM1", "VDD", 0.5, 0.13),
              p("MIP0", "TRIMB0", "TRIM0", "VDD", 0.5, 0.13), ntap(), Gap(ALIGN_SWITCHES),
              p("MS2", "RAMP", "TRIMB2", "LEG2", 1, 0.13), p("MS1", "RAMP", "TRIMB1", "LEG1", 1, 0.13),
              p("MS0", "RAMP", "TRIMB0", "LEG0", 1, 0.13), ntap(),
              p("MLB", "CO", "CD", "VDD", 1, 0.3), p("MLA", "CD", "CD", "VDD", 1, 0.3), ntap(), Gap(ALIGN_TIMER),
              p("MTP", "T", "CO", "VDD", 1, 0.13), p("MRBP", "RSTB", "T", "VDD", 1, 0.3),
              p("MRP", "RST", "RSTB", "VDD", 1, 0.3), ntap(), Gap(ALIGN_FLOP),
              p("MG1P", "QB", "RST", "M", 1, 0.3), p("MMP", "MB", "M", "VDD", 1, 0.5),
              p("MFP", "MF", "MB", "VDD", 0.3, 1), p("MK1P", "MF", "RSTB", "M", 1, 0.3), ntap(),
              p("MG2P", "MB", "RSTB", "S", 1, 0.3), p("MSP", "Q", "S", "VDD", 1, 0.5),
              p("MSFP", "SF", "Q", "VDD", 0.3, 1), p("MK2P", "SF", "RST", "S", 1, 0.3),
              p("MB1P", "QB", "Q", "VDD", 1, 0.3), p("MB2P", "OUT", "QB", "VDD", 2, 0.13), ntap()]

# mirror units interdigitated: diodes at the ends, the base leg in the middle, trim legs
# between; the bias input diode and its mirrors at the right
mirror = [ntap(10), pmos_dummy(10, 2),
          p("MD1", "PD", "PD", "VDD", 10, 2), p("MD2", "PD", "PD", "VDD", 10, 2), p("MT1", "LEG1", "PD", "VDD", 5, 2),
          p("MO1", "RAMP", "PD", "VDD", 10, 2), p("MT2", "LEG2", "PD", "VDD", 10, 2), ntap(10),
          p("MO2", "RAMP", "PD", "VDD", 10, 2), p("MO3", "RAMP", "PD", "VDD", 10, 2), p("MT0", "LEG0", "PD", "VDD", 2.5, 2),
          p("MD3", "PD", "PD", "VDD", 10, 2), p("MD4", "PD", "PD", "VDD", 10, 2), pmos_dummy(10, 2), ntap(10),
          p("MPB", "IB", "IB", "VDD", 10, 2), p("MPR", "G2", "IB", "VDD", 3, 2), p("MPN", "NB", "IB", "VDD", 4, 2), ntap(10)]

# name, elements, x offset, NWell
ROWS = [("resistors", resistor_row, 0.0, False), ("analog_nmos", analog_nmos, 0.0, False),
        ("logic_nmos", logic_nmos, 0.0, False), ("logic_pmos", logic_pmos, 0.0, True),
        ("mirror", mirror, ALIGN_MIRROR, True)]


def build():
    global top
    real, top = top, layout.create_cell("scratch")

    # dry placement at row line 0 for pin columns and capacitor areas
    dry, blocked, right = [], [], 0.0
    for index, (name, elements, offset, well) in enumerate(ROWS):
        before = len(KEEPOUTS)
        pins, x_end = place_row(elements, offset, 0.0)
        blocked += [(index, box.left, box.right) for box in KEEPOUTS[before:]]
        dry.append(pins)
        right = max(right, x_end)
    layout.prune_cell(top.cell_index(), -1)
    KEEPOUTS.clear()
    top = real
    left_edge, right_edge = -1.0, right + 1.0

    spans = {}
    for index, pins in enumerate(dry):
        for net, x, _, _ in pins:
            spans.setdefault(net, {}).setdefault(index, []).append(x)
    links = choose_links(spans, blocked, left_edge, right_edge)
    labels = {}
    for port in PORTS:
        index = min(spans[port])
        centre = sum(spans[port][index]) / len(spans[port][index])
        edge = left_edge if centre - left_edge < right_edge - centre else right_edge
        spans[port][index].append(edge)
        labels[port] = (index, edge)
    heights = []
    for index in range(len(ROWS)):
        intervals = {net: track_span(by_channel[index] + ([links[net]] if net in links else []))
                     for net, by_channel in spans.items() if index in by_channel}
        heights.append(pack(intervals))

    # rows and channels bottom up
    y, track_y = 0.0, {}
    for index, (name, elements, offset, well) in enumerate(ROWS):
        row_top = y + row_height(elements)
        pins, x_end = place_row(elements, offset, row_top)
        if well:
            rect("NWell", offset - 0.2, y - 0.4, x_end + 0.2, row_top + 0.2)
        for net, height in heights[index].items():
            track_y[(net, index)] = row_top + 0.8 + height * PITCH
        for net, x, pin_y, layer in pins:
            if layer == "Metal1":
                rect("Metal1", x - PAD / 2, pin_y - 0.35, x + PAD / 2, pin_y + PAD / 2)
                square("Via1", x, pin_y, VIA)
            ty = track_y[(net, index)]
            rect("Metal2", x - STUB / 2, pin_y - 0.15, x + STUB / 2, ty + 0.15)
            square("Via2", x, ty, VIA)
        y = row_top + 0.8 + max(heights[index].values()) * PITCH + 0.8

    for net, by_channel in spans.items():
        for index, xs in by_channel.items():
            low, high = track_span(xs + ([links[net]] if net in links else []))
            ty = track_y[(net, index)]
            rect("Metal3", low, ty - TRACK / 2, high, ty + TRACK / 2)
    for net, x in links.items():
        ys = [track_y[(net, index)] for index in spans[net]]
        rect("Metal4", x - TRACK / 2, min(ys) - 0.2, x + TRACK / 2, max(ys) + 0.2)
        for ty in ys:
            square("Via3", x, ty, VIA)

    # ports at the nearer end of their lowest track
    for port, (index, x) in labels.items():
        ty = track_y[(port, index)]
        rect("Metal3.pin", x - 0.2, ty - TRACK / 2, x + 0.2, ty + TRACK / 2)
        top.shapes(layer_index["Metal3.label"]).insert(db.DText(port, db.DTrans(db.DVector(x, ty))))
    return spans, links


def render(path, width=900):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(os.path.join(TECH, "tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(path, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    spans, links = build()
    if "-v" in sys.argv:
        for net in QUIET:
            print(net, {index: [round(x, 1) for x in xs] for index, xs in spans[net].items()}, "link", links.get(net))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")
    if "--png" in sys.argv:
        render(sys.argv[sys.argv.index("--png") + 1])
