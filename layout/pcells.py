# ------------------------------------------------------------------------------
# pcells.py    kit device cells, KLayout batch mode
# ------------------------------------------------------------------------------
# Run as: klayout -b -r layout/pcells.py -rd spec=LIST.json -rd out=CELLS.gds
# LIST.json maps a cell name to [pcell, {parameter: value}]. Each variant is
# made by the kit's own PCell, one after another, and copied into a plain cell
# of that name, so that gdstk can read the file without the PCell library.

import json
import os
import sys

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

MOS = ("nmosHV", "pmosHV")


def stop(message):
    """Leave with status 1. KLayout's batch mode ends a SystemExit with status 0."""
    print(f"pcells: {message}", file=sys.stderr)
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(1)


def microns(text):
    return float(text.rstrip("u"))


def check_mos(layout, cell, name, params):
    """Stop unless the drawn channel is ng rectangles of l by w/ng.

    The kit's HV PCells widen a finger under 0.30 um into a dogbone and say
    nothing, and such a device fails LVS against its schematic.
    """
    def region(number):
        index = layout.find_layer(number, 0)
        return pya.Region(cell.begin_shapes_rec(index)).merged() if index is not None else pya.Region()

    activ, poly = region(1), region(5)
    ng = int(params.get("ng", "1"))
    width = round(microns(params["w"]) / ng / layout.dbu)
    length = round(microns(params["l"]) / layout.dbu)
    gates = sorted((gate.bbox().width(), gate.bbox().height()) for gate in (activ & poly).each())
    problems = []
    if activ.count() != 1 or activ.area() != activ.bbox().area() or activ.bbox().height() != width:
        problems.append(f"diffusion {activ.bbox().height() * layout.dbu:g} um high, not one "
                        f"{width * layout.dbu:g} um rectangle")
    if gates != [(length, width)] * ng:
        drawn = ", ".join(f"{l * layout.dbu:g} x {w * layout.dbu:g}" for l, w in gates)
        problems.append(f"gates {drawn} um, not {ng} of {length * layout.dbu:g} x {width * layout.dbu:g}")
    if problems:
        stop(f"{name} differs from the size asked: {'; '.join(problems)}")


def main():
    with open(spec) as handle:            # noqa: F821 (set by -rd)
        variants = json.load(handle)

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        stop("library SG13_dev is not loaded")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    for name, (pcell, params) in sorted(variants.items()):
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            stop(f"{pcell} {params} was not made")
        cell = layout.create_cell(name)
        cell.copy_tree(proxy)
        proxy.prune_cell()
        if cell.bbox().empty():
            stop(f"{name} is empty")
        if pcell in MOS:
            check_mos(layout, cell, name, params)

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out, options)            # noqa: F821 (set by -rd)
    print(f"pcells: {len(variants)} cells in {out}")  # noqa: F821


main()
