import sys

import klayout.db as db

path, layers = sys.argv[1], sys.argv[2:]
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    sys.exit(f"{path}: {error}")
if layout.cells() == 0:
    sys.exit(f"{path}: no cell")

top = layout.top_cell()
missing = []
for name in layers:
    layer, datatype = (int(part) for part in name.split("/"))
    index = layout.find_layer(layer, datatype)
    if index is None or not any(True for _ in top.begin_shapes_rec(index)):
        missing.append(name)
if missing:
    sys.exit(f"{path}: nothing drawn on {' '.join(missing)}")
