# phases bench: the mux's input bias settles for ~12 ns after the ring starts and for ~0.6 ns after each sel change

Found 2026-12-20 while writing `benches/phases.py` (blocks as committed, HEAD 0fa0caf; runs
under build/probes/: exp_const4p, ph_val_tt, phases_ss_hot, phases_ss_hot2, phases_tt2).

**Failure 1: start.** With sel held at 0 (tt, band 20, vtune 0.3433 V) the delay from the
ph0 - ph4 crossing to the mp - mn crossing fell 96.3 -> 71.2 -> 67.4 -> 66.3 -> 66.0 ps at 0.9,
3.5, 6.2, 8.9 and 11.5 ns after ring_en rose and held 65.91 +- 0.02 ps from 14 ns on. The
nominal eight steps taken from 4 ns on read -2.45 .. +3.89 ps at tt and -2.58 .. +6.25 ps at
ss_hot; settled -0.15 .. +0.15 ps (tt) and -0.13 .. +0.21 ps (ss_hot).

**Failure 2: sel changes.** The first bench read 2.05 ps at ss_hot (`SIGNOFF_CORNER=ss_hot
python3 benches/phases.py`, run phases_ss_hot): its "settled" windows were 0.66 ns long and
took crossings from 0.30 ns after the change. At ss_hot the first crossing after a change is
up to 7 ps off (92.9 against 85.6 ps at ~0.2 ns), the one at ~0.4 ns 2 ps, the one at
~0.65 ns < 0.1 ps; at tt the first is up to 1 ps off. The nominal "settled" steps read
-1.04 .. +1.29 ps; held 2.3 ns and measured from 1.8 ns on they read -0.13 .. +0.21 ps.

**Cause.** While the ring is held, seven phases stand at vreg and ph4 at 0. Each phase reaches
its mux input inverter through a 60 fF coupling capacitor with a 50 kohm self-bias (~2 ns,
longer at ss_hot), so after the ring starts every input re-centres from a different held level;
and a sel change moves the transmission-gate tree's load from one input inverter to the next,
which kicks both. Neither matters in the loop, which changes sel ~2 ns before it samples and
starts the ring long before lock, but settling each selection of each seed costs ~34 ns of
244 transistors a seed, five times the R4 budget.

**Failure 3: the correction itself.** The first corrected form ran each seed through 0.66 ns
windows, crossings from 0.30 ns, and took each seed's crossing nearest the nominal's. Against
the same seeds run settled (`--validate`, ss_hot, run phases_ss_hot2): seed 5 1.092 / 1.076 ps,
seed 6 0.559 / 0.598 ps, but seed 7 1.027 / 0.404 ps, one step 1.00 ps off. Seed 7's ring
started ~35 ps later than the nominal one, so its crossings met the sel change's transient
~35 ps later, and in one window its nearest crossing fell 17 ps after the next change.

**Fix.** The start's drift comes from the held levels and the bias time constant, the same in
every seed; the sel change's transient does not cancel between seeds. The bench runs the
nominal netlist once through eight windows of 1.01 ns from 4 ns (crossings from 0.62 ns after
the change, where it has settled to < 0.1 ps at ss_hot) and through eight settled ones (2.3 ns,
crossings from 1.8 ns) from 14 ns, runs each seed only through the 1.01 ns windows, and takes
e_seed = e_seed(short) - e_nominal(short) + e_nominal(settled). ss_hot (run phases_ss_hot3):
seed 7 0.295 ps corrected against 0.387 ps settled, the largest difference in one step
0.09 ps; the worst seed, 5, read 1.097 ps here and 1.076 ps settled in run phases_ss_hot2.
With the 0.66 ns form at tt (run phases_tt2) seed 5 read 0.633 ps corrected, 0.693 settled.
