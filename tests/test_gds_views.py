import gdstk
import pytest

from gilvar import cli, library, tech

METAL_LAYERS = {layer for layer, _ in tech.METALS.values()}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    cli.build(out)
    return out


def top_cell(path):
    tops = gdstk.read_gds(str(path)).top_level()
    assert len(tops) == 1
    return tops[0]


@pytest.mark.parametrize("primitive", library.PRIMITIVES, ids=lambda primitive: primitive.name)
def test_ports_labelled_on_metal_in_the_top_cell(built, primitive):
    top = top_cell(built / "gds" / f"{primitive.name}.gds")
    labels = {label.text: label.layer for label in top.labels if label.texttype == tech.LABEL_DATATYPE}
    assert set(labels) == set(primitive.ports)
    assert set(labels.values()) <= METAL_LAYERS


@pytest.mark.parametrize("primitive", library.PRIMITIVES, ids=lambda primitive: primitive.name)
def test_top_cell_on_the_grid(built, primitive):
    top = top_cell(built / "gds" / f"{primitive.name}.gds")
    points = [point for polygon in top.polygons for point in polygon.points]
    points += [reference.origin for reference in top.references]
    off = [point for point in points for value in point if round(value * 1000) % 5]
    assert points and not off
