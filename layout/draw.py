# ------------------------------------------------------------------------------
# draw.py    schematic sizes and kit cells for the layout scripts
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import subprocess

import gdstk

from layers import METAL1, METAL2, METAL3, METAL4, METAL5, TGO, VIA1, VIA2, VIA3, VIA4

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
GRID = 0.005

VIA_BELOW = {VIA1: METAL1, VIA2: METAL2, VIA3: METAL3, VIA4: METAL4}
VIA_ABOVE = {VIA1: METAL2, VIA2: METAL3, VIA3: METAL4, VIA4: METAL5}


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
def read_subckts(path, found=None):
    """{name: (ports, device lines as word lists)} of a SPICE file and its includes."""
    found = {} if found is None else found
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    name = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subckts(pathlib.Path(path).parent / words[1].strip("\"'"), found)
        elif keyword == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def leaf_devices(cell):
    """Ports and MOS devices of ip/CELL.spice, a subcircuit of kit devices alone."""
    ports, body = read_subckts(ROOT / "ip" / f"{cell}.spice")[cell]
    devices = {}
    for words in body:
        if len(words) < 6 or words[5] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise SystemExit(f"{cell}: the layout script draws kit MOS alone, not {' '.join(words)}")
        name, d, g, s, b, model, *params = words
        size = {key: float(value.rstrip("u")) for key, value in (param.split("=") for param in params)}
        devices[name[1:]] = {"kind": "n" if model.endswith("nmos") else "p",
                             "w": size["w"], "l": size["l"], "ng": int(size.get("ng", 1)),
                             "d": d, "g": g, "s": s, "b": b}
    return ports, devices


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def mos_variant(device, ng=None):
    """Cell name and PCell call of a MOS drawn with ng of its fingers."""
    ng = ng or device["ng"]
    single = device["w"] / device["ng"]
    name = f"{device['kind']}mos_{round(single * ng * 1000)}_{round(device['l'] * 1000)}_{ng}"
    pcell = "nmosHV" if device["kind"] == "n" else "pmosHV"
    return name, [pcell, {"w": f"{single * ng:g}u", "l": f"{device['l']:g}u", "ng": str(ng)}]


def tap_variant(kind, width, height):
    """Cell name and PCell call of a ptap1 or ntap1 of the given size."""
    name = f"{kind}_{round(width * 1000)}_{round(height * 1000)}"
    return name, [f"{kind}1", {"w": f"{width:g}u", "l": f"{height:g}u"}]


# ------------------------------------------------------------------------------
# Cells in a row
# ------------------------------------------------------------------------------
# A row cell is a dict: type (n, p or tap), name, width, height, l, flip, and
# the x of its source and drain stripes and of its gate fingers, each with its
# net, measured from the cell's left edge.

FINGER  = 0.38     # finger pitch is l + 0.38 in the kit's MOS cells
END     = 0.30     # contacted diffusion at each end of a MOS cell
GAP     = 0.40     # diffusion break between cells
TAP_GAP = 0.60     # tap to MOS diffusion
TAP_WIDTH = {"ptap": 0.78, "ntap": 1.00}     # an ntap1 at least 1 um wide (NBL.a)


def mos_cell(device, fingers, variants, flip=False, source=None, drain=None):
    """A MOS drawn with some of its fingers, its source first unless flipped."""
    name, call = mos_variant(device, fingers)
    variants[name] = call
    pitch = device["l"] + FINGER
    width = END + fingers * pitch
    nets = [source or device["s"], drain or device["d"]]
    stripes = [(END / 2 + i * pitch, nets[i % 2]) for i in range(fingers + 1)]
    gates = [(0.34 + device["l"] / 2 + i * pitch, device["g"]) for i in range(fingers)]
    if flip:
        stripes = [(width - x, net) for x, net in stripes]
        gates = [(width - x, net) for x, net in gates]
    return {"type": device["kind"], "name": name, "width": width, "height": device["w"] / device["ng"],
            "l": device["l"], "flip": flip, "stripes": stripes, "gates": gates}


def tap_cell(kind, height, net, variants):
    """A ptap1 or ntap1 of the given height on one net."""
    width = TAP_WIDTH[kind]
    name, call = tap_variant(kind, width, height)
    variants[name] = call
    return {"type": "tap", "name": name, "width": width, "height": height, "l": 0, "flip": False,
            "stripes": [(width / 2, net)], "gates": []}


def shares(left, right):
    """Whether two neighbouring MOS cells share the diffusion between them."""
    if left["type"] != right["type"] or left["type"] == "tap" or left["height"] != right["height"]:
        return False
    return max(left["stripes"])[1] == min(right["stripes"])[1]


def next_x(previous, cell, space=None):
    """Left edge of cell after previous in a row, or at space from it when given."""
    if previous is None:
        return 0.0
    if space is not None:
        return previous["x"] + previous["width"] + space
    if shares(previous, cell):
        return previous["x"] + previous["width"] - END
    return previous["x"] + previous["width"] + (TAP_GAP if "tap" in (previous["type"], cell["type"]) else GAP)


def build_pcells(variants, path):
    """The kit's cells of variants, made by its PCells in KLayout and cached in path."""
    path = pathlib.Path(path)
    spec = path.with_suffix(".json")
    text = json.dumps(variants, indent=1, sort_keys=True)
    if not path.exists() or not spec.exists() or spec.read_text() != text:
        path.unlink(missing_ok=True)
        spec.write_text(text)
        environment = dict(os.environ)
        environment.setdefault("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
        subprocess.run(["klayout", "-b", "-r", str(ROOT / "layout" / "pcells.py"),
                        "-rd", f"spec={spec}", "-rd", f"out={path}"], check=True, env=environment)
    return gdstk.read_gds(str(path)).cells


def write_gds(top, variants, path, cells=(), frame=None):
    """The top cell with the kit cells that it uses, and any other cells, into one GDS.

    Every device is an sg13_hv MOS, so thick gate oxide covers the whole cell,
    0.5 um beyond its shapes or exactly over frame (x0, y0, x1, y1).
    """
    (x0, y0), (x1, y1) = top.bounding_box()
    rect(top, TGO, *(frame or (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)))

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("mairect", unit=1e-6, precision=1e-9)
    library.add(top)
    kit = [cell for cell in build_pcells(variants, path.with_name(f"{top.name}_pcells.gds")) if cell.name in variants]
    add_cells(library, [*kit, *cells])
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


def add_cells(library, cells):
    """Cells into a library, each name once.

    The kit cells of several leaves share names, and a name stands for one
    PCell call, so a second copy is dropped once its outline and shape count
    agree with the first.
    """
    held = {cell.name: cell for cell in library.cells}
    for cell in cells:
        first = held.get(cell.name)
        if first is None:
            library.add(cell)
            held[cell.name] = cell
        elif first is not cell and (len(first.polygons) != len(cell.polygons)
                                    or first.bounding_box() != cell.bounding_box()):
            raise SystemExit(f"two different cells are named {cell.name}")


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, columns=1, rows=1):
    """Via1 to Via3 array centred on (x, y), with the metal enclosures on both sides."""
    pitch = 0.50
    for i in range(columns):
        for j in range(rows):
            cx, cy = x + (i - (columns - 1) / 2) * pitch, y + (j - (rows - 1) / 2) * pitch
            rect(cell, layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    half_x, half_y = (columns - 1) * pitch / 2, (rows - 1) * pitch / 2
    for metal in (VIA_BELOW[layer], VIA_ABOVE[layer]):
        along, across = (0.145, 0.13) if metal in (METAL2, METAL4) else (0.13, 0.145)
        rect(cell, metal, x - half_x - along, y - half_y - across, x + half_x + along, y + half_y + across)
