import math
from dataclasses import dataclass

import numpy as np

from . import spiral

# KLayout's fixed orientations, each as the matrix that takes a point of the cell into the block
ORIENTATIONS = {
    "R0": ((1, 0), (0, 1)),
    "R90": ((0, -1), (1, 0)),
    "R180": ((-1, 0), (0, -1)),
    "R270": ((0, 1), (-1, 0)),
    "M0": ((1, 0), (0, -1)),
    "M45": ((0, 1), (1, 0)),
    "M90": ((-1, 0), (0, 1)),
    "M135": ((0, -1), (-1, 0)),
}
KEYS = ("x_um", "y_um", "orientation")

# the kit's grid, on which a centre puts the PCell's origin too
GRID_UM = 0.005

# boxes that share less than this in either direction only touch, which rounding of their edges must not undo
TOUCH_UM = 1e-6


class FloorplanError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    """Where the centre of a spiral cell's outline sits in the block, and how the cell is turned or mirrored."""
    x_um: float
    y_um: float
    orientation: str

    @property
    def matrix(self):
        return np.array(ORIENTATIONS[self.orientation], dtype=float)

    def place(self, shape, points):
        """Points (..., 2) of the cell, in um, at their places in the block."""
        offset = np.array(spiral.centre(shape))
        return (np.asarray(points, dtype=float) - offset) @ self.matrix.T + np.array([self.x_um, self.y_um])

    def lead_direction(self):
        """The unit vector along which the leads leave the cell, south in R0."""
        return self.matrix @ np.array([0.0, -1.0])


def box(shape, placement):
    """The placed cell's extent (left, bottom, right, top) in the block."""
    left, bottom, right, top = spiral.cell_box(shape)
    corners = placement.place(shape, [(left, bottom), (right, top)])
    return (float(corners[:, 0].min()), float(corners[:, 1].min()), float(corners[:, 0].max()),
            float(corners[:, 1].max()))


def overlap(first, second):
    """The area that two boxes share, 0 where they only touch or lie apart."""
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return width * height if width > TOUCH_UM and height > TOUCH_UM else 0.0


def outline(boxes):
    """The box round every placed cell."""
    boxes = list(boxes)
    return (min(item[0] for item in boxes), min(item[1] for item in boxes), max(item[2] for item in boxes),
            max(item[3] for item in boxes))


def area_um2(boxes):
    left, bottom, right, top = outline(boxes)
    return (right - left) * (top - bottom)


def parse(table, where, shapes):
    """The placements of a [floorplan] table, checked against the spirals' shapes, which must not overlap."""
    if not isinstance(table, dict):
        raise FloorplanError(f"{where} is not a table")
    unknown = sorted(set(table) - set(shapes))
    if unknown:
        raise FloorplanError(f"{where} holds {', '.join(unknown)}, which is none of {', '.join(shapes)}")
    placements = {}
    for name in shapes:
        entry = table.get(name)
        inner = f"{where}.{name}"
        if not isinstance(entry, dict):
            raise FloorplanError(f"{where} has no {name} = {{x_um, y_um, orientation}}")
        extra = sorted(set(entry) - set(KEYS))
        if extra:
            raise FloorplanError(f"{inner} holds {', '.join(extra)}, which is none of {', '.join(KEYS)}")
        for key in ("x_um", "y_um"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FloorplanError(f"{inner}.{key} must be a number, not {value!r}")
            if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
                raise FloorplanError(f"{inner}.{key} = {value:g} is off the kit's grid of {GRID_UM:g} um")
        orientation = entry.get("orientation")
        if orientation not in ORIENTATIONS:
            raise FloorplanError(f"{inner}.orientation is {orientation!r}, which is none of "
                                 f"{', '.join(ORIENTATIONS)}")
        placements[name] = Placement(float(entry["x_um"]), float(entry["y_um"]), orientation)

    # no two cells on top of each other
    names = list(shapes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            shared = overlap(box(shapes[first], placements[first]), box(shapes[second], placements[second]))
            if shared > 0:
                raise FloorplanError(f"{where}: the cells of {first} and {second} overlap by {shared:.4g} um2")
    return placements


# the block's two columns, Lg over Ls at the left and Ld1 over Ld2 at the right, and the space between facing cells
COLUMNS = (("lg", "ls"), ("ld1", "ld2"))
SPACE_UM = 2.0


def _on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def arrange(shapes, orientations):
    """Places the four spirals in two columns, the left column against the right's and both bottoms at y = 0, with
    the upper cells' tops level, SPACE_UM between facing cells and the rest of any height between Lg and Ls."""
    origin = {name: box(shapes[name], Placement(0.0, 0.0, orientations[name])) for name in shapes}
    width = {name: origin[name][2] - origin[name][0] for name in shapes}
    height = {name: origin[name][3] - origin[name][1] for name in shapes}
    top = max(height[upper] + SPACE_UM + height[lower] for upper, lower in COLUMNS)
    left_edge = max(width[name] for name in COLUMNS[0])
    right_edge = left_edge + SPACE_UM + max(width[name] for name in COLUMNS[1])

    placements = {}
    for column, (upper, lower) in enumerate(COLUMNS):
        for name, bottom in ((upper, top - height[upper]), (lower, 0.0)):
            right = left_edge if column == 0 else right_edge
            placements[name] = Placement(_on_grid(right - origin[name][2]), _on_grid(bottom - origin[name][1]),
                                         orientations[name])
    return placements
