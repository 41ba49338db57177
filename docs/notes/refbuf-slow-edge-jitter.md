# refbuf: the first cut added 136 fs of jitter on the 100 ps pad edge

Found 2026-12-20 with the jitter estimate of `benches/dtc.py --jitter` (tt, code 0, 80 edges;
trial decks in /tmp/work_dtc/jit_tt).

**Failure.** The first refbuf (first stage 2/8 fins PMOS/NMOS, then 4/4, 6/6, 12/12) met its
duty (50.6 %), pushing (0.017 ps/mV) and power (~2 uW) budgets, but refo's rising edge
carried 136 fs rms against a 50 fs budget.

**Cause.** The pad edge ramps at only 5.6 mV/ps (0.56 V in 100 ps). An inverter whose input
crosses its threshold at slope s integrates its channel noise on its output node for the
t_c = sqrt(C_L*vdd/(gm*s)) it takes to swing, and adds
sigma_t^2 ~ (S_i/2) * t_c / (gm * s * C_L * vdd), S_i = 4kT*gamma*gm (0.71e-24 A^2/Hz a fin
at the switching point, ngspice .noise): sigma_t ~ (gm*C_L)^-1/4 * s^-3/4. With 10 fins
into 8 fins that is ~140 fs; the later stages, driven by fast edges, add little.

**Fix.** The first stage and its load scale together by 18 (36/144 fins into 72/72), which
keeps t_c and the threshold ratio (so the pushing and duty) and divides the jitter by ~4:
39.8 fs from refbuf's devices alone, and 31.0 fs from the pad's 50 ohm alone (not refbuf's),
`python3 benches/dtc.py --jitter` (its refbuf and source groups), tt, 80 edges, 2026-12-20
(+-8 % statistical). A scale of 12 gave 49.5 fs, too close to the budget. The first stage's
gate, ~12 fF, is small against the 100 fF pad; power stays at a few uW (6.6 uW at tt). The
skew (4x more NMOS) stays: it keeps the threshold's supply dependence to ~0.2 mV/mV, so the
rising edge moves <= 0.04 ps/mV on the 5.6 mV/ps input.
