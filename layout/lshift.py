#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lshift.py    drawn level shifter, written with gdstk
# ------------------------------------------------------------------------------
# Usage: python3 layout/lshift.py [OUT.gds]
#
# Row A holds the input inverter's PMOS in its VDDD well and every NMOS, with
# its gates facing south. Row B, mirrored above it, holds the latch and output
# PMOS in the VDD well with their gates facing north. Drains meet on shared M2
# tracks in the channel between the rows, and M3 columns join the gate tracks
# to them. IN and VDDD leave on the south edge, OUT and OUTB on the north.

import math
import pathlib
import sys

import gdstk

from draw import BUILD, TAP_GAP, leaf_devices, mos_cell, next_x, rect, snap, tap_cell, via, write_gds
from layers import CONT, METAL1, METAL2, METAL3, NWELL, POLY, PSD, VIA1, VIA2, label_of

# ------------------------------------------------------------------------------
# Dimensions
# ------------------------------------------------------------------------------
M1, M2, M3 = METAL1, METAL2, METAL3

TAP_HIGH = 1.00
TRACK    = 0.26     # M1 stub, M2 track and M3 column width
SPACE    = 0.24     # track to track, the wide-line space of Metal2
RAIL     = 1.00     # VDD and VSS rail width
CLEAR    = 0.30     # diffusion to the first S/D track
GATE_OUT = 0.65     # diffusion to the first gate track
WELL     = 0.62     # NWell over P+, and NWell to N+ or P+ outside it
WELL_GAP = 1.80     # NWell to NWell at another potential (NW.b1)
M3_SPACE = 0.21

# M3 columns: x of each, between the devices whose nets they join
COLUMNS = {
    "IN":   3.0,
    "inb":  7.0,
    "latb": 9.6,
    "lat":  10.9,
    "OUT":  11.6,
    "OUTB": 13.0,
}

PORTS, DEVICES = leaf_devices("lshift")
VARIANTS = {}
top = gdstk.Cell("lshift")


# ------------------------------------------------------------------------------
# Tracks and columns
# ------------------------------------------------------------------------------
# A channel is a stack of horizontal M2 tracks, one net each. Every stub and
# column that lands on a track widens its span, and the M2 is drawn last.
class Channel:
    def __init__(self, start, direction, nets):
        self.tracks = {}
        edge = start
        for net in nets:
            width = RAIL if net in ("VDD", "VSS") else TRACK
            self.tracks[net] = [edge + direction * width / 2, width, []]
            edge += direction * (width + SPACE)
        self.edge = edge - direction * SPACE

    def y(self, net):
        return self.tracks[net][0]

    def reach(self, net, x):
        self.tracks[net][2].append(x)
        return self.tracks[net][0]

    def draw(self):
        for net, (y, width, xs) in self.tracks.items():
            if not xs:
                raise SystemExit(f"lshift: nothing lands on the {net} track")
            low, high = min(xs) - 0.25, max(xs) + 0.25
            # at least 0.6 um long for the M2 area rule
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            rect(top, M2, low, y - width / 2, high, y + width / 2)


LANDINGS = {}
DRAWN_COLUMNS = []


def stub(channel, net, x, start):
    """M1 from start to the net's track, with a Via1 there."""
    y = channel.reach(net, x)
    rect(top, M1, x - TRACK / 2, start, x + TRACK / 2, y)

    # Stubs from both rows can land on one track a hair apart, and their
    # vias would merge into one too wide. The later stub then steps over to
    # the earlier via in M1.
    landed = LANDINGS.setdefault((net, round(y, 3)), [])
    for other in landed:
        if abs(other - x) < 0.41:
            rect(top, M1, min(other, x) - 0.13, y - 0.13, max(other, x) + 0.13, y + 0.13)
            return
    landed.append(x)
    via(top, VIA1, x, y)


def column(net, channels, ends=()):
    """M3 column joining the net's track in each channel, out to the ends."""
    x = COLUMNS[net]
    ys = []
    for channel in channels:
        y = channel.reach(net, x)
        via(top, VIA2, x, y)
        ys.append(y)
    low, high = min([min(ys) - 0.2, *ends]), max([max(ys) + 0.2, *ends])
    # at least 0.6 um long for the M3 area rule
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    for other_x, other_low, other_high, other in DRAWN_COLUMNS:
        if abs(other_x - x) < TRACK + M3_SPACE and low < other_high + M3_SPACE and other_low < high + M3_SPACE:
            raise SystemExit(f"lshift: the columns of {net} and {other} collide at x = {x:.2f}")
    DRAWN_COLUMNS.append((x, low, high, net))
    rect(top, M3, x - TRACK / 2, low, x + TRACK / 2, high)
    return low, high


def label(metal, text, x, y):
    layer = label_of(metal)
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# ------------------------------------------------------------------------------
# Rows of devices
# ------------------------------------------------------------------------------
# Local y = 0 is the gate side of a row's diffusion. Gate contacts lie below
# it and the cells grow upwards from it, so a row drawn with direction -1
# faces north. Each stripe goes to the side whose channel holds its net.
def dev(key, flip=False):
    return ("dev", key, flip)


def tap(kind, net):
    return ("tap", kind, net)


def gap(value):
    return ("gap", value)


ORIENT = {(False, 1): (0, False), (False, -1): (0, True), (True, 1): (math.pi, True), (True, -1): (math.pi, False)}


class Row:
    def __init__(self, units):
        self.cells = []
        space, previous = None, None
        for unit in units:
            if unit[0] == "gap":
                space = unit[1]
                continue
            cell = self.cell(unit)
            cell["x"] = next_x(previous, cell, space)
            space, previous = None, cell
            self.cells.append(cell)
        self.width = max(c["x"] + c["width"] for c in self.cells)
        self.height = max(c["height"] for c in self.cells)

    @staticmethod
    def cell(unit):
        if unit[0] == "tap":
            return tap_cell(unit[1], TAP_HIGH, unit[2], VARIANTS)
        _, key, flip = unit
        device = DEVICES[key]
        if device["ng"] != 1:
            raise SystemExit(f"lshift: {key} has {device['ng']} fingers, and a row draws one")
        return mos_cell(device, 1, VARIANTS, flip)

    def place(self, y0, direction, sd, gate):
        """Cells with their gate side at y0, stripes and gates onto the channels sd and gate."""
        self.y0, self.direction = y0, direction

        def y(local):
            return y0 + direction * local

        stubbed = []
        for cell in self.cells:
            rotation, mirror = ORIENT[(cell["flip"], direction)]
            x = cell["x"] + (cell["width"] if cell["flip"] else 0)
            top.add(gdstk.Reference(cell["name"], (snap(x), snap(y0)), rotation=rotation, x_reflection=mirror))

            # a diffusion shared by two devices is stubbed once
            inset = 0.3 if cell["type"] == "tap" else 0.0
            for offset, net in cell["stripes"]:
                at = cell["x"] + offset
                if any(abs(at - done) < 0.01 for done in stubbed):
                    continue
                stubbed.append(at)
                if net in sd.tracks:
                    stub(sd, net, at, y(cell["height"] - inset))
                else:
                    stub(gate, net, at, y(inset))

            for offset, net in cell["gates"]:
                at, length = cell["x"] + offset, cell["l"]
                rect(top, POLY, at - length / 2, y(-0.53), at + length / 2, y(-0.18))
                rect(top, CONT, at - 0.08, y(-0.46), at + 0.08, y(-0.30))
                rect(top, M1, at - TRACK / 2, y(-0.51), at + TRACK / 2, y(-0.25))
                stub(gate, net, at, y(-0.51))

    def implant(self):
        """One pSD over each run of PMOS, so neighbouring cells leave no pSD gap."""
        runs = []
        for cell in self.cells:
            if cell["type"] != "p":
                continue
            if runs and cell["x"] - runs[-1][1] <= 2 * TAP_GAP:
                runs[-1][1] = cell["x"] + cell["width"]
                runs[-1][2] = max(runs[-1][2], cell["height"])
            else:
                runs.append([cell["x"], cell["x"] + cell["width"], cell["height"]])
        for x0, x1, height in runs:
            rect(top, PSD, x0 - 0.18, self.y0 - self.direction * 0.4, x1 + 0.18, self.y0 + self.direction * (height + 0.4))

    def well(self, first, last):
        """NWell over cells first to last."""
        cells = self.cells[first:last + 1]
        x0 = min(c["x"] for c in cells) - WELL
        x1 = max(c["x"] + c["width"] for c in cells) + WELL
        height = max(c["height"] for c in cells)
        rect(top, NWELL, x0, self.y0 - self.direction * WELL, x1, self.y0 + self.direction * (height + WELL))


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "lshift.gds"

    # rows
    row_a = Row([tap("ntap", "VDDD"), dev("MIP"), gap(2 * WELL),
                 tap("ptap", "VSS"), dev("MIN", flip=True), dev("MN1", flip=True), dev("MN2"),
                 dev("MON", flip=True), dev("MBN"), tap("ptap", "VSS")])
    row_b = Row([tap("ntap", "VDD"), dev("MP1", flip=True), dev("MP2"),
                 dev("MOP", flip=True), dev("MBP"), tap("ntap", "VDD")])

    # channels, each listed from its row outwards
    south = Channel(-GATE_OUT, -1, ["IN", "inb", "latb", "lat", "VSS", "VDDD"])
    middle = Channel(row_a.height + CLEAR, +1, ["inb", "OUTB", "OUT", "latb", "lat"])

    # Row B rests on the middle channel unless that would bring the VDD well
    # closer to the VDDD well below it than NW.b1 allows.
    b_base = max(middle.edge + CLEAR + row_b.height, row_a.height + 2 * WELL + WELL_GAP + row_b.height)
    north = Channel(b_base + GATE_OUT, +1, ["lat", "latb", "VDD"])

    row_a.place(0.0, +1, middle, south)
    row_b.place(b_base, -1, middle, north)

    # wells and implants
    row_a.well(0, 1)
    row_b.well(0, len(row_b.cells) - 1)
    row_a.implant()
    row_b.implant()

    # columns, with the inner nets labelled on them
    for net, channels in (("inb", [south, middle]), ("latb", [south, middle, north]), ("lat", [south, middle, north])):
        low, high = column(net, channels)
        label(M3, net, COLUMNS[net], (low + high) / 2)

    # ports on the M3 ends: IN south, OUT and OUTB north
    low, _ = column("IN", [south], ends=[south.edge])
    label(M3, "IN", COLUMNS["IN"], low + 0.2)
    for net in ("OUT", "OUTB"):
        _, high = column(net, [middle], ends=[north.edge])
        label(M3, net, COLUMNS[net], high - 0.2)

    # supply ports on the rails, which carry the well and substrate ties
    for channel, net in ((south, "VSS"), (south, "VDDD"), (north, "VDD")):
        label(M2, net, min(channel.tracks[net][2]) + 0.3, channel.y(net))

    for channel in (south, middle, north):
        channel.draw()

    write_gds(top, VARIANTS, out)


if __name__ == "__main__":
    main()
