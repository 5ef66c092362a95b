"""GDS writer for both databases, with klayout.db."""

import klayout.db as kdb
import numpy as np

from bigrid.tech.sky130 import LAYERS


def _key(layer):
    name, purpose = layer
    return name if purpose == "drawing" else f"{name}.{purpose}"


def _box(xy):
    xy = np.asarray(xy, dtype=int)
    return kdb.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))


def _ordered(items):
    return [items[name] for name in sorted(items, key=_natural)]


def _natural(name):
    head = name.rstrip("0123456789")
    tail = name[len(head):]
    return (head, int(tail) if tail else -1)


def build_layout(top):
    """klayout.db Layout of a cell and every cell below it (database unit 1 nm)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    made = {}

    def emit(cell):
        if cell.name in made:
            return made[cell.name]
        for child in cell.children.values():
            emit(child)
        target = layout.create_cell(cell.name)
        design = cell.design
        for rect in _ordered(design.rects):
            target.shapes(layout.layer(*LAYERS[_key(rect.layer)])).insert(_box(rect.xy))
        for pin in _ordered(design.pins):
            target.shapes(layout.layer(*LAYERS[_key(pin.layer)])).insert(_box(pin.xy))
        for text in _ordered(design.texts):
            x, y = (int(v) for v in np.asarray(text.xy).reshape(-1, 2)[0])
            target.shapes(layout.layer(*LAYERS[_key(text.layer)])).insert(
                kdb.Text(text.text, kdb.Trans(x, y)))
        for inst in _ordered(design.instances):
            x, y = (int(v) for v in np.asarray(inst.xy).reshape(-1)[:2])
            child = made[inst.cellname]
            target.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))
        made[cell.name] = target
        return target

    emit(top)
    return layout


def write_gds(top, path):
    layout = build_layout(top)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(path, options)
    return path
