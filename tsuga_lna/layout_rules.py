"""Rule LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS."""
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

GDS_HEADER = b"\x00\x06\x00\x02"

# SG13G2 layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

LU_B_DISTANCE = 20.0


@dataclass(frozen=True)
class SpaceRule:
    name: str
    metal: str
    space: float
    width: float
    run: float

    @property
    def key(self):
        return self.name.lower().replace(".", "_")


# TopMetal1 has no wide-line spacing rule in the kit, only TM1.a and TM1.b.
# TM2.bR is one of the kit's recommended rules and leaves out lines under IND.
SPACE_RULES = (
    SpaceRule("M1.e", "Metal1", 0.22, 0.30, 1.0),
    SpaceRule("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *(rule for level in range(2, 6) for rule in (
        SpaceRule(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
        SpaceRule(f"M{level}.f", f"Metal{level}", 0.60, 10.0, 10.0),
    )),
    SpaceRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
)

# spaces up to this many times the limit give the smallest-space figure
SEARCH_FACTOR = 4.0


class LayoutError(RuntimeError):
    """A layout on which the rules cannot be measured."""


@dataclass
class RuleResult:
    key: str
    figure_name: str
    figure: float | None
    places: list = field(default_factory=list)
    extra: dict = field(default_factory=dict)

    def line(self):
        parts = [f"{self.key}_{self.figure_name} = {format_number(self.figure)}"]
        parts += [f"{self.key}_{name} = {format_number(value)}" for name, value in self.extra.items()]
        parts.append(f"{self.key}_violations = {len(self.places)}")
        return ", ".join(parts)


@dataclass
class Report:
    cell: str
    path: Path
    latchup: RuleResult
    spacing: list

    @property
    def metal_violations(self):
        return sum(len(result.places) for result in self.spacing)

    @property
    def violations(self):
        return len(self.latchup.places) + self.metal_violations

    def lines(self):
        yield f"layout rules on cell {self.cell} of {self.path}"
        yield self.latchup.line()
        for result in self.spacing:
            yield result.line()
        yield f"metal_wide_space_violations = {self.metal_violations}"
        for result in [self.latchup, *self.spacing]:
            yield from result.places
        if self.violations:
            yield f"LAYOUT RULES FAIL: {self.violations} violation{'s' if self.violations != 1 else ''}"
        else:
            yield "LAYOUT RULES PASS"


def format_number(value):
    if value is None:
        return "none"
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}"


# reading the layout

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path} is not a GDSII stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise LayoutError(f"cannot read {path}: {reason}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} holds no cell")
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path} needs --cell: its top cells are {names}")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def edge_array(region):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return np.array(edges, dtype=float).reshape(-1, 4)


def um_box(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
            f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")


# LU.b

def segment_distance(points, segments):
    """Distance from each point to the nearest segment, in chunks to bound the memory."""
    start = segments[:, :2]
    vector = segments[:, 2:] - start
    squared = np.maximum((vector ** 2).sum(axis=1), 1e-12)
    result = np.empty(len(points))
    step = max(1, 2_000_000 // max(1, len(segments)))
    for first in range(0, len(points), step):
        chunk = points[first:first + step, None, :]
        position = np.clip(((chunk - start) * vector).sum(axis=2) / squared, 0.0, 1.0)
        nearest = start + position[..., None] * vector
        result[first:first + step] = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    return result


def box_distance(segments, box):
    """Distance from the bounding box of each segment to a box, never more than the true distance."""
    left, bottom, right, top = box
    dx = np.maximum(0, np.maximum(np.minimum(segments[:, 0], segments[:, 2]) - right,
                                  left - np.maximum(segments[:, 0], segments[:, 2])))
    dy = np.maximum(0, np.maximum(np.minimum(segments[:, 1], segments[:, 3]) - top,
                                  bottom - np.maximum(segments[:, 1], segments[:, 3])))
    return np.hypot(dx, dy)


def farthest_point(polygon, ties):
    """Largest distance from any point of the polygon to the tie edges, and where it is.

    The distance to the ties changes no faster than the position, so a box of
    half-diagonal r around a point at distance d holds nothing farther than
    d + r. Boxes that cannot beat the best point found are dropped and the rest
    are split until the bound is within half a database unit of that point.
    """
    pieces = [np.array([(point.x, point.y) for point in piece.each_point()], dtype=float)
              for piece in polygon.decompose_trapezoids()]
    sides = max(len(piece) for piece in pieces)
    # Each piece is convex with its inside on the right of its edges; short ones repeat a corner.
    corners = np.array([np.vstack([piece, np.repeat(piece[-1:], sides - len(piece), axis=0)])
                        for piece in pieces])
    edge_start = corners
    edge_vector = np.roll(corners, -1, axis=1) - corners

    box = polygon.bbox()
    bounds = (box.left, box.bottom, box.right, box.top)
    reach = segment_distance(np.array([[box.center().x, box.center().y]], dtype=float), ties)[0]
    reach += math.hypot(box.width(), box.height()) / 2
    ties = ties[box_distance(ties, bounds) <= reach + 1]

    vertices = np.vstack(pieces)
    distances = segment_distance(vertices, ties)
    best = distances.max()
    spot = vertices[distances.argmax()]

    low = corners.min(axis=1)
    high = corners.max(axis=1)
    centre = (low + high) / 2
    half = (high - low) / 2
    owner = np.arange(len(pieces))
    for _ in range(80):
        distance = segment_distance(centre, ties)
        relative = centre[:, None, :] - edge_start[owner]
        vector = edge_vector[owner]
        cross = vector[..., 0] * relative[..., 1] - vector[..., 1] * relative[..., 0]
        inside = (cross <= 0).all(axis=1)
        if inside.any():
            index = np.flatnonzero(inside)[distance[inside].argmax()]
            if distance[index] > best:
                best, spot = distance[index], centre[index]

        margin = np.abs(vector[..., 0]) * half[:, None, 1] + np.abs(vector[..., 1]) * half[:, None, 0]
        touches = (cross - margin <= 0).all(axis=1)
        keep = touches & (distance + np.hypot(half[:, 0], half[:, 1]) > best + 0.5)
        if not keep.any():
            return best, spot
        centre, half, owner = centre[keep], half[keep], owner[keep]
        if len(centre) > 500_000:
            break

        # split the longer side, or both when the box is near square
        for axis in (0, 1):
            split = half[:, axis] * 2 >= half[:, 1 - axis]
            offset = np.zeros_like(centre)
            offset[split, axis] = half[split, axis] / 2
            half = np.where(split[:, None] & (np.arange(2) == axis), half / 2, half)
            centre = np.vstack([centre - offset, (centre + offset)[split]])
            half = np.vstack([half, half[split]])
            owner = np.concatenate([owner, owner[split]])
    raise LayoutError(f"LU.b distance did not settle for N+ Activ at {polygon.bbox()}")


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    gate = flat_region(layout, cell, GATPOLY)
    no_pwell = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)

    # The channel under GatPoly is neither N+ nor a tie, so it is cut from both.
    n_plus = activ - psd - flat_region(layout, cell, NSD_BLOCK) - no_pwell - gate
    ties = (activ & psd) - no_pwell - gate

    result = RuleResult("lu_b", "worst_um", 0.0)
    if n_plus.is_empty():
        return result
    if ties.is_empty():
        result.figure = math.inf
        for polygon in n_plus.each():
            result.places.append(f"LU.b: N+ Activ at {um_box(polygon.bbox(), dbu)} with no pSD tie in the cell")
        return result

    tie_edges = edge_array(ties)
    limit = LU_B_DISTANCE / dbu
    worst, worst_spot = -1.0, None
    for polygon in n_plus.each():
        distance, spot = farthest_point(polygon, tie_edges)
        if distance > worst:
            worst, worst_spot = distance, spot
        if distance > limit:
            result.places.append(
                f"LU.b: {distance * dbu:.3f} um from the nearest pSD tie at ({spot[0] * dbu:.3f}, "
                f"{spot[1] * dbu:.3f}), in N+ Activ at {um_box(polygon.bbox(), dbu)} (limit {LU_B_DISTANCE:g} um)")
    result.figure = worst * dbu
    result.extra = {"worst_x_um": worst_spot[0] * dbu, "worst_y_um": worst_spot[1] * dbu}
    return result


# wide-metal spacing

def free_runs(start, stop, blocked):
    """Parts of [start, stop] left after taking out the blocked intervals."""
    runs = []
    position = start
    for low, high in sorted(blocked):
        if low > position:
            runs.append((position, min(low, stop)))
        position = max(position, high)
        if position >= stop:
            break
    if position < stop:
        runs.append((position, stop))
    return runs


class Metal:
    """One merged metal layer with a quick look-up of the polygons near a box."""

    def __init__(self, region):
        self.region = region
        self.polygons = list(region.each())
        boxes = [polygon.bbox() for polygon in self.polygons]
        self.boxes = np.array([(box.left, box.bottom, box.right, box.top) for box in boxes],
                              dtype=float).reshape(-1, 4)
        self.edges = edge_array(region)

    def inside(self, gap):
        """Metal that overlaps the gap polygon with some area."""
        box = gap.bbox()
        near = np.flatnonzero((self.boxes[:, 0] < box.right) & (self.boxes[:, 2] > box.left)
                              & (self.boxes[:, 1] < box.top) & (self.boxes[:, 3] > box.bottom))
        if len(near) == 0:
            return db.Region()
        local = db.Region()
        for index in near:
            local.insert(self.polygons[index])
        return local & db.Region(gap)


@dataclass
class Gap:
    space: float
    run: float
    polygon: db.Polygon


def facing_gaps(metal, wide, window, run):
    """Empty gaps between the edges of the wide metal and facing metal edges, runs longer than run."""
    gaps = []
    others = metal.edges
    other_start, other_direction = others[:, :2], others[:, 2:] - others[:, :2]
    for x1, y1, x2, y2 in edge_array(wide):
        start = np.array([x1, y1])
        direction = np.array([x2 - x1, y2 - y1])
        length = math.hypot(*direction)
        along = direction / length
        # edges run with the metal on their right
        normal = np.array([-along[1], along[0]])

        manhattan = direction[0] == 0 or direction[1] == 0

        # Off-axis edges come off the grid a little out of line, so they count as parallel
        # while their directions differ by no more than rounding to the grid explains.
        cross = direction[0] * other_direction[:, 1] - direction[1] * other_direction[:, 0]
        if manhattan:
            parallel = cross == 0
        else:
            parallel = np.abs(cross) <= 1.5 * (length + np.hypot(*other_direction.T))
        opposed = other_direction @ direction < 0
        offset = other_start - start
        first = offset @ along
        second = (offset + other_direction) @ along
        space = np.minimum(offset @ normal, (offset + other_direction) @ normal)
        low = np.maximum(np.minimum(first, second), 0.0)
        high = np.minimum(np.maximum(first, second), length)
        chosen = np.flatnonzero(parallel & opposed & (space > 0) & (space < window) & (high - low > run))

        # Off-axis gaps are rounded to the grid, so they are pulled in by one unit to keep
        # the rounding from touching the metal on either side.
        inset = 0 if manhattan else 1
        for index in chosen:
            distance = space[index]
            gap = gap_polygon(start, along, normal, low[index] + inset, high[index] - inset,
                              inset, distance - inset)
            blocked = []
            for piece in metal.inside(gap).each():
                projection = [(point.x - start[0]) * along[0] + (point.y - start[1]) * along[1]
                              for point in piece.each_point_hull()]
                blocked.append((min(projection), max(projection)))
            for begin, end in free_runs(low[index], high[index], blocked):
                if end - begin > run:
                    gaps.append(Gap(distance, end - begin,
                                    gap_polygon(start, along, normal, begin, end, 0, distance)))
    return gaps


def gap_polygon(start, along, normal, begin, end, near, far):
    corners = [start + along * position + normal * depth
               for position, depth in ((begin, near), (end, near), (end, far), (begin, far))]
    return db.Polygon([db.Point(round(x), round(y)) for x, y in corners])


def check_spacing(layout, cell, rule, metals):
    """Smallest space beside the part of the metal wider than the rule's width, and each place below the limit.

    The wide part is the metal shrunk by half the width and grown back, so a line
    exactly as wide as the rule's width is not wide.
    """
    dbu = layout.dbu
    metal = metals[rule.metal]
    source = metal.region
    if rule.name == "TM2.bR":
        source = source - flat_region(layout, cell, IND)
    half = round(rule.width / 2 / dbu)
    wide = source.sized(-half).sized(half) & source

    result = RuleResult(rule.key, "space_min_um", None)
    if wide.is_empty():
        return result
    limit = rule.space / dbu
    gaps = facing_gaps(metal, wide, SEARCH_FACTOR * limit, rule.run / dbu)
    if not gaps:
        return result
    result.figure = min(gap.space for gap in gaps) * dbu

    # Two wide lines facing each other give the same gap twice, so gaps are merged into places.
    failing = [gap for gap in gaps if gap.space < limit - 1e-6]
    places = db.Region([gap.polygon for gap in failing]).merged()
    for place in places.each():
        inside = [gap for gap in failing if not (db.Region(gap.polygon) & db.Region(place)).is_empty()]
        narrowest = min(inside, key=lambda gap: gap.space)
        result.places.append(
            f"{rule.name}: {rule.metal} space {narrowest.space * dbu:.3f} um beside a line wider than "
            f"{rule.width:g} um over a {max(gap.run for gap in inside) * dbu:.3f} um run at "
            f"{um_box(place.bbox(), dbu)} (limit {rule.space:g} um)")
    return result


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    if flat_region(layout, cell, ACTIV).is_empty():
        raise LayoutError(f"cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]}), so LU.b cannot be measured")
    metals = {name: Metal(flat_region(layout, cell, layer)) for name, layer in METALS.items()}
    if all(metal.region.is_empty() for metal in metals.values()):
        raise LayoutError(f"cell {cell.name} has no metal on Metal1 to TopMetal2")

    latchup = check_latchup(layout, cell)
    spacing = [check_spacing(layout, cell, rule, metals) for rule in SPACE_RULES]
    return Report(cell.name, Path(path), latchup, spacing)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tsuga_lna.layout_rules",
        description="Measure rule LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        print(f"LAYOUT RULES NOT RUN: {error}")
        return 2
    for line in report.lines():
        print(line)
    return 1 if report.violations else 0


if __name__ == "__main__":
    sys.exit(main())
