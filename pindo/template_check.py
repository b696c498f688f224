# ---------------------------------------------------------------------------
# template_check.py  row template measured against a layout cell
# ---------------------------------------------------------------------------

from dataclasses import dataclass, fields

import klayout.db as db

from pindo import tech

# ---------------------------------------------------------------------------
# template
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class RowTemplate:
    height:      float
    site:        float
    vss_rail:    tuple
    vdd_rail:    tuple
    sub_tie:     tuple
    sub_tie_psd: tuple
    psd_side:    float
    well_tie:    tuple
    tie_cont:    float
    tie_pitch:   float
    tie_first_x: float
    nwell_y:     tuple
    nwell_side:  float
    psd_pmos_y:  tuple

    @classmethod
    def from_tech(cls):
        return cls(
            height      = tech.ROW_HEIGHT,
            site        = tech.SITE_WIDTH,
            vss_rail    = tech.VSS_RAIL,
            vdd_rail    = tech.VDD_RAIL,
            sub_tie     = tech.SUB_TIE,
            sub_tie_psd = tech.SUB_TIE_PSD,
            psd_side    = tech.PSD_SIDE,
            well_tie    = tech.WELL_TIE,
            tie_cont    = tech.TIE_CONT,
            tie_pitch   = tech.TIE_PITCH,
            tie_first_x = tech.TIE_FIRST_X,
            nwell_y     = tech.NWELL_Y,
            nwell_side  = tech.NWELL_SIDE,
            psd_pmos_y  = tech.PSD_PMOS_Y,
        )

    def field_names(self):
        return [field.name for field in fields(self)]


# ---------------------------------------------------------------------------
# geometry helpers, all in database units
# ---------------------------------------------------------------------------

FAR = 10**7


def to_dbu(value_um, dbu=tech.DBU):
    return int(round(value_um / dbu))


def to_um(value_dbu, dbu=tech.DBU):
    return round(value_dbu * dbu, 6)


def layer_region(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def full_width_bands(region, left, right):
    """Y intervals over which region covers the whole of [left, right]."""
    cuts = sorted({point.y for polygon in region.each()
                   for point in polygon.each_point_hull()})
    bands = []
    for bottom, top in zip(cuts, cuts[1:]):
        strip = db.Region(db.Box(left, bottom, right, top))
        if (strip - region).is_empty():
            if bands and bands[-1][1] == bottom:
                bands[-1] = (bands[-1][0], top)
            else:
                bands.append((bottom, top))
    return bands


def band_near(bands, wanted):
    """The band overlapping the wanted interval most, None if none does."""
    overlaps = [(min(band[1], wanted[1]) - max(band[0], wanted[0]), band) for band in bands]
    overlaps = [item for item in overlaps if item[0] > 0]
    return max(overlaps)[1] if overlaps else None


def x_extent(region, band):
    clipped = region & db.Region(db.Box(-FAR, band[0], FAR, band[1]))
    box = clipped.bbox()
    return box.left, box.right


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------


def compare_template(cell, template=None, cell_sides=False):
    """Mismatch messages between cell and the row template, empty if none.

    With cell_sides, NWell and the PMOS pSD band are held to the template
    only at the two cell sides (compare_sides), as in a pindo cell that raises
    its NWell edge or cuts its pSD band around guard rings.
    """
    template = template or RowTemplate.from_tech()
    dbu = cell.layout().dbu
    um = lambda value: to_dbu(value, dbu)
    show = lambda value: f"{to_um(value, dbu):g}"
    span = lambda pair: f"{show(pair[0])}..{show(pair[1])}"
    mismatches = []

    def expect(name, found, wanted):
        if found != wanted:
            if isinstance(found, tuple) and len(found) == 2:
                found_text, wanted_text = span(found), span(wanted)
            else:
                found_text, wanted_text = show(found), show(wanted)
            mismatches.append(f"{name}: layout {found_text}, template {wanted_text}")

    # cell outline
    boundary = layer_region(cell, tech.PR_BOUNDARY)
    if boundary.is_empty():
        return [f"height: no prBoundary on {tech.PR_BOUNDARY[0]}/{tech.PR_BOUNDARY[1]}"]
    outline = boundary.bbox()
    width = outline.width()
    if outline.left != 0 or outline.bottom != 0:
        mismatches.append(f"height: prBoundary starts at "
                          f"({show(outline.left)}, {show(outline.bottom)}), not at the origin")
    expect("height", outline.height(), um(template.height))
    if width % um(template.site):
        mismatches.append(f"site: width {show(width)} is not a multiple of {template.site:g}")

    # rails
    metal1 = layer_region(cell, tech.METAL1)
    rails = full_width_bands(metal1, 0, width)
    for name, wanted in (("vss_rail", template.vss_rail), ("vdd_rail", template.vdd_rail)):
        wanted = (um(wanted[0]), um(wanted[1]))
        rail = band_near(rails, wanted)
        if rail is None:
            mismatches.append(f"{name}: no full-width Metal1 band")
            continue
        expect(name, rail, wanted)
        expect(f"{name} x", x_extent(metal1, rail), (0, width))

    # tie strips
    activ = layer_region(cell, tech.ACTIV)
    psd = layer_region(cell, tech.PSD)
    strips = full_width_bands(activ, 0, width)
    psd_bands = full_width_bands(psd, 0, width)
    tie_strips = {}
    for name, wanted in (("sub_tie", template.sub_tie), ("well_tie", template.well_tie)):
        wanted = (um(wanted[0]), um(wanted[1]))
        strip = band_near(strips, wanted)
        if strip is None:
            mismatches.append(f"{name}: no full-width Activ strip")
            continue
        tie_strips[name] = strip
        expect(name, strip, wanted)

    wanted = (um(template.sub_tie_psd[0]), um(template.sub_tie_psd[1]))
    implant = band_near(psd_bands, wanted)
    if implant is None:
        mismatches.append("sub_tie_psd: no full-width pSD band")
    else:
        expect("sub_tie_psd", implant, wanted)
        side = um(template.psd_side)
        expect("psd_side (tie strip)", x_extent(psd, implant), (-side, width + side))

    if "well_tie" in tie_strips:
        strip = tie_strips["well_tie"]
        if not (psd & db.Region(db.Box(0, strip[0], width, strip[1]))).is_empty():
            mismatches.append("well_tie: pSD overlaps the well tie strip")

    # tie contacts
    contacts = layer_region(cell, tech.CONT)
    size = um(template.tie_cont)
    pitch = um(template.tie_pitch)
    first = um(template.tie_first_x)
    wanted_x = [first + pitch * k for k in range(width // pitch if pitch else 0)
                if first + pitch * k + size <= width]
    for name, strip in tie_strips.items():
        row = db.Region(db.Box(0, strip[0], width, strip[1]))
        found = sorted(contacts.interacting(row).each(), key=lambda p: p.bbox().left)
        for polygon in found:
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != size or box.height() != size:
                mismatches.append(f"tie_cont: {name} contact at x {show(box.left)} is "
                                  f"{show(box.width())} x {show(box.height())}, "
                                  f"template {template.tie_cont:g} square")
            if not (db.Region(box) - row).is_empty():
                mismatches.append(f"tie_cont: {name} contact at x {show(box.left)} "
                                  f"leaves the strip")
        found_x = [polygon.bbox().left for polygon in found]
        if found_x != wanted_x:
            mismatches.append(f"tie_first_x/tie_pitch: {name} contacts at x "
                              f"{', '.join(show(x) for x in found_x) or 'none'}, template "
                              f"{', '.join(show(x) for x in wanted_x) or 'none'}")

    if cell_sides:
        mismatches.extend(compare_sides(cell, template))
        return mismatches

    # n-well
    nwell = layer_region(cell, tech.NWELL)
    wanted = (um(template.nwell_y[0]), um(template.nwell_y[1]))
    well = band_near(full_width_bands(nwell, 0, width), wanted)
    if well is None:
        mismatches.append("nwell_y: no full-width NWell band")
    else:
        expect("nwell_y", well, wanted)
        side = um(template.nwell_side)
        expect("nwell_side", x_extent(nwell, well), (-side, width + side))

    # PMOS implant, cut back around guard rings, so measured by bounding box
    upper = [polygon.bbox() for polygon in psd.each()
             if polygon.bbox().center().y > um(template.height) // 2]
    if not upper:
        mismatches.append("psd_pmos_y: no pSD in the upper half")
    else:
        box = upper[0]
        for other in upper[1:]:
            box = box + other
        expect("psd_pmos_y", (box.bottom, box.top),
               (um(template.psd_pmos_y[0]), um(template.psd_pmos_y[1])))
        side = um(template.psd_side)
        expect("psd_side (PMOS)", (box.left, box.right), (-side, width + side))

    return mismatches


# ---------------------------------------------------------------------------
# cell sides
# ---------------------------------------------------------------------------

SIDE_PROBE = 0.10
SIDE_FLOOR = 1.00


def compare_sides(cell, template=None):
    """NWell and PMOS pSD extents in a strip at each cell side.

    A pindo cell may raise its NWell edge or cut its pSD band around guard
    rings, but at both sides it must show the template to its neighbours.
    The strip reaches SIDE_PROBE past the template's overhang, so that an
    overhang too long is seen as well as one too short.
    """
    template = template or RowTemplate.from_tech()
    dbu = cell.layout().dbu
    um = lambda value: to_dbu(value, dbu)
    show = lambda value: f"{to_um(value, dbu):g}"
    boundary = layer_region(cell, tech.PR_BOUNDARY)
    if boundary.is_empty():
        return [f"sides: no prBoundary on {tech.PR_BOUNDARY[0]}/{tech.PR_BOUNDARY[1]}"]
    width = boundary.bbox().width()
    probe = um(SIDE_PROBE)
    mismatches = []
    checks = (
        ("nwell_y", "nwell_side", tech.NWELL, template.nwell_y, template.nwell_side),
        ("psd_pmos_y", "psd_side", tech.PSD, template.psd_pmos_y, template.psd_side),
    )
    for y_name, x_name, layer, wanted, overhang in checks:
        region = layer_region(cell, layer)
        reach = um(overhang)
        for side, (left, right), (probe_left, probe_right) in (
                ("left", (-reach, probe), (-reach - probe, probe)),
                ("right", (width - probe, width + reach), (width - probe, width + reach + probe))):
            strip = region & db.Region(db.Box(probe_left, um(SIDE_FLOOR), probe_right,
                                              um(tech.ROW_HEIGHT) + um(1.0)))
            strip = strip.merged()
            found = [(p.bbox().bottom, p.bbox().top, p.bbox().left, p.bbox().right)
                     for p in strip.each()]
            expected = (um(wanted[0]), um(wanted[1]), left, right)
            exact = db.Region(db.Box(left, expected[0], right, expected[1]))
            if found == [expected] and (strip ^ exact).is_empty():
                continue
            one = found[0] if len(found) == 1 else None
            names = [name for name, differs in (
                (y_name, one is None or one[:2] != expected[:2]),
                (x_name, one is None or one[2:] != expected[2:])) if differs] or [y_name]
            text = ", ".join(f"{show(b)}..{show(t)} x {show(l)}..{show(r)}"
                             for b, t, l, r in found) or "none"
            mismatches.append(f"{'/'.join(names)} ({side} side): layout {text}, template "
                              f"{show(expected[0])}..{show(expected[1])} x "
                              f"{show(left)}..{show(right)}")
    return mismatches
