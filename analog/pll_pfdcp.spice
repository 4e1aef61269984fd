* pll_pfdcp: the drawn phase detector and charge-transfer pump of metxpll, one leaf: the dual-reset
* phase-frequency detector driving the four switches and the MIM capacitor of the charge-transfer
* pump, with no estimated wire loads: the layout (layout/pll_pfdcp.py) brings its own, and the
* benches simulate its extraction.
*
* Ports: REF, FB  reference and feedback clocks, full swing (bench: 1 kohm source, 150 ps edges);
*                 gate load PA 0.42/0.15 + NC 1.68/0.15 + keeper PK 0.42/0.15 each
*        EN       enable, active high (gates of PR3 1.26/0.15 and NR3 1.26/0.15); low: UP = DN = 0,
*                 both plates held at the rails, S3 and S4 off, no static current
*        VCTRL    the pump's output, into pll_lpf and the oscillator
*        VDD VSS  1.8 V +- 5 %
*
* ================================ the charge-transfer pump
*
* Technique: "A charge transfer-based high performance, ultra-low power CMOS charge pump for PLLs"
* (Schober and Choma, Analog Integrated Circuits and Signal Processing, 2016), sections 3.1 and 3.6:
* four minimum switches and one MIM capacitor Cp, shared by up and down, with no current mirror
* and no bias current.
*
*            VDD                         VCTRL
*             |                       .----+----.
*        S1 pfet (gate UP)       S3 pfet      S4 nfet
*             |                  (gate UPB)   (gate DN)
*             A -----------------'                |
*             |                                   |
*            === Cp (cap_mim_m3_1, 7 um x 7 um)   |
*             |                                   |
*             B ----------------------------------'
*             |
*        S2 nfet (gate DNB)
*             |
*            VSS
*
*   Idle (UP=DN=0): S1 and S2 on, S3 and S4 off: Cp is held at VDD (A at VDD, B at VSS).
*   Up:   S3 on, S1 off: A shares its charge with the filter through S3 while S2 holds B (path
*         VSS-S2-Cp-S3-VCTRL); the charge goes with VDD - VCTRL.
*   Down: S4 on, S2 off: B takes charge from the filter while S1 holds A (path VDD-S1-Cp-S4-VCTRL);
*         the charge goes with VCTRL.
*   Both (in lock, the detector's reset overlap): S3 and S4 on, S1 and S2 off: Cp's plates float
*         between S3 and S4 and Cp discharges into itself through VCTRL, so whatever the switches'
*         resistances the net charge into the filter is zero, but for what is not Cp: the plates'
*         junction, overlap and wire capacitance, charged from VCTRL as the floating plates' common
*         mode moves to where S3's and S4's currents match (up by about 0.4 V at 1.5 V control,
*         where the nfet S4 has 1.5 V across it and the pfet S3 0.2 V), and the switches' channel
*         charge. That residue, divided by the pump gain, sets the static phase error.
* Sizes: S1..S4 W = 0.42 um, L = 0.15 um, the kit's minimum, as the technique asks (little channel
*   charge and junction capacitance; on-resistance 15 to 40 kohm, tau = R Cp 1.5 to 4 ns, longer
*   than any phase error near lock, so the pump is linear there and saturates at Cp (VDD - VCTRL)
*   up or Cp VCTRL down for a large error). Cp 7 um x 7 um: 102 fF at tt (2 fF/um^2 over the kit's
*   7.15 um effective edges), about the paper's 100 fF; the arithmetic with the filter is in
*   pll_lpf's header.
*
* ================================ the phase detector
*
*            VDD       VDD                 REF-|P 0.42/0.15       (keeper: PK, PK3, PK2 pull qbU up
*             |         |                  aU -|P 0.42/0.15        while REF is low and aU low;
*   REF -|PA  |   yU --|PQ               VSS-|P 0.42/0.5         NK, gate aU, beside NC into NY)
*   rst -|PB  |         +----- qbU ------------+----> reset OAI21 (shared with the FB side)
*         +-- yU        |                      |
*   rst -|NR  |   REF --|NC                    +--> INV (aU) --> INV --> UPB (S3) --> INV --> UP (S1)
*        VSS      yU ---|NY
*                       VSS
*
*   FB side: the same flip-flop (qbD) and keeper (FB, aD), then
*     qbD --> INV (aD) --> INV (tD) --> INV --> DN (S4) --> INV --> DNB (S2)
*
*   Flip-flop (D = 1, rising edge, 6 transistors and a keeper of 4): Y is the "armed" node. While
*   the clock is low and rst low, PA and PB charge Y high. On the rising clock edge NC and NY pull
*   qb low (the flop is set). rst high pulls Y low, so PQ drives qb high (reset); with the clock
*   still high Y stays low until the clock falls, so the flop fires again only on the next rising
*   edge. The keeper holds either state of qb until the other edge comes, however long that is (a
*   phase error up to a whole period, a frequency error's many periods), and keeps qb static at DC:
*   - set (qb low, a high) after its clock falls: NK (gate a) in parallel with NC, in series with
*     NY, whose gate Y is high while the clock is low and rst low; rst high pulls Y low and cuts
*     that path before PQ pulls qb up, so the keeper never fights the reset.
*   - reset (qb high, a low) while its clock is low: PK (gate the clock), PK3 (gate a) and PK2
*     (0.42/0.5, gate VSS) in series pull qb up weakly; PK is off once the clock rises and PK3 once
*     the flop is set, so the keeper never fights the set edge.
*   Without the keeper's PK3 and NK (a pull-up gated by the clock alone) a flop cleared a pending
*   state when its clock fell: FB, one oscillator period wide, lost a down state after about 1 ns,
*   and with FB leading by more than 2 to 3 ns the charge a cycle took the wrong sign (design note
*   on the detector's memory; the pfdsign bench's row detector_sign_span guards it).
*
*   Reset: rst = NOT((qbU OR qbD) AND EN), one OAI21: high when both flops are set (the reset
*   delay of the dual-reset scheme is this gate, NR and PQ, and the loads on qb), or while EN is
*   low. EN low holds both flops reset: UP = DN = 0, UPB = DNB = 1, no static current (every gate
*   is complementary CMOS; the keepers' halves are never on together).
*
*   Both sides are chains of inverters, so that their delays track each other over process,
*   supply and temperature: the up side two stages from qbU to UPB, the down side three from qbD
*   to DN (UPB must fall and DN rise as the flops set; the down side's extra stage is matched by
*   sizing). A pass gate in that place (the drawing before this one: qbD through a pass gate into
*   DN's inverter) passed qbD's edges at mid-rail, where its devices' thresholds rule its delay:
*   it was 102 ps at ss, 85 C and 156 ps at -40 C against 150 and 141 ps for the up side's
*   inverter there, and that skew alone moved the 0.3 V zero by some 120 ps from one end of the
*   temperature range to the other (design note on the static phase error at the slow corners).
*
*   Edge order at the pump, each side (up: T = S3 by UPB, H = S1 by UP; down: T = S4 by DN,
*   H = S2 by DNB): start  T on, then H off (make before break);  end  T off, then H on.
*   - Turn-on: UPB falls two stages after qbU, DN rises three after qbD, within 14 ps of each
*     other at d = 0 (the table below). UP = INV(UPB) and DNB = INV(DN): each hold switch
*     lets go one stage after its transfer switch is on, and comes back one stage after it is off.
*   - Turn-off: slow on both sides, UPB rising through a long pfet (0.42/0.5) and DN falling
*     through two series nfets (0.42/0.4 each). A switch
*     turns off where its gate crosses its plate's voltage plus a threshold, and the plates'
*     common mode has risen in the overlap by an amount that grows with VCTRL: so with slow ramps
*     S4 turns off earlier and S3 later the higher VCTRL is, and S3 then pulls the floating
*     plates back towards VCTRL, returning to the filter part of what the overlap drew from it,
*     most where it drew most. With the pump's gates driven by ideal ramps (scratch runs at ss,
*     design note on the static phase error at the slow corners), 40 ps turn-off ramps left the
*     1.5 V zero at +177 ps, 300 ps ones at +90 to +102 ps.
*   - S1's release (UP's rise through a 0.42/0.15 pfet, 66 to 145 ps after S3 turns on): while
*     S1 still holds A, S4 pumps down as a conventional pump against S3's current, which raises
*     the slope of Q(d) at its zero where the down gain is the larger (high VCTRL) and moves the
*     zero out there; this size trades the pump gain at the top of the control range, which
*     sets the loop's least bandwidth (at ss_rc_low near 1.45 V), against the zero there.
*
* Sizes (W/L in um) and why:
*   Flip-flops: PA, PB 0.42/0.15 (pfet); NR 1.68/0.15; PQ 2.52/0.15 (pfet, two fingers); NC, NY
*     1.68/0.15. NC and NY set the flop, so their thresholds time the pump's turn-on: at 0.84/0.15
*     each moved the zero by 6 to 9 ps a standard deviation of the kit's mismatch (24 mV), at
*     1.68/0.15 (13 mV) by under 4 ps. PQ ends the pulse (below: the reset loop).
*   Keeper: PK 0.42/0.15 (clock), PK3 0.42/0.15 (aU or aD), PK2 0.42/0.5 (gate at VSS), NK 0.42/0.15
*     (aU or aD) into NC's source node: the pull-up half weak and off while the clock is high, the
*     pull-down half conducting only through NY; every gate minimum, so aU and aD see the least load.
*   Up side: aU p 0.70/0.15, n 0.42/0.25; UPB p 0.42/0.5 (slow rise: S3's turn-off above), n
*     1.68/0.18 (fast fall; at the minimum, 0.42/0.15, with the kit's 55 mV of mismatch, it moved
*     the zero by 10 to 16 ps a standard deviation); UP p 0.42/0.15, n 0.42/0.15. aU's pfet sets
*     when S3 turns on against S4: it centres the zeros between the two ends of the control range.
*   Down side: aD p 1.26/0.15, n 0.64/0.15 (it also gates the keeper's PKD3 and NKD); tD p
*     1.68/0.15, n 1.26/0.15; DN p 1.8/0.15 (fast rise), n two in series 0.42/0.4 (slow fall:
*     above); DNB p 0.84/0.15, n 1.0/0.15 (S2 lets go 34 to 61 ps after S4 turns on).
*   Reset OAI21: its series pull-up (qb inputs) two stacks of 1.68/0.15 side by side, EN pfet
*     1.26/0.15, nfets 0.84/0.15 (qb) and 1.26/0.15 (EN): one gate for the AND-with-delay and the
*     enable; it drives both flops' PB and NR gates. The reset loop (this gate, NR, PQ) is sized
*     for speed: the slow turn-off ramps lengthen every pulse's end, and near a whole period of
*     phase error (18 ns) the next edge comes about 2 ns after the last, when Cp (tau = R Cp about
*     2 ns through a minimum S1 or S2 at ss) must already be recharging; with a single 1.68 stack
*     and PQ at 1.26 the detector pumped the wrong way there at ss (-1.65 fC, the pfdsign bench's
*     detector_sign_span 17 ns).
*
* Timing on the extraction (scratch: the pfdcp bench's deck at d = 0 with the gate nets written,
* 0.9 V; 50 % points in ps after the start of the REF source edge, whose mid-swing is at +75 ps):
*                          UPBv  DN^  DNBv  UP^  |  DNv  UPB^  DNB^  UPv
*   tt, 1.8 V, 25 C         350  354   399  444  |  794   951   950  1074
*   ss_rc_low (85 C)        427  427   488  551  | 1044  1184  1260  1387
*   ss_cold (-40 C)         434  429   489  579  |  962  1231  1188  1462
*   ff_rc_high (-40 C)      291  305   339  363  |  623   783   737   851
*   ff_hot (85 C)           299  311   347  365  |  692   787   805   856
*   At d = 0, the narrowest pulse, UPB is low for 0.5 to 0.8 ns and DN high for 0.3 to 0.6 ns:
*   both transfer switches are fully on in every pulse.
*
* Charge against offset on the extraction (pumpsweep bench: `signoff sim signoff/metxpll.toml
* pumpsweep --corner tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot`; -160..+160 ps in 5 ps steps, FB a
* 1.0 ns pulse; slope at the zero a least-squares fit over +-10 ps, wide slope (Q(+50) -
* Q(-50)) / 100 ps; plots docs/plots/pump_charge_{tt,ss_rc_low,ss_cold}.png, and over the whole
* period docs/plots/pump_charge_period_{tt,ss_rc_low,ss_cold}.png, from the same runs):
*                 vc    zero     slope at zero   wide slope   monotonic (least 5 ps step)
*   tt           0.3    -23.5 ps    41.9 uA        46.5 uA      yes (20.6 uA)
*                0.9     -1.2 ps    56.5 uA        54.2 uA      yes (40.1 uA)
*                1.5    +30.0 ps    39.0 uA        47.8 uA      yes (19.9 uA)
*   ss_rc_low    0.3    -30.7 ps    26.6 uA        32.9 uA      yes (14.8 uA)
*                0.9     -2.0 ps    39.0 uA        38.1 uA      yes (28.6 uA)
*                1.5    +50.6 ps    22.3 uA        32.8 uA      yes (11.4 uA)
*   ff_rc_high   0.3    -32.5 ps    53.3 uA        65.3 uA      yes (27.1 uA)
*                0.9    -13.0 ps    75.6 uA        71.7 uA      yes (55.2 uA)
*                1.5     +9.7 ps    62.9 uA        61.6 uA      yes (31.5 uA)
*   ss_cold      0.3    -11.3 ps    33.5 uA        33.2 uA      yes (16.9 uA)
*                0.9    +11.3 ps    40.0 uA        39.4 uA      yes (26.8 uA)
*                1.5    +55.6 ps    24.0 uA        36.2 uA      yes (11.5 uA)
*   ff_hot       0.3    -36.2 ps    43.2 uA        63.7 uA      yes (25.8 uA)
*                0.9    -11.5 ps    74.0 uA        70.3 uA      yes (55.7 uA)
*                1.5    +16.1 ps    55.0 uA        59.6 uA      yes (29.8 uA)
*   Monotonic and rising through one zero at every corner and control voltage; the weak side at
*   the ends of the range (up at 1.5 V, down at 0.3 V) shows as the least steps.
*   Over the whole period (pfdsign bench, `signoff sim signoff/metxpll.toml pfdsign --corner
*   ss_rc_low,ss_cold,tt,ff_rc_high,ff_hot`: steady offsets of +-0.5 to +-18 ns, FB a 1.0 ns pulse,
*   0.3, 0.9 and 1.5 V): the charge a cycle has the sign of the offset everywhere; it is least
*   near a whole period, where the next edge comes about 2 ns after the last and Cp has not
*   recharged: +0.87 fC at ss_cold (+18 ns, the up side's least) and +1.89 fC at ss_rc_low,
*   against +8.4 to +13.7 fC at tt and the fast corners.
*
* Static phase error (pfdcp bench, the drawn block's extraction into pll_lpf's schematic,
* `signoff sim signoff/metxpll.toml pfdcp --corner ss_rc_low,ss_cold,tt,ff_rc_high,ff_hot`: the
* rows static_phase_error, static_phase_error_slow and static_phase_error_corners, the 30
* fixed-seed mismatch samples run at every corner named):
*                     vc    samples, signed (ps)       sigma    nominal at -40 / 85 C (ps)
*   ss_rc_low        0.3   -78.1 .. -9.8              16.9    -11.2 / -31.1
*                    0.9   -37.5 .. +17.5             13.5    +11.9 /  -2.0
*                    1.5   +16.0 .. +80.7             16.3    +59.4 / +50.9
*   ss_cold          0.3   -55.8 .. +11.4             16.0    -11.3 / -29.9
*                    0.9   -27.1 .. +32.6             15.1    +11.3 /  -1.5
*                    1.5   +17.0 .. +86.5             17.8    +56.4 / +48.7
*   tt (25 C)        0.3   -55.4 .. -9.0              11.4    -18.7 / -27.1
*                    0.9   -26.1 .. +13.0              9.7     +1.8 /  -2.1
*                    1.5    +4.9 .. +47.9             10.9    +31.5 / +32.3
*   ff_rc_high       0.3   -57.5 .. -21.0              9.3    -33.1 / -36.3
*                    0.9   -31.9 ..  -1.8              7.5    -13.0 / -11.2
*                    1.5    -9.6 .. +22.7              8.2     +9.8 / +16.0
*   ff_hot           0.3   -61.2 .. -23.7             10.1    -33.1 / -36.7
*                    0.9   -29.2 ..  -0.4              7.3    -12.8 / -11.5
*                    1.5    -3.5 .. +31.9              8.8    +10.7 / +16.3
*   Worst 86.5 ps (ss_cold, 1.5 V, a sample) against the specification's 150 ps; the
*   specification's own row (tt, 25 C) 55.4 ps; nominal devices at most 59.4 ps (ss_rc_low's
*   devices at -40 C, 1.5 V). The switches themselves set most of the spread that is left: S4
*   moves the zero by 12 to 18 ps a standard deviation of its threshold (55 mV at the minimum
*   size), S3 by 3 to 6 ps (scratch runs on the drawings of the design search, one device's
*   threshold moved at a time; design note on the static phase error at the slow corners).
*
* ================================ the drawing
*
* Floorplan (layout/pll_pfdcp.py; 40.02 um x 14.64 um = 586.0 um^2 with its guard ring, from the
* script's own print):
*
*   +-- p-tap guard ring (VSS) -----------------------------------------------------------------+
*   |  top channel: 7 met1 tracks                                                       +-----+  |
*   |  P row: up flop | down flop, K | reset | PR3 aD | tD DN DNB | aU K | UP | UPB S1 S3 | Cp  |  |
*   |  VDD rail (n-tap) / VSS rail (p-tap)                                              |     |  |
*   |  N row: up flop | down flop | reset | ND2 aD K K | aU UPB UP | DNB | DN S2 S4      |     |  |
*   |  bottom channel: 6 met1 tracks                                                    +-----+  |
*   +--------------------------------------------------------------------------------------------+
*   (K: the keepers' devices gated by aU or aD: PKD3 in the down flop's pull-up strip, the up
*   pull-up PKU2-PKU3-PKU as a strip of its own, NKD and NKU)
*
*   Two rows of strips, the pfets in one nwell above, the nfets below, the n-tap (VDD) and p-tap
*   (VSS) strips between them, so that every diffusion lies within 2.3 um of its tap. Each strip is
*   one diffusion crossed by its gates on lanes 0.40 um apart, series devices sharing their inner
*   node with no contact; gates are contacted on the side away from the taps, and every net runs on
*   a met1 track of its row's channel, with a met2 jumper across the rows where both rows use it
*   (the script's tables place each track and jumper by hand, and it refuses overlapping ones).
*   - The pump at the right end of the rows, next to its last drivers: UPB's pull-up, S1 and S3
*     are one p strip (UPB | VDD | A | VCTRL), DN's series pull-down, S2 and S4 one n strip (DN |
*     VSS | B | VCTRL): each plate node is one shared diffusion with one contact, and no wire joins
*     the two switches of a side. The four gate lines are short (extracted wiring, `signoff
*     extract signoff/pll_pfdcp.toml pll_pfdcp`: UP 3.2, UPB 3.9, DN 5.2, DNB 4.6 fF).
*   - VCTRL off the gate lines: it leaves both pump strips at their last lane on a met2 jumper of
*     its own, the rightmost wire of the rows; only A's met3 strip and B's met4 strap cross it, on
*     their way to Cp (VCTRL wiring 1.5 fF).
*   - Cp (cap_mim_m3_1, 7 x 7 um) beside the rows, not over them: the plates stay off the switching
*     wires, whose coupling would land on a plate while it floats in the reset overlap. Each plate
*     net leaves its shared diffusion by a via stack at its own lane (no track): A's met3 runs
*     straight into the bottom plate, B's stack goes on to met4 and onto the top plate (capm)
*     through a via3 grid, its met3 island 1.3 um from the bottom plate. A, whose excursion in the
*     overlap moves the zero less for each femtofarad, faces the substrate: A's wiring 2.9 fF (2.3
*     of it the bottom plate to the substrate), B's 1.6 fF, both without the 4.5 fF of fringe
*     between the plates, which adds to Cp.
*   - Taps and guard ring: the two tap strips between the rows (latch-up and body ties), and a p-tap
*     ring (tap, li1, met1) 0.5 um outside everything, around the rows and Cp, joined to the VSS
*     rail at the left: it takes the logic's substrate current before it reaches the rest of the
*     chip, and the chip's before it reaches the plates.
*   - Ports: REF, FB, EN labelled on their met1 tracks at the left, VCTRL on the met1 pad at the top
*     of its jumper, VDD and VSS on the rails' met1; all inside the ring, reached from met2 up.
*   Extracted wiring of the detector's own nets: qbU 12.2, qbD 8.9, rst 9.5, aU 4.7, aD 6.2, tD
*   6.4, REF 8.1, FB 3.7 fF; 86.0 fF over all nets.
*
.subckt pll_pfdcp REF FB EN VCTRL VDD VSS
* ---- up flip-flop (clock REF)
XPAU yaU REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBU yU rst yaU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRU yU rst VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPQU qbU yU VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNCU qbU REF mqU VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNYU mqU yU VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- up keeper: holds qbU high while REF is low and the flop is reset (aU low); holds it low
*      through NKU and NYU while the flop is set (aU high) after REF falls: the state stays until
*      the reset, however long the wait
XPKU kU REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKU3 kU3 aU kU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKU2 qbU VSS kU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKU qbU aU mqU VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- up outputs: aU = INV(qbU); UPB = INV(aU) (transfer switch S3: falls fast, rises slowly);
*      UP = INV(UPB), fast (hold switch S1)
XPIU aU qbU VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XNIU aU qbU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTU UPB aU VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTU UPB aU VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPHU UP UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHU UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- down flip-flop (clock FB), the same as the up one
XPAD yaD FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBD yD rst yaD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRD yD rst VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPQD qbD yD VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNCD qbD FB mqD VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNYD mqD yD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- down keeper (FB, aD), the same as the up one
XPKD kD FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKD3 kD3 aD kD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKD2 qbD VSS kD3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKD qbD aD mqD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- down outputs: aD = INV(qbD); tD = INV(aD); DN = INV(tD) (transfer switch S4: rises fast,
*      falls slowly); DNB = INV(DN), fast (hold switch S2)
XPID aD qbD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNID aD qbD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPD2 tD aD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XND2 tD aD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPTD DN tD VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XNTDa DN tD nTD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTDb nTD tD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHD DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNHD DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- reset: rst = NOT((qbU OR qbD) AND EN), one OAI21 (its series pull-up as two stacks side by side)
XPR1a mr1a qbU VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPR2a rst qbD mr1a VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPR1b mr1b qbU VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPR2b rst qbD mr1b VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPR3 rst EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNR1 rst qbU mr2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR2 rst qbD mr2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR3 mr2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ---- pump: S1 VDD-A (UP), S3 A-VCTRL (UPB), S2 B-VSS (DNB), S4 B-VCTRL (DN); Cp top plate B (capm), bottom plate A (met3, facing the substrate)
XS1 A UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 A UPB VCTRL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 B DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 B DN VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP B A sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends pll_pfdcp
