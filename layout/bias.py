#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias.py    drawn bias block, written with gdstk
# ------------------------------------------------------------------------------
# Usage: python3 layout/bias.py [OUT.gds]

import math
import pathlib
import sys

import gdstk

from draw import BUILD, TAP_GAP, leaf_devices, mos_cell, next_x, rect, snap, tap_cell, via, write_gds
from layers import CONT, METAL1, METAL2, METAL3, NWELL, POLY, PSD, VIA1, VIA2, label_of

# ------------------------------------------------------------------------------
# Layers and dimensions
# ------------------------------------------------------------------------------
M1, V1, M2, V2, M3 = METAL1, VIA1, METAL2, VIA2, METAL3

TAP      = 2.00     # tap height
TRACK    = 0.26     # signal track and column width
RAIL     = 1.00     # VDD and VSS track width
SPACE    = 0.24     # track to track
PITCH    = 0.60     # column to column
WELL     = 0.62     # NWell over P+ and to N+, thick oxide
STRAP    = 1.00     # VSS strap from the NMOS row to the north rail
POWER    = ("VDD", "VSS")
EAST     = ("VBP", "VBN", "VNC", "VPC", "VSN", "VSP")

PORTS, DEVICES = leaf_devices("bias")
VARIANTS = {}
top = gdstk.Cell("bias")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def mos(name, fingers, flip=False):
    return ("mos", name, fingers, flip)


def tie(kind, net):
    return ("tap", kind, net)


class Row:
    """Kit cells side by side, sources and drains up to their tracks, gates down."""

    def __init__(self, units, sd, gate):
        self.cells, self.stripes, self.gates = [], {}, []
        self.placed = {}
        for unit in units:
            cell = self.cell(unit)
            cell["x"] = next_x(self.cells[-1] if self.cells else None, cell)
            self.cells.append(cell)
            for offset, net in cell["stripes"]:
                x = snap(cell["x"] + offset)
                inset = 0.3 if cell["type"] == "tap" else 0.0
                self.stripes.setdefault(x, (net, cell["height"] - inset))
            self.gates += [(cell["x"] + offset, net, cell["l"]) for offset, net in cell["gates"]]
        self.width = max(cell["x"] + cell["width"] for cell in self.cells)
        self.height = max(cell["height"] for cell in self.cells)
        self.sd = self.tracks(sd, self.height + 0.3, +1)
        self.gate = self.tracks(gate, -0.65, -1)
        self.reaches = {}

    def cell(self, unit):
        if unit[0] == "tap":
            return tap_cell(unit[1], TAP, unit[2], VARIANTS)
        _, key, fingers, flip = unit
        self.placed[key] = self.placed.get(key, 0) + fingers
        return mos_cell(DEVICES[key], fingers, VARIANTS, flip)

    def tracks(self, tracks, start, direction):
        centres, edge = {}, start
        for track in tracks:
            track = (track,) if isinstance(track, str) else track
            width = RAIL if track[0] in POWER else TRACK
            for net in track:
                centres[net] = (edge + direction * width / 2, width)
            edge += direction * (width + SPACE)
        return centres

    @property
    def sd_extent(self):
        return max(y + width / 2 for y, width in self.sd.values())

    @property
    def gate_extent(self):
        return -min(y - width / 2 for y, width in self.gate.values())

    def y(self, net, side):
        return self.y0 + (self.sd if side == "sd" else self.gate)[net][0]

    def reach(self, net, x, side="sd"):
        self.reaches.setdefault((net, side), []).append(x)
        return self.y(net, side)

    # drawing
    def place(self, x0, y0):
        self.x0, self.y0 = x0, y0
        # a flipped cell is mirrored about its own right edge
        for cell in self.cells:
            x = x0 + cell["x"] + (cell["width"] if cell["flip"] else 0)
            top.add(gdstk.Reference(cell["name"], (snap(x), snap(y0)), rotation=math.pi if cell["flip"] else 0,
                                    x_reflection=cell["flip"]))
        for x, (net, height) in self.stripes.items():
            self.stub(x0 + x, y0 + height, net, "sd")
        for x, net, length in self.gates:
            x += x0
            rect(top, POLY, x - length / 2, y0 - 0.53, x + length / 2, y0 - 0.18)
            rect(top, CONT, x - 0.08, y0 - 0.46, x + 0.08, y0 - 0.30)
            rect(top, M1, x - 0.13, y0 - 0.51, x + 0.13, y0 - 0.25)
            self.stub(x, y0 - 0.51, net, "gate")
        return self

    def stub(self, x, start, net, side):
        y = self.reach(net, x, side)
        rect(top, M1, x - 0.13, start, x + 0.13, y)
        via(top, V1, x, y)

    def finish(self):
        for side, table in (("sd", self.sd), ("gate", self.gate)):
            spans = {}
            for (net, where), xs in self.reaches.items():
                if where == side:
                    low, high = min(xs) - 0.25, max(xs) + 0.25
                    if high - low < 0.6:
                        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
                    spans[net] = (low, high)
            for net, (low, high) in spans.items():
                y, width = table[net]
                for other, (other_low, other_high) in spans.items():
                    if other != net and table[other][0] == y and low < other_high + SPACE and other_low < high + SPACE:
                        raise SystemExit(f"bias: {net} and {other} overlap on one track")
                rect(top, M2, low, self.y0 + y - width / 2, high, self.y0 + y + width / 2)

    def wells(self):
        """One n-well at VDD round a PMOS row, and P+ over each run of PMOS cells."""
        if not any(cell["type"] == "p" for cell in self.cells):
            return
        x0, y0 = self.x0, self.y0
        rect(top, NWELL, x0 - WELL, y0 - WELL, x0 + self.width + WELL, y0 + self.height + WELL)
        run = None
        for cell in self.cells + [None]:
            if cell is not None and cell["type"] == "p" and run and cell["x"] - run[1] <= 2 * TAP_GAP:
                run[1], run[2] = cell["x"] + cell["width"], max(run[2], cell["height"])
                continue
            if run:
                rect(top, PSD, x0 + run[0] - 0.18, y0 - 0.4, x0 + run[1] + 0.18, y0 + run[2] + 0.4)
                run = None
            if cell is not None and cell["type"] == "p":
                run = [cell["x"], cell["x"] + cell["width"], cell["height"]]


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
COLUMNS = []


def column(x, net, hits):
    """M3 column at x joining the tracks in hits, each (row, side)."""
    ys = []
    for row, side in hits:
        y = row.reach(net, x, side)
        via(top, V2, x, y)
        ys.append(y)
    low, high = min(ys) - 0.2, max(ys) + 0.2
    for other_x, other_low, other_high, other in COLUMNS:
        if other != net and abs(other_x - x) < TRACK + 0.25 and low < other_high + 0.25 and other_low < high + 0.25:
            raise SystemExit(f"bias: columns of {net} and {other} collide at x = {x:.2f}")
    COLUMNS.append((x, low, high, net))
    rect(top, M3, x - TRACK / 2, low, x + TRACK / 2, high)
    return (low + high) / 2


def label(metal, text, x, y):
    layer = label_of(metal)
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "bias.gds"

    # NMOS row: IB masters on shared VSS sources with MNR centred between
    # MNP and MNN (MNP | MNR MNR | MNN), MNPC beside its master MNN, then the
    # cascode diodes and the splitter stack's NMOS
    nmos = Row([tie("ptap", "VSS"),
                mos("MNP", 1, True), mos("MNR", 2), mos("MNN", 1), mos("MNPC", 1),
                tie("ptap", "VSS"),
                mos("MNC2", 1), mos("MNC1", 1),
                tie("ptap", "VSS"),
                mos("MNS", 1), mos("MNL", 1),
                tie("ptap", "VSS")],
               sd=["VSS", ("IBIAS", "NC1", "SM"), "VBP", "VBN", "VNC", "VPC", "VSN", "VSP"],
               gate=[("IBIAS", "NC1"), "VBN", "VNC", "VSN", "VSP"])

    # PMOS row in one n-well at VDD: MPC | MPR MPN | MPN MPR | MPC about the
    # middle tie, MPR and MPN on a shared source, then the VPC diodes and the
    # splitter stack's PMOS. The ties keep every P+ area within 20 um of an
    # n-well tie (LU.a).
    pmos = Row([tie("ntap", "VDD"),
                mos("MPC", 1, True), mos("MPR", 1, True), mos("MPN", 1),
                tie("ntap", "VDD"),
                mos("MPN", 1, True), mos("MPR", 1), mos("MPC", 1),
                tie("ntap", "VDD"),
                mos("MPC1", 1), mos("MPC2", 1), mos("MPS", 1), mos("MPSS", 1),
                tie("ntap", "VDD")],
               sd=["VBP", "VBN", "VNC", "VPC", "VSN", ("PC1", "SM", "VSP"), "VDD"],
               gate=["VBP", ("PC1", "VSP"), "VPC"])

    for key, device in DEVICES.items():
        placed = nmos.placed.get(key, 0) + pmos.placed.get(key, 0)
        if placed != device["ng"]:
            raise SystemExit(f"bias: {key} has {placed} of {device['ng']} fingers drawn")

    nmos.place(0.0, nmos.gate_extent)
    pmos.place(0.0, nmos.y0 + nmos.sd_extent + SPACE + pmos.gate_extent)
    for row in (nmos, pmos):
        row.wells()

    # IBIAS on the west edge, the VSS strap between it and the rows
    strap = -(TAP_GAP + STRAP / 2)
    west = strap - STRAP / 2 - 0.3 - TRACK / 2
    label(M3, "IBIAS", west, column(west, "IBIAS", [(nmos, "sd"), (nmos, "gate")]))

    # inner columns
    stack = next(x for x, net, _ in nmos.gates if net == "NC1")
    column(nmos.x0 + stack, "NC1", [(nmos, "sd"), (nmos, "gate")])
    splitter = next(x for x, (net, _) in pmos.stripes.items() if net == "SM")
    column(pmos.x0 + splitter, "SM", [(nmos, "sd"), (pmos, "sd")])
    diode = next(x for x, net, _ in pmos.gates if net == "PC1")
    column(pmos.x0 + diode, "PC1", [(pmos, "sd"), (pmos, "gate")])

    # bias lines leave on the east edge, one M3 column each
    east = max(nmos.width, pmos.width) + 1.0
    for index, net in enumerate(EAST):
        hits = [(row, side) for row in (nmos, pmos) for side in ("sd", "gate")
                if net in (row.sd if side == "sd" else row.gate)]
        x = east + index * PITCH
        label(M3, net, x, column(x, net, hits))
    right = east + (len(EAST) - 1) * PITCH + TRACK / 2

    # VDD and VSS rails across the north edge, VSS strapped down to the NMOS row
    left = strap - STRAP / 2
    nmos.reach("VSS", left + 0.25)
    pmos.reach("VDD", left + 0.25)
    pmos.reach("VDD", right - 0.25)
    north = pmos.y("VDD", "sd") + RAIL + SPACE
    rect(top, M2, left, north - RAIL / 2, right, north + RAIL / 2)
    rect(top, M3, left, nmos.y("VSS", "sd") - RAIL / 2, left + STRAP, north + RAIL / 2)
    via(top, V2, strap, nmos.y("VSS", "sd"), 2, 2)
    via(top, V2, strap, north, 2, 2)
    label(M2, "VDD", left + 1.0, pmos.y("VDD", "sd"))
    label(M2, "VSS", left + 1.0, north)

    missing = set(PORTS) - {text.text for text in top.labels}
    if missing:
        raise SystemExit(f"bias: ports without a label: {', '.join(sorted(missing))}")

    for row in (nmos, pmos):
        row.finish()

    write_gds(top, VARIANTS, out)


if __name__ == "__main__":
    main()
