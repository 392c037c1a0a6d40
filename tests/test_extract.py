# ------------------------------------------------------------------------------
# test_extract.py    well junctions and netlist of layout/extract.py
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extract.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, NBULAY, TGO = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (32, 0), (44, 0)
VIA1, METAL2 = (19, 0), (10, 0)
LABEL1, LABEL2 = (8, 25), (10, 25)


# ------------------------------------------------------------------------------
# Expected junctions, from the diode models of the kit
# ------------------------------------------------------------------------------

def p_well_farads(area, perimeter, reverse):
    return (967.2e-18 * area / (1 + reverse / 0.7312) ** 0.3436
            + 436e-18 * (perimeter - 3) / (1 + reverse / 0.7036) ** 0.3234)


def n_well_farads(area, perimeter, reverse):
    return (70.13e-18 * area / (1 + reverse / 0.3357) ** 0.3874
            + 471.3008e-18 * perimeter / (1 + reverse / 0.6372219) ** 0.2842892
            + 389.8354e-18 * 14.4 / (1 + reverse / 0.51) ** 0.3029153)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def label(cell, text, x, y, layer=LABEL1):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def ring(cell, layer, outer, inner):
    shape = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(inner[:2], inner[2:]), "not",
                          layer=layer[0], datatype=layer[1])
    cell.add(*shape)


def tie(cell, x, y, p_type, text=None):
    """A 0.78 um tie with one contact and its Metal1 pad."""
    rect(cell, ACTIV, x, y, x + 0.78, y + 0.78)
    if p_type:
        rect(cell, PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
    rect(cell, CONT, x + 0.31, y + 0.31, x + 0.47, y + 0.47)
    rect(cell, METAL1, x + 0.19, y + 0.19, x + 0.59, y + 0.59)
    if text:
        label(cell, text, x + 0.39, y + 0.39)


def wells_layout(path, well_labels=("VDD", "xw_mid", "outp", "VSS"), extra_label=None, strap=None):
    """An isolated p-well in a ring, a source-tied n-well and a substrate tie."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw_wells(library.new_cell("top"), well_labels, extra_label, strap)
    library.write_gds(str(path))
    return path


def draw_wells(cell, well_labels, extra_label=None, strap=None):
    # ring 10 x 8 um, 1.05 um wide, nBuLay 0.4 um inside its outer edge
    ring(cell, NWELL, (0, 0, 10, 8), (1.05, 1.05, 8.95, 6.95))
    rect(cell, NBULAY, 0.4, 0.4, 9.6, 7.6)
    tie(cell, 0.135, 3.0, False, well_labels[0])
    tie(cell, 4.0, 3.0, True, well_labels[1])

    # n-well 6 x 4 um with its own tie
    rect(cell, NWELL, 14, 0, 20, 4)
    tie(cell, 16.0, 1.5, False, well_labels[2])

    # substrate
    tie(cell, 24.0, 1.5, True, well_labels[3])
    if extra_label:
        label(cell, extra_label, 4.39, 3.39)

    # Metal2 strap over the n-well's tie, labelled at its far end
    if strap:
        rect(cell, METAL2, 16.0, 1.6, 22.0, 2.2)
        if strap == "joined":
            rect(cell, VIA1, 16.3, 1.8, 16.49, 1.99)
        label(cell, "outp", 21.5, 1.9, LABEL2)


def run(*args):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def table(stdout):
    rows = {}
    for line in stdout.splitlines():
        match = re.match(r"(isolated p-well|n-well)\s+(\S+)\s+(\S+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)$", line)
        if match:
            rows[match[1], match[2], match[3]] = tuple(map(float, match.groups()[3:]))
    return rows


# ------------------------------------------------------------------------------
# Well junctions of drawn rectangles
# ------------------------------------------------------------------------------

def test_well_junctions_known_answer(tmp_path):
    done = run(wells_layout(tmp_path / "wells.gds"), "--cell", "top", "--wells")
    assert done.returncode == 0, done.stderr
    rows = table(done.stdout)
    assert len(rows) == 3, done.stdout

    # hole 7.9 x 5.9 um at VCM under a ring on VDD at 3.0 V
    area, perimeter, reverse, femto = rows["isolated p-well", "VDD", "xw_mid"]
    assert (area, perimeter, reverse) == pytest.approx((46.61, 27.6, 1.5), abs=1e-3)
    assert femto == pytest.approx(p_well_farads(46.61, 27.6, 1.5) * 1e15, rel=1e-3)

    # the ring's outline, hole included, from VDD to VSS
    area, perimeter, reverse, femto = rows["n-well", "VDD", "VSS"]
    assert (area, perimeter, reverse) == pytest.approx((80.0, 36.0, 3.0), abs=1e-3)
    assert femto == pytest.approx(n_well_farads(80.0, 36.0, 3.0) * 1e15, rel=1e-3)

    # source-tied n-well at VCM
    area, perimeter, reverse, femto = rows["n-well", "outp", "VSS"]
    assert (area, perimeter, reverse) == pytest.approx((24.0, 20.0, 1.5), abs=1e-3)
    assert femto == pytest.approx(n_well_farads(24.0, 20.0, 1.5) * 1e15, rel=1e-3)


def test_known_answer_values():
    # Hand figures of the two models, so that the expected functions above
    # cannot drift with the script: 0.9672 fF/um2 and 0.436 fF/um at 0 V.
    assert p_well_farads(10.0, 13.0, 0.0) == pytest.approx(9.672e-15 + 4.36e-15, rel=1e-9)
    assert n_well_farads(100.0, 0.0, 0.0) == pytest.approx(7.013e-15 + 5.6136e-15, rel=1e-4)


def test_well_without_label_fails(tmp_path):
    done = run(wells_layout(tmp_path / "bare.gds", ("VDD", "xw_mid", "", "VSS")), "--cell", "top", "--wells")
    assert done.returncode != 0
    assert "n-well at (14, 0) has no label" in done.stderr


def test_label_on_the_tie_wiring(tmp_path):
    path = wells_layout(tmp_path / "strap.gds", ("VDD", "xw_mid", "", "VSS"), strap="joined")
    done = run(path, "--cell", "top", "--wells")
    assert done.returncode == 0, done.stderr
    assert ("n-well", "outp", "VSS") in table(done.stdout)

    # the same strap without its via is not the tie's wiring
    path = wells_layout(tmp_path / "apart.gds", ("VDD", "xw_mid", "", "VSS"), strap="apart")
    done = run(path, "--cell", "top", "--wells")
    assert done.returncode != 0
    assert "n-well at (14, 0) has no label" in done.stderr


def test_well_with_two_labels_fails(tmp_path):
    done = run(wells_layout(tmp_path / "two.gds", extra_label="xw_other"), "--cell", "top", "--wells")
    assert done.returncode != 0
    assert "two labels" in done.stderr and "xw_mid" in done.stderr and "xw_other" in done.stderr


def test_missing_gds_fails(tmp_path):
    done = run(tmp_path / "absent.gds", "--cell", "top", "--wells")
    assert done.returncode != 0
    assert "does not exist" in done.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    done = run(garbled, "--cell", "top", "--wells")
    assert done.returncode != 0
    assert "extract:" in done.stderr


def test_missing_cell_fails(tmp_path):
    done = run(wells_layout(tmp_path / "wells.gds"), "--cell", "core", "--wells")
    assert done.returncode != 0
    assert "has no cell core" in done.stderr


# ------------------------------------------------------------------------------
# Labels of a two-level cell
# ------------------------------------------------------------------------------
# The wells sit in a child placed at (5, 2) under the instance name XA, the
# GDS property 61 that the macro's references carry.

def two_level(path, top_labels=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("leaf")
    draw_wells(child, ("VDD", "xw_mid", "outp", "VSS"))
    top = library.new_cell("top")
    reference = gdstk.Reference(child, (5, 2))
    reference.set_gds_property(61, "XA")
    top.add(reference)
    for text, x, y in top_labels:
        label(top, text, x + 5, y + 2)
    library.write_gds(str(path))
    return path


def test_well_label_in_the_child(tmp_path):
    done = run(two_level(tmp_path / "child.gds"), "--cell", "top", "--wells")
    assert done.returncode == 0, done.stderr
    rows = table(done.stdout)
    assert set(rows) == {("isolated p-well", "xa_VDD", "xa_xw_mid"), ("n-well", "xa_VDD", "xa_VSS"),
                         ("n-well", "xa_outp", "xa_VSS")}
    area, perimeter, reverse, femto = rows["n-well", "xa_outp", "xa_VSS"]
    assert (area, perimeter) == pytest.approx((24.0, 20.0), abs=1e-3)


def test_shallowest_label_names_the_well(tmp_path):
    # the top cell labels the ring's and the substrate's ties, the child alone the p-well's
    path = two_level(tmp_path / "named.gds", [("VDD", 0.525, 3.39), ("VSS", 24.39, 1.89)])
    done = run(path, "--cell", "top", "--wells")
    assert done.returncode == 0, done.stderr
    assert set(table(done.stdout)) == {("isolated p-well", "VDD", "xa_xw_mid"), ("n-well", "VDD", "VSS"),
                                       ("n-well", "xa_outp", "VSS")}


def test_two_labels_at_the_shallowest_level_fail(tmp_path):
    path = two_level(tmp_path / "two.gds", [("VSS", 24.39, 1.89), ("GND", 24.3, 1.8)])
    done = run(path, "--cell", "top", "--wells")
    assert done.returncode != 0
    assert "two labels" in done.stderr and "GND" in done.stderr and "VSS" in done.stderr


# ------------------------------------------------------------------------------
# Whole extraction through Magic
# ------------------------------------------------------------------------------

def contact_column(cell, x, y, count):
    for i in range(count):
        rect(cell, CONT, x, y + 0.07 + 0.34 * i, x + 0.16, y + 0.23 + 0.34 * i)


def follower_layout(path):
    """One sg13_hv NMOS follower, W 2 um and L 0.6 um, in an isolated p-well tied to its source."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw_follower(library.new_cell("cell"))
    library.write_gds(str(path))
    return path


def draw_follower(cell):
    # NMOS as the kit's nmosHV draws it
    rect(cell, ACTIV, 0, 0, 1.28, 2)
    rect(cell, GATPOLY, 0.34, -0.18, 0.94, 2.68)
    rect(cell, TGO, -0.27, -0.52, 1.55, 2.52)
    contact_column(cell, 0.07, 0, 6)
    contact_column(cell, 1.05, 0, 6)
    rect(cell, METAL1, 0.07, 0, 0.23, 2)
    rect(cell, METAL1, 1.05, 0, 1.21, 2)
    rect(cell, CONT, 0.56, 2.45, 0.72, 2.61)
    rect(cell, METAL1, 0.44, 2.38, 0.84, 2.68)
    label(cell, "IN", 0.64, 2.53)

    # source to the well's tie
    tie(cell, 1.88, 0.61, True)
    rect(cell, METAL1, 1.05, 0.8, 2.47, 1.2)
    label(cell, "OUT", 1.6, 1.0)

    # ring on VDD, drain to the ring
    ring(cell, NWELL, (-1.75, -1.75, 4.41, 4.25), (-0.7, -0.7, 3.36, 3.2))
    rect(cell, NBULAY, -1.35, -1.35, 4.01, 3.85)
    ring(cell, ACTIV, (-1.51, -1.51, 4.17, 4.01), (-0.94, -0.94, 3.6, 3.44))
    for i in range(13):
        rect(cell, CONT, -1.305, -1.305 + 0.34 * i, -1.145, -1.145 + 0.34 * i)
    rect(cell, METAL1, -1.365, -1.365, -1.085, 3.0)
    rect(cell, METAL1, -1.2, 0.8, 0.23, 1.2)
    label(cell, "VDD", -1.225, 2.0)

    # substrate tie
    tie(cell, 6.0, 0.61, True, "VSS")


SCHEMATIC = """* follower
.subckt cell VDD VSS IN OUT
XM1 VDD IN OUT OUT sg13_hv_nmos w=2u l=0.6u ng=1
.ends cell
"""


def test_netlist_through_magic(tmp_path):
    gds = follower_layout(tmp_path / "cell.gds")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    output = tmp_path / "pex" / "cell.spice"
    done = run(gds, schematic, output, "--cell", "cell")
    assert done.returncode == 0, done.stdout + done.stderr
    text = output.read_text()

    assert re.search(r"^\.subckt cell VDD VSS IN OUT$", text, re.M)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 1
    drain, gate, source, body, model = devices[0][1:6]
    assert {drain, source} == {"VDD", "OUT"} and gate == "IN" and body == "OUT"
    assert model == "sg13_hv_nmos" and "pre_layout=0" in devices[0]

    wiring = [float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")]
    assert wiring and 0 < sum(wiring) < 1e-13

    junction = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("Cj")}
    hole = 4.06 * 3.9, 2 * (4.06 + 3.9)
    assert junction[("OUT", "VDD")] == pytest.approx(p_well_farads(*hole, 1.5), rel=1e-4)
    outline = 6.16 * 6.0, 2 * (6.16 + 6.0)
    assert junction[("VSS", "VDD")] == pytest.approx(n_well_farads(*outline, 3.0), rel=1e-4)


def test_unlabelled_port_fails(tmp_path):
    gds = follower_layout(tmp_path / "cell.gds")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC.replace("VDD VSS IN OUT\n", "VDD VSS IN OUT BIAS\n"))
    done = run(gds, schematic, tmp_path / "pex" / "cell.spice", "--cell", "cell")
    assert done.returncode != 0
    assert "port BIAS" in done.stderr
    assert not (tmp_path / "pex" / "cell.spice").exists()


# ------------------------------------------------------------------------------
# Devices leaf by leaf
# ------------------------------------------------------------------------------
# Two followers under the instance names XA and XB, their substrate ties
# joined by a strap in the top cell, and each port labelled in the top cell.

PAIR = """* two followers
.subckt cell VDD VSS IN OUT
XM1 VDD IN OUT OUT sg13_hv_nmos w=2u l=0.6u ng=1
.ends cell
.subckt pair VDDA VDDB VSS INA OUTA INB OUTB
{first}
{second}
.ends pair
"""
INSTANCES = {"XA": "XA VDDA VSS INA OUTA cell", "XB": "XB VDDB VSS INB OUTB cell"}


def pair_layout(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("cell")
    draw_follower(child)
    top = library.new_cell("pair")
    for name, x in (("XA", 0.0), ("XB", 12.0)):
        reference = gdstk.Reference(child, (x, 0))
        reference.set_gds_property(61, name)
        top.add(reference)
        suffix = name[-1]
        label(top, f"IN{suffix}", x + 0.64, 2.53)
        label(top, f"OUT{suffix}", x + 1.6, 1.0)
        label(top, f"VDD{suffix}", x - 1.225, 2.0)
    rect(top, METAL1, 6.19, -3.2, 6.59, 1.2)
    rect(top, METAL1, 6.19, -3.2, 18.59, -2.8)
    rect(top, METAL1, 18.19, -3.2, 18.59, 1.2)
    label(top, "VSS", 12.0, -3.0)
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("order", [("XB", "XA"), ("XA", "XB")])
def test_devices_in_instance_order(tmp_path, order):
    gds = pair_layout(tmp_path / "pair.gds")
    schematic = tmp_path / "pair.spice"
    schematic.write_text(PAIR.format(first=INSTANCES[order[0]], second=INSTANCES[order[1]]))
    output = tmp_path / "pex" / "pair.spice"
    done = run(gds, schematic, output, "--cell", "pair")
    assert done.returncode == 0, done.stdout + done.stderr
    devices = [line.split() for line in output.read_text().splitlines() if line.startswith("X")]
    assert [device[0] for device in devices] == ["X0", "X1"]
    assert [device[2] for device in devices] == [f"IN{name[-1]}" for name in order]
    assert f"devices by instance: {order[0]} 1, {order[1]} 1, top cell 0" in done.stdout

    # the child's own labels name no port, so the top cell's names win
    text = output.read_text()
    assert "xa_OUT" not in text and "xb_IN" not in text


def test_instance_without_reference_fails(tmp_path):
    gds = pair_layout(tmp_path / "pair.gds")
    schematic = tmp_path / "pair.spice"
    schematic.write_text(PAIR.format(first=INSTANCES["XA"], second=INSTANCES["XB"].replace("XB ", "XC ")))
    done = run(gds, schematic, tmp_path / "pex" / "pair.spice", "--cell", "pair")
    assert done.returncode != 0
    assert "XC" in done.stderr and not (tmp_path / "pex" / "pair.spice").exists()
