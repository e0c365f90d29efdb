import math
import os
import sys

import klayout.db as db

# layer numbers from the SG13G2 Layout Rules, chapter 2
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

LATCHUP_RANGE = 20.0

# name, layer, rule, width above, parallel run above, space (um), from the
# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25
WIDE_SPACING = [
    ("Metal1", (8, 0), "M1.e", 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), "M1.f", 10.0, 10.0, 0.60),
    ("Metal2", (10, 0), "Mn.e", 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), "Mn.f", 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), "Mn.e", 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), "Mn.f", 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), "Mn.e", 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), "Mn.f", 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), "Mn.e", 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), "Mn.f", 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), "TM2.bR", 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"

# bisection steps for the worst tie distance, enough for 1 dbu on any chip
BISECTION_STEPS = 48


class CheckError(Exception):
    pass


def load_top_cell(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file at {path}")

    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise CheckError(f"cannot open {path}: {error}")
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has several top cells ({names})")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    dbox = box.to_dtype(layout.dbu)
    centre = dbox.center()
    return (f"at ({centre.x:.3f}, {centre.y:.3f}) um, box "
            f"({dbox.left:.3f}, {dbox.bottom:.3f}) to ({dbox.right:.3f}, {dbox.top:.3f})")


def disk(radius):
    # the disk is inscribed, so a distance reads at most about 1.5 dbu long
    count = math.ceil(math.pi / math.sqrt(2.0 / max(radius, 2)))
    count = min(max(count, 16), 4096)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count)))
              for k in range(count)]
    return db.Polygon(points)


def grown(region, radius):
    if radius <= 0:
        return region.dup()

    # a Minkowski sum with the disk takes minutes on a few dozen guard rings, so
    # the region is sized with chords across its corners and a disk is added at
    # every vertex, which covers the same area within 1 dbu
    circle = disk(radius)
    disks = db.Region()
    for polygon in region.each():
        for contour in range(polygon.holes() + 1):
            points = polygon.each_point_hull() if contour == 0 else polygon.each_point_hole(contour - 1)
            for point in points:
                disks.insert(circle.moved(point.x, point.y))
    return (region.sized(radius, radius, 0) + disks).merged()


def check_latchup(layout, top):
    activ = flat_region(layout, top, ACTIV)
    nsd = flat_region(layout, top, NSD)
    nsd_block = flat_region(layout, top, NSD_BLOCK)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    pwell = flat_region(layout, top, PWELL)
    pwell_block = flat_region(layout, top, PWELL_BLOCK)

    # derived layers as the SG13G2 Layout Rules, section 4.2, define them
    nplus = (activ - psd - nsd_block) + (activ & nsd)
    pplus = activ & psd
    no_pwell = nwell + pwell_block
    nplus = ((nplus - no_pwell) + (nplus & pwell)).merged()
    ties = ((pplus - no_pwell) + (pplus & pwell)).merged()

    if nplus.is_empty():
        print("LU.b not judged: the layout holds no N+ active outside NWell")
        return None

    print(f"latchup_nplus_areas = {nplus.count()}")
    print(f"latchup_ties = {ties.count()}")
    if ties.is_empty():
        for polygon in nplus.each():
            print(f"violation LU.b: N+ active with no substrate tie in the layout {place(layout, polygon.bbox())}")
        print(f"latchup_violations = {nplus.count()}")
        print("rule_check: LU.b has no distance to measure, the layout holds N+ active but no substrate tie",
              file=sys.stderr)
        return nplus.count()

    limit = to_dbu(layout, LATCHUP_RANGE)
    uncovered = (nplus - grown(ties, limit)).merged()

    # worst distance of any N+ point from a tie
    if uncovered.is_empty():
        low, high = 0, limit
    else:
        extent = (nplus + ties).bbox()
        low, high = limit, int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    if high - low > 1:
        raise CheckError("LU.b worst distance did not converge")

    print(f"latchup_worst_distance_um = {high * layout.dbu:.3f}")
    print(f"latchup_violations = {uncovered.count()}")
    for polygon in uncovered.each():
        print(f"violation LU.b: N+ active more than {LATCHUP_RANGE:g} um from a substrate tie {place(layout, polygon.bbox())}")
    return uncovered.count()


def wide_part(metal, half_width):
    return metal.sized(-half_width).sized(half_width) & metal


def gap_violations(layout, metal, width, run, space):
    wide = wide_part(metal, to_dbu(layout, width / 2))
    if wide.is_empty():
        return wide, []

    # wide against wide, then the rest of the metal against wide. A single
    # separation check of all metal against its wide part misses wide pairs,
    # because each wide edge is shielded by the metal edge on top of it.
    limit = to_dbu(layout, space)
    shortest = to_dbu(layout, run) + 1
    options = dict(whole_edges=False, metrics=db.Metrics.Euclidian, min_projection=shortest,
                   zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    pairs = wide.space_check(limit, **options)
    pairs += (metal - wide).separation_check(wide, limit, **options)

    # a gap can come out as several edge pairs, so they are merged into gaps
    areas = [(pair.polygon(1), pair.distance(), pair.bbox()) for pair in pairs.each()]
    gaps = db.Region([area for area, *_ in areas]).merged()
    found = []
    for gap in gaps.each():
        gap_region = db.Region(gap)
        distance = None
        box = db.Box()
        for area, pair_distance, pair_box in areas:
            if not gap.bbox().overlaps(pair_box) or db.Region(area).interacting(gap_region).is_empty():
                continue
            distance = pair_distance if distance is None else min(distance, pair_distance)
            box += pair_box
        found.append((gap, distance, box))
    return wide, found


def check_wide_spacing(layout, top):
    metals = {}
    for name, layer, *_ in WIDE_SPACING:
        if name not in metals:
            metals[name] = flat_region(layout, top, layer)

    if all(metal.is_empty() for metal in metals.values()):
        print("wide-line spacing not judged: the layout holds no Metal1 to Metal5 or TopMetal2")
        return None

    inductor = flat_region(layout, top, IND)
    counted = set()
    wide_lines = 0
    lines = []
    for name, layer, rule, width, run, space in WIDE_SPACING:
        metal = metals[name]
        if metal.is_empty():
            continue
        wide, found = gap_violations(layout, metal, width, run, space)
        if name not in counted:
            counted.add(name)
            wide_lines += wide.count()

        for gap, distance, box in found:
            # TM2.bR does not apply inside inductor regions (note 1 of section 5.25)
            if rule == "TM2.bR" and db.Region(gap).not_inside(inductor).is_empty():
                continue
            lines.append(
                f"violation {rule} on {name}: space {distance * layout.dbu:.3f} um beside a line wider "
                f"than {width:g} um over a run above {run:g} um ({space:g} um required) {place(layout, box)}")

    print(f"wide_lines = {wide_lines}")
    print(f"wide_spacing_violations = {len(lines)}")
    for line in lines:
        print(line)
    return len(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: rule_check.py GDS", file=sys.stderr)
        return 2

    try:
        layout, top = load_top_cell(arguments[0])
        print(f"rule check of cell {top.name}")
        latchup = check_latchup(layout, top)
        spacing = check_wide_spacing(layout, top)
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    if latchup is None and spacing is None:
        print("rule_check: the layout holds no layer of either rule, so nothing was measured", file=sys.stderr)
        return 2
    return 1 if (latchup or 0) + (spacing or 0) > 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
