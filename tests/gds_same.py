# GDS layer comparison

import sys

import klayout.db as db


def layers(path, cell):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"gds_same: {path} has no cell {cell}")
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            shapes[(info.layer, info.datatype)] = region
    return shapes, layout.dbu


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: gds_same.py FIRST SECOND CELL")
    first, second, cell = sys.argv[1:]

    # compare every drawn layer both ways
    a, dbu_a = layers(first, cell)
    b, dbu_b = layers(second, cell)
    if abs(dbu_a - dbu_b) > 1e-12:
        raise SystemExit(f"gds_same: database units differ, {dbu_a} and {dbu_b}")
    differ = []
    for key in sorted(set(a) | set(b)):
        if key not in a or key not in b or not (a[key] ^ b[key]).is_empty():
            differ.append(f"{key[0]}/{key[1]}")
    if differ:
        print(f"gds_same: {cell} differs on {' '.join(differ)}")
        raise SystemExit(1)
    print(f"gds_same: {cell} equal on {len(a)} layers")


main()
