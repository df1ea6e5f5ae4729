from gilvar.blocks.comparator import Comparator
from gilvar.blocks.latch_buffer import BUFFER_NMOS, BUFFER_PMOS, CROSS_PMOS, RESET, TAIL, LatchBuffer
from gilvar.blocks.preamp import Preamp
from gilvar.primitives.diff_route import DiffRoute
from gilvar.primitives.hbt_pair import HbtPair
from gilvar.primitives.loaded_route import LoadedRoute
from gilvar.primitives.mos_mirror import MosMirror
from gilvar.primitives.mos_pair import LatchPair, MosPair
from gilvar.primitives.mos_row import MosRow, RowDevice
from gilvar.primitives.resistor_pair import ResistorPair
from gilvar.primitives.ringed import RingedHbtPair
from gilvar.primitives.rings import IsolationRing, Ring, TieRing

PRIMITIVES = [
    HbtPair("hbt_pair_n2", units=2, pattern="ABBA"),
    HbtPair("hbt_pair_n4", units=4, pattern="ABBA/BAAB"),
    MosMirror("mos_mirror_tail", w=10.0, l=2.0, ng=2, reference_units=2, output_units=8, dummies=1, pattern="DOOROOOOROOD"),
    MosMirror("mos_mirror_unit", w=10.0, l=2.0, ng=2, reference_units=2, output_units=2, dummies=1, pattern="DROORD"),
    MosMirror("mos_mirror_pmos", w=4.0, l=1.0, ng=2, reference_units=2, output_units=2, dummies=1, pattern="DROD/DORD",
              model="sg13_lv_pmos"),
    # one cell for each drawing fault of issue 9 (design review rows R5 to R8)
    MosMirror("mos_mirror_centre", w=2.0, l=0.2, ng=1, reference_units=1, output_units=2, dummies=1, pattern="DOROD"),
    MosMirror("mos_mirror_narrow", w=0.68, l=0.395, ng=4, reference_units=2, output_units=2, dummies=1, pattern="DROORD",
              model="sg13_lv_pmos"),
    MosMirror("mos_mirror_short", w=1.0, l=0.13, ng=1, reference_units=2, output_units=2, dummies=1, pattern="DROORD"),
    MosMirror("mos_mirror_rows", w=2.0, l=1.0, ng=2, reference_units=2, output_units=6, dummies=1,
              pattern="DOOD/DROD/DORD/DOOD"),
    # the latch of the latch study's choice (StrongARM s5)
    MosPair("mos_pair_latch", w=2.0, l=0.13, ng=2, units=2, dummies=1, pattern="DABBAD"),
    LatchPair("latch_pair_nmos", w=1.5, l=0.13, ng=1, units=2, dummies=1, pattern="DABBAD"),
    CROSS_PMOS, TAIL, RESET, BUFFER_NMOS, BUFFER_PMOS,
    MosRow("mos_row_tail", row=(RowDevice("tail", 14.0, 0.13, 7, "TAIL", "CLK", "VSS"),
                                RowDevice("buffer_tail", 1.0, 0.13, 1, "TN", "BIAS", "VSS"),
                                RowDevice("hold_a", 0.3, 0.13, 1, "TN", "SA", "HOLD"),
                                RowDevice("hold_b", 0.3, 0.13, 1, "HOLD", "SB", "VSS"))),
    ResistorPair("resistor_pair_load", w=0.5, l=8.1, segments=2, dummies=1, dummy_net="VDD", pattern="ABBA"),
    ResistorPair("resistor_pair_wide", w=1.0, l=4.0, segments=4, dummies=1, dummy_net="VDD", pattern="ABBAABBA"),
    TieRing("tie_ring", inner=(0.0, 0.0, 20.0, 10.0), width=0.6, pitch=0.5, net="VSS"),
    IsolationRing("isolation_ring", inner=(0.0, 0.0, 20.0, 10.0), width=0.6, pitch=0.5, net="VDD"),
    # one cell for each drawing fault of issue 10 that was mended or bounded (design review rows R10 to R15)
    ResistorPair("resistor_pair_vss", w=0.505, l=2.0, segments=2, dummies=1, dummy_net="VSS", pattern="ABBA"),
    TieRing("tie_ring_small", inner=(0.0, 0.0, 0.7, 0.7), width=0.6, pitch=0.5, net="VSS"),
    IsolationRing("isolation_ring_small", inner=(0.0, 0.0, 2.9, 2.9), width=0.6, pitch=0.5, net="VDD"),
    IsolationRing("isolation_ring_dense", inner=(0.0, 0.0, 20.0, 10.0), width=0.6, pitch=0.345, net="VDD"),
    RingedHbtPair("hbt_pair_ringed", units=4, pattern="ABBA/BAAB"),
    DiffRoute("diff_route_straight", points=((2.0, 0.0), (2.0, 20.0))),
    DiffRoute("diff_route_bent", points=((2.0, 0.0), (2.0, 8.0), (6.0, 8.0), (6.0, 20.0))),
    LoadedRoute("diff_route_loaded"),
]

# Blocks of the comparator, drawn from the primitives
BLOCKS = [LatchBuffer("latch_buffer"), Preamp("preamp"), Comparator("comparator")]


def centroid_statements(primitive, shift=(0, 0)):
    """What the centroid check is told about a matched primitive: its sides' nets, its pattern and its unit and row pitches."""
    if isinstance(primitive, (LatchBuffer, Preamp, Comparator)):
        return primitive.centroid_statements(shift)
    if isinstance(primitive, (HbtPair, RingedHbtPair)):
        statement = {"kind": "npn", "sides": {"A": "CA", "B": "CB"}, "pattern": primitive.pattern}
    elif isinstance(primitive, MosPair):
        statement = {"kind": "mos", "sides": {"A": "DA", "B": "DB"}, "dummy": primitive.bulk, "pattern": primitive.pattern}
    elif isinstance(primitive, LatchPair):
        statement = {"kind": "mos", "sides": {"A": "A", "B": "B"}, "gates": {"A": "B", "B": "A"}, "dummy": primitive.bulk,
                     "pattern": primitive.pattern}
    elif isinstance(primitive, MosMirror):
        statement = {"kind": "mos", "sides": {"R": "IREF", "O": "IOUT"}, "dummy": primitive.supply,
                     "pattern": primitive.pattern}
    elif isinstance(primitive, ResistorPair):
        dummy = {"dummy": primitive.dummy_net} if primitive.dummies else {}
        statement = {"kind": "rppd", "sides": {"A": "TA", "B": "TB"}, "pattern": primitive.row} | dummy
    else:
        return []
    rows = {"row_pitch_nm": primitive.row_pitch} if "/" in statement["pattern"] else {}
    if statement["kind"] == "mos":
        places = {"columns_nm": primitive.columns_nm(), "fingers": primitive.ng}
    else:
        places = {"pitch_nm": primitive.unit_pitch}
    return [{"name": primitive.name} | places | rows | statement]


def ring_statements(primitive, shift):
    """What the rings check is told about a cell's rings, in its drawn um; shift is how far drawing moved it."""
    if isinstance(primitive, (Ring, RingedHbtPair, LatchBuffer, Preamp, Comparator)):
        return primitive.statements(shift)
    return []


def route_statements(primitive, shift=(0, 0)):
    """What the routes check is told about a cell's mirrored route: its layer, width, gap and the labels of its nets."""
    if isinstance(primitive, (LatchBuffer, Comparator)):
        return primitive.route_statements(shift)
    route = primitive.route_primitive() if isinstance(primitive, LoadedRoute) else primitive
    if not isinstance(route, DiffRoute):
        return []
    return [{"name": primitive.name, "layer": route.layer, "width_nm": round(route.width * 1000),
             "gap_nm": round(route.gap * 1000), "halves": {"P": "P", "N": "N"}, "shield": "VSS"}]
