import os
import sys

import klayout.db as db

from kit import ROOT, TECH  # the kit's technology and PCells

OUTPUT = os.path.join(ROOT, "build/gds/envelope.gds")
PORTS = ["IN", "HOLD", "VDDH", "VDD", "VSS", "IB"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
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
top = layout.create_cell("envelope")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
cell_cache = {}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, mirror=False, **params):
    params = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    key = (name, tuple(sorted(params.items())))
    if key not in cell_cache:
        cell_cache[key] = layout.create_cell(name, "SG13_dev", params)
    cell = cell_cache[key]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))))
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
        self.thick = kind.endswith("HV")

    def size(self):
        length = 0.68 + self.ng * self.l + (self.ng - 1) * 0.38
        return self.margin + self.gate_column + length + 0.4, max(self.finger, 0.3) + 0.6

    def place(self, x0, row_top):
        drain, gate, source = self.nets
        active_left = x0 + self.margin + self.gate_column
        active_top = row_top - 0.6
        finger = max(self.finger, 0.3)  # the PCell draws a narrow finger inside 0.3 um of active
        cell = pcell(self.kind, active_left, active_top - finger,
                     w=f"{self.w:g}u", l=f"{self.l:g}u", ng=self.ng)
        strips = [box.moved(db.DVector(active_left, active_top - finger)) for box in boxes(cell, "Metal1")]
        gates = [box.moved(db.DVector(active_left, active_top - finger)) for box in boxes(cell, "GatPoly")]
        pins = []
        for index, strip in enumerate(strips):
            pins.append((source if index % 2 == 0 else drain, strip.center().x, strip.top - 0.15, "Metal1"))

        # gate contacts on poly heads above the active
        column = active_left - self.gate_column
        for finger_box in gates:
            centre = finger_box.center().x
            rect("GatPoly", min(finger_box.left, centre - 0.15), active_top + 0.10, max(finger_box.right, centre + 0.15), active_top + 0.51)
            rect("GatPoly", finger_box.left, active_top, finger_box.right, active_top + 0.2)
            square("Cont", centre, active_top + 0.36, 0.16)
        rect("Metal1", column - PAD / 2, active_top + 0.23, gates[-1].center().x + 0.13, active_top + 0.49)
        pins.append((gate, column, active_top + 0.36, "Metal1"))
        return pins


class Tap:
    def __init__(self, kind, net, height=1.0):
        self.kind, self.net, self.height = kind, net, height
        self.thick = False

    def size(self):
        return 1.0 + 2 * 0.6, self.height + 0.6

    def place(self, x0, row_top):
        pcell(self.kind, x0 + 0.6, row_top - 0.6 - self.height, w="1u", l=f"{self.height:g}u")
        return [(self.net, x0 + 1.1, row_top - 0.75, "Metal1")]


class Resistor:
    # A bent PCell with an even number of legs, mirrored so that both ends face the channel.
    def __init__(self, name, kind, first, second, length, bends):
        self.name, self.kind = name, kind
        self.nets = (first, second)
        self.params = {"w": "0.5u", "l": f"{length:g}u", "b": str(bends), "ps": "0.18u"}
        self.thick = False
        probe = layout.create_cell(kind, "SG13_dev", dict(self.params))
        self.box = probe.dbbox()
        self.pin_boxes = sorted(boxes(probe, "Metal1"), key=lambda box: box.left)
        layout.delete_cell(probe.cell_index())

    def size(self):
        return self.box.width() + 1.6, self.box.height() + 0.7

    def place(self, x0, row_top):
        origin_x = x0 + 0.8 - self.box.left
        origin_y = row_top - 0.3 + self.box.bottom
        pcell(self.kind, origin_x, origin_y, mirror=True, **self.params)
        return [(net, origin_x + pin.center().x, origin_y - pin.center().y, "Metal1")
                for net, pin in zip(self.nets, self.pin_boxes)]


KEEPOUTS = []  # capacitor areas that no Metal4 link crosses


class Capacitor:
    # The top plate runs up on a 1.64 um TopMetal1 strip, past the Metal5 plate, to a via
    # stack; the bottom plate reaches a via stack on a tab at the far side.
    def __init__(self, name, top_net, bottom_net, side, strip="left"):
        self.name, self.nets, self.side, self.strip = name, (top_net, bottom_net), side, strip
        self.thick = False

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
    thick = False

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
# Every signal takes a free height with an empty height beside it, and its link keeps 2 um
# from any other that shares a channel with it: GREF, RTAP and HN sit on a few tens of fF
# at 0.5 to 1 MOhm, and DET, DETB, START and CMP swing the whole of VDDH.
QUIET = ["A", "HN", "PEAK", "FILTER", "RTAP", "GREF", "GMID", "VB", "N1", "TAIL", "DIODE", "CMP",
         "DET", "DETB", "START", "KICK", "KICKB", "TIMER", "BOOST", "SINK", "IB",
         "DOWNA", "DOWNB", "LSA", "LSB", "MIDA", "MIDB", "HOLD", "HOLDB"]
QUIET_SPACING = 2.0
SUPPLIES = ["VSS", "VDDH", "VDD"]
# The cascode sources rise slowly to VDD less a threshold after each edge, and on a
# median column their tracks ran past the shifter and latch nodes, which they lifted
# above VDD. Their links rise at the cascodes themselves, to the lowest free heights.
SHIFTER_FEEDS = ["DOWNA", "DOWNB"]
# HN rises at its filter resistor and runs along only in the pair's channel: a track
# beside A's in the bottom channel carried 1.7 fF of the carrier round the filter, and
# 49 mV of ripple at ss_cold.
FILTER_OUTPUT = ["HN"]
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
    pinned = SHIFTER_FEEDS + FILTER_OUTPUT
    ranked = sorted(spans, key=lambda name: (name not in pinned, name not in QUIET, QUIET.index(name) if name in QUIET else 0,
                                             -len(spans[name]), name))
    for net in ranked:
        if len(spans[net]) < 2:
            continue
        first, last = min(spans[net]), max(spans[net])
        xs = sorted(x for positions in spans[net].values() for x in positions)
        wanted = xs[len(xs) // 2]
        if net in SHIFTER_FEEDS:
            wanted = spans[net][last][0]
        if net in FILTER_OUTPUT:
            wanted = spans[net][first][0]

        def free(candidate):
            if not left_edge + 0.5 < candidate < right_edge - 0.5:
                return False
            for other, x in links.items():
                if max(spans[other]) < first or min(spans[other]) > last:
                    continue  # no channel in common
                spacing = QUIET_SPACING if net in QUIET or other in QUIET else PITCH
                if abs(candidate - x) < spacing:
                    return False
            return not any(first < row <= last and left - 0.6 < candidate < right + 0.6 for row, left, right in blocked)
        for step in range(8000):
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

    order = [net for net in SUPPLIES + SHIFTER_FEEDS if net in intervals]
    order += [net for net in QUIET if net in intervals and net not in order]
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
def width(elements):
    return sum(element.size()[0] for element in elements)


def hn(name, d, g, s, w, l, ng=1):
    return Mos(name, "nmosHV", d, g, s, w, l, ng)


def hp(name, d, g, s, w, l, ng=1):
    return Mos(name, "pmosHV", d, g, s, w, l, ng)


def n(name, d, g, s, w, l):
    return Mos(name, "nmos", d, g, s, w, l)


def p(name, d, g, s, w, l):
    return Mos(name, "pmos", d, g, s, w, l)


def ptap(height=1.0):
    return Tap("ptap1", "VSS", height)


def ntap(net, height=1.0):
    return Tap("ntap1", net, height)


# start-up feed and capacitors, the hold filter from HN out to the peak capacitor under
# the follower, the threshold stack, then the input coupling and VB capacitors
passives = [Gap(1.0), Resistor("XRK", "rhigh", "VDDH", "BOOST", 22.99, 3),
            Capacitor("XCK", "VDDH", "KICK", 6), Capacitor("XCKT", "TIMER", "VSS", 4),
            Resistor("XRLO", "rppd", "GMID", "VB", 35.835, 27),
            Capacitor("XC2", "HN", "VSS", 2, strip="right"), Resistor("XR3", "rhigh", "HN", "FILTER", 31.53, 7),
            Capacitor("XC3", "FILTER", "VSS", 3.5),
            Resistor("XR2", "rhigh", "FILTER", "PEAK", 31.53, 7), Capacitor("XC1", "PEAK", "VSS", 8),
            Resistor("XRHI", "rppd", "GREF", "GMID", 35.86, 19),
            Resistor("XRB", "rppd", "A", "VB", 34.26, 21), Gap(1.0),
            Capacitor("XCC", "A", "IN", 25.8), Capacitor("XCVB", "VB", "VSS", 25.8)]
PEAK_X = width(passives[:10])

# follower halves round the zero-amplitude replica, then the replica follower, over the
# peak end of the hold filter
follower = [ptap(5), hn("dummy", "VSS", "VSS", "VSS", 10, 1, 2),
            hn("XMFA", "VDDH", "A", "PEAK", 10, 1, 2), hn("XMD2", "VB", "VB", "N1", 20, 1, 4),
            hn("XMFB", "VDDH", "A", "PEAK", 10, 1, 2), hn("XMR", "VDDH", "GREF", "RTAP", 20, 1, 4),
            hn("dummy", "VSS", "VSS", "VSS", 10, 1, 2), ptap(5)]

# stack sinks: bleed B, reference diode D and replica sink R, mirrored about the centre
sink_units = {"B": ("XMB", "PEAK"), "D": ("XMD1", "N1"), "R": ("XMRS", "RTAP")}
sink_count = {"B": 0, "D": 0, "R": 0}


def sink(unit):
    sink_count[unit] += 1
    name, drain = sink_units[unit]
    return hn(f"{name}{'ABCDEF'[sink_count[unit] - 1]}", drain, "N1", "VSS", 2, 4)


sinks = [ptap(2), hn("dummy", "VSS", "VSS", "VSS", 2, 4)]
for group in ["BDR", "BRDB", "BDRB", "RDB"]:
    sinks += [sink(unit) for unit in group] + [ptap(2)]
sinks[-1:-1] = [hn("dummy", "VSS", "VSS", "VSS", 2, 4)]
sinks += [Gap(1.0), hn("XMKM", "SINK", "N1", "VSS", 64, 1, 16), ptap(4),
          hn("XMKD", "KICK", "N1", "VSS", 4, 1), ptap(4)]

# mirror units R R T L S K L T R R, with the start-up and gain stage PMOS in the middle
mirror_units = {"R": ("XMPR", "IB"), "T": ("XMPT", "TAIL"), "L": ("XMPL", "DET"), "S": ("XMPS", "GREF"), "K": ("XMKT", "TIMER")}
mirror_count = {unit: 0 for unit in mirror_units}


def mirror_unit(unit):
    mirror_count[unit] += 1
    name, drain = mirror_units[unit]
    suffix = "ABCD"[mirror_count[unit] - 1] if unit in "RTL" else ""
    return hp(f"{name}{suffix}", drain, "IB", "VDDH", 2, 8)


mirror_dummy = hp("dummy", "VDDH", "VDDH", "VDDH", 2, 8)
mirror_left = [ntap("VDDH", 2), mirror_dummy] + [mirror_unit(u) for u in "RR"] + [ntap("VDDH", 2)]
mirror_left += [mirror_unit(u) for u in "TLS"] + [ntap("VDDH", 2)]
mirror_middle = [hp("XMKP1", "KICKB", "KICK", "VDDH", 0.5, 1), hp("XMKP2", "START", "KICKB", "VDDH", 0.5, 1),
                 hp("XMKH", "DET", "TIMER", "VDDH", 0.5, 0.5), hp("XMIP", "DETB", "DET", "VDDH", 1, 0.5)]
mirror_right = [ntap("VDDH", 2)] + [mirror_unit(u) for u in "KLT"] + [ntap("VDDH", 2)]
mirror_right += [mirror_unit(u) for u in "RR"] + [mirror_dummy, ntap("VDDH", 2)]
mirror = mirror_left + mirror_middle + mirror_right
CENTRE = width(mirror_left) + width(mirror_middle) / 2

# comparator pair A B B A in a well of its own on the tail, under the mirror's middle
pair = [ntap("TAIL", 3), hp("dummy", "TAIL", "TAIL", "TAIL", 3, 1.5, 2),
        hp("XM1A", "DIODE", "HN", "TAIL", 3, 1.5, 2), hp("XM2A", "CMP", "RTAP", "TAIL", 3, 1.5, 2),
        hp("XM2B", "CMP", "RTAP", "TAIL", 3, 1.5, 2), hp("XM1B", "DIODE", "HN", "TAIL", 3, 1.5, 2),
        hp("dummy", "TAIL", "TAIL", "TAIL", 3, 1.5, 2), ntap("TAIL", 3)]

# start-up, then the comparator mirror A B B A and the gain stage under the pair
startup = [ptap(2),
           hn("XMKN1", "KICKB", "KICK", "VSS", 0.5, 1), hn("XMKN2", "START", "KICKB", "VSS", 0.5, 1),
           hn("XMKZ", "TIMER", "START", "VSS", 0.5, 1), hn("XMKG", "BOOST", "START", "VB", 2, 0.5),
           hn("XMKA", "A", "START", "VB", 2, 0.5), hn("XMKE", "VB", "START", "SINK", 2, 0.5), Gap(1.0)]
core = [ptap(2), hn("dummy", "VSS", "VSS", "VSS", 4, 4, 2),
        hn("XMN1A", "DIODE", "DIODE", "VSS", 4, 4, 2), hn("XMN2A", "CMP", "DIODE", "VSS", 4, 4, 2), ptap(2),
        hn("XMN2B", "CMP", "DIODE", "VSS", 4, 4, 2), hn("XMN1B", "DIODE", "DIODE", "VSS", 4, 4, 2),
        hn("dummy", "VSS", "VSS", "VSS", 4, 4, 2), ptap(2),
        hn("XMCS", "DET", "CMP", "VSS", 0.5, 0.5), hn("XMIN", "DETB", "DET", "VSS", 0.5, 0.5),
        hn("XMSW", "GREF", "DETB", "GMID", 1, 0.5), hn("XMLA", "DOWNA", "DET", "VSS", 1, 0.5),
        hn("XMLB", "DOWNB", "DETB", "VSS", 1, 0.5), ptap(2)]
switches = startup + core
SWITCHES_OFFSET = CENTRE - width(startup) - width(core[:9]) / 2

# LEVEL SHIFTER AND OUTPUT LATCH
# The shifter nodes LSA and LSB sit at VDD on weak pull-ups, as does HOLDB, and any
# neighbour that rises while they are high lifts them above VDD: 0.9 fF from LSB
# to HOLDB gave 4 mV. The shifter (left) and the latch (right) stand 9 um apart, more
# than the extraction's 8 um coupling halo, with only MIDA and MIDB between them, and
# both rows stand that far above the hv channels.
HALO = 9.0
shifter_nmos = [Capacitor("XCLSA", "LSA", "VSS", 5), Capacitor("XCLSB", "LSB", "VSS", 5), ptap(),
                hn("XMCA", "LSA", "VDD", "DOWNA", 1, 0.5), hn("XMCB", "LSB", "VDD", "DOWNB", 1, 0.5), ptap(),
                n("XMOSB", "MIDB", "LSB", "VSS", 0.15, 1), n("XMOSA", "MIDA", "LSA", "VSS", 4, 0.13), ptap()]
# XMOCB comes first, so that MIDB's track ends where HOLDB's begins: 1.3 fF between
# them lifted HOLDB 0.36 mV above VDD at ss_cold.
latch_nmos = shifter_nmos + [Gap(HALO), ptap(),
                             n("XMOCB", "HOLDB", "VDD", "MIDB", 0.3, 0.13), n("XMOSH", "MIDA", "HOLDB", "VSS", 0.5, 0.13),
                             n("XMOCA", "HOLD", "VDD", "MIDA", 4, 0.13), ptap(),
                             Capacitor("XCHB", "HOLDB", "VSS", 4), Capacitor("XCHA", "HOLD", "VSS", 4)]
shifter_pmos = [ntap("VDD"), p("XMPA", "LSA", "LSB", "VDD", 0.3, 2), p("XMPB", "LSB", "LSA", "VDD", 0.3, 2), ntap("VDD")]
latch_pmos = shifter_pmos + [Gap(width(shifter_nmos) + HALO - width(shifter_pmos)), ntap("VDD"),
                             p("XMOPA", "HOLD", "HOLDB", "VDD", 2, 0.13), p("XMOPB", "HOLDB", "HOLD", "VDD", 0.15, 4),
                             ntap("VDD")]

# name, elements, x offset, well net, extra space below
LATCH_X = width(mirror) - width(latch_nmos)
ROWS = [("passives", passives, 0.0, None, 0.0), ("follower", follower, PEAK_X - width(follower) / 2, None, 0.0),
        ("sinks", sinks, 0.0, None, 0.0), ("switches", switches, SWITCHES_OFFSET, None, 0.0),
        ("pair", pair, CENTRE - width(pair) / 2, "TAIL", 0.0), ("mirror", mirror, 0.0, "VDDH", 2.0),
        ("latch_nmos", latch_nmos, LATCH_X, None, HALO), ("latch_pmos", latch_pmos, LATCH_X, "VDD", 0.0)]


def build():
    global top
    real, top = top, layout.create_cell("scratch")

    # dry placement at row line 0 for pin columns and capacitor areas
    dry, blocked, right = [], [], 0.0
    for index, (name, elements, offset, well, space) in enumerate(ROWS):
        before = len(KEEPOUTS)
        pins, x_end = place_row(elements, offset, 0.0)
        blocked += [(index, box.left, box.right) for box in KEEPOUTS[before:]]
        dry.append(pins)
        right = max(right, x_end)
    layout.prune_cell(top.cell_index(), -1)
    cell_cache.clear()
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
    for index, (name, elements, offset, well, space) in enumerate(ROWS):
        y += space
        row_top = y + row_height(elements)
        pins, x_end = place_row(elements, offset, row_top)
        if well:
            rect("NWell", offset - 0.2, y - 0.7, x_end + 0.2, row_top + 0.2)
        if any(element.thick for element in elements):
            x = offset
            for element in elements:
                width = element.size()[0]
                if element.thick:
                    rect("ThickGateOx", x, y - 0.65, x + width, row_top + 0.05)
                x += width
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
    build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")
    if "--png" in sys.argv:
        render(sys.argv[sys.argv.index("--png") + 1])
