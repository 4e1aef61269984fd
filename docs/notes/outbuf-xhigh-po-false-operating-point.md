# pll_outbuf: false DC operating point with res_xhigh_po and mismatch on

**What failed.** With the 2 kohm/sq resistor (sky130_fd_pr__res_xhigh_po) in the
duty loop of pll_outbuf (Rb and the output divider filters), the DC operating point
of the characterisation bench at tt with mismatch on (seed 7) converged to a
non-physical solution: the inverting filter node at about 250 V, OUTN at -0.94 V, the
tail node at -0.53 V. The transient from it never switched (buffer power 3.4 mW,
no output crossings). The same bench without mismatch was correct.

**Cause.** The kit's res_xhigh_po body resistance carries a voltage coefficient
of the form 1 - bp2 + bp2*sqrt(1 + (bq2*|V|*Efac)^2) with bp2 < 0. For a body of
about 14 um that factor falls through zero near 90 V across the resistor, so the model
has negative-resistance solutions at voltages no circuit here can reach. The duty
loop is a high-gain feedback loop through a CMOS chain at DC, Newton's first steps are
large, and with the mismatch sample the solver landed in that region and stayed there.

**Fix.** Every resistor in pll_outbuf is now sky130_fd_pr__res_high_po, whose
model is linear: Rb 300 kohm, and the divider filters 50 kohm over 100 kohm with
300 fF (values halved to keep the poly length reasonable). The same bench at tt with
mismatch on (seed 7) then found the correct operating point (filter nodes near
1.09 V) and settled at 49.8 % output duty at 1.1 GHz for 45, 50 and 55 % input.
pll_bias uses res_high_po for its VPRE divider as well (two 150 kohm halves), so
neither block carries that model, whatever feedback the loop closes around VPRE.
Any other cell of the loop that uses res_xhigh_po inside a high-gain DC loop may meet
the same false solution.
