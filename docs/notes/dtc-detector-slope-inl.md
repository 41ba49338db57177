# dtc: the detector's delay grew as the square root of the ramp's time constant (bowed INL)

Found 2026-12-20 while sizing `blocks/dtc.sp` (trial benches in /tmp/work_dtc, tt).

**Failure.** With the bank's popcount error removed, the INL at the trimmed gain was still
about 1.1 ps, a smooth bow: the delay per code fell from the first codes to the last.
Measured separately, the time at which the ramp node x crossed vdd/2 was linear in the code
to 0.08 ps; the detector's own delay (x at vdd/2 to refd) went from 13.6 ps at code 0 to
21.4 ps at code 127, concave.

**Cause.** A CMOS inverter whose input ramps through its threshold at slope s charges its
output node C_L with a current that grows as gm*s*t, so its output crosses mid-rail after
t_c = sqrt(C_L*vdd/(gm*s)): the delay follows sqrt(tau) of the ramp, and the ramp's time
constant changes about 3:1 over the codes. A fixed threshold on an RC node is linear in C
(t = C*integral(dV/I(V))); the detector is not.

**Fix.** Three parts, each measured at tt:
- The first detector stage drives only a small second stage (C_L/gm small: t_c a few ps),
  then two more inverters restore the edge and drive refd: detector span 7.7 ps -> 2.5 ps,
  its curvature -1.2 ps -> -0.5 ps at mid-code.
- A fixed 16 fF on x (with the detector's own gate, ~30 fF fixed in all) keeps the ramp's time
  constant above ~30 ps at code 0 after trim, where sqrt(tau) is nearly straight.
- The bank's top-plate switches lag x by Ron*Cu, more so the more of the bank is on: a convex
  term (+0.16 to +0.26 ps at mid-code) that cancels part of the detector's concave one.
INL after trim 0.13 to 0.18 ps at tt, ss_cold and ff_hot in the trial (no mismatch). The
cancellation holds over corners because both terms scale with device speed. Final design,
dtc bench, 10 seeds, worst seed (2026-12-20): 0.20 tt, 0.20 ss_cold, 0.14 ss_hot, 0.34
ff_cold (0.27 at a 0.97 ps step), 0.23 ff_hot.
