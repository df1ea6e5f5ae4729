import re

from gilvar import cli, library
from gilvar.checks import centroid


def test_built_pairs_pass_the_centroid_check(tmp_path):
    cli.build(tmp_path)
    for primitive in library.PRIMITIVES:
        if not library.centroid_statements(primitive):
            continue
        report = centroid.check(tmp_path / "gds" / f"{primitive.name}.gds", library.centroid_statements(primitive))
        assert report.ok, [centroid.format_result(result) for result in report.statements]
        statement = library.centroid_statements(primitive)[0]
        assert report.statements[0].rows == statement["pattern"].split("/")


def test_stubs_are_obstructions(tmp_path):
    cli.build(tmp_path, ["hbt_pair_n2"])
    text = (tmp_path / "lef" / "hbt_pair_n2.lef").read_text()
    obs = re.search(r"^  OBS\n(.*?)^  END$", text, re.S | re.M)[1]
    metal2 = re.search(r"LAYER Metal2 ;\n(.*?)(?=LAYER|\Z)", obs, re.S)[1]
    assert metal2.count("RECT") == 8    # a collector and a base stub for each of four units
    assert "LAYER Metal1 ;" in obs and "LAYER Via2 ;" in obs


class Broken:
    name = "broken"

    def draw(self, layout):
        raise RuntimeError("broken: ports VSS have no label")


def test_a_cell_that_can_not_be_drawn_fails_build_and_check(tmp_path, capsys):
    assert cli.build(tmp_path, primitives=[Broken()]) == ["broken"]
    assert "build broken: FAIL broken: ports VSS have no label" in capsys.readouterr().out
    assert cli.check(tmp_path, [Broken()]) == 1
    assert "own checks broken: FAIL no" in capsys.readouterr().out
