import re
from dataclasses import dataclass

import klayout.db as db
import pytest

from gilvar import lef, tech
from gilvar.engine import Primitive


@dataclass(frozen=True)
class Wires(Primitive):
    """Two labelled ports and one inner Metal3 wire, drawn without PCells."""
    labelled: bool = True
    label_off_metal: bool = False

    ports = ("A", "VSS")

    def devices(self):
        return []

    def route(self, canvas):
        canvas.box(tech.METAL2, 0, 0, 2000, 500)
        canvas.box(tech.METAL1, 0, 1000, 2000, 1500)
        canvas.box(tech.METAL3, 0, 2000, 5000, 2300)          # inner wire
        canvas.via(tech.VIA1, tech.VIA1_SIZE, 1000, 1250)     # inner via, no Metal2 above: drawn for the OBS only
        if self.labelled:
            canvas.label(tech.METAL2, "A", 100, 3000 if self.label_off_metal else 250)
        canvas.label(tech.METAL1, "VSS", 100, 1250)


LAYOUTS = []


def draw(primitive):
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)   # a cell dies with its layout
    return primitive.draw(layout)


def section(text, start, end):
    return re.search(rf"^\s*{start}\n(.*?)^\s*{end}\s*$", text, re.S | re.M)[1]


def test_internal_metal_in_obs():
    text = lef.write(draw(Wires("wires")), Wires.ports)
    obs = section(text, "OBS", "END")
    assert "LAYER Metal3 ;" in obs
    assert "RECT 0.000 2.000 5.000 2.300 ;" in obs
    assert "LAYER Via1 ;" in obs
    assert "RECT 0.000 2.000 5.000 2.300" not in section(text, "PIN A", "END A")


def test_pins_hold_their_labelled_metal():
    text = lef.write(draw(Wires("wires")), Wires.ports)
    assert "LAYER Metal2 ;\n        RECT 0.000 0.000 2.000 0.500 ;" in section(text, "PIN A", "END A")
    assert "USE GROUND ;" in section(text, "PIN VSS", "END VSS")
    assert "SIZE 5.000 BY 2.300 ;" in text
    assert "LAYER Metal2" not in section(text, "OBS", "END")


def test_missing_label_fails():
    with pytest.raises(RuntimeError, match="ports A have no label"):
        draw(Wires("wires", labelled=False))


def test_label_off_metal_fails():
    with pytest.raises(RuntimeError, match="lies on no"):
        draw(Wires("wires", label_off_metal=True))


def test_cell_off_origin_refused():
    cell = draw(Wires("wires"))
    cell.transform(db.Trans(5, 0))
    with pytest.raises(RuntimeError, match="not at the origin"):
        lef.write(cell, Wires.ports)
