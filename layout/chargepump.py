#!/usr/bin/env python3
# ==========================================================================
# chargepump.py  charge pump layout
# ==========================================================================

import os
import sys
from collections import OrderedDict

sys.path.insert(0, os.path.dirname(__file__))

import klayout.db as db  # noqa: E402

from shapes import (  # noqa: E402
    Canvas, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP,
)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "chargepump.gds")

# --------------------------------------------------------------------------
# Pitches and clearances (um)
# --------------------------------------------------------------------------

TAP_W        = 0.41   # ring strip
RING_GAP     = 2.0    # ring to ring in a band, clear of the 1.27 nwell spacing
BAND_GAP     = 2.0    # ring to ring between bands
DIFF_FLOOR   = 1.3    # ring bottom to the lowest diffusion
INNER_LEFT   = 1.3    # ring strip to the first diffusion, room for the body riser
INNER_RIGHT  = 1.5    # last diffusion to ring strip, room for the gate riser
SEG_GAP      = 1.0    # diffusion to diffusion inside a ring
TRACK_W      = 0.4
TRACK_PITCH  = 0.8
TRACK_START  = 1.0    # top of the diffusion to the first track
RING_TOP     = 1.4    # top of the diffusion to the top of the ring
RISER_W      = 0.26
GATE_RISER   = 0.5    # last source/drain column to the gate riser
SPINE_W      = 0.5
SPINE_PITCH  = 1.0
CHANNEL_GAP  = 2.0    # ring edge to the nearest spine
STRAP_W      = 0.5

# --------------------------------------------------------------------------
# Placement: bands of rings, each ring one body net, each segment one diffusion
# --------------------------------------------------------------------------

D = "D"  # dummy gate, tied to the ring's supply


class Segment:
    def __init__(self, w, l, cols, gates, lvt=False):
        assert len(cols) == len(gates) + 1
        self.w, self.l, self.cols, self.gates, self.lvt = w, l, cols, gates, lvt


def array(pairs, source, gate, w, l, lvt=False, left=True, right=True):
    """Unit pairs sharing their drain, one source column between pairs."""
    cols, gates = [source], []
    if left:
        cols, gates = [source, source], [D]
    for drain in pairs:
        cols += [drain, source]
        gates += [gate, gate]
    if right:
        cols += [source]
        gates += [D]
    return Segment(w, l, cols, gates, lvt)


def stripe(count, source, drain, gate, w, l, lvt=False):
    """count gates alternating source and drain columns, starting on source."""
    cols = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return Segment(w, l, cols, [gate] * count, lvt)


def dummy(supply, w, l, lvt=False):
    return Segment(w, l, [supply, supply], [D], lvt)


# reference mirror pairs, common centroid of base, reference and trims, with
# the single trim0 unit at the far end
REF_PAIRS = ["vcp", "iref", "tdrn3", "vcp", "iref", "tdrn2", "tdrn3", "tdrn1",
             "tdrn3", "tdrn2", "iref", "vcp", "tdrn3", "iref", "vcp"]

ref_row = array(REF_PAIRS, "vss", "iref", 2, 2, right=False)
ref_row.cols += ["tdrn0"]
ref_row.gates += ["iref"]

# amplifier tails, the single replica tail unit at the far end
tail_row = array(["db_t"] * 4, "vdd", "vbp", 8, 1, lvt=True, right=False)
tail_row.cols += ["ra_t"]
tail_row.gates += ["vbp"]

SRC_PAIRS = ["src_src"] * 4 + ["rep_psrc"] + ["src_src"] * 8 + ["rep_psrc"] + ["src_src"] * 4
SINK_PAIRS = ["sink_src"] * 4 + ["rep_nsrc"] + ["sink_src"] * 4

BANDS = [
    ("reference", "n", [
        ("vss", [ref_row, dummy("vss", 2, 2)]),
    ]),
    ("trim switches", "n", [
        ("vss", [
            stripe(1, "tdrn0", "vcp", "trim0", 0.5, 0.15),
            stripe(1, "tdrn1", "vcp", "trim1", 0.5, 0.15),
            stripe(1, "tdrn2", "vcp", "trim2", 1, 0.15),
            stripe(1, "tdrn3", "vcp", "trim3", 2, 0.15),
        ]),
    ]),
    ("amplifier loads", "n", [
        ("vss", [
            Segment(4, 1, ["ra_a", "vss", "vbn"], ["ra_a", "ra_a"]),
            Segment(4, 1, ["db_a", "vss", "dummy"], ["db_a", "db_a"]),
        ]),
    ]),
    ("amplifier pairs", "p", [
        ("ra_t", [
            stripe(5, "ra_t", "ra_a", "rep", 8, 0.5, lvt=True),
            stripe(5, "ra_t", "vbn", "pump", 8, 0.5, lvt=True),
        ]),
        ("db_t", [
            stripe(5, "db_t", "dummy", "dummy", 8, 0.5, lvt=True),
            stripe(5, "db_t", "db_a", "pump", 8, 0.5, lvt=True),
        ]),
    ]),
    ("sink", "n", [
        ("vss", [array(SINK_PAIRS, "vss", "vbn", 5, 1)]),
    ]),
    ("sink cascode", "n", [
        ("vss", [
            dummy("vss", 4, 0.5),
            stripe(8, "sink_src", "sink_drn", "vbp", 4, 0.5),
            stripe(2, "rep_nsrc", "rep_ndrn", "vbp", 4, 0.5),
            stripe(8, "sink_src", "sink_drn", "vbp", 4, 0.5),
            dummy("vss", 4, 0.5),
        ]),
    ]),
    ("sink switches", "n", [
        ("vss", [
            stripe(1, "rep_ndrn", "rep_nsw", "vdd", 3, 0.15),
            stripe(1, "rep_nsw", "rep", "vdd", 0.5, 0.15),
            stripe(8, "sink_drn", "sink_sw", "hold_b", 3, 0.15),
            stripe(2, "sink_drn", "dummy", "hold", 1, 0.15),
            stripe(1, "vss", "hold_b", "hold", 2, 0.15),
            stripe(1, "vmid", "pump", "hold", 0.42, 3),
            stripe(8, "sink_sw", "pump", "down", 0.5, 0.15),
            stripe(8, "sink_sw", "dummy", "down_b", 0.5, 0.15),
            stripe(6, "vss", "vss", "up", 0.5, 0.15),
            stripe(9, "vss", "vss", "up_b", 0.5, 0.15),
        ]),
    ]),
    ("source switches", "p", [
        ("rep_pdrn", [stripe(1, "rep_pdrn", "rep_psw", "vss", 1, 0.15)]),
        ("rep_psw", [stripe(1, "rep_psw", "rep", "vss", 1, 0.15)]),
        ("src_drn", [
            stripe(8, "src_drn", "src_sw", "hold", 1, 0.15),
            stripe(2, "src_drn", "dummy", "hold_b", 2, 0.15),
        ]),
        ("src_sw", [
            stripe(8, "src_sw", "pump", "up_b", 1, 0.15),
            stripe(8, "src_sw", "dummy", "up", 1, 0.15),
        ]),
        ("vdd", [
            stripe(1, "vdd", "hold_b", "hold", 4, 0.15),
            stripe(8, "vdd", "vdd", "down", 1, 0.15),
            stripe(8, "vdd", "vdd", "down_b", 1, 0.15),
        ]),
    ]),
    ("source cascode", "p", [
        ("vdd", [
            dummy("vdd", 6, 0.5, lvt=True),
            stripe(8, "src_src", "src_drn", "vcp", 6, 0.5, lvt=True),
            stripe(2, "rep_psrc", "rep_pdrn", "vcp", 6, 0.5, lvt=True),
            stripe(8, "src_src", "src_drn", "vcp", 6, 0.5, lvt=True),
            dummy("vdd", 6, 0.5, lvt=True),
        ]),
    ]),
    ("source", "p", [
        ("vdd", [
            array(["vbp"] * 4, "vdd", "vbp", 7.3, 1, lvt=True),
            array(SRC_PAIRS, "vdd", "vbp", 8, 1, lvt=True),
            tail_row,
        ]),
    ]),
]

# --------------------------------------------------------------------------
# Spines: met3 verticals, left of the bands (analog) and right (logic)
# --------------------------------------------------------------------------

# Inner to outer. The capacitor plates sit next to the capacitors. On the
# right the filter node is nearest the switches, static nets keep it apart
# from the pfd lines, and a static net separates the two pfd polarities.
LEFT = ["iref", "vcp", "vbp", "tdrn0", "tdrn1", "tdrn2", "tdrn3",
        "src_src", "rep_psrc", "src_drn", "rep_pdrn", "sink_src", "rep_nsrc",
        "rep_ndrn", "ra_t", "db_t", "ra_a", "db_a", "vdd",
        "rep", "vbn", "sink_drn", "dummy", "vss"]
RIGHT = ["pump", "vmid", "trim0", "trim1", "trim2", "trim3", "hold", "up", "down", "hold_b",
         "down_b", "up_b"]

# gate tracks bottom to top, opposite pfd polarities apart
GATE_ORDER = ["up", "down", "hold", "vdd", "vss", "hold_b", "down_b", "up_b"]
PORTS = ["up", "up_b", "down", "down_b", "pump", "vmid", "hold", "trim0", "trim1", "trim2",
         "trim3", "iref", "vdd", "vss"]


# --------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------

def cuts_along_x(cv, layer, xa, xb, yc):
    n = max(1, int((xb - xa - 0.17) / 0.36 + 1e-6) + 1)
    span = (n - 1) * 0.36 + 0.17
    x = (xa + xb - span) / 2
    for i in range(n):
        cv.box(layer, x + i * 0.36, yc - 0.085, x + i * 0.36 + 0.17, yc + 0.085)


def ring(cv, x1, y1, x2, y2, kind):
    """Tap ring with li all round; only the bottom strip carries met1."""
    t = TAP_W
    implant = PSDM if kind == "p" else NSDM
    strips = [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)]
    for a, b, c, d in strips:
        cv.box(TAP, a, b, c, d)
        cv.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        if c - a > d - b:
            cv.box(LI, a + 0.12, (b + d) / 2 - 0.085, c - 0.12, (b + d) / 2 + 0.085)
        else:
            cv.box(LI, (a + c) / 2 - 0.085, b + 0.12, (a + c) / 2 + 0.085, d - 0.12)

    # bottom strip: contacts up to met1
    yc = y1 + t / 2
    cuts_along_x(cv, LICON, x1 + 0.22, x2 - 0.22, yc)
    cuts_along_x(cv, MCON, x1 + 0.22, x2 - 0.22, yc)
    cv.box(MET1, x1 + 0.06, yc - 0.145, x2 - 0.06, yc + 0.145)

    # other strips: licon to li only, so tracks cross them on met1
    cuts_along_x(cv, LICON, x1 + t + 0.2, x2 - t - 0.2, y2 - t / 2)
    cv.column(x1 + t / 2, y1 + t + 0.2, y2 - t - 0.2, LICON)
    cv.column(x2 - t / 2, y1 + t + 0.2, y2 - t - 0.2, LICON)
    if kind == "n":
        cv.box(NWELL, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return yc


class Router:
    """Tracks of one band and the stacks that land them on the spines."""

    def __init__(self, cv, spine_x):
        self.cv = cv
        self.spine_x = spine_x
        self.spans = {}

    def riser(self, x, y_from, y_to):
        self.cv.via1(x, y_from)
        self.cv.path(MET2, RISER_W, [(x, y_from), (x, y_to)])
        self.cv.via1(x, y_to)

    def track(self, net, y, xs):
        xs = list(xs)
        if net in self.spine_x:
            sx = self.spine_x[net]
            xs.append(sx)
            self.cv.via1(sx, y)
            self.cv.via2(sx, y)
            lo, hi = self.spans.get(net, (y, y))
            self.spans[net] = (min(lo, y), max(hi, y))
        if len(xs) > 1:
            self.cv.path(MET1, TRACK_W, [(min(xs), y), (max(xs), y)])


def track_order(band):
    """Column nets first (the filter node lowest), then bodies, then gates."""
    columns, gates = [], []
    for body, segments in band[2]:
        for seg in segments:
            for net in seg.cols:
                if net not in columns:
                    columns.append(net)
            for net in seg.gates:
                if net != D and net not in gates:
                    gates.append(net)
        if body not in columns:
            columns.append(body)
    columns.sort(key=lambda net: net != "pump")
    gates = [net for net in gates if net not in columns]
    gates.sort(key=lambda net: GATE_ORDER.index(net) if net in GATE_ORDER else -1)
    return columns + gates


def band_width(band):
    width = 0.0
    for _, segments in band[2]:
        inner = INNER_LEFT + INNER_RIGHT + SEG_GAP * (len(segments) - 1)
        for seg in segments:
            pitch = seg.l + 0.16 + 0.17
            inner += 2 * (0.06 + 0.085) + pitch * len(seg.gates)
        width += 2 * TAP_W + inner + RING_GAP
    return width - RING_GAP


def draw_band(cv, router, band, x0, yb):
    name, kind, rings = band
    supply = "vss" if kind == "n" else "vdd"
    device = "n" if kind == "n" else "p"
    tap_kind = "p" if kind == "n" else "n"
    nets = track_order(band)
    tall = max(seg.w for _, segments in rings for seg in segments)
    y_top = yb + DIFF_FLOOR + tall
    track_y = {net: y_top + TRACK_START + i * TRACK_PITCH for i, net in enumerate(nets)}
    # The ring closes just above the gate heads and the tracks run over it, so
    # a switch well stays small: its area to the substrate loads its node.
    y_ring_top = y_top + RING_TOP
    y_band_top = max(y_ring_top + 0.18, track_y[nets[-1]] + TRACK_W / 2)
    points = OrderedDict((net, []) for net in nets)

    x1 = x0
    for body, segments in rings:
        x = x1 + TAP_W + INNER_LEFT
        for seg in segments:
            y = y_top - seg.w
            heads = ["bottom" if g == D else "top" for g in seg.gates]
            shape = cv.mos(x, y, seg.w, seg.l, len(seg.gates), kind=device, lvt=seg.lvt, heads=heads)
            sd, gx = shape["sd"], shape["gate"]
            via_y = y_top - (0.1 if seg.w >= 0.6 else 0.06) - 0.1

            # source and drain columns
            for cx, net in zip(sd, seg.cols):
                router.riser(cx, via_y, track_y[net])
                points[net].append(cx)

            # dummies: gate, source and drain on the supply
            for i, g in enumerate(seg.gates):
                if g == D:
                    assert seg.cols[i] == supply and seg.cols[i + 1] == supply, name
                    cv.box(MET1, sd[i] - 0.115, shape["head_bottom"] - 0.185, sd[i + 1] + 0.115, y + 0.3)

            # gate heads joined and raised to the gate track
            live = [g for g in seg.gates if g != D]
            if live:
                assert len(set(live)) == 1, name
                net = live[0]
                first = min(gx[i] for i, g in enumerate(seg.gates) if g != D)
                rx = sd[-1] + GATE_RISER
                cv.path(MET1, 0.37, [(first, shape["head_top"]), (rx, shape["head_top"])])
                router.riser(rx, shape["head_top"], track_y[net])
                points[net].append(rx)
            x = shape["box"][2] + SEG_GAP

        # ring on the body net, its bottom strip raised to the body track
        x2 = x - SEG_GAP + INNER_RIGHT + TAP_W
        yc = ring(cv, x1, yb, x2, y_ring_top, tap_kind)
        bx = x1 + TAP_W + 0.5
        router.riser(bx, yc, track_y[body])
        points[body].append(bx)
        x1 = x2 + RING_GAP

    for net, xs in points.items():
        router.track(net, track_y[net], xs)
    return y_band_top, x1 - RING_GAP


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cv = Canvas(layout, "chargepump")

    # every net met in two bands needs a spine
    seen = {}
    for band in BANDS:
        for net in track_order(band):
            seen.setdefault(net, set()).add(band[0])
    for net, bands in seen.items():
        assert len(bands) < 2 or net in LEFT + RIGHT, net

    x0 = 0.0
    right_edge = x0 + 1.0 + max(band_width(band) for band in BANDS
                                if set(track_order(band)) & set(RIGHT))
    spine_x = {}
    for i, net in enumerate(LEFT):
        spine_x[net] = x0 - CHANNEL_GAP - i * SPINE_PITCH
    for i, net in enumerate(RIGHT):
        spine_x[net] = right_edge + CHANNEL_GAP + i * SPINE_PITCH
    router = Router(cv, spine_x)

    # cascode bias resistor, one straight segment
    res_x = x0 + 2.0
    res = cv.res_high_po(res_x, 3.0, 1, 15)
    for net, key in (("vcp", "bottom"), ("vbp", "top")):
        tx, ty = res[key]
        router.track(net, ty, [tx])
    y = 3.0 + 15 + 2.08 + 0.5 + BAND_GAP

    # device bands
    extents = []
    for band in BANDS:
        y_band_top, x_end = draw_band(cv, router, band, x0, y)
        extents.append((y, y_band_top, x_end))
        y = y_band_top + BAND_GAP

    # right spines must pass only bands narrower than the channel
    for net in RIGHT:
        lo, hi = router.spans[net]
        assert all(x_end < right_edge for y1, y2, x_end in extents if y1 < hi and y2 > lo), net

    # capacitors left of the channel, each plate strapped on met4
    outer = min(spine_x[net] for net in LEFT) - SPINE_W / 2
    caps = [("Xcsink", 25.5, "sink_drn", "vss"), ("Xcd", 25.0, "dummy", "vss"),
            ("Xcc", 16.0, "vbn", "rep")]
    cy = 2.0
    for _, side, top_net, bottom_net in caps:
        cx = outer - 1.5 - 1.8 - side
        plates = cv.mim(cx, cy, side, side)
        t = plates["top"]
        b = plates["bottom"]
        y_top_strap = cy + 0.3 * side
        y_bottom_strap = cy + 0.7 * side
        bx = (b[0] + b[2]) / 2
        cv.via3(bx, y_bottom_strap)
        for net, xa, ys in ((top_net, t[2] - 1.0, y_top_strap), (bottom_net, bx, y_bottom_strap)):
            sx = spine_x[net]
            cv.path(MET4, STRAP_W, [(xa, ys), (sx, ys)])
            cv.via3(sx, ys)
            lo, hi = router.spans.get(net, (ys, ys))
            router.spans[net] = (min(lo, ys), max(hi, ys))
        cy += side + 0.4 + 2.5

    # spines and port labels
    for net, (lo, hi) in router.spans.items():
        sx = spine_x[net]
        cv.path(MET3, SPINE_W, [(sx, lo), (sx, hi)])
        if net in PORTS:
            cv.label(MET3, net, sx, hi)
    missing = [net for net in PORTS if net not in router.spans]
    assert not missing, missing

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    box = cv.cell.dbbox()
    print(f"chargepump: {box.width():.2f} x {box.height():.2f} um, {OUT}")


if __name__ == "__main__":
    main()
