"""pll_vco layout: the oscillator of metxpll (three-stage ring, its band bank, its output stage),
drawn with klayout.db.

One script for this block alone (analog/pll_vco.spice is its schematic; its sizes and their reasons
are in that file's header). Every device is drawn here on the kit's layers at the schematic's sizes
and every wire is placed by the tables below: nothing is routed automatically. The layers, the rule
dimensions, the drawing object, the strips' diffusions and gate lanes, the rows' implants, the tap
rails, the track drawing, the guard ring and the picture are the shared primitives of
layout/strips.py, imported.

  python3 layout/pll_vco.py [GDS] [PNG]
writes the GDS (default build/gds/pll_vco.gds, never committed) and, when a PNG path is given, a
picture of the layout (docs/plots/pll_vco_layout.png).

Floorplan (x to the right, y up; um):

  band bank       the nine capacitors (sixteen MIMs), one column for each ring node over that
                  node's switches, the largest at the bottom (A's CB5, CB3, CB0 left of the ring's
                  core, C's CB7, CB8, CB2 and B's CB6, CB4, CB1 right of it), each plate left of its
                  own riser so that the risers of the capacitors above it pass beside it; the ring
                  node on the top plates (capm, from met4, joined by a met4 strap, carried sideways
                  to the plates it misses, down to one via stack onto the node's top track), the
                  switch node on the bottom plate (met3), reached on a met3 tab below the plate by
                  the riser from its switches; the MIMs of one capacitor stacked on one bottom plate
  top channel     met1 tracks of the P row's nets (TOP_TRACKS)
  P row           pfet strips in one nwell, gates contacted above them
  VDD rail        n-tap strip under met1, inside the nwell
  VSS rail        p-tap strip under met1
  N row           nfet strips, gates contacted below them; the native 3.3 V nfets (MNV) among them,
                  in their own thick-oxide islands (hvi, hvntm, lvtn and the native marker)
  bottom channel  met1 tracks of the N row's nets (BOTTOM_TRACKS)
  resistors       the three res_high_po (XRN) standing along y under the starvers
  a p-tap guard ring around it all, on VSS

The ring's core is the three stages side by side, pull-ups over pull-downs (MIP1..3 over MIN1..3),
so that each ring node's wire runs only from its stage to the next one's gates and to its own
switches: A's switches left of the core, the output stage (B -> o1 -> OUT), C's and B's switches
right of it; the starvers (MEN1, MSV, MNV, XRN) left, on their own nets. A ring node's wire is a
track in each channel and one met2 jumper between them at its stage's nfet drain; in each channel
the three nodes' tracks are made as long as the longest. Each tie pfet MBT stands right above its
switch MBS, their bottom-plate lanes at one x, where one met2 riser joins the two and goes on up to
the capacitor's tab (design note on the drawn oscillator's drawings: why, and the floorplans
before this one).

A strip is one diffusion crossed by gates, its terminals on lanes 0.40 um apart, as in pll_pfdcp: a
terminal lane holds a licon column and a li1 stub to its track or rail, a gate lane the gate's poly,
its contact just outside the diffusion and a li1 stub to its track. The script stops, writing
nothing, where two tracks on one channel line overlap, two met2 wires come closer than met2 allows,
a net has a pin with no track, or a port is left unlabelled. VCO_SPANS=1 in the environment prints
each channel's track spans (for choosing the track tables).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from strips import (  # noqa: E402
    POLY, LICON, NPC, NSDM, PSDM, LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4, CAPM, M1_LABEL, M1_PIN,
    BOUNDARY, LANE, CT, STRIP_GAP, PAD_H, TRACK, TRACK_PITCH, TRACK_END, JUMP_W, JUMP_END,
    FIRST_TRACK, NWELL_ENC, TAP_H, ROW_TAP_GAP, WELL_GAP, RING_W, CAPM_M3, V3, V3_PITCH, ISLAND, DBU,
    Drawing, write_outputs, diffusion, gate, row_layers, tap_strip, draw_tracks, guard_ring)

# ---------------------------------------------------------------- layers this block adds
HVI, HVNTM, LVTN, LVID = (75, 20), (125, 20), (125, 44), (81, 60)   # thick oxide, its n tip implant,
                                                                     # low-Vt implant, native marker
RPM, POLYRES = (86, 20), (66, 13)                                    # high-res poly implant, resistor id

# ---------------------------------------------------------------- rule-derived dimensions (um)
NATIVE_GAP = 1.40    # a native strip's end lanes to its neighbours': its hvi island (0.185 beyond the
                     # diffusion) 0.93 from the thin diffusion beside it
HV_ENC = 0.185       # hvi and hvntm beyond the native's diffusion (as the kit's own native device)
LVTN_ENC = 0.18      # lvtn beyond the native's gate
LVID_ENC = 0.10      # native marker beyond the native's gate
STACK_GAP = 2.30     # capm to capm of capacitors stacked in a column: the upper plate's tab (0.84 below
                     # its capm) 1.46 from the lower capm (Magic capm.11, 1.34)
CAPM_GAP = 0.84      # capm to capm of the plates of one capacitor on its one bottom plate (capm.2a)
TAB = 0.60           # met3 tab below a bottom plate, its via2 0.5 um below capm (0.1 from it at least)
NODE_DROP = 1.70     # capm's lower edge to the node's via3 island's centre: the island 1.45 from capm
BANK_GAP = 0.50      # top channel's outermost track to the node islands' centres
RES_GAP = 0.55       # bottom channel's outermost track to the resistor row's rpm

# ---------------------------------------------------------------- the devices (the schematic's, by row)
# (name, W, terminals, gates, kind): terminals are net names on the terminal lanes; gates are (net, L);
# kind "n", "p", or "nvt" for the native 3.3 V nfet. Fingered devices (MIP, MIN, MEN1) are the
# schematic's total width over their fingers; strips named X_Y hold two devices sharing a terminal.
# Left to right; ("align", STRIP) puts the next P strip's first lane above N strip STRIP's.
#
# The ring's core is the three stages side by side, pull-ups above pull-downs (MIP1..3 over
# MIN1..3), so that each node's wire runs only from its stage to the next one's gates and to its own
# capacitors' switches: A's switches left of the core, C's right of it, B's right of C's, the output
# stage last (B drives it). The starvers (MSV, MNV, MEN1, XRN) sit left of A's switches, on their own
# nets (sn1..3, se1), which carry no ring node.
N_ROW = [
    ("MEN1", 2.0, ["VSS", "se1", "VSS", "se1"], [("EN", 0.15)] * 3, "n"),
    ("MSV1", 1.03, ["se1", "sn1"], [("VCTRL", 0.5)], "n"),
    ("MNV1", 1.255, ["se1", "sn1"], [("VCTRL", 0.5)], "nvt"),
    ("MNV2_MNV3", 1.255, ["sn2", "VSS", "sn3"], [("VCTRL", 0.5), ("VCTRL", 0.5)], "nvt"),
    ("MSV2_MSV3", 1.03, ["sn2", "VSS", "sn3"], [("VCTRL", 0.5), ("VCTRL", 0.5)], "n"),
    ("MBS5", 2.08, ["cb5", "VSS"], [("B4", 0.15)], "n"),
    ("MBS3", 1.0, ["cb3", "VSS"], [("B3", 0.15)], "n"),
    ("MBS0", 0.55, ["cb0", "VSS"], [("B0", 0.15)], "n"),
    ("MIN1", 1.7, ["sn1", "A", "sn1"], [("C", 0.15), ("C", 0.15)], "n"),
    ("MIN2", 1.7, ["sn2", "B", "sn2"], [("A", 0.15), ("A", 0.15)], "n"),
    ("MIN3", 1.7, ["sn3", "C", "sn3"], [("B", 0.15), ("B", 0.15)], "n"),
    ("MO1N", 0.84, ["VSS", "o1"], [("B", 0.15)], "n"),
    ("MO2N", 1.0, ["VSS", "OUT"], [("o1", 0.15)], "n"),
    ("MBS7", 2.08, ["cb7", "VSS"], [("B4", 0.15)], "n"),
    ("MBS8", 1.0, ["cb8", "VSS"], [("B3", 0.15)], "n"),
    ("MBS2", 1.56, ["cb2", "VSS"], [("B2", 0.15)], "n"),
    ("gap", 2.8),
    ("MBS6", 2.08, ["cb6", "VSS"], [("B4", 0.15)], "n"),
    ("MBS4", 1.0, ["cb4", "VSS"], [("B3", 0.15)], "n"),
    ("MBS1", 0.78, ["cb1", "VSS"], [("B1", 0.15)], "n"),
]
# Each tie pfet MBT stands right above its switch MBS, their bottom-plate lanes (0) at one x, where a
# single met2 riser joins the two and goes on up to the capacitor's plate.
P_ROW = [
    ("align", "MBS5", -1.4),
    ("MAUP", 0.42, ["VDD", "A"], [("EN", 0.15)], "p"),
    ("align", "MBS5"), ("MBT5", 0.42, ["cb5", "A"], [("B4", 0.15)], "p"),
    ("align", "MBS3"), ("MBT3", 0.42, ["cb3", "A"], [("B3", 0.15)], "p"),
    ("align", "MBS0"), ("MBT0", 0.42, ["cb0", "A"], [("B0", 0.15)], "p"),
    ("align", "MIN1"),
    ("MIP1", 2.6, ["VDD", "A", "VDD"], [("C", 0.15), ("C", 0.15)], "p"),
    ("MIP2", 2.6, ["VDD", "B", "VDD"], [("A", 0.15), ("A", 0.15)], "p"),
    ("MIP3", 2.6, ["VDD", "C", "VDD"], [("B", 0.15), ("B", 0.15)], "p"),
    ("align", "MO1N"),
    ("MO1P", 0.84, ["VDD", "o1"], [("B", 0.15)], "p"),
    ("MO2P", 2.0, ["VDD", "OUT"], [("o1", 0.15)], "p"),
    ("align", "MBS7"), ("MBT7", 0.42, ["cb7", "C"], [("B4", 0.15)], "p"),
    ("align", "MBS8"), ("MBT8", 0.42, ["cb8", "C"], [("B3", 0.15)], "p"),
    ("align", "MBS2"), ("MBT2", 0.42, ["cb2", "C"], [("B2", 0.15)], "p"),
    ("align", "MBS6"), ("MBT6", 0.42, ["cb6", "B"], [("B4", 0.15)], "p"),
    ("align", "MBS4"), ("MBT4", 0.42, ["cb4", "B"], [("B3", 0.15)], "p"),
    ("align", "MBS1"), ("MBT1", 0.42, ["cb1", "B"], [("B1", 0.15)], "p"),
]

# The pull-down resistors, res_high_po 0.35 x 1.26 um, standing along y under the starvers: (name,
# N strip it stands under, top end's net, bottom end's net). The top end reaches its bottom-channel
# track by a met2 riser; a VSS end goes straight down to the guard ring on met1, another net's by a
# second riser beside the resistor.
RESISTORS = [("XRN1", "MSV1", "sn1", "se1"), ("XRN2", "MNV2_MNV3", "sn2", "VSS"),
             ("XRN3", "MSV2_MSV3", "sn3", "VSS")]
RES_W, RES_L = 0.35, 1.23

# The band bank: one column of capacitors for each ring node, over that node's switches, the largest
# at the bottom: (node, [(name, bottom plate's net, side, plates)]); sides on the 5 nm grid (the
# schematic's w = l), plates the capm squares of one capacitor, stacked in y CAPM_GAP apart on its
# one bottom plate (the schematic's parallel MIMs of that switch). Each bottom plate's tab hangs below
# it at its switches' riser; the column's top plates are joined by a met4 strap, which comes down to
# one via stack onto the node's top track below the column.
CAPS = [("A", [("XCB5", "cb5", 2.57, 3), ("XCB3", "cb3", 3.28, 1), ("XCB0", "cb0", 2.095, 1)]),
        ("C", [("XCB7", "cb7", 2.57, 3), ("XCB8", "cb8", 3.28, 1), ("XCB2", "cb2", 2.87, 2)]),
        ("B", [("XCB6", "cb6", 2.57, 3), ("XCB4", "cb4", 3.28, 1), ("XCB1", "cb1", 2.92, 1)])]
RING_NODES = ("A", "B", "C")

# ---------------------------------------------------------------- wiring by hand
# Track of each net in each channel (0 = nearest its row). Nets on one track must not overlap in x.
# The ring nodes take the three tracks nearest each row; the bottom plates' nets have only a short
# piece of track each, where their riser passes.
TOP_TRACKS = {"A": 0, "B": 1, "C": 2,
              "cb5": 3, "cb3": 3, "cb0": 3, "o1": 3, "cb7": 3, "cb2": 3, "cb8": 3, "cb6": 3, "cb4": 3,
              "cb1": 3,
              "EN": 4, "OUT": 4, "B2": 4, "B1": 4,
              "B4": 5,
              "B3": 6,
              "B0": 7}
BOTTOM_TRACKS = {"A": 0, "B": 1, "C": 2,
                 "EN": 3, "VCTRL": 3, "cb5": 3, "cb3": 3, "cb0": 3, "o1": 3, "cb7": 3, "cb2": 3,
                 "cb8": 3, "cb6": 3, "cb4": 3, "cb1": 3,
                 "se1": 4, "sn2": 4, "OUT": 4, "B2": 4, "B1": 4,
                 "sn1": 5,
                 "sn3": 6,
                 "B4": 7,
                 "B3": 8,
                 "B0": 9}
# Jumpers (met2, bottom track to top track): at the x of a lane, (row, strip, lane index): each ring
# node at its stage's nfet drain, each switch node at its nfet switch's drain, B4, B3 and B0 at
# MEN1's lanes at the cell's left end (away from every riser: a jumper beside a riser hangs 1.1 fF
# of wiring on that plate's node while the bit is out), B2 and B1 at their switches' VSS lanes, with
# no other bit's riser beside them, EN at MEN1's last gate, o1 and OUT at their output nfets'
# drains.
JUMPERS = {"A": ("N", "MIN1", 2), "B": ("N", "MIN2", 2), "C": ("N", "MIN3", 2),
           "cb5": ("N", "MBS5", 0), "cb3": ("N", "MBS3", 0), "cb0": ("N", "MBS0", 0),
           "cb7": ("N", "MBS7", 0), "cb2": ("N", "MBS2", 0), "cb8": ("N", "MBS8", 0),
           "cb6": ("N", "MBS6", 0),
           "cb4": ("N", "MBS4", 0), "cb1": ("N", "MBS1", 0),
           "B4": ("N", "MEN1", 0), "B3": ("N", "MEN1", 2), "B0": ("N", "MEN1", 4),
           "B2": ("N", "MBS2", 2), "B1": ("N", "MBS1", 2),
           "EN": ("N", "MEN1", 5), "o1": ("N", "MO1N", 2), "OUT": ("N", "MO2N", 2)}
PORTS = ["VCTRL", "B4", "B3", "B2", "B1", "B0", "EN", "OUT", "VDD", "VSS"]


def snap(v):
    return round(v / 0.005) * 0.005


class Layout:
    def __init__(self):
        self.d = Drawing("pll_vco")
        self.pins = {"top": {}, "bottom": {}}   # net -> [(x, lo, hi)] stubs ending on that channel
        self.lane_x = {}
        self.met2 = []                          # (x0, y0, x1, y1, what) of every vertical met2 wire
        self.extra = {"top": {}, "bottom": {}}  # net -> [x] where a riser or drop lands on a track

    def rect(self, layer, x0, y0, x1, y1):
        self.d.rect(layer, x0, y0, x1, y1)

    def m2_wire(self, x, ya, yb, what):
        lo, hi = min(ya, yb) - JUMP_END, max(ya, yb) + JUMP_END
        self.rect(M2, x - JUMP_W / 2, lo, x + JUMP_W / 2, hi)
        self.met2.append((x - JUMP_W / 2, lo, x + JUMP_W / 2, hi, what))


def place(strips, x0, first_lanes):
    """Strips placed left to right from x0 (the first lane's centre); a native strip keeps NATIVE_GAP
    from its thin neighbours, an entry ("align", STRIP[, DX]) puts the next strip's first lane at the
    x of STRIP's (in first_lanes, the other row's) plus DX, and ("gap", DX) widens the next gap by
    DX. Returns [(name, W, kind, lanes)], lanes = [(x, kind, net, L)], and the last lane's x."""
    out = []
    x = x0
    prev_kind = None
    align = None
    gap = 0.0
    for entry in strips:
        if entry[0] == "align":
            align = first_lanes[entry[1]] + (entry[2] if len(entry) > 2 else 0.0)
            continue
        if entry[0] == "gap":
            gap += entry[1]
            continue
        name, w, terms, gates, kind = entry
        if align is not None:
            if align < x + STRIP_GAP - 1e-6:
                raise SystemExit(f"{name}: aligned at {align:.2f}, which overlaps the strip before it")
            x, align = align, None
        elif prev_kind is not None:
            x += NATIVE_GAP if (kind == "nvt") != (prev_kind == "nvt") else STRIP_GAP
            x, gap = x + gap, 0.0
        n = len(terms) + len(gates)
        lanes = []
        for k in range(n):
            xk = x + k * LANE
            if k % 2 == 0:
                lanes.append((xk, "t", terms[k // 2], None))
            else:
                lanes.append((xk, "g",) + gates[k // 2])
        out.append((name, w, kind, lanes))
        x += (n - 1) * LANE
        prev_kind = kind
    return out, x


def build():
    L = Layout()
    d = L.d
    # -------- horizontal plan: the N row from x = 0, the P row aligned to it
    placed = {}
    placed["N"], _ = place(N_ROW, 0.0, {})
    first_lanes = {st[0]: st[3][0][0] for st in placed["N"]}
    placed["P"], _ = place(P_ROW, 0.0, first_lanes)

    # -------- vertical plan
    wp = max(s[1] for s in placed["P"])
    wn = max(s[1] for s in placed["N"])
    n_bot = max(BOTTOM_TRACKS.values()) + 1
    n_top = max(TOP_TRACKS.values()) + 1
    yn = FIRST_TRACK + (n_bot - 1) * TRACK_PITCH
    bottom_track_y = {k: yn - FIRST_TRACK - k * TRACK_PITCH for k in range(n_bot)}
    ptap_y0 = yn + wn + ROW_TAP_GAP
    ptap_y1 = ptap_y0 + TAP_H
    nwell_y0 = ptap_y1 + WELL_GAP
    ntap_y0 = nwell_y0 + NWELL_ENC
    ntap_y1 = ntap_y0 + TAP_H
    yp_top = ntap_y1 + ROW_TAP_GAP + wp
    top_track_y = {k: yp_top + FIRST_TRACK + k * TRACK_PITCH for k in range(n_top)}
    nwell_y1 = yp_top + NWELL_ENC

    # -------- strips
    def strip(row, name, w, kind, lanes):
        top = row == "P"
        y0, y1 = (yp_top - w, yp_top) if top else (yn, yn + w)
        xa, xb, ct_ys = diffusion(d, lanes, y0, y1, w, grid=snap)
        channel = "top" if top else "bottom"
        for idx, (x, lk, net, length) in enumerate(lanes):
            L.lane_x[(row, name, idx)] = x
            if lk == "t":
                for yy in ct_ys:
                    d.square(LICON, x, yy, CT)
                lo, hi = ct_ys[0] - CT / 2 - 0.08, ct_ys[-1] + CT / 2 + 0.08
                if top and net == "VDD":
                    d.rect(LI, x - CT / 2, ntap_y0 + 0.05, x + CT / 2, hi)
                elif not top and net == "VSS":
                    d.rect(LI, x - CT / 2, lo, x + CT / 2, ptap_y1 - 0.05)
                else:
                    L.pins[channel].setdefault(net, []).append((x, lo, hi))
            else:
                pc = gate(d, x, length, y0, y1, top)
                L.pins[channel].setdefault(net, []).append((x, pc - PAD_H / 2, pc + PAD_H / 2))
        if kind == "nvt":
            # the native's thick-oxide island, as the kit's own device draws it: hvi and hvntm over
            # the diffusion, lvtn and the native marker over each gate
            d.rect(HVI, xa - HV_ENC, y0 - HV_ENC, xb + HV_ENC, y1 + HV_ENC)
            d.rect(HVNTM, xa - HV_ENC, y0 - HV_ENC, xb + HV_ENC, y1 + HV_ENC)
            for x, lk, net, length in lanes:
                if lk == "g":
                    d.rect(LVTN, x - length / 2 - LVTN_ENC, y0 - LVTN_ENC, x + length / 2 + LVTN_ENC, y1 + LVTN_ENC)
                    d.rect(LVID, x - length / 2 - LVID_ENC, y0 - LVID_ENC, x + length / 2 + LVID_ENC, y1 + LVID_ENC)
        return xa, xb, y0, y1

    extents = {"P": [], "N": []}
    for row in ("P", "N"):
        for name, w, kind, lanes in placed[row]:
            extents[row].append(strip(row, name, w, kind, lanes))

    row_x0, row_x1 = row_layers(d, extents, yn, yp_top, nwell_y0, nwell_y1)
    vss_rail_y = tap_strip(d, row_x0, row_x1, ptap_y0, ptap_y1, PSDM)
    vdd_rail_y = tap_strip(d, row_x0, row_x1, ntap_y0, ntap_y1, NSDM)

    jump_x = {net: L.lane_x[key] for net, key in JUMPERS.items()}

    # -------- the resistors, standing below the bottom channel, drawn as the kit's own res_high_po
    # (poly 0.35 wide, 2.0 um contact slots at each end, rpm, psdm and npc over it, poly.res
    # marking the body between the slots)
    body = RES_L / 2
    res_top = bottom_track_y[n_bot - 1] - TRACK / 2 - RES_GAP
    res_y = res_top - 3.605                       # the resistor's centre: rpm 3.605 beyond it
    L.res_vss = []
    for name, under, top_net, bot_net in RESISTORS:
        lanes = next(st[3] for st in placed["N"] if st[0] == under)
        xc = snap((lanes[0][0] + lanes[-1][0]) / 2)
        d.rect(POLY, xc - RES_W / 2, res_y - body - 2.08, xc + RES_W / 2, res_y + body + 2.08)
        d.rect(POLYRES, xc - RES_W / 2, res_y - body, xc + RES_W / 2, res_y + body)
        d.rect(PSDM, xc - 0.285, res_y - body - 2.19, xc + 0.285, res_y + body + 2.19)
        d.rect(RPM, xc - 0.635, res_y - body - 2.28, xc + 0.635, res_y + body + 2.28)
        d.rect(NPC, xc - 0.27, res_y - body - 2.175, xc + 0.27, res_y + body + 2.175)
        for sign, net in ((+1, top_net), (-1, bot_net)):
            c0, c1 = res_y + sign * body, res_y + sign * (body + 2.0)
            d.rect(LICON, xc - 0.095, c0, xc + 0.095, c1)
            d.rect(LI, xc - RES_W / 2, res_y + sign * (body - 0.08), xc + RES_W / 2, res_y + sign * (body + 2.08))
            for m in range(6):
                d.square(MCON, xc, res_y + sign * (body + 0.095 + m * 0.36), CT)
            d.rect(M1, xc - 0.16, res_y + sign * (body - 0.055), xc + 0.16, res_y + sign * (body + 2.05))
            yr = snap(res_y + sign * (body + 1.0))
            if net == "VSS":
                L.res_vss.append((xc, res_y - body - 2.05))
                continue
            xr = xc
            if sign < 0:
                # the bottom end's riser beside the resistor, clear of the top end's
                xr = snap(xc + 0.7)
                d.rect(M1, xc - 0.16, yr - 0.16, xr + 0.16, yr + 0.16)
            d.square(VIA1, xr, yr, 0.15)
            L.m2_wire(xr, yr, bottom_track_y[BOTTOM_TRACKS[net]], f"{name} {net}")
            d.square(VIA1, xr, bottom_track_y[BOTTOM_TRACKS[net]], 0.15)
            L.extra["bottom"].setdefault(net, []).append(xr)

    # -------- the band bank, above the top channel
    def free_x(want, lo, hi):
        """The x on the 5 nm grid in [lo, hi] nearest want where a met2 drop with its 0.4 um pad keeps
        0.14 um from every jumper and every earlier drop."""
        taken = list(jump_x.values()) + [(w[0] + w[2]) / 2 for w in L.met2]
        xs_ = [snap(lo + 0.005 * i) for i in range(int((hi - lo) / 0.005) + 1)]
        ok = [x for x in xs_ if all(abs(x - t) >= 0.2 + JUMP_W / 2 + 0.14 for t in taken)]
        if not ok:
            raise SystemExit(f"no room for a met2 drop between {lo:.2f} and {hi:.2f}")
        return min(ok, key=lambda x: abs(x - want))

    top_y = top_track_y[n_top - 1]
    island_y = top_y + BANK_GAP
    cap_y0 = island_y + NODE_DROP
    riser_top = {}
    for node, column in CAPS:
        y = cap_y0
        spans = []
        for idx, (name, plate, side, n_plates) in enumerate(column):
            tx = jump_x[plate]
            # right edge 0.3 um beyond its own riser, so that the plate stays clear of the risers of
            # the capacitors above it in the column, which stand to its right
            cx1 = snap(tx + 0.3)
            cx0 = cx1 - side
            for _, upper, _, _ in column[idx + 1:]:
                if jump_x[upper] < cx1 + 0.5 + 1e-6:
                    raise SystemExit(f"{name}: the riser of {upper} at {jump_x[upper]:.2f} passes under it")
            # the capacitor's plates (capm squares) stacked in y on one bottom plate, each under its own
            # met4 with a via3 grid
            top = y + n_plates * side + (n_plates - 1) * CAPM_GAP
            for k in range(n_plates):
                yk = y + k * (side + CAPM_GAP)
                d.rect(CAPM, cx0, yk, cx1, yk + side)
                d.rect(M4, cx0, yk, cx1, yk + side)
                n_v3 = int((side - 2 * 0.14 - V3) // V3_PITCH) + 1
                off = snap((side - (n_v3 - 1) * V3_PITCH) / 2)
                for i in range(n_v3):
                    for j in range(n_v3):
                        d.square(VIA3, cx0 + off + i * V3_PITCH, yk + off + j * V3_PITCH, V3)
            d.rect(M3, cx0 - CAPM_M3, y - CAPM_M3, cx1 + CAPM_M3, top + CAPM_M3)
            # the bottom plate's tab, at its switches' riser, which ends on the tab's via2
            d.rect(M3, tx - TAB / 2, y - 0.5 - TAB / 2, tx + TAB / 2, y)
            d.square(VIA2, tx, y - 0.5, 0.2)
            d.square(M2, tx, y - 0.5, 0.4)
            riser_top[plate] = y - 0.5
            spans.append((cx0, cx1, y, top))
            y = top + STACK_GAP
        # the column's top plates joined by a met4 strap at the bottom capacitor's centre, carried
        # sideways over the whole height of each capacitor it misses; one stack down from its foot
        # (at the nearest x clear of the risers) to the node's top track
        sx = snap((spans[0][0] + spans[0][1]) / 2)
        for cx0, cx1, yb, yt in spans:
            if not cx0 + 0.25 <= sx <= cx1 - 0.25:
                d.rect(M4, min(sx - 0.25, cx0), yb, max(sx + 0.25, cx1), yt)
        spans_x = [(c[0], c[1]) for c in spans]
        nx = free_x(sx, min(c[0] for c in spans_x) - 3.0, max(c[1] for c in spans_x) + 3.0)
        d.rect(M4, sx - 0.25, island_y - 0.25, sx + 0.25, y - STACK_GAP)
        d.rect(M4, min(sx, nx) - 0.25, island_y - 0.25, max(sx, nx) + 0.25, island_y + 0.25)
        d.square(VIA3, nx, island_y, V3)
        d.square(M3, nx, island_y, ISLAND)
        d.square(VIA2, nx, island_y, 0.2)
        d.square(M2, nx, island_y, 0.4)
        L.m2_wire(nx, island_y, top_track_y[TOP_TRACKS[node]], f"{node} top plates")
        d.square(VIA1, nx, top_track_y[TOP_TRACKS[node]], 0.15)
        L.extra["top"].setdefault(node, []).append(nx)

    # -------- tracks; in each channel the ring nodes' three tracks are made as long as the longest
    # (the shorter ones carried on beyond their last pin, right or left where the cell ends)
    node_len = {}
    for ch in ("top", "bottom"):
        lens = []
        for node in RING_NODES:
            xs_ = [p[0] for p in L.pins[ch].get(node, [])] + L.extra[ch].get(node, [])
            if node in jump_x:
                xs_.append(jump_x[node])
            lens.append(max(xs_) - min(xs_))
        node_len[ch] = max(lens)
    cell_x1 = max(e[1] for e in extents["N"] + extents["P"])

    def tracks(channel, table, ys, sign):
        spans = {}
        for net, plist in L.pins[channel].items():
            xs_ = [p[0] for p in plist] + L.extra[channel].get(net, [])
            if net in jump_x:
                xs_.append(jump_x[net])
            spans[net] = (min(xs_) - TRACK_END, max(xs_) + TRACK_END)
            if net in RING_NODES:
                a, b = spans[net]
                short = node_len[channel] + 2 * TRACK_END - (b - a)
                right = min(short, cell_x1 - b)
                spans[net] = (a - (short - right), b + right)
        draw_tracks(d, channel, L.pins[channel], table, ys, sign, spans,
                    show=bool(os.environ.get("VCO_SPANS")))
        return spans

    top_spans = tracks("top", TOP_TRACKS, top_track_y, +1)
    bot_spans = tracks("bottom", BOTTOM_TRACKS, bottom_track_y, -1)

    for net, x in jump_x.items():
        ya, yb = bottom_track_y[BOTTOM_TRACKS[net]], top_track_y[TOP_TRACKS[net]]
        L.m2_wire(x, ya, riser_top.get(net, yb), f"{net} jumper")
        d.square(VIA1, x, ya, 0.15)
        d.square(VIA1, x, yb, 0.15)

    # met2 wires: none closer than 0.14 um to another
    for i, (a0, b0, a1, b1, wa) in enumerate(L.met2):
        for c0, e0, c1, e1, wb in L.met2[i + 1:]:
            if c0 < a1 + 0.14 - 1e-6 and a0 < c1 + 0.14 - 1e-6 and e0 < b1 + 0.14 - 1e-6 and b0 < e1 + 0.14 - 1e-6:
                raise SystemExit(f"met2 wires {wa} and {wb} too close")

    # -------- ports: labels on metal in the top cell
    labelled = []

    def label(net, x, y):
        d.rect(M1_PIN, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        d.text(M1_LABEL, net, x, y)
        labelled.append(net)

    for net in ("VCTRL", "B4", "B3", "B2", "B1", "B0", "EN", "OUT"):
        a, b = bot_spans[net]
        label(net, a + 0.15, bottom_track_y[BOTTOM_TRACKS[net]])
    label("VDD", row_x0 + 0.3, vdd_rail_y)
    label("VSS", row_x0 + 0.3, vss_rail_y)
    if sorted(labelled) != sorted(PORTS):
        raise SystemExit(f"ports labelled {labelled}, the schematic's are {PORTS}")

    # -------- guard ring: p-tap around everything, on VSS, joined to the VSS rail at its left end and
    # to the resistors' VSS ends below them
    gx0, gy0, gx1, gy1 = guard_ring(d)
    d.rect(M1, gx0 + RING_W - 0.01, ptap_y0, row_x0 + 0.01, ptap_y1)
    for xr, yr in L.res_vss:
        d.rect(M1, xr - 0.3, gy0 + RING_W - 0.01, xr + 0.3, yr)

    bbox = d.top.bbox()
    d.rect(BOUNDARY, bbox.left * DBU, bbox.bottom * DBU, bbox.right * DBU, bbox.top * DBU)
    return d


def main(argv):
    write_outputs(build(), "pll_vco", argv)


if __name__ == "__main__":
    main(sys.argv)
