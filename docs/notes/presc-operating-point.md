# presc: no operating point in a deck holding the prescaler

Found 2026-12-20 with `python3 benches/mux_check.py --only presc` (tt): ngspice printed NaN on
every node and "Transient op failed, timestep too small" after gmin and source stepping.

**Cause.** A TSPC stage leaves qb floating while its clock is low (and x or y floating in
some states while it is high): at DC those nodes see only off devices, the operating point
has no unique solution there, and Newton diverges. Which static clkin level fails changed
with small edits of the deck (the 0.15 fF wire loads, the analysis card); `.options klu`,
gmin, pivot and optran settings did not cure it. A 100 Mohm shunt on each of the four qb
nodes did, and so did an initial condition on them; shunts on x, y or the stack nodes did
not. (The loop deck had already met this and sets `.option rshunt=1e10`:
`loop-operating-point.md`.)
**Fix.** The block states its own starting state: `.ic v(q1b)=0 v(q2b)=0 v(q3b)=0 v(q4b)=0`
inside the subcircuit (ngspice scopes it to each instance). It holds the four nodes only while
the operating point is found; the transient then runs free, and the divider's starting state
is arbitrary anyway. With it the operating point converged for static clkin of 0, 0.1, 0.275,
0.45 and 0.55 V and for the sine, without gmin stepping.

**Addendum (ff_cold, 2026-12-20).** In the loop deck at ff_cold without rshunt the operating
point failed again: with the clock held high, stage 1's x1 has no DC path either (PMOS path
cut by the clock, NMOS by q1b = 0), and the cold corner's leakage no longer picks a value.
The .ic now also sets x1..x4 to vdd (the state after the clock's last low phase with qb low);
see docs/notes/loop-operating-point.md for the bisection (build/loopbench/opff).
