# dtc bench: ngspice aborted with "Timestep too small" at a source breakpoint

Found 2026-12-20 while writing `benches/dtc.py` (decks in /tmp/work_dtc/exp).

**Failure.** A 128-edge transient aborted at 123.55 ns with "Timestep too small; timestep =
6.25e-25: trouble with node vgain7#branch"; a 16-edge one at 17.9375 ns (a refin pulse
edge). The node named changed from run to run; options (reltol, abstol, gmin, rshunt, vntol,
ramptime, gear) and 1 kohm in series with the code sources changed nothing.

**Cause.** The maximum step divided the edge grid. With 2 ps (or 0.5 ps) steps after a pulse
breakpoint the time points fall on multiples of the step, and the later breakpoints (1 ns
apart, code changes at odd ps) are exact multiples too; the accumulated time lands 1e-24 s
short of a breakpoint and the step needed to reach it is below ngspice's minimum. The log
shows the accepted time points 2 ps apart right up to 17.93750 ns.

**Fix.** The bench's maximum step is 1.93 ps, which divides neither the 1 ns period nor the
source edges (125 ps, 375 ps, 61.3 ps, 23.7 ps), and the code and gain sources change at odd
times (61.3 ps after refo falls, 23.7 ps edges). The jitter estimate holds its noise samples
for 0.4937 ps for the same reason. With 1.93 ps the delays are within ~30 fs of a 0.49 ps run
at ss_hot and the INL within 0.02 ps of a 0.97 ps run at tt. At ff_cold, whose edges are the
fastest, the refd edge meeting the grid at a code-dependent phase leaves a ripple of ~90 fs
rms (15 fs at 0.97 ps): the worst seed's INL reads 0.34 ps against 0.27 ps, on the safe side
of the 1 ps row. Larger steps are not usable: 2.37 ps gave 0.3 ps errors and 4.7 ps shifted
delays by 0.8 ps even with trtol = 1 (ngspice's step control does not see the devices'
charges here, so only the maximum step bounds the error).
