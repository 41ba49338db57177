# Behavioural stand-ins

Each file here is an ideal model of one block with the block's own subcircuit name and ports,
so that the loop bench can run with any set of blocks swapped for their stand-ins
(`python3 benches/loop.py --beh ring,dtc`). They served to close the loop first on ideal
blocks (signs, timing, the loop constants of review R3) and then to swap in the transistor
blocks one at a time. They are not product blocks and no signoff bench uses them.

Levels and polarities are those of docs/conventions.md. The ideal ring runs from time zero
whatever ring_en says (a phase integrator cannot be stopped cheaply), and its phase is kept as
f0*time plus a small integrated deviation, so that the simulator's relative tolerance does not
act on thousands of accumulated cycles.
