"""The kit's drawing layers and the shapes of one device, for the block scripts.

Each block script (layout/capmult.py, layout/chargepump.py) places its
devices and draws its wires in explicit coordinates; this file only holds
the SKY130 layer numbers and the layers of one device row, one tap, one via
stack, one MIM plate and one straight poly resistor. The geometry follows
the kit's own device generators in Magic (contact pitch, gate spacing, plate
and head sizes), so every shape here keeps the kit's design rules.

Units are um; the layout's database unit is 1 nm.
"""

import klayout.db as db

# GDS layer, datatype of the kit's drawing layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)  # poly resistor identifier
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)

# Rules kept by every shape below (um), as the kit's generators draw them
CONT = 0.17  # licon and mcon side
CONT_PITCH = 0.36  # licon and mcon centre to centre along a column (mcon.2: 0.19 apart)
GATE_CONT = 0.08  # gate edge to source/drain contact
DIFF_END = 0.06  # diffusion beyond the last contact column
IMPLANT = 0.125  # nsdm/psdm beyond diffusion or tap
WELL = 0.18  # nwell beyond p diffusion or n tap
LVT = 0.18  # lvtn beyond the gate
M1_W = 0.23  # met1 over a contact column
HEAD = 0.30  # diffusion edge to the poly contact (licon.9 asks 0.235 from p diffusion; met1 clear of the columns)
VIA1_SIDE = 0.15
VIA2_SIDE = 0.20
VIA3_SIDE = 0.20

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}

    def layer(self, ld):
        if ld not in self._layers:
            self._layers[ld] = self.layout.layer(ld[0], ld[1])
        return self._layers[ld]

    def box(self, ld, x1, y1, x2, y2):
        xa, xb = sorted((x1, x2))
        ya, yb = sorted((y1, y2))
        self.cell.shapes(self.layer(ld)).insert(
            db.DBox(snap(xa), snap(ya), snap(xb), snap(yb)))

    def path(self, ld, width, points):
        """A wire along the given points, square ends a half width beyond each end."""
        pts = [db.DPoint(snap(x), snap(y)) for x, y in points]
        self.cell.shapes(self.layer(ld)).insert(
            db.DPath(pts, width, width / 2, width / 2))

    def label(self, metal, text, x, y, half=0.1):
        """A port: the pin shape and its text on a metal layer."""
        pins = {MET1: (MET1_PIN, MET1_LABEL), MET2: (MET2_PIN, MET2_LABEL),
                MET3: (MET3_PIN, MET3_LABEL), MET4: (MET4_PIN, MET4_LABEL)}
        pin, lab = pins[metal]
        self.box(pin, x - half, y - half, x + half, y + half)
        self.cell.shapes(self.layer(lab)).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # ------------------------------------------------------------------
    # Contacts and vias
    # ------------------------------------------------------------------

    def column(self, x, y1, y2, cut):
        """Square cuts of side CONT centred on x, spread over y1..y2."""
        n = max(1, int((y2 - y1 - CONT) / CONT_PITCH + 1e-6) + 1)
        span = (n - 1) * CONT_PITCH + CONT
        y = (y1 + y2 - span) / 2
        for i in range(n):
            yy = y + i * CONT_PITCH
            self.box(cut, x - CONT / 2, yy, x + CONT / 2, yy + CONT)

    def via1(self, x, y):
        """met1 to met2 at one point, with both metals around the cut."""
        h = VIA1_SIDE / 2
        self.box(VIA1, x - h, y - h, x + h, y + h)
        self.box(MET1, x - h - 0.085, y - h - 0.085, x + h + 0.085, y + h + 0.085)
        self.box(MET2, x - h - 0.085, y - h - 0.085, x + h + 0.085, y + h + 0.085)

    def via2(self, x, y):
        """met2 to met3 at one point."""
        h = VIA2_SIDE / 2
        self.box(VIA2, x - h, y - h, x + h, y + h)
        self.box(MET2, x - h - 0.085, y - h - 0.085, x + h + 0.085, y + h + 0.085)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)  # met3.6: 0.24 um2

    def via3(self, x, y):
        """met3 to met4 at one point."""
        h = VIA3_SIDE / 2
        self.box(VIA3, x - h, y - h, x + h, y + h)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)  # met3.6: 0.24 um2
        self.box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)  # met4.4a: 0.24 um2

    def stack(self, x, y, top):
        """Vias from met1 up to met2, met3 or met4 at one point."""
        self.via1(x, y)
        if top >= 3:
            self.via2(x, y)
        if top >= 4:
            self.via3(x, y)

    def contact_strip(self, x, y1, y2, m1=True):
        """li over a licon column on x, with mcon and met1 over it."""
        self.column(x, y1, y2, LICON)
        n = max(1, int((y2 - y1 - CONT) / CONT_PITCH + 1e-6) + 1)
        span = (n - 1) * CONT_PITCH + CONT
        low = (y1 + y2 - span) / 2
        # li.5: 0.08 past the end contacts, which the centred column can leave short
        self.box(LI, x - CONT / 2, min(y1 - 0.02, low - 0.08), x + CONT / 2,
                 max(y2 + 0.02, low + span + 0.08))
        if m1:
            self.column(x, y1, y2, MCON)
            self.box(MET1, x - M1_W / 2, y1 - 0.06, x + M1_W / 2, y2 + 0.06)

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def mos(self, x, y, w, l, gates, kind="n", lvt=False, heads=None):
        """A row of gates on one diffusion, left edge at x, bottom at y.

        gates is the number of gates, heads for each gate "top" or "bottom"
        (where its poly contact sits, default all top). The diffusion is
        w high; source and drain columns sit between and beside the gates,
        each with its contacts up to met1. Returns a dict with the x of
        every source/drain column ("sd", gates + 1 of them), the x of each
        gate ("gate"), the y of the top and bottom poly contact centres
        ("head_top", "head_bottom") and the outline ("box").
        """
        heads = heads or ["top"] * gates
        end = DIFF_END + CONT / 2  # outer column centre to diffusion end
        pitch = l + 2 * GATE_CONT + CONT  # column centre to column centre
        sd = [snap(x + end + i * pitch) for i in range(gates + 1)]
        gx = [snap(sd[i] + pitch / 2) for i in range(gates)]
        x2 = sd[-1] + end
        self.box(DIFF, x, y, x2, y + w)
        imp = NSDM if kind == "n" else PSDM
        self.box(imp, x - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + w + IMPLANT)
        inset = 0.06 if w < 0.6 else 0.1
        for c in sd:
            self.contact_strip(c, y + inset, y + w - inset)
        ht = y + w + HEAD + CONT / 2
        hb = y - HEAD - CONT / 2
        for side, yc in (("top", ht), ("bottom", hb)):
            on = [g for g, sd_ in zip(gx, heads) if sd_ == side]
            if on:  # npc.2: one strip over the row's poly contacts on a side
                pw = max(l, CONT + 0.1)
                self.box(NPC, on[0] - pw / 2 - 0.1, yc - CONT / 2 - 0.1,
                         on[-1] + pw / 2 + 0.1, yc + CONT / 2 + 0.1)
        for g, side in zip(gx, heads):
            yc = ht if side == "top" else hb
            top = max(y + w + 0.13, yc + CONT / 2 + 0.08)
            bot = min(y - 0.13, yc - CONT / 2 - 0.08)
            if side == "top":
                bot = y - 0.13
            else:
                top = y + w + 0.13
            self.box(POLY, g - l / 2, bot, g + l / 2, top)
            self._gate_contact(g, yc, l)
        if lvt:
            self.box(LVTN, gx[0] - l / 2 - LVT, y - LVT, gx[-1] + l / 2 + LVT, y + w + LVT)
        return {"sd": sd, "gate": gx, "head_top": ht, "head_bottom": hb,
                "box": (x, y, x2, y + w)}

    def _gate_contact(self, g, yc, l):
        """A poly contact on a gate: pad, licon, npc, li, mcon and met1."""
        pw = max(l, CONT + 0.1)  # poly pad around the licon
        self.box(POLY, g - pw / 2, yc - CONT / 2 - 0.08, g + pw / 2, yc + CONT / 2 + 0.08)
        self.box(LICON, g - CONT / 2, yc - CONT / 2, g + CONT / 2, yc + CONT / 2)
        self.box(LI, g - CONT / 2, yc - CONT / 2 - 0.08, g + CONT / 2, yc + CONT / 2 + 0.08)
        self.box(MCON, g - CONT / 2, yc - CONT / 2, g + CONT / 2, yc + CONT / 2)
        self.box(MET1, g - 0.13, yc - 0.185, g + 0.13, yc + 0.185)

    def tap(self, x1, y1, x2, y2, kind="p"):
        """A tap strip (p: to the substrate, n: to an nwell that the caller draws)."""
        self.box(TAP, x1, y1, x2, y2)
        imp = PSDM if kind == "p" else NSDM
        self.box(imp, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        if x2 - x1 >= y2 - y1:  # horizontal: one row of contacts along x
            yc = (y1 + y2) / 2
            n = max(1, int((x2 - x1 - 0.24 - CONT) / CONT_PITCH) + 1)
            span = (n - 1) * CONT_PITCH + CONT
            xs = (x1 + x2 - span) / 2
            for i in range(n):
                xx = xs + i * CONT_PITCH
                self.box(LICON, xx, yc - CONT / 2, xx + CONT, yc + CONT / 2)
                self.box(MCON, xx, yc - CONT / 2, xx + CONT, yc + CONT / 2)
            self.box(LI, xs - 0.08, yc - CONT / 2, xs + span + 0.08, yc + CONT / 2)
            self.box(MET1, xs - 0.06, yc - CONT / 2 - 0.03, xs + span + 0.06, yc + CONT / 2 + 0.03)
        else:
            xc = (x1 + x2) / 2
            self.column(xc, y1 + 0.12, y2 - 0.12, LICON)
            self.column(xc, y1 + 0.12, y2 - 0.12, MCON)
            self.box(LI, xc - CONT / 2, y1 + 0.04, xc + CONT / 2, y2 - 0.04)
            self.box(MET1, xc - CONT / 2 - 0.03, y1 + 0.06, xc + CONT / 2 + 0.03, y2 - 0.06)

    def mim(self, x, y, w, l):
        """A MIM capacitor (cap_mim_m3_1): capm w by l with its lower left at x, y.

        The bottom plate is met3 reaching 0.2 beyond capm on three sides and
        2 um to the right, where the caller lands its via2 or via3 outside
        capm. The top plate is met4 over a via3 array on capm. Returns the
        met3 strip for the bottom plate's connection and the met4 box.
        """
        self.box(MET3, x - 0.2, y - 0.2, x + w + 1.8, y + l + 0.2)
        self.box(CAPM, x, y, x + w, y + l)
        n_x = int((w - 0.6 - VIA3_SIDE) / 0.4) + 1
        n_y = int((l - 0.6 - VIA3_SIDE) / 0.4) + 1
        sx = x + (w - ((n_x - 1) * 0.4 + VIA3_SIDE)) / 2
        sy = y + (l - ((n_y - 1) * 0.4 + VIA3_SIDE)) / 2
        for i in range(n_x):
            for j in range(n_y):
                xx, yy = sx + i * 0.4, sy + j * 0.4
                self.box(VIA3, xx, yy, xx + VIA3_SIDE, yy + VIA3_SIDE)
        self.box(MET4, sx - 0.105, sy - 0.105, sx + (n_x - 1) * 0.4 + VIA3_SIDE + 0.105,
                 sy + (n_y - 1) * 0.4 + VIA3_SIDE + 0.105)
        return {"bottom": (x + w + 0.6, y, x + w + 1.6, y + l),
                "top": (sx - 0.105, sy - 0.105, sx + (n_x - 1) * 0.4 + VIA3_SIDE + 0.105,
                        sy + (n_y - 1) * 0.4 + VIA3_SIDE + 0.105)}

    def res_high_po(self, x, y, w, l):
        """A straight res_high_po body w by l, vertical, lower left of the body at x, y.

        Each end has a 2.08 um p+ poly head with two rows of contacts up to
        met1. Returns the met1 pad centres of the bottom and top terminals.
        """
        head = 2.08
        self.box(POLY, x, y - head, x + w, y + l + head)
        self.box(POLY_RES, x, y, x + w, y + l)
        self.box(RPM, x - 0.29, y - head - 0.2, x + w + 0.29, y + l + head + 0.2)
        self.box(NPC, x - 0.095, y - head - 0.095, x + w + 0.095, y + l + head + 0.095)
        self.box(PSDM, x - 0.415, y - head - 0.325, x + w + 0.415, y + l + head + 0.325)
        n_x = max(1, int((w - 0.16 - CONT) / CONT_PITCH) + 1)
        span = (n_x - 1) * CONT_PITCH + CONT
        xs = x + (w - span) / 2
        ends = []
        for (ya, yb) in ((y - head + 0.095, y - 0.095), (y + l + 0.095, y + l + head - 0.095)):
            n_y = int((yb - ya - CONT) / 0.36) + 1
            for i in range(n_x):
                for j in range(n_y):
                    xx, yy = xs + i * CONT_PITCH, ya + j * 0.36
                    self.box(LICON, xx, yy, xx + CONT, yy + CONT)
                    self.box(MCON, xx, yy, xx + CONT, yy + CONT)
            self.box(LI, x, ya - 0.095, x + w, yb + 0.095)
            self.box(MET1, x + 0.05, ya - 0.03, x + w - 0.05, yb + 0.03)
            ends.append((x + w / 2, (ya + yb) / 2))
        return {"bottom": ends[0], "top": ends[1]}
