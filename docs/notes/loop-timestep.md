# The loop deck stopped at the first reference edge with a step above 3 ps

Seen: `python3 benches/loop.py --step 8e-12` (and 5e-12) at tt, 2026-12-20: "Timestep too
small; time = 1.068e-09 ... trouble with node refin", at the first rising edge of the
reference, every time. Trap or Gear, trtol 1 or 20, xmu 0.4, reltol 2e-3, with or without the
10 Gohm shunts, a PULSE or a raised-cosine PWL source: all stopped there. The logic's bridges
are not involved (the deck without any XSPICE part stops at the same instant).

Cause, as far as it was found: the pad node refin (50 ohm into 100 fF, a 5 ps time constant)
carries the gate of the receiver's first stage (96 + 24 fins), which feeds back through its
gate-drain capacitance when the stage switches; with the DTC on refo, Newton does not converge
at the switching instant once the step before it exceeds about 3 ps. refbuf alone passes at
8 ps; refbuf + dtc fails at 4 ps and passes at 3 ps and 2 ps (decks in /tmp, not kept).

Fix: the loop bench's largest step is 3 ps (about 110 steps a VCO cycle). It costs time
(docs/notes/loop-bench-cost.md); a smaller receiver input stage, or a series gate resistor,
would be the circuit-side fix to try next, once the loop locks.
