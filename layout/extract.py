#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extract.py    Magic's wiring capacitance plus the well junctions
# ------------------------------------------------------------------------------
# Run by $PYTHON_EXE, which has the klayout module:
#
#     $PYTHON_EXE layout/extract.py build/gds/core.gds ip/core.spice build/pex/core.spice
#     $PYTHON_EXE layout/extract.py build/gds/core.gds --wells
#
# A cell with named references (GDS property 61, the instance names of its
# schematic) is extracted flat with the labels of every level, each child's
# under its instance's name, and its devices are written leaf by leaf.

import argparse
import pathlib
import re
import shlex
import sys

import klayout.db as db

import magic
from gdsfile import read_cell
from layers import ACTIV, CONT, NBULAY, NSD_BLOCK, NWELL, PSD, STACK

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# Texts on these layer numbers name nets, as in the sign-off extraction. Pin
# (2) and label (25) shapes of the metals are dropped before Magic reads the
# layout, because Magic would take them for metal, and pin labels reach Magic
# as plain labels, since the netlist's ports come from the schematic.
LABELLED      = {1, 5, 8, 10, 30, 31, 40, 46, 50, 67, 126, 134}
METALS        = {layer[0] for layer in STACK[::2]}
UNPRINTED     = {2, 25}
INSTANCE_NAME = 61     # GDS property attribute that names a reference

# ------------------------------------------------------------------------------
# Junction coefficients
# ------------------------------------------------------------------------------
# Each junction is the depletion capacitance of an ngspice level-1 diode,
# cj·A / (1 + V/vj)^mj + cjsw·P / (1 + V/php)^mjsw, with A in um2 and P in um.


class Junction:
    def __init__(self, name, cj, vj, mj, cjsw, php, mjsw, less_perimeter=0.0, corner=None):
        self.name, self.cj, self.vj, self.mj = name, cj, vj, mj
        self.cjsw, self.php, self.mjsw = cjsw, php, mjsw
        self.less_perimeter, self.corner = less_perimeter, corner

    def farads(self, area, perimeter, reverse):
        if reverse < 0:
            raise ExtractError(f"the {self.name} junction would be forward-biased by {-reverse:g} V")
        perimeter = max(perimeter - self.less_perimeter, 0.0)
        value = self.cj * area / (1 + reverse / self.vj) ** self.mj
        value += self.cjsw * perimeter / (1 + reverse / self.php) ** self.mjsw
        if self.corner:
            cjsw, php, mjsw, length = self.corner
            value += cjsw * length / (1 + reverse / php) ** mjsw
        return value


# Isolated p-well to nBuLay: diodes.lib, subcircuit dpwdnw, model dincaparea_mod.
# The kit's own instance takes pj = inner perimeter - 3 um.
P_WELL_TO_NBULAY = Junction("p-well to nBuLay",
                            cj=967.2e-18, vj=0.7312, mj=0.3436,
                            cjsw=436e-18, php=0.7036, mjsw=0.3234,
                            less_perimeter=3.0)

# nBuLay and NWell to substrate: diodes.lib, subcircuit ddnwpsub, models
# doutcaparea_mod and doutcapcorner_mod at xd = 0 (no PWell:block). The
# corner model adds a fixed 14.4 um of perimeter to every well.
N_WELL_TO_SUBSTRATE = Junction("n-well to substrate",
                               cj=70.13e-18, vj=0.3357, mj=0.3874,
                               cjsw=471.3008e-18, php=0.6372219, mjsw=0.2842892,
                               corner=(389.8354e-18, 0.51, 0.3029153, 14.4))

# The kit has no junction model of a bare NWell. Its DRC deck derives nBuLay
# under every NWell wider than about 3 um, 1 um inside its edge, so a
# source-tied or VDD n-well meets the substrate through the same junction as
# the isolation ring, and ddnwpsub stands for both.

# ------------------------------------------------------------------------------
# Bias of the linear capacitors
# ------------------------------------------------------------------------------
# Every junction is taken at the lowest supplies, 3.0 V and VDDD = 1.08 V,
# with VSS at 0 and every other net at VCM = 1.5 V. Depletion capacitance is
# largest at the lowest reverse bias. X and the transresistor outputs stay
# within about 0.1 V of VCM, and the follower wells sit nearly 1 V further
# from the other side of their junctions, so no well in use holds more than
# about 2 % above these figures. The slow corners that set the bandwidth rows
# run at 3.0 V.

SUPPLY = {"vdd": 3.0, "vddd": 1.08, "vss": 0.0}
OTHER_NET_V = 1.5

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error {{the cell was not read}} }}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class ExtractError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Label:
    def __init__(self, text, layer, x, y, depth=0):
        self.text, self.layer, self.x, self.y, self.depth = text, layer, x, y, depth

    def place(self):
        return f"({self.x / 1000:g}, {self.y / 1000:g})"


class Child:
    """A named reference of the top cell: its instance name, its cell and its placement in um."""

    def __init__(self, name, cell, trans):
        self.name, self.cell, self.trans = name, cell, trans


def read_layout(gds, cell_name):
    """The top cell flattened on a 1 nm grid: {layer: Region}, the labels of
    every level and the named references of the top cell.

    A label inside a named reference carries the reference's lower-case
    instance name as a prefix (xcore_x) and its depth. Unnamed references are
    the kit's device cells, whose texts name nothing.
    """
    layout, top = read_cell(gds, cell_name, ExtractError)
    scale = db.ICplxTrans(layout.dbu / 0.001)

    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region()
        region.insert(top.begin_shapes_rec(index), scale)
        if not region.is_empty():
            layer = (info.layer, info.datatype)
            regions[layer] = regions.get(layer, db.Region()) + region
    if not regions:
        raise ExtractError(f"{gds}: the cell {cell_name} holds no shapes")

    labels = []

    def collect(cell, trans, prefix, depth):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer in LABELLED:
                for text in cell.shapes(index).each(db.Shapes.STexts):
                    point = trans * db.Point(text.text.x, text.text.y)
                    labels.append(Label(prefix + text.text.string, (info.layer, info.datatype), point.x, point.y, depth))
        for instance in cell.each_inst():
            name = instance.property(INSTANCE_NAME)
            if name is None:
                continue
            if instance.is_regular_array():
                raise ExtractError(f"the named reference {name} in {cell.name} is an array")
            collect(instance.cell, trans * instance.cplx_trans, f"{prefix}{str(name).lower()}_", depth + 1)

    collect(top, scale, "", 0)
    children = [Child(str(instance.property(INSTANCE_NAME)), instance.cell.name, instance.dcplx_trans)
                for instance in top.each_inst() if instance.property(INSTANCE_NAME) is not None]
    return regions, labels, children


def write_flat(regions, labels, cell_name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for (number, datatype), region in regions.items():
        if number in METALS and datatype in UNPRINTED:
            continue
        cell.shapes(layout.layer(number, datatype)).insert(region)
    for label in labels:
        number, datatype = label.layer
        if number in METALS and datatype == 2:
            datatype = 25
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(label.text, label.x, label.y))
    layout.write(str(path))


# ------------------------------------------------------------------------------
# Wells and their nets
# ------------------------------------------------------------------------------

class Well:
    def __init__(self, kind, region, ties, area, perimeter):
        self.kind, self.region, self.ties = kind, region, ties
        self.area, self.perimeter = area, perimeter
        self.net, self.outer = None, None

    def place(self):
        box = self.region.bbox()
        return f"({box.left / 1000:g}, {box.bottom / 1000:g})"


def um2(value):
    return value / 1e6


def um(value):
    return value / 1e3


def find_wells(regions):
    """Isolated p-wells, n-wells and the substrate, each with its tie Activ."""
    def layer(key):
        return regions.get(key, db.Region()).merged()

    activ, psd, nwell, nbulay = layer(ACTIV), layer(PSD), layer(NWELL), layer(NBULAY)
    p_activ = activ & psd
    n_activ = activ - psd - layer(NSD_BLOCK)

    wells, isolated = [], db.Region()
    for polygon in nwell.each():
        shape = db.Region(polygon)
        area, perimeter = polygon.area(), polygon.perimeter()
        n_well = Well("n-well", shape, n_activ & shape, 0, 0)
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            inside = db.Region(hole)
            if (inside - nbulay).is_empty():
                # nBuLay closes the hole, so it is an isolated p-well and the
                # ring's junction to the substrate keeps the hole's area.
                area += hole.area()
                perimeter -= hole.perimeter()
                p_well = Well("isolated p-well", inside, p_activ & inside, um2(hole.area()), um(hole.perimeter()))
                p_well.outer = n_well
                wells.append(p_well)
                isolated += inside
        n_well.area, n_well.perimeter = um2(area), um(perimeter)
        wells.append(n_well)

    extent = db.Box()
    for region in regions.values():
        extent += region.bbox()
    substrate = db.Region(extent.enlarged(1000, 1000)) - nwell - isolated
    wells.append(Well("substrate", substrate, p_activ & substrate, 0, 0))
    return wells, regions.get(CONT, db.Region()), [layer(key) for key in STACK]


def wiring_of(start, stack):
    """The metal and via shapes joined to the Metal1 shapes in start, layer by layer."""
    found = [start, *(db.Region() for _ in stack[1:])]
    counts = None
    while counts != [region.count() for region in found]:
        counts = [region.count() for region in found]
        for i in range(len(stack) - 1):
            found[i + 1] = stack[i + 1].interacting(found[i]) + found[i + 1]
            found[i] = stack[i].interacting(found[i + 1]) + found[i]
        found = [region.merged() for region in found]
    return found


def name_wells(wells, contacts, stack, labels):
    """Each well takes the label that lies on the wiring of its tie contacts.

    Where the wiring carries labels of several levels of the hierarchy, the
    shallowest level names the well, and it must hold one label.
    """
    metals = {key[0]: index for index, key in enumerate(STACK) if index % 2 == 0}
    problems = []
    for well in wells:
        ties = contacts & well.ties
        found = {}
        if not ties.is_empty():
            wiring = wiring_of(stack[0].interacting(ties), stack)
            for label in labels:
                if label.layer[0] in metals:
                    spot = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
                    if not (wiring[metals[label.layer[0]]] & spot).is_empty():
                        found.setdefault(label.depth, set()).add(label.text)
        texts = found[min(found)] if found else set()
        # SPICE names know no case, so X and x are one label.
        texts = sorted({text.lower(): text for text in sorted(texts, reverse=True)}.values())
        if well.kind == "substrate" and well.ties.is_empty():
            problems.append("the substrate has no tie")
        elif not texts:
            problems.append(f"the {well.kind} at {well.place()} has no label on its tie's wiring")
        elif len(texts) > 1:
            problems.append(f"the {well.kind} at {well.place()} has two labels on its tie's wiring: {', '.join(texts)}")
        else:
            well.net = texts[0]
    if problems:
        raise ExtractError("; ".join(problems))
    return wells


def level(net):
    return SUPPLY.get(net.lower(), OTHER_NET_V)


def junctions(wells):
    """(kind, n-side net, p-side net, area um2, perimeter um, reverse V, farads) of every well."""
    substrate = next(well for well in wells if well.kind == "substrate")
    found = []
    for well in wells:
        if well.kind == "isolated p-well":
            n_net, p_net, junction = well.outer.net, well.net, P_WELL_TO_NBULAY
        elif well.kind == "n-well":
            n_net, p_net, junction = well.net, substrate.net, N_WELL_TO_SUBSTRATE
        else:
            continue
        reverse = level(n_net) - level(p_net)
        found.append((well.kind, n_net, p_net, well.area, well.perimeter, reverse,
                      junction.farads(well.area, well.perimeter, reverse)))
    return found


# ------------------------------------------------------------------------------
# Schematic ports
# ------------------------------------------------------------------------------

def read_ports(schematic, cell_name):
    path = pathlib.Path(schematic)
    if not path.is_file():
        raise ExtractError(f"{schematic} does not exist")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ExtractError(f"{schematic} has no .subckt {cell_name}")


def read_instances(schematic, cell_name):
    """Names of the subcircuit instances of cell_name, in netlist order."""
    text = re.sub(r"\n\+", " ", pathlib.Path(schematic).read_text())
    names, inside = [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) >= 2 and words[1].lower() == cell_name.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            names.append(words[0])
    return names


# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------

def run_magic(flat_gds, cell_name, folder):
    try:
        magic.run(MAGIC_SCRIPT.format(gds=flat_gds.name, cell=cell_name), folder, "extract", "SCRIPT FINISHED")
    except magic.MagicError as error:
        raise ExtractError(str(error)) from None
    spice, ext = folder / f"{cell_name}.spice", folder / f"{cell_name}.ext"
    if not spice.is_file() or not ext.is_file():
        raise ExtractError(f"Magic wrote no netlist; see {folder / 'extract.log'}")
    return spice.read_text(), ext.read_text()


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise ExtractError(f"cannot read the value {word!r} in Magic's netlist")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def read_magic(spice, ext):
    """Devices as (name, nodes, model, parameters), capacitors as (a, b, farads), and {alias: alias}."""
    devices, capacitors = [], []
    text = re.sub(r"\n\+", " ", spice)
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or line.lower().startswith((".subckt", ".ends", ".end")):
            continue
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            split = next((i for i, word in enumerate(words) if "=" in word), len(words))
            if split < 3:
                raise ExtractError(f"cannot read the device line {line[:80]!r}")
            devices.append((words[0], words[1:split - 1], words[split - 1], words[split:]))
        elif letter == "C" and len(words) >= 4:
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise ExtractError(f"Magic wrote an element that is no kit device or capacitor: {line[:80]!r}")
    if not devices:
        raise ExtractError("Magic found no device")

    aliases = {}

    def root(name):
        while aliases.get(name, name) != name:
            name = aliases[name]
        return name

    for a, b in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext, re.M):
        aliases.setdefault(a, a)
        aliases.setdefault(b, b)
        aliases[root(a)] = root(b)
    return devices, capacitors, aliases


def device_places(devices, ext, aliases):
    """The place in um of each of Magic's devices, read from its .ext.

    The netlist names no place, so each device is matched to an .ext device
    of the same model, size, nets and diffusion areas. Devices that agree in
    all of these are alike in the circuit too, so any pairing of them serves.
    """
    scale = re.search(r"^scale (\S+) (\S+) (\S+)$", ext, re.M)
    if not scale:
        raise ExtractError("Magic's .ext gives no scale")
    unit = float(scale[3]) / 100

    stripped = {}
    for a, b in aliases.items():
        stripped[a.rstrip("#")] = b.rstrip("#")

    def root(name):
        name = name.rstrip("#")
        while stripped.get(name, name) != name:
            name = stripped[name]
        return name

    def key(model, gate, body, terminals, w, l):
        sides = frozenset((root(net), round(area, 4), round(perimeter, 4)) for net, area, perimeter in terminals)
        return model, root(gate), root(body), sides, round(w, 4), round(l, 4)

    pool = {}
    for line in ext.splitlines():
        if not line.startswith("device "):
            continue
        try:
            words = shlex.split(line)
            model, x, y, rest = words[2], int(words[3]), int(words[4]), words[7:]
            params = {}
            while rest and "=" in rest[0]:
                name, value = rest.pop(0).split("=", 1)
                params[name] = float(value)
            body, gate, terminals = rest[0], rest[1], []
            for k in range(4, len(rest), 3):
                area, perimeter = (float(value) for value in rest[k + 2].split(","))
                terminals.append((rest[k], area * unit ** 2, perimeter * unit))
            size = params["w"] * unit, params["l"] * unit
        except (IndexError, KeyError, ValueError):
            raise ExtractError(f"cannot read the device line {line[:80]!r} of Magic's .ext") from None
        pool.setdefault(key(model, gate, body, terminals, *size), []).append((x * unit, y * unit))

    places = []
    for name, nodes, model, parameters in devices:
        values = {word.split("=", 1)[0]: number(word.split("=", 1)[1]) for word in parameters if "=" in word}
        try:
            drain, gate, source, body = nodes
            terminals = [(drain, values["ad"] * 1e12, values["pd"] * 1e6),
                         (source, values["as"] * 1e12, values["ps"] * 1e6)]
            found = pool.get(key(model, gate, body, terminals, values["w"] * 1e6, values["l"] * 1e6))
        except (ValueError, KeyError):
            found = None
        if not found:
            raise ExtractError(f"the device {name} of Magic's netlist has no like device in its .ext")
        places.append(found.pop(0))
    return places


def leaf_order(gds, cell_name, folder):
    """(model, w, l, x, y) of each device of a leaf, in the order of its own extraction."""
    regions, labels, _ = read_layout(gds, cell_name)
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / f"{cell_name}.gds"
    write_flat(regions, labels, cell_name, flat)
    spice, ext = run_magic(flat, cell_name, folder)
    devices, _, aliases = read_magic(spice, ext)
    return [(model, *size_of(parameters), *place)
            for (_, _, model, parameters), place in zip(devices, device_places(devices, ext, aliases))]


def size_of(parameters):
    values = {word.split("=", 1)[0]: word.split("=", 1)[1] for word in parameters if "=" in word}
    return round(number(values.get("w", "0")) * 1e6, 4), round(number(values.get("l", "0")) * 1e6, 4)


def order_by_leaf(devices, places, children, instances, orders):
    """Devices leaf by leaf in the schematic's instance order, each leaf's in
    the order of that leaf's own extraction, renamed X0, X1, ... in that order.

    ngspice deals mismatch draws in netlist order, and Magic writes a flat
    netlist in an order set by the places of the devices, so without this a
    moved leaf would deal the others new draws. Magic may also write a device
    with drain and source exchanged against the leaf's own netlist, which the
    symmetric MOS model does not notice.
    """
    by_name = {child.name.lower(): child for child in children}
    missing = [name for name in instances if name.lower() not in by_name]
    if missing:
        raise ExtractError(f"the schematic's instances {', '.join(missing)} have no named reference in the layout")
    unknown = [child.name for child in children if child.name.lower() not in {name.lower() for name in instances}]
    if unknown:
        raise ExtractError(f"the named references {', '.join(unknown)} are no instances of the schematic")

    slots, expected = {}, {}
    for k, name in enumerate(instances):
        child = by_name[name.lower()]
        expected[name] = len(orders[child.cell])
        for i, (model, w, l, x, y) in enumerate(orders[child.cell]):
            point = child.trans * db.DPoint(x, y)
            slots.setdefault((model, w, l, round(point.x, 3), round(point.y, 3)), []).append((k, i))

    keyed, counts = [], dict.fromkeys(instances, 0)
    for n, ((name, nodes, model, parameters), (x, y)) in enumerate(zip(devices, places)):
        hits = slots.get((model, *size_of(parameters), round(x, 3), round(y, 3)))
        if hits:
            k, i = hits.pop(0)
            counts[instances[k]] += 1
            keyed.append(((k, i), n))
        else:
            keyed.append(((len(instances), n), n))
    short = [f"{name} ({counts[name]} of {expected[name]})" for name in instances if counts[name] != expected[name]]
    if short:
        raise ExtractError(f"the flat extraction misses devices of {', '.join(short)}")

    ordered = [devices[n] for _, n in sorted(keyed)]
    print("devices by instance: " + ", ".join(f"{name} {counts[name]}" for name in instances)
          + f", top cell {len(devices) - sum(counts.values())}")
    return [(f"X{n}", nodes, model, parameters) for n, (_, nodes, model, parameters) in enumerate(ordered)]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def build_netlist(cell_name, ports, devices, capacitors, aliases, found, title, depths=None):
    """The netlist text and its wiring capacitance.

    A net without a port or well label takes Magic's name, or the label of the
    shallowest level among its names where Magic chose a deeper one, so that
    the nets between leaves keep the names of the schematic above them.
    """
    depths = depths or {}

    def root(name):
        while aliases.get(name, name) != name:
            name = aliases[name]
        return name

    nets = {node for _, nodes, _, _ in devices for node in nodes} | {node for a, b, _ in capacitors for node in (a, b)}
    known = {}
    for net in nets:
        for alias in {net, *(name for name in aliases if root(name) == root(net))}:
            known.setdefault(alias.lower(), set()).add(net)

    def magic_net(name):
        hits = known.get(name.lower(), set())
        if len(hits) > 1:
            raise ExtractError(f"Magic's nets {', '.join(sorted(hits))} all stand for {name}")
        return next(iter(hits), None)

    names, taken = {}, set()
    for port in ports:
        net = magic_net(port)
        if net is None:
            raise ExtractError(f"the port {port} is on no net that Magic found; label it in the top cell")
        if net in names:
            raise ExtractError(f"the ports {names[net]} and {port} are one net")
        names[net] = port
        taken.add(port.lower())
    for kind, n_net, p_net, *_ in found:
        for label in (n_net, p_net):
            net = magic_net(label)
            if net is None:
                raise ExtractError(f"the label {label} of a {kind} names no net that Magic found")
            if net not in names:
                names[net] = label
                taken.add(label.lower())
    def shallowest(net):
        labelled = [name for name in {net, *(name for name in aliases if root(name) == root(net))}
                    if name.lower() in depths]
        if not labelled:
            return net
        best = min(depths[name.lower()] for name in labelled)
        if depths.get(net.lower()) == best:
            return net
        return sorted(name for name in labelled if depths[name.lower()] == best)[0]

    for net in sorted(nets - set(names)):
        word = re.sub(r"[^\w\[\]]+", "_", shallowest(net)).strip("_") or "net"
        while word.lower() in taken or word == "0":
            word += "_"
        names[net] = word
        taken.add(word.lower())

    lines = [f"* {title}", f".subckt {cell_name} {' '.join(ports)}"]
    for name, nodes, model, parameters in devices:
        if model.startswith("sg13_") and not any(word.startswith("pre_layout=") for word in parameters):
            parameters = [*parameters, "pre_layout=0"]
        lines.append(" ".join([name, *(names[node] for node in nodes), model, *parameters]))

    wiring = sorted((*sorted((names[a], names[b])), farads) for a, b, farads in capacitors if a != b and farads > 0)
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(wiring)]

    for n, (kind, n_net, p_net, area, perimeter, reverse, farads) in enumerate(found):
        n_name, p_name = names[magic_net(n_net)], names[magic_net(p_net)]
        if n_name != p_name:
            lines.append(f"Cj{n} {p_name} {n_name} {farads:.6g}")

    # ngspice needs a DC path from metal that only capacitors touch.
    on_devices = {names[node] for _, nodes, _, _ in devices for node in nodes}
    loose = sorted({name for a, b, _ in wiring for name in (a, b)} - on_devices - set(ports))
    lines += [f"Rfloat{n} {name} 0 1e15" for n, name in enumerate(loose)]
    lines += [f".ends {cell_name}", ""]
    return "\n".join(lines), sum(farads for *_, farads in wiring)


# ------------------------------------------------------------------------------
# Wiring bounds
# ------------------------------------------------------------------------------

def check_wiring(text, bounds):
    """Wiring capacitance of each bounded net, from the Cw lines of the netlist."""
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            for net in {words[1].lower(), words[2].lower()}:
                totals[net] = totals.get(net, 0.0) + float(words[3])
    over = []
    for bound in bounds:
        net, _, most = bound.partition("=")
        if net.lower() not in totals:
            raise ExtractError(f"the bounded net {net} has no wiring in the netlist")
        femto = totals[net.lower()] * 1e15
        print(f"wiring of {net}: {femto:.2f} fF (at most {float(most):g})")
        if femto > float(most):
            over.append(net)
    if over:
        raise ExtractError(f"wiring over its bound on {', '.join(over)}")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def wells_table(found):
    rows = [f"{'well':<16} {'n side':<12} {'p side':<12} {'area um2':>10} {'perim um':>9} {'V':>5} {'fF':>9}"]
    for kind, n_net, p_net, area, perimeter, reverse, farads in found:
        rows.append(f"{kind:<16} {n_net:<12} {p_net:<12} {area:>10.3f} {perimeter:>9.3f} {reverse:>5.2f} {farads * 1e15:>9.4f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's wiring capacitance plus the well junctions")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("schematic", nargs="?")
    parser.add_argument("output", nargs="?")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--wells", action="store_true", help="print the well junctions only")
    parser.add_argument("--work", help="folder for Magic's files (default: beside the output)")
    parser.add_argument("--most", action="append", default=[], metavar="NET=FF",
                        help="fail if the wiring on NET exceeds FF femtofarads")
    parser.add_argument("--netlist", help="check the --most bounds on this extracted netlist only")
    args = parser.parse_args(argv)

    # A failed run must leave no netlist behind for signoff to simulate.
    if args.output and not args.wells:
        pathlib.Path(args.output).unlink(missing_ok=True)

    try:
        if args.netlist:
            if not args.most:
                raise ExtractError("--netlist needs at least one --most bound")
            check_wiring(pathlib.Path(args.netlist).read_text(), args.most)
            return 0
        if not args.gds:
            raise ExtractError("give the layout")
        regions, labels, children = read_layout(args.gds, args.cell)
        wells = name_wells(*find_wells(regions), labels)
        found = junctions(wells)
        print(wells_table(found))
        if args.wells:
            return 0
        if not args.schematic or not args.output:
            raise ExtractError("give the schematic and the output netlist, or --wells")
        ports = read_ports(args.schematic, args.cell)

        output = pathlib.Path(args.output)
        folder = pathlib.Path(args.work) if args.work else output.parent / f"{args.cell}_magic"
        folder.mkdir(parents=True, exist_ok=True)
        for old in (folder / f"{args.cell}.spice", folder / f"{args.cell}.ext"):
            old.unlink(missing_ok=True)
        flat = folder / f"{args.cell}.gds"
        write_flat(regions, labels, args.cell, flat)
        spice, ext = run_magic(flat, args.cell, folder)
        devices, capacitors, aliases = read_magic(spice, ext)
        if children:
            instances = read_instances(args.schematic, args.cell)
            places = device_places(devices, ext, aliases)
            orders = {cell: leaf_order(args.gds, cell, folder / cell) for cell in sorted({child.cell for child in children})}
            devices = order_by_leaf(devices, places, children, instances, orders)
        depths = {}
        for label in labels:
            depths[label.text.lower()] = min(label.depth, depths.get(label.text.lower(), label.depth))

        title = f"{args.cell}, Magic's capacitance-only extraction with well junctions (layout/extract.py)"
        text, wiring = build_netlist(args.cell, ports, devices, capacitors, aliases, found, title, depths)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
        wells_farads = sum(farads for *_, farads in found)
        print(f"{output}: {len(devices)} devices, {wiring * 1e15:.4g} fF of wiring, "
              f"{wells_farads * 1e15:.4g} fF in {len(found)} well junctions")
        check_wiring(text, args.most)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
