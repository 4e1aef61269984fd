"""Drawing primitives shared by the layout scripts of metxpll's drawn blocks (layout/pll_pfdcp.py,
layout/pll_vco.py), with klayout.db: the kit's layers, the rule-derived dimensions, the drawing
object, a strip's diffusion and its gate lanes, the rows' implants and well, the tap rails, a
channel's met1 tracks, the p-tap guard ring, and the scripts' command line (GDS and picture).

Nothing here places a device or a wire of its own: each block's script holds its devices, its
tables and its floorplan, and calls these to draw them.

A strip is one diffusion crossed by gates, its terminals on lanes LANE apart: terminal lanes
(source/drain contacts, a li1 stub from each to its track or to the rail) and gate lanes (the
gate's poly, its contact just outside the diffusion, a li1 stub to its track).
"""
import os

import klayout.db as db

# ---------------------------------------------------------------- the kit's layers (GDS layer, datatype)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON = (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
M1_LABEL, M1_PIN = (68, 5), (68, 16)
BOUNDARY = (235, 4)

# ---------------------------------------------------------------- rule-derived dimensions (um)
LANE = 0.40          # lane pitch: a licon (0.17) and a gate of L <= 0.5 at 0.065 from it; li1 0.23 apart, and
                     # jumpers on neighbouring lanes 0.14 apart
CT = 0.17            # licon and mcon size
CT_PITCH = 0.34      # licons in a column (0.17 spacing)
DIFF_CT = 0.06       # diffusion beyond a licon
STRIP_GAP = 0.60     # end lane to end lane of neighbouring strips: diffusions 0.31 apart (0.27)
ENDCAP = 0.13        # poly beyond the diffusion on the side away from the contact
PAD_GAP = 0.20       # diffusion edge to the gate's contact pad (poly licon 0.28 from the diffusion)
PAD_H = 0.33         # poly pad: licon + 0.08 above and below
PAD_W = 0.27         # poly pad: licon + 0.05 each side
TRACK = 0.26         # met1 track width (via1 0.15 + 0.055 each side; mcon 0.17 + 0.045)
TRACK_PITCH = 0.46
TRACK_END = 0.20     # track beyond its last mcon or via
JUMP_W = 0.26        # met2 jumper width
JUMP_END = 0.16      # jumper beyond its via
FIRST_TRACK = 0.90   # diffusion edge to the first track's centre
IMPLANT = 0.125      # implant beyond diffusion or tap
NWELL_ENC = 0.18
TAP_H = 0.41         # tap strip height (a licon with 0.12 each side), and its met1 rail's
ROW_TAP_GAP = 0.30   # diffusion to tap strip
WELL_GAP = 0.34      # p-tap to the nwell's edge
RING_W = 0.41        # guard ring width (tap, li1, met1)
RING_GAP = 0.50      # everything else to the guard ring

# ---------------------------------------------------------------- MIM plates and their via stacks (um)
CAPM_M3 = 0.14       # met3 (bottom plate) beyond capm
V3 = 0.2             # via3 size
V3_PITCH = 0.8       # via3 grid on the top plate (capm beyond each via3 by 0.14 at least)
ISLAND = 0.5         # met3 island of a via stack (via2 and via3 with their enclosures, 0.24 um^2)

DBU = 0.001


class Drawing:
    """One layout of one top cell, CELL, drawn in rectangles and labels on the kit's layers (um)."""

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cell)
        self.layers = {}

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        box = db.Box(round(min(x0, x1) / DBU), round(min(y0, y1) / DBU),
                     round(max(x0, x1) / DBU), round(max(y0, y1) / DBU))
        self.top.shapes(self.layers[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(db.Text(name, db.Trans(round(x / DBU), round(y / DBU))))


def diffusion(d, lanes, y0, y1, w, grid=None):
    """A strip's diffusion from y0 to y1 over its lanes (0.145 beyond the end lanes' centres);
    returns (xa, xb, ct_ys), ct_ys the y of each licon in a terminal's column (rounded by grid, a
    function, when given)."""
    xa = lanes[0][0] - CT / 2 - DIFF_CT
    xb = lanes[-1][0] + CT / 2 + DIFF_CT
    d.rect(DIFF, xa, y0, xb, y1)
    n_ct = int((w - 2 * DIFF_CT - CT) // CT_PITCH) + 1
    span = (n_ct - 1) * CT_PITCH
    yc = (y0 + y1) / 2
    ct_ys = [yc - span / 2 + k * CT_PITCH for k in range(n_ct)]
    return xa, xb, [grid(y) for y in ct_ys] if grid else ct_ys


def gate(d, x, length, y0, y1, top):
    """A gate lane: poly across the diffusion (y0..y1), its endcap on the rail side, its contact pad
    on the channel side (above the strip when top); returns the pad's centre y."""
    if top:
        py0, py1 = y0 - ENDCAP, y1 + PAD_GAP + PAD_H
        pad_y0 = y1 + PAD_GAP
    else:
        py0, py1 = y0 - PAD_GAP - PAD_H, y1 + ENDCAP
        pad_y0 = y0 - PAD_GAP - PAD_H
    d.rect(POLY, x - length / 2, py0, x + length / 2, py1)
    pw = max(PAD_W, length)
    d.rect(POLY, x - pw / 2, pad_y0, x + pw / 2, pad_y0 + PAD_H)
    pc = pad_y0 + PAD_H / 2
    d.square(LICON, x, pc, CT)
    return pc


def row_layers(d, extents, yn, yp_top, nwell_y0, nwell_y1):
    """Implants, well and npc over the two rows of strips (extents: {"P": [...], "N": [...]} of
    (x0, x1, y0, y1) a strip); returns the rows' x span (row_x0, row_x1)."""
    p_x0 = min(e[0] for e in extents["P"]); p_x1 = max(e[1] for e in extents["P"])
    n_x0 = min(e[0] for e in extents["N"]); n_x1 = max(e[1] for e in extents["N"])
    d.rect(PSDM, p_x0 - IMPLANT, min(e[2] for e in extents["P"]) - IMPLANT, p_x1 + IMPLANT, yp_top + IMPLANT)
    d.rect(NSDM, n_x0 - IMPLANT, yn - IMPLANT, n_x1 + IMPLANT, max(e[3] for e in extents["N"]) + IMPLANT)
    row_x0 = min(p_x0, n_x0)
    row_x1 = max(p_x1, n_x1)
    d.rect(NWELL, row_x0 - NWELL_ENC, nwell_y0, row_x1 + NWELL_ENC, nwell_y1)
    d.rect(NPC, p_x0 - 0.1, yp_top + PAD_GAP + 0.08 - 0.1, p_x1 + 0.1, yp_top + PAD_GAP + 0.25 + 0.1)
    d.rect(NPC, n_x0 - 0.1, yn - PAD_GAP - 0.25 - 0.1, n_x1 + 0.1, yn - PAD_GAP - 0.08 + 0.1)
    return row_x0, row_x1


def tap_strip(d, xa, xb, ya, yb, implant):
    """A tap strip with its li1 and met1 rail from xa to xb, licons and mcons on the lane pitch;
    returns the rail's centre y."""
    d.rect(TAP, xa, ya, xb, yb)
    d.rect(implant, xa - IMPLANT, ya - IMPLANT, xb + IMPLANT, yb + IMPLANT)
    d.rect(LI, xa, ya + 0.05, xb, yb - 0.05)
    d.rect(M1, xa, ya, xb, yb)
    x = xa + 0.2
    while x + 0.2 <= xb:
        d.square(LICON, x, (ya + yb) / 2, CT)
        d.square(MCON, x, (ya + yb) / 2, CT)
        x += LANE
    return (ya + yb) / 2


def draw_tracks(d, channel, pins, table, ys, sign, spans, show=False):
    """The met1 tracks of one channel. pins: {net: [(x, lo, hi)]} of the li1 stubs that end on the
    channel; spans: {net: (x0, x1)} of each net's track; table: {net: track index}; ys: {index: y};
    sign: +1 where the channel lies above its row (stubs run up), -1 below. Stops where a pin's net
    has no track, a track has no pin, or two tracks on one line come closer than 0.14 um."""
    for net in pins:
        if net not in table:
            raise SystemExit(f"{channel} channel: net {net} has no track")
    for net in table:
        if net not in spans:
            raise SystemExit(f"{channel} channel: track for {net}, which has no pin there")
    if show:
        for net, (a, b) in sorted(spans.items(), key=lambda kv: kv[1]):
            print(f"{channel:6s} {net:6s} {a:7.2f} {b:7.2f}")
    by_track = {}
    for net, (a, b) in spans.items():
        by_track.setdefault(table[net], []).append((a, b, net))
    for k, lst in by_track.items():
        lst.sort()
        for (a1, b1, n1), (a2, b2, n2) in zip(lst, lst[1:]):
            if a2 - b1 < 0.14:
                raise SystemExit(f"{channel} track {k}: {n1} and {n2} overlap")
    for net, (a, b) in spans.items():
        y = ys[table[net]]
        d.rect(M1, a, y - TRACK / 2, b, y + TRACK / 2)
        for x, lo, hi in pins.get(net, []):
            if sign > 0:
                d.rect(LI, x - CT / 2, lo, x + CT / 2, y + CT / 2)
            else:
                d.rect(LI, x - CT / 2, y - CT / 2, x + CT / 2, hi)
            d.square(MCON, x, y, CT)


def guard_ring(d):
    """A p-tap guard ring (tap, psdm, licon, li1, mcon, met1) RING_GAP around everything drawn so
    far; returns its outer box (gx0, gy0, gx1, gy1)."""
    inner = d.top.bbox()
    gx0, gy0 = inner.left * DBU - RING_GAP - RING_W, inner.bottom * DBU - RING_GAP - RING_W
    gx1, gy1 = inner.right * DBU + RING_GAP + RING_W, inner.top * DBU + RING_GAP + RING_W
    sides = [(gx0, gy0, gx1, gy0 + RING_W), (gx0, gy1 - RING_W, gx1, gy1),
             (gx0, gy0, gx0 + RING_W, gy1), (gx1 - RING_W, gy0, gx1, gy1)]
    for xa, ya, xb, yb in sides:
        d.rect(TAP, xa, ya, xb, yb)
        d.rect(LI, xa + 0.05, ya + 0.05, xb - 0.05, yb - 0.05)
        d.rect(M1, xa, ya, xb, yb)
        horizontal = (xb - xa) > (yb - ya)
        start = 0.3 if horizontal else RING_W + 0.3      # the corners belong to the horizontal sides
        n = int(((xb - xa if horizontal else yb - ya) - 2 * start) // LANE) + 1
        for k in range(n):
            cx = xa + start + k * LANE if horizontal else (xa + xb) / 2
            cy = (ya + yb) / 2 if horizontal else ya + start + k * LANE
            d.square(LICON, cx, cy, CT)
            d.square(MCON, cx, cy, CT)
    d.rect(PSDM, gx0 - IMPLANT, gy0 - IMPLANT, gx1 + IMPLANT, gy0 + RING_W + IMPLANT)
    d.rect(PSDM, gx0 - IMPLANT, gy1 - RING_W - IMPLANT, gx1 + IMPLANT, gy1 + IMPLANT)
    d.rect(PSDM, gx0 - IMPLANT, gy0 - IMPLANT, gx0 + RING_W + IMPLANT, gy1 + IMPLANT)
    d.rect(PSDM, gx1 - RING_W - IMPLANT, gy0 - IMPLANT, gx1 + IMPLANT, gy1 + IMPLANT)
    return gx0, gy0, gx1, gy1


def write_png(d, path):
    view = db.LayoutView() if hasattr(db, "LayoutView") else None
    if view is None:
        import klayout.lay as lay
        view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(d.layout, False)
    view.max_hier()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.zoom_fit()
    view.save_image(path, 1200, 700)


def write_outputs(d, cell, argv):
    """The command line of a layout script: argv[1] the GDS (default build/gds/CELL.gds), argv[2]
    the picture if given; prints the cell's size and area."""
    gds = argv[1] if len(argv) > 1 else f"build/gds/{cell}.gds"
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    d.layout.write(gds)
    bbox = d.top.bbox()
    w, h = bbox.width() * DBU, bbox.height() * DBU
    print(f"{cell}: {w:.2f} um x {h:.2f} um = {w * h:.1f} um^2 -> {gds}")
    if len(argv) > 2:
        write_png(d, argv[2])
        print(f"picture -> {argv[2]}")
