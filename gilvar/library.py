from gilvar.primitives.hbt_pair import HbtPair

PRIMITIVES = [
    HbtPair("hbt_pair_n2", units=2, pattern="ABBA"),
    HbtPair("hbt_pair_n4", units=4, pattern="ABBA/BAAB"),
]


def centroid_statements(primitive):
    """What the centroid check is told about a matched primitive: its sides' nets and its pattern."""
    if isinstance(primitive, HbtPair):
        return [{"name": primitive.name, "kind": "npn", "sides": {"A": "CA", "B": "CB"}, "pattern": primitive.pattern}]
    return []
