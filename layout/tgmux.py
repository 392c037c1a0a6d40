#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tgmux.py    drawn input mux, written with gdstk
# ------------------------------------------------------------------------------
# Usage: python3 layout/tgmux.py [OUT.gds]
#
# The Y1 switches lie above the cell's axis and the Y2 switches are their
# mirror image below it, so both Y ports see the same devices and wiring. The
# PMOS rows share one n-well on the axis around the VDD tie, the NMOS rows
# lie outside them in the substrate with the VSS ties at the north and south
# edges. Between the PMOS and NMOS rows of each half runs a channel of M2
# tracks for Y and the switch inputs. Select columns in M3 come up from the
# south edge, and the test and VCM inputs of both halves meet in M3 columns
# at the west edge.

import pathlib
import sys

import gdstk

from draw import BUILD, END, FINGER, leaf_devices, mos_variant, rect, snap, tap_variant, via, write_gds
from layers import CONT, METAL1, METAL2, METAL3, NWELL, POLY, VIA1, VIA2, label_of

# ------------------------------------------------------------------------------
# Layers and dimensions
# ------------------------------------------------------------------------------
M1, V1, M2, V2, M3 = METAL1, VIA1, METAL2, VIA2, METAL3

TRACK    = 0.26     # M2 track and M3 column width
SPACE    = 0.24     # track to track
CLEAR    = 0.30     # diffusion to the nearest track
WELL     = 0.62     # NWell over P+ and to N+, thick oxide
NTAP     = 1.00     # VDD tie height (NBL.a)
PTAP     = 0.78     # VSS tie height
TIE_GAP  = 1.00     # VDD tie to PMOS diffusion, across the gate contacts and pSD
EDGE_GAP = 0.40     # NMOS gate contacts to the VSS tie
SELECT   = 0.50     # select column to the MOS diffusion beside it
BETWEEN  = 0.74     # select columns of neighbouring groups
GATE_ROW = 0.38     # gate contacts, centre to the diffusion edge
WEST     = 0.70     # pitch of the west columns
MARGIN   = 0.50     # last column to the cell edge

# Channel tracks, counted from the PMOS row. The carrier input lies outermost
# beside Y, and the inputs that both halves share lie nearest the well, so
# that their west columns stay clear of the carrier tracks.
SOURCE_TRACK = [4, 1, 2, 0]     # by switch group, west to east
Y_TRACK      = 3

TOP = gdstk.Cell("tgmux")
VARIANTS = {}
PORTS, DEVICES = leaf_devices("tgmux")


# ------------------------------------------------------------------------------
# Switch groups
# ------------------------------------------------------------------------------
def groups():
    """Per select, west to east: the (NMOS, PMOS) keys of the upper and the lower half."""
    nmos = [key for key, device in DEVICES.items() if device["kind"] == "n"]
    upper = DEVICES[nmos[0]]["d"]

    def partner(key):
        device = DEVICES[key]
        found = [other for other, match in DEVICES.items()
                 if match["kind"] == "p" and (match["d"], match["s"]) == (device["d"], device["s"])]
        if len(found) != 1:
            raise SystemExit(f"tgmux: {key} has no single PMOS beside it")
        return found[0]

    found = []
    for key in nmos:
        if DEVICES[key]["d"] != upper:
            continue
        mirror = [other for other in nmos
                  if DEVICES[other]["g"] == DEVICES[key]["g"] and DEVICES[other]["d"] != upper]
        if len(mirror) != 1:
            raise SystemExit(f"tgmux: {key} has no single switch on the other Y port")
        found.append({+1: (key, partner(key)), -1: (mirror[0], partner(mirror[0]))})
    if 2 * len(found) != len(nmos) or 4 * len(found) != len(DEVICES):
        raise SystemExit("tgmux: every switch needs an NMOS and a PMOS on each Y port")
    for kind in "np":
        sizes = {(d["w"], d["l"], d["ng"]) for d in DEVICES.values() if d["kind"] == kind}
        if len(sizes) != 1:
            raise SystemExit(f"tgmux: the mirrored halves need like {kind.upper()}MOS switches, not {sizes}")
    if any(d["ng"] != 2 for d in DEVICES.values()):
        raise SystemExit("tgmux: each switch is drawn as two fingers around its Y diffusion")
    return found


GROUPS = groups()
SAMPLE = {kind: next(d for d in DEVICES.values() if d["kind"] == kind) for kind in "np"}


def finger(kind):
    device = SAMPLE[kind]
    return device["w"] / device["ng"]


def cell_width(kind):
    device = SAMPLE[kind]
    return END + device["ng"] * (device["l"] + FINGER)


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# y is measured from the axis into each half; sign +1 is the upper half.
P_BASE  = NTAP / 2 + TIE_GAP
P_EDGE  = P_BASE + finger("p")
TRACKS  = [P_EDGE + CLEAR + TRACK / 2 + k * (TRACK + SPACE) for k in range(5)]
N_EDGE  = TRACKS[-1] + TRACK / 2 + CLEAR
N_BASE  = N_EDGE + finger("n")
P_BAR   = P_BASE - GATE_ROW
N_BAR   = N_BASE + GATE_ROW
TIE     = N_BASE + 0.51 + EDGE_GAP

# x: west columns (VSS, then the shared inputs), then the switch groups
VSS_X    = MARGIN
JOINS    = 3
HALF     = max(cell_width("n"), cell_width("p")) / 2 + SELECT
GROUP    = 2 * HALF + BETWEEN
CENTRES  = [VSS_X + (JOINS + 1) * WEST + HALF + g * GROUP for g in range(len(GROUPS))]
SELECT_N = [c - HALF for c in CENTRES]
SELECT_P = [c + HALF for c in CENTRES]
EAST     = SELECT_P[-1] + MARGIN
BOTTOM   = -(TIE + PTAP)


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
def box(layer, x0, y0, x1, y1, sign=1):
    rect(TOP, layer, x0, sign * y0, x1, sign * y1)


def label(metal, text, x, y, sign=1):
    layer = label_of(metal)
    TOP.add(gdstk.Label(text, (snap(x), snap(sign * y)), layer=layer[0], texttype=layer[1]))


def stack(x, y, sign=1):
    """M1 to M3 at one point, with M2 grown to its minimum area."""
    via(TOP, V1, x, sign * y)
    via(TOP, V2, x, sign * y)
    box(M2, x - 0.145, y - 0.3, x + 0.145, y + 0.3, sign)


SPANS = {}


def track(sign, index, x):
    """Mark x as reached on a channel track; the tracks are drawn at the end."""
    SPANS.setdefault((sign, index), []).append(x)


def mos(key, centre, base, facing, sign):
    """A switch with its gate contacts at base and its diffusion towards facing."""
    device = DEVICES[key]
    name, call = mos_variant(device)
    VARIANTS[name] = call
    pitch = device["l"] + FINGER
    left = centre - cell_width(device["kind"]) / 2
    TOP.add(gdstk.Reference(name, (snap(left), snap(sign * base)), x_reflection=sign * facing < 0))

    def y(v):
        return base + facing * v

    gates = [left + 0.34 + device["l"] / 2 + i * pitch for i in range(device["ng"])]
    for x in gates:
        box(POLY, x - device["l"] / 2, y(-0.53), x + device["l"] / 2, y(-0.18), sign)
        box(CONT, x - 0.08, y(-0.46), x + 0.08, y(-0.30), sign)
    stripes = [left + END / 2 + i * pitch for i in range(device["ng"] + 1)]
    return stripes, gates, (y(-0.51), y(-0.25)), y(finger(device["kind"]))


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
def switch(group, sign):
    n_key, p_key = GROUPS[group][sign]
    centre = CENTRES[group]
    n_stripes, n_gates, n_bar, n_edge = mos(n_key, centre, N_BASE, -1, sign)
    p_stripes, p_gates, p_bar, p_edge = mos(p_key, centre, P_BASE, +1, sign)

    # gates out to their select columns
    box(M1, SELECT_N[group] - 0.13, n_bar[0], max(n_gates) + 0.13, n_bar[1], sign)
    box(M1, min(p_gates) - 0.13, p_bar[0], SELECT_P[group] + 0.13, p_bar[1], sign)
    stack(SELECT_N[group], N_BAR, sign)
    stack(SELECT_P[group], P_BAR, sign)

    # Y on the middle diffusion, one M1 line from row to row
    box(M1, centre - 0.13, p_edge, centre + 0.13, n_edge, sign)
    via(TOP, V1, centre, sign * TRACKS[Y_TRACK])
    track(sign, Y_TRACK, centre)

    # each outer diffusion down or up to the input track, both rows met in one landing
    y = TRACKS[SOURCE_TRACK[group]]
    for n_x, p_x in ((n_stripes[0], p_stripes[0]), (n_stripes[-1], p_stripes[-1])):
        box(M1, n_x - 0.13, n_edge, n_x + 0.13, y, sign)
        box(M1, p_x - 0.13, p_edge, p_x + 0.13, y, sign)
        box(M1, min(n_x, p_x) - 0.13, y - 0.13, max(n_x, p_x) + 0.13, y + 0.13, sign)
        via(TOP, V1, (n_x + p_x) / 2, sign * y)
        track(sign, SOURCE_TRACK[group], (n_x + p_x) / 2)


def source(group, sign):
    return DEVICES[GROUPS[group][sign][0]]["s"]


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "tgmux.gds"
    labelled = set()

    def port(metal, text, x, y, sign=1):
        label(metal, text, x, y, sign)
        labelled.add(text)

    for group in range(len(GROUPS)):
        for sign in (+1, -1):
            switch(group, sign)

    # select columns from the south edge across both halves, so that each
    # crosses the Y1 and Y2 channels alike
    for group, keys in enumerate(GROUPS):
        for x, key in ((SELECT_N[group], keys[+1][0]), (SELECT_P[group], keys[+1][1])):
            box(M3, x - TRACK / 2, BOTTOM, x + TRACK / 2, N_BAR + 0.3)
            port(M3, DEVICES[key]["g"], x, BOTTOM + 0.3)

    # Y ports out east
    for sign in (+1, -1):
        track(sign, Y_TRACK, EAST)
        port(M2, DEVICES[GROUPS[0][sign][0]]["d"], EAST - 0.3, TRACKS[Y_TRACK], sign)

    # inputs out west: an input of one half runs to the edge, an input of
    # both halves meets its twin in a column
    upper = [source(g, +1) for g in sorted(range(len(GROUPS)), key=lambda g: SOURCE_TRACK[g])]
    lower = {source(g, -1) for g in range(len(GROUPS))}
    shared = [net for net in dict.fromkeys(upper) if net in lower]
    if len(shared) != JOINS:
        raise SystemExit(f"tgmux: {JOINS} inputs shared by both halves expected, found {shared}")
    # Every shared track runs on to the last column, because the two halves
    # swap TSTP and TSTN between their tracks, and INP and INN would otherwise
    # see neighbours of different length.
    for index, net in enumerate(shared):
        x = VSS_X + (JOINS - index) * WEST
        ends = []
        for sign in (+1, -1):
            row = SOURCE_TRACK[next(g for g in range(len(GROUPS)) if source(g, sign) == net)]
            track(sign, row, x)
            track(sign, row, VSS_X + WEST)
            via(TOP, V2, x, sign * TRACKS[row])
            ends.append(sign * TRACKS[row])
        box(M3, x - TRACK / 2, min(ends) - 0.145, x + TRACK / 2, max(ends) + 0.145)
        port(M3, net, x, 0)
    for group in range(len(GROUPS)):
        for sign in (+1, -1):
            if source(group, sign) not in shared:
                track(sign, SOURCE_TRACK[group], 0)
                port(M2, source(group, sign), 0.15, TRACKS[SOURCE_TRACK[group]], sign)

    for (sign, index), xs in SPANS.items():
        y = TRACKS[index]
        box(M2, min(xs) - 0.145, y - TRACK / 2, max(xs) + 0.145, y + TRACK / 2, sign)

    # VSS ties along the north and south edges, joined by a column at the west
    name, call = tap_variant("ptap", EAST, PTAP)
    VARIANTS[name] = call
    vss = SAMPLE["n"]["b"]
    for sign in (+1, -1):
        TOP.add(gdstk.Reference(name, (0, snap(TIE if sign > 0 else -TIE - PTAP))))
        stack(VSS_X, TIE + PTAP / 2, sign)
    box(M3, VSS_X - TRACK / 2, -TIE - PTAP / 2 - 0.145, VSS_X + TRACK / 2, TIE + PTAP / 2 + 0.145)
    port(M1, vss, EAST / 2, TIE + PTAP / 2)

    # one n-well at VDD over both PMOS rows, its tie on the axis
    west = CENTRES[0] - cell_width("p") / 2
    east = CENTRES[-1] + cell_width("p") / 2
    name, call = tap_variant("ntap", east - west, NTAP)
    VARIANTS[name] = call
    TOP.add(gdstk.Reference(name, (snap(west), -NTAP / 2)))
    box(NWELL, west - WELL, -P_EDGE - WELL, east + WELL, P_EDGE + WELL)
    port(M1, SAMPLE["p"]["b"], (west + east) / 2, 0)

    missing = [net for net in PORTS if net not in labelled]
    if missing:
        raise SystemExit(f"tgmux: ports without a label: {', '.join(missing)}")

    write_gds(TOP, VARIANTS, out)


if __name__ == "__main__":
    main()
