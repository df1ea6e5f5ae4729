"""Random draw of parameter sets that a primitive's constructor accepts, written as cases, for a score.

python3 scripts/random_draw.py CLASS SEED COUNT OUT writes OUT/draw_*.toml and OUT/signoff/draw.toml (DRC and LVS of the
clean ones). Build and check them with `python3 -m gilvar build --cases OUT --out OUT/build` and `... check ...`,
then `signoff run OUT/signoff/draw.toml --only drc,lvs`. A draw is a score, never a gate.
"""
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gilvar import cases  # noqa: E402


def symmetric_pattern(rng, counts, rows, columns, dummies):
    """A pattern whose sides share a centroid: each unit and its image through the centre take one letter."""
    slots = [(row, column) for row in range(rows) for column in range(columns)]
    grid, left = {}, dict(counts)
    for row, column in slots:
        if (row, column) in grid:
            continue
        image = (rows - 1 - row, columns - 1 - column)
        need = 1 if image == (row, column) else 2
        choices = [side for side, count in left.items() if count >= need and (need == 1 or count != 1)]
        if need == 1:
            choices = [side for side, count in left.items() if count % 2 == 1]
        if not choices:
            return None
        side = rng.choice(choices)
        grid[row, column] = grid[image] = side
        left[side] -= need
    if any(left.values()):
        return None
    ends = "D" * dummies
    return "/".join(ends + "".join(grid[row, column] for column in range(columns)) + ends for row in range(rows))


def mos_mirror(rng, index):
    while True:
        reference, output = rng.randint(1, 32), rng.randint(1, 32)
        total = reference + output
        shapes = [(rows, total // rows) for rows in range(1, total + 1) if total % rows == 0 and total // rows <= 40]
        rows, columns = rng.choice(shapes)
        dummies = rng.randint(0, 4)
        pattern = symmetric_pattern(rng, {"R": reference, "O": output}, rows, columns, dummies)
        if pattern is None:
            continue
        ng = rng.randint(1, 8)
        finger = rng.choice([rng.randint(15, 30), rng.randint(15, 1000)]) / 100
        parameters = dict(name=f"draw_mos_{index:02d}", w=round(finger * ng, 2), l=rng.randint(26, 2000) * 0.005,
                          ng=ng, reference_units=reference, output_units=output, dummies=dummies, pattern=pattern,
                          model=rng.choice(["sg13_lv_nmos", "sg13_lv_pmos"]))
        parameters["l"] = round(parameters["l"], 3)
        try:
            cases.CLASSES["MosMirror"](**parameters)
        except ValueError:
            continue
        return parameters


def grid(rng, low, high):
    """A length in um on the 5 nm grid, low to high."""
    return rng.randint(round(low * 200), round(high * 200)) / 200


def ring(kind, net):
    def draw(rng, index):
        while True:
            left, bottom = grid(rng, -20, 20), grid(rng, -20, 20)
            inner = [left, bottom, round(left + grid(rng, 0.005, 40), 3), round(bottom + grid(rng, 0.005, 40), 3)]
            parameters = dict(name=f"draw_{kind[:3].lower()}_{index:02d}", inner=inner, width=grid(rng, 0.6, 5),
                              pitch=grid(rng, 0.34, 5), net=net)
            try:
                cases.CLASSES[kind](**(parameters | {"inner": tuple(inner)}))
            except ValueError:
                continue
            return parameters
    return draw


def resistor_pair(rng, index):
    while True:
        segments = rng.choice([2, 4, 6, 8])
        half = rng.sample("A" * (segments // 2) + "B" * (segments // 2), segments)
        mirrored = "".join(half + half[::-1])
        parameters = dict(name=f"draw_res_{index:02d}", w=grid(rng, 0.5, 5), l=grid(rng, 0.5, 15), segments=segments,
                          dummies=rng.randint(0, 4), dummy_net=rng.choice(["VSS", "VDD"]), pattern=mirrored)
        try:
            cases.CLASSES["ResistorPair"](**parameters)
        except ValueError:
            continue
        return parameters


def hbt_pair(rng, index):
    while True:
        units = rng.choice([2, 4, 6, 8])
        rows = rng.choice([row for row in (1, 2, 4) if 2 * units % row == 0])
        pattern = symmetric_pattern(rng, {"A": units, "B": units}, rows, 2 * units // rows, 0)
        if pattern is None:
            continue
        return dict(name=f"draw_hbt_{index:02d}", units=units, pattern=pattern, le=0.9)


def mos_pair(kind):
    def draw(rng, index):
        while True:
            units = rng.choice(range(2, 17, 2))
            rows = rng.choice([row for row in (1, 2, 4) if 2 * units % row == 0])
            dummies = rng.randint(0, 4)
            pattern = symmetric_pattern(rng, {"A": units, "B": units}, rows, 2 * units // rows, dummies)
            if pattern is None:
                continue
            ng = rng.randint(1, 8)
            finger = rng.choice([rng.randint(15, 30), rng.randint(15, 500)]) / 100
            parameters = dict(name=f"draw_{kind[:3].lower()}{kind[-4:].lower()}_{index:02d}", w=round(finger * ng, 2),
                              l=round(rng.randint(26, 400) * 0.005, 3), ng=ng, units=units, dummies=dummies,
                              pattern=pattern, model=rng.choice(["sg13_lv_nmos", "sg13_lv_pmos"]))
            if kind == "LatchPair":
                parameters["sources"] = rng.choice(["separate", "bulk"])
            try:
                cases.CLASSES[kind](**parameters)
            except ValueError:
                continue
            return parameters
    return draw


def mos_row(rng, index):
    while True:
        model = rng.choice(["sg13_lv_nmos", "sg13_lv_pmos"])
        bulk = "VSS" if model == "sg13_lv_nmos" else "VDD"
        nets = ["A", "B", "C", "D", bulk]
        row = []
        for number in range(rng.randint(1, 4)):
            ng = rng.randint(1, 8)
            finger = rng.choice([rng.randint(15, 30), rng.randint(15, 500)]) / 100
            row.append(dict(name=f"m{number + 1}", w=round(finger * ng, 2), l=round(rng.randint(26, 400) * 0.005, 3),
                            ng=ng, drain=rng.choice(nets), gate=rng.choice(nets), source=rng.choice(nets)))
        parameters = dict(name=f"draw_row_{index:02d}", row=row, dummies=rng.randint(0, 4), model=model)
        try:
            cases.make({"primitive": "MosRow", "parameters": parameters})
        except ValueError:
            continue
        return parameters


def diff_route(rng, index):
    while True:
        x, y = grid(rng, 1.2, 8), 0.0
        points = [(x, y)]
        vertical = rng.random() < 0.5
        for _ in range(rng.randint(1, 5)):
            if vertical:
                y = round(y + rng.choice([-1, 1]) * grid(rng, 1, 12), 3)
            else:
                x = round(max(1.2, x + rng.choice([-1, 1]) * grid(rng, 1, 8)), 3)
            points.append((x, y))
            vertical = not vertical
        parameters = dict(name=f"draw_route_{index:02d}", points=[list(point) for point in points],
                          layer=rng.choice(["Metal2", "Metal3", "Metal4"]), width=rng.randint(20, 80) / 100,
                          gap=grid(rng, 0.21, 1.0), shield_width=rng.randint(30, 80) / 100,
                          strap=rng.choice(["start", "end"]))
        try:
            cases.make({"primitive": "DiffRoute", "parameters": parameters})
        except ValueError:
            continue
        return parameters


DRAWERS = {"MosMirror": mos_mirror, "MosPair": mos_pair("MosPair"), "LatchPair": mos_pair("LatchPair"),
           "MosRow": mos_row, "DiffRoute": diff_route, "TieRing": ring("TieRing", "VSS"), "IsolationRing": ring("IsolationRing", "VDD"),
           "ResistorPair": resistor_pair, "HbtPair": hbt_pair}


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return repr(value).lower() if isinstance(value, bool) else repr(value)


def main(kind, seed, count, out):
    rng = random.Random(int(seed))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    names = []
    for index in range(1, int(count) + 1):
        parameters = DRAWERS[kind](rng, index)
        names.append(parameters["name"])
        lines = [f"# {kind} set that the constructor accepted in a random draw, seed {seed}",
                 f'primitive = "{kind}"', f"seed = {seed}", 'expect = "clean"', "", "[parameters]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in parameters.items()]
        (out / f"{parameters['name']}.toml").write_text("\n".join(lines) + "\n")
    (out / "signoff").mkdir(exist_ok=True)
    (out / "signoff" / "draw.toml").write_text(f'''include = "signoff/corners.toml"
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = [{", ".join(f'"{name}"' for name in names)}]
layout = "{out}/build/gds/{{cell}}.gds"
schematic = "{out}/build/cells/{{cell}}.spice"
parasitics = "c"
''')


if __name__ == "__main__":
    main(*sys.argv[1:])
