# Run as
#   klayout -zz -rd gds=build/gds/iref.gds -rd top=iref -r scripts/check_klayout.py
import math
import sys

import pya

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)

DISC_VERTICES = 1024
LOCATION_BACKOFF = 5
WIDE_HALF_WIDTH = 150
SEARCH_START = 5000


def fail(message):
    sys.stderr.write(f"check_klayout: {message}\n")
    sys.exit(1)


def load():
    path = globals().get("gds")
    top_name = globals().get("top")
    if not path:
        fail("missing -rd gds")
    if not top_name:
        fail("missing -rd top")

    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: {error}")
    if abs(layout.dbu - 0.001) > 1e-9:
        fail(f"{path}: database unit is {layout.dbu} um where 0.001 is expected")
    if not layout.has_cell(top_name):
        fail(f"{path}: no cell {top_name}")
    return layout, layout.cell(top_name)


def layer(layout, cell, pair, name, required):
    index = layout.find_layer(*pair)
    region = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    if required and region.is_empty():
        fail(f"no shapes on {name} {pair[0]}/{pair[1]}")
    return region.merged()


def hull(points):
    ordered = sorted(set(points))

    def chain(sequence):
        kept = []
        for x, y in sequence:
            while len(kept) >= 2:
                (ax, ay), (bx, by) = kept[-2], kept[-1]
                if (bx - ax) * (y - ay) - (by - ay) * (x - ax) > 0:
                    break
                kept.pop()
            kept.append((x, y))
        return kept

    return chain(ordered)[:-1] + chain(reversed(ordered))[:-1]


def from_bottom(points):
    area = sum(ax * by - bx * ay for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points = points[::-1]
    first = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[first:] + points[:first]


def disc(radius):
    # the inner radius is radius + 1 nm so that snapping the corners to the grid leaves
    # the polygon no smaller than the true disc anywhere
    outer = (radius + 1) / math.cos(math.pi / DISC_VERTICES)
    corners = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * (k + 0.5) / DISC_VERTICES
        corners.append((round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return from_bottom(hull(corners))


def convex_pieces(region):
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_convex():
            pieces.append(from_bottom([(point.x, point.y) for point in piece.each_point()]))
    return pieces


def convex_sum(first, second):
    first = first + first[:2]
    second = second + second[:2]
    i = j = 0
    points = []
    while i < len(first) - 2 or j < len(second) - 2:
        points.append(pya.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        cross = (first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1]) - (
            first[i + 1][1] - first[i][1]
        ) * (second[j + 1][0] - second[j][0])
        if cross >= 0 and i < len(first) - 2:
            i += 1
        if cross <= 0 and j < len(second) - 2:
            j += 1
    return pya.Polygon(points)


def grow(ties, pieces, radius):
    # Region.minkowski_sum takes seconds per tie ring with a fine disc, so the ties are
    # cut into convex pieces and each is summed with the disc by merging edge angles
    if radius <= 0:
        return ties
    shape = disc(radius)
    grown = pya.Region()
    for piece in pieces:
        grown.insert(convex_sum(piece, shape))
    return grown.merged()


def latch_up(activ, psd, nwell):
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0, None
    if ties.is_empty():
        fail("N+ area but no substrate ties outside NWell")
    pieces = convex_pieces(ties)

    def uncovered(radius):
        return nplus - grow(ties, pieces, radius)

    # bisection bounds
    span = nplus.bbox() + ties.bbox()
    covered = math.ceil(math.hypot(span.width(), span.height())) + 1
    if not uncovered(covered).is_empty():
        fail(f"N+ area still uncovered at {covered / 1000:.3f} um, the diagonal of the layout")
    short = 0
    while covered - short > 1:
        middle = (short + covered) // 2
        if uncovered(middle).is_empty():
            covered = middle
        else:
            short = middle

    # location
    left = uncovered(covered - LOCATION_BACKOFF)
    if left.is_empty():
        fail(f"no uncovered N+ area {LOCATION_BACKOFF} nm short of {covered / 1000:.3f} um")
    piece = max(left.each(), key=lambda polygon: polygon.area())
    return covered, piece.bbox().center()


def point_to_segment(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def pair_distance(pair):
    # EdgePair.distance rounds to whole nm, so measure the two segments here
    first, second = pair.first, pair.second
    if first.intersects(second):
        return 0.0
    return min(
        point_to_segment(first.p1, second),
        point_to_segment(first.p2, second),
        point_to_segment(second.p1, first),
        point_to_segment(second.p2, first),
    )


def box_gap(a, b):
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return math.hypot(dx, dy)


def wide_nearest(metal):
    polygons = list(metal.each())

    # wide parts
    wide = []
    for index, polygon in enumerate(polygons):
        own = pya.Region(polygon)
        part = own.sized(-WIDE_HALF_WIDTH).sized(WIDE_HALF_WIDTH) & own
        if not part.is_empty():
            wide.append((index, part))
    if not wide:
        return None

    # widen the search until something is found or it spans the whole layer
    extent = metal.bbox()
    reach = math.hypot(extent.width(), extent.height()) + 1
    limit = SEARCH_START
    while True:
        nearest = None
        for index, part in wide:
            frame = part.bbox()
            others = pya.Region()
            for other_index, other in enumerate(polygons):
                if other_index != index and box_gap(frame, other.bbox()) < limit:
                    others.insert(other)
            if others.is_empty():
                continue
            pairs = part.separation_check(others, limit, False, pya.Region.Euclidian, None, None, None, False)
            for pair in pairs.each():
                distance = pair_distance(pair)
                if nearest is None or distance < nearest:
                    nearest = distance
        if nearest is not None or limit > reach:
            return nearest
        limit *= 2


def main():
    layout, top = load()
    activ = layer(layout, top, ACTIV, "Activ", True)
    psd = layer(layout, top, PSD, "pSD", True)
    nwell = layer(layout, top, NWELL, "NWell", False)
    metal = layer(layout, top, METAL1, "Metal1", True)

    distance, where = latch_up(activ, psd, nwell)
    nearest = wide_nearest(metal)

    print(f"lu_b_um = {distance / 1000:.3f}")
    print("lu_b_at = none" if where is None else f"lu_b_at = {where.x / 1000:.3f} {where.y / 1000:.3f}")
    print("metal1_wide_nearest_um = none" if nearest is None else f"metal1_wide_nearest_um = {nearest / 1000:.3f}")


main()
