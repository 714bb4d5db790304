import os
import sys

import klayout.db as db

from kit import ROOT, TECH  # the kit's technology and PCells

OUTPUT = os.path.join(ROOT, "build/gds/cp.gds")

# LAYERS
GATPOLY = (5, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)

# GRID
TRACK_PITCH = 1.4
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.29
BUS_PITCH = 2.0
BUS_WIDTH = 0.8
ROW_GAP = 1.2  # gate pads to the first track, and last track to the next row

PORTS = ["UP", "UPB", "DN", "DNB", "OUT", "VDD", "VSS", "IB"]
# The switched cascode gates sit between quiet nets, away from OUT, from each other and from the logic inputs.
BUS_ORDER = ["VDD", "GP", "IB", "VBP", "np2a", "np2c", "np2", "OUT", "nn2", "nn2c", "VBN", "VCN", "GN", "VSS",
             "UP", "UPB", "DN", "DNB"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cp")
cell_cache = {}


def layer(spec):
    return layout.layer(*spec)


def rect(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in cell_cache:
        cell_cache[key] = layout.create_cell(name, "SG13_dev", params)
    return cell_cache[key]


def place(name, params, x, y, mirror=False):
    cell = pcell(name, params)
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def via(bottom, top_layer, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    if top_layer == "TopMetal1":
        params.update({"vt1_columns": columns, "vt1_rows": rows})
    place("via_stack", params, x, y)


# DEVICES
# Sizes as in the schematic. A device's frame is its PCell's: source strip at
# the left, drain strip at the right, gate contacted above the active area.

class Device:
    def __init__(self, kind, params, nets, width, height, strip_top, gate_x, left, right):
        self.kind, self.params, self.nets = kind, params, nets
        self.width, self.height = width, height
        self.strip_top, self.gate_x = strip_top, gate_x
        self.left, self.right = left, right


def mos(kind, w, l, drain, gate, source, jog):
    """A single-finger MOS. With jog, the gate's stub moves left of the source
    strip, because a short gate leaves no room for a third stub between the strips."""
    wu, lu = float(w), float(l)
    return Device(kind, {"w": f"{wu:g}u", "l": f"{lu:g}u", "ng": "1"},
                  {"S": source, "D": drain, "G": gate}, width=lu + 0.68, height=wu,
                  strip_top=wu, gate_x=0.34 + lu / 2, left=-0.75 if jog else 0.0, right=lu + 0.68)


def tap(kind, net):
    return Device(kind, {"w": "1u", "l": "1u"}, {"T": net}, 1.0, 1.0, 1.0, None, 0.0, 1.0)


def lv_pmos_source(drain, gate="VBP"):
    return mos("pmos", 6, 6, drain, gate, "VDD", jog=False)  # a quarter of psrc


def lv_nmos_sink(drain, gate="VBN"):
    return mos("nmos", 7, 14, drain, gate, "VSS", jog=False)  # a quarter of nsrc


def hv_pmos(drain, gate, source):
    return mos("pmosHV", 10, 0.45, drain, gate, source, jog=True)  # half of pcas


def hv_nmos(drain, gate, source):
    return mos("nmosHV", 10, 0.45, drain, gate, source, jog=True)  # half of ncas


# ROWS
# Bottom to top. Every terminal of a row rises on Metal2 to its net's Metal3
# track in the channel above that row, so no two rows share a channel.

pmos_dummy = lv_pmos_source("VDD", "VDD")
nmos_dummy = lv_nmos_sink("VSS", "VSS")

# sinks: C N N C C N N C, common centroid, a dummy at each end
sinks = [tap("ptap1", "VSS"), nmos_dummy]
for unit in "CNNCCNNC":
    sinks.append(lv_nmos_sink("nn2c" if unit == "C" else "nn2"))
sinks += [nmos_dummy, tap("ptap1", "VSS")]

# cascodes: C N N C, dummies tied to VSS
ncas = [tap("ptap1", "VSS"), hv_nmos("VSS", "VSS", "VSS")]
for unit in "CNNC":
    ncas.append(hv_nmos("VBN", "VCN", "nn2c") if unit == "C" else hv_nmos("OUT", "GN", "nn2"))
ncas += [hv_nmos("VSS", "VSS", "VSS"), tap("ptap1", "VSS")]

switch_n = [tap("ptap1", "VSS"),
            mos("nmos", 0.5, 0.13, "GP", "UP", "IB", jog=True),
            mos("nmos", 4, 0.13, "GN", "DN", "VCN", jog=True),
            mos("nmos", 1, 0.13, "GN", "DNB", "VSS", jog=True),
            tap("ptap1", "VSS")]

switch_p = [tap("ntap1", "VDD"),
            mos("pmos", 0.5, 0.13, "GP", "UPB", "IB", jog=True),
            mos("pmos", 0.5, 0.13, "GP", "UP", "VDD", jog=True),
            mos("pmos", 4, 0.13, "GN", "DNB", "VCN", jog=True),
            tap("ntap1", "VDD")]

# cascodes: A C P P C A, dummies tied to VDD
pcas_nets = {"A": ("VBP", "IB", "np2a"), "C": ("VCN", "IB", "np2c"), "P": ("OUT", "GP", "np2")}
pcas = [tap("ntap1", "VDD"), hv_pmos("VDD", "VDD", "VDD")]
pcas += [hv_pmos(*pcas_nets[unit]) for unit in "ACPPCA"]
pcas += [hv_pmos("VDD", "VDD", "VDD"), tap("ntap1", "VDD")]

# sources: A C P P C A A C P P C A, common centroid
source_drain = {"A": "np2a", "C": "np2c", "P": "np2"}
sources = [tap("ntap1", "VDD"), pmos_dummy]
sources += [lv_pmos_source(source_drain[unit]) for unit in "ACPPCAACPPCA"]
sources += [pmos_dummy, tap("ntap1", "VDD")]

DEVICE_GAP = 1.0
TAP_GAP = 2.0  # keeps taps clear of the thick-oxide rows
STRIP_DROP = 3.2  # tap strip below a row, 1.5 um of nBuLay space to the row's taps


def terminals(device):
    """(net, x, y of the via to Metal2) in the device frame."""
    if device.kind in ("ptap1", "ntap1"):
        return [(device.nets["T"], 0.5, 0.5)]
    top_y = device.strip_top
    strip_via_y = top_y - 0.45 if device.height >= 1 else top_y / 2
    gate_stub = device.gate_x if device.left == 0 else device.left
    return [(device.nets["S"], 0.15, strip_via_y), (device.nets["D"], device.width - 0.15, strip_via_y),
            (device.nets["G"], gate_stub, top_y + 0.51)]


def draw_gate(device, x, y):
    """Poly contact above the active area, and a Metal1 jog to the gate's stub."""
    top_y = y + device.strip_top
    gate_x = x + device.gate_x
    contact_y = top_y + 0.51
    via("GatPoly", "Metal1", gate_x, contact_y)
    rect(GATPOLY, gate_x - 0.065, top_y + 0.1, gate_x + 0.065, contact_y)
    stub_x = x + (device.gate_x if device.left == 0 else device.left)
    rect(METAL1, min(gate_x, stub_x) - 0.25, contact_y - 0.13, max(gate_x, stub_x) + 0.25, contact_y + 0.13)


def row_length(devices):
    x = 0.0
    for index, device in enumerate(devices):
        following = devices[index + 1] if index + 1 < len(devices) else None
        near_tap = device.kind in ("ptap1", "ntap1") or (following is not None and following.kind in ("ptap1", "ntap1"))
        x += device.right - device.left + (TAP_GAP if near_tap else DEVICE_GAP)
    return x - TAP_GAP


def draw_row(devices, x0, y, strip_kind):
    """Places a row from x0 at height y over a tap strip; returns its stubs, right end, top and MOS boxes."""
    x = x0
    stubs, boxes = [], []
    row_top = y
    for index, device in enumerate(devices):
        x -= device.left
        place(device.kind, device.params, x, y)
        is_tap = device.kind in ("ptap1", "ntap1")
        if is_tap:
            rect(METAL1, x + 0.08, y + 0.08, x + 0.92, y + 0.92)
        else:
            draw_gate(device, x, y)
            boxes.append((x, y, x + device.width, y + device.height))
        for number, (net, tx, ty) in enumerate(terminals(device)):
            stubs.append((net, x + tx, y + ty))
            rows = 2 if (is_tap or number < 2) and device.height >= 1 else 1
            via("Metal1", "Metal2", x + tx, y + ty, 1, rows)
        row_top = max(row_top, y + device.height + (0.8 if not is_tap else 0.0))
        following = devices[index + 1] if index + 1 < len(devices) else None
        near_tap = is_tap or (following is not None and following.kind in ("ptap1", "ntap1"))
        x += device.right + (TAP_GAP if near_tap else DEVICE_GAP)

    # Latch-up: a tap strip under the whole row keeps every active area within
    # 20 um of a tie; it joins the first tap of the row on Metal1.
    length = x - TAP_GAP - x0
    place(strip_kind, {"w": f"{length:g}u", "l": "1u"}, x0, y - STRIP_DROP)
    rect(METAL1, x0 + 0.08, y - STRIP_DROP + 0.08, x0 + length - 0.08, y - STRIP_DROP + 0.92)
    rect(METAL1, x0 + 0.08, y - STRIP_DROP + 0.5, x0 + 0.92, y + 0.5)
    return stubs, x, row_top, boxes


def draw_channel(stubs, y0, plates=()):
    """Metal3 tracks above a row, one a net, and Metal2 stubs up to them.

    plates are (net, x) that reach their track on their own metal."""
    used = [net for net in BUS_ORDER if any(s[0] == net for s in stubs) or any(p[0] == net for p in plates)]
    track_y = {net: y0 + ROW_GAP + i * TRACK_PITCH for i, net in enumerate(used)}
    for net, x, y in stubs:
        ty = track_y[net]
        rect(METAL2, x - STUB_WIDTH / 2, y - 0.1, x + STUB_WIDTH / 2, ty + 0.15)
        via("Metal2", "Metal3", x, ty)
    tracks = []
    for net in used:
        xs = [x for n, x, _ in stubs if n == net] + [x for n, x in plates if n == net]
        tracks.append((net, min(xs) - 1.2, track_y[net]))
    top_y = y0 + ROW_GAP + max(len(used) - 1, 0) * TRACK_PITCH + ROW_GAP
    return tracks, track_y, top_y


# CAPACITORS AND RESISTORS (bottom row)
all_tracks = []
cap_size = 30.0
cap_plates = []
x = 0.0
for top_net, bottom_net in [("IB", "VDD"), ("VCN", "VSS")]:
    place("cmim", {"w": f"{cap_size:g}u", "l": f"{cap_size:g}u"}, x, 0.0)
    cap_plates.append((bottom_net, x + 6.0, "Metal5"))
    cap_plates.append((top_net, x + 20.0, "TopMetal1"))
    x += cap_size + 6.0

# resistors, mirrored so that their terminals face the channel above
resistor_stubs = []
res_x = x + 4.0
resistors_top = 0.0
for first, second, params in [("VBP", "IB", {"w": "0.5u", "l": "23.5u", "b": "5", "ps": "0.18u"}),
                              ("VCN", "VBN", {"w": "0.5u", "l": "25.6u", "b": "7", "ps": "0.18u"})]:
    cell = pcell("rppd", params)
    box = cell.dbbox()
    origin_y = box.height() + 2.0 + box.bottom
    origin_x = res_x - box.left
    place("rppd", params, origin_x, origin_y, mirror=True)
    pins = []
    found = cell.begin_shapes_rec(layer((8, 2)))
    while not found.at_end():
        pins.append(found.shape().dbbox().transformed(found.dtrans()))
        found.next()
    pins.sort(key=lambda pin: pin.center().x)
    for net, pin in zip((first, second), pins):
        px, py = origin_x + pin.center().x, origin_y - pin.center().y
        via("Metal1", "Metal2", px, py)
        resistor_stubs.append((net, px, py))
    resistors_top = max(resistors_top, origin_y - box.bottom)
    res_x += box.width() + 4.0

# substrate taps beside the resistors
for tx in (x, res_x):
    place("ptap1", {"w": "1u", "l": "1u"}, tx, 10.0)
    rect(METAL1, tx + 0.08, 10.08, tx + 0.92, 10.92)
    via("Metal1", "Metal2", tx + 0.5, 10.5, 1, 2)
    resistor_stubs.append(("VSS", tx + 0.5, 10.5))
right_edge = res_x + 2.0

# The MIM plates reach their tracks on Metal5 (bottom plate) and TopMetal1 (top plate).
bottom_row_top = max(cap_size + 0.6, resistors_top)
tracks, track_y, y = draw_channel(resistor_stubs, bottom_row_top, [(n, px) for n, px, _ in cap_plates])
all_tracks += tracks
for net, px, plate in cap_plates:
    ty = track_y[net]
    if plate == "Metal5":
        rect(METAL5, px - 1.0, cap_size, px + 1.0, ty + 0.6)
        via("Metal3", "Metal5", px, ty, 2, 2)
    else:
        rect(TOP_METAL1, px - 1.2, cap_size - 2.0, px + 1.2, ty + 1.1)
        via("Metal3", "TopMetal1", px, ty, 2, 2)

# DEVICE ROWS
nwell_rows = ("switch_p", "pcas", "sources")
thick_rows = ("ncas", "pcas")
extent = {}
rows = [("sinks", sinks), ("ncas", ncas), ("switch_n", switch_n),
        ("switch_p", switch_p), ("pcas", pcas), ("sources", sources)]

# Rows are right-aligned, so that short rows sit beside the bus and their
# tracks stay short.
rows_right = max(row_length(devices) for _, devices in rows)
for name, devices in rows:
    y += STRIP_DROP + 1.0
    strip = "ntap1" if name in nwell_rows else "ptap1"
    stubs, row_right, row_top, boxes = draw_row(devices, rows_right - row_length(devices), y, strip)
    right_edge = max(right_edge, row_right)
    extent[name] = (boxes, y, row_top, row_right)
    tracks, _, y_next = draw_channel(stubs, row_top)
    all_tracks += tracks
    y = y_next

# WELLS AND THICK OXIDE
nwell_bottom = extent["switch_p"][1] - STRIP_DROP - 1.0
nwell_top = extent["sources"][2] + 0.5
nwell_left = min(extent[name][0][0][0] for name in nwell_rows) - 4.0
nwell_right = max(extent[name][3] for name in nwell_rows) + 0.5
rect(NWELL, nwell_left, nwell_bottom, nwell_right, nwell_top)
for name in thick_rows:
    boxes, row_y, row_top, _ = extent[name]
    rect(THICK_OXIDE, boxes[0][0] - 0.9, row_y - 0.9, boxes[-1][2] + 0.9, row_top + 0.2)

# BUS
# One Metal4 column a net at the right; every track runs to its net's column.
bus_x0 = right_edge + 3.0
nets = [net for net in BUS_ORDER if any(t[0] == net for t in all_tracks)]
column_x = {net: bus_x0 + i * BUS_PITCH for i, net in enumerate(nets)}
for net in nets:
    ys = [ty for n, _, ty in all_tracks if n == net]
    cx = column_x[net]
    rect(METAL4, cx - BUS_WIDTH / 2, min(ys) - 0.5, cx + BUS_WIDTH / 2, max(ys) + 2.5)
for net, start, ty in all_tracks:
    cx = column_x[net]
    rect(METAL3, start, ty - TRACK_WIDTH / 2, cx + 0.4, ty + TRACK_WIDTH / 2)
    via("Metal3", "Metal4", cx, ty, 1, 1)

# PORT LABELS
for net in PORTS:
    cx = column_x[net]
    upper = max(ty for n, _, ty in all_tracks if n == net) + 2.5
    rect(METAL4_PIN, cx - BUS_WIDTH / 2, upper - 2.0, cx + BUS_WIDTH / 2, upper)
    top.shapes(layer(METAL4_TEXT)).insert(db.DText(net, db.DTrans(db.DVector(cx, upper - 1.0))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")

# PICTURE
if "--png" in sys.argv:
    import klayout.lay as lay
    picture = sys.argv[sys.argv.index("--png") + 1]
    view = lay.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(os.path.join(TECH, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image_with_options(picture, 900, 720, 1, 2, 0, db.DBox(), False)
    print(f"wrote {picture}")
