from fractions import Fraction

SIDES = "AB"


def rows(pattern):
    """'ABBA/BAAB' -> ['ABBA', 'BAAB'], top row first."""
    return pattern.split("/")


def centroid(pattern, side):
    """Mean (column, row) of one side's letters, exact."""
    spots = [(column, row) for row, text in enumerate(rows(pattern)) for column, letter in enumerate(text) if letter == side]
    if not spots:
        return None
    return (Fraction(sum(column for column, _ in spots), len(spots)), Fraction(sum(row for _, row in spots), len(spots)))


def problems(pattern, counts, letters=SIDES + "D"):
    """What is wrong with a literal pattern for the given {side: units}; empty when it is legal."""
    if not isinstance(pattern, str) or not pattern:
        return ["it is not a non-empty string"]
    found = []
    lines = rows(pattern)
    if any(not line for line in lines):
        found.append("it has an empty row")
    if len({len(line) for line in lines}) > 1:
        found.append("its rows differ in length")
    strangers = sorted({letter for letter in pattern.replace("/", "") if letter not in letters})
    if strangers:
        found.append(f"it holds {''.join(strangers)}, and only {letters} are units")
    for side, units in counts.items():
        if pattern.count(side) != units:
            found.append(f"it has {pattern.count(side)} units of {side}, not {units}")
    if not found:
        centres = {side: centroid(pattern, side) for side in counts}
        if len(set(centres.values())) > 1:
            spelled = ", ".join(f"{side} at ({float(x):g}, {float(y):g})" for side, (x, y) in centres.items())
            found.append(f"its sides do not share a centroid ({spelled} in unit pitches)")
    return found


def dummy_problem(pattern, dummies):
    """Why a pattern does not hold exactly dummies D at each end of every row, or None."""
    ends = "D" * dummies
    lines = rows(str(pattern))
    if sum(line.count("D") for line in lines) != 2 * dummies * len(lines) \
            or not all(line.startswith(ends) and line.endswith(ends) for line in lines):
        return f"every row must hold exactly {dummies} dummies (D) at each end"
    return None
