import os

import klayout.db as db

from gilvar import tech

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, two-byte integer


def read_layout(gds_path, cell, failure):
    """The layout and its top cell; anything unreadable raises failure."""
    if not os.path.isfile(gds_path):
        raise failure(f"{gds_path}: no such file")
    with open(gds_path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise failure(f"{gds_path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise failure(f"{gds_path}: unreadable ({error})") from error

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise failure(f"{gds_path}: needs one top cell, found {names}")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise failure(f"{gds_path}: no cell named {cell}")
    return layout, top


def read_labels(layout, top):
    """Top-cell labels as (text, metal name, DPoint in um)."""
    labels = []
    for metal, (number, _) in tech.METALS.items():
        index = layout.find_layer(number, tech.LABEL_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                labels.append((text.string, metal, db.DPoint(text.x, text.y)))
    return labels


def layer_index(layout, layer):
    index = layout.find_layer(*layer)
    return layout.layer(*layer) if index is None else index


def interior_point(polygon, dbu):
    """A point strictly inside the polygon, in um."""
    pieces = polygon.decompose_trapezoids()
    largest = max(pieces, key=lambda piece: piece.area())
    points = list(largest.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)
