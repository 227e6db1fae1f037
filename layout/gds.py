# ----------------------------------------------------------------------------
# gds.py   reading a drawn GDS for the layout queries
# ----------------------------------------------------------------------------
import klayout.db as db


class GdsError(Exception):
    pass


def read(path):
    """The layout and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def flat(layout, cell, layer):
    """Merged shapes of layer in cell and below it."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
