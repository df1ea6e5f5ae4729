import random
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gilvar import library, tech
from gilvar.checks.gds import GDS_HEADER
from gilvar.checks.centroid import CentroidError, check, main
from gilvar.engine import pcell_library
from gilvar.primitives.resistor_pair import HEAD_OFFSET

from probes import labels_to_probes

CASES = Path(__file__).parent / "cases" / "centroid"
PITCH_NM = 5800
ROW_PITCH_NM = 8000
BAR_BOTTOM_NM = 1500  # above the unit centre, one bar per side, 900 nm apart
BAR_HEIGHT_NM = 500
LAYERS = {"EmWind": tech.EMWIND, "Activ": tech.ACTIV, "Cont": tech.CONT}
MOS_PARAMETERS = {"w": "2u", "l": "1u", "ng": "2"}
MOS_PITCH_NM = 4000
RPPD_PARAMETERS = {"w": "1u", "l": "2u"}
RPPD_PITCH_NM = 3000
TRACK_PITCH_NM = 700
TRACK_HEIGHT_NM = 400
TRACK_CLEARANCE_NM = 800  # from the top of the device to the first track
PITCHES = {"npn": PITCH_NM, "mos": MOS_PITCH_NM, "rppd": RPPD_PITCH_NM}
SHAPES = {**tech.METALS, **tech.VIAS}  # layers a case adds shapes on by name


# SYNTHETIC DRAWER

def load_case(name):
    with open(CASES / f"{name}.toml", "rb") as stream:
        return tomllib.load(stream)


def statements_of(case):
    kind = case.get("kind", "npn")
    return [{"name": pair["name"], "sides": pair.get("stated_sides", pair["sides"]),
             "pattern": pair.get("stated", pair["drawn"]), "kind": kind, "dummy": pair.get("dummy"),
             "pitch_nm": PITCHES[kind], "row_pitch_nm": ROW_PITCH_NM, "gates": pair.get("gates"),
             "box_nm": pair.get("box_nm"), "probes": pair.get("probes")}
            | ({"bodies": pair["bodies"]} if "bodies" in pair else {})
            for pair in case["pair"]]


def draw(case, path):
    drawers = {"npn": draw_npn, "mos": draw_mos, "rppd": draw_rppd}
    return drawers[case.get("kind", "npn")](case, path)


def draw_npn(case, path):
    """Units shaped like npn13G2 (Nx=1), collectors routed to one Metal3 bar per side and row.

    A mirrored row has its collectors and bars below the emitters. With hierarchy the
    device shapes sit in a subcell placed once per unit, as the kit PCells are. The
    case's own shapes go into the top cell as they are.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("centroid_case")
    omitted = {LAYERS[name] for name in case.get("omit_layers", [])}

    def box(cell, layer, x1, y1, x2, y2):
        if layer not in omitted:
            cell.shapes(layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def device(cell, x, y, sign):
        box(cell, tech.EMWIND, x - 35, y - 450 * sign, x + 35, y + 450 * sign)
        box(cell, tech.METAL1, x - 350, y - 785 * sign, x + 350, y + 770 * sign)
        box(cell, tech.METAL2, x - 350, y - 785 * sign, x + 350, y + 770 * sign)
        box(cell, tech.ACTIV, x - 925, y + 980 * sign, x + 925, y + 1280 * sign)
        box(cell, tech.CONT, x - 825, y + 1050 * sign, x + 825, y + 1210 * sign)
        box(cell, tech.METAL1, x - 925, y + 1010 * sign, x + 925, y + 1250 * sign)
        box(cell, tech.CONT, x - 760, y - 1220 * sign, x + 760, y - 1060 * sign)
        box(cell, tech.METAL1, x - 975, y - 1260 * sign, x + 975, y - 1020 * sign)

    unit_cell = None
    if case.get("hierarchy"):
        unit_cell = layout.create_cell("npn_unit")
        device(unit_cell, 0, 0, 1)

    for pair in case["pair"]:
        origin_x, origin_y = (round(value * 1000) for value in pair.get("origin_um", [0.0, 0.0]))
        letters = list(pair["sides"])
        rows = pair["drawn"].split("/")
        mirrored = set(pair.get("mirrored_rows", []))
        changes = {(unit["row"], unit["column"]): unit for unit in pair.get("unit", [])}
        left = origin_x
        right = origin_x + (max(len(row) for row in rows) - 1) * PITCH_NM

        def row_place(row_number):
            return origin_y - row_number * ROW_PITCH_NM, -1 if row_number in mirrored else 1

        def bar_edges(y, sign, side):
            near = y + sign * (BAR_BOTTOM_NM + side * 900)
            return near, near + sign * BAR_HEIGHT_NM

        # bars, spines and labels
        for row_number in range(len(rows)):
            y, sign = row_place(row_number)
            for side in range(len(letters)):
                near, far = bar_edges(y, sign, side)
                box(top, tech.METAL3, left - 4000, near, right + 1500, far)
                if len(rows) > 1:
                    spine = left - 2000 - side * 1000
                    box(top, tech.VIA3, spine - 95, (near + far) // 2 - 95, spine + 95, (near + far) // 2 + 95)
            if pair.get("base_net"):
                near, far = y - sign * 1500, y - sign * 2000
                strap = right + 1000
                _, collector_far = bar_edges(y, sign, letters.index(next(
                    letter for letter, net in pair["sides"].items() if net == pair["base_net"])))
                box(top, tech.METAL3, left - 4000, near, right + 1500, far)
                box(top, tech.VIA3, strap - 95, (near + far) // 2 - 95, strap + 95, (near + far) // 2 + 95)
                box(top, tech.VIA3, strap - 95, collector_far - sign * 250 - 95, strap + 95, collector_far - sign * 250 + 95)
                box(top, tech.METAL4, strap - 250, far, strap + 250, collector_far)
        for side, letter in enumerate(letters):
            if len(rows) > 1:
                spine = left - 2000 - side * 1000
                edges = [edge for row_number in range(len(rows)) for edge in bar_edges(*row_place(row_number), side)]
                box(top, tech.METAL4, spine - 250, min(edges), spine + 250, max(edges))
            net = pair["sides"][letter]
            if net not in case.get("omit_labels", []):
                near, far = bar_edges(*row_place(0), side)
                label = layout.layer(tech.METAL3[0], tech.LABEL_DATATYPE)
                top.shapes(label).insert(db.Text(net, left, (near + far) // 2))

        # labelled islands
        for island in pair.get("island", []):
            x, y = (round(value * 1000) for value in island["at_um"])
            box(top, tech.METAL3, x - 500, y - 500, x + 500, y + 500)
            top.shapes(layout.layer(tech.METAL3[0], tech.LABEL_DATATYPE)).insert(db.Text(island["net"], x, y))

        # units
        for row_number, row in enumerate(rows):
            for column, letter in enumerate(row):
                change = changes.get((row_number, column), {})
                row_y, sign = row_place(row_number)
                x = origin_x + column * PITCH_NM + change.get("dx_nm", 0)
                y = row_y + change.get("dy_nm", 0)
                fault = change.get("fault")
                if unit_cell is None:
                    device(top, x, y, sign)
                else:
                    rotation = db.Trans.R0 if sign > 0 else db.Trans.M0
                    top.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(rotation, x, y)))

                # collector stub
                side = letters.index(letter)
                reached = range(len(letters)) if fault == "short" else [side]
                if fault != "open":
                    box(top, tech.VIA1, x - 95, y + 1035 * sign, x + 95, y + 1225 * sign)
                box(top, tech.METAL2, x - 250, y + 1010 * sign, x + 250, bar_edges(y, sign, max(reached))[1])
                for bar in reached:
                    near, far = bar_edges(y, sign, bar)
                    box(top, tech.VIA2, x - 95, (near + far) // 2 - 95, x + 95, (near + far) // 2 + 95)

                # base stub
                if pair.get("base_net"):
                    box(top, tech.VIA1, x - 95, y - 1235 * sign, x + 95, y - 1045 * sign)
                    box(top, tech.METAL2, x - 250, y - 1020 * sign, x + 250, y - 2000 * sign)
                    box(top, tech.VIA2, x - 95, y - 1845 * sign, x + 95, y - 1655 * sign)

    for shape in case.get("shape", []):
        box(top, SHAPES[shape["layer"]], *shape["box_nm"])
    layout.write(str(path))
    return str(path)


# KIT PCELL DRAWERS

class Tracks:
    """Metal3 tracks above one row, one per net, each terminal reaching its track by a Metal2 stub."""

    def __init__(self, layout, cell, left, right, bottom):
        self.layout, self.cell = layout, cell
        self.left, self.right, self.bottom = left, right, bottom
        self.edges = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    def track(self, net):
        if net not in self.edges:
            near = self.bottom + len(self.edges) * TRACK_PITCH_NM
            self.edges[net] = (near, near + TRACK_HEIGHT_NM)
            self.box(tech.METAL3, self.left, near, self.right, near + TRACK_HEIGHT_NM)
        return self.edges[net]

    def label(self, net):
        near, far = self.track(net)
        label = self.layout.layer(tech.METAL3[0], tech.LABEL_DATATYPE)
        self.cell.shapes(label).insert(db.Text(net, self.left + 200, (near + far) // 2))

    def reach(self, x, y, nets):
        """Via1 on the device's Metal1 at (x, y), a Metal2 stub up to the highest track, a Via2 on each track."""
        edges = [self.track(net) for net in nets]
        self.box(tech.VIA1, x - 95, y - 95, x + 95, y + 95)
        self.box(tech.METAL2, x - 100, y - 100, x + 100, max(far for _, far in edges))
        for near, far in edges:
            self.box(tech.VIA2, x - 95, (near + far) // 2 - 95, x + 95, (near + far) // 2 + 95)


def merged_boxes(layout, cell, layer):
    return sorted((polygon.bbox() for polygon in db.Region(cell.shapes(layout.layer(*layer))).merged().each()),
                  key=lambda box: (box.left, box.bottom))


def place_row(layout, top, pair, variant, pitch, terminals, omitted_labels):
    """One row of PCell instances, terminals(letter, column, fault) -> [(x, y, nets)] relative to the instance."""
    if "/" in pair["drawn"]:
        raise ValueError("the kit PCell drawers draw one row per pair")
    origin_x, origin_y = (round(value * 1000) for value in pair.get("origin_um", [0.0, 0.0]))
    changes = {unit["column"]: unit for unit in pair.get("unit", [])}
    device_top = variant.bbox().top
    tracks = Tracks(layout, top, origin_x - 1000, origin_x + len(pair["drawn"]) * pitch,
                    origin_y + device_top + TRACK_CLEARANCE_NM)
    for net in pair["labels"]:
        if net not in omitted_labels:
            tracks.label(net)

    for column, letter in enumerate(pair["drawn"]):
        change = changes.get(column, {})
        x = origin_x + column * pitch + change.get("dx_nm", 0)
        y = origin_y
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans(x, y)))
        for terminal_x, terminal_y, nets in terminals(letter, column, change.get("fault")):
            tracks.reach(x + terminal_x, y + terminal_y, nets)


def draw_mos(case, path):
    """Kit nmos or pmos units with a poly bar joining the fingers above the Activ, sources on the dummy net.

    Side units take their gate net (gate_nets per side, else gate_net) on their gates
    and their side net on their drains, dummy units take the dummy net on every
    terminal. Fault "short" puts a drain on both side tracks, fault "float" leaves
    every terminal of the unit unconnected, fault "gate_swap" puts the gate on the
    unit's own side net and fault "gate_float" leaves the gate unconnected. A unit's
    gate_also puts its gate on that net's track too, which joins the two nets.
    """
    pcell_library()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("centroid_case")

    for pair in case["pair"]:
        variant = layout.create_cell(pair.get("device", "nmos"), tech.PCELL_LIBRARY, MOS_PARAMETERS)
        metal1 = merged_boxes(layout, variant, tech.METAL1)
        columns = [box.center().x for box in metal1]
        middle = metal1[0].center().y
        fingers = merged_boxes(layout, variant, tech.GATPOLY)
        gate_x = fingers[0].center().x
        gate_y = fingers[0].top + 100
        sides, dummy_net = pair["sides"], pair["dummy_net"]
        gate_nets = pair.get("gate_nets") or {letter: pair["gate_net"] for letter in sides}
        gate_also = {unit["column"]: unit["gate_also"] for unit in pair.get("unit", []) if "gate_also" in unit}

        # gate bar and contact in the unit cell
        unit = layout.create_cell(f"{pair['name']}_unit")
        unit.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        unit.shapes(layout.layer(*tech.GATPOLY)).insert(
            db.Box(fingers[0].left, fingers[0].top - 100, fingers[-1].right, fingers[0].top + 200))
        unit.shapes(layout.layer(*tech.CONT)).insert(db.Box(gate_x - 80, gate_y - 80, gate_x + 80, gate_y + 80))
        unit.shapes(layout.layer(*tech.METAL1)).insert(db.Box(gate_x - 130, gate_y - 130, gate_x + 130, gate_y + 130))

        def terminals(letter, column, fault):
            if fault == "float":
                return []
            if letter == "D":
                gate, drain = [dummy_net], [dummy_net]
            else:
                gate, drain = [gate_nets[letter]], [sides[letter]]
            if fault == "short":
                drain = list(sides.values())
            if fault == "gate_swap":
                gate = [sides[letter]]
            gate += [gate_also[column]] if column in gate_also else []
            found = [] if fault == "gate_float" else [(gate_x, gate_y, gate)]
            found += [(x, middle, [dummy_net]) for x in columns[0::2]]
            found += [(x, middle, drain) for x in columns[1::2]]
            return found

        labels = list(dict.fromkeys([*sides.values(), *gate_nets.values(), *gate_also.values(), dummy_net]))
        omitted = case.get("omit_labels", [])
        place_row(layout, top, dict(pair, labels=labels), unit, MOS_PITCH_NM, terminals, omitted)

    layout.write(str(path))
    return str(path)


def draw_rppd(case, path):
    """Kit rppd segments wired as one series chain per side, from the side net to the side's end net.

    The chain enters its first segment at the top head and alternates heads, so the inner
    segments of a longer chain have no labelled head. A side's inner net, the link after
    its first segment, is labelled where the pair names it (inner, as A1 and B1 in the
    primitive). Dummy segments have both heads on the dummy net. Fault "short" also puts
    the top head of a segment on the other side net, fault "cross" puts it on the other
    side's inner net instead of its own net, fault "half" leaves the top head unconnected
    and fault "float" leaves both heads unconnected.
    """
    pcell_library()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("centroid_case")

    for pair in case["pair"]:
        variant = layout.create_cell("rppd", tech.PCELL_LIBRARY, RPPD_PARAMETERS)
        bottom_pad, top_pad = sorted(merged_boxes(layout, variant, tech.METAL1), key=lambda box: box.bottom)
        lanes = {"top": (top_pad.left + top_pad.width() // 4, top_pad.center().y),
                 "bottom": (bottom_pad.right - bottom_pad.width() // 4, bottom_pad.center().y)}
        sides, ends, inner = pair["sides"], pair.get("ends", {}), pair.get("inner", {})
        chains = {letter: [column for column, drawn in enumerate(pair["drawn"]) if drawn == letter] for letter in sides}

        def link(letter, place):
            return inner[letter] if place == 0 and letter in inner else f"{letter}.link{place}"

        def terminals(letter, column, fault):
            if fault == "float":
                return []
            if letter == "D":
                heads = {"top": [pair["dummy_net"]], "bottom": [pair["dummy_net"]]}
            else:
                place = chains[letter].index(column)
                entry, leave = ("top", "bottom") if place % 2 == 0 else ("bottom", "top")
                last = place == len(chains[letter]) - 1
                heads = {entry: [sides[letter] if place == 0 else link(letter, place - 1)],
                         leave: [ends[letter] if last else link(letter, place)]}
            other = next(other for other in sides if other != letter)
            if fault == "short":
                heads["top"].append(sides[other])
            if fault == "cross":
                heads["top"] = [link(other, 0)]
            if fault == "half":
                del heads["top"]
            return [(*lanes[head], nets) for head, nets in heads.items()]

        labels = [*sides.values(), *ends.values(), *inner.values()]
        labels = list(dict.fromkeys(labels + ([pair["dummy_net"]] if "dummy_net" in pair else [])))
        omitted = case.get("omit_labels", [])
        place_row(layout, top, dict(pair, labels=labels), variant, RPPD_PITCH_NM, terminals, omitted)

    layout.write(str(path))
    return str(path)


def run_case(name, tmp_path, statements=None):
    case = load_case(name)
    gds = draw(case, tmp_path / f"{name}.gds")
    return case, check(gds, statements or statements_of(case))


def assert_expected(case, report):
    expect = case["expect"]
    messages = report.messages + [message for result in report.statements for message in result.messages]
    assert report.ok == expect["ok"], messages
    if "worst_nm" in expect:
        assert report.worst_nm == pytest.approx(expect["worst_nm"], abs=1e-6)
    if "off_pitch_nm" in expect:
        assert max(result.off_pitch_nm for result in report.statements) == pytest.approx(expect["off_pitch_nm"], abs=1e-6)
    for name, rows in expect.get("rows", {}).items():
        assert next(result.rows for result in report.statements if result.name == name) == rows
    for wanted in expect.get("messages", []):
        assert any(wanted in message for message in messages), (wanted, messages)
    if not expect["ok"]:
        assert messages


# PATTERNS

def test_abba_passes(tmp_path):
    assert_expected(*run_case("abba", tmp_path))


def test_abba_over_baab_passes(tmp_path):
    assert_expected(*run_case("abba_baab", tmp_path))


def test_aabb_fails_on_centroid_and_rows(tmp_path):
    assert_expected(*run_case("aabb", tmp_path))


def test_aabb_stated_as_drawn_fails_on_centroid(tmp_path):
    assert_expected(*run_case("aabb_as_stated", tmp_path))


def test_two_row_aabb_over_bbaa_fails(tmp_path):
    case, report = run_case("aabb_over_bbaa", tmp_path)
    assert report.statements[0].offset_nm == (0.0, 0.0)
    assert_expected(case, report)


def test_centroid_matches_hand_calculation(tmp_path):
    _, report = run_case("abba", tmp_path)
    result = report.statements[0]

    # A at 0 and 17.4 um, B at 5.8 and 11.6 um
    assert result.centroids_um["A"] == pytest.approx((8.7, 0.0), abs=1e-9)
    assert result.centroids_um["B"] == pytest.approx((8.7, 0.0), abs=1e-9)


@pytest.mark.parametrize("name", ["mirror_bases_on_ca", "hierarchy_mirrored"])
def test_collector_alone_decides_the_side(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# MOS UNITS

@pytest.mark.parametrize("name", ["mos_mirror", "mos_mirror_pmos"])
def test_mos_mirror_with_dummies_passes(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


def test_mos_wrong_pattern_fails(tmp_path):
    assert_expected(*run_case("mos_wrong_pattern", tmp_path))


def test_mos_centroid_matches_hand_calculation(tmp_path):
    _, report = run_case("mos_mirror", tmp_path)
    result = report.statements[0]

    # gates at 0.84 and 2.22 um in the unit, R in columns 3 and 8 at a 4 um pitch
    assert result.centroids_um["R"] == pytest.approx((23.53, 0.5), abs=1e-9)
    assert result.centroids_um["O"] == pytest.approx((23.53, 0.5), abs=1e-9)


@pytest.mark.parametrize("name", ["mos_drain_short", "mos_dummy_floating", "mos_dummy_not_stated"])
def test_mos_connectivity_fault_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# MOS GATES

def test_latch_with_crossed_gates_passes(tmp_path):
    assert_expected(*run_case("latch_abba", tmp_path))


def test_latch_gate_swap_names_the_unit_and_both_nets(tmp_path):
    case, report = run_case("latch_gate_swap", tmp_path)
    assert_expected(case, report)
    assert report.statements[0].messages == case["expect"]["messages"]


@pytest.mark.parametrize("name", ["latch_gate_floating", "latch_gate_short", "diff_pair_gate_label_missing"])
def test_gate_fault_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("name", ["latch_abba", "latch_gate_swap"])
def test_latch_stated_without_gates_passes(name, tmp_path):
    case = load_case(name)
    _, report = run_case(name, tmp_path, [dict(statement, gates=None) for statement in statements_of(case)])
    assert report.ok, [result.messages for result in report.statements]


LATCH = {"name": "L", "kind": "mos", "sides": {"A": "Q", "B": "QN"}, "pattern": "ABBA", "pitch_nm": MOS_PITCH_NM}


@pytest.mark.parametrize("statement", [
    dict(LATCH, kind="npn", gates={"A": "QN", "B": "Q"}),
    dict(LATCH, kind="rppd", gates={"A": "QN", "B": "Q"}),
    dict(LATCH, gates={"A": "QN"}),
    dict(LATCH, gates={"A": "QN", "B": "Q", "C": "VSS"}),
    dict(LATCH, gates={}),
    dict(LATCH, gates="QN"),
    dict(LATCH, gates={"A": "QN", "B": 5}),
    dict(LATCH, gates={"A": "QN", "B": ""}),
], ids=["npn", "rppd", "side_missing", "foreign_side", "empty", "not_a_table", "net_not_a_string", "net_empty"])
def test_statement_with_bad_gates_is_refused(statement, tmp_path):
    gds = draw(load_case("latch_abba"), tmp_path / "latch_abba.gds")
    with pytest.raises(CentroidError, match="gate"):
        check(gds, [statement])


# RPPD UNITS

@pytest.mark.parametrize("name", ["rppd_dabbad", "rppd_abbaabba"])
def test_rppd_chains_pass(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


def test_rppd_wrong_pattern_fails(tmp_path):
    assert_expected(*run_case("rppd_aabb", tmp_path))


def test_rppd_centroid_matches_hand_calculation(tmp_path):
    _, report = run_case("rppd_dabbad", tmp_path)
    result = report.statements[0]

    # bodies centred at (0.5, 1.0) um in the segment, A in columns 1 and 4 at a 3 um pitch
    assert result.centroids_um["A"] == pytest.approx((8.0, 1.0), abs=1e-9)
    assert result.centroids_um["B"] == pytest.approx((8.0, 1.0), abs=1e-9)


@pytest.mark.parametrize("name", ["rppd_short", "rppd_dummy_floating", "rppd_dummy_label_missing"])
def test_rppd_connectivity_fault_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# RPPD UNITS WITH OPEN BODIES

LOAD = next(primitive for primitive in library.PRIMITIVES if primitive.name == "resistor_pair_load")


def built_load(tmp_path, moved=None):
    """The built resistor_pair_load, with its segment moved (an index in x order) 10 nm to the right, and probes
    on its inner nets A1 and B1: the Metal1 over the head that the netlist puts on each, where route lands its stub."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell, (dx, dy) = LOAD.drawn(layout)
    if moved is not None:
        segments = sorted((instance for instance in cell.each_inst() if instance.cell.name.startswith("rppd")),
                          key=lambda instance: instance.trans.disp.x)
        segments[moved].transform(db.Trans(10, 0))
    gds = str(tmp_path / f"{LOAD.name}.gds")
    layout.write(gds)
    probes = {}
    for net in ("A1", "B1"):
        device = next(device for device in LOAD.devices() if net in device.nets[:2])
        y = round(LOAD.l * 1000) + HEAD_OFFSET if device.nets.index(net) == 0 else -HEAD_OFFSET
        probes[net] = {"layer": "Metal1", "point_nm": [device.x + round(LOAD.w * 1000) // 2 + dx, y + dy]}
    return gds, probes


def open_load(probes):
    return dict(library.centroid_statements(LOAD)[0], bodies="open", sides={"A": "A1", "B": "B1"}, probes=probes)


def test_built_load_passes_with_open_bodies_by_inner_nets_and_conducting_by_labels(tmp_path):
    gds, probes = built_load(tmp_path)
    report = check(gds, [open_load(probes)])
    assert report.ok and report.worst_nm == 0.0, report.statements[0].messages
    assert report.statements[0].rows == ["DABBAD"]

    conducting = library.centroid_statements(LOAD)[0]
    assert "bodies" not in conducting and conducting["sides"] == {"A": "TA", "B": "TB"}
    report = check(gds, [conducting])
    assert report.ok and report.statements[0].rows == ["DABBAD"]


def test_built_load_with_open_bodies_by_outer_labels_fails(tmp_path):
    """The far segments reach BA or BB and A1 or B1, none of them stated."""
    gds, _ = built_load(tmp_path)
    report = check(gds, [dict(library.centroid_statements(LOAD)[0], bodies="open")])
    assert not report.ok and report.statements[0].rows == ["DABD"]
    assert sum("ends reach none of the stated nets" in message for message in report.messages) == 2


@pytest.mark.parametrize("moved", [1, 2], ids=["side_a", "side_b"])
def test_built_load_segment_moved_10nm_fails_with_open_bodies(moved, tmp_path):
    gds, probes = built_load(tmp_path, moved)
    report = check(gds, [open_load(probes)])
    assert not report.ok and report.worst_nm == 5.0
    assert report.statements[0].off_pitch_nm == 10.0


@pytest.mark.parametrize("probe", [{"layer": "Metal1", "point_nm": [0, 0]}, {"layer": "Metal2"}],
                         ids=["on_no_metal1", "on_no_metal2"])
def test_built_load_inner_net_probe_on_nothing_fails(probe, tmp_path):
    gds, probes = built_load(tmp_path)
    probes["A1"] = dict(probes["A1"], **probe)
    report = check(gds, [open_load(probes)])
    assert not report.ok
    assert any(message.startswith("net A1 (side A): probe at") for message in report.statements[0].messages)


def test_far_ends_tied_need_open_bodies(tmp_path):
    """Both far ends and the dummies on VDD, as in the preamplifier: conducting bodies join every net."""
    case = load_case("rppd_open_far_ends_tied")
    statement = statements_of(case)[0]
    gds = draw(case, tmp_path / "rppd_open_far_ends_tied.gds")
    assert_expected(case, check(gds, [statement]))

    for sides in ({"A": "A1", "B": "B1"}, {"A": "TA", "B": "TB"}):
        report = check(gds, [dict(statement, bodies="conduct", sides=sides)])
        assert not report.ok and report.statements[0].rows == []
        assert f"rppd unit at (3.500, 1.000) um: body reaches {sides['A']}, {sides['B']}" in \
            report.statements[0].messages

    probes = labels_to_probes(gds, {"A1", "B1"})
    assert not check(gds, [statement]).ok
    assert_expected(case, check(gds, [dict(statement, probes=probes)]))


@pytest.mark.parametrize("name", ["rppd_open_cross", "rppd_open_dummy_one_end", "rppd_open_floating"])
def test_open_bodies_fault_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_open_and_conducting_statements_in_one_cell(order, tmp_path):
    case = load_case("rppd_open_and_conduct_6_2")
    case, report = run_case("rppd_open_and_conduct_6_2", tmp_path, statements_of(case)[::order])
    assert_expected(case, report)
    assert {result.name: result.worst_nm for result in report.statements} == pytest.approx({"R": 6.0, "S": 2.0})


@pytest.mark.parametrize("bodies", ["opened", "Open", "", None, True, 1, ["open"]],
                         ids=["misspelt", "capitalised", "empty", "none", "boolean", "number", "list"])
def test_malformed_bodies_is_refused(bodies, tmp_path):
    case = load_case("rppd_open_far_ends_tied")
    gds = draw(case, tmp_path / "rppd_open_far_ends_tied.gds")
    with pytest.raises(CentroidError, match="bodies"):
        check(gds, [dict(statements_of(case)[0], bodies=bodies)])


@pytest.mark.parametrize(("name", "kind"), [("abba", "npn"), ("mos_mirror", "mos")])
def test_open_bodies_of_units_without_bodies_are_refused(name, kind, tmp_path):
    gds = draw(load_case(name), tmp_path / f"{name}.gds")
    with pytest.raises(CentroidError, match=f"open bodies stated for {kind} units"):
        check(gds, [dict(statements_of(load_case(name))[0], bodies="open")])


def test_unboxed_statements_of_both_bodies_are_refused(tmp_path):
    case = load_case("rppd_open_and_conduct_6_2")
    gds = draw(case, tmp_path / "rppd_open_and_conduct_6_2.gds")
    with pytest.raises(CentroidError, match="box them"):
        check(gds, [dict(statement, box_nm=None) for statement in statements_of(case)])


# EXACT COINCIDENCE AND PITCH

@pytest.mark.parametrize("name", ["offset_4nm", "offset_5nm", "offset_6nm", "last_unit_10nm", "abba_baab_5nm"])
def test_any_unit_move_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("name", ["balanced_off_pitch", "balanced_off_line"])
def test_balanced_sides_off_pitch_fail(name, tmp_path):
    case, report = run_case(name, tmp_path)
    assert report.statements[0].offset_nm == (0.0, 0.0)
    assert_expected(case, report)


@pytest.mark.parametrize("pitch", [None, 0, -5800, 5800.0, "5800", True])
def test_statement_without_a_whole_pitch_is_refused(pitch, tmp_path):
    gds = draw(load_case("abba"), tmp_path / "abba.gds")
    with pytest.raises(CentroidError, match="pitch"):
        check(gds, [dict(statements_of(load_case("abba"))[0], pitch_nm=pitch)])


def test_wrong_pitch_names_every_unit_but_the_first(tmp_path):
    gds = draw(load_case("abba"), tmp_path / "abba.gds")
    report = check(gds, [dict(statements_of(load_case("abba"))[0], pitch_nm=PITCH_NM + 5)])
    assert not report.ok
    assert report.statements[0].off_pitch_nm == 15.0
    assert [message.split(" (")[0] for message in report.statements[0].messages] == ["unit B1", "unit B2", "unit A2"]


@pytest.mark.parametrize("row_pitch", [None, 0, 8000.0, "8000", True])
def test_several_rows_without_a_whole_row_pitch_are_refused(row_pitch, tmp_path):
    gds = draw(load_case("abba_baab"), tmp_path / "abba_baab.gds")
    with pytest.raises(CentroidError, match="row pitch"):
        check(gds, [dict(statements_of(load_case("abba_baab"))[0], row_pitch_nm=row_pitch)])


def test_one_row_needs_no_row_pitch(tmp_path):
    gds = draw(load_case("abba"), tmp_path / "abba.gds")
    assert check(gds, [dict(statements_of(load_case("abba"))[0], row_pitch_nm=None)]).ok


@pytest.mark.parametrize("change", [5, -5])
def test_row_pitch_5nm_off_names_the_second_row(change, tmp_path):
    gds = draw(load_case("abba_baab"), tmp_path / "abba_baab.gds")
    report = check(gds, [dict(statements_of(load_case("abba_baab"))[0], row_pitch_nm=ROW_PITCH_NM + change)])
    assert not report.ok and report.statements[0].off_pitch_nm == 5.0
    assert report.statements[0].messages == [f"row 2 at y -8.000 um is off the row pitch by dy {change:.1f} nm, "
                                             f"row pitch {ROW_PITCH_NM + change} nm"]


@pytest.mark.parametrize("name", ["two_pairs_6_2", "two_pairs_4_2", "mos_two_mirrors_6_2", "mos_two_mirrors_4_2",
                                  "rppd_two_6_2", "rppd_two_4_2"])
@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_worst_offset_is_independent_of_order(name, order, tmp_path):
    case = load_case(name)
    case, report = run_case(name, tmp_path, statements_of(case)[::order])
    assert_expected(case, report)
    assert sorted(result.worst_nm for result in report.statements) == pytest.approx([2.0, case["expect"]["worst_nm"]])


# CONNECTIVITY FAULTS

@pytest.mark.parametrize("name", ["missing_label", "no_emwind", "collector_open", "collector_short", "empty_side",
                                  "label_on_two_pieces"])
def test_connectivity_fault_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize(("name", "kind"), [("abba", "mos"), ("abba", "rppd"), ("mos_mirror", "npn"),
                                            ("rppd_dabbad", "mos")])
def test_kind_without_its_units_fails(name, kind, tmp_path):
    case = load_case(name)
    statements = [dict(statement, kind=kind) for statement in statements_of(case)]
    _, report = run_case(name, tmp_path, statements)
    assert not report.ok
    assert any(message.startswith(f"no {kind} units") for message in report.messages), report.messages


# NETS BY PROBE

def nets_of(statement):
    return {*statement["sides"].values(), *(statement["gates"] or {}).values(), statement["dummy"]} - {None}


@pytest.mark.parametrize("name", ["abba", "offset_6nm", "mos_mirror", "latch_abba", "latch_gate_swap", "rppd_dabbad"])
def test_probes_where_the_labels_were_give_the_labels_result(name, tmp_path):
    case = load_case(name)
    statements = statements_of(case)
    gds = draw(case, tmp_path / f"{name}.gds")
    by_label = check(gds, statements)
    probes = labels_to_probes(gds, set().union(*(nets_of(statement) for statement in statements)))
    assert not check(gds, statements).ok

    report = check(gds, [dict(statement, probes={net: probes[net] for net in nets_of(statement)})
                         for statement in statements])
    assert_expected(case, report)
    assert report.worst_nm == by_label.worst_nm and report.messages == by_label.messages
    for result, labelled in zip(report.statements, by_label.statements):
        assert (result.ok, result.rows, result.centroids_um, result.messages) == \
            (labelled.ok, labelled.rows, labelled.centroids_um, labelled.messages)


def test_probe_and_label_mix(tmp_path):
    gds = draw(load_case("abba"), tmp_path / "abba.gds")
    probes = labels_to_probes(gds, {"CA"})
    assert check(gds, [dict(statements_of(load_case("abba"))[0], probes=probes)]).ok


@pytest.mark.parametrize(("layer", "point", "ok"), [
    ("Metal3", [0, 1999], True),
    ("Metal3", [0, 2001], False),
    ("Metal5", [0, 1750], False),
    ("Metal3", [-100000, -100000], False),
], ids=["inside_the_bar", "just_past_the_bar", "no_metal5", "far_away"])
def test_probe_on_no_shape_fails(layer, point, ok, tmp_path):
    """The CA bar runs from y 1500 to 2000 nm; its label stays, so only the probe can find CA."""
    gds = draw(load_case("abba"), tmp_path / "abba.gds")
    probes = {"CA": {"layer": layer, "point_nm": point}}
    report = check(gds, [dict(statements_of(load_case("abba"))[0], probes=probes)])
    assert report.ok == ok
    if not ok:
        place = f"({point[0] / 1000:.3f}, {point[1] / 1000:.3f}) um"
        assert f"net CA (side A): probe at {place} lies on no {layer} in centroid_case" in \
            report.statements[0].messages


ON_CA = {"layer": "Metal3", "point_nm": [0, 1750]}


@pytest.mark.parametrize("probes", [
    {"CA": dict(ON_CA, layer="Metal9")},
    {"CA": dict(ON_CA, layer="metal3")},
    {"CA": dict(ON_CA, layer="GatPoly")},
    {"CA": dict(ON_CA, point_nm=[0])},
    {"CA": dict(ON_CA, point_nm=[0, 1750, 0])},
    {"CA": dict(ON_CA, point_nm=["0", "1750"])},
    {"CA": dict(ON_CA, point_nm=[0, True])},
    {"CA": dict(ON_CA, point_nm=[0, float("nan")])},
    {"CA": dict(ON_CA, point_nm="0,1750")},
    {"CA": {"layer": "Metal3"}},
    {"CA": dict(ON_CA, net="CA")},
    {"CA": [0, 1750]},
    [("CA", ON_CA)],
    {"CX": ON_CA},
], ids=["unknown_layer", "lower_case_layer", "not_an_npn_conductor", "one_number", "three_numbers", "strings",
        "boolean", "not_a_number", "point_text", "no_point", "extra_key", "not_a_table", "probes_not_a_table",
        "not_a_net_of_the_statement"])
def test_garbled_probe_is_refused(probes, tmp_path):
    gds = draw(load_case("abba"), tmp_path / "abba.gds")
    with pytest.raises(CentroidError, match="probe"):
        check(gds, [dict(statements_of(load_case("abba"))[0], probes=probes)])


# UNITS IN A BOX

def test_box_takes_its_pair_alone(tmp_path):
    case = load_case("two_pairs_same_nets")
    good, misplaced = statements_of(case)
    gds = draw(case, tmp_path / "two_pairs_same_nets.gds")

    report = check(gds, [good])
    assert report.ok and report.worst_nm == 0.0, report.statements[0].messages
    assert report.statements[0].rows == ["ABBA"]

    # CA reaches the other pair's A units too, and its B units reach neither side
    assert not check(gds, [dict(good, box_nm=None)]).ok

    report = check(gds, [misplaced])
    assert not report.ok and report.worst_nm == 6.0
    messages = report.statements[0].messages
    assert len(messages) == 2 and all(message.startswith(wanted)
                                      for message, wanted in zip(messages, case["expect"]["messages"]))


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_boxed_pairs_on_the_same_nets_are_judged_apart(order, tmp_path):
    case = load_case("two_pairs_same_nets")
    case, report = run_case("two_pairs_same_nets", tmp_path, statements_of(case)[::order])
    assert_expected(case, report)
    assert {result.name: result.ok for result in report.statements} == {"P": True, "Q": False}


@pytest.mark.parametrize(("edge", "value", "ok"), [
    (0, 0, True), (0, 1, False), (1, 0, True), (1, 1, False),
    (2, 17400, True), (2, 17399, False), (3, 0, True), (3, -1, False),
], ids=["left_on_a1", "left_past_a1", "bottom_on_row", "bottom_past_row", "right_on_a2", "right_past_a2",
        "top_on_row", "top_past_row"])
def test_box_edge_through_a_unit_centre_takes_it(edge, value, ok, tmp_path):
    """P's units are centred at y 0 and x 0 to 17400 nm."""
    case = load_case("two_pairs_same_nets")
    statement = statements_of(case)[0]
    box = list(statement["box_nm"])
    box[edge] = value
    gds = draw(case, tmp_path / "two_pairs_same_nets.gds")
    assert check(gds, [dict(statement, box_nm=box)]).ok == ok


def test_empty_box_fails(tmp_path):
    case = load_case("two_pairs_same_nets")
    gds = draw(case, tmp_path / "two_pairs_same_nets.gds")
    report = check(gds, [dict(statements_of(case)[0], box_nm=[50000, 50000, 60000, 60000])])
    assert not report.ok
    assert report.statements[0].messages[0] == \
        "no npn units (EmWind 33/0) centred in box [50000, 50000, 60000, 60000] nm"


def test_box_on_mos_units_takes_the_mirror_in_it(tmp_path):
    case = load_case("mos_two_mirrors_6_2")
    first, second = statements_of(case)
    gds = draw(case, tmp_path / "mos_two_mirrors_6_2.gds")
    report = check(gds, [dict(second, box_nm=[-5000, -15000, 30000, -5000])])
    assert not report.ok and report.worst_nm == 2.0 and report.statements[0].rows == ["DROORD"]
    report = check(gds, [dict(first, box_nm=[-5000, -5000, 50000, 5000])])
    assert not report.ok and report.worst_nm == 6.0 and report.statements[0].rows == ["DOOROOOOROOD"]


@pytest.mark.parametrize("box", [
    [-1000, -1000, 18400], [-1000, -1000, 18400, 1000, 0], [], "-1000 -1000 18400 1000", {"left": -1000},
    [-1000, -1000, "18400", 1000], [-1000, -1000, True, 1000], [-1000, float("nan"), 18400, 1000],
    [18400, -1000, 18400, 1000], [18401, -1000, 18400, 1000], [-1000, 1000, 18400, 1000], [-1000, 1001, 18400, 1000],
], ids=["three_numbers", "five_numbers", "empty", "text", "table", "string", "boolean", "not_a_number",
        "left_on_right", "left_past_right", "bottom_on_top", "bottom_past_top"])
def test_malformed_box_is_refused(box, tmp_path):
    case = load_case("two_pairs_same_nets")
    gds = draw(case, tmp_path / "two_pairs_same_nets.gds")
    with pytest.raises(CentroidError, match="box"):
        check(gds, [dict(statements_of(case)[0], box_nm=box)])


@pytest.mark.parametrize("change", [{"sides": {"A": "CA", "B": "CA"}}, {"dummy": "CB"}],
                         ids=["sides_on_one_net", "dummy_is_a_side"])
def test_boxed_statement_with_repeated_nets_is_refused(change, tmp_path):
    case = load_case("two_pairs_same_nets")
    first, second = statements_of(case)
    gds = draw(case, tmp_path / "two_pairs_same_nets.gds")
    with pytest.raises(CentroidError, match="CA|CB"):
        check(gds, [first, dict(second, **change)])


def test_unboxed_pairs_on_the_same_nets_are_refused(tmp_path):
    case = load_case("two_pairs_same_nets")
    gds = draw(case, tmp_path / "two_pairs_same_nets.gds")
    with pytest.raises(CentroidError, match="net CA is stated twice"):
        check(gds, [dict(statement, box_nm=None) for statement in statements_of(case)])


# UNREADABLE INPUT

@pytest.mark.parametrize("head", [b"", GDS_HEADER], ids=["random", "header_then_random"])
def test_garbled_file_fails(head, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(head + random.Random(7).randbytes(4096))
    with pytest.raises(CentroidError):
        check(str(garbled), statements_of(load_case("abba")))
    assert main([str(garbled), "--pitch-nm", "5800", "--pair", "P:A=CA,B=CB:ABBA"]) != 0


def test_truncated_gds_fails(tmp_path):
    gds = Path(draw(load_case("abba"), tmp_path / "whole.gds"))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    with pytest.raises(CentroidError):
        check(str(truncated), statements_of(load_case("abba")))


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "missing.gds"
    with pytest.raises(CentroidError):
        check(str(missing), statements_of(load_case("abba")))
    assert main([str(missing), "--pitch-nm", "5800", "--pair", "P:A=CA,B=CB:ABBA"]) != 0


def test_statement_with_foreign_letter_is_refused(tmp_path):
    gds = draw(load_case("abba"), tmp_path / "abba.gds")
    with pytest.raises(CentroidError):
        check(gds, [{"name": "P", "sides": {"A": "CA", "B": "CB"}, "pattern": "ABCA"}])


MIRROR = {"name": "M", "kind": "mos", "sides": {"R": "IREF", "O": "IOUT"}, "dummy": "VSS", "pattern": "DOOROOOOROOD"}


@pytest.mark.parametrize("statements", [
    [dict(MIRROR, dummy=None)],
    [dict(MIRROR, sides={"R": "IREF", "D": "IOUT"})],
    [dict(MIRROR, dummy="IOUT")],
    [MIRROR, dict(MIRROR, name="N", sides={"R": "IREF2", "O": "IOUT2"})],
], ids=["dummy_letter_without_dummy_net", "side_letter_d", "dummy_is_a_side", "dummy_net_shared"])
def test_statement_with_bad_dummy_is_refused(statements, tmp_path):
    gds = draw(load_case("mos_mirror"), tmp_path / "mos_mirror.gds")
    with pytest.raises(CentroidError):
        check(gds, statements)


# COMMAND LINE

def test_command_line_prints_rows_and_verdict(tmp_path, capsys):
    gds = draw(load_case("abba_baab"), tmp_path / "abba_baab.gds")
    assert main([gds, "--pitch-nm", "5800", "--row-pitch-nm", "8000", "--pair", "P:A=CA,B=CB:ABBA/BAAB"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("P: ok") and "rows ABBA/BAAB" in lines[0]
    assert lines[-1].startswith("centroid: PASS")

    assert main([gds, "--pitch-nm", "5800", "--row-pitch-nm", "8000", "--pair", "P:A=CA,B=CB:ABBA/ABBA"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: FAIL")
    assert main([gds, "--pitch-nm", "5805", "--row-pitch-nm", "8000", "--pair", "P:A=CA,B=CB:ABBA/BAAB"]) == 1
    assert main([gds, "--pitch-nm", "5800", "--row-pitch-nm", "8005", "--pair", "P:A=CA,B=CB:ABBA/BAAB"]) == 1
    assert main([gds, "--pitch-nm", "5800", "--pair", "P:A=CA,B=CB:ABBA/BAAB"]) == 1
    with pytest.raises(SystemExit):
        main([gds, "--pair", "P:A=CA,B=CB:ABBA/BAAB"])


def test_command_line_reads_kind_and_dummy(tmp_path, capsys):
    gds = draw(load_case("mos_mirror"), tmp_path / "mos_mirror.gds")
    assert main([gds, "--kind", "mos", "--pitch-nm", "4000", "--pair", "M:R=IREF,O=IOUT,D=VSS:DOOROOOOROOD"]) == 0
    assert "rows DOOROOOOROOD" in capsys.readouterr().out.splitlines()[0]
    assert main([gds, "--pitch-nm", "4000", "--pair", "M:R=IREF,O=IOUT,D=VSS:DOOROOOOROOD:mos"]) == 0

    assert main([gds, "--pitch-nm", "4000", "--pair", "M:R=IREF,O=IOUT:DOOROOOOROOD:mos"]) == 1
    assert main([gds, "--pitch-nm", "4000", "--pair", "M:R=IREF,O=IOUT,D=VSS:DOOROOOOROOD:nokind"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: FAIL")
    with pytest.raises(SystemExit):
        main([gds, "--pitch-nm", "4000", "--pair", "M:R=IREF,O=IOUT,D=VSS:DOOROOOOROOD:mos:extra"])


def test_command_line_reads_bodies(tmp_path, capsys):
    gds = draw(load_case("rppd_open_far_ends_tied"), tmp_path / "rppd_open_far_ends_tied.gds")
    arguments = ["--kind", "rppd", "--pitch-nm", "3000", "--pair", "R:A=A1,B=B1,D=VDD:DABBAD"]
    assert main([gds, *arguments, "--bodies", "open"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: PASS")
    assert main([gds, *arguments]) == 1
    assert main([gds, *arguments, "--bodies", "conduct"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: FAIL")
    with pytest.raises(SystemExit):
        main([gds, *arguments, "--bodies", "opened"])


def test_command_line_reads_gates(tmp_path, capsys):
    good = draw(load_case("latch_abba"), tmp_path / "latch_abba.gds")
    swapped = draw(load_case("latch_gate_swap"), tmp_path / "latch_gate_swap.gds")
    arguments = ["--kind", "mos", "--pitch-nm", "4000", "--pair", "L:A=Q,B=QN:ABBA"]
    assert main([good, *arguments, "--gates", "A=QN,B=Q"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: PASS")

    assert main([swapped, *arguments, "--gates", "A=QN,B=Q"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "  unit A2 (row 1, column 4) at (13.530, 0.500) um: gate reaches Q, stated QN" in lines
    assert lines[-1].startswith("centroid: FAIL")
    assert main([swapped, *arguments]) == 0

    assert main([good, *arguments, "--gates", "A=QN"]) == 1
    assert main([good, "--pitch-nm", "4000", "--pair", "L:A=Q,B=QN:ABBA", "--gates", "A=QN,B=Q"]) == 1
    with pytest.raises(SystemExit):
        main([good, *arguments, "--gates", "A=QN,B"])
