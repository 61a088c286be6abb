#!/usr/bin/env python3
# ==========================================================================
# capmult.py  capacitance multiplier layout
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))

import klayout.db as db  # noqa: E402

from shapes import MET1, MET2, MET3, MET4, NWELL, Canvas  # noqa: E402

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

# nmos band from x = 0, pmos band to its right, both standing on y = 0 with
# their rails below; every signal rises in met2 to one channel of met3
# tracks above both bands. The four MIM plates sit left of the nmos band.
RAIL = (-1.5, -1.0)             # tap strip under each band
RAIL_Y = sum(RAIL) / 2
SEGMENT_GAP = 0.7               # diffusion break, implants 0.45 apart
GROUP_GAP = 2.0                 # between groups, clears the gate vias
VIA_OUT = 0.6                   # short-gate via beyond the row end
STRIP_VIA = 0.3                 # riser via below the top of a column
RISER = 0.2
TALL = 14.0                     # rows this high get a tap above and beside
TRACK = 0.3
TRACK_PITCH = 0.8
BAND_GAP = 4.0                  # resistors to the pmos well

RES_PITCH = 3.0
RES_BOTTOM = 3.0                # resistor bodies start here

MIM_SIDE = 35.2
MIM_PITCH_X = 39.0              # capm.11 and capm.2b between plates
MIM_PITCH_Y = 37.2
MIM_TAP_X = -3.0                # where in and a leave the plates

TRACKS = ["in", "a", "x1", "x2", "g2", "so", "sa", "pb", "cp", "rd", "rs", "q",
          "ps", "pk", "kn", "bt", "ba", "hn", "hold", "ibias", "vmid"]
PORTS = ["in", "vmid", "hold", "ibias"]


class Block:
    def __init__(self, canvas):
        self.c = canvas
        self.risers = []        # (net, x, y) on met1, rising to the track
        self.top = 0.0          # highest gate head

    # ----------------------------------------------------------------------
    # Transistor groups
    # ----------------------------------------------------------------------

    def group(self, x, w, l, kind, segments, lvt=False):
        """Segments of one row, each [column, gate, column, ..., column];
        gate "D" is a dummy tied to the band's supply."""
        c = self.c
        supply = "vss" if kind == "n" else "vdd"
        gates = {}
        left = x
        if w >= TALL:
            self.strap(left, w, kind)
        for segment in segments:
            columns, nets = segment[0::2], segment[1::2]
            heads = ["bottom" if net == "D" else "top" for net in nets]
            row = c.mos(x, 0.0, w, l, len(nets), kind, lvt=lvt, heads=heads)
            for sd, net in zip(row["sd"], columns):
                if net == supply:
                    c.path(MET1, 0.23, [(sd, 0.1), (sd, RAIL_Y)])
                else:
                    c.via1(sd, w - STRIP_VIA)
                    self.risers.append((net, sd, w - STRIP_VIA))
            for gx, net in zip(row["gate"], nets):
                if net == "D":
                    c.path(MET1, 0.26, [(gx, row["head_bottom"]), (gx, RAIL_Y)])
                else:
                    gates.setdefault(net, []).append(gx)
            head = row["head_top"]
            x = row["box"][2] + SEGMENT_GAP
        right = x - SEGMENT_GAP

        # gate lines, the via beyond the row where the columns are close
        for net, xs in gates.items():
            xv = xs[len(xs) // 2] if l >= 1 else right + VIA_OUT
            ends = sorted(xs + [xv])
            if ends[0] == ends[-1]:
                c.box(MET1, xv - 0.185, head - 0.185, xv + 0.185, head + 0.185)
            else:
                c.path(MET1, 0.37, [(ends[0], head), (ends[-1], head)])
            c.via1(xv, head)
            self.risers.append((net, xv, head))
        self.top = max(self.top, head + 0.2)
        if w >= TALL:
            self.c.tap(left - 1.2, w + 1.0, right, w + 1.5, "p" if kind == "n" else "n")
            self.top = max(self.top, w + 1.5)
        return right + VIA_OUT + GROUP_GAP if l < 1 else right + GROUP_GAP

    def strap(self, left, w, kind):
        """Tap column left of a tall group, from the rail to the tap above it.
        Every diffusion must be within 15 um of a tap (LU.2, LU.3)."""
        xc = left - 1.0
        self.c.tap(xc - 0.2, RAIL[1], xc + 0.2, w + 1.0, "p" if kind == "n" else "n")
        self.c.path(MET1, 0.23, [(xc, RAIL_Y), (xc, w + 1.25)])

    # ----------------------------------------------------------------------
    # Poly resistor in straight segments
    # ----------------------------------------------------------------------

    def resistor(self, x, count, length, start, end):
        c = self.c
        ends = [c.res_high_po(x + i * RES_PITCH, RES_BOTTOM, 1.0, length) for i in range(count)]
        for i in range(count - 1):
            side = "top" if i % 2 == 0 else "bottom"
            c.path(MET1, 0.5, [ends[i][side], ends[i + 1][side]])
        last = "top" if count % 2 else "bottom"
        for net, (px, py) in ((start, ends[0]["bottom"]), (end, ends[-1][last])):
            c.via1(px, py)
            self.risers.append((net, px, py))
        self.top = max(self.top, ends[0]["top"][1] + 1.2)
        return x + (count - 1) * RES_PITCH + 1.0 + GROUP_GAP + 1.0

    # ----------------------------------------------------------------------
    # Rails, risers and tracks
    # ----------------------------------------------------------------------

    def rail(self, x1, x2, kind, name):
        self.c.tap(x1, RAIL[0], x2, RAIL[1], "p" if kind == "n" else "n")
        self.c.box(MET1, x1, RAIL[0] + 0.05, x2, RAIL[1] - 0.05)
        self.c.label(MET1, name, x1 + 1.0, RAIL_Y)

    def channel(self, extra):
        c = self.c
        base = self.top + 1.5
        y = {net: base + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
        spans = {net: [] for net in TRACKS}
        for net, x, yr in self.risers:
            if net not in y:
                raise SystemExit(f"capmult layout: no track for {net}")
            c.path(MET2, RISER, [(x, yr), (x, y[net])])
            c.via2(x, y[net])
            spans[net].append(x)
        for net, x in extra:
            spans[net].append(x)
        for net, xs in spans.items():
            if len(xs) < (1 if net in PORTS else 2):
                raise SystemExit(f"capmult layout: track {net} has {len(xs)} connection")
            c.path(MET3, TRACK, [(min(xs), y[net]), (max(xs), y[net])])
        for net in PORTS:
            c.label(MET3, net, min(spans[net]), y[net])
        return y


# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------

def alternate(first, second, gate, count, tail=()):
    """Columns first, second, first, ... around count gates of one net."""
    segment = []
    for i in range(count):
        segment += [(first, second)[i % 2], gate]
    return segment + [(first, second)[count % 2], *tail]


def nmos_band(block):
    g = block.group
    # 1:15 mirror, M1 eighth of 16 units, dummies at the ends
    x = g(0.0, 5, 4, "n", [["vss", "D"] + alternate("vss", "x2", "a", 7),
                          ["x1", "a"] + alternate("vss", "x2", "a", 8, ("D", "vss"))])
    x = g(x, 20, 0.5, "n", [["a", "ibias", "x1"]])                      # XM1C
    x = g(x, 8, 0.15, "n", [["a", "hold", "hn"]])                       # XMHS
    x = g(x, 20, 0.5, "n", [alternate("x2", "in", "g2", 15)])           # XMOC
    x = g(x, 20, 0.5, "n", [["rd", "ibias", "rs"]])                     # XMRC

    # copies of M1 on rd and the start-up diodes
    x = g(x, 5, 4, "n", [["vss", "D", "vss", "rd", "cp", "rd", "vss", "rd", "q", "rd",
                          "vss", "rd", "rs"]])                         # XMRP, XMRQ, XMRF
    x = g(x, 5, 8, "n", [["ps", "rd", "vss"]])                          # XMDN
    x = g(x, 5, 4, "n", [alternate("hn", "vss", "hn", 9, ("D", "vss"))])  # XMHN

    # switches, start-up pull and booster load
    x = g(x, 8, 0.15, "n", [["in", "hold", "vmid"]], lvt=True)          # XMSW
    x = g(x, 2, 0.15, "n", [["q", "hold", "pb"]])                       # XMSQ
    x = g(x, 1, 0.5, "n", [["pk", "ps", "vss"]])                        # XMIN
    x = g(x, 2, 0.5, "n", [["pb", "pk", "kn", "pk", "cp"]])             # XMKP, XMKC
    x = g(x, 4, 0.5, "n", [["kn", "ibias", "vss"]])                     # XMKN
    x = g(x, 2, 2, "n", [["ba", "ba", "vss", "ba", "g2"]])              # XMBL, XMBM

    # bias resistors
    x = block.resistor(x, 7, 20, "ibias", "rd")                         # XRCN
    x = block.resistor(x, 3, 21, "pb", "cp")                            # XRCP
    return x


def pmos_band(block, x):
    g = block.group
    x = g(x, 32, 2, "p", [["a", "cp", "sa"]])                           # XM2C
    x = g(x, 30, 2, "p", [alternate("so", "in", "cp", 8)])              # XMPOC, two halves
    x = g(x, 30, 2, "p", [alternate("so", "in", "cp", 8)])

    # units on pb, the 16 of the ratio in the middle
    x = g(x, 24, 4, "p", [["vdd", "D"] + alternate("vdd", "hn", "pb", 9),
                          alternate("so", "vdd", "pb", 7, ("pb", "sa")),
                          alternate("so", "vdd", "pb", 8),
                          ["ps", "pb", "vdd", "pb", "bt"],
                          ["vdd", "pb", "pb", "pb", "vdd", "pb", "q", "pb", "vdd", "D", "vdd"]])

    x = g(x, 8, 1, "p", [["ba", "x1", "bt", "x2", "g2"]])               # XMBA, XMBB
    x = g(x, 1, 0.5, "p", [["pk", "ps", "vdd"]])                        # XMIP
    return x


# --------------------------------------------------------------------------
# Ci
# --------------------------------------------------------------------------

def plates(c, y):
    """Four plates left of the bands, top plates on in, bottom plates on a."""
    right = MIM_TAP_X - 3.0         # bottom-plate met3 edge, capm.2b and capm.11
    x0 = right - MIM_PITCH_X - MIM_SIDE - 1.8
    centres = []
    for j in range(2):
        for i in range(2):
            px, py = x0 + i * MIM_PITCH_X, j * MIM_PITCH_Y
            c.mim(px, py, MIM_SIDE, MIM_SIDE)
            centres.append((px + MIM_SIDE / 2, py + MIM_SIDE / 2))

    # bottom plates, vias in each access strip
    spines = [x0 + i * MIM_PITCH_X + MIM_SIDE + 1.1 for i in range(2)]
    for xs in spines:
        for j in range(2):
            for k in range(6):
                c.via2(xs, j * MIM_PITCH_Y + 3.0 + k * 6.0)
        c.path(MET2, 0.4, [(xs, 3.0), (xs, MIM_PITCH_Y + 33.0)])
    for j in range(2):
        c.path(MET2, 0.4, [(spines[0], j * MIM_PITCH_Y + 15.0), (spines[1], j * MIM_PITCH_Y + 15.0)])
    c.path(MET2, 0.4, [(spines[1], y["a"]), (MIM_TAP_X, y["a"])])
    c.via2(MIM_TAP_X, y["a"])

    # top plates
    c.path(MET4, 2.0, [centres[0], centres[1], centres[3], centres[2]])
    c.path(MET4, 2.0, [(centres[1][0], y["in"]), (MIM_TAP_X, y["in"])])
    c.via3(MIM_TAP_X, y["in"])


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    c = Canvas(layout, "capmult")
    block = Block(c)

    right = nmos_band(block)
    block.rail(-0.5, right - GROUP_GAP, "n", "vss")

    start = right + BAND_GAP
    top_n, block.top = block.top, 0.0
    end = pmos_band(block, start)
    well_top = block.top + 0.5
    block.top = max(block.top, top_n)
    block.rail(start - 1.2, end - GROUP_GAP, "p", "vdd")
    c.box(NWELL, start - 1.6, RAIL[0] - 0.5, end - GROUP_GAP + 1.2, well_top)

    y = block.channel([("in", MIM_TAP_X), ("a", MIM_TAP_X)])
    plates(c, y)

    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/capmult.gds")


if __name__ == "__main__":
    main()
