import sys
from collections import defaultdict
from pathlib import Path

import gdstk

from layout.kit import LAYER

NM = 1000
SHOWN = 3

# block layers the kit's deck reads beside kit.LAYER
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)

LU_REACH = 20.0

# rule, layer, width above, run above, space
WIDE_SPACING = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for n in range(2, 6):
    WIDE_SPACING += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60)]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

RULES = ["LU.b"] + [rule for rule, *_ in WIDE_SPACING]


class GdsError(Exception):
    """A file that cannot be measured."""


def top_shapes(path):
    """Polygons of the file's one top cell, flattened, keyed by (layer, datatype), in um."""
    path = Path(path)
    if not path.is_file():
        raise GdsError("no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise GdsError(f"not a readable GDS ({error})") from None

    tops = library.top_level()
    if len(tops) > 1:
        tops = [cell for cell in tops if cell.name == path.stem] or tops
    if not tops:
        raise GdsError("no top cell")
    if len(tops) > 1:
        raise GdsError("several top cells: " + " ".join(sorted(cell.name for cell in tops)))

    shapes = defaultdict(list)
    for polygon in tops[0].get_polygons():
        shapes[(polygon.layer, polygon.datatype)].append(polygon)
    if not shapes:
        raise GdsError(f"top cell {tops[0].name} has no shapes")
    return shapes


def centre(box):
    (x0, y0), (x1, y1) = box
    return (round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))


def latchup(shapes):
    """LU.b: N+ area outside NWell that lies farther than 20 um from every substrate tie."""
    activ = shapes[LAYER["Activ"]]
    psd = shapes[LAYER["pSD"]]
    well = shapes[LAYER["NWell"]] + shapes[PWELL_BLOCK]

    # kit derivations nact_fet and ptap
    nplus = gdstk.boolean(gdstk.boolean(activ, psd + shapes[NSD_BLOCK], "not"), well, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), well, "not")

    # 2000 points a circle keep the round corners within 0.1 nm of 20 um
    reach = gdstk.offset(ties, LU_REACH, join="round", tolerance=2000, precision=1e-4, use_union=True)
    bare = gdstk.boolean(nplus, reach, "not")

    # drop rounding residue under one square nanometre
    return sorted(centre(piece.bounding_box()) for piece in bare if piece.area() > 1e-6)


def rings(polygons, swap=False):
    """Polygon outlines as lists of integer nm points, x and y swapped if asked."""
    out = []
    for polygon in polygons:
        points = [(round(x * NM), round(y * NM)) for x, y in polygon.points.tolist()]
        out.append([(y, x) for x, y in points] if swap else points)
    return out


def sides(ring):
    return zip(ring, ring[1:] + ring[:1])


def vertical_edges(outlines):
    """Vertical edges (x, bottom, top, winding step) with every outline taken counter-clockwise."""
    edges = []
    for ring in outlines:
        twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in sides(ring))
        if twice_area == 0:
            continue
        turn = 1 if twice_area > 0 else -1
        for (x0, y0), (x1, y1) in sides(ring):
            if x0 == x1 and y0 != y1:
                edges.append((x0, min(y0, y1), max(y0, y1), turn if y1 < y0 else -turn))
    return edges


def intervals(edges):
    """Covered x intervals along a line crossing these edges, abutting ones merged."""
    steps = sorted((x, step) for x, _, _, step in edges)
    out = []
    winding = 0
    i = 0
    while i < len(steps):
        x = steps[i][0]
        before = winding
        while i < len(steps) and steps[i][0] == x:
            winding += steps[i][1]
            i += 1
        if before <= 0 < winding:
            left = x
        elif winding <= 0 < before:
            out.append((left, x))
    return out


def slabs(*edge_sets):
    """Horizontal slabs between vertex rows, each with the covered intervals of every edge set."""
    rows = sorted({y for edges in edge_sets for edge in edges for y in edge[1:3]})
    starts = []
    for edges in edge_sets:
        by_bottom = defaultdict(list)
        for edge in edges:
            by_bottom[edge[1]].append(edge)
        starts.append(by_bottom)

    active = [[] for _ in edge_sets]
    for bottom, top in zip(rows, rows[1:]):
        covered = []
        for k, by_bottom in enumerate(starts):
            active[k] = [edge for edge in active[k] if edge[2] > bottom] + by_bottom.get(bottom, [])
            covered.append(intervals(active[k]))
        yield bottom, top, covered


def narrow_gaps(metal, wide, space, run):
    """Gaps across x under space that touch wide metal and run above run along y; boxes in nm."""
    pieces = []
    previous = []
    parent = []

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for bottom, top, (lines, wide_lines) in slabs(vertical_edges(metal), vertical_edges(wide)):
        right_ends = {b for _, b in wide_lines}
        left_ends = {a for a, _ in wide_lines}
        row = []
        for (_, b), (a, _) in zip(lines, lines[1:]):
            if a - b < space and (b in right_ends or a in left_ends):
                row.append(len(pieces))
                parent.append(len(pieces))
                pieces.append((b, a, bottom, top))

        # join gaps that overlap the slab below
        for k in row:
            for j in previous:
                if pieces[j][3] == bottom and max(pieces[j][0], pieces[k][0]) < min(pieces[j][1], pieces[k][1]):
                    parent[root(j)] = root(k)
        previous = row

    groups = defaultdict(list)
    for k in range(len(pieces)):
        groups[root(k)].append(pieces[k])
    boxes = []
    for group in groups.values():
        box = (min(g[0] for g in group), max(g[1] for g in group), min(g[2] for g in group), max(g[3] for g in group))
        if box[3] - box[2] > run:
            boxes.append(box)
    return boxes


def opened(polygons, width):
    """Parts of polygons wider than width, the opening by a width-sided square."""
    core = gdstk.offset(polygons, -width / 2, join="miter", precision=1e-4, use_union=True)
    return gdstk.offset(core, width / 2, join="miter", precision=1e-4, use_union=True)


def wide_spacing(polygons, width, run, space):
    """Gaps under space beside metal wider than width, over a parallel run above run."""
    wide = opened(polygons, width)
    places = []
    for swap in (False, True):
        for x0, x1, y0, y1 in narrow_gaps(rings(polygons, swap), rings(wide, swap), round(space * NM), round(run * NM)):
            x, y = (x0 + x1) / 2 / NM, (y0 + y1) / 2 / NM
            places.append((round(y, 3), round(x, 3)) if swap else (round(x, 3), round(y, 3)))
    return sorted(places)


def skew_edge(polygons):
    """First point of an edge that is neither horizontal nor vertical, or None."""
    for ring in rings(polygons):
        for (x0, y0), (x1, y1) in sides(ring):
            if x0 != x1 and y0 != y1:
                return (x0 / NM, y0 / NM)
    return None


def measure(path):
    """Violations of every rule in RULES for one GDS, as sorted places in um."""
    shapes = top_shapes(path)
    for layer in sorted({layer for _, layer, *_ in WIDE_SPACING}):
        place = skew_edge(shapes[LAYER[layer]])
        if place:
            raise GdsError(f"{layer} has an edge that is not Manhattan at {place}, so spacing cannot be measured")

    found = {"LU.b": latchup(shapes)}
    for rule, layer, width, run, space in WIDE_SPACING:
        found[rule] = wide_spacing(shapes[LAYER[layer]], width, run, space)
    return found


def main(paths=None):
    paths = sys.argv[1:] if paths is None else paths
    if not paths:
        print("usage: python3 -m layout.rules FILE.gds ...", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            found = measure(path)
        except GdsError as error:
            print(f"{path}: {error}", file=sys.stderr)
            status = 2
            continue
        for rule in RULES:
            places = found[rule]
            line = f"{path} {rule} {len(places)} violation{'' if len(places) == 1 else 's'}"
            if places:
                line += " at " + " ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:SHOWN])
                status = status or 1
            print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
