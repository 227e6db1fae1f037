# ----------------------------------------------------------------------------
# abut.py   channel beside itself and beside its mirror image
# ----------------------------------------------------------------------------
import sys

import klayout.db as db

CELLS = ("abut_pair", "abut_mirror")


def build(source, name, out):
    layout = db.Layout()
    layout.read(source)
    channel = layout.top_cell()
    width = channel.dbbox().width()
    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(channel.cell_index(), db.DTrans(0.0, 0.0)))
    if name == "abut_pair":
        second = db.DTrans(db.DTrans.R0, width, 0.0)
    else:
        second = db.DTrans(db.DTrans.M90, 2 * width, 0.0)
    top.insert(db.DCellInstArray(channel.cell_index(), second))
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: abut.py CHANNEL_GDS OUT_FOLDER")
    for name in CELLS:
        build(sys.argv[1], name, f"{sys.argv[2]}/{name}.gds")
