# ------------------------------------------------------------------------------
# pcells.py    kit device cells for the core, KLayout batch mode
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


def main():
    with open(spec) as handle:            # noqa: F821 (set by -rd)
        variants = json.load(handle)

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("pcells: library SG13_dev is not loaded")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    for name, (pcell, params) in sorted(variants.items()):
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            raise SystemExit(f"pcells: {pcell} {params} was not made")
        cell = layout.create_cell(name)
        cell.copy_tree(proxy)
        proxy.prune_cell()
        if cell.bbox().empty():
            raise SystemExit(f"pcells: {name} is empty")

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out, options)            # noqa: F821 (set by -rd)
    print(f"pcells: {len(variants)} cells in {out}")  # noqa: F821


main()
