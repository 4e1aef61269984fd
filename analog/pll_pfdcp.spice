* pll_pfdcp: the drawn phase detector and charge-transfer pump of metxpll, one leaf: the dual-reset
* phase-frequency detector (formerly the cell pll_pfd) driving the four switches and the MIM
* capacitor of the charge-transfer pump (formerly pll_cp), with no estimated wire loads: the layout
* (layout/pll_pfdcp.py) brings its own, and the benches simulate its extraction.
*
* Ports: REF, FB  reference and feedback clocks, full swing (bench: 1 kohm source, 150 ps edges);
*                 gate load PA 0.42/0.15 + NC 0.84/0.15 + keeper PK 0.42/0.15 each
*        EN       enable, active high (gates of PR3 0.84/0.15 and NR3 1.26/0.15); low: UP = DN = 0,
*                 both plates held at the rails, S3 and S4 off, no static current
*        VCTRL    the pump's output, into pll_lpf and the oscillator
*        VDD VSS  1.8 V +- 5 %
*
* Floorplan (layout/pll_pfdcp.py; 37.62 um x 14.50 um = 545.6 um^2 with its guard ring, from the
* script's own print and the sign-off run's lvs figure; the rows take 27.5 um of the width, Cp with
* its gap to them 7.9 um; 35.43 x 14.07 um = 498 um^2 before the keeper was drawn):
*
*   +-- p-tap guard ring (VSS) --------------------------------------------------------------------+
*   |  top channel: 6 met1 tracks                                                         +-----+  |
*   |  P row: up flop | down flop, K | reset | down drivers | PIU K PTU | S1 S3           | Cp  |  |
*   |  VDD rail (n-tap) / VSS rail (p-tap)                                                |     |  |
*   |  N row: up flop | down flop | reset | NGD NID K K | up drivers | down drivers | S2 S4 |     |  |
*   |  bottom channel: 6 met1 tracks                                                      +-----+  |
*   +----------------------------------------------------------------------------------------------+
*   (K: the keepers' devices gated by aU or aD: PKD3 in the down flop's pull-up strip, the up
*   pull-up PKU2-PKU3-PKU as a strip of its own, NKD and NKU)
*
*   Two rows of strips, the pfets in one nwell above, the nfets below, the n-tap (VDD) and p-tap
*   (VSS) strips between them, so that every diffusion lies within 2.3 um of its tap. Each strip is
*   one diffusion crossed by its gates on lanes 0.40 um apart, series devices sharing their inner
*   node with no contact; gates are contacted on the side away from the taps, and every net runs on
*   a met1 track of its row's channel, with a met2 jumper across the rows where both rows use it
*   (the script's tables place each track and jumper by hand, and it refuses overlapping ones).
*   - The pump next to the detector: S1 and S3 are one p strip (VDD | UP | A | UPB | VCTRL), S2 and
*     S4 one n strip (VSS | DNB | B | DN | VCTRL), at the right end of the rows: each plate node is
*     one shared diffusion with one contact, and no wire joins the two switches of a side.
*   - The four gate lines short and about equal: the strips next to the pump are the last drivers,
*     the up side's (UP, UPB) beside S1 and S3 in the P row and the down side's (DN, DNB) beside S2
*     and S4 in the N row, each line one jumper across the rows (extracted wiring, `signoff extract
*     signoff/pll_pfdcp.toml pll_pfdcp` of this drawing: UP 3.2, UPB 4.4, DN 5.7, DNB 4.4 fF; 3.3,
*     4.5, 5.3, 4.0 before the keeper, whose up pull-up strip now lies between the down drivers
*     and the pump, 3 um more on DN and DNB; with the first order, the down drivers far left, 1.8
*     to 6.8 fF).
*   - The keepers beside the inverters whose outputs gate them: aU comes from the weakest inverter
*     of the up side and times S3, and the extraction's zeros moved by +7 to +14 ps for each fF on
*     aU, against 1 to 2 ps for REF, FB, mqU or mqD (1 fF added to one net of an extraction; design
*     note on drawing the keeper). So the up pull-up (PKU2 gate VSS, PKU3 gate aU, PKU gate REF) is
*     a strip of its own between PIU and PTU and NKU sits beside NIU, aU's wiring 4.3 fF (3.7
*     before the keeper), with REF (6.7 fF, on the sixth top track) and mqU (3.3 fF) running back
*     to the up flop. The down flop is nearer its drivers: PKD3 stays in its pull-up strip, aD's
*     top track running on to it, and NKD sits beside NID, mqD (3.0 fF) running back; aD's wiring
*     7.6 fF (4.9 before). With both keepers in their flops' strips (the first attempt) aU's wiring
*     was 8.8 fF and the zero at ss, -40 C, 1.5 V left the bench's +-200 ps search.
*   - VCTRL off the gate lines: it leaves both pump strips at their last lane on a met2 jumper of its
*     own, the rightmost wire of the rows; the gate-line tracks end before it, and only A's met3
*     strip and B's met4 strap cross it, on their way to Cp (VCTRL wiring 1.6 fF, this drawing's
*     extraction).
*   - Cp (cap_mim_m3_1, 7 x 7 um) beside the rows, not over them: the plates stay off the switching
*     wires, whose coupling would land on a plate while it floats in the reset overlap. Each plate
*     net leaves its shared diffusion by a via stack at its own lane (no track): A's met3 runs
*     straight into the bottom plate, B's stack goes on to met4 and onto the top plate (capm)
*     through a via3 grid, its met3 island 1.3 um from the bottom plate.
*     Which plate faces the substrate: A. Every femtofarad on a plate moves the zero the same way at
*     the corner that sets the static phase error (ss, -40 C, 1.5 V), since the plates' common mode
*     rises in the reset overlap and draws charge from VCTRL, but B's costs about twice A's
*     (extracted block, removing each plate's wiring to VSS: B's 1.23 fF moved that zero by 19 ps,
*     A's 2.30 fF by 18 ps). With B on the bottom plate (the first drawing) the zero there was 169
*     ps, past the specification's 150; with A there, 144 ps, and 129 ps after the aU inverter's
*     retune below. A's wiring is 2.9 fF (2.3 of it the bottom plate to the substrate), B's 1.5 fF,
*     both counted without the 4.5 fF of fringe between the plates, which adds to Cp (this
*     drawing's extraction; 2.9 and 1.6 fF before the keeper).
*   - Taps and guard ring: the two tap strips between the rows (latch-up and body ties), and a p-tap
*     ring (tap, li1, met1) 0.5 um outside everything, around the rows and Cp, joined to the VSS
*     rail at the left: it takes the logic's substrate current before it reaches the rest of the
*     chip, and the chip's before it reaches the plates.
*   - Ports: REF, FB, EN labelled on their met1 tracks at the left, VCTRL on the met1 pad at the top
*     of its jumper, VDD and VSS on the rails' met1; all inside the ring, reached from met2 up.
*
* ================================ the phase detector (pll_pfd before it was drawn)
* with a controlled make-before-break: each transfer switch turns on before the hold switch of
* its side lets go, and every switch turns off before the hold switch of its side comes back.
*
* Pump switches (pll_cp): S1 pfet VDD-A (gate UP), S3 pfet A-VCTRL (gate UPB), S2 nfet B-VSS
* (gate DNB), S4 nfet B-VCTRL (gate DN); Cp between A and B. S1 and S2 hold the plates at the
* rails between pulses; S3 and S4 transfer.
*
* Topology (REF side; the FB side below):
*
*            VDD       VDD                 REF-|P 0.42/0.15       (keeper: PK, PK3, PK2 pull qbU up
*             |         |                  aU -|P 0.42/0.15        while REF is low and aU low;
*   REF -|PA  |   yU --|PQ               VSS-|P 0.42/0.5         NK, gate aU, beside NC into NY)
*   rst -|PB  |         +----- qbU ------------+----> reset OAI21 (shared with the FB side)
*         +-- yU        |                      |
*   rst -|NR  |   REF --|NC                    +--> INV (aU) --> INV --> UPB  (S3)
*        VSS      yU ---|NY                                        |
*                       VSS                                        +--> INV, slow rise --> UP (S1)
*
*   FB side: the same flip-flop (qbD) and keeper (FB, aD), then
*     qbD --> pass gate (gates tied on) --> tD --> INV --> DN (S4)
*     qbD --> INV (aD);  DNB = NOR(aD, DN) (S2)
*
*   Flip-flop (D = 1, rising edge, 6 transistors and a keeper of 4): Y is the "armed" node. While
*   the clock is low and rst low, PA and PB charge Y high. On the rising clock edge NC and NY pull
*   qb low (the flop is set, the output is active). rst high pulls Y low, so PQ drives qb high
*   (reset); with the clock still high Y stays low until the clock falls, so the flop fires again
*   only on the next rising edge. The keeper holds either state of qb until the other edge comes,
*   however long that is (a phase error up to a whole period, and a frequency error's many
*   periods), and keeps qb static at DC:
*   - set (qb low, aU high) after its clock falls: NK (gate aU) in parallel with NC, in series with
*     NY, whose gate Y is high while the clock is low and rst low, so qb stays low; rst high pulls
*     Y low and cuts that path before PQ pulls qb up, so the keeper never fights the reset.
*   - reset (qb high, aU low) while its clock is low: PK (gate the clock), PK3 (gate aU) and PK2
*     (0.42/0.5, gate VSS) in series pull qb up weakly; PK is off once the clock rises and PK3 off
*     once the flop is set, so the keeper never fights the set edge.
*   (With the clock high after a reset, PQ holds qb high while Y stays low, as before.)
*   The first drawing had only PK and PK2, a pull-up that cleared a pending state when its own
*   clock fell: the down state, set by FB, a pulse one oscillator period wide (pll_div), lasted
*   about 1 ns, and with FB leading by more than 2 to 3 ns the reference then set up and held it
*   until REF fell, 10 ns: the charge a cycle took the wrong sign (+33 fC at a 5 ns FB lead,
*   extracted, tt) and the loop, released from its preset, ran away from lock (design note on the
*   detector's memory).
*
*   Reset: rst = NOT((qbU OR qbD) AND EN), one OAI21 gate: high when both flops are set (the
*   reset delay of the dual-reset scheme is this gate plus NR and PQ and the loads on qb), or when
*   EN is low. EN low holds both flops reset: UP = DN = 0, UPB = DNB = 1, and no static current
*   (every gate is complementary CMOS; the keepers' halves are never on together).
*
*   Edge order at the pump, one side (up: T = S3 via UPB, H = S1 via UP; down: T = S4 via DN,
*   H = S2 via DNB):   start  T on, then H off (make before break);   end  T off, then H on.
*   - Up: UP = INV(UPB): S1 can only let go after S3 is on, and only comes back after S3 is off.
*     Its pfet is weak (0.42/0.3), so UP rises slowly (115 ps 10-90 % at tt): S1 lets go
*     gradually, 87 ps (50 % points) after S3 turns on.
*   - Down: DNB = NOR(aD, DN): S2 lets go with the FB edge itself (aD), 5 ps after S4 turns on,
*     and comes back only once DN is low (S4 off).
*   - The T switches: UPB is two inverters after qbU, DN a pass gate and an inverter after qbD
*     (the pass gate stands for the up side's extra inverter; DN rises 24 ps after UPB falls at tt,
*     19 ps at ff, 37 ps at ss, a skew that only shifts Q(d) along d).
*
* Why these edges (design note on the detector's dead zone): the pump moves charge up only while
* S3 is on and A is held, by S1 (through-current from VDD) or through Cp by S2, and down only while
* S4 is on and B is held. The charge a cycle Q(d), d = t_FB - t_REF, therefore rises with the up
* pump gain on one side of a kink and with the down gain on the other; the two gains differ two to
* one at the ends of the control range (up goes with VDD - VCTRL, down with VCTRL: "A charge
* transfer-based high performance, ultra-low power CMOS charge pump for PLLs", section 3.1). A hold
* switch that lets go before its transfer switch is on (break before make, the earlier cells) makes
* a dead zone around the kink. Here the hold switches overlap their transfer switches, and S1 lets
* go slowly, which spreads the kink over some 50 ps so that Q(d) is monotonic and nearly straight
* through its zero. The overlaps' through-charges cancel between the two sides only where the up and
* down gains are equal (near 0.9 V); where they are not, and with the charge the floating plates draw
* from VCTRL while S3 and S4 are both on (0.4 to 1.4 fC, the nfet S4 being the stronger switch),
* they set the zero, -16 to +30 ps at tt.
*
* Internal nets UP UPB DN DNB: the pump gate drives, each built for one minimum switch gate
* (0.42/0.15) and its short wire.
*
* Sizes (W/L in um) and why:
*   Flip-flops: PA, PB 0.42/0.15 (pfet), NR 0.84/0.15: arm and reset Y. PQ 1.26/0.15 (pfet), NC,
*     NY 0.84/0.15: set and reset qb, which drives its output stage and the reset gate; PQ is the
*     reset edge that ends the pulse. Unchanged from the earlier cells.
*   Keeper: PK 0.42/0.15 (clock), PK3 0.42/0.15 (aU or aD), PK2 0.42/0.5 (gate at VSS), NK
*     0.42/0.15 (aU or aD) into NC's source node: the pull-up half is weak and off while the clock is
*     high, the pull-down half conducts only through NY; every gate minimum, so aU and aD see the
*     least load. With the first drawing's pull-up (PK and PK2) in its place the zeros lay within
*     3 ps of these (scratch, schematic, tt at 25 C, 0.3 / 0.9 / 1.5 V, FB a 0.95 ns pulse: -34.4 /
*     -18.6 / -4.2 ps against -37.4 / -20.2 / -2.6 ps, aU's nfet then 0.42 long), once aU's pfet
*     was widened (below).
*   aU inverter: p 0.82/0.15, n 0.42/0.25. The pfet was 0.64 before the keeper: its two gates on aU
*     slowed aU's rise and moved the zeros by +11 / +12 / +19 ps (schematic, tt at 27 C, 0.3 / 0.9 /
*     1.5 V); 0.82 brings them back within 3 ps (0.9 overshot by -6 / -6 / -3 ps). The long nfet
*     delays aU's fall, so UPB's rise (S3 off) comes with DN's fall (S4 off). S3 turning off first
*     lets S4 pull B up towards VCTRL while A floats (the plates' parasitics then draw charge from VCTRL,
*     most at 1.5 V); S4 turning off first does the same to A, with the opposite sign, most at 0.3 V: the length trades the high
*     zero against the low one. On the schematic with estimated wire loads 0.33 balanced them
*     (0.25 moved the tt 1.5 V zero from +34 to +39 ps; 0.36 put the ss 0.3 V zero past -50 ps). On
*     the extracted layout, whose plates carry more, 0.33 left the zeros at -112 ps (ss, 85 C,
*     0.3 V) and +144 ps (ss, -40 C, 1.5 V); 0.25, 0.40 and 0.48 gave -94/+160, -126/+133 and
*     -139/+122 ps there (`signoff sim` of the pfdcp bench at those two points, extracted block), so
*     0.42 put the two ends at -130 and +129 ps. With the keeper drawn, 0.42 left them at -153.2
*     (ss, 85 C, 0.3 V) and +98.7 ps (ss, -40 C, 1.5 V); 0.30, 0.25 and 0.15 gave -130.1/+111.8,
*     -119.0/+119.0 and -115.3/+119.3 ps, and 0.5 -162.7/+95.8 (`signoff sim signoff/metxpll.toml
*     pfdcp --corner tt,ss,ff --samples 0`, extracted block, schematic and drawing alike): 0.25
*     balances them, and below it the ends hardly move (design note on drawing the keeper).
*   UPB driver (S3): p 1.5/0.15, n 0.42/0.15 (UPB falls in 46 ps, rises in 44 ps, 10-90 %, tt).
*   UP driver (S1): p 0.42/0.3, n 0.42/0.15: the slow rise above. With a 0.42/0.22 pfet the kink
*     was sharper and the slope at the 1.5 V zero fell to 0.66 (tt) and 0.62 (ss) of the wide
*     slope; with 0.42/0.38 the zeros moved out to -40 (ss, 0.3 V) and +48 ps (ss, 1.5 V).
*   Pass gate: n 0.42/0.15, p 1.5/0.15: the wide pfet passes qbD's rise as fast as the up side's
*     inverter, so S4 turns off with S3 (above).
*   DN driver (S4): p 1.8/0.15, n 2.0/0.15: it also drives one NOR input (DN rises in 73 ps).
*   aD inverter: p 0.84/0.15, n 0.42/0.15. NOR (DNB, S2): series pfets 1.68/0.15, parallel nfets
*     0.6/0.15: the nfets set how soon S2 lets go after S4 is on (5 ps at tt). With DNB = INV(DN)
*     (an earlier draft, nfet 2.0/0.15) S2 let go 16 ps after S4, and the through-charge
*     VCTRL-S4-S2-VSS, largest at 1.5 V, moved the 1.5 V zero past +50 ps (tt).
*   Reset OAI21: series pfets (qb inputs) 1.68, EN pfet 0.84, nfets 0.84 (qb) and 1.26 (EN), all
*     L = 0.15: one gate for the AND-with-delay and the enable; it drives both flops' PB and NR gates.
*
* Measured on the two cells before the layout (pll_pfd and pll_cp, schematic with estimated wire
* loads, aU's nfet 0.33 long; not rerun on the extraction). Timing (scratch deck: pfdcp bench deck
* with the detector on its own supply,
* vc = 0.9 V, d = 0; 50 % points in ps after the start of the REF source edge, whose mid-swing is
* at +75 ps; edges 10-90 %):
*                 UPBv  DN^  DNBv  UP^  | DNv  UPB^  UP v  DNB^ | UP^ edge  power
*   tt 1.8 V 25 C  246  270   275  333  | 445   449   474   486 |  115 ps   12.0 uW
*   ss 1.71 V 85 C 304  341   343  414  | 551   566   603   607 |  141 ps   11.0 uW
*   ff 1.89 V -40 C 203 222   226  275  | 369   367   384   401 |   96 ps   12.9 uW
*   (power: the detector's own supply, equal edges at 50 MHz). Narrowest pulse (d = 0): UPB below
*   10 % for 160 / 201 / 131 ps and DN above 90 % for 116 / 137 / 96 ps (tt / ss / ff): both
*   transfer switches are fully on in every pulse. EN low (operating
*   point, REF and FB low or high, tt/ss/ff): UP, DN below 1 uV, UPB, DNB at VDD, supply current of
*   detector and pump 24 to 25 nA (the simulator's 10 Gohm shunts and leakage).
*
* Charge against offset, extracted layout of this drawing (the keeper drawn, aU's nfet 0.25 um)
* (pumpsweep bench: `make pumpsweep`, that is `signoff sim signoff/metxpll.toml pumpsweep --corner
* tt,ss,ff`, on commit 6069092, whose pll_pfdcp and layout are the keeper's drawing's; -160..+160 ps
* in 5 ps steps; slope at the zero by a least-squares fit over +-10 ps, wide slope (Q(+50) -
* Q(-50)) / 100 ps; plots docs/plots/pump_charge_{tt,ss,ff}.png, and over the whole period
* docs/plots/pump_charge_period_{tt,ss,ff}.png, from the same runs):
*             vc    zero     slope at zero   wide slope   ratio   monotonic (least 5 ps step)
*   tt       0.3   -50.6 ps     32.5 uA        42.2 uA     0.77    yes (26.9 uA)
*            0.9    +4.3        58.2           55.9        1.04    yes (37.8)
*            1.5   +65.9        39.2           52.4        0.75    yes (22.5)
*   ss       0.3  -114.8        24.7           30.1        0.82    yes (22.9)
*            0.9   -38.4        36.9           37.1        0.99    yes (25.6)
*            1.5   +57.7        25.7           33.0        0.78    yes (13.6)
*   ff       0.3   -20.4        43.9           53.8        0.82    yes (25.3)
*            0.9   +23.1        81.5           75.8        1.07    yes (53.0)
*            1.5   +67.4        59.3           74.1        0.80    yes (33.1)
*   The schematic of this cell (the keeper, no wire loads) has its zeros at -12.6 / -3.0 / +10.6 ps
*   (tt, -40 C), -36.6 / -23.0 / -6.2 (tt, 85 C), -15.9 / -1.6 / +22.9 (ss, -40 C), -51.4 / -35.2 /
*   -13.1 (ss, 85 C), -13.9 / -5.3 / +5.1 (ff, -40 C) and -32.3 / -18.5 / -4.3 ps (ff, 85 C) at
*   0.3 / 0.9 / 1.5 V, slopes at the zero 39.2 / 56.5 / 42.6 uA at tt, 85 C (`signoff sim
*   signoff/metxpll.toml pfdcp --corner tt,ss,ff --samples 0 --schematic` on commit 6069092); the
*   extraction's plate parasitics spread the zeros apart with VCTRL (design note on the first
*   drawings).
*
* Static phase error, extracted layout of this drawing (the keeper drawn, aU's nfet 0.25 um): the
* 30 mismatch samples at tt from `signoff run signoff/pll_pfdcp.toml` (SIGNOFF PASS); nominal
* devices at the ends of temperature from `signoff sim signoff/metxpll.toml pfdcp --corner
* tt,ss,ff,ss_cold,ff_hot --samples 0` (row static_phase_error_corners; ss_cold and ff_hot, at the
* row's temperatures, repeat ss and ff):
*   vc 0.3: samples signed -97.9 to -14.0 ps (mean -62.1, sigma 23.1)
*   vc 0.9: samples signed -38.8 to +46.7 ps (mean -2.8, sigma 21.5)
*   vc 1.5: samples signed +16.8 to +124.2 ps (mean +61.0, sigma 25.7)
*   nominal devices at -40 / 85 C: tt -7.1 / -88.5 (0.3 V), +31.2 / -14.2 (0.9 V), +88.6 /
*   +59.1 (1.5 V); ss -0.6 / -119.0, +36.4 / -38.6, +119.0 / +58.6; ff -21.0 / -86.1, +23.2 /
*   -9.2, +69.7 / +50.0 ps.
*   Worst 119.0 ps (ss, 85 C, 0.3 V and ss, -40 C, 1.5 V) against the specification's 150 ps, 20.7 %
*   margin; the samples' worst 124.2 ps (tt, 1.5 V), 17.2 % margin. Every run found one rising
*   zero. (The drawing before the keeper, aU's nfet 0.42 um: 129.5 ps worst at the ends of
*   temperature, 109.7 ps over the samples; the two cells before the layout, with estimated wire
*   loads: 49.7 ps worst.)
*
* ================================ the charge-transfer pump (pll_cp before it was drawn)
*
* Technique: "A charge transfer-based high performance, ultra-low power CMOS charge pump for PLLs"
* (Schober and Choma, Analog Integrated Circuits and Signal Processing, 2016), sections 3.1 and 3.6:
* four minimum switches and one MIM capacitor Cp, shared by up and down, with no current mirror
* and no bias current.
*
* Topology (A = top plate of Cp, B = bottom plate):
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
*   Idle (UP=DN=0): S1 and S2 on, S3 and S4 off: Cp is recharged to VDD (A at VDD, B at VSS).
*   Up   (UP=1):    S1 off, S3 on: A shares its charge with the filter; the charge delivered goes
*                   with (VDD - VCTRL) (path VSS-S2-Cp-S3-VCTRL).
*   Down (DN=1):    S2 off, S4 on: B pulls charge out of the filter; the charge taken goes with
*                   VCTRL (path VDD-S1-Cp-S4-VCTRL).
*   Both (in lock, during the phase detector's reset overlap): A and B are both tied to VCTRL, so
*                   Cp discharges into itself through VCTRL: the charge that leaves plate A is the
*                   charge that enters plate B, and the net charge into the filter is zero whatever
*                   the switches' resistances. Only what is not Cp (the plates' junction and wire
*                   capacitance, the switches' channel charge) nets to a residue, and that residue,
*                   divided by the pump gain, is the static phase error.
*   The order of the edges comes from the phase detector (pll_pfd): each transfer switch turns on
*   before the hold switch of its side lets go (S3 on before S1 off, S4 on before S2 off: make
*   before break, no plate floats at a pulse's start), and turns off before it comes back.
*
* Sizes:
*   S1..S4  W = 0.42 um, L = 0.15 um: the kit's minimum, as the technique asks. A minimum switch
*           has little channel charge and junction capacitance, so the residue of the overlap is
*           small, and its on-resistance (about 15 to 40 kohm, the pfet's saturation current
*           bounding it at large VDD-VCTRL) with Cp sets the transfer time constant
*           tau = R*Cp of 1.5 to 4 ns: longer than any phase error met near lock, so the pump is
*           linear there (charge proportional to pulse width), and it saturates at
*           Cp*(VDD-VCTRL) up or Cp*VCTRL down for a large error, which bounds the step on the
*           filter during acquisition.
*   Cp      cap_mim_m3_1 7 um x 7 um: 102 fF at tt (2 fF/um^2 over the kit's 7.15 um effective
*           edges), about the paper's 100 fF. Its size is set against the filter: per cycle it can
*           move at most 102 fF*0.9 V = 92 fC at mid-range, which on the
*           filter's ripple capacitor (pll_lpf) is a bounded step, and at small errors it makes the
*           linear pump gain measured below. The arithmetic with the filter is in pll_lpf's header.
*
* Measured on the cell pll_cp before the layout (schematic with estimated wire loads, tt, 1.8 V,
* 25 C; scratch deck with ideal pulses on the gates, VCTRL held by a source; charge from the
* integral of the source current):
*   linear pump current (slope of charge against pulse width, 200 to 400 ps):
*     VCTRL = 0.3 V: up 46 uA, down 21 uA;  0.9 V: up 40 uA, down 47 uA;  1.5 V: up 19 uA, down 51 uA.
*   Section 3.1 of the paper gives the up charge as going with (VDD - Vc) and the down charge with
*   Vc; here, for a short pulse, the charge is the switch current times the pulse width, and that
*   current falls with the switch's overdrive: S3 (pfet, source at A = VDD, drain at VCTRL) and S4
*   (nfet, source at B = 0) conduct with a drain-source voltage of VDD - Vc and Vc, so the up gain
*   falls and the down gain rises with Vc, as in the paper, but less than linearly (saturation).
*
* With the real phase detector (two cells before the layout, estimated wire loads; pfdcp bench:
* pll_pfd + this pump into pll_lpf preset at vc, tt, nominal devices; `signoff sim
* signoff/metxpll.toml pfdcp --corner tt --at vc=V` with -40 and 85 C, and the pumpsweep bench
* for tt 25 C; the extracted block's figures are above, under the detector):
*     vc      gain up / down ((Q(+100 ps) - Q(0)) / 100 ps and (Q(0) - Q(-100 ps)) / 100 ps)   zero
*     0.3 V   47.6 / 27.8 uA (-40 C), 50.3 / 30.8 uA (85 C)                              -16.4 ps (tt)
*     0.9 V   47.4 / 52.0 uA (-40 C), 46.8 / 51.3 uA (85 C)                               +4.2 ps
*     1.5 V   33.1 / 55.7 uA (-40 C), 28.6 / 53.1 uA (85 C)                              +30.4 ps
*   The up gain falls and the down gain rises with vc, as section 3.1 of the paper has it, so the
*   charge a cycle rises through zero with a kink between the two (the detector spreads it; see its
*   header and the design note on its dead zone). What sets the zero: while S3 and S4 are both on
*   (the detector's reset overlap) Cp's plates float between them, and since the nfet S4 conducts
*   more than the pfet S3 they rise together (A to 2.0 to 2.2 V above VDD, B to 0.3 to 0.5 V, tt,
*   0.9 to 1.5 V), charging the plates' junction, wire and channel capacitance from VCTRL: 0.4 to
*   1.4 fC a cycle, more at high vc; and the overlaps' through-charges, which cancel between the
*   two sides only where the up and down gains are equal. Static phase error over the sign-off's
*   30 mismatch samples: at most 49.1 ps (1.5 V), 40.2 ps (0.3 V), 21.9 ps (0.9 V). On the layout
*   the plates carry 2.9 fF (A) and 1.5 fF (B) of wiring, and the zeros spread to -119..+119 ps
*   (nominal devices, ss at 85 and -40 C; -130..+129 ps on the drawing before the keeper).
*
.subckt pll_pfdcp REF FB EN VCTRL VDD VSS
* ---- up flip-flop (clock REF)
XPAU yaU REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBU yU rst yaU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRU yU rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQU qbU yU VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNCU qbU REF mqU VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNYU mqU yU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- up keeper: holds qbU high while REF is low and the flop is reset (aU low); holds it low
*      through NKU and NYU while the flop is set (aU high) after REF falls: the state stays until
*      the reset, however long the wait
XPKU kU REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKU3 kU3 aU kU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKU2 qbU VSS kU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKU qbU aU mqU VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- up outputs: aU = INV(qbU); UPB = INV(aU) (transfer switch S3); UP = INV(UPB), slow (hold switch S1)
XPIU aU qbU VDD VDD sky130_fd_pr__pfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XNIU aU qbU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTU UPB aU VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNTU UPB aU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHU UP UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHU UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- down flip-flop (clock FB), the same as the up one
XPAD yaD FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBD yD rst yaD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRD yD rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQD qbD yD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNCD qbD FB mqD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNYD mqD yD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- down keeper (FB, aD), the same as the up one
XPKD kD FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKD3 kD3 aD kD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKD2 qbD VSS kD3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKD qbD aD mqD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- down outputs: tD = qbD through a pass gate (gates tied on); DN = INV(tD) (transfer switch S4);
*      aD = INV(qbD); DNB = NOR(aD, DN) (hold switch S2)
XNGD tD VDD qbD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGD tD VSS qbD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPTD DN tD VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XNTD DN tD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPID aD qbD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNID aD qbD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHDa mhD aD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPHDb DNB DN mhD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNHDa DNB aD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNHDb DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* ---- reset: rst = NOT((qbU OR qbD) AND EN), one OAI21
XPR1 mr1 qbU VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPR2 rst qbD mr1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPR3 rst EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
