# ----------------------------------------------------------------------
# views.py  shapes and labels of a written GDS, for the layout tests
# ----------------------------------------------------------------------

from collections import deque

import klayout.db as db

PIN, LABEL = 2, 25


def region(layout, cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.shapes(index)).merged()


def labels(layout, cell, layer):
    """{text: pin boxes under it} of the labels on layer, over every label of that text."""
    index = layout.find_layer(layer, LABEL)
    pins = region(layout, cell, layer, PIN)
    found = {}
    for shape in ([] if index is None else cell.shapes(index).each()):
        if shape.is_text():
            found.setdefault(shape.text_string, []).extend(
                pin.bbox() for pin in pins.each() if pin.bbox().contains(shape.text_pos))
    return found


def texts(layout, cell):
    return sorted(shape.text_string for index in layout.layer_indexes() if layout.get_info(index).datatype == LABEL
                  for shape in cell.shapes(index).each() if shape.is_text())


def hops(neighbours, start):
    """{node: least steps from start} over the graph {node: [neighbours]}."""
    found, queue = {start: 0}, deque([start])
    while queue:
        node = queue.popleft()
        for other in neighbours[node]:
            if other not in found:
                found[other] = found[node] + 1
                queue.append(other)
    return found
