# ---------------------------------------------------------------------------
# builder.py  row template, guard rings and wiring primitives
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as db

from pindo import tech
from pindo.layout.devices import COLUMN_M1, GATE_LENGTH

NM = 1000


def nm(value_um: float) -> int:
    return int(round(value_um * NM))


def box(x0, y0, x1, y1) -> db.Box:
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


class LayoutError(RuntimeError):
    pass


class CellBuilder:
    def __init__(self, name: str, width: float):
        sites = width / tech.SITE_WIDTH
        if abs(sites - round(sites)) > 1e-9:
            raise LayoutError(f"{name}: width {width} um is not a whole number of sites")
        self.name = name
        self.width = width
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(name)
        self.regions = {}
        self.texts = []
        self.nmos_rings = []
        self.pmos_rings = []
        self.recesses = []
        self._row()

    # -----------------------------------------------------------------------
    # shapes
    # -----------------------------------------------------------------------

    def region(self, layer) -> db.Region:
        return self.regions.setdefault(layer, db.Region())

    def add(self, layer, x0, y0, x1, y1):
        self.region(layer).insert(box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, width, height):
        self.add(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def contact(self, x, y):
        self.centred(tech.CONT, x, y, tech.CNT_SIZE, tech.CNT_SIZE)

    # -----------------------------------------------------------------------
    # row template
    # -----------------------------------------------------------------------

    def _row(self):
        width = self.width
        self.add(tech.METAL1, 0, tech.VSS_RAIL[0], width, tech.VSS_RAIL[1])
        self.add(tech.METAL1, 0, tech.VDD_RAIL[0], width, tech.VDD_RAIL[1])
        self.add(tech.ACTIV, 0, tech.SUB_TIE[0], width, tech.SUB_TIE[1])
        self.add(tech.ACTIV, 0, tech.WELL_TIE[0], width, tech.WELL_TIE[1])
        self.add(tech.PSD, -tech.PSD_SIDE, tech.SUB_TIE_PSD[0], width + tech.PSD_SIDE,
                 tech.SUB_TIE_PSD[1])
        self.add(tech.NWELL, -tech.NWELL_SIDE, tech.NWELL_Y[0], width + tech.NWELL_SIDE,
                 tech.NWELL_Y[1])
        y_sub = sum(tech.SUB_TIE) / 2
        y_well = sum(tech.WELL_TIE) / 2
        x = tech.TIE_FIRST_X
        while x + tech.TIE_CONT <= width + 1e-9:
            self.contact(x + tech.TIE_CONT / 2, y_sub)
            self.contact(x + tech.TIE_CONT / 2, y_well)
            x += tech.TIE_PITCH
        self.pin("VSS", 0, tech.VSS_RAIL[0], width, tech.VSS_RAIL[1])
        self.pin("VDD", 0, tech.VDD_RAIL[0], width, tech.VDD_RAIL[1])
        self.add(tech.PR_BOUNDARY, 0, 0, width, tech.ROW_HEIGHT)

    # -----------------------------------------------------------------------
    # guard rings
    # -----------------------------------------------------------------------

    def nwell_recess(self, x_left, x_right, y_bottom):
        """Raise the NWell edge over a ring pair, leaving the template edge at the cell sides."""
        if x_left < tech.NWELL_SIDE or x_right > self.width - tech.NWELL_SIDE:
            raise LayoutError("an NWell recess must stay inside the cell")
        if x_right - x_left < tech.NW_NOTCH:
            raise LayoutError("an NWell recess narrower than NW.b")
        self.recesses.append((x_left, x_right, y_bottom))

    def _ring_contacts(self, start, stop, pitch):
        count = max(1, math.ceil((stop - start) / pitch - 1e-9))
        step = (stop - start) / count
        return [round((start + i * step) / 0.005) * 0.005 for i in range(count + 1)]

    def _ring(self, x_left, x_right, y_bottom, y_top, ring_width, open_side):
        # The tie strip closes the ring on the open side, so that side gets no
        # bar of its own and keeps the template's contact positions.
        half = ring_width / 2
        xs = (x_left + half, x_right - half)
        ys = (y_bottom + half, y_top - half)
        bars = {
            "left": (x_left, y_bottom, x_left + ring_width, y_top),
            "right": (x_right - ring_width, y_bottom, x_right, y_top),
            "bottom": (x_left, y_bottom, x_right, y_bottom + ring_width),
            "top": (x_left, y_top - ring_width, x_right, y_top),
        }
        for side, bar in bars.items():
            if side != open_side:
                self.add(tech.ACTIV, *bar)
        pitch = tech.TIE_PITCH
        closed_y = ys[1] if open_side == "bottom" else ys[0]
        tie_y = sum(tech.SUB_TIE) / 2 if open_side == "bottom" else sum(tech.WELL_TIE) / 2
        for x in self._ring_contacts(xs[0], xs[1], pitch):
            self.contact(x, closed_y)
        for x in xs:
            low, high = sorted((tie_y, closed_y))
            for y in self._ring_contacts(low, high, pitch)[1:-1]:
                self.contact(x, y)
        # Corner contacts take their Metal1 endcap (M1.c1) from the side
        # strips, which run past the closed bar.
        m1 = tech.CNT_SIZE / 2
        end = m1 + tech.M1_ENDCAP
        beyond = closed_y + end if closed_y > tie_y else closed_y - end
        self.add(tech.METAL1, xs[0] - m1, closed_y - m1, xs[1] + m1, closed_y + m1)
        for x in xs:
            self.add(tech.METAL1, x - m1, tie_y, x + m1, beyond)
        return {"x": xs, "closed_y": closed_y}

    def nmos_ring(self, x_left, x_right, y_top, ring_width=0.30):
        """p+ ring tied to VSS, closed at the bottom by the substrate tie strip."""
        if x_right - x_left < 2 * ring_width:
            raise LayoutError("nmos ring narrower than its bars")
        y_bottom = tech.SUB_TIE[0]
        ring = self._ring(x_left, x_right, y_bottom, y_top, ring_width, "bottom")
        self.nmos_rings.append((x_left, x_right, y_top, ring_width))
        return ring

    def pmos_ring(self, x_left, x_right, y_bottom, ring_width=0.30):
        """n+ ring tied to VDD, closed at the top by the well tie strip."""
        y_top = tech.WELL_TIE[1]
        ring = self._ring(x_left, x_right, y_bottom, y_top, ring_width, "top")
        self.pmos_rings.append((x_left, x_right, y_bottom, ring_width))
        return ring

    # -----------------------------------------------------------------------
    # devices
    # -----------------------------------------------------------------------

    def place(self, part, x, y, mirror=False):
        """Flatten one generated device, centred at (x, y), into the cell."""
        source = db.Layout()
        source.read(str(part.path))
        devices = [cell for cell in source.each_cell() if cell.name.startswith("sg13_")]
        if len(devices) != 1:
            raise LayoutError(f"{part.path}: expected one generated device, found {len(devices)}")
        device = devices[0]
        transform = db.Trans(db.Vector(nm(x), nm(y))) * db.Trans(db.Trans.M90 if mirror else db.Trans.R0)
        for index in source.layer_indexes():
            info = source.get_info(index)
            key = (info.layer, info.datatype)
            if key == tech.METAL1_TEXT:
                continue
            shapes = db.Region(device.begin_shapes_rec(index))
            if shapes.is_empty():
                continue
            self.region(key).insert(shapes.transformed(transform))

    # -----------------------------------------------------------------------
    # wiring
    # -----------------------------------------------------------------------

    def poly(self, x0, y0, x1, y1):
        self.add(tech.GATPOLY, x0, y0, x1, y1)

    def gate_pad(self, x, y, via=True, grow=0.0):
        """Poly contact with Metal1, and Via1 stacked on it for a Metal2
        jumper. grow lengthens the via's Metal1 up (positive) or down.
        Without the via the Metal1 is below M1.d, so it must join a wire
        or a pin."""
        pad = tech.CNT_SIZE + 2 * tech.CNT_IN_GAT
        self.centred(tech.GATPOLY, x, y, pad, pad)
        self.contact(x, y)
        if via:
            self.via1(x, y)
            half, end = tech.VIA1_SIZE / 2 + tech.VIA1_IN_M1, tech.VIA1_SIZE / 2 + tech.VIA1_END_M1
            self.m1(x - half, y - end + min(grow, 0), x + half, y + end + max(grow, 0))
        else:
            self.centred(tech.METAL1, x, y, tech.CNT_SIZE + 2 * tech.M1_ENDCAP, tech.CNT_SIZE)

    def via1(self, x, y, vertical=True):
        size = tech.VIA1_SIZE
        self.centred(tech.VIA1, x, y, size, size)
        side_m1, end_m1 = size + 2 * tech.VIA1_IN_M1, size + 2 * tech.VIA1_END_M1
        side_m2, end_m2 = tech.M2_WIDTH, size + 2 * tech.VIA1_END_M2
        if vertical:
            self.centred(tech.METAL1, x, y, side_m1, end_m1)
            self.centred(tech.METAL2, x, y, side_m2, end_m2)
        else:
            self.centred(tech.METAL1, x, y, end_m1, side_m1)
            self.centred(tech.METAL2, x, y, end_m2, side_m2)

    def cut(self, layer, x0, y0, x1, y1):
        """Remove a box from what is drawn on layer so far."""
        self.regions[layer] = self.region(layer) - db.Region(box(min(x0, x1), min(y0, y1),
                                                                 max(x0, x1), max(y0, y1)))

    def m1(self, x0, y0, x1, y1):
        self.add(tech.METAL1, x0, y0, x1, y1)

    def column(self, x, y0, y1):
        """Metal1 along a contact column, as wide as the generator's."""
        self.m1(x - COLUMN_M1 / 2, y0, x + COLUMN_M1 / 2, y1)

    def gate_poly(self, x, y0, y1):
        """Poly as long as a gate, centred on x."""
        self.poly(x - GATE_LENGTH / 2, y0, x + GATE_LENGTH / 2, y1)

    def m2(self, x0, y0, x1, y1):
        self.add(tech.METAL2, x0, y0, x1, y1)

    def strap(self, xs, y):
        """Via1 on each column at y, joined by one Metal2 wire."""
        for x in xs:
            self.via1(x, y)
        self.m2_path([(min(xs), y), (max(xs), y)])

    def m2_path(self, points, width=tech.M2_WIDTH):
        """Manhattan Metal2 path through points, square ends past each point."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise LayoutError("Metal2 paths are Manhattan")
            self.m2(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def pin(self, name, x0, y0, x1, y1):
        self.add(tech.METAL1, x0, y0, x1, y1)
        self.add(tech.METAL1_PIN, x0, y0, x1, y1)
        self.texts.append((tech.METAL1_PIN, name, (x0 + x1) / 2, (y0 + y1) / 2))

    def net_label(self, name, x, y):
        self.texts.append((tech.METAL1_TEXT, name, x, y))

    # -----------------------------------------------------------------------
    # implants and output
    # -----------------------------------------------------------------------

    def _implants(self):
        psd = self.region(tech.PSD)
        band = db.Region(box(-tech.PSD_SIDE, tech.PSD_PMOS_Y[0], self.width + tech.PSD_SIDE,
                             tech.PSD_PMOS_Y[1]))
        thin = []
        for x_left, x_right, y_bottom, ring_width in self.pmos_rings:
            grow = tech.PSD_TO_NACT_NW
            outer = db.Region(box(x_left - grow, y_bottom - grow, x_right + grow, tech.ROW_HEIGHT))
            inner = db.Region(box(x_left + ring_width + grow, y_bottom + ring_width + grow,
                                  x_right - ring_width - grow, tech.WELL_TIE[0] - grow))
            band -= outer - inner
            # Under a ring near the template NWell edge the band keeps only
            # a strip below the cut, thinner than pSD.a.  The strip is
            # removed, and a p+ ring's bridge below takes its place.
            cut = round(y_bottom - grow, 3)
            if cut - tech.PSD_PMOS_Y[0] < tech.PSD_SPACE:
                band -= db.Region(box(x_left - grow, tech.PSD_PMOS_Y[0], x_right + grow, cut))
                thin.append((x_left, x_right, cut))
        for x_left, x_right, y_top, ring_width in self.nmos_rings:
            grow = tech.PSD_ENC_PWELL
            outer = db.Region(box(x_left - grow, tech.SUB_TIE_PSD[0], x_right + grow, y_top + grow))
            inner = db.Region(box(x_left + ring_width + grow, tech.SUB_TIE_PSD[1],
                                  x_right - ring_width - grow, y_top - ring_width - grow))
            psd.insert(outer - inner)
            # Carry the ring's pSD up into the PMOS band, because a gap below
            # 0.31 um between them breaks pSD.b.  The bridge runs 0.31 um past
            # the n+ ring cut on each side to avoid a narrow corner (pSD.a).
            margin = tech.PSD_SPACE + tech.PSD_TO_NACT_NW
            top = tech.PSD_PMOS_Y[0] + 0.01
            for p_left, p_right, cut in thin:
                if p_left < x_right and p_right > x_left:
                    top = max(top, cut)
            psd.insert(box(max(0.0, x_left - margin), top, min(self.width, x_right + margin), y_top))
        psd.insert(band)

    def finish(self) -> db.Cell:
        self._implants()
        for x_left, x_right, y_bottom in self.recesses:
            cut = db.Region(box(x_left, tech.NWELL_Y[0], x_right, y_bottom))
            self.regions[tech.NWELL] = self.region(tech.NWELL) - cut
        for key, region in self.regions.items():
            index = self.layout.layer(*key)
            self.top.shapes(index).insert(region.merged())
        for key, text, x, y in self.texts:
            index = self.layout.layer(*key)
            self.top.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        return self.top

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
