#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mairect.py    assembled macro of the drawn leaves, written with gdstk
# ------------------------------------------------------------------------------
# Usage: python3 layout/mairect.py [OUT.gds]
#        python3 layout/mairect.py --lef OUT.lef [IN.gds]
#
# The core fills the east of the macro, with the mux on its axis to the west,
# the bias block above the mux and the level shifters in a row below it. Leaf
# ports are found by their labels in the leaves' own GDS files and nets by
# ip/mairect.spice, so a redrawn leaf moves its routes with it.

import pathlib
import re
import shutil
import sys

import gdstk

import magic
from draw import BUILD, ROOT, read_subckts, rect, snap, tap_variant, via, write_gds
from layers import METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3, VIA4, label_of, pin_of

# ------------------------------------------------------------------------------
# Layers and dimensions
# ------------------------------------------------------------------------------
M1, M2, M3, M4, M5 = METAL1, METAL2, METAL3, METAL4, METAL5
VIA_UP = {M1: VIA1, M2: VIA2, M3: VIA3, M4: VIA4}
ABOVE  = {M1: M2, M2: M3, M3: M4, M4: M5}

TRACK       = 0.26     # signal wire
VCM_WIDTH   = 0.30     # Metal5 over its via enclosures
STRAP       = 1.00     # supply strap, a wide line
NARROW      = 0.36     # supply bridge beside another rail, under the wide-line width
PAD         = 0.42     # lone via landing, over the minimum metal area
CHANNEL     = 6.00     # mux outline to core outline
SHIELD_X    = 1.20     # shield columns, east of the mux outline
Y_X         = 3.60     # Y columns, east of the mux outline
SHIELD_OVER = 3.00     # shield beyond the Y route's turn
TIE_GAP     = 5.00     # mux to bias block, a tie strip between
ROW_CLEAR   = 3.40     # Y2 route to the shifter row's outline
SHIFT_GAP   = 1.34     # shifter outlines apart, so their wells keep NW.b1
TEST_OFFSET = 2.00     # TSTP and TSTN tracks about the axis
OUT_INSET   = 2.00     # output tracks inside the shorter output column
TRACK_PITCH = 1.00
EDGE        = 2.50     # leaf outline to the macro's edge
TIE         = 0.78     # tie strip width
TIE_INSET   = 0.60     # macro edge to the tie ring
TIE_BREAK   = 0.50     # diffusion break where two tie strips meet
PIN         = 1.00     # pin shape length

INSTANCE_NAME = 61     # GDS property attribute that names an instance

# Magic keeps the GDS as read, so the LEF is written from exactly the shapes
# that DRC and LVS judge.
LEF_SCRIPT = """crashbackups stop
if {{[catch {{
gds readonly true
gds read {gds}
if {{[cellname list exists mairect] eq 0}} {{ error {{the cell mairect was not read}} }}
load mairect
lef write mairect -pinonly
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nLEF WRITTEN" }}
quit -noprompt
"""

TOP = gdstk.Cell("mairect")
VARIANTS = {}


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
class Schematic:
    """Instances of ip/mairect.spice and the net on each of their ports."""

    def __init__(self):
        subckts = read_subckts(ROOT / "ip" / "mairect.spice")
        self.ports, body = subckts["mairect"]
        self.cells, self.nets = {}, {}
        for words in body:
            name, nets, cell = words[0], words[1:-1], words[-1]
            if not name.upper().startswith("X") or cell not in subckts:
                continue
            self.cells[name] = cell
            self.nets[name] = dict(zip(subckts[cell][0], nets))

    def net(self, instance, port):
        return self.nets[instance][port]

    def named(self, cell):
        return [name for name, of in self.cells.items() if of == cell]


# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
class Port:
    def __init__(self, x, y, box, metal):
        self.x, self.y, self.box, self.metal = x, y, box, metal

    def moved(self, dx, dy):
        x0, y0, x1, y1 = self.box
        return Port(self.x + dx, self.y + dy, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), self.metal)


class Leaf:
    """A drawn leaf as its own GDS holds it: its cells, outline and port labels."""

    def __init__(self, name):
        path = BUILD / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"mairect: {path} is missing; build the leaves first")
        library = gdstk.read_gds(str(path))
        tops = [cell for cell in library.top_level() if cell.name == name]
        if len(tops) != 1:
            raise SystemExit(f"mairect: {path} has no top cell {name}")
        self.name, self.cell, self.cells = name, tops[0], library.cells
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (x0, y0, x1, y1)
        self.labels = [label for label in self.cell.labels if label.texttype == 25]
        self.merged = {}

    def metal(self, number):
        if number not in self.merged:
            shapes = self.cell.get_polygons(layer=number, datatype=0)
            self.merged[number] = gdstk.boolean(shapes, [], "or", layer=number)
        return self.merged[number]

    def ports(self, text, metal=None):
        """Every label named text, with the box of the metal shape under it."""
        found = []
        for label in self.labels:
            if label.text != text or (metal and label.layer != metal[0]):
                continue
            hits = [shape for shape in self.metal(label.layer) if shape.contain(label.origin)]
            if not hits:
                raise SystemExit(f"mairect: the label {text} of {self.name} lies on no metal")
            (x0, y0), (x1, y1) = hits[0].bounding_box()
            found.append(Port(*label.origin, (x0, y0, x1, y1), (label.layer, 0)))
        if not found:
            raise SystemExit(f"mairect: {self.name} has no label {text}")
        return found

    def port(self, text, metal=None):
        found = self.ports(text, metal)
        if len(found) != 1:
            raise SystemExit(f"mairect: {self.name} has {len(found)} labels {text}; name the metal")
        return found[0]


class Placed:
    """One reference of a leaf, moved by (dx, dy) and named as in the schematic."""

    def __init__(self, leaf, name, dx, dy):
        self.leaf, self.name = leaf, name
        self.dx, self.dy = snap(dx), snap(dy)
        x0, y0, x1, y1 = leaf.box
        self.box = (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)
        reference = gdstk.Reference(leaf.cell, (self.dx, self.dy))
        reference.set_gds_property(INSTANCE_NAME, name)
        TOP.add(reference)

    def ports(self, text, metal=None):
        return [port.moved(self.dx, self.dy) for port in self.leaf.ports(text, metal)]

    def port(self, text, metal=None):
        return self.leaf.port(text, metal).moved(self.dx, self.dy)

    def metal(self, number):
        return [shape.copy().translate(self.dx, self.dy) for shape in self.leaf.metal(number)]


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
def hline(metal, x0, x1, y, width=TRACK):
    rect(TOP, metal, x0, y - width / 2, x1, y + width / 2)


def vline(metal, x, y0, y1, width=TRACK):
    rect(TOP, metal, x - width / 2, y0, x + width / 2, y1)


def stack(x, y, lower, upper, columns=1, rows=1):
    """Vias from lower to upper metal at one place, each metal between on a pad."""
    metal = lower
    while metal != upper:
        via(TOP, VIA_UP[metal], x, y, columns, rows)
        metal = ABOVE[metal]
        if metal != upper and columns * rows == 1:
            rect(TOP, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def text(metal, name, x, y):
    TOP.add(gdstk.Label(name, (snap(x), snap(y)), layer=metal[0], texttype=label_of(metal)[1]))


def pin(metal, name, x0, y0, x1, y1):
    """A port: metal, the pin shape over it and its label, in the top cell."""
    rect(TOP, metal, x0, y0, x1, y1)
    rect(TOP, pin_of(metal), x0, y0, x1, y1)
    TOP.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=metal[0], texttype=pin_of(metal)[1]))


def tie(x, y, width, height):
    """A ptap1 strip with its lower left corner at (x, y)."""
    name, call = tap_variant("ptap", snap(width), snap(height))
    VARIANTS[name] = call
    TOP.add(gdstk.Reference(name, (snap(x), snap(y))))


def column_center(port):
    return (port.box[0] + port.box[2]) / 2


def rail_width(port):
    return port.box[3] - port.box[1]


# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------
def write_lef(out, gds):
    """The macro's LEF from its GDS, written by Magic with the kit's setup."""
    gds = pathlib.Path(gds).resolve()
    if not gds.is_file():
        raise SystemExit(f"mairect: {gds} is missing")
    folder = out.parent / "magic"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        magic.run(LEF_SCRIPT.format(gds=gds), folder, "lef", "LEF WRITTEN")
    except magic.MagicError as error:
        raise SystemExit(f"mairect: no LEF: {error}") from None
    written = folder / "mairect.lef"
    if not written.is_file():
        raise SystemExit(f"mairect: Magic wrote no LEF; see {folder / 'lef.log'}")

    pins = re.findall(r"^\s*PIN (\S+)", written.read_text(), re.M)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(written, out)
    print(f"mairect: {out}, {len(pins)} pins")


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def main():
    if len(sys.argv) > 2 and sys.argv[1] == "--lef":
        write_lef(pathlib.Path(sys.argv[2]), sys.argv[3] if len(sys.argv) > 3 else BUILD / "mairect.gds")
        return
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "mairect.gds"
    schematic = Schematic()
    leaves = {name: Leaf(name) for name in ("core", "bias", "tgmux", "lshift")}
    (core_name,), (bias_name,), (mux_name,) = (schematic.named(cell) for cell in ("core", "bias", "tgmux"))
    shifter_names = schematic.named("lshift")

    # core at the origin, its Y ports mirrored about its axis
    core = Placed(leaves["core"], core_name, 0, 0)
    core_y = {net: core.port(net) for net in ("Y1", "Y2")}
    axis = (core_y["Y1"].y + core_y["Y2"].y) / 2

    # mux on the core's axis, the channel between them
    mux_leaf = leaves["tgmux"]
    mux_axis = (mux_leaf.port("Y1").y + mux_leaf.port("Y2").y) / 2
    mux = Placed(mux_leaf, mux_name, core.box[0] - CHANNEL - mux_leaf.box[2], axis - mux_axis)
    east = mux.box[2]
    shield_x, y_x = east + SHIELD_X, east + Y_X
    mux_y = {net: mux.port(net) for net in ("Y1", "Y2")}
    for ports in (core_y, mux_y):
        if abs(ports["Y1"].y + ports["Y2"].y - 2 * axis) > 0.006:
            raise SystemExit("mairect: the Y ports are not mirrored about one axis")

    # bias block above the mux, its lines on its east side facing the core
    bias_leaf = leaves["bias"]
    bias = Placed(bias_leaf, bias_name, east - bias_leaf.box[2], mux.box[3] + TIE_GAP - bias_leaf.box[1])

    # shifters in a row below the mux, the last with its outputs between the
    # mux's last two select columns, the row's outline clear of the Y2 route
    shift_leaf = leaves["lshift"]
    selects = {}
    for name in shifter_names:
        for port in ("OUT", "OUTB"):
            selects[schematic.net(name, port)] = (name, port)
    mux_select = {schematic.net(mux_name, port): port for port in schematic.nets[mux_name]
                  if schematic.net(mux_name, port) in selects}
    last_name = shifter_names[-1]
    last_targets = [mux.port(mux_select[schematic.net(last_name, port)]).x for port in ("OUT", "OUTB")]
    last_sources = [shift_leaf.port(port).x for port in ("OUT", "OUTB")]
    last_dx = sum(last_targets) / 2 - sum(last_sources) / 2
    pitch = shift_leaf.box[2] - shift_leaf.box[0] + SHIFT_GAP
    row_dy = min(port.y for port in core_y.values()) - ROW_CLEAR - shift_leaf.box[3]
    shifters = [Placed(shift_leaf, name, last_dx - pitch * (len(shifter_names) - 1 - k), row_dy)
                for k, name in enumerate(shifter_names)]

    # the macro's outline
    boxes = [core.box, mux.box, bias.box, *(shifter.box for shifter in shifters)]
    x0 = min(box[0] for box in boxes) - EDGE
    y0 = min(box[1] for box in boxes) - EDGE
    x1 = max(box[2] for box in boxes) + EDGE
    y1 = max(box[3] for box in boxes) + EDGE
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)

    core_vdd, core_vss = core.port("VDD", M3), core.port("VSS", M3)

    # ------------------------------------------------------------------------------
    # Y1 and Y2
    # ------------------------------------------------------------------------------
    # The channel takes Y1 up and Y2 down, mirror images of each other, and
    # Metal5 carries both over the core, clear of its wiring. Both Metal5 runs
    # end at the same x, past the nearer Y port, so that the two routes have
    # one length and cross the core's spine columns alike.
    far = max(port.x for port in core_y.values()) + 0.15
    for net in ("Y1", "Y2"):
        start, end = mux_y[net], core_y[net]
        hline(M2, start.box[2], y_x, start.y)
        via(TOP, VIA2, y_x, start.y)
        vline(M3, y_x, min(start.y, end.y), max(start.y, end.y))
        stack(y_x, end.y, M3, M5)
        hline(M5, y_x - 0.15, far, end.y, VCM_WIDTH)
        stack(end.x, end.y, M3, M5)
        text(M5, net, (y_x + end.x) / 2, end.y)

    # ------------------------------------------------------------------------------
    # Mux supplies and the shield columns
    # ------------------------------------------------------------------------------
    # The core's own VDD and VSS columns are the macro's supply trunks, and
    # every leaf is strapped to them. A VSS column on the mux side of each Y
    # column keeps the select lines below the mux away from Y2.
    vdd, vss = mux.port("VDD", M1), mux.port("VSS", M1)
    for rail, column in ((vdd, core_vdd), (vss, core_vss)):
        hline(M1, rail.box[2], shield_x + 0.5, rail.y, rail_width(rail))
        stack(shield_x, rail.y, M1, M4, columns=2)
        hline(M4, shield_x, column.box[2], rail.y, STRAP)
        via(TOP, VIA3, column_center(column), rail.y, 3, 2)

    # The lower shield takes VSS by a strap of its own, the mirror image of the
    # mux's VSS strap, so that both Y routes cross the same straps.
    mirror = 2 * axis - vss.y
    hline(M4, shield_x, core_vss.box[2], mirror, STRAP)
    via(TOP, VIA3, shield_x, mirror, 2, 1)
    via(TOP, VIA3, column_center(core_vss), mirror, 3, 2)
    vline(M3, shield_x, vss.y, max(port.y for port in core_y.values()) + SHIELD_OVER)
    vline(M3, shield_x, min(port.y for port in core_y.values()) - SHIELD_OVER, mirror)

    # ------------------------------------------------------------------------------
    # Bias lines
    # ------------------------------------------------------------------------------
    shared = [net for port, net in schematic.nets[bias_name].items()
              if net in schematic.nets[core_name].values() and net not in ("VDD", "VSS")]
    lines = sorted(((bias.port(net, M3), core.port(net, M3), net) for net in shared), key=lambda line: line[0].x)
    low = max(line[0].box[1] for line in lines) + TRACK_PITCH
    if low + TRACK_PITCH * (len(lines) - 1) > min(line[0].box[3] for line in lines) - 0.5:
        raise SystemExit("mairect: the bias columns share too short a span for the bias tracks")
    for k, (start, end, net) in enumerate(lines):
        y = low + TRACK_PITCH * k
        via(TOP, VIA3, start.x, y)
        hline(M4, start.x, end.x, y)
        via(TOP, VIA3, end.x, y)
        text(M4, net, (start.x + end.x) / 2, y)

    # ------------------------------------------------------------------------------
    # Bias and shifter supplies
    # ------------------------------------------------------------------------------
    for net, column in (("VDD", core_vdd), ("VSS", core_vss)):
        rail = bias.port(net, M2)
        hline(M2, rail.box[2], column.box[2], rail.y, rail_width(rail))
        via(TOP, VIA2, column_center(column), rail.y, 3, 2)

    rails = {net: [shifter.port(net, M2) for shifter in shifters] for net in ("VDD", "VSS", "VDDD")}
    for left, right in zip(rails["VDD"], rails["VDD"][1:]):
        hline(M2, left.box[2], right.box[0], left.y, rail_width(left))
    # The VSS rails pass the next shifter's VDDD rail, so their bridges stay
    # under the wide-line width and keep to the upper edge of the rail.
    for left, right in zip(rails["VSS"], rails["VSS"][1:]):
        hline(M2, left.box[2], right.box[0], left.box[3] - NARROW / 2, NARROW)
    for net, column in (("VDD", core_vdd), ("VSS", core_vss)):
        rail = rails[net][-1]
        hline(M2, rail.box[2], column.box[2], rail.y, rail_width(rail))
        via(TOP, VIA2, column_center(column), rail.y, 3, 2)

    # VDDD reaches the shifters alone, on a line below the row
    vddd_y = min(shifter.box[1] for shifter in shifters) - 0.8
    drops = [rail.box[0] + 0.25 for rail in rails["VDDD"]]
    for x, rail in zip(drops, rails["VDDD"]):
        vline(M2, x, vddd_y, rail.box[3], 0.3)
    hline(M2, drops[0] - 0.15, drops[-1] + 0.15, vddd_y, 0.3)
    vline(M2, drops[0], y0 + PIN, vddd_y, 0.3)
    pin(M2, "VDDD", drops[0] - 0.15, y0, drops[0] + 0.15, y0 + PIN)

    # ------------------------------------------------------------------------------
    # Select lines
    # ------------------------------------------------------------------------------
    # South of the mux only. Sources and columns run west to east in one
    # order, and the westmost column takes the highest track, so no two
    # select lines cross.
    strip_top = mux.box[1] - 0.3
    first = strip_top - TIE - TRACK_PITCH
    routes = []
    for net, (name, port) in selects.items():
        source = shifters[shifter_names.index(name)].port(port)
        target = mux.port(mux_select[net])
        routes.append((target.x, source, target, net))
    routes.sort(key=lambda route: route[0])
    if [route[1].x for route in routes] != sorted(route[1].x for route in routes):
        raise SystemExit("mairect: the shifter outputs are not in the order of the mux's select columns")
    columns = [route[2].x for route in routes]
    for _, source, _, _ in routes:
        if min(abs(source.x - x) for x in columns) < 0.6:
            raise SystemExit("mairect: a shifter output lies under one of the mux's select columns")
    for k, (_, source, target, net) in enumerate(routes):
        y = first - TRACK_PITCH * k
        if y < source.box[3] + 1.0:
            raise SystemExit("mairect: the select tracks reach the shifter row")
        vline(M3, source.x, source.box[3] - 0.1, y)
        via(TOP, VIA2, source.x, y)
        hline(M2, source.x, target.x, y)
        via(TOP, VIA2, target.x, y)
        vline(M3, target.x, y, target.box[1] + 0.1)
        text(M2, net, (source.x + target.x) / 2, y)

    for shifter in shifters:
        entry = shifter.port("IN")
        vline(M3, entry.x, y0 + PIN, entry.box[1] + 0.1)
        pin(M3, schematic.net(shifter.name, "IN"), entry.x - TRACK / 2, y0, entry.x + TRACK / 2, y0 + PIN)

    # ------------------------------------------------------------------------------
    # Inputs on the west edge
    # ------------------------------------------------------------------------------
    for port in ("INP", "INN"):
        line = mux.port(port)
        hline(M2, x0 + PIN, line.box[0], line.y)
        pin(M2, schematic.net(mux_name, port), x0, line.y - TRACK / 2, x0 + PIN, line.y + TRACK / 2)

    for port, sign in (("TSTP", +1), ("TSTN", -1)):
        column, y = mux.port(port), axis + sign * TEST_OFFSET
        hline(M4, x0 + PIN, column.x, y)
        via(TOP, VIA3, column.x, y)
        pin(M4, schematic.net(mux_name, port), x0, y - TRACK / 2, x0 + PIN, y + TRACK / 2)

    # VCM on Metal5 over the mux and the core, down onto the mux's VCM column
    # and onto the core's M4 joint of its two VCM columns
    columns = core.ports("VCM", M3)
    left, right = min(port.x for port in columns), max(port.x for port in columns)
    bottom, top = max(port.box[1] for port in columns), min(port.box[3] for port in columns)
    joints = [shape for shape in core.metal(M4[0])
              if shape.bounding_box()[0][0] <= left and shape.bounding_box()[1][0] >= right
              and shape.bounding_box()[0][1] >= bottom and shape.bounding_box()[1][1] <= top]
    if len(joints) != 1:
        raise SystemExit(f"mairect: {len(joints)} M4 joints of the core's VCM columns")
    (jx0, jy0), (jx1, jy1) = joints[0].bounding_box()
    vcm_y = (jy0 + jy1) / 2
    vcm = mux.port("VCM")
    hline(M5, x0 + PIN, (left + right) / 2, vcm_y, VCM_WIDTH)
    via(TOP, VIA4, (left + right) / 2, vcm_y)
    stack(vcm.x, vcm_y, M3, M5)
    pin(M5, schematic.net(mux_name, "VCM"), x0, vcm_y - VCM_WIDTH / 2, x0 + PIN, vcm_y + VCM_WIDTH / 2)

    # ------------------------------------------------------------------------------
    # Outputs on the east edge
    # ------------------------------------------------------------------------------
    # One track each, mirrored about the axis and equally long, inside the
    # span that both output columns reach.
    outputs = {net: core.port(net, M3) for net in ("OUTP", "OUTN")}
    reach = min(outputs["OUTP"].box[3] - axis, axis - outputs["OUTN"].box[1]) - OUT_INSET
    if reach < max(outputs["OUTP"].box[1] - axis, axis - outputs["OUTN"].box[3]) + 1.0:
        raise SystemExit("mairect: the output columns share no span for the output tracks")
    start = min(port.x for port in outputs.values()) - 0.145
    for net, sign in (("OUTP", +1), ("OUTN", -1)):
        y = axis + sign * reach
        hline(M4, start, x1 - PIN, y)
        via(TOP, VIA3, outputs[net].x, y)
        pin(M4, net, x1 - PIN, y - TRACK / 2, x1, y + TRACK / 2)

    # ------------------------------------------------------------------------------
    # North edge: supplies and the bias current
    # ------------------------------------------------------------------------------
    for net, column in (("VDD", core_vdd), ("VSS", core_vss)):
        vline(M3, column_center(column), column.box[3] - 0.1, y1 - PIN, column.box[2] - column.box[0])
        pin(M3, net, column.box[0], y1 - PIN, column.box[2], y1)

    ibias = bias.port("IBIAS", M3)
    via(TOP, VIA3, ibias.x, ibias.box[3] - 0.3)
    vline(M4, ibias.x, ibias.box[3] - 0.3, y1 - PIN)
    pin(M4, schematic.net(bias_name, "IBIAS"), ibias.x - TRACK / 2, y1 - PIN, ibias.x + TRACK / 2, y1)

    # ------------------------------------------------------------------------------
    # Substrate ties
    # ------------------------------------------------------------------------------
    # A VSS tie ring inside the edge and two strips west of the mux, above and
    # below it. Strips meet at diffusion breaks bridged in Metal1.
    inner = TIE_INSET + TIE
    south, north = y0 + TIE_INSET + TIE / 2, y1 - TIE_INSET - TIE / 2
    low, high = y0 + inner + TIE_BREAK, y1 - inner - TIE_BREAK
    tie(x0 + TIE_INSET, y0 + TIE_INSET, x1 - x0 - 2 * TIE_INSET, TIE)
    tie(x0 + TIE_INSET, y1 - inner, x1 - x0 - 2 * TIE_INSET, TIE)
    for x in (x0 + TIE_INSET, x1 - inner):
        tie(x, low, TIE, high - low)
        rect(TOP, M1, x + 0.1, south, x + TIE - 0.1, low + 0.3)
        rect(TOP, M1, x + 0.1, high - 0.3, x + TIE - 0.1, north)

    strip_x = x0 + inner + TIE_BREAK
    for y in ((mux.box[3] + bias.box[1]) / 2 - TIE / 2, strip_top - TIE):
        tie(strip_x, y, east - 0.5 - strip_x, TIE)
        rect(TOP, M1, x0 + TIE_INSET + 0.1, y + 0.2, strip_x + 0.3, y + TIE - 0.2)

    # the ring takes VSS where the VSS pin column crosses it
    stack(column_center(core_vss), north, M1, M3, columns=3)

    # ------------------------------------------------------------------------------
    # Write, the outline's lower left corner at the origin
    # ------------------------------------------------------------------------------
    for shape in TOP.polygons:
        shape.translate(-x0, -y0)
    for label in TOP.labels:
        label.origin = (snap(label.origin[0] - x0), snap(label.origin[1] - y0))
    for reference in TOP.references:
        reference.origin = (snap(reference.origin[0] - x0), snap(reference.origin[1] - y0))

    cells = [cell for leaf in leaves.values() for cell in leaf.cells]
    write_gds(TOP, VARIANTS, out, cells=cells, frame=(0, 0, x1 - x0, y1 - y0))


if __name__ == "__main__":
    main()
