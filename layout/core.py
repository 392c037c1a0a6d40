#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py    drawn core of mairect, written with gdstk
# ------------------------------------------------------------------------------
# Usage: python3 layout/core.py [OUT.gds]
#
# Device sizes and terminals come from the block schematics, placement and
# every wire between rows are written out below. A row is a strip of the kit's
# device cells with one M1 stub per source, drain and gate finger, each landing
# on an M2 track of its net. M3 columns join the tracks of different rows, and
# M4 crosses the centre and joins the trunks on both sides.

import math
import pathlib
import sys

import gdstk

from draw import BUILD, END, FINGER, ROOT, TAP_GAP, mos_cell, next_x, read_subckts, snap, tap_cell, via, write_gds
from layers import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, NBULAY, NWELL, POLY, PSD, VIA1,
                    VIA2, VIA3, label_of)

# ------------------------------------------------------------------------------
# Layers and dimensions
# ------------------------------------------------------------------------------
M1, V1, M2, V2, M3, V3, M4 = METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4
TEXT = {metal: label_of(metal) for metal in (M1, M2, M3, M4)}

TRACK    = 0.26     # signal track and column width
RAIL     = 1.00     # VDD and VSS track width
SPACE    = 0.24     # track to track
NODE_TRACK = 0.20   # splitter node tracks, narrow and kept apart
NODE_SPACE = 0.60
NODE_APART = 1.20   # between the two node tracks of a row
WELL     = 0.62     # NWell over P+ and to N+, thick oxide
RING     = 1.60     # isolation ring, its tie 0.62 inside the NWell on both sides (NW.e1)
TRUNK    = 2.00     # VDD and VSS trunk width
WIDE     = 0.50     # bias trunk width
POWER    = ("VDD", "VSS")
TRUNKS   = ("VDD", "VSS", "VBN", "VBP", "VNC", "VPC", "VSN", "VSP")
RUN      = 36.0     # longest run of one device between two ties (LU.b)


def splitter_node(net):
    return net in ("ZP1", "ZP2", "ZN1", "ZN2")


# ------------------------------------------------------------------------------
# Schematic devices
# ------------------------------------------------------------------------------
def read_devices():
    subckts = read_subckts(ROOT / "ip" / "core.spice", {})
    devices = {}
    for words in subckts["core"][1]:
        instance, nets, block = words[0], words[1:-1], words[-1]
        ports, body = subckts[block]
        local = dict(zip(ports, nets))
        for name, d, g, s, b, model, *params in body:
            size = {k: float(v.rstrip("u")) for k, v in (p.split("=") for p in params)}
            net = [local.get(n, f"{instance}_{n}") for n in (d, g, s, b)]
            devices[f"{instance}.{name[1:]}"] = {
                "kind": "n" if model.endswith("nmos") else "p",
                "w": size["w"], "l": size["l"], "ng": int(size["ng"]),
                "d": net[0], "g": net[1], "s": net[2], "b": net[3], "placed": 0,
            }
    return devices


DEVICES = read_devices()
PORTS = read_subckts(ROOT / "ip" / "core.spice", {})["core"][0]


def flat(net):
    """Net name as the flat extraction writes it: ports as they are, inner nets in lower case."""
    return net if net in PORTS else net.lower()

VARIANTS = {}

# ------------------------------------------------------------------------------
# Drawing frame
# ------------------------------------------------------------------------------
# A frame maps local coordinates to the top cell, with optional mirroring, so
# the four conveyor stages and both bands are drawn by the same code.
top = gdstk.Cell("core")
ORIENT = {(1, 1): (0, False), (1, -1): (0, True), (-1, -1): (math.pi, False), (-1, 1): (math.pi, True)}


class Frame:
    def __init__(self, x=0.0, y=0.0, fx=1, fy=1):
        self.x, self.y, self.fx, self.fy = x, y, fx, fy

    def at(self, x, y, fx=1, fy=1):
        return Frame(self.x + self.fx * x, self.y + self.fy * y, self.fx * fx, self.fy * fy)

    def point(self, x, y):
        return self.x + self.fx * x, self.y + self.fy * y

    def local_x(self, x):
        return (x - self.x) * self.fx

    def local_y(self, y):
        return (y - self.y) * self.fy

    def rect(self, layer, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        top.add(gdstk.rectangle((snap(min(a, c)), snap(min(b, d))), (snap(max(a, c)), snap(max(b, d))),
                                layer=layer[0], datatype=layer[1]))

    def ring(self, layer, outer, inner):
        shape = gdstk.boolean(gdstk.rectangle(*self.corners(outer)), gdstk.rectangle(*self.corners(inner)),
                              "not", layer=layer[0], datatype=layer[1])
        top.add(*shape)

    def corners(self, box):
        (a, b), (c, d) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return (snap(min(a, c)), snap(min(b, d))), (snap(max(a, c)), snap(max(b, d)))

    def via(self, layer, x, y, columns=1, rows=1):
        # a via array is symmetric about its centre, so only the centre moves
        via(top, layer, *self.point(x, y), columns, rows)

    def place(self, name, x, y, flip=False):
        orientation = ORIENT[(self.fx * (-1 if flip else 1), self.fy)]
        top.add(gdstk.Reference(name, self.point(x, y), rotation=orientation[0], x_reflection=orientation[1]))

    def label(self, layer, text, x, y):
        top.add(gdstk.Label(text, self.point(x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


GLOBAL = Frame()


COLUMNS = []


def column(x, hits, ends=(), width=TRACK, net=None):
    """M3 column at x joining the tracks in hits, each (strip, net, side)."""
    net = net or hits[0][1]
    ys = list(ends)
    for strip, track, side in hits:
        y = strip.reach(track, strip.frame.local_x(x), side)
        ys.append(y)
        GLOBAL.via(V2, x, y)
    # at least 0.6 um long for the M3 area rule
    low, high = min(ys) - 0.2, max(ys) + 0.2
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    for other_x, other_low, other_high, other in COLUMNS:
        if other != net and abs(other_x - x) < width + 0.25 and low < other_high + 0.25 and other_low < high + 0.25:
            raise ValueError(f"columns of {net} and {other} collide at x = {x:.2f}")
    COLUMNS.append((x, low, high, net))
    GLOBAL.rect(M3, x - width / 2, low, x + width / 2, high)
    return min(ys), max(ys)


# ------------------------------------------------------------------------------
# Strip of devices
# ------------------------------------------------------------------------------
def dev(key, ng, flip=False, raised=False):
    return ("dev", key, ng, flip, raised)


def tap(kind, net):
    return ("tap", kind, net)


def gap(value):
    return ("gap", value)


def well(kind):
    return ("well", kind)


def endwell():
    return ("endwell",)


class Strip:
    """Devices in a row, sources and drains up to their tracks, gates down."""

    iso_clear = 0.0

    def __init__(self, units, sd, gate, alias=None, tap_height=None, rail=None, raised=False):
        self.sd, self.gate = [self.tuple(t) for t in sd], [self.tuple(t) for t in gate]
        self.rail = rail or self.sd[0][0]
        self.raised = raised
        self.reaches = {}
        self.cells, self.wells, self.stubs, self.gates = [], [], [], []
        self.frame = None
        alias = alias or {}
        heights = [DEVICES[u[1]]["w"] / DEVICES[u[1]]["ng"] for u in units if u[0] == "dev"]
        self.top = max(heights)
        tap_height = tap_height or min(heights)

        space, previous, open_well = None, None, None
        for unit in units:
            if unit[0] == "gap":
                space = unit[1]
                continue
            if unit[0] == "well":
                open_well = [unit[1], len(self.cells)]
                continue
            if unit[0] == "endwell":
                self.wells.append((open_well[0], open_well[1], len(self.cells) - 1))
                continue
            cell = self.cell(unit, tap_height, alias)
            x = cell["x"] = next_x(previous, cell, space)
            space, previous = None, cell
            self.cells.append(cell)
            for offset, net in cell["stripes"]:
                shared = [s for s in self.stubs if abs(s[0] - (x + offset)) < 0.01]
                if shared:
                    shared[0][4] = True
                else:
                    inset = 0.3 if cell["type"] == "tap" else 0.0
                    self.stubs.append([x + offset, cell["y"] + cell["height"] - inset, cell["y"] + inset, net, False])
            self.gates += [(x + offset, cell["y"], net, cell["l"]) for offset, net in cell["gates"]]
        self.width = max(c["x"] + c["width"] for c in self.cells)

        clear = WELL + RING + SPACE if any(k == "iso" for k, _, _ in self.wells) else 0.0
        self.sd_y = self.tracks(self.sd, self.top + (clear or 0.3), +1)
        self.gate_y = self.tracks(self.gate, -(clear or 0.65), -1)
        if self.wells:
            first = self.wells[0]
            x0 = self.span(first[1], first[2])[0]
            self.left = WELL + (RING if first[0] == "iso" else 0.0) - x0
        else:
            self.left = 0.0

    @staticmethod
    def tuple(track):
        return (track,) if isinstance(track, str) else tuple(track)

    def cell(self, unit, tap_height, alias):
        if unit[0] == "tap":
            return dict(tap_cell(unit[1], tap_height, unit[2], VARIANTS), y=0.0)
        _, key, ng, flip, raised = unit
        device = DEVICES[key]
        device["placed"] += ng
        cell = mos_cell(device, ng, VARIANTS, flip, alias.get((key, "s")), alias.get((key, "d")))
        cell["y"] = self.top - cell["height"] if raised or self.raised else 0.0
        cell["key"] = key
        return cell

    def tracks(self, tracks, start, direction):
        centres, edge, quiet = {}, start, False
        for index, track in enumerate(tracks):
            width = RAIL if track[0] == self.rail and track[0] in POWER else TRACK
            node = any(splitter_node(net) for net in track)
            if node:
                width = NODE_TRACK
            if index and (node or quiet):
                edge += direction * ((NODE_APART if node and quiet else NODE_SPACE) - SPACE)
            centre = edge + direction * width / 2
            for net in track:
                centres[net] = (centre, width)
            edge += direction * (width + SPACE)
            quiet = node
        return centres

    @property
    def sd_extent(self):
        return max(y + w / 2 for y, w in self.sd_y.values())

    @property
    def gate_extent(self):
        return -min(y - w / 2 for y, w in self.gate_y.values())

    def span(self, first, last):
        cells = self.cells[first:last + 1]
        return min(c["x"] for c in cells), max(c["x"] + c["width"] for c in cells), max(c["height"] for c in cells)

    def track(self, net, side):
        table = self.sd_y if side == "sd" else self.gate_y
        if net not in table:
            raise KeyError(f"no {side} track {net}")
        return table[net]

    # drawing, once the frame is known
    def place(self, frame):
        self.frame = frame
        for cell in self.cells:
            x = cell["x"] + (cell["width"] if cell["flip"] else 0)
            frame.place(cell["name"], x, cell["y"], cell["flip"])
        # a diffusion shared by a mirror and its cascode needs no stub
        for x, upper, lower, net, shared in self.stubs:
            if net in self.sd_y:
                self.stub(x, upper, net, "sd")
            elif net in self.gate_y:
                self.stub(x, lower, net, "gate")
            elif not shared:
                raise KeyError(f"no track for {net}")
        for x, y, net, length in self.gates:
            frame.rect(POLY, x - length / 2, y - 0.53, x + length / 2, y - 0.18)
            frame.rect(CONT, x - 0.08, y - 0.46, x + 0.08, y - 0.30)
            frame.rect(M1, x - 0.13, y - 0.51, x + 0.13, y - 0.25)
            self.stub(x, y - 0.51, net, "gate")
        self.draw_wells()
        self.draw_implants()
        STRIPS.append(self)
        return self

    def stub(self, x, start, net, side):
        y, _ = self.track(net, side)
        low, high = sorted((start, y))
        self.frame.rect(M1, x - 0.13, low, x + 0.13, high)
        self.reaches.setdefault((net, side), []).append(x)

        # Two rows that share a track can land stubs a hair apart, and their
        # vias would merge into one too wide. The later stub then steps over
        # to the earlier via in M1.
        here = self.frame.point(x, y)
        for other in LANDINGS.setdefault((net, round(here[1], 3)), []):
            if abs(other - here[0]) < 0.41:
                GLOBAL.rect(M1, min(other, here[0]) - 0.13, here[1] - 0.13, max(other, here[0]) + 0.13, here[1] + 0.13)
                return
        LANDINGS[(net, round(here[1], 3))].append(here[0])
        self.frame.via(V1, x, y)

    def uses(self, net):
        return any(net == n for cell in self.cells for _, n in cell["stripes"]) or any(g[2] == net for g in self.gates)

    def reach(self, net, x, side="sd"):
        y, _ = self.track(net, side)
        self.reaches.setdefault((net, side), []).append(x)
        return self.frame.point(x, y)[1]

    def draw_wells(self):
        for kind, first, last in self.wells:
            x0, x1, height = self.span(first, last)
            if kind == "nwell":
                self.frame.rect(NWELL, x0 - WELL, -WELL, x1 + WELL, height + WELL)
                continue
            inner = (x0 - WELL, -WELL, x1 + WELL, height + WELL)
            outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
            self.frame.ring(NWELL, outer, inner)
            self.frame.ring(ACTIV, (outer[0] + WELL, outer[1] + WELL, outer[2] - WELL, outer[3] - WELL),
                            (inner[0] - WELL, inner[1] - WELL, inner[2] + WELL, inner[3] + WELL))
            self.frame.rect(NBULAY, outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
            # contacts down both sides, and between the crossing stubs on top and bottom, since
            # no part of the ring diffusion may be more than 6 um from a contact (LU.d)
            for side in (inner[0] - RING / 2, inner[2] + RING / 2):
                y = inner[1] - RING / 2 - 0.08
                while y + 0.16 <= inner[3] + RING / 2 + 0.08:
                    self.frame.rect(CONT, side - 0.08, y, side + 0.08, y + 0.16)
                    y += 0.34
                self.frame.rect(M1, side - 0.13, inner[1] - RING / 2 - 0.13, side + 0.13, inner[3] + RING / 2 + 0.13)
            # stubs to the sd tracks cross the top side alone, the others the bottom
            up = [stub[0] for stub in self.stubs if stub[3] in self.sd_y]
            down = [stub[0] for stub in self.stubs if stub[3] not in self.sd_y] + [g[0] for g in self.gates]
            for y, crossings in ((inner[1] - RING / 2, down), (inner[3] + RING / 2, up)):
                x, last = inner[0] + 1.0, inner[0] - RING / 2
                while x < inner[2] - 1.0:
                    if x - last >= 4.0 and all(abs(x - c) >= 0.6 for c in crossings):
                        self.frame.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                        self.frame.rect(M1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
                        last = x
                    x += 0.1
            self.stub(inner[0] - RING / 2, inner[3] + RING / 2, "VDD", "sd")

    def draw_implants(self):
        run = None
        for cell in self.cells + [None]:
            if cell is not None and cell["type"] == "p" and run and cell["x"] - run[1] <= 2 * TAP_GAP:
                run[1] = cell["x"] + cell["width"]
                run[2] = min(run[2], cell["y"])
                run[3] = max(run[3], cell["y"] + cell["height"])
                continue
            if run:
                self.frame.rect(PSD, run[0] - 0.18, run[2] - 0.4, run[1] + 0.18, run[3] + 0.4)
                run = None
            if cell is not None and cell["type"] == "p":
                run = [cell["x"], cell["x"] + cell["width"], cell["y"], cell["y"] + cell["height"]]

    def label_tap(self, net):
        cell = next(cell for cell in self.cells if cell["type"] == "tap" and cell["stripes"][0][1] == net)
        self.frame.label(M1, flat(net), cell["x"] + cell["width"] / 2, cell["height"] / 2)

    def finish(self):
        for side, table, tracks in (("sd", self.sd_y, self.sd), ("gate", self.gate_y, self.gate)):
            spans = {net: (min(xs) - 0.25, max(xs) + 0.25) for (net, where), xs in self.reaches.items()
                     if where == side}
            for track in tracks:
                used = sorted(spans[net] for net in track if net in spans)
                for (_, b), (c, _) in zip(used, used[1:]):
                    if c - b < SPACE:
                        raise ValueError(f"nets on one track overlap: {track} {used}")
            for net, (x0, x1) in spans.items():
                y, width = table[net]
                self.frame.rect(M2, x0, y - width / 2, x1, y + width / 2)


STRIPS = []
LANDINGS = {}

# ------------------------------------------------------------------------------
# Finger counts
# ------------------------------------------------------------------------------
def fingers(key):
    return DEVICES[key]["ng"]


def halves(key):
    """Fingers of the two common-centroid halves of a device."""
    count = fingers(key)
    if count < 2:
        raise SystemExit(f"core: {key} has {count} finger and cannot be drawn in two halves")
    return count // 2, count - count // 2


def half(key, side, flip=False):
    return dev(key, halves(key)[side], flip)


def runs(key, kind, net):
    """A device in runs of at most RUN um, with a tie between two runs."""
    count = fingers(key)
    pitch = DEVICES[key]["l"] + FINGER
    pieces = max(1, math.ceil(count * pitch / (RUN - END)))
    base, extra = divmod(count, pieces)
    units = []
    for index in range(pieces):
        if units:
            units.append(tap(kind, net))
        units.append(dev(key, base + (index < extra)))
    return units


def alike(groups, shares=None):
    """Stop unless the devices of each group have like fingers, in counts of the given shares.

    Like fingers are of one kind, width and L. Without shares every device of
    a group has the same count.
    """
    for keys in groups:
        parts = shares or [1] * len(keys)
        sizes = {key: (DEVICES[key]["kind"], DEVICES[key]["w"], DEVICES[key]["l"], DEVICES[key]["ng"])
                 for key in keys}
        single = {(kind, round(w / ng, 3), l) for kind, w, l, ng in sizes.values()}
        counts = {ng / part for (_, _, _, ng), part in zip(sizes.values(), parts)}
        if len(single) > 1 or len(counts) > 1:
            listed = ", ".join(f"{key} w={w:g} l={l:g} ng={ng}" for key, (_, w, l, ng) in sizes.items())
            ratio = ":".join(str(part) for part in parts)
            raise SystemExit(f"core: the cross needs like fingers in every quadrant, in counts of {ratio}: {listed}")


# ------------------------------------------------------------------------------
# Output pair and follower quadrant
# ------------------------------------------------------------------------------
# The four quadrants (ccii 1, ccii 2, output A, output B) are one drawing,
# mirrored into a cross: the conveyors on one diagonal and the transresistor
# outputs on the other. The shared replica is split in halves between the two
# transresistor quadrants, so its centroid is the centre of the cross. Local
# y = 0 faces the centre, local x = 0 the outer trunks, and the spine of M3
# columns runs along the inner edge.
SPINE = ("gn", "gp", "dp", "dn", "y", "out")


class Quadrant:
    def __init__(self, keys, share=None):
        def count(role):
            return fingers(keys[role]) if share is None else halves(keys[role])[share]

        def net(role, terminal):
            return DEVICES[keys[role]][terminal]

        self.gp, self.gn, self.out = net("MN1", "s"), net("MP1", "s"), net("MN2", "s")
        self.y_in, self.dn, self.dp = net("MN1", "g"), net("MN2", "d"), net("MP2", "d")
        gp, gn, out, y_in = self.gp, self.gn, self.out, self.y_in

        # Rows from the centre outwards. The tie cell of MPB carries its own
        # nBuLay, so its well stands 0.72 um off the ring of MN1 for NBL.b.
        self.a = Strip([well("iso"), tap("ptap", out), *runs(keys["MN2"], "ptap", out), tap("ptap", out), endwell()],
                       sd=[self.dn, out, "VDD"], gate=[gn])
        self.b = Strip([well("iso"), tap("ptap", gp), dev(keys["MN1"], count("MN1")), endwell(),
                        gap(3 * WELL + RING + 0.1), well("nwell"), tap("ntap", "VDD"), dev(keys["MPB"], count("MPB")),
                        tap("ntap", "VDD"), endwell()],
                       sd=[gp, gn, "VDD"], gate=["VBP", y_in])
        self.d = Strip([well("nwell"), tap("ntap", out), *runs(keys["MP2"], "ntap", out), tap("ntap", out), endwell(),
                        gap(2 * WELL + 1.8), well("nwell"), dev(keys["MP1"], count("MP1")), tap("ntap", gn), endwell(),
                        gap(2 * WELL), dev(keys["MNB"], count("MNB")), tap("ptap", "VSS")],
                       sd=["VSS", self.dp, out, gn], gate=[gp, "VBN", y_in])

    @property
    def right(self):
        a, b, d = self.a, self.b, self.d
        return max(a.left + a.width + WELL + RING, b.left + b.width + WELL, d.left + d.width + WELL)

    def draw(self, frame, right, links):
        """Place the rows; links maps a spine column to the y of its centre line."""
        a, b, d, gn, gp = self.a, self.b, self.d, self.gn, self.gp

        # the last tracks of rows a and b are both VDD and are drawn as one; b and d
        # share Y the same way unless the well spacing pushes d further out
        ya = a.gate_extent + SPACE
        yb = ya + a.track("VDD", "sd")[0] + b.track("VDD", "sd")[0]
        yd = yb - b.track(self.y_in, "gate")[0] - d.track(self.y_in, "gate")[0]
        if yd < yb + 2 * WELL + RING + 1.8:
            yd = yb + b.gate_extent + SPACE + d.gate_extent
        self.height = yd + d.sd_extent + SPACE
        a.place(frame.at(a.left, ya))
        b.place(frame.at(b.left, yb, fy=-1))
        d.place(frame.at(d.left, yd))

        # spine along the inner edge
        self.x = {name: frame.point(right + 0.6 + 0.6 * i, 0)[0] for i, name in enumerate(SPINE)}
        self.top = frame.point(0, self.height)[1]
        self.width = right + 0.6 * len(SPINE) + 0.3

        def link(name, otherwise):
            if name not in links:
                return otherwise
            GLOBAL.via(V3, self.x[name], links[name])
            return [links[name]]

        x = self.x
        column(x["gn"], [(a, gn, "gate"), (b, gn, "sd"), (d, gn, "sd")], ends=link("gn", []))
        column(x["gp"], [(b, gp, "sd"), (d, gp, "gate")], ends=link("gp", []))
        column(x["dp"], [(d, self.dp, "sd")], ends=[self.top])
        column(x["dn"], [(a, self.dn, "sd")], ends=[self.top])
        low, high = column(x["y"], [(b, self.y_in, "gate"), (d, self.y_in, "gate")], ends=link("y", []))
        GLOBAL.label(M3, self.y_in, x["y"], (low + high) / 2)
        low, high = column(x["out"], [(a, self.out, "sd"), (d, self.out, "sd")], ends=link("out", [self.top]))
        GLOBAL.label(M3, self.out, x["out"], (low + high) / 2)

        # well labels on the tie metal, by the flat names of the extraction
        a.label_tap(self.out)
        b.label_tap(gp)
        d.label_tap(gn)

        self.rails = [(a, "VDD", "sd"), (b, "VDD", "sd"), (d, "VSS", "sd"), (d, "VBN", "gate"), (b, "VBP", "gate")]
        return self


# ------------------------------------------------------------------------------
# Mirror band
# ------------------------------------------------------------------------------
# A band holds one conveyor's Z mirrors and cascodes, the rectifier splitters
# on its Z outputs, one transresistor output's drain diodes and one
# rectifier's output mirror. Each mirror group is split in two mirrored halves
# around the splitters, so it is common centroid and the splitter nodes stay
# short. The two rows face each other with every device raised to that side,
# and only the node tracks lie between them: ZN next to each row, joined by
# one M3 column, and ZP in the middle, one track for both rows. No stub but a
# node's crosses a node track.


def band(frame, cc, diodes, splitters, own, columns):
    """splitters lists (NMOS, PMOS, input node) of each splitter pair, drawn in that order."""
    def net(device, terminal):
        return DEVICES[device][terminal]

    def key(name):
        return f"{cc}.{name}"

    dn, dp = net(key("MPD"), "d"), net(key("MND"), "d")
    zp, zn = net(key("MNZPC"), "d"), net(key("MNZNC"), "d")
    czp, czn = net(key("MNZP"), "d"), net(key("MNZN"), "d")
    cpzp, cpzn = net(key("MPZP"), "d"), net(key("MPZN"), "d")
    tr_n, tr_p = diodes
    tdn, tdp = net(tr_p, "d"), net(tr_n, "d")
    k_pos, k_neg = net("XRP.MPK", "d"), net("XRN.MNK", "d")

    # splitter sources land on the inputs that the caller names
    alias = {}
    for n_key, p_key, node in splitters:
        alias[(n_key, "s")] = alias[(p_key, "s")] = node

    def middle(kind, column):
        units = []
        for n_key, p_key, _ in splitters:
            if units:
                units.append(tap(kind, "VSS" if kind == "ptap" else "VDD"))
            units.append(dev(n_key if column == "n" else p_key, fingers(n_key if column == "n" else p_key),
                             raised=True))
        return units

    # N row: both Z cascodes stand next to the splitters, ZN innermost, and
    # every net but the nodes, diode drains included, goes to the gate side
    left = [key("MND"), key("MNZP"), key("MNZN"), key("MNZPC"), key("MNZNC")]
    n_units = [tap("ptap", "VSS")] + [half(name, 0) for name in left] + middle("ptap", "n")
    n_units += [half(name, 1, True) for name in reversed(left)]
    n_units += [tap("ptap", "VSS"), *runs(tr_n, "ptap", "VSS"), tap("ptap", "VSS")]
    n_gate = ["VSS", czn, czp, dp, "VNC", "VSN", tdp, k_pos]
    out = None
    if own == "neg":
        out, kc = net("XRN.MNOC", "d"), net("XRN.MNO", "d")
        # a tie at the centre keeps the long mirror fingers within LU.b of the substrate
        n_units += [half("XRN.MNK", 0, True), half("XRN.MNO", 0), tap("ptap", "VSS"), half("XRN.MNO", 1, True),
                    half("XRN.MNK", 1), dev("XRN.MNOC", fingers("XRN.MNOC")), tap("ptap", "VSS")]
        n_gate += [k_neg, kc, out]
    n_strip = Strip(n_units, [zn, zp], n_gate + ["VDD"], alias=alias, rail="VSS", raised=True)

    # P row: the same order, its cascodes also beside the splitters
    left = [key("MPD"), key("MPZP"), key("MPZN"), key("MPZPC"), key("MPZNC")]
    p_units = [well("nwell"), tap("ntap", "VDD")] + [half(name, 0) for name in left] + middle("ntap", "p")
    p_units += [half(name, 1, True) for name in reversed(left)]
    p_units += [tap("ntap", "VDD"), *runs(tr_p, "ntap", "VDD")]
    p_gate = ["VDD", cpzn, cpzp, dn, "VPC", "VSP", tdn, k_neg]
    if own == "pos":
        out = net("XRP.MPO", "d")
        p_units += [half("XRP.MPK", 0, True), half("XRP.MPO", 0), half("XRP.MPO", 1, True), half("XRP.MPK", 1)]
        p_gate += [k_pos, out]
    p_units += [tap("ntap", "VDD"), endwell()]
    p_strip = Strip(p_units, [zn, zp], p_gate + ["VSS"], alias=alias, rail="VDD", raised=True)

    # rows, with the splitters of both rows centred on one vertical and the
    # outer ZP tracks of both rows drawn as one
    y_n = n_strip.gate_extent
    y_p = y_n + n_strip.track(zp, "sd")[0] + p_strip.track(zp, "sd")[0]
    names = {name for names in splitters for name in names[:2]}

    def centre(strip):
        cells = [cell for cell in strip.cells if cell.get("key") in names]
        return (cells[0]["x"] + cells[-1]["x"] + cells[-1]["width"]) / 2

    mid = centre(n_strip)
    n_strip.place(frame.at(0, y_n))
    p_strip.place(frame.at(mid - centre(p_strip), y_p, fy=-1))
    height = y_p + p_strip.gate_extent

    # columns from the quadrants
    column(columns["cc_dn"], [(p_strip, dn, "gate")], ends=[columns["from"]])
    column(columns["cc_dp"], [(n_strip, dp, "gate")], ends=[columns["from"]])
    column(columns["tr_dn"], [(p_strip, tdn, "gate")], ends=[columns["from"]])
    column(columns["tr_dp"], [(n_strip, tdp, "gate")], ends=[columns["from"]])
    column(columns["tr_out"], [(p_strip if own == "pos" else n_strip, out, "gate")], ends=[columns["from"]])

    # the ZN tracks joined by a column clear of the splitter vias
    def at(offset):
        return frame.point(mid + offset, 0)[0]

    x, y = frame.point(mid, n_strip.track(zp, "sd")[0] + y_n)
    GLOBAL.label(M2, flat(zp), x, y)
    low, high = column(at(0.6), [(p_strip, zn, "sd"), (n_strip, zn, "sd")])
    GLOBAL.label(M3, flat(zn), at(0.6), (low + high) / 2)
    join(at(-3.0), [(p_strip, "VSS", "gate"), (n_strip, "VSS", "gate")])
    join(at(3.0), [(p_strip, "VDD", "gate"), (n_strip, "VDD", "gate")])

    rails = [(n_strip, "VSS", "gate"), (p_strip, "VDD", "gate"), (n_strip, "VNC", "gate"), (n_strip, "VSN", "gate"),
             (p_strip, "VPC", "gate"), (p_strip, "VSP", "gate")]
    return {"height": height, "rails": rails, "n": n_strip, "p": p_strip, "k_pos": k_pos, "k_neg": k_neg}


def join(x, hits):
    """Column over the rows that have a device on the net; nothing for fewer than two."""
    used = [hit for hit in hits if hit[0].uses(hit[1])]
    if len(used) > 1:
        column(x, used)


# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
def trunk_positions(width):
    left, right, x = {}, {}, -0.8
    for name in reversed(TRUNKS):
        size = TRUNK if name in POWER else WIDE
        left[name] = (x - size / 2, size)
        right[name] = (width - x + size / 2, size)
        x -= size + 0.5
    return left, right


def trunk_tap(strip, net, side, left, right):
    x, size = (left if strip.frame.fx == 1 else right)[net]
    strip.reach(net, strip.frame.local_x(x - size / 2), side)
    strip.reach(net, strip.frame.local_x(x + size / 2), side)
    y = strip.frame.point(0, strip.track(net, side)[0])[1]
    width = strip.track(net, side)[1]
    GLOBAL.via(V2, x, y, max(1, int((size - 0.3) / 0.5) + 1), max(1, int((width - 0.3) / 0.5) + 1))


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def quadrant_keys(block, suffix=""):
    keys = {role: f"{block}.{role}" for role in ("MN1", "MP1", "MNB", "MPB")}
    keys.update({role: f"{block}.{role}{suffix}" for role in ("MN2", "MP2")})
    return keys


def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)

    # cross of quadrants: ccii 1 and 2 on one diagonal, outputs A and B on the other
    alike([["XCC1.MN2", "XCC2.MN2", "XT.MN2A", "XT.MN2B"],
           ["XCC1.MP2", "XCC2.MP2", "XT.MP2A", "XT.MP2B"]])

    # The conveyor followers carry 1.5 IB on 1.5 times the replica's fingers,
    # so their VGS stays the replica's.
    alike([["XCC1.MN1", "XCC2.MN1", "XT.MN1"],
           ["XCC1.MP1", "XCC2.MP1", "XT.MP1"],
           ["XCC1.MNB", "XCC2.MNB", "XT.MNB"],
           ["XCC1.MPB", "XCC2.MPB", "XT.MPB"]], shares=(3, 3, 2))
    cc1, cc2 = Quadrant(quadrant_keys("XCC1")), Quadrant(quadrant_keys("XCC2"))
    ta, tb = Quadrant(quadrant_keys("XT", "A"), share=0), Quadrant(quadrant_keys("XT", "B"), share=1)
    right = max(quadrant.right for quadrant in (cc1, cc2, ta, tb))

    # centre lines: X between the conveyors, the replica's VCM, GP and GN between the outputs
    lines = {"X": 0.9, "VCM": 0.3, "GP": -0.3, "GN": -0.9}
    middle, centre_gap = 2.4, 2.4
    width = 2 * (right + 0.6 * len(SPINE) + 0.3) + centre_gap
    cc1.draw(Frame(0, middle / 2), right, {"out": lines["X"]})
    cc2.draw(Frame(width, -middle / 2, -1, -1), right, {"out": lines["X"]})
    replica = {"y": lines["VCM"], "gp": lines["GP"], "gn": lines["GN"]}
    ta.draw(Frame(width, middle / 2, -1, 1), right, replica)
    tb.draw(Frame(0, -middle / 2, 1, -1), right, replica)
    centre = width / 2
    for name, first, second in (("X", cc1, cc2), ("VCM", tb, ta), ("GP", tb, ta), ("GN", tb, ta)):
        role = {"X": "out", "VCM": "y"}.get(name, name.lower())
        x0, x1 = sorted((first.x[role], second.x[role]))
        GLOBAL.rect(M4, x0 - 0.15, lines[name] - 0.13, x1 + 0.15, lines[name] + 0.13)

    # mirror bands above and below
    rise = middle / 2 + max(cc1.height, ta.height)
    upper = band(Frame(0, rise + SPACE), "XCC1", ("XT.MNDA", "XT.MPDA"),
                 [("XRP.MNA", "XRP.MPA", "ZP1"), ("XRN.MNA", "XRN.MPA", "ZN1")], "pos",
                 {"cc_dn": cc1.x["dn"], "cc_dp": cc1.x["dp"], "tr_dn": ta.x["dn"],
                  "tr_dp": ta.x["dp"], "tr_out": ta.x["out"], "from": rise})
    lower = band(Frame(width, -rise - SPACE, -1, -1), "XCC2", ("XT.MNDB", "XT.MPDB"),
                 [("XRP.MNB", "XRP.MPB", "ZP2"), ("XRN.MNB", "XRN.MPB", "ZN2")], "neg",
                 {"cc_dn": cc2.x["dn"], "cc_dp": cc2.x["dp"], "tr_dn": tb.x["dn"],
                  "tr_dp": tb.x["dp"], "tr_out": tb.x["out"], "from": -rise})

    # rectifier mirror nodes through the centre gap
    join(centre - 0.6, [(upper["p"], upper["k_pos"], "gate"), (upper["n"], upper["k_pos"], "gate"),
                        (lower["n"], lower["k_pos"], "gate")])
    join(centre + 0.6, [(upper["p"], upper["k_neg"], "gate"), (lower["p"], lower["k_neg"], "gate"),
                        (lower["n"], lower["k_neg"], "gate")])

    # trunks on both sides, joined in M4 over the upper band
    left, right = trunk_positions(width)
    for block in (cc1, ta, tb, cc2):
        for strip, net, side in block.rails:
            trunk_tap(strip, net, side, left, right)
    for block in (upper, lower):
        for strip, net, side in block["rails"]:
            trunk_tap(strip, net, side, left, right)
    bottom, ceiling = -rise - SPACE - lower["height"], rise + SPACE + upper["height"]
    y = ceiling - 1.5
    for name in TRUNKS:
        size = TRUNK if name in POWER else 0.4
        y -= size / 2
        for x, trunk in (left[name], right[name]):
            columns = max(1, int((trunk - 0.3) / 0.5) + 1)
            GLOBAL.via(V3, x, y, columns, max(1, int((size - 0.3) / 0.5) + 1))
        GLOBAL.rect(M4, left[name][0] - left[name][1] / 2, y - size / 2, right[name][0] + right[name][1] / 2,
                    y + size / 2)
        y -= size / 2 + 0.5
    for name in TRUNKS:
        for x, trunk in (left[name], right[name]):
            GLOBAL.rect(M3, x - trunk / 2, bottom, x + trunk / 2, ceiling)
        GLOBAL.label(M3, name, left[name][0], 0)

    for strip in STRIPS:
        strip.finish()
    missing = [f"{key} {d['placed']} of {d['ng']}" for key, d in DEVICES.items() if d["placed"] != d["ng"]]
    if missing:
        raise SystemExit("core: fingers not drawn: " + ", ".join(missing))

    write_gds(top, VARIANTS, out)


if __name__ == "__main__":
    main()
