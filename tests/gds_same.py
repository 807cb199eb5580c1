# GDS layer and label comparison

import os
import sys
from collections import Counter

import klayout.db as db


def read(path, cell):
    if not os.path.isfile(path):
        raise SystemExit(f"gds_same: {path} not found")
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"gds_same: {path} has no cell {cell}")

    # merge the shapes of each layer and collect its labels
    shapes = {}
    labels = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = f"{info.layer}/{info.datatype}"
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            shapes[key] = region
        texts = top.begin_shapes_rec(index)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                text = shape.text.transformed(texts.trans())
                labels[(text.string, key, text.x, text.y)] += 1
            texts.next()
    return shapes, labels, layout.dbu


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: gds_same.py FIRST SECOND CELL")
    first, second, cell = sys.argv[1:]
    a, labels_a, dbu_a = read(first, cell)
    b, labels_b, dbu_b = read(second, cell)
    if abs(dbu_a - dbu_b) > 1e-12:
        raise SystemExit(f"gds_same: database units differ, {dbu_a} and {dbu_b}")

    # compare every drawn layer both ways
    differ = []
    for key in sorted(set(a) | set(b)):
        if key not in a or key not in b or not (a[key] ^ b[key]).is_empty():
            differ.append(key)

    # compare labels by text, layer and position, both ways
    lost = labels_a - labels_b
    gained = labels_b - labels_a
    for (text, key, x, y), count in sorted(lost.items()) + sorted(gained.items()):
        where = "first" if (text, key, x, y) in lost else "second"
        differ.append(f"label {text} on {key} at ({x * dbu_a:.3f}, {y * dbu_a:.3f}) only in the {where}")

    if differ:
        print(f"gds_same: {cell} differs on {', '.join(differ)}")
        raise SystemExit(1)
    print(f"gds_same: {cell} equal on {len(a)} layers and {sum(labels_a.values())} labels")


main()
