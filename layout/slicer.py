import os
import sys

import klayout.db as db

from kit import ROOT, TECH  # the kit's technology and PCells

OUTPUT = os.path.join(ROOT, "build/gds/slicer.gds")
PORTS = ["IN", "OUT", "VDDH", "VDD", "VSS", "IB"]

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Via1": (19, 0),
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
ROW_GAP = 3.0  # least space between rows, for 1.8 um between wells of different nets

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("slicer")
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

    def __init__(self, name, kind, drain, gate, source, w, l):
        self.name, self.kind = name, kind
        self.nets = (drain, gate, source)
        self.w, self.l = w, l

    def size(self):
        return self.margin + self.gate_column + 0.68 + self.l + 0.4, self.w + 0.6

    def place(self, x0, row_top):
        drain, gate, source = self.nets
        active_left = x0 + self.margin + self.gate_column
        active_top = row_top - 0.6
        cell = pcell(self.kind, active_left, active_top - self.w, w=f"{self.w:g}u", l=f"{self.l:g}u", ng=1)
        origin = db.DVector(active_left, active_top - self.w)
        strips = [box.moved(origin) for box in boxes(cell, "Metal1")]
        finger = boxes(cell, "GatPoly")[0].moved(origin)
        pins = [(source, strips[0].center().x, active_top - 0.15, "Metal1"),
                (drain, strips[1].center().x, active_top - 0.15, "Metal1")]

        # gate contact on a poly head above the active
        column = active_left - self.gate_column
        centre = finger.center().x
        rect("GatPoly", min(finger.left, centre - 0.15), active_top + 0.10, max(finger.right, centre + 0.15), active_top + 0.51)
        rect("GatPoly", finger.left, active_top, finger.right, active_top + 0.2)
        square("Cont", centre, active_top + 0.36, 0.16)
        rect("Metal1", column - PAD / 2, active_top + 0.23, centre + 0.13, active_top + 0.49)
        pins.append((gate, column, active_top + 0.36, "Metal1"))
        return pins


class Tap:
    def __init__(self, kind, net, height=1.0):
        self.kind, self.net, self.height = kind, net, height

    def size(self):
        return 1.0 + 2 * 0.6, self.height + 0.6

    def place(self, x0, row_top):
        pcell(self.kind, x0 + 0.6, row_top - 0.6 - self.height, w="1u", l=f"{self.height:g}u")
        return [(self.net, x0 + 1.1, row_top - 0.75, "Metal1")]


class Resistor:
    # A serpentine of b + 1 strips, so its ends sit at opposite corners. The lower end
    # leaves on a Metal1 jog to its own stub beside the body.
    def __init__(self, name, lower, upper, length, bends):
        self.name, self.nets = name, (lower, upper)
        self.params = {"w": "0.5u", "l": f"{length:g}u", "b": bends, "ps": "0.18u"}
        probe = layout.create_cell("rhigh", "SG13_dev", {key: str(value) for key, value in self.params.items()})
        self.box = probe.dbbox()
        self.pins = sorted((box.center() for box in boxes(probe, "Metal1.pin")), key=lambda point: point.y)
        layout.delete_cell(probe.cell_index())

    def size(self):
        return 1.1 + self.box.width() + 0.6, self.box.height() + 0.4

    def place(self, x0, row_top):
        box = self.box
        left = x0 + 1.1 - box.left
        bottom = row_top - 0.2 - box.top
        pcell("rhigh", left, bottom, **self.params)
        lower, upper = (db.DPoint(left + point.x, bottom + point.y) for point in self.pins)
        rect("Metal1", left - 0.8 - PAD / 2, lower.y - 0.13, lower.x + 0.23, lower.y + 0.13)
        return [(self.nets[0], left - 0.8, lower.y, "Metal1"), (self.nets[1], upper.x, upper.y, "Metal1")]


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


class Group:
    """Elements that share a well or thick oxide; both are drawn over the whole group."""

    def __init__(self, elements, well=False, thick=False):
        self.elements, self.well, self.thick = elements, well, thick

    def size(self):
        return sum(element.size()[0] for element in self.elements), max(element.size()[1] for element in self.elements)

    def place(self, x0, row_top):
        pins, x = [], x0
        for element in self.elements:
            pins += element.place(x, row_top)
            x += element.size()[0]
        height = self.size()[1]
        if self.well:
            rect("NWell", x0 - 0.2, row_top - height - 0.7, x + 0.4, row_top + 0.2)
        if self.thick:
            rect("ThickGateOx", x0 - 0.2, row_top - height - 0.7, x + 0.4, row_top + 0.4)
        return pins


# ROUTER
# Each row hands its pins up to the channel above it. There every net runs on a Metal3 track,
# and nets whose spans do not overlap share a track height, so a channel is only as tall as
# its busiest column. A net that reaches several channels is joined by one Metal4 link at its
# own column. Metal2 stubs, Metal3 tracks and Metal4 links never cross on one layer.
# X and the inverter outputs keep an empty height beside them and 2 um of link spacing.
QUIET = ["X", "Y1", "Y2", "Y3"]
QUIET_SPACING = 2.0
SUPPLIES = ["VSS", "RAIL", "VDDH", "VDD"]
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
    ranked = sorted(spans, key=lambda name: (name not in QUIET, -len(spans[name]), name))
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
                spacing = QUIET_SPACING if net in QUIET or other in QUIET else PITCH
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


def pack(intervals, below=()):
    """intervals: {net: (low, high)} in one channel; below: (lower, upper) pairs of nets whose
    stubs meet from either side of the channel; returns {net: height index}."""
    taken = {}  # height: [(low, high, net)]

    def clear(height, low, high, margin):
        return all(high + margin <= other_low or low - margin >= other_high for other_low, other_high, _ in taken.get(height, []))

    def quiet_beside(height, low, high):
        return any(net in QUIET and not (high + 1.0 <= other_low or low - 1.0 >= other_high)
                   for level in (height - 1, height + 1) for other_low, other_high, net in taken.get(level, []))

    order = [net for net in SUPPLIES if net in intervals] + [net for net in QUIET if net in intervals]
    order += sorted(set(intervals) - set(order), key=lambda name: (intervals[name][0], name))
    heights = {}
    while order:
        ready = [net for net in order if all(lower in heights for lower, upper in below if upper == net)]
        if not ready:
            raise RuntimeError(f"stubs cross both ways among {order}")
        net = ready[0]
        order.remove(net)
        low, high = intervals[net]
        height = max([heights[lower] + 1 for lower, upper in below if upper == net], default=0)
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
def hv_n(name, d, g, s, w, l):
    return Mos(name, "nmosHV", d, g, s, w, l)


def hv_p(name, d, g, s, w, l):
    return Mos(name, "pmosHV", d, g, s, w, l)


def ptap():
    return Tap("ptap1", "VSS")


def ntap(net):
    return Tap("ntap1", net)


# coupling and the T network side by side, the rail capacitor at the far end
passives = [Gap(1.0), Capacitor("XCin", "X", "IN", 26), Resistor("XRbias2", "X", "FBMID", 30, 4),
            Capacitor("XCbias", "FBMID", "VSS", 8.5), Resistor("XRbias1", "FBMID", "FB", 21.5, 4), Gap(1.0),
            Capacitor("XCrail", "RAIL", "VSS", 30)]

# replica and first stage NMOS in ABBA, then the second stage, the shifter inputs and the
# output driver's thin-oxide NMOS
nmos = [Group([ptap(), hv_n("XMnf1", "FB", "X", "VSS", 1.5, 2), hv_n("XMn1a", "Y1", "X", "VSS", 1.5, 2),
               hv_n("XMn1b", "Y1", "X", "VSS", 1.5, 2), hv_n("XMnf2", "FB", "X", "VSS", 1.5, 2),
               hv_n("XMn2", "Y2", "Y1", "VSS", 0.3, 0.45), hv_n("XMn3", "Y3", "Y2", "VSS", 0.3, 0.45),
               hv_n("XMsha", "SHA", "Y2", "VSS", 0.6, 0.45), hv_n("XMshb", "SHB", "Y3", "VSS", 0.6, 0.45),
               hv_n("XMclampn", "CLAMP", "CLAMP", "VSS", 0.3, 0.45), ptap()], thick=True),
        Gap(1.0), Group([Mos("XMon", "nmos", "OUT", "SHA", "VSS", 0.5, 0.13), ptap()])]

# replica and first stage PMOS in ABA on RAIL's well, centred over the NMOS, and the second
# stage over its NMOS; then the bias mirror on VDDH's well
PMOS_OFFSET = 3.79
pmos = [Group([ntap("RAIL"), hv_p("XMpf1", "FB", "X", "RAIL", 6, 0.8), hv_p("XMp1", "Y1", "X", "RAIL", 4, 0.8),
               hv_p("XMpf2", "FB", "X", "RAIL", 6, 0.8), ntap("RAIL"), Gap(1.59),
               hv_p("XMp2", "Y2", "Y1", "RAIL", 0.6, 0.4), hv_p("XMp3", "Y3", "Y2", "RAIL", 0.6, 0.4),
               hv_p("XMclampp", "CLAMP", "CLAMP", "RAIL", 0.6, 0.4), ntap("RAIL")], well=True, thick=True),
        Gap(2.5),
        Group([ntap("VDDH"), hv_p("XMbias", "IB", "IB", "VDDH", 2, 2), hv_p("XMsup1", "RAIL", "IB", "VDDH", 2, 2),
               hv_p("XMsup2", "RAIL", "IB", "VDDH", 2, 2), ntap("VDDH")], well=True, thick=True)]

# latch and output PMOS on VDD, with the latch capacitors
latch = [Group([ntap("VDD"), Mos("XMsla", "pmos", "SHA", "SHB", "VDD", 0.3, 0.5),
                Mos("XMslb", "pmos", "SHB", "SHA", "VDD", 0.3, 0.5),
                Mos("XMop", "pmos", "OUT", "SHA", "VDD", 1, 0.13), ntap("VDD")], well=True),
         Gap(1.0), Capacitor("XCsha", "SHA", "VSS", 3), Capacitor("XCshb", "SHB", "VSS", 3)]

# name, elements, x offset, and the channel of its pins: the one above the row, or with "down"
# the one below, which the PMOS of the first and second stages share with their NMOS, so that
# Y1, Y2 and Y3 stay a few microns long
ROWS = [("passives", passives, 0.0, "up"), ("nmos", nmos, 0.0, "up"), ("pmos", pmos, PMOS_OFFSET, "down"),
        ("latch", latch, 0.0, "up")]


def channel_of(index):
    return index - 1 if ROWS[index][3] == "down" else index


def build():
    global top
    real, top = top, layout.create_cell("scratch")

    # dry placement at row line 0 for pin columns and capacitor areas
    dry, blocked, right = [], [], 0.0
    for index, (name, elements, offset, _) in enumerate(ROWS):
        before = len(KEEPOUTS)
        pins, x_end = place_row(elements, offset, 0.0)
        blocked += [(channel_of(index), box.left, box.right) for box in KEEPOUTS[before:]]
        dry.append(pins)
        right = max(right, x_end)
    layout.prune_cell(top.cell_index(), -1)
    KEEPOUTS.clear()
    top = real
    left_edge, right_edge = -1.0, right + 1.0

    spans = {}
    for index, pins in enumerate(dry):
        for net, x, _, _ in pins:
            spans.setdefault(net, {}).setdefault(channel_of(index), []).append(x)
    links = choose_links(spans, blocked, left_edge, right_edge)
    labels = {}
    for port in PORTS:
        index = min(spans[port])
        centre = sum(spans[port][index]) / len(spans[port][index])
        edge = left_edge if centre - left_edge < right_edge - centre else right_edge
        spans[port][index].append(edge)
        labels[port] = (index, edge)
    # an up stub that passes a down stub of another net must end on a lower track
    heights = []
    for index in range(len(ROWS)):
        intervals = {net: track_span(by_channel[index] + ([links[net]] if net in links else []))
                     for net, by_channel in spans.items() if index in by_channel}
        rising = dry[index] if ROWS[index][3] == "up" else []
        falling = dry[index + 1] if index + 1 < len(ROWS) and ROWS[index + 1][3] == "down" else []
        below = {(up[0], down[0]) for up in rising for down in falling
                 if up[0] != down[0] and abs(up[1] - down[1]) < STUB + 0.22}
        heights.append(pack(intervals, below))

    # rows and channels bottom up; stubs of one net closer than a via's spacing share a via
    y, track_y, vias = 0.0, {}, {}
    for index, (name, elements, offset, direction) in enumerate(ROWS):
        row_top = y + row_height(elements)
        if direction == "down":
            # drawn upside down in its own cell, so that the pins face the channel below
            real, top = top, layout.create_cell(f"slicer_{name}")
            pins, x_end = place_row(elements, offset, 0.0)
            top, row = real, top
            top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, y))))
            pins = [(net, x, y - pin_y, layer) for net, x, pin_y, layer in pins]
        else:
            pins, x_end = place_row(elements, offset, row_top)
        for net, height in heights[index].items():
            track_y[(net, index)] = row_top + 0.8 + height * PITCH
        for net, x, pin_y, layer in pins:
            if layer == "Metal1":
                reach = (0.35, PAD / 2) if direction == "up" else (PAD / 2, 0.35)
                rect("Metal1", x - PAD / 2, pin_y - reach[0], x + PAD / 2, pin_y + reach[1])
                square("Via1", x, pin_y, VIA)
            ty = track_y[(net, channel_of(index))]
            rect("Metal2", x - STUB / 2, min(pin_y, ty) - 0.15, x + STUB / 2, max(pin_y, ty) + 0.15)
            near = [other for other in vias.get((net, ty), []) if abs(other - x) < VIA + 0.22 + 0.01]
            if near:
                rect("Metal2", min(x, near[0]) - STUB / 2, ty - 0.15, max(x, near[0]) + STUB / 2, ty + 0.15)
            else:
                square("Via2", x, ty, VIA)
                vias.setdefault((net, ty), []).append(x)
        used = max(heights[index].values()) + 1 if heights[index] else 0
        y = row_top + max(0.8 + used * PITCH + 0.2, ROW_GAP)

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
    return dry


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
    dry = build()
    if "-v" in sys.argv:
        for (name, *_), pins in zip(ROWS, dry):
            print(name, [(net, round(x, 2)) for net, x, _, _ in pins])
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")
    if "--png" in sys.argv:
        render(sys.argv[sys.argv.index("--png") + 1])
