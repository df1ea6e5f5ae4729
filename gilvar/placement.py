from dataclasses import dataclass


@dataclass(frozen=True)
class Slot:
    side: str
    row: int        # 0 is the top row
    column: int
    x: int          # nm, unit origin
    y: int


def place(pattern, pitch_x, pitch_y):
    """Unit slots of a pattern string, row by row from the top, left to right."""
    slots = []
    for row, text in enumerate(pattern.split("/")):
        for column, side in enumerate(text):
            slots.append(Slot(side, row, column, column * pitch_x, -row * pitch_y))
    return slots
