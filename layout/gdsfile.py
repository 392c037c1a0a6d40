# ------------------------------------------------------------------------------
# gdsfile.py    read one cell of a GDS with the klayout module
# ------------------------------------------------------------------------------

import pathlib

import klayout.db as db


def read_cell(gds, cell_name, error):
    """The layout and the named cell, or the only top cell when no name is given."""
    path = pathlib.Path(gds)
    if not path.is_file():
        raise error(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{gds} cannot be read: {str(failure).splitlines()[0]}") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
            raise error(f"{gds} has no cell {cell_name} (top cells: {names})")
        return layout, layout.cell(cell_name)

    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise error(f"{gds} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]
