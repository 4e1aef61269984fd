"""pll_pfdcp layout: the phase detector and the charge-transfer pump of metxpll, drawn with klayout.db.

One script for this block alone (analog/pll_pfdcp.spice is its schematic; the floorplan and its
reasons are in that file's header). Every device is drawn here on the kit's layers at the
schematic's sizes, and every wire is placed by the tables below: nothing is routed automatically.

  python3 layout/pll_pfdcp.py [GDS] [PNG]
writes the GDS (default build/gds/pll_pfdcp.gds, never committed) and, when a PNG path is given,
a picture of the layout (docs/plots/pll_pfdcp_layout.png).

Floorplan (x to the right, y up; um):

  top channel    met1 tracks of the P row's nets, hand-assigned (TOP_TRACKS)
  P row          pfet strips in one nwell, their gates contacted above them
  VDD rail       n-tap strip under met1, inside the nwell
  VSS rail       p-tap strip under met1
  N row          nfet strips, their gates contacted below them
  bottom channel met1 tracks of the N row's nets (BOTTOM_TRACKS)
  a p-tap guard ring around it all, on VSS

A strip is one diffusion crossed by gates, its terminals on lanes 0.40 um apart: terminal lanes
(source/drain contacts, a li1 stub from each to its track or to the rail) and gate lanes (the gate's
poly, its contact just outside the diffusion, a li1 stub to its track). Nets that both rows use
are joined by met2 jumpers at the x that JUMPERS gives; a gate tied to a rail gets its own jumper
down (or up) to that rail. The MIM capacitor Cp sits right of the pump switches: its bottom plate
(met3) is A, its top plate (capm, reached from met4) is B, each plate net reaching it by a via
stack at its own lane (PLATES). The script stops, writing nothing, where two tracks on one channel
line overlap, two jumpers come closer than met2 allows, a stack lies outside the plate's height or
a port is left unlabelled.
"""
import os
import sys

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

# ---------------------------------------------------------------- the devices (the schematic's, by strip)
# (name, W, terminals, gates): terminals are net names on the terminal lanes, "" for an internal node
# with no contact; gates are (net, L). Left to right; both rows end at the same x (the pump).
P_ROW = [
    ("PBU_PAU", 0.42, ["yU", "", "VDD"], [("rst", 0.15), ("REF", 0.15)]),
    ("PQU", 1.26, ["qbU", "VDD"], [("yU", 0.15)]),
    ("PBD_PAD_PKD_PKD3_PKD2", 0.42, ["yD", "", "VDD", "", "", "qbD"],
     [("rst", 0.15), ("FB", 0.15), ("FB", 0.15), ("aD", 0.15), ("VSS", 0.5)]),
    ("PQD", 1.26, ["qbD", "VDD"], [("yD", 0.15)]),
    ("PR2_PR1", 1.68, ["rst", "", "VDD"], [("qbD", 0.15), ("qbU", 0.15)]),
    ("PR3_PID", 0.84, ["rst", "VDD", "aD"], [("EN", 0.15), ("qbD", 0.15)]),
    ("PGD", 1.5, ["tD", "qbD"], [("VSS", 0.15)]),
    ("PTD", 1.8, ["VDD", "DN"], [("tD", 0.15)]),
    ("PHDb_PHDa", 1.68, ["DNB", "", "VDD"], [("DN", 0.15), ("aD", 0.15)]),
    ("PIU", 0.82, ["VDD", "aU"], [("qbU", 0.15)]),
    ("PKU2_PKU3_PKU", 0.42, ["qbU", "", "", "VDD"], [("VSS", 0.5), ("aU", 0.15), ("REF", 0.15)]),
    ("PTU", 1.5, ["VDD", "UPB"], [("aU", 0.15)]),
    ("PHU_S1_S3", 0.42, ["UP", "VDD", "A", "VCTRL"], [("UPB", 0.3), ("UP", 0.15), ("UPB", 0.15)]),
]
N_ROW = [
    ("NCU_NYU_NRU", 0.84, ["qbU", "mqU", "VSS", "yU"], [("REF", 0.15), ("yU", 0.15), ("rst", 0.15)]),
    ("NCD_NYD_NRD", 0.84, ["qbD", "mqD", "VSS", "yD"], [("FB", 0.15), ("yD", 0.15), ("rst", 0.15)]),
    ("NR1_NR2", 0.84, ["mr2", "rst", "mr2"], [("qbU", 0.15), ("qbD", 0.15)]),
    ("NR3", 1.26, ["mr2", "VSS"], [("EN", 0.15)]),
    ("NGD", 0.42, ["qbD", "tD"], [("VDD", 0.15)]),
    ("NID", 0.42, ["VSS", "aD"], [("qbD", 0.15)]),
    ("NKD", 0.42, ["mqD", "qbD"], [("aD", 0.15)]),
    ("NKU", 0.42, ["mqU", "qbU"], [("aU", 0.15)]),
    ("NIU_NTU", 0.42, ["aU", "VSS", "UPB"], [("qbU", 0.25), ("aU", 0.15)]),
    ("NHU", 0.42, ["VSS", "UP"], [("UPB", 0.15)]),
    ("NTD", 2.0, ["VSS", "DN"], [("tD", 0.15)]),
    ("NHDa_NHDb", 0.6, ["VSS", "DNB", "VSS"], [("aD", 0.15), ("DN", 0.15)]),
    ("S2_S4", 0.42, ["VSS", "B", "VCTRL"], [("DNB", 0.15), ("DN", 0.15)]),
]

# ---------------------------------------------------------------- wiring by hand
# Track of each net in each channel (0 = nearest its row). Nets on one track must not overlap in x
# (checked below).
TOP_TRACKS = {"yU": 0, "aD": 0, "aU": 0, "UP": 0, "VCTRL": 0,
              "rst": 1, "tD": 1, "DNB": 1,
              "yD": 2, "EN": 2, "DN": 2, "UPB": 2,
              "qbU": 3,
              "FB": 4, "qbD": 4,
              "REF": 5}
BOTTOM_TRACKS = {"qbU": 0, "UPB": 0,
                 "REF": 1, "yU": 1, "FB": 1, "yD": 1, "mr2": 1, "tD": 1, "DNB": 1, "VCTRL": 1,
                 "rst": 2, "EN": 2, "aD": 2,
                 "qbD": 3, "aU": 3, "UP": 3,
                 "mqD": 4, "DN": 4,
                 "mqU": 5}
# Jumpers (met2, top track to bottom track, or to a rail): at the x of a pin, (row, strip, lane).
JUMPERS = {
    "REF": ("N", "NCU_NYU_NRU", 1), "yU": ("N", "NCU_NYU_NRU", 3), "rst": ("N", "NCU_NYU_NRU", 5),
    "qbU": ("N", "NCU_NYU_NRU", 0), "FB": ("N", "NCD_NYD_NRD", 1), "yD": ("N", "NCD_NYD_NRD", 6),
    "qbD": ("P", "PBD_PAD_PKD_PKD3_PKD2", 10), "EN": ("N", "NR3", 1), "aD": ("N", "NID", 2),
    "tD": ("N", "NGD", 2), "aU": ("P", "PIU", 2), "UPB": ("P", "PTU", 2), "UP": ("P", "PHU_S1_S3", 0),
    "DN": ("P", "PTD", 2), "DNB": ("N", "NHDa_NHDb", 1),
    "VCTRL": ("N", "S2_S4", 4),
}
PORTS = ["REF", "FB", "EN", "VCTRL", "VDD", "VSS"]

# ---------------------------------------------------------------- the MIM capacitor Cp
CP_W = CP_L = 7.0    # cap_mim_m3_1 w = l = 7 (the schematic's)
CAPM_M3 = 0.14       # met3 (bottom plate) beyond capm
V3 = 0.2             # via3 size
V3_PITCH = 0.8       # via3 grid on the top plate (capm beyond each via3 by 0.14 at least)
BOT_PLATE_GAP = 1.3  # bottom plate to any other met3 (1.2)
ISLAND = 0.5         # met3 island of a via stack (via2 and via3 with their enclosures, 0.24 um^2)
# The plates' nets and their plates: A on the bottom plate (met3, facing the substrate), B on the
# top plate (capm, from met4). Each reaches its plate by a via stack at its own lane, just outside
# its diffusion: no track.
PLATES = {"A": "bottom", "B": "top"}

DBU = 0.001


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("pll_pfdcp")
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


def place_row(row, x_end):
    """Strips placed right to left so that the row ends at x_end (its last lane's centre).
    Returns [(name, W, lanes)], lanes = [(x, kind, net, L)], kind "t" or "g"."""
    placed = []
    x = x_end
    for name, w, terms, gates in reversed(row):
        n = len(terms) + len(gates)
        xs = [x - (n - 1 - k) * LANE for k in range(n)]
        lanes = []
        for k, xk in enumerate(xs):
            if k % 2 == 0:
                lanes.append((xk, "t", terms[k // 2], None))
            else:
                net, length = gates[k // 2]
                lanes.append((xk, "g", net, length))
        placed.append((name, w, lanes))
        x = xs[0] - STRIP_GAP
    return list(reversed(placed))


def build():
    d = Drawing()
    # -------- vertical plan
    wp = max(s[1] for s in P_ROW)
    wn = max(s[1] for s in N_ROW)
    n_bot = max(BOTTOM_TRACKS.values()) + 1
    n_top = max(TOP_TRACKS.values()) + 1
    yn = FIRST_TRACK + (n_bot - 1) * TRACK_PITCH                     # N row's bottom edge
    bottom_track_y = {k: yn - FIRST_TRACK - k * TRACK_PITCH for k in range(n_bot)}
    ptap_y0 = yn + wn + ROW_TAP_GAP
    ptap_y1 = ptap_y0 + TAP_H
    nwell_y0 = ptap_y1 + WELL_GAP
    ntap_y0 = nwell_y0 + NWELL_ENC
    ntap_y1 = ntap_y0 + TAP_H
    yp_top = ntap_y1 + ROW_TAP_GAP + wp                              # P row's top edge
    top_track_y = {k: yp_top + FIRST_TRACK + k * TRACK_PITCH for k in range(n_top)}
    nwell_y1 = yp_top + NWELL_ENC

    # -------- strips
    p_strips = place_row(P_ROW, 0.0)
    n_strips = place_row(N_ROW, 0.0)
    pins = {"top": {}, "bottom": {}}     # net -> [(x, lo, hi)] of stubs ending on that channel's track
    lane_x = {}
    ties = []
    stacks = {}

    def strip(row, name, w, lanes):
        top = row == "P"
        y0, y1 = (yp_top - w, yp_top) if top else (yn, yn + w)
        xa, xb, ct_ys = diffusion(d, lanes, y0, y1, w)
        for idx, (x, kind, net, length) in enumerate(lanes):
            lane_x[(row, name, idx)] = x
            if kind == "t":
                if not net:
                    continue
                for yy in ct_ys:
                    d.square(LICON, x, yy, CT)
                lo, hi = ct_ys[0] - CT / 2 - 0.08, ct_ys[-1] + CT / 2 + 0.08
                rail = (top and net == "VDD") or (not top and net == "VSS")
                if net in PLATES:
                    stacks[net] = (x, lo, hi, top)
                elif rail:
                    if top:
                        d.rect(LI, x - CT / 2, ntap_y0 + 0.05, x + CT / 2, hi)
                    else:
                        d.rect(LI, x - CT / 2, lo, x + CT / 2, ptap_y1 - 0.05)
                else:
                    channel = "top" if top else "bottom"
                    pins[channel].setdefault(net, []).append((x, lo, hi))
            else:
                # gate: poly across the diffusion, endcap on the rail side, pad on the channel side
                pc = gate(d, x, length, y0, y1, top)
                channel = "top" if top else "bottom"
                if net in ("VDD", "VSS"):
                    # a gate tied to a rail: its own short track piece and a jumper to the rail
                    ties.append((channel, net, x, pc - PAD_H / 2, pc + PAD_H / 2))
                else:
                    pins[channel].setdefault(net, []).append((x, pc - PAD_H / 2, pc + PAD_H / 2))
        return xa, xb, y0, y1

    extents = {"P": [], "N": []}
    for name, w, lanes in p_strips:
        extents["P"].append(strip("P", name, w, lanes))
    for name, w, lanes in n_strips:
        extents["N"].append(strip("N", name, w, lanes))

    # implants, well, npc over each row; tap strips and rails
    row_x0, row_x1 = row_layers(d, extents, yn, yp_top, nwell_y0, nwell_y1)
    vss_rail_y = tap_strip(d, row_x0, row_x1, ptap_y0, ptap_y1, PSDM)
    vdd_rail_y = tap_strip(d, row_x0, row_x1, ntap_y0, ntap_y1, NSDM)

    # -------- jumpers: x of each (and of each gate tied to a rail, at the gate's own lane)
    if os.environ.get("PFDCP_SPANS"):
        for (row, name, idx), x in sorted(lane_x.items(), key=lambda kv: kv[1]):
            print(f"lane {row} {name:18s} {idx} {x:7.2f}")
    jump_x = {}
    for net, (row, name, idx) in JUMPERS.items():
        jump_x[net] = lane_x[(row, name, idx)]
    xs = sorted([(n, x) for n, x in jump_x.items()] + [(f"{t[1]} tie", t[2]) for t in ties],
                key=lambda kv: kv[1])
    for (na, xa_), (nb, xb_) in zip(xs, xs[1:]):
        if xb_ - xa_ < JUMP_W + 0.14 - 1e-6:
            raise SystemExit(f"jumpers {na} and {nb} only {xb_ - xa_:.3f} um apart")

    # -------- tracks
    def tracks(channel, table, ys, sign):
        spans = {}
        for net, plist in pins[channel].items():
            xs_ = [p[0] for p in plist]
            if net in jump_x:
                xs_.append(jump_x[net])
            spans[net] = (min(xs_) - TRACK_END, max(xs_) + TRACK_END)
        draw_tracks(d, channel, pins[channel], table, ys, sign, spans,
                    show=bool(os.environ.get("PFDCP_SPANS")))
        return spans

    top_spans = tracks("top", TOP_TRACKS, top_track_y, +1)
    bot_spans = tracks("bottom", BOTTOM_TRACKS, bottom_track_y, -1)

    for net, x in jump_x.items():
        ya, yb = bottom_track_y[BOTTOM_TRACKS[net]], top_track_y[TOP_TRACKS[net]]
        d.rect(M2, x - JUMP_W / 2, ya - JUMP_END, x + JUMP_W / 2, yb + JUMP_END)
        d.square(VIA1, x, ya, 0.15)
        d.square(VIA1, x, yb, 0.15)
    for channel, net, x, lo, hi in ties:
        yp = (lo + hi) / 2
        yr = vss_rail_y if net == "VSS" else vdd_rail_y
        d.square(MCON, x, yp, CT)
        d.rect(LI, x - CT / 2, lo, x + CT / 2, hi)
        d.rect(M1, x - TRACK / 2, yp - 0.2, x + TRACK / 2, yp + 0.2)
        d.square(VIA1, x, yp, 0.15)
        d.square(VIA1, x, yr, 0.15)
        d.rect(M2, x - JUMP_W / 2, min(yp, yr) - JUMP_END, x + JUMP_W / 2, max(yp, yr) + JUMP_END)

    # -------- the MIM capacitor Cp, right of the pump: A on the bottom plate (met3), B on the top
    # plate (capm, reached through a via3 grid from met4). Each plate net leaves its shared diffusion
    # by a via stack in the pad region beside its row (li1, mcon, met1, via1, met2, via2, met3):
    # A's met3 runs straight into the bottom plate; B's stack goes on up (via3) to a met4 strap
    # onto the top plate, its met3 island 1.3 um from the bottom plate.
    def stack(net):
        x, lo, hi, top = stacks[net]
        y = yp_top + PAD_GAP + PAD_H / 2 if top else yn - PAD_GAP - PAD_H / 2
        if top:
            d.rect(LI, x - CT / 2, lo, x + CT / 2, y + CT / 2 + 0.08)
        else:
            d.rect(LI, x - CT / 2, y - CT / 2 - 0.08, x + CT / 2, hi)
        d.square(MCON, x, y, CT)
        d.rect(M1, x - TRACK / 2, y - 0.2, x + TRACK / 2, y + 0.2)
        d.square(VIA1, x, y, 0.15)
        d.square(M2, x, y, 0.4)
        d.square(VIA2, x, y, 0.2)
        d.square(M3, x, y, ISLAND)
        return x, y

    xa, ya = stack("A")
    xb, yb = stack("B")
    plate_x0 = max(xa, xb) + ISLAND / 2 + BOT_PLATE_GAP
    cap_x0 = plate_x0 + CAPM_M3
    cap_y0 = (yn + yp_top) / 2 - CP_L / 2
    plate = (plate_x0, cap_y0 - CAPM_M3, cap_x0 + CP_W + CAPM_M3, cap_y0 + CP_L + CAPM_M3)
    if not plate[1] + 0.3 < yb < ya < plate[3] - 0.3:
        raise SystemExit("the plates' stacks lie outside the plate's height")
    d.rect(CAPM, cap_x0, cap_y0, cap_x0 + CP_W, cap_y0 + CP_L)
    d.rect(M3, *plate)
    d.rect(M3, xa, ya - 0.2, plate_x0 + 0.01, ya + 0.2)        # A: into the bottom plate
    n_v3 = int((CP_W - 2 * 0.14 - V3) // V3_PITCH) + 1
    off = (CP_W - (n_v3 - 1) * V3_PITCH) / 2
    for i in range(n_v3):
        for j in range(n_v3):
            d.square(VIA3, cap_x0 + off + i * V3_PITCH, cap_y0 + off + j * V3_PITCH, V3)
    d.rect(M4, cap_x0, cap_y0, cap_x0 + CP_W, cap_y0 + CP_L)
    d.square(VIA3, xb, yb, V3)                                    # B: up to met4, onto capm
    d.rect(M4, xb - 0.25, yb - 0.25, cap_x0 + 0.5, yb + 0.25)

    # -------- ports: labels on metal in the top cell
    labelled = []

    def label(net, layer_label, layer_pin, x, y):
        d.rect(layer_pin, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        d.text(layer_label, net, x, y)
        labelled.append(net)

    for net in ("REF", "FB", "EN"):
        a, b = top_spans[net]
        label(net, M1_LABEL, M1_PIN, a + 0.15, top_track_y[TOP_TRACKS[net]])
    a, b = top_spans["VCTRL"]
    label("VCTRL", M1_LABEL, M1_PIN, (a + b) / 2, top_track_y[TOP_TRACKS["VCTRL"]])
    label("VDD", M1_LABEL, M1_PIN, row_x0 + 0.3, vdd_rail_y)
    label("VSS", M1_LABEL, M1_PIN, row_x0 + 0.3, vss_rail_y)
    if sorted(labelled) != sorted(PORTS):
        raise SystemExit(f"ports labelled {labelled}, the schematic's are {PORTS}")

    # -------- guard ring: p-tap (tap, psdm, licon, li1, mcon, met1) around everything, on VSS, joined
    # to the VSS rail at its left end
    gx0, gy0, gx1, gy1 = guard_ring(d)
    d.rect(M1, gx0 + RING_W - 0.01, ptap_y0, row_x0 + 0.01, ptap_y1)

    bbox = d.top.bbox()
    d.rect(BOUNDARY, bbox.left * DBU, bbox.bottom * DBU, bbox.right * DBU, bbox.top * DBU)
    return d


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


def main(argv):
    write_outputs(build(), "pll_pfdcp", argv)


if __name__ == "__main__":
    main(sys.argv)
