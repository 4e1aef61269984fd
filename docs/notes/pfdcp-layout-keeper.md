# Drawing the keeper into pll_pfdcp

Block: pll_pfdcp (layout/pll_pfdcp.py), once the schematic had the keeper (PK3, gate aU or aD, in
each flip-flop's pull-up; NK, gate aU or aD, beside NC) and aU's pfet at 0.82 um. Figures are from
the extracted block (`signoff extract signoff/pll_pfdcp.toml pll_pfdcp`, capacitance only) and the
pfdcp bench on it with nominal devices (`signoff sim signoff/metxpll.toml pfdcp --corner tt,ss,ff
--samples 0`, the row static_phase_error_corners: 0.3, 0.9, 1.5 V at -40 and 85 C).

## The keeper in the flip-flops' strips pulled every zero up
- Seen: the first attempt put PKU3 and PKD3 into the flip-flops' pull-up strips and NKU and NKD
  beside NCU and NCD, aU reaching them on a bottom track from NIU and a second jumper at the up
  flip-flop, aD on its top track and a second jumper at the down one. aU's wiring rose from 3.7 to
  8.8 fF and aD's from 4.9 to 8.6 fF, and every zero moved up, by about +23 ps at 0.3 V, +45 at
  0.9 V and +60 or more at 1.5 V (ss 85 C 0.3 V -106.3 ps against -129.5 before the keeper; tt
  -40 C 1.5 V +149.8 against +89.7); at ss -40 C 1.5 V the zero left the bench's +-200 ps search
  (an error, no figure).
- Cause: aU comes from the weakest inverter of the up side and times S3; the up flip-flop is at the
  far left of the rows, 15 to 19 um from that inverter, so the keeper's two gates pulled a long
  track and a jumper onto aU. The zeros' sensitivity to each net, measured on that attempt's
  extraction with 1 fF from the net to VSS added (a scratch configuration under build/ with
  `extracted` set; ps per fF at ss -40 C 0.3 V / ss -40 C 0.9 V / ss 85 C 0.3 V / ss 85 C 0.9 V /
  tt -40 C 1.5 V):
  aU +10.1 +13.7 +7.0 +8.2 +11.4; UPB +11.2 +13.2 +9.0 +10.7 +11.3; UP +5.4 +12.4 -3.1 +7.4 +20.0;
  qbU +4.2 +5.7 +4.9 +6.7 +5.5; aD +3.4 +2.1 +3.2 +3.9 +4.1; DNB +2.9 +1.3 +3.0 +2.1 +3.4;
  qbD -3.8 -5.8 -6.3 -7.1 -4.5; DN -8.4 -9.2 -7.8 -8.5 -7.6; tD -12.7 -14.6 -12.5 -14.5 -10.8;
  yU -3.7 -1.9 -5.2 -2.6 -1.0; and within 2.2 ps for REF, FB, mqU, mqD, rst and EN (REF and FB,
  mqU and mqD of opposite signs).
- Fix: the keepers' devices gated by aU and aD beside the inverters that drive those nets, and the
  nets that matter little run back to the flip-flops instead. The up pull-up (PKU2 gate VSS, PKU3
  gate aU, PKU gate REF) is a strip of its own between PIU and PTU and NKU sits beside NIU, with
  REF (6.7 fF, on a sixth top track) and mqU (3.3 fF) running back to the up flip-flop; the down
  flip-flop is nearer its drivers, so PKD3 stays in its strip (aD's top track runs 7 um on to it),
  NKD sits beside NID and mqD (3.0 fF) runs back. aU's wiring is 4.3 fF, aD's 7.6 fF. With aU's
  nfet still 0.42 um the ends were -153.2 (ss 85 C 0.3 V) and +98.7 ps (ss -40 C 1.5 V): 252 ps
  apart, against 259 before the keeper. The costs: the block is 37.62 x 14.50 um (545.6 um^2, 498.4
  before; one more top track and 2.2 um of width), and DN and DNB gained 3 um each, the up
  pull-up's strip lying between their drivers and the pump (5.7 and 4.4 fF, 5.3 and 4.0 before).

## The aU inverter's nfet retuned on the keeper's drawing
- Seen: with the keeper drawn and aU's nfet 0.42 um long, -153.2 ps at ss 85 C 0.3 V, past the
  specification's 150.
- Tried (schematic and drawing alike, same runs): 0.30 um -130.1 / +111.8 ps at those two points;
  0.25 um -119.0 / +119.0; 0.15 um -115.3 / +119.3; 0.5 um -162.7 / +95.8 (ss only).
- Cause: the length trades the low zero against the high one as the header says down to 0.25 um;
  from 0.25 to 0.15 the two ends moved by only +3.7 and +0.2 ps.
- Fix: 0.25 um, both ends at 119.0 ps.
- The planted fault pfdcp_inverter_length.patch had set this nfet to the minimum, 0.15 um, which
  now gives 119.3 ps worst (`signoff sim signoff/metxpll.toml pfdcp --corner ss_cold --samples 0`
  on a patched copy) and fails nothing. It now draws the nfet 0.5 um long, the keeper's PK2
  length: 162.7 ps at ss, 85 C, 0.3 V in the same run on a patched copy.
