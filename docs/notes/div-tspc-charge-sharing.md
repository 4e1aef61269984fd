# Divider: charge sharing in the TSPC first stage

Cell: pll_div23 (analog/pll_div23.spice). Figures are from the schematic, tt, 1.1 GHz input.

## Symptom
The first draft of pll_div divided by 11 with P = 0 (expected 16) and by 27 with P = 4
(expected 20). The first cell's output showed an extra short period (0.97 input periods
instead of 2), and the later cells then counted spurious clocks.

## Cause
In the first (clock-low transparent) stage of each TSPC flip-flop the clocked pfet sat at the
VDD rail, with the logic pfets (OAI21 or NAND2) between it and the stage output. While CKIN
was low the node between the clocked pfet and the logic was charged to VDD. After the rising
edge the flip-flop's own feedback (QB) turned a logic pfet on, and that stored charge was
shared onto the stage output, which rose from 0 to about 0.83 V while CKIN was high. That
half-on level slowly discharged the precharged second-stage node, and the output stage then
drove QB to about 1.2 V: a corrupted state and a spurious CKOUT edge.

## Fix
The clocked pfet was moved next to the stage output (VDD, then the logic pfets, then the
clocked pfet, then the output). While CKIN is high the output is now cut off from every
pfet-side node, so it can only fall, as a TSPC first stage must. With that change the chain
divided correctly for every P = 0..15 at 1.1 GHz, tt (scratch sweep, schematic).
