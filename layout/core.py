"""Layout of the core (preamplifier, shaper and injector) as one cell.

Run by $PYTHON_EXE from the project's root. Writes build/layout/core.gds."""
import os
import shutil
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
    "nwell": (64, 20), "poly": (66, 20), "tap": (65, 44), "licon": (66, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "m1.label": (68, 5), "m2.label": (69, 5), "m2.pin": (69, 16),
}

NMOS = "sky130_fd_pr__nfet_01v8"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_high_po_0p35"

# routing grid, um
CELL_GAP = 1.4        # nwell spacing of 1.27 between wells of different nets, and MIM bottom plates
TRACK_PITCH = 0.4     # m1 lines of 0.14 with via pads 0.33 high
TRACK_WIDTH = 0.14
DROP_WIDTH = 0.14
SPINE_PITCH = 0.5
CHANNEL_MARGIN = 1.0  # left of the rows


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
    # magic loads a cell it finds on disk before drawing into it, so every run starts empty
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    sizes = {}
    for device in devices:
        sizes.setdefault(device.cell_name, device)
    script = []
    for cell_name, device in sorted(sizes.items()):
        script += [
            f"load {cell_name}",
            f"set p [sky130::{device.model}_defaults]",
            *([] if device.model == RES else [f"dict set p w {device.w}"]),
            f"dict set p l {device.l}",
            *([] if device.model == MIM else ["dict set p guard 0"]),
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
    """Source and drain pads, the gate strips and the poly's lower edge of a one-finger device."""
    metal = boxes(layout, cell, "m1")
    centre = [box for box in metal if box.center().y == 0]
    source = min(centre, key=lambda box: box.center().x)
    drain = max(centre, key=lambda box: box.center().x)
    gate = max(metal, key=lambda box: box.center().y)
    gate_bottom = min(metal, key=lambda box: box.center().y)
    poly = min(box.bottom for box in boxes(layout, cell, "poly"))
    return {"s": source, "d": drain, "g": gate, "g_bottom": gate_bottom, "poly": poly}


# drawing

class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def via1(self, x, y, cut=True):
        if cut:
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
# Devices sit in rows, each well's devices on one tap. Each row sends the nets of its sources,
# drains, bodies and MIM bottom plates down into the channel below it, and those of its gates
# and MIM top plates up into the channel above it. A channel's nets share one pool of track
# lines, packed left edge first, with a net whose pin from below comes near another's pin from
# above kept on a lower line; m2 drops meet the lines through a via. A net with lines in more
# than one channel gets an m2 spine that joins them. The held gates and the lines that set
# them keep their lines and spines clear of the nets that switch after the wake-up, and a spine
# crosses no line of a net it is kept apart from.

# nets that switch after en rises, and the held gates and lines that must not feel them
SWITCHING = {"preamp.releaseb", "preamp.bypassramp", "preamp.bypassb", "preamp.bypasscut", "release",
             "preamp.parkramp", "shaper.timer", "shaper.timerb", "shaper.cut",
             "strobe", "injector.strobe_b", "injector.strobe_t", "injector.plate"}
QUIET = {"preamp.sinkgate", "preamp.loadgate", "preamp.repgate", "fbgate", "preamp.vcas",
         "preamp.inlevel", "shaper.fbf", "shaper.ref",
         "ib_fb", "ib_cas", "ib_pre", "ib_shp", "in", "pre",
         # the shaper's summing node, its pole-zero line and the filtered sink gate: 0.22 fF from
         # the strobe's line into g put about 0.4 fC into it at each strobe edge
         "shaper.g", "shaper.fngate", "shaper.fgr1", "shaper.fgr2",
         *(f"shaper.pz{side}{index}" for side in "ab" for index in range(1, 5))}
# the shaper's output, its copies and the feedback's midpoint swing with the pulse, and a few fF
# from them into in or pre close a second loop around both stages, so they keep as far from the
# quiet nets as switching ones
SWINGING = {"shp", "shaper.y", "shaper.yd", "shaper.ya", "shaper.ret", "shaper.md", "shaper.f1"}
TRACK_CLEAR = 0.305   # from the metal of a row to a track's centre: 0.14 spacing and half a via pad
TRACK_SPAN_GAP = 0.3  # between the ends of two spans on one track line
APART_TRACK = 1.2     # a switching span and a quiet one keep this much apart, across lines too
APART_SPINE = 2.0


class Pin:
    def __init__(self, net, x, y, direction):
        self.net = net
        self.x = x
        self.y = y
        self.direction = direction


# a well's tap runs under its devices: implant 0 to 0.42 um, tap and li 0.125 to 0.295 um,
# and the devices' poly starts 0.26 um over the tap, as in the kit's own guard rings
TAP_IMPLANT = (0.0, 0.42)
TAP_BAR = (0.125, 0.295)
POLY_BOTTOM = 0.555
TAP_INSET = 0.3       # from a segment's ends to its tap
BODY_PAD = 0.9        # tap alone at a segment's left end, for its body pin when no device leaves room
IN_SEGMENT = {"n": 0.2, "p": 0.25, "mim": CELL_GAP, "res": 1.0}   # source and drain pads of neighbours 0.5 um apart or more
RES_GAP = 1.0         # between poly resistors and from them to their neighbours


def well(device):
    """The well a device sits in: the substrate, an n-well on its body net, or none for a MIM."""
    if device.model == MIM:
        return "mim"
    if device.model == RES:
        return "res"
    return ("n", device.nets["b"]) if device.model in (NMOS, NMOS_LVT) else ("p", device.nets["b"])


def segments(row):
    """Runs of neighbouring devices that share a well, or the substrate, and its tap."""
    runs = []
    for device in row:
        if runs and runs[-1][0] == well(device):
            runs[-1][1].append(device)
        else:
            runs.append((well(device), [device]))
    return runs


def gap(left, right):
    """Space between two segments: n-wells of different nets keep 1.27 um, an n-well keeps 0.34 um from n diffusion."""
    if "res" in (left, right):
        return RES_GAP
    if "mim" in (left, right):
        return CELL_GAP if left == right else 0.4
    if left[0] == "p" and right[0] == "p":
        return CELL_GAP
    if left[0] == "n" and right[0] == "n":
        return 0.4
    return 0.6


def draw_tap(drawing, device_type, left, right, body_x):
    """A segment's tap from left to right, with licons along it and the body contact at body_x;
    device_type is "n" for a p tap in the substrate, "p" for an n tap in an n-well."""
    implant = "psdm" if device_type == "n" else "nsdm"
    drawing.box(implant, left - 0.125, TAP_IMPLANT[0], right + 0.125, TAP_IMPLANT[1])
    drawing.box("tap", left, TAP_BAR[0], right, TAP_BAR[1])
    drawing.box("li", left, TAP_BAR[0], right, TAP_BAR[1])
    x = left + 0.12
    while x + 0.17 <= right - 0.12:
        drawing.box("licon", x, TAP_BAR[0], x + 0.17, TAP_BAR[1])
        x += 0.51
    centre = (TAP_BAR[0] + TAP_BAR[1]) / 2
    drawing.mcon(body_x, centre)
    drawing.via1(body_x, centre)
    return centre


def place_row(drawing, cells, row, x0):
    """Places a row's segments from x0, each well with its tap under its devices; returns its pins and height."""
    pins = []
    x = x0
    height = 0.0
    previous = None
    for site, devices in segments(row):
        if previous is not None:
            x += gap(previous, site)
        previous = site
        start = x
        body_x = anchor = None
        if site not in ("mim", "res"):
            # the body contact goes under the centre of a device long enough to keep it clear of
            # the source and drain drops, or on a stretch of tap of its own
            long = [device for device in devices if device.l >= 0.8]
            anchor = max(long, key=lambda device: device.l) if long else None
            if anchor is None:
                body_x = x + TAP_INSET + 0.25
                x += BODY_PAD
        for index, device in enumerate(devices):
            if index > 0:
                x += IN_SEGMENT[site if site in ("mim", "res") else site[0]]
            cell = cells[device.cell_name]
            bbox = cell.dbbox()
            if device.model in (MIM, RES):
                origin = db.DVector(x - bbox.left, 0.6 - bbox.bottom)
                drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))
                pins += (mim_pins if device.model == MIM else res_pins)(drawing, cell, device, origin)
                top = 0.6 + bbox.height()
            else:
                terminals = mos_terminals(drawing.layout, cell)
                origin = db.DVector(x - bbox.left, POLY_BOTTOM - terminals["poly"])
                drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))
                pins += mos_pins(drawing, cell, device, origin, terminals)
                own = cell.dbbox_per_layer(drawing.layout.layer(*LAYERS["nsdm" if site[0] == "n" else "psdm"])).moved(origin)
                implant_box = own if index == 0 else implant_box + own
                top = bbox.top + origin.y
                if device is anchor:
                    body_x = x + bbox.width() / 2
            x += bbox.width()
            height = max(height, top)
        if site not in ("mim", "res"):
            # one implant over the segment's devices, so that neighbours' implants merge
            implant = "nsdm" if site[0] == "n" else "psdm"
            drawing.box(implant, implant_box.left, implant_box.bottom, implant_box.right, implant_box.top)
            centre = draw_tap(drawing, site[0], start + TAP_INSET, x - TAP_INSET, body_x)
            pins.append(Pin(site[1], body_x, centre, "down"))
            if site[0] == "p":
                drawing.box("nwell", start, TAP_BAR[0] - 0.18, x, height)
    return pins, height


def mos_pins(drawing, cell, device, origin, terminals):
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


def res_pins(drawing, cell, device, origin):
    """A poly resistor's two m1 end pads: the upper one to the channel above, the lower one below."""
    pads = sorted((box.moved(origin) for box in boxes(drawing.layout, cell, "m1")), key=lambda box: box.center().y)
    low, high = pads[0], pads[-1]
    drawing.via1(high.center().x, high.top - 0.2)
    drawing.via1(low.center().x, low.bottom + 0.2)
    return [Pin(device.nets["r0"], high.center().x, high.top - 0.2, "up"),
            Pin(device.nets["r1"], low.center().x, low.bottom + 0.2, "down")]


def metal_extent(layout, cell):
    """Lowest and highest y of the routing metals in a row's cell."""
    low, high = [], []
    for layer in ("m1", "m2", "m3"):
        box = cell.dbbox_per_layer(layout.layer(*LAYERS[layer]))
        if not box.empty():
            low.append(box.bottom)
            high.append(box.top)
    return min(low), max(high)


def kind(net):
    return "switching" if net in SWITCHING | SWINGING else "quiet" if net in QUIET else None


def apart(net, other):
    return {kind(net), kind(other)} == {"switching", "quiet"}


def channel_of(row_index, pin):
    """Channel c lies under row c: it takes the upward pins of row c - 1 and the downward pins of row c."""
    return row_index if pin.direction == "down" else row_index + 1


def side_of(pin):
    return "high" if pin.direction == "down" else "low"


def order_channel(pins):
    """Splits a channel's nets into items, each to get one track line, and orders them.

    pins maps each net to its pins from the row below ("low") and from the row over ("high").
    Where a pin from below and one from over of different nets come within 0.5 um in x, the
    net from below takes the lower line, so that their drops never meet, and within 0.42 um it
    takes a line two lower, so that their via pads keep apart. A net in a cycle of such orders
    gets two lines, one for each side. Returns the items, each (net, part), with the items that
    must lie under each and how many lines under."""
    parts = {net: ["both"] if sides["low"] and sides["high"] else ["low" if sides["low"] else "high"]
             for net, sides in pins.items()}

    def xs(net, part, side):
        return pins[net][side] if part in (side, "both") else []

    while True:
        items = [(net, part) for net in sorted(parts) for part in parts[net]]
        under = {item: {} for item in items}
        for lower in items:
            for upper in items:
                if lower[0] == upper[0]:
                    continue
                near = [abs(a - b) for a in xs(*lower, "low") for b in xs(*upper, "high") if abs(a - b) < 0.5]
                if near:
                    under[upper][lower] = 2 if min(near) < 0.42 else 1
        cycle = find_cycle(under)
        if not cycle:
            return items, under
        net = next(net for net, part in cycle if part == "both")
        parts[net] = ["low", "high"]


def find_cycle(under):
    """Items on a cycle of the under relation, or an empty list."""
    state = {}

    def visit(item, path):
        state[item] = "open"
        path.append(item)
        for lower in sorted(under[item]):
            if state.get(lower) == "open":
                return path[path.index(lower):]
            if lower not in state:
                found = visit(lower, path)
                if found:
                    return found
        path.pop()
        state[item] = "done"
        return []

    for item in sorted(under):
        if item not in state:
            found = visit(item, [])
            if found:
                return found
    return []


def pack(spans, under):
    """Puts items on track lines from the bottom up, left edge first, each over the items it
    must lie over; returns {item: line} and the number of lines.

    A switching net and a quiet one share no line within APART_TRACK of each other and take
    no neighbouring lines where their spans come within APART_TRACK."""
    lines = []
    line_of = {}
    remaining = dict(spans)
    while remaining:
        ready = sorted((item for item in remaining
                        if all(lower in line_of and line_of[lower] + lines_under <= len(lines)
                               for lower, lines_under in under[item].items())),
                       key=lambda item: (remaining[item][0], item))
        line = []
        for item in ready:
            left, right = remaining[item]
            net = item[0]
            clash = False
            for other, (other_left, other_right) in line:
                space = APART_TRACK if apart(net, other[0]) else TRACK_SPAN_GAP
                clash |= other_left - space < right and left < other_right + space
            for other, (other_left, other_right) in (lines[-1] if lines else []):
                if apart(net, other[0]):
                    clash |= other_left - APART_TRACK < right and left < other_right + APART_TRACK
            if not clash:
                line.append((item, (left, right)))
        for item, _ in line:
            line_of[item] = len(lines)
            del remaining[item]
        lines.append(line)
    return line_of, len(lines)


def route(row_pins, heights, extents, x0):
    """Spines, track lines and the rows' heights for the pins of every row."""
    channels = {}     # channel -> net -> {"low": xs, "high": xs}
    for index, pins in enumerate(row_pins):
        for pin in pins:
            sides = channels.setdefault(channel_of(index, pin), {}).setdefault(pin.net, {"low": [], "high": []})
            sides[side_of(pin)].append(pin.x)
    items, under = {}, {}
    for channel, pins in channels.items():
        items[channel], under[channel] = order_channel(pins)

    def item_of(row_index, pin):
        channel = channel_of(row_index, pin)
        return next(item for item in items[channel] if item[0] == pin.net and item[1] in ("both", side_of(pin)))

    # spines: an m2 line for each net with several track lines, at the free place nearest its
    # pins, clear of every drop and spine in the channels it spans
    net_items = {}
    for channel in items:
        for net, part in items[channel]:
            net_items.setdefault(net, []).append(channel)
    drops = [(pin.x, channel_of(index, pin), pin.net) for index, pins in enumerate(row_pins) for pin in pins]
    # each net's pins in each channel, as the x range its line must span
    pin_span = {(channel, net): (min(sides["low"] + sides["high"]), max(sides["low"] + sides["high"]))
                for channel, nets in channels.items() for net, sides in nets.items()}
    spines = {}
    taken = []        # (x, first channel, last channel, net)
    for net in sorted((net for net in net_items if len(net_items[net]) > 1), key=lambda net: (-len(net_items[net]), net)):
        first, last = min(net_items[net]), max(net_items[net])
        pins_x = [x for channel in set(net_items[net]) for side in ("low", "high") for x in channels[channel][net][side]]
        centre = round(sum(pins_x) / len(pins_x), 2)
        blocked = [(x, APART_SPINE if apart(net, other) else SPINE_PITCH)
                   for x, channel, other in drops if first <= channel <= last]
        blocked += [(x, APART_SPINE if apart(net, other) else SPINE_PITCH)
                    for x, low, high, other in taken if low <= last and high >= first]
        # a spine crosses no line of a net it keeps apart from in the channels it passes through,
        # and its own lines, drawn out to it, cross no such spine in the channels that one passes
        crossed = [(min(left, spines.get(other, left)) - APART_TRACK, max(right, spines.get(other, right)) + APART_TRACK)
                   for (channel, other), (left, right) in pin_span.items()
                   if first < channel < last and apart(net, other)]
        passing = [(x, low, high) for x, low, high, other in taken if apart(net, other)]

        def clear(candidate, strict):
            if not (candidate > x0 and all(abs(candidate - x) >= space for x, space in blocked)):
                return False
            return not strict or (
                not any(left < candidate < right for left, right in crossed)
                and not any(low < channel < high
                            and min(pin_span[(channel, net)][0], candidate) - APART_TRACK < x
                            < max(pin_span[(channel, net)][1], candidate) + APART_TRACK
                            for channel in set(net_items[net]) for x, low, high in passing))

        # within 40 um of its pins' centre if such a place exists, else nearest clear of drops
        for strict, steps in ((True, 1600), (False, None)):
            step = 0
            while steps is None or step < steps:
                candidate = round(centre + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1), 3) if step else centre
                if clear(candidate, strict):
                    break
                step += 1
            else:
                continue
            break
        spines[net] = candidate
        taken.append((candidate, first, last, net))

    # at a spine's end channel the spine runs from its net's line across the lines between it and
    # the channel's edge: a net kept apart whose line spans the spine lies on the far side
    for net, x in spines.items():
        first, last = min(net_items[net]), max(net_items[net])
        for channel, upward in ((first, True), (last, False)):
            own = [item for item in items[channel] if item[0] == net]
            for other_item in items[channel]:
                other = other_item[0]
                if other == net or not apart(net, other):
                    continue
                left, right = pin_span[(channel, other)]
                if other in spines:
                    left, right = min(left, spines[other]), max(right, spines[other])
                if not left - APART_TRACK < x < right + APART_TRACK:
                    continue
                for item in own:
                    lower, upper = (other_item, item) if upward else (item, other_item)
                    if lower not in under[channel][upper] and upper not in under[channel][lower]:
                        under[channel][upper][lower] = 1
                        if find_cycle(under[channel]):
                            del under[channel][upper][lower]

    # track lines of each channel
    line_of = {}
    line_count = {}
    for channel in items:
        spans = {}
        for net, part in items[channel]:
            sides = channels[channel][net]
            xs = [x for side in ("low", "high") if part in (side, "both") for x in sides[side]]
            xs += [spines[net]] if net in spines else []
            spans[(net, part)] = (min(xs) - 0.14, max(xs) + 0.14)
        placed, line_count[channel] = pack(spans, under[channel])
        for item, line in placed.items():
            line_of[(channel, item)] = line

    # rows upwards: a channel's lines start over the metal of the row under it and end under
    # the metal of the row over it, and the rows keep a well's spacing
    track_y = {}
    row_y = []
    for index in range(len(row_pins) + 1):
        count = line_count.get(index, 0)
        floor = row_y[-1] + extents[index - 1][1] + TRACK_CLEAR if index else 0.0
        if index < len(row_pins):
            bottom = floor + (count - 1) * TRACK_PITCH + TRACK_CLEAR - extents[index][0] if count else floor - extents[index][0]
            if index:
                bottom = max(bottom, row_y[-1] + heights[index - 1] + CELL_GAP)
            # the lines sit as high as they can, next to the row over them
            floor = bottom + extents[index][0] - TRACK_CLEAR - (count - 1) * TRACK_PITCH
            row_y.append(bottom)
        for line in range(count):
            track_y[(index, line)] = floor + line * TRACK_PITCH
    return {"row_y": row_y, "track_y": track_y, "line_of": line_of, "spines": spines, "item_of": item_of}


# large capacitors lie over the rows: their plates on m3 and m4 clear the devices' m1 and m2,
# and both pins sit at the plate's lower edge as downward pins of the row that carries it

OVERLAY_PIN = 0.595   # over the plate's lower edge: inside the top plate's m4 contact
OVERLAY_SPACE = 1.4   # between plates, and from a plate to another's top pin


def overlay_geometry(layout, cell):
    """Plate, top-plate contact and cell box of a MIM cell, in its own coordinates."""
    plate = max(boxes(layout, cell, "m3"), key=lambda box: box.area())
    contact = min(boxes(layout, cell, "m4"), key=lambda box: box.center().x)
    return plate, contact, cell.dbbox()


def overlay_pins(layout, cell, device, x):
    """Pins of a MIM whose plate starts at x on its carrier row's bottom, relative to that row."""
    plate, contact, bbox = overlay_geometry(layout, cell)
    top_x, bottom_x = overlay_pin_x(plate, x)
    return [Pin(device.nets["top"], top_x, OVERLAY_PIN, "down"), Pin(device.nets["bottom"], bottom_x, OVERLAY_PIN, "down")]


def overlay_pin_x(plate, x):
    """The top plate's pin keeps 1.2 um of m3 spacing from the plate (capm.2b) and 1.34 um from
    the top plate (capm.11); the bottom plate's via2 sits on the plate's right edge, off the top plate."""
    return x - 1.5, x + plate.width() - 0.5


def upper_metal(layout, cell):
    """Boxes of the m3 and m4 in a row's cell: the plates and pins of the MIMs that sit in the row."""
    region = db.Region()
    for layer in ("m3", "m4"):
        region += db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def place_overlay(layout, cells, overlay, row_pins, heights, row_y, x0, width, in_rows, previous):
    """Puts each capacitor over the lowest of its rows where its plate and pins fit, clear of
    the others and of the MIMs in the rows (in_rows: each row's m3 and m4 boxes). A place it
    had before (previous) is tried first, so that the places settle."""
    placed = []
    rects = [(box.left, row_y[row] + box.bottom, box.right, row_y[row] + box.top)
             for row, found in enumerate(in_rows) for box in found]
    top_edge = row_y[-1] + heights[-1]
    for device, first_row, last_row in sorted(overlay, key=lambda item: (-item[0].w, item[0].name)):
        plate, contact, bbox = overlay_geometry(layout, cells[device.cell_name])
        found = None
        tries = [previous[device]] if device in previous else []
        for row in range(first_row, last_row):
            x = x0 + 1.8
            while x + plate.width() <= width:
                tries.append((row, round(x, 3)))
                x += 0.25
        for row, x in tries:
            bottom = row_y[row]
            if bottom + plate.height() > top_edge:
                continue
            near = [pin.x for pin in row_pins[row] if pin.direction == "down" or pin.y < OVERLAY_PIN + 0.6]
            rect = (x - 1.8, bottom, x + plate.width(), bottom + plate.height())
            clear = all(rect[0] >= other[2] + OVERLAY_SPACE or rect[2] + OVERLAY_SPACE <= other[0]
                        or rect[1] >= other[3] + OVERLAY_SPACE or rect[3] + OVERLAY_SPACE <= other[1]
                        for other in rects)
            if clear and all(abs(pin_x - other) >= 0.5 for pin_x in overlay_pin_x(plate, x) for other in near):
                found = (row, x)
                rects.append(rect)
                break
        if not found:
            sys.exit(f"no room over the rows for {device.name}")
        placed.append((device, *found))
    return placed


def draw_overlay(drawing, cells, device, row_bottom, x):
    cell = cells[device.cell_name]
    plate, contact, bbox = overlay_geometry(drawing.layout, cell)
    origin = db.DVector(x - plate.left, row_bottom - plate.bottom)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))
    y = row_bottom + OVERLAY_PIN
    top_x, bottom_x = overlay_pin_x(plate, x)
    # top plate: m4 from its contact out past the plate's left edge, down to m2
    contact = contact.moved(origin)
    drawing.box("m4", top_x - 0.165, y - 0.165, contact.left + 0.3, y + 0.165)
    drawing.via3(top_x, y)
    drawing.via2(top_x, y)
    # bottom plate: straight down from the plate's edge beside the top plate
    drawing.via2(bottom_x, y)


def build(name, rows, ports, overlay=()):
    """Draws rows of devices with their channels and spines into a cell called name, and lays
    each overlay capacitor, given as (device, first row, row after the last), over its rows."""
    layout = db.Layout()
    layout.dbu = 0.001
    devices = [device for row in rows for device in row] + [device for device, _, _ in overlay]
    files = make_device_cells(devices)
    for path in files.values():
        layout.read(str(path))
    cells = {cell_name: layout.cell(cell_name) for cell_name in files}
    top = layout.create_cell(name)
    drawing = Drawing(layout, top)
    x0 = CHANNEL_MARGIN

    # each row drawn in a cell of its own with its bottom on 0, flattened into the top later
    row_cells, row_pins, heights, extents = [], [], [], []
    for index, row in enumerate(rows):
        cell = layout.create_cell(f"{name}_row{index}")
        pins, height = place_row(Drawing(layout, cell), cells, row, x0)
        row_cells.append(cell)
        row_pins.append(pins)
        heights.append(height)
        extents.append(metal_extent(layout, cell))
    width = max(cell.dbbox().right for cell in row_cells)
    in_rows = [upper_metal(layout, cell) for cell in row_cells]

    # the capacitors' pins change the channels and so the rows' heights: place, route, and place
    # again until the places hold
    placements = []
    for _ in range(6):
        pins = [list(row) for row in row_pins]
        for device, row, x in placements:
            pins[row] += overlay_pins(layout, cells[device.cell_name], device, x)
        plan = route(pins, heights, extents, x0)
        again = place_overlay(layout, cells, overlay, row_pins, heights, plan["row_y"], x0, width, in_rows,
                              {device: (row, x) for device, row, x in placements})
        if again == placements:
            break
        placements = again
    else:
        sys.exit("the overlay capacitors found no places that hold")
    row_y, track_y, line_of, spines = plan["row_y"], plan["track_y"], plan["line_of"], plan["spines"]
    item_of = plan["item_of"]

    for index, cell in enumerate(row_cells):
        instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, row_y[index]))))
        instance.flatten(1)
        cell.delete()
    for device, row, x in placements:
        draw_overlay(drawing, cells, device, row_y[row], x)

    # drops from each pin to its track
    tracks = {}
    extent = {}
    vias = {}
    for index, row in enumerate(pins):
        for pin in row:
            channel = channel_of(index, pin)
            target = track_y[(channel, line_of[(channel, item_of(index, pin))])]
            drawing.vertical("m2", pin.x, row_y[index] + pin.y, target, DROP_WIDTH)
            # a drop that meets the line next to another of its net's shares that one's cut
            cuts = vias.get((pin.net, target), [])
            drawing.via1(pin.x, target, cut=all(abs(pin.x - x) >= 0.32 for x in cuts))
            tracks.setdefault(pin.net, set()).add(target)
            vias.setdefault((pin.net, target), []).append(pin.x)
            span = extent.setdefault((pin.net, target), [pin.x, pin.x])
            span[0] = min(span[0], pin.x)
            span[1] = max(span[1], pin.x)
    for (net, line_y), (left, right) in extent.items():
        if net in spines:
            left = min(left, spines[net])
            right = max(right, spines[net])
            drawing.via1(spines[net], line_y, cut=all(abs(spines[net] - x) >= 0.32 for x in vias[(net, line_y)]))
        drawing.horizontal("m1", line_y, left - 0.13, right + 0.13, TRACK_WIDTH)
    # vias of one net closer than their pads' spacing on a line are joined into one pad
    for (net, line_y), xs in vias.items():
        xs = sorted(xs + ([spines[net]] if net in spines else []))
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.5:
                for layer in ("m1", "m2"):
                    drawing.box(layer, left - 0.14, line_y - 0.165, right + 0.14, line_y + 0.165)
    for net, x in spines.items():
        drawing.vertical("m2", x, min(tracks[net]) - 0.16, max(tracks[net]) + 0.16, DROP_WIDTH)
    labelled = set()
    for (net, line_y), (left, right) in sorted(extent.items()):
        if net in ports and net not in labelled:
            drawing.label("m1", left, line_y, net)
            labelled.add(net)
    missing = set(ports) - labelled
    if missing:
        sys.exit(f"ports with no pin in {name}: {sorted(missing)}")
    return layout, top


# blocks
# nets of the core's ports and the nets between its blocks keep their names, the rest are
# prefixed with their block

CORE_PORTS = ["vdd", "vss", "en", "in", "shp", "strobe", "vinj_lo", "vinj_hi",
              "ib_pre", "ib_cas", "ib_shp", "ib_fb"]
SHARED = set(CORE_PORTS) | {"pre", "fbgate", "release"}


def local(block):
    return lambda net: net if net in SHARED else f"{block}.{net}"


def rows_of(devices, width):
    """Fills rows left to right up to width, in the order given."""
    rows, row, used = [], [], 0.0
    for device in devices:
        span = (device.w + CELL_GAP if device.model == MIM else 1.27 + RES_GAP if device.model == RES
                else device.l + 1.0)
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


def netlist_devices(path, block):
    """A block's devices as its netlist writes them, with its nets named as in local(); a device
    with m=N becomes N devices, name_0 to name_N-1, since each is drawn on its own."""
    n = local(block)
    devices = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        at = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        nets = [n(word) for word in words[1:at]]
        model = words[at]
        params = dict(word.split("=") for word in words[at + 1:])
        count = int(params.get("m", "1"))
        for index in range(count):
            name = words[0] if count == 1 else f"{words[0]}_{index}"
            if model == MIM:
                devices.append(mim(name, float(params["w"]), float(params["l"]), *nets))
            elif model == RES:
                devices.append(Device(name, RES, 0.35, float(params["l"]), r0=nets[0], r1=nets[1], b=nets[2]))
            elif model in (NMOS, NMOS_LVT, PMOS, PMOS_LVT):
                devices.append(mos(name, model, float(params["w"]), float(params["l"]), *nets))
            else:
                sys.exit(f"{path}: no drawing for {model}")
    return devices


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


ROW_WIDTH = 55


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


def pick_series(devices, prefix):
    """Takes prefix1, prefix2 and so on out of a list, as many as the netlist has."""
    names = []
    while any(device.name == f"{prefix}{len(names) + 1}" for device in devices):
        names.append(f"{prefix}{len(names) + 1}")
    if not names:
        sys.exit(f"no device {prefix}1")
    return pick(devices, names)


def core_rows():
    """The signal path first and close together, then the poly of the level shift, bias, timers
    and the large capacitors.

    Cinj and the units of Cf sit side by side, as do the units of C1 and C2. The reset
    segments and the copy's segments sit in one array inside their replica's segments, so the
    three follow one gradient and one gate line. The shaper's input units alternate between
    its two sides. The injector's switches and inverters are placed with the bias devices,
    away from in."""
    preamp = netlist_devices("circuits/preamp.spice", "preamp")
    shaper = netlist_devices("circuits/shaper.spice", "shaper")
    injector = injector_devices() + injector_capacitors()
    replica = pick(preamp, ["xrepfb"])
    segments_array = (replica[:10] + pick(preamp, [f"xrf{index}" for index in range(1, 6)])
                      + pick(shaper, [f"xpz{side}{index}" for side in "ab" for index in range(1, 6)])
                      + replica[10:])
    preamp_signal = (pick(injector, ["xcinj"])
                     + pick(preamp, [f"xcf{index}" for index in range(1, 7)] + ["xin1", "xin2", "xreset"])
                     + segments_array
                     + pick(preamp, ["xcas", "xsink", "xpark", "xload2"]))
    pair = [device for pair in zip(pick_series(shaper, "xm1"), pick_series(shaper, "xm2")) for device in pair]
    # g's bypass beside the pair, so that g ends in the signal rows and runs past no swinging net
    shaper_signal = (pair + pick(shaper, ["xgby"])
                     + pick(shaper, [f"xc1{unit}" for unit in "abcdefghijkl"] + ["xc2", "xcc", "xcl"])
                     + pick_series(shaper, "xf") + pick(shaper, ["xrefr", "xrefby"])
                     + pick_series(shaper, "xmo") + pick_series(shaper, "xmd") + pick_series(shaper, "xtail"))
    # the hold capacitors and the preamplifier's compensation lie over the bias rows, away from
    # the signal rows
    held = [device for device in preamp + shaper if device.model == MIM and device.w >= 4]
    rest = [device for device in preamp + shaper if device not in held] + injector
    poly = [device for device in rest if device.model == RES]
    rest = [device for device in rest if device.model != RES]
    signal = rows_of(shaper_signal, ROW_WIDTH) + rows_of(preamp_signal, ROW_WIDTH)
    # the devices on the nets that switch after the wake-up go in rows of their own at the top,
    # so that only their own pins come near the held gates
    # the extraction takes a MIM's top plate for the layer over whatever runs under it, so the
    # timers' ramp capacitors, whose timing is part of the wake-up, sit in the switching rows
    # over nothing, and the held gates' capacitors lie over the quiet rows
    ramps = [device for device in held if device.nets["top"] in SWITCHING]
    switching = [device for device in rest if any(net in SWITCHING for net in device.nets.values())] + ramps
    quiet = rows_of([device for device in rest if device not in switching], ROW_WIDTH)
    rows = signal + rows_of(poly, ROW_WIDTH) + quiet + rows_of(switching, ROW_WIDTH)
    first_quiet = len(rows) - len(quiet) - len(rows_of(switching, ROW_WIDTH))
    overlay = [(device, first_quiet, first_quiet + len(quiet)) for device in held if device not in ramps]
    return rows, overlay


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    rows, overlay = core_rows()
    layout, top = build("core", rows, CORE_PORTS, overlay)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            cell.delete()
    layout.write(str(BUILD / "core.gds"))
    box = top.dbbox()
    print(f"core {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
