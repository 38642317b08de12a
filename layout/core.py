"""Layout of the core (preamplifier, shaper and injector) as one cell.

Run by $PYTHON_EXE from the project's root. Writes build/layout/core.gds."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

LAYERS = {
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nwell": (64, 20), "m1.label": (68, 5), "m2.label": (69, 5), "m2.pin": (69, 16),
}

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# routing grid, um
WELL_GAP = 0.3       # between pfets of one well, bridged by nwell
CELL_GAP = 1.4        # nwell spacing of 1.27 between wells of different nets, and MIM bottom plates
TRACK_PITCH = 0.4     # m1 tracks of 0.14 with via pads of 0.26
TRACK_WIDTH = 0.14
DROP_WIDTH = 0.14
SPINE_PITCH = 0.5
CHANNEL_MARGIN = 1.0
GROUP_GAP = 0.4       # between the tracks of the row under a channel and of the row over it


class Device:
    """One instance of a kit device, with the net on each terminal."""

    def __init__(self, name, model, w, l, **nets):
        self.name = name
        self.model = model
        self.w = w
        self.l = l
        self.nets = nets

    @property
    def cell_name(self):
        size = f"w{self.w:g}_l{self.l:g}".replace(".", "p")
        return f"{self.model.replace('sky130_fd_pr__', '')}_{size}"


def mos(name, model, w, l, d, g, s, b):
    return Device(name, model, w, l, d=d, g=g, s=s, b=b)


def mim(name, w, l, top, bottom):
    return Device(name, MIM, w, l, top=top, bottom=bottom)


# device cells

def make_device_cells(devices):
    """Draws every size once with the kit's own generators in Magic."""
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    sizes = {}
    for device in devices:
        sizes.setdefault(device.cell_name, device)
    script = []
    for cell_name, device in sorted(sizes.items()):
        script += [
            f"load {cell_name}",
            f"set p [sky130::{device.model}_defaults]",
            f"dict set p w {device.w}",
            f"dict set p l {device.l}",
            f"sky130::{device.model}_draw $p",
            f"save {cell_name}",
            f"gds write {cell_name}.gds",
        ]
    script.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "devices.tcl"],
        cwd=folder, capture_output=True, text=True, timeout=600)
    missing = [name for name in sizes if not (folder / f"{name}.gds").exists()]
    if result.returncode != 0 or missing:
        sys.exit(f"magic failed to draw {missing or 'the devices'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: folder / f"{name}.gds" for name in sizes}


def boxes(layout, cell, layer):
    index = layout.layer(*LAYERS[layer])
    return [shape.dbox for shape in cell.shapes(index).each() if not shape.is_text()]


def mos_terminals(layout, cell):
    """Source and drain pads, the top gate strip and the guard ring's top edge of a one-finger device."""
    metal = boxes(layout, cell, "m1")
    centre = [box for box in metal if box.center().y == 0]
    source = min(centre, key=lambda box: box.center().x)
    drain = max(centre, key=lambda box: box.center().x)
    gate = max(metal, key=lambda box: box.center().y)
    gate_bottom = min(metal, key=lambda box: box.center().y)
    ring = max(boxes(layout, cell, "li"), key=lambda box: box.top)
    return {"s": source, "d": drain, "g": gate, "g_bottom": gate_bottom, "ring": ring}


# drawing

class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.14, y - 0.165, x + 0.14, y + 0.165)
        self.box("m2", x - 0.14, y - 0.165, x + 0.14, y + 0.165)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def mcon(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("m1", x - 0.14, y - 0.165, x + 0.14, y + 0.165)

    def vertical(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def horizontal(self, layer, y, x0, x1, width):
        self.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*LAYERS[layer + ".label"])).insert(db.DText(text, db.DTrans(x, y)))


# placement and wiring
#
# Devices sit in rows. Each row sends the nets of its sources, drains and MIM bottom plates
# down into the channel below it, and those of its gates, bodies and MIM top plates up into
# the channel above it. A channel holds one m1 track a net for the row under it and one for
# the row over it, and m2 drops meet them through a via. A net with more than one track, and
# every port, gets an m2 spine at the left edge that joins its tracks.

DOWN = ("s", "d", "bottom")
UP = ("g", "b", "top")


class Pin:
    def __init__(self, net, x, y, direction):
        self.net = net
        self.x = x
        self.y = y
        self.direction = direction


def gap(left, right):
    """Space between two device cells' boxes: wells of one net merge, other wells keep 1.27 um."""
    if MIM in (left.model, right.model):
        return CELL_GAP
    left_p = left.model != NMOS
    right_p = right.model != NMOS
    if left_p and right_p:
        return WELL_GAP if left.nets["b"] == right.nets["b"] else CELL_GAP
    if not left_p and not right_p:
        return 0.38
    return 0.4


def place_row(drawing, cells, row, x0, y0):
    """Places a row's devices from x0 with their bottoms on y0; returns its pins and height."""
    layout = drawing.layout
    pins = []
    x = x0
    height = 0.0
    for index, device in enumerate(row):
        cell = cells[device.cell_name]
        bbox = cell.dbbox()
        if index > 0:
            space = gap(row[index - 1], device)
            if space == WELL_GAP:
                low = max(y0, previous_bottom)
                high = min(y0 + bbox.height(), previous_top)
                drawing.box("nwell", x - 0.1, low, x + space + 0.1, high)
            x += space
        previous_bottom, previous_top = y0, y0 + bbox.height()
        origin = db.DVector(x - bbox.left, y0 - bbox.bottom)
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))
        if device.model == MIM:
            pins += mim_pins(drawing, cell, device, origin)
        else:
            pins += mos_pins(drawing, cell, device, origin)
        x += bbox.width()
        height = max(height, bbox.height())
    return pins, height


def mos_pins(drawing, cell, device, origin):
    terminals = mos_terminals(drawing.layout, cell)
    pins = []
    for terminal in ("s", "d"):
        pad = terminals[terminal].moved(origin)
        drawing.via1(pad.center().x, pad.center().y)
        pins.append(Pin(device.nets[terminal], pad.center().x, pad.center().y, "down"))
    gate = terminals["g"].moved(origin)
    gate_y = gate.bottom + 0.16
    drawing.via1(gate.center().x, gate_y)
    pins.append(Pin(device.nets["g"], gate.center().x, gate_y, "up"))
    # the unused lower gate contact of a short device is under the metal's minimum area
    strip = terminals["g_bottom"].moved(origin)
    if strip.area() < 0.09:
        drawing.box("m1", strip.left, strip.top - 0.32, strip.right, strip.top)
    ring = terminals["ring"].moved(origin)
    body_x = ring.left + 0.45
    drawing.mcon(body_x, ring.center().y)
    drawing.via1(body_x, ring.center().y)
    pins.append(Pin(device.nets["b"], body_x, ring.center().y, "up"))
    return pins


def mim_pins(drawing, cell, device, origin):
    plate = max(boxes(drawing.layout, cell, "m3"), key=lambda box: box.area()).moved(origin)
    contact = min(boxes(drawing.layout, cell, "m4"), key=lambda box: box.center().x).moved(origin)
    # top plate: its m4 contact carried up and down to m2 where no m3 comes near the plate
    top_y = plate.top + 1.7
    top_x = contact.center().x
    drawing.box("m4", top_x - 0.165, contact.top - 0.1, top_x + 0.165, top_y + 0.165)
    drawing.via3(top_x, top_y)
    drawing.via2(top_x, top_y)
    # bottom plate: m3 tab below the plate
    bottom_x = plate.left + 0.4
    bottom_y = plate.bottom - 0.3
    drawing.box("m3", bottom_x - 0.25, bottom_y - 0.25, bottom_x + 0.25, plate.bottom)
    drawing.via2(bottom_x, bottom_y)
    return [Pin(device.nets["top"], top_x, top_y, "up"),
            Pin(device.nets["bottom"], bottom_x, bottom_y, "down")]


def build(name, rows, ports):
    """Draws rows of devices with their channels and spines into a cell called name."""
    layout = db.Layout()
    layout.dbu = 0.001
    devices = [device for row in rows for device in row]
    files = make_device_cells(devices)
    for path in files.values():
        layout.read(str(path))
    cells = {cell_name: layout.cell(cell_name) for cell_name in files}
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)

    x0 = CHANNEL_MARGIN

    # channel heights follow from the nets of the rows on each side
    down_nets = [sorted({device.nets[key] for device in row for key in DOWN if key in device.nets}) for row in rows]
    up_nets = [sorted({device.nets[key] for device in row for key in UP if key in device.nets}) for row in rows]

    tracks = {}       # net -> list of track y
    y = 0.0
    pins_by_row = []
    for index, row in enumerate(rows):
        # channel below this row: tracks of the row below going up, then of this row going down
        from_below = up_nets[index - 1] if index > 0 else []
        from_above = down_nets[index]
        y += CHANNEL_MARGIN
        below_y = {}
        for net in from_below:
            below_y[net] = y
            tracks.setdefault(net, []).append(y)
            y += TRACK_PITCH
        y += GROUP_GAP
        above_y = {}
        for net in from_above:
            above_y[net] = y
            tracks.setdefault(net, []).append(y)
            y += TRACK_PITCH
        y += CHANNEL_MARGIN
        pins, height = place_row(drawing, cells, row, x0, y)
        pins_by_row.append((pins, below_y, above_y))
        y += height
    # top channel for the last row's upward nets
    y += CHANNEL_MARGIN
    last_up = {}
    for net in up_nets[-1]:
        last_up[net] = y
        tracks.setdefault(net, []).append(y)
        y += TRACK_PITCH
    y += CHANNEL_MARGIN

    # drops from each pin to its track
    track_extent = {}
    drops = []        # (x, low y, high y) of every m2 drop
    for index, (pins, below_y, above_y) in enumerate(pins_by_row):
        upper = pins_by_row[index + 1][1] if index + 1 < len(pins_by_row) else last_up
        for pin in pins:
            target = above_y[pin.net] if pin.direction == "down" else upper[pin.net]
            drawing.vertical("m2", pin.x, pin.y, target, DROP_WIDTH)
            drawing.via1(pin.x, target)
            drops.append((pin.x, min(pin.y, target) - 0.45, max(pin.y, target) + 0.45))
            extent = track_extent.setdefault((pin.net, target), [pin.x, pin.x])
            extent[0] = min(extent[0], pin.x)
            extent[1] = max(extent[1], pin.x)

    # spines: an m2 line for each net with several tracks, at the free place nearest its pins
    spines = {}
    taken = list(drops)
    order = sorted((net for net in tracks if len(tracks[net]) > 1), key=lambda net: -len(tracks[net]))
    for net in order:
        low = min(tracks[net]) - 0.45
        high = max(tracks[net]) + 0.45
        pins_x = [x for (name, _), extent in track_extent.items() if name == net for x in extent]
        centre = round(sum(pins_x) / len(pins_x), 2)
        blocked = [x for x, y0, y1 in taken if y0 < high and y1 > low]
        step = 0
        while True:
            candidate = centre + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1) if step else centre
            if candidate > x0 and all(abs(candidate - x) >= SPINE_PITCH for x in blocked):
                break
            step += 1
        spines[net] = candidate
        taken.append((candidate, low, high))
    for (net, track_y), (left, right) in track_extent.items():
        if net in spines:
            left = min(left, spines[net])
            right = max(right, spines[net])
            drawing.via1(spines[net], track_y)
        drawing.horizontal("m1", track_y, left - 0.13, right + 0.13, TRACK_WIDTH)
    for net, x in spines.items():
        drawing.vertical("m2", x, min(tracks[net]) - 0.16, max(tracks[net]) + 0.16, DROP_WIDTH)
    labelled = set()
    for (net, track_y), (left, right) in sorted(track_extent.items()):
        if net in ports and net not in labelled:
            drawing.label("m1", left, track_y, net)
            labelled.add(net)
    missing = set(ports) - labelled
    if missing:
        sys.exit(f"ports with no pin in {name}: {sorted(missing)}")
    return layout, top


# blocks
# nets of the core's ports and the nets between its blocks keep their names, the rest are
# prefixed with their block

CORE_PORTS = ["vdd", "vss", "en", "in", "shp", "strobe", "vinj_lo", "vinj_hi",
              "ib_pre", "ib_cas", "ib_shp", "ib_fb", "ref_shp"]
SHARED = set(CORE_PORTS) | {"pre"}


def local(block):
    return lambda net: net if net in SHARED else f"{block}.{net}"


def rows_of(devices, width):
    """Fills rows left to right up to width, in the order given."""
    rows, row, used = [], [], 0.0
    for device in devices:
        size = device.w if device.model == MIM else device.l
        span = size + 2.5 + CELL_GAP
        if row and used + span > width:
            rows.append(row)
            row, used = [], 0.0
        row.append(device)
        used += span
    if row:
        rows.append(row)
    return rows


def cut_driver(n, ramp, middle, cut, names):
    """A filter timer's sleep discharge, latch and the two inverters that drive its bypasses."""
    off, latch, inverter_p, inverter_n, cut_p, cut_n = names
    return [
        mos(off, NMOS, 0.42, 0.15, n(ramp), n("enb"), n("vss"), n("vss")),
        mos(latch, PMOS, 0.42, 0.5, n(ramp), n(middle), n("vdd"), n("vdd")),
        mos(inverter_p, PMOS, 0.42, 1, n(middle), n(ramp), n("vdd"), n("vdd")),
        mos(inverter_n, NMOS, 0.42, 1, n(middle), n(ramp), n("vss"), n("vss")),
        mos(cut_p, PMOS, 0.42, 2, n(cut), n(middle), n("vdd"), n("vdd")),
        mos(cut_n, NMOS, 0.42, 0.5, n(cut), n(middle), n("vss"), n("vss")),
    ]


def preamp_devices():
    n = local("preamp")
    devices = [
        mos("xenp", PMOS, 0.42, 0.15, n("enb"), n("en"), n("vdd"), n("vdd")),
        mos("xenn", NMOS, 0.42, 0.15, n("enb"), n("en"), n("vss"), n("vss")),
        mos("xin1", PMOS_LVT, 5, 0.5, n("fold"), n("in"), n("vdd"), n("vdd")),
        mos("xin2", PMOS_LVT, 5, 0.5, n("fold"), n("in"), n("vdd"), n("vdd")),
        mos("xcas", NMOS, 2, 0.5, n("pre"), n("vcas"), n("fold"), n("vss")),
        mos("xreset", PMOS_LVT, 0.42, 0.35, n("in"), n("release"), n("pre"), n("vdd")),
    ]
    # reset device, ten segments in a line
    chain = [n("in")] + [n(f"rf{index}") for index in range(1, 10)] + [n("pre")]
    for index in range(10):
        devices.append(mos(f"xrf{index + 1}", PMOS_LVT, 0.42, 4, chain[index], n("fbgate"), chain[index + 1], n("vdd")))
    devices += [
        mos("xpred", NMOS, 0.5, 4, n("ib_pre"), n("ib_pre"), n("vss"), n("vss")),
        mos("xpreoff", NMOS, 0.42, 0.15, n("ib_pre"), n("enb"), n("vss"), n("vss")),
    ]
    devices += [mos(f"xsink_{index}", NMOS, 0.5, 4, n("fold"), n("sinkgate"), n("vss"), n("vss")) for index in range(17)]
    devices += [
        mos("xsinkr1", PMOS_LVT, 0.42, 20, n("sinkmid"), n("vss"), n("ib_pre"), n("vdd")),
        mos("xsinkr2", PMOS_LVT, 0.42, 20, n("sinkgate"), n("vss"), n("sinkmid"), n("vdd")),
        mos("xsinkby", PMOS_LVT, 0.42, 0.35, n("sinkgate"), n("bypasscut"), n("ib_pre"), n("ib_pre")),
        mos("xcasd1", PMOS, 2, 2, n("casdmid"), n("ib_cas"), n("vdd"), n("vdd")),
        mos("xcasd2", PMOS, 2, 0.5, n("ib_cas"), n("ib_cas"), n("casdmid"), n("vdd")),
        mos("xcasoff", PMOS, 0.42, 0.15, n("ib_cas"), n("en"), n("vdd"), n("vdd")),
    ]
    for index in range(6):
        devices += [
            mos(f"xload1_{index}", PMOS, 2, 2, n("loadmid"), n("loadgate"), n("vdd"), n("vdd")),
            mos(f"xload2_{index}", PMOS, 2, 0.5, n("pre"), n("loadgate"), n("loadmid"), n("vdd")),
        ]
    devices += [
        mos("xloadr", PMOS, 0.42, 20, n("loadgate"), n("vss"), n("ib_cas"), n("ib_cas")),
        mos("xloadby", PMOS_LVT, 0.42, 0.35, n("loadgate"), n("bypasscut"), n("ib_cas"), n("ib_cas")),
        mos("xvcas1", PMOS, 2, 2, n("vcasmid"), n("loadgate"), n("vdd"), n("vdd")),
        mos("xvcas2", PMOS, 2, 0.5, n("vcas"), n("loadgate"), n("vcasmid"), n("vdd")),
        mos("xvcasd1", NMOS, 0.42, 8, n("vcas"), n("vcas"), n("vcasdiode1"), n("vss")),
        mos("xvcasd2", NMOS, 0.42, 8, n("vcasdiode1"), n("vcas"), n("vcasdiode2"), n("vss")),
        mos("xvcasd3", NMOS, 0.42, 8, n("vcasdiode2"), n("vcas"), n("vss"), n("vss")),
        mos("xfbd", NMOS, 1, 4, n("ib_fb"), n("ib_fb"), n("vss"), n("vss")),
        mos("xfboff", NMOS, 0.42, 0.15, n("ib_fb"), n("enb"), n("vss"), n("vss")),
        mos("xrepsw", PMOS, 1, 0.15, n("reptop"), n("enb"), n("vdd"), n("vdd")),
    ]
    for index in range(4):
        devices += [
            mos(f"xrepin1_{index}", PMOS_LVT, 0.42, 0.5, n("repmid"), n("inlevel"), n("reptop"), n("reptop")),
            mos(f"xrepin2_{index}", PMOS_LVT, 0.42, 0.5, n("inlevel"), n("inlevel"), n("repmid"), n("reptop")),
        ]
    devices += [mos(f"xrepfb_{index}", PMOS_LVT, 0.42, 4, n("fbgate"), n("fbgate"), n("inlevel"), n("vdd")) for index in range(20)]
    devices += [mos(f"xrepsink_{index}", NMOS, 1, 4, n("fbgate"), n("repgate"), n("vss"), n("vss")) for index in range(4)]
    devices += [
        mos("xfbpark", NMOS, 0.42, 0.15, n("fbgate"), n("enb"), n("vss"), n("vss")),
        mos("xrepr", PMOS, 0.42, 20, n("repgate"), n("vss"), n("ib_fb"), n("ib_fb")),
        mos("xrepby", PMOS_LVT, 0.42, 0.35, n("repgate"), n("bypasscut"), n("ib_fb"), n("ib_fb")),
        mos("xpark", PMOS, 0.42, 0.15, n("pre"), n("parkramp"), n("vdd"), n("vdd")),
        mos("xparktimer", PMOS, 1, 4, n("parkramp"), n("ib_cas"), n("vdd"), n("vdd")),
        mos("xparkoff", NMOS, 0.42, 0.15, n("parkramp"), n("enb"), n("vss"), n("vss")),
        mos("xbypasstimer", PMOS, 0.42, 12, n("bypassramp"), n("ib_cas"), n("vdd"), n("vdd")),
        *cut_driver(n, "bypassramp", "bypassb", "bypasscut",
                    ["xbypassoff", "xbypasslatch", "xbypassinvp", "xbypassinvn", "xbypasscutp", "xbypasscutn"]),
        mos("xtimer", PMOS, 1, 4, n("release"), n("ib_cas"), n("vdd"), n("vdd")),
        mos("xtimeroff", NMOS, 0.42, 0.15, n("release"), n("enb"), n("vss"), n("vss")),
    ]
    return devices


def preamp_capacitors():
    n = local("preamp")
    return [
        *[mim(f"xcf{index}", 1.6, 1.6, n("in"), n("pre")) for index in (1, 2, 3)],
        mim("xcomp", 4, 4, n("pre"), n("vss")),
        mim("xsinkcap", 10, 10, n("sinkgate"), n("vss")),
        mim("xvcascap", 8, 8, n("vcas"), n("vss")),
        mim("xfbcap", 10, 10, n("fbgate"), n("vss")),
        mim("xrepcap", 10, 10, n("repgate"), n("vss")),
        mim("xparkcap", 5, 5, n("parkramp"), n("vss")),
        mim("xbypasscap", 5.9, 5.9, n("bypassramp"), n("vss")),
        mim("xtimercap", 9, 9, n("release"), n("vss")),
    ]


def shaper_devices():
    n = local("shaper")
    devices = [
        mos("xinvp", PMOS, 0.42, 0.15, n("enb"), n("en"), n("vdd"), n("vdd")),
        mos("xinvn", NMOS, 0.42, 0.15, n("enb"), n("en"), n("vss"), n("vss")),
        mos("xparkp", PMOS, 0.42, 0.15, n("ib_shp"), n("en"), n("vdd"), n("vdd")),
        mos("xparkn", NMOS, 0.42, 0.15, n("ib_fb"), n("enb"), n("vss"), n("vss")),
        mos("xparks", PMOS, 0.42, 0.15, n("shp"), n("en"), n("vdd"), n("vdd")),
        mos("xparkf", NMOS, 0.42, 0.15, n("fg"), n("enb"), n("vss"), n("vss")),
        mos("xdshp1", PMOS, 1, 4, n("ib_shp"), n("ib_shp"), n("vdd"), n("vdd")),
        mos("xdshp2", PMOS, 1, 4, n("ib_shp"), n("ib_shp"), n("vdd"), n("vdd")),
        mos("xdfb", NMOS, 1, 4, n("ib_fb"), n("ib_fb"), n("vss"), n("vss")),
        mos("xbc", PMOS, 1, 20, n("bc"), n("bc"), n("vdd"), n("vdd")),
        mos("xbcn", NMOS, 1, 4, n("bc"), n("fngate"), n("vss"), n("vss")),
        mos("xm1c", NMOS, 8, 2.4, n("loadline"), n("ref_shp"), n("sc"), n("vss")),
    ]
    for side in ("a", "b"):
        chain = [n("sc")] + [n(f"deg{side}{index}") for index in range(1, 4)] + [n("vss")]
        for index in range(4):
            devices.append(mos(f"xdeg{side}{index + 1}", NMOS, 0.42, 5, chain[index], n("en"), chain[index + 1], n("vss")))
    devices.append(mos("xlinec", PMOS, 1.6, 1, n("loadline"), n("bc"), n("linemid"), n("vdd")))
    devices += [mos(f"xlined{index}", PMOS, 1, 4, n("linemid"), n("loadline"), n("vdd"), n("vdd")) for index in range(1, 5)]
    devices += [
        mos("xlinepark", PMOS, 0.42, 0.15, n("loadline"), n("en"), n("vdd"), n("vdd")),
        mos("xlgr", PMOS, 0.42, 20, n("loadgate"), n("vss"), n("loadline"), n("loadline")),
        mos("xlgby", PMOS_LVT, 0.42, 0.35, n("loadgate"), n("cut"), n("loadline"), n("loadline")),
        mos("xfgr", PMOS, 0.42, 20, n("fngate"), n("vss"), n("ib_fb"), n("ib_fb")),
        mos("xfgby", PMOS_LVT, 0.42, 0.35, n("fngate"), n("cut"), n("ib_fb"), n("ib_fb")),
        mos("xtimer", PMOS, 0.42, 12, n("timersrc"), n("ib_shp"), n("vdd"), n("vdd")),
        mos("xtimergo", PMOS, 2, 0.15, n("timer"), n("loadline"), n("timersrc"), n("vdd")),
        *cut_driver(n, "timer", "timerb", "cut",
                    ["xtimeroff", "xtimerlatch", "xtimerinvp", "xtimerinvn", "xcutp", "xcutn"]),
    ]
    devices += [mos(f"xl{index}", PMOS, 1, 4, n("ld"), n("loadgate"), n("vdd"), n("vdd")) for index in range(1, 11)]
    devices.append(mos("xlc", PMOS, 4, 1, n("shp"), n("bc"), n("ld"), n("vdd")))
    # input units and their replica side by side
    devices += [mos(f"xm1u{index}", NMOS, 0.42, 0.5, n("shp"), n("g"), n("s"), n("vss")) for index in range(1, 11)]
    devices += [mos(f"xm1r{index}", NMOS, 0.42, 0.5, n("rep"), n("rep"), n("s"), n("vss")) for index in (1, 2)]
    devices += [
        mos("xdeg", NMOS, 0.42, 4, n("s"), n("en"), n("vss"), n("vss")),
        mos("xf", PMOS_LVT, 0.42, 4, n("g"), n("fg"), n("shp"), n("shp")),
        mos("xrp1", PMOS, 1, 4, n("rep"), n("loadgate"), n("vdd"), n("vdd")),
        mos("xrp2", PMOS, 1, 4, n("rep"), n("loadgate"), n("vdd"), n("vdd")),
    ]
    devices += [mos(f"xfr{index}", PMOS_LVT, 0.42, 4, n("fg"), n("fg"), n("rep"), n("rep")) for index in range(1, 5)]
    devices += [
        mos("xfrn1", NMOS, 0.42, 14, n("fg"), n("fngate"), n("fn"), n("vss")),
        mos("xfrn2", NMOS, 0.42, 14, n("fn"), n("fngate"), n("vss"), n("vss")),
        mos("xcln", NMOS, 0.55, 4, n("vss"), n("shp"), n("vss"), n("vss")),
        mos("xclp", PMOS_LVT, 0.55, 4, n("vdd"), n("shp"), n("vdd"), n("vdd")),
    ]
    return devices


def shaper_capacitors():
    n = local("shaper")
    return [
        *[mim(f"xc1{unit}", 2.5, 2.5, n("pre"), n("g")) for unit in "abc"],
        mim("xc2", 2.5, 2.5, n("shp"), n("g")),
        mim("xcc", 5.5, 5.5, n("shp"), n("fg")),
        mim("xcbc", 7, 7, n("bc"), n("vdd")),
        mim("xlgcap", 8, 8, n("loadgate"), n("vdd")),
        mim("xfgcap", 7, 7, n("fngate"), n("vss")),
        mim("xtimercap", 8, 8, n("timer"), n("vss")),
    ]


def injector_devices():
    n = local("injector")
    return [
        mos("xinv1p", PMOS, 0.84, 0.15, n("strobe_b"), n("strobe"), n("vdd"), n("vdd")),
        mos("xinv2p", PMOS, 0.84, 0.15, n("strobe_t"), n("strobe_b"), n("vdd"), n("vdd")),
        mos("xhip", PMOS, 0.42, 0.15, n("plate"), n("strobe_b"), n("vinj_hi"), n("vdd")),
        mos("xlop", PMOS, 0.42, 0.15, n("plate"), n("strobe_t"), n("vinj_lo"), n("vdd")),
        mos("xinv1n", NMOS, 0.42, 0.15, n("strobe_b"), n("strobe"), n("vss"), n("vss")),
        mos("xinv2n", NMOS, 0.42, 0.15, n("strobe_t"), n("strobe_b"), n("vss"), n("vss")),
        mos("xhin", NMOS, 0.42, 0.15, n("plate"), n("strobe_t"), n("vinj_hi"), n("vss")),
        mos("xlon", NMOS, 0.42, 0.15, n("plate"), n("strobe_b"), n("vinj_lo"), n("vss")),
    ]


def injector_capacitors():
    n = local("injector")
    return [mim("xcinj", 1.6, 1.6, n("in"), n("plate"))]


ROW_WIDTH = 80


def pick(devices, names):
    """Takes the named devices out of a list, in the order named."""
    chosen = []
    for name in names:
        match = [device for device in devices if device.name == name or device.name.startswith(name + "_")]
        if not match:
            sys.exit(f"no device {name}")
        for device in match:
            devices.remove(device)
        chosen += match
    return chosen


def core_rows():
    """The signal path first and close together, then bias, timers and the large capacitors.

    Cinj and the units of Cf sit side by side, as do the units of C1 and C2. The reset
    segments sit inside their replica's segments, and the shaper's input units and their
    replica have a dummy at each end. The injector's switches and inverters are placed with
    the bias devices, away from in."""
    preamp = preamp_devices() + preamp_capacitors()
    shaper = shaper_devices() + shaper_capacitors()
    injector = injector_devices() + injector_capacitors()
    replica = pick(preamp, ["xrepfb"])
    dummies = [mos(f"xm1dummy{index}", NMOS, 0.42, 0.5, "vss", "vss", "vss", "vss") for index in (1, 2)]
    preamp_signal = (pick(injector, ["xcinj"])
                     + pick(preamp, ["xcf1", "xcf2", "xcf3", "xin1", "xin2", "xreset"])
                     + replica[:10] + pick(preamp, [f"xrf{index}" for index in range(1, 11)]) + replica[10:]
                     + pick(preamp, ["xcas", "xsink", "xpark", "xcomp", "xload2"]))
    shaper_signal = (dummies[:1] + pick(shaper, [f"xm1u{index}" for index in range(1, 11)] + ["xm1r1", "xm1r2"]) + dummies[1:]
                     + pick(shaper, ["xc1a", "xc1b", "xc1c", "xc2", "xf", "xcc", "xcln", "xclp", "xparks", "xlc", "xdeg"]
                            + [f"xfr{index}" for index in range(1, 5)] + ["xparkf"]
                            + [f"xl{index}" for index in range(1, 11)] + ["xfrn1", "xfrn2"]))
    large = [device for device in preamp + shaper if device.model == MIM and device.w > 5]
    rest = [device for device in preamp + shaper if device not in large] + injector
    return (rows_of(shaper_signal, ROW_WIDTH) + rows_of(preamp_signal, ROW_WIDTH)
            + rows_of(rest, ROW_WIDTH) + rows_of(large, ROW_WIDTH))


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    layout, top = build("core", core_rows(), CORE_PORTS)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            cell.delete()
    layout.write(str(BUILD / "core.gds"))
    box = top.dbbox()
    print(f"core {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
