from pathlib import Path

import pytest

from gilvar import cases, cli
from gilvar.cases import CaseError

CASES = Path(__file__).parent / "cases"
DRAWN = sorted((CASES / "draw").glob("*.toml")) + sorted((CASES / "edges").glob("*.toml"))
LISTED_MISSES = {}   # case name: what still fails


@pytest.mark.parametrize("path", DRAWN, ids=lambda path: path.stem)
def test_drawn_case(path, tmp_path):
    record = cases.read(path)
    if path.stem in LISTED_MISSES:
        pytest.xfail(LISTED_MISSES[path.stem])
    if record["expect"] == "refused":
        with pytest.raises(ValueError, match=rf"{record['refused']} = .* is refused"):
            cases.make(record)
        return
    primitive = cases.make(record)
    assert cli.build(tmp_path, primitives=[primitive]) == []
    assert cli.check(tmp_path, [primitive]) == 0


def write(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


GOOD = 'primitive = "MosMirror"\nexpect = "clean"\n[parameters]\nname = "m"\n'


def test_good_record_read(tmp_path):
    assert cases.make(cases.read(write(tmp_path, GOOD))).name == "m"


@pytest.mark.parametrize("text, reason", [
    (GOOD.replace('"MosMirror"', '"NokitMirror"'), "primitive 'NokitMirror'"),
    (GOOD.replace('expect = "clean"\n', ""), "expect None"),
    (GOOD.replace('"clean"', '"refused"'), "names the parameter"),
    (GOOD.replace('[parameters]\nname = "m"\n', ""), "no \\[parameters\\]"),
    (GOOD.replace('name = "m"', 'name = "m'), "case.toml"),
])
def test_garbled_record_fails(tmp_path, text, reason):
    with pytest.raises(CaseError, match=reason):
        cases.read(write(tmp_path, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(CaseError):
        cases.read(tmp_path / "missing.toml")
    with pytest.raises(CaseError, match="no cases"):
        cases.clean(tmp_path)


def test_clean_keeps_order_and_leaves_refused_out(tmp_path):
    (tmp_path / "b.toml").write_text(GOOD.replace('"m"', '"b"'))
    (tmp_path / "a.toml").write_text(GOOD.replace('"m"', '"a"'))
    (tmp_path / "c.toml").write_text(GOOD.replace('"m"', '"c"').replace('"clean"', '"refused"\nrefused = "w"'))
    assert [primitive.name for primitive in cases.clean(tmp_path)] == ["a", "b"]


@pytest.mark.parametrize("kind", ["MosMirror", "MosRow", "DiffRoute", "TieRing", "IsolationRing", "ResistorPair", "HbtPair"])
def test_random_draw_writes_accepted_sets(kind, tmp_path):
    import importlib.util
    script = Path(__file__).parent.parent / "scripts" / "random_draw.py"
    spec = importlib.util.spec_from_file_location("random_draw", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(kind, 7, 3, tmp_path)
    drawn = cases.clean(tmp_path)
    assert len(drawn) == 3 and all(type(primitive).__name__ == kind for primitive in drawn)
    assert (tmp_path / "signoff" / "draw.toml").read_text().count('"draw_') == 3
