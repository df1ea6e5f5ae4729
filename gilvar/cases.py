"""Committed parameter sets of the primitives (tests/cases/draw), read into primitives."""
import tomllib
from pathlib import Path

from gilvar.engine import refuse
from gilvar.primitives.diff_route import DiffRoute
from gilvar.primitives.hbt_pair import HbtPair
from gilvar.primitives.mos_mirror import MosMirror
from gilvar.primitives.mos_pair import LatchPair, MosPair
from gilvar.primitives.mos_row import MosRow, RowDevice
from gilvar.primitives.resistor_pair import ResistorPair
from gilvar.primitives.ringed import RingedHbtPair
from gilvar.primitives.rings import IsolationRing, TieRing

CLASSES = {kind.__name__: kind for kind in (HbtPair, MosMirror, MosPair, LatchPair, MosRow, DiffRoute, ResistorPair,
                                             RingedHbtPair, IsolationRing, TieRing)}
EXPECTED = ("clean", "refused")


class CaseError(Exception):
    pass


def read(path):
    """The case's record: primitive, expect, parameters (and refused, the parameter a refusal names)."""
    path = Path(path)
    try:
        record = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CaseError(f"{path}: {problem}") from None
    if record.get("primitive") not in CLASSES:
        raise CaseError(f"{path}: primitive {record.get('primitive')!r} is none of {', '.join(CLASSES)}")
    if record.get("expect") not in EXPECTED:
        raise CaseError(f"{path}: expect {record.get('expect')!r} is neither clean nor refused")
    if record["expect"] == "refused" and not record.get("refused"):
        raise CaseError(f"{path}: a refused case names the parameter that is refused")
    if not isinstance(record.get("parameters"), dict) or "name" not in record["parameters"]:
        raise CaseError(f"{path}: no [parameters] with a name")
    return record


def make(record):
    """The primitive of a case; the constructor's ValueError passes through."""
    parameters = dict(record["parameters"])
    if "inner" in parameters:
        parameters["inner"] = tuple(parameters["inner"])
    if "points" in parameters:
        parameters["points"] = tuple(tuple(point) for point in parameters["points"])
    if "row" in parameters:
        try:
            parameters["row"] = tuple(RowDevice(**device) for device in parameters["row"])
        except TypeError:
            refuse("row", parameters["row"], "[[parameters.row]] tables of name, w, l, ng, drain, gate and source")
    return CLASSES[record["primitive"]](**parameters)


def clean(folder):
    """The primitives of every case in folder that is expected to build clean, in name order."""
    records = [read(path) for path in sorted(Path(folder).glob("*.toml"))]
    if not records:
        raise CaseError(f"{folder}: no cases")
    return [make(record) for record in records if record["expect"] == "clean"]
