import klayout.db as db

from gilvar import tech


def labels_to_probes(gds, names):
    """Takes the named labels off the layout and gives each of those nets by a probe where its last label was."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    probes = {}
    for metal, (number, _) in tech.METALS.items():
        shapes = top.shapes(layout.layer(number, tech.LABEL_DATATYPE))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string in names]:
            probes[shape.text_string] = {"layer": metal, "point_nm": [shape.text.x, shape.text.y]}
            shapes.erase(shape)
    layout.write(gds)
    return probes
