"""pll_pfdcp layout: the phase detector and the charge-transfer pump of metxpll, drawn with klayout.db.

One script for this block alone (analog/pll_pfdcp.spice is its schematic; the floorplan and its
reasons are in that file's header). Every device is drawn here on the kit's layers at the
schematic's sizes, and every wire is placed by the tables below: nothing is routed automatically.
The layers, the rule dimensions and the drawing primitives (strips, gate lanes, rows' implants, tap
rails, tracks, guard ring, the command line's outputs) are those of layout/strips.py, imported.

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

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from strips import (  # noqa: E402
    LICON, PSDM, NSDM, LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4, CAPM, M1_LABEL, M1_PIN, BOUNDARY,
    LANE, CT, STRIP_GAP, PAD_GAP, PAD_H, TRACK, TRACK_PITCH, TRACK_END, JUMP_W, JUMP_END, FIRST_TRACK,
    NWELL_ENC, TAP_H, ROW_TAP_GAP, WELL_GAP, RING_W, CAPM_M3, V3, V3_PITCH, ISLAND, DBU,
    Drawing, write_outputs, diffusion, gate, row_layers, tap_strip, draw_tracks, guard_ring)

# ---------------------------------------------------------------- the devices (the schematic's, by strip)
# (name, W, terminals, gates): terminals are net names on the terminal lanes, "" for an internal node
# with no contact; gates are (net, L). Left to right; both rows end at the same x (the pump).
P_ROW = [
    ("PBU_PAU", 0.42, ["yU", "", "VDD"], [("rst", 0.15), ("REF", 0.15)]),
    ("PQU", 1.26, ["qbU", "VDD", "qbU"], [("yU", 0.15), ("yU", 0.15)]),
    ("PBD_PAD_PKD_PKD3_PKD2", 0.42, ["yD", "", "VDD", "", "", "qbD"],
     [("rst", 0.15), ("FB", 0.15), ("FB", 0.15), ("aD", 0.15), ("VSS", 0.5)]),
    ("PQD", 1.26, ["qbD", "VDD", "qbD"], [("yD", 0.15), ("yD", 0.15)]),
    ("PR2a_PR1a_PR1b_PR2b", 1.68, ["rst", "", "VDD", "", "rst"],
     [("qbD", 0.15), ("qbU", 0.15), ("qbU", 0.15), ("qbD", 0.15)]),
    ("PR3_PID", 1.26, ["rst", "VDD", "aD"], [("EN", 0.15), ("qbD", 0.15)]),
    ("PD2", 1.68, ["VDD", "tD"], [("aD", 0.15)]),
    ("PTD", 1.8, ["VDD", "DN"], [("tD", 0.15)]),
    ("PHD", 0.84, ["DNB", "VDD"], [("DN", 0.15)]),
    ("PIU", 0.7, ["VDD", "aU"], [("qbU", 0.15)]),
    ("PKU2_PKU3_PKU", 0.42, ["qbU", "", "", "VDD"], [("VSS", 0.5), ("aU", 0.15), ("REF", 0.15)]),
    ("PHU", 0.42, ["UP", "VDD"], [("UPB", 0.15)]),
    ("PTU_S1_S3", 0.42, ["UPB", "VDD", "A", "VCTRL"], [("aU", 0.5), ("UP", 0.15), ("UPB", 0.15)]),
]
N_ROW = [
    ("NCU_NYU_NRU", 1.68, ["qbU", "mqU", "VSS", "yU"], [("REF", 0.15), ("yU", 0.15), ("rst", 0.15)]),
    ("NCD_NYD_NRD", 1.68, ["qbD", "mqD", "VSS", "yD"], [("FB", 0.15), ("yD", 0.15), ("rst", 0.15)]),
    ("NR1_NR2", 0.84, ["mr2", "rst", "mr2"], [("qbU", 0.15), ("qbD", 0.15)]),
    ("NR3_ND2", 1.26, ["mr2", "VSS", "tD"], [("EN", 0.15), ("aD", 0.15)]),
    ("NID", 0.64, ["VSS", "aD"], [("qbD", 0.15)]),
    ("NKD", 0.42, ["mqD", "qbD"], [("aD", 0.15)]),
    ("NKU", 0.42, ["mqU", "qbU"], [("aU", 0.15)]),
    ("NIU", 0.42, ["aU", "VSS"], [("qbU", 0.25)]),
    ("NTU", 1.68, ["VSS", "UPB"], [("aU", 0.18)]),
    ("NHU", 0.42, ["VSS", "UP"], [("UPB", 0.15)]),
    ("NHD", 1.0, ["VSS", "DNB"], [("DN", 0.15)]),
    ("NTDa_NTDb_S2_S4", 0.42, ["DN", "", "VSS", "B", "VCTRL"],
     [("tD", 0.4), ("tD", 0.4), ("DNB", 0.15), ("DN", 0.15)]),
]

# ---------------------------------------------------------------- wiring by hand
# Track of each net in each channel (0 = nearest its row). Nets on one track must not overlap in x
# (checked below).
TOP_TRACKS = {"yU": 0, "qbD": 0, "DN": 0, "aU": 0, "VCTRL": 0,
              "rst": 1, "tD": 1, "DNB": 1, "UP": 1,
              "REF": 2, "UPB": 2,
              "qbU": 3,
              "yD": 4, "EN": 4,
              "FB": 5,
              "aD": 6}
BOTTOM_TRACKS = {"qbU": 0, "UPB": 0, "VCTRL": 0,
                 "REF": 1, "yU": 1, "FB": 1, "yD": 1, "mr2": 1, "aD": 1, "DN": 1,
                 "mqU": 2, "DNB": 2,
                 "rst": 3, "EN": 3, "tD": 3,
                 "qbD": 4, "aU": 4, "UP": 4,
                 "mqD": 5}
# Jumpers (met2, top track to bottom track, or to a rail): at the x of a pin, (row, strip, lane).
JUMPERS = {
    "REF": ("N", "NCU_NYU_NRU", 1), "yU": ("N", "NCU_NYU_NRU", 3), "qbU": ("N", "NCU_NYU_NRU", 0),
    "FB": ("N", "NCD_NYD_NRD", 1), "yD": ("N", "NCD_NYD_NRD", 6),
    "qbD": ("P", "PBD_PAD_PKD_PKD3_PKD2", 10), "rst": ("P", "PR2a_PR1a_PR1b_PR2b", 0),
    "EN": ("N", "NR3_ND2", 1), "tD": ("N", "NR3_ND2", 4), "aD": ("N", "NID", 2),
    "DN": ("P", "PTD", 2), "aU": ("P", "PIU", 2), "UP": ("P", "PHU", 0),
    "UPB": ("P", "PTU_S1_S3", 0), "DNB": ("P", "PHD", 0),
    "VCTRL": ("N", "NTDa_NTDb_S2_S4", 8),
}
PORTS = ["REF", "FB", "EN", "VCTRL", "VDD", "VSS"]

# ---------------------------------------------------------------- the MIM capacitor Cp
CP_W = CP_L = 7.0    # cap_mim_m3_1 w = l = 7 (the schematic's)
BOT_PLATE_GAP = 1.3  # bottom plate to any other met3 (1.2)
# The plates' nets and their plates: A on the bottom plate (met3, facing the substrate), B on the
# top plate (capm, from met4). Each reaches its plate by a via stack at its own lane, just outside
# its diffusion: no track.
PLATES = {"A": "bottom", "B": "top"}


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
    d = Drawing("pll_pfdcp")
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


def main(argv):
    write_outputs(build(), "pll_pfdcp", argv)


if __name__ == "__main__":
    main(sys.argv)
