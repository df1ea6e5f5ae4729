"""Space beside wide metal lines over a long parallel run, per layer of the flattened cell."""
import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from gilvar import tech, units
from gilvar.checks import gds

TOPMETAL2 = (134, 0)
REACH = 2  # neighbours closer than this many limits are measured
LISTED_VIOLATIONS = 10  # per rule in the printed report


class WideMetalError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    layer_name: str
    layer: tuple
    width_nm: int  # the line is wide above this
    run_nm: int  # the parallel run counts above this
    space_nm: int  # least space allowed


def wide_rules():
    rules = []
    for layer_name, layer in tech.METALS.items():
        width_nm, space_nm = (300, 220) if layer_name == "Metal1" else (390, 240)
        rules.append(Rule(f"{layer_name} wide {space_nm / units.NM_PER_UM:g}", layer_name, layer,
                          width_nm, 1000, space_nm))
        rules.append(Rule(f"{layer_name} very wide 0.6", layer_name, layer, 10000, 10000, 600))
    rules.append(Rule("TopMetal2 wide 5", "TopMetal2", TOPMETAL2, 5000, 50000, 5000))
    return rules


RULES = wide_rules()


@dataclass
class Violation:
    x_um: float
    y_um: float
    space_um: float


@dataclass
class RuleResult:
    name: str
    layer_name: str
    limit_um: float
    ok: bool
    applied: bool  # a wide line faces a neighbour within reach over a long enough run
    wide_parts: int  # polygons of the layer's wide part
    worst_um: float  # None where the rule did not apply
    violations: list = field(default_factory=list)
    messages: list = field(default_factory=list)


@dataclass
class Report:
    ok: bool
    cell: str
    rules: list
    messages: list


# READING

def read_layout(gds_path, cell=None):
    return gds.read_layout(gds_path, cell, WideMetalError)


def merged_metal(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(value_nm, dbu):
    steps = Fraction(value_nm) / (Fraction(str(dbu)) * units.NM_PER_UM)
    if steps.denominator != 1:
        raise WideMetalError(f"{value_nm} nm is off the {dbu} um database grid")
    return int(steps)


# WIDE PART

def wide_part(metal, width):
    """Where metal is wider than width, by opening with a square of that side.

    A line exactly width wide shrinks to nothing, one database unit wider survives. The
    opening is exact for Manhattan shapes.
    """
    if width % 2:
        raise WideMetalError(f"a width threshold of {width} database units has no half on the grid")
    return metal.sized(-width // 2).sized(width // 2)


def stray_edges(wide, metal):
    """Slanted edges of the wide part off the metal outline, where the opening is not exact."""
    return [edge for edge in (wide.edges() - metal.edges()).each()
            if edge.dx() != 0 and edge.dy() != 0]


def line_key(edge):
    """Oriented direction and offset of the line an edge lies on, with its span along it."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    step = math.gcd(dx, dy)
    ux, uy = dx // step, dy // step
    key = (ux, uy, ux * edge.p1.y - uy * edge.p1.x)
    return key, ux * edge.p1.x + uy * edge.p1.y, ux * edge.p2.x + uy * edge.p2.y


def boundary_lines(wide, metal):
    """Merged spans of the wide part's outline that lie on the metal outline, by line.

    Edges inside the metal, where a wide part meets a narrow one, are left out, so a
    polygon's wide part never measures against its own narrow continuation.
    """
    spans = {}
    for edge in (wide.edges() & metal.edges()).each():
        if edge.is_degenerate():
            continue
        key, start, end = line_key(edge)
        spans.setdefault(key, []).append((start, end, edge.p1, edge.p2))
    lines = {}
    for key, pieces in spans.items():
        merged = []
        for start, end, p1, p2 in sorted(pieces, key=lambda piece: piece[0]):
            if merged and start <= merged[-1][1]:
                if end > merged[-1][1]:
                    merged[-1] = (merged[-1][0], end, merged[-1][2], p2)
            else:
                merged.append((start, end, p1, p2))
        lines[key] = merged
    return lines


def wide_pieces(edge, lines):
    """The parts of a metal edge on the wide part's outline."""
    key, start, end = line_key(edge)
    pieces = []
    for span_start, span_end, p1, p2 in lines.get(key, []):
        if span_start < end and start < span_end:
            first = edge.p1 if start >= span_start else p1
            last = edge.p2 if end <= span_end else p2
            pieces.append(db.Edge(first, last))
    return pieces


# MEASURING

def covered_pairs(metal, lines, rule, dbu):
    """Spaces of one rule as (distance, edge pair) in database units, one per metal space.

    Every space of the layer within reach and over a long enough run is found first,
    shielded and notches included. Its wide pieces are then measured again against the
    opposite edge, so the run counts only where the line is wide.
    """
    space, run = to_dbu(rule.space_nm, dbu), to_dbu(rule.run_nm, dbu)
    reach = REACH * space
    found = []
    for pair in metal.space_check(reach, metrics=db.Region.Projection, min_projection=run + 1).each():
        closest = None
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            pieces = wide_pieces(near, lines)
            if not pieces:
                continue
            measured = db.Edges(pieces).separation_check(db.Edges(far), reach, metrics=db.Edges.Projection,
                                                         min_projection=run + 1)
            for piece_pair in measured.each():
                distance = piece_pair.distance()
                if closest is None or distance < closest[0]:
                    closest = (distance, piece_pair)
        if closest is not None:
            found.append(closest)
    return found


def measure(rule, metal, dbu):
    width = to_dbu(rule.width_nm, dbu)
    wide = wide_part(metal, width)
    found = covered_pairs(metal, boundary_lines(wide, metal), rule, dbu) if not wide.is_empty() else []
    limit = to_dbu(rule.space_nm, dbu)
    messages, strays = [], stray_edges(wide, metal)
    for edge in strays[:LISTED_VIOLATIONS]:
        box = edge.bbox()
        messages.append(f"slanted wide {rule.layer_name} edge at ({(box.left + box.right) / 2 * dbu:.3f}, "
                        f"{(box.bottom + box.top) / 2 * dbu:.3f}) um is not measured, only Manhattan lines are")
    if len(strays) > LISTED_VIOLATIONS:
        messages.append(f"{len(strays) - LISTED_VIOLATIONS} more slanted wide {rule.layer_name} edges")
    violations = []
    for distance, pair in found:
        if distance < limit:
            box = pair.bbox()
            violations.append(Violation(round((box.left + box.right) / 2 * dbu, 6),
                                        round((box.bottom + box.top) / 2 * dbu, 6), round(distance * dbu, 6)))
    violations.sort(key=lambda violation: (violation.space_um, violation.x_um, violation.y_um))
    worst = round(min(distance for distance, _ in found) * dbu, 6) if found else None
    return RuleResult(rule.name, rule.layer_name, rule.space_nm / units.NM_PER_UM, not violations and not messages,
                      bool(found), wide.count(), worst, violations, messages)


# CHECK

def check(gds_path, cell=None):
    layout, top = read_layout(gds_path, cell)
    metals, messages = {}, []
    for rule in RULES:
        if rule.layer_name not in metals:
            metals[rule.layer_name] = merged_metal(layout, top, rule.layer)
            if metals[rule.layer_name].is_empty():
                messages.append(f"nothing to measure on {rule.layer_name} in {top.name}")
    results = [measure(rule, metals[rule.layer_name], layout.dbu) for rule in RULES]
    return Report(all(result.ok for result in results), top.name, results, messages)


# COMMAND LINE

def format_result(result):
    state = "ok  " if result.ok else "FAIL"
    if not result.applied:
        summary = f"not applied, {result.wide_parts} wide parts"
    else:
        summary = (f"worst {result.worst_um:.3f} um, limit {result.limit_um:g} um, "
                   f"{len(result.violations)} violations")
    lines = [f"{result.name}: {state} {summary}"]
    for violation in result.violations[:LISTED_VIOLATIONS]:
        lines.append(f"  space {violation.space_um:.3f} um at ({violation.x_um:.3f}, {violation.y_um:.3f}) um")
    if len(result.violations) > LISTED_VIOLATIONS:
        lines.append(f"  {len(result.violations) - LISTED_VIOLATIONS} more violations")
    lines += [f"  {message}" for message in result.messages]
    return "\n".join(lines)


def print_report(report, title):
    for result in report.rules:
        print(format_result(result))
    for message in report.messages:
        print(f"  {message}")
    applied = sum(result.applied for result in report.rules)
    violations = sum(len(result.violations) for result in report.rules)
    print(f"{title}: {'PASS' if report.ok else 'FAIL'} {report.cell} {len(report.rules)} rules, "
          f"{applied} applied, {violations} violations")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.checks.wide_metal")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.gds, arguments.cell)
    except WideMetalError as error:
        print(f"wide_metal: FAIL {error}")
        return 1

    print_report(report, "wide_metal")
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
