import klayout.db as kdb

RING_KINDS = ("substrate", "nwell")
CONDUCTORS = (("Activ", "tap Activ"), ("Metal1", "Metal1"))


def um_text(nanometres):
    return f"{nanometres / 1000:.3f}"


def point_text(x, y):
    return f"x = {um_text(x)} um, y = {um_text(y)} um"


def span_text(box):
    return (f"x = {um_text(box.left)} to {um_text(box.right)} um, "
            f"y = {um_text(box.bottom)} to {um_text(box.top)} um")


def ring_name(cell, ring):
    return f"{cell}: {ring['kind']} guard ring on {ring['net']}"


# GEOMETRY
def hole_box(ring):
    return kdb.Box(*ring["inner_nm"])


def outer_box(ring):
    width = ring["width_nm"]
    return hole_box(ring).enlarged(width, width)


def band(ring):
    """The ring's footprint: the hole grown by the ring width, less the hole."""
    return kdb.Region(outer_box(ring)) - kdb.Region(hole_box(ring))


def centreline(ring):
    """Left, bottom, right and top of the loop through the middle of the ring."""
    x0, y0, x1, y1 = ring["inner_nm"]
    half = ring["width_nm"] / 2
    return x0 - half, y0 - half, x1 + half, y1 + half


def in_band(ring, x, y):
    x0, y0, x1, y1 = ring["inner_nm"]
    return outer_box(ring).contains(kdb.Point(x, y)) and not (x0 < x < x1 and y0 < y < y1)


def part_of(ring, piece):
    """The sides or corners of the ring that a polygon in its band overlaps."""
    x0, y0, x1, y1 = ring["inner_nm"]
    w = ring["width_nm"]
    sides = {
        "bottom": kdb.Box(x0, y0 - w, x1, y0), "right": kdb.Box(x1, y0, x1 + w, y1),
        "top": kdb.Box(x0, y1, x1, y1 + w), "left": kdb.Box(x0 - w, y0, x0, y1),
    }
    corners = {
        "lower-left": kdb.Box(x0 - w, y0 - w, x0, y0), "lower-right": kdb.Box(x1, y0 - w, x1 + w, y0),
        "upper-right": kdb.Box(x1, y1, x1 + w, y1 + w), "upper-left": kdb.Box(x0 - w, y1, x0, y1 + w),
    }
    shape = kdb.Region(piece)
    names = [name for name, area in sides.items() if not (shape & kdb.Region(area)).is_empty()]
    if names:
        return " and ".join(names) + (" side" if len(names) == 1 else " sides")
    names = [name for name, area in corners.items() if not (shape & kdb.Region(area)).is_empty()]
    return " and ".join(names) + (" corner" if len(names) == 1 else " corners")


def along(loop, x, y):
    """Distance along the loop from its lower-left corner, anticlockwise, to the loop point nearest (x, y)."""
    left, bottom, right, top = loop
    width, height = right - left, top - bottom
    cx, cy = min(max(x, left), right), min(max(y, bottom), top)
    candidates = [
        ((x - cx) ** 2 + (y - bottom) ** 2, cx - left),
        ((x - right) ** 2 + (y - cy) ** 2, width + cy - bottom),
        ((x - cx) ** 2 + (y - top) ** 2, width + height + right - cx),
        ((x - left) ** 2 + (y - cy) ** 2, 2 * width + height + top - cy),
    ]
    return min(candidates)[1] % (2 * (width + height))


def contact_gaps(loop, centres):
    """Gaps between neighbouring contacts along the loop, corner to corner, as (length, from, to), in loop order."""
    left, bottom, right, top = loop
    perimeter = 2 * (right - left + top - bottom)
    placed = sorted((along(loop, x, y), (x, y)) for x, y in centres)
    gaps = []
    for index, (position, centre) in enumerate(placed):
        following, after = placed[(index + 1) % len(placed)]
        length = following - position
        if index == len(placed) - 1:
            length += perimeter
        gaps.append((length, centre, after))
    return gaps


# READING
def ring_layers(layout, top, kit):
    """Merged Activ, Metal1 and Cont of a flat cell."""
    regions = {}
    for name in ("Activ", "Metal1", "Cont"):
        index = layout.layer(*kit.layer(name))
        regions[name] = kdb.Region(top.begin_shapes_rec(index)).merged()
    return regions


def contact_centres(ring, contacts):
    """Centres of the contacts that lie in the ring's band."""
    centres = []
    for polygon in contacts.interacting(band(ring)).each():
        centre = polygon.bbox().center()
        if in_band(ring, centre.x, centre.y):
            centres.append((centre.x, centre.y))
    return centres


def by_place(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


# CHECKS
def closed_hole(ring, found):
    """The hole of a ring layer clipped to the band, or None unless it is one polygon whose one hole holds the ring's own hole."""
    polygons = list(found.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return None
    hole = kdb.Region(kdb.Polygon(list(polygons[0].each_point_hole(0))))
    if not (kdb.Region(hole_box(ring)) - hole).is_empty():
        return None
    return hole


def _loops(cell, ring, regions):
    """Errors of one ring's tap Activ and Metal1 loops, and the holes of those that are closed."""
    name = ring_name(cell, ring)
    footprint = band(ring)
    errors = []

    # CLOSED LOOPS
    holes = []
    for layer, label in CONDUCTORS:
        # Merge with minimum coherence, so sides that only touch at a corner point stay open.
        found = (regions[layer] & footprint).merged(True, 0)
        if found.is_empty():
            errors.append(f"{name} has no {label} in its band ({span_text(outer_box(ring))})")
            continue
        hole = closed_hole(ring, found)
        if hole is not None:
            holes.append(hole)
            continue
        count = found.count()
        inner = sum(polygon.holes() for polygon in found.each())
        missing = [f"{span_text(piece.bbox())} ({part_of(ring, piece)})" for piece in by_place((footprint - found).merged())]
        errors.append(
            f"{name} is open in {label} ({count} polygon{'s' * (count != 1)} with {inner} hole{'s' * (inner != 1)} "
            f"in its band, where a closed ring is one polygon whose one hole holds inner_nm)"
            + (f"; no {label} at " + ", ".join(missing) if missing else "")
        )
    return errors, holes


def _contact_row(cell, ring, regions):
    name = ring_name(cell, ring)
    centres = contact_centres(ring, regions["Cont"])
    pitch = ring["contact_pitch_nm"]
    if not centres:
        return [f"{name} has no contact in its band ({span_text(outer_box(ring))})"]
    errors = []
    wide = [gap for gap in contact_gaps(centreline(ring), centres) if gap[0] > pitch]
    if wide:
        length, start, end = max(wide, key=lambda gap: gap[0])
        errors.append(
            f"{name} has {len(wide)} contact gap{'s' * (len(wide) != 1)} over one pitch ({um_text(pitch)} um) "
            f"along its centreline, the widest {um_text(length)} um from the contact at {point_text(*start)} "
            f"to the one at {point_text(*end)}"
        )
    return errors


def check_ring(cell, ring, regions):
    """Errors of one manifest ring against the merged Activ, Metal1 and Cont of a cell that it alone guards."""
    errors, holes = _loops(cell, ring, regions)
    footprint = band(ring)
    outside = kdb.Region()
    for hole in holes:
        outside += (regions["Activ"] - footprint) - hole
    errors += [f"{ring_name(cell, ring)} does not enclose the Activ at {span_text(piece.bbox())}"
               for piece in by_place(outside.merged())]
    return errors + _contact_row(cell, ring, regions)


def check_rings(cell, rings, regions):
    """One ring is checked alone; in a cell of several, every Activ must lie in some ring's band or closed hole."""
    if len(rings) < 2:
        return [error for ring in rings for error in check_ring(cell, ring, regions)]
    errors = []
    covered = kdb.Region()
    for ring in rings:
        found, holes = _loops(cell, ring, regions)
        errors += found + _contact_row(cell, ring, regions)
        covered += band(ring)
        for hole in holes:
            covered += hole
    for piece in by_place((regions["Activ"] - covered.merged()).merged()):
        errors.append(f"{cell}: no guard ring encloses the Activ at {span_text(piece.bbox())}")
    return errors


def ring_note(rings, regions):
    """The pass line of a cell whose rings are clean."""
    if not rings:
        return "no ring in the manifest, so there is nothing to check"
    parts = []
    for ring in rings:
        centres = contact_centres(ring, regions["Cont"])
        widest = max(gap[0] for gap in contact_gaps(centreline(ring), centres))
        parts.append(f"{ring['kind']} ring on {ring['net']} closed in tap Activ and Metal1, {len(centres)} contacts, "
                     f"widest gap {um_text(widest)} um (limit {um_text(ring['contact_pitch_nm'])} um)")
    return "; ".join(parts)
