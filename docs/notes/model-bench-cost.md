# model bench: 52 minutes a corner against review R4's 12

Seen 2026-12-20 (`python3 benches/model.py`, tt and ss_hot, build/model/full_<c>, machine load
11 to 13 on 8 cores): about 52 minutes a corner. The detector characteristic of
benches/detector.py took 18 (its own band search and Kvco runs 4, then a 140 ns transient of
371 transistors), benches/supply.py's pushing 11 (its own band and gain searches, then the
whole loop twice), the vco points 5.4, the ring noise 5.5, the DTC jitter 5. At tt the run
also stopped when benches/wake.py failed, although the designer's path fell back to an own deck.

Cause. The bench called other benches' whole functions, each repeating the operating-point
searches this bench had already made, and took more points than the model reads: the detector
characteristic's 32 samples came out bunched in a quarter of the cycle anyway (its real filter
lets vtune, and with it the ring's frequency, drift during the sweep: x from -0.07 to 0.25
cycle at tt), the vco table benched three vtunes on the neighbour bands that the band search
reads at 0.30 V only, and the DTC jitter ran 8 edges for a 0.02 ps share of 9 ps.

Fix (benches/model.py):
- detector: own deck at the operating point this bench found (ring, pmux, sspd, cmp, sscp,
  267 transistors; vreg an ideal source at its benched level), vtune held by a source so that
  the samples walk the whole cycle, 4 ps step, first edge at 8 ns (pmux bias settled);
- supply pushing: own decks at the operating point (vreg + ring with the sine, 105 ns at 4 ps,
  two periods of 20 MHz fitted; refbuf + DTC, pmux, outbuf delays at vdd -+ 5 mV). A 62 ns
  deck was tried and dropped: it moved the ring's pushing from 21 to 27 MHz/V at tt and from
  27 to 42 at ss_hot (the regulator's start tail taken for the sine);
- vco: the band nearest each target at three vtunes, its neighbours at 0.30 V (24 points,
  was 36); DTC full scale at 5 gains (was 9), the trim and the 128-code INL unchanged;
- ring ISF: 16 kicks a node (was 24), 4 cycles apart as before; DTC jitter: 4 edges (was 8);
- wake: benches/wake.py is benched last and, when it fails, the bench fails (relock has no
  source); no fallback to the own deck while benches/wake.py exists;
- relock unmet in some accumulator state (ss_hot) prints relock_us as the 40 us simulated after
  the wake, a lower bound, with a # line saying so.
Second failure, same day (`SIGNOFF_CORNER=tt python3 benches/model.py --rundir
build/modelfast/tt`): model/budget.py stopped with "the characteristic has no rising zero of
the charge". The own deck's samples covered only 0.45 cycle at tt (0.94 at ss_hot): the walk
was set from the vco table's 3.05 GHz, but in the deck (4 fF stand-ins, pmux on the phases)
the ring ran at 3.02 GHz, and with 6 VCO cycles between samples a 1 % error moves each sample
by 0.06 cycle. Also the first sample, with the pump just enabled, carried 2 to 4 times the
charge of its neighbours. Fix: the df/dvreg deck carries the detector deck's ring (pmux on
the phases, vreg ideal at vreg0) and gives the ring's frequency there; the detector deck
walks from it, 1.15/24 cycle a sample over 25 samples (a full cycle for up to 0.3 % of
residual error), and drops the first edge, as benches/detector.py does. Reruns of the two
stages on the same parameters (--resume, build/modelfast/r3_<c>) are in the report.

Every stage prints its device count, simulated time, step and minutes. The measured minutes of
the runs after the fix are in the bench's docstring: about 19 a corner at load 8 to 9, still
over R4's 12. Left to cut, each with a cost in accuracy not yet measured: benches/dtc.py
jitter() at 2 edges (2.2 min now, for a 0.015 ps share of 10 to 22 ps), the ring ISF at 12
kicks a node or 3 cycles apart (2.3 min, the largest jitter source: only with a comparison
run), the vco's coarse session at 5 bands (about 0.5 min), and benches/wake.py's own 2.5.

## Second round, 2026-12-21: 14.6 to 17.4 minutes a variant against review R22's 10

Seen in the clean-clone sign-off run of 2026-12-21 19:03 (8 jobs on 8 cores): 14.6 to 17.4
minutes a variant (signoff/pending model-time). By stage, in a loaded run at tt the same day
(`SIGNOFF_CORNER=tt python3 benches/model.py --rundir build/final/model_tt`): det 6.9, noise
4.7, wake 2.3, vco 2.2, push 1.6, ops 1.1, dtc 0.9, the model 0.6, the rest 0.6.

Cause. Part of the noise stage bought nothing: the ring's ISF ran its kicks 4 cycles apart,
placed from the vco table's frequency and not the deck's, and benches/dtc.py's jitter() ran
three noisy transients (one a noise group) where the budget reads only their sum.

Fix (benches/model.py):
- ring ISF: the run without kicks comes first and places each kick (j mod 16)/16 of a cycle
  after a rising crossing of its own, 2 cycles apart (was 4, placed from f0). The ring in this
  deck runs 1.6 to 2.5 % faster than the table's f0, so the kicks had bunched: in pairs
  (8 phases) at 2 cycles, gaps of 0.11 cycle at 4. Two transients of 26 and 25 ns, not 45 and
  45: 31 against 55 s of ngspice CPU at tt. The kick's phase is read on the kicked run's own
  crossings (it lags the clean run by up to 0.04 cycle after 32 kicks).
- refbuf + DTC jitter: one run with every noise source of benches/dtc.py (with_noise, the
  pad's 50 ohm) against one without (bench_ref_jitter): 26 against 58 s of CPU at tt. The
  budget's ref_s2 is the sum of the groups' variances, and the groups are independent.
  benches/dtc.py is unchanged (its --jitter still reports the groups).
CPU: each deck under /usr/bin/time, the committed and the new decks of tt side by side
(2026-12-21 21:54, build/h1/base_tt against build/h1/new_tt).

What it moved. bw_mhz, peaking_db, supply_jitter_pp_ps, relock_us, frac_spur_dbc and the
assertions are the same to the last digit at tt, ss_hot, ss_cold and ff_cold (these stages feed only
the budget's jitter); jitter_ps 2.0403 -> 2.0515 at tt (+0.55 %), 2.5148 -> 2.5349 ss_hot
(+0.80 %), 3.6885 -> 3.7012 ss_cold (+0.34 %), 1.8011 -> 1.7918 ff_cold (-0.5 %). Nearly all
of it is the even placement, not the shorter spacing: with even kicks 4 cycles apart the ring
term is 1.6837 against 1.6859 ps at tt, 2.1184 against 2.1241 ss_hot, 1.2899 against 1.292
ss_cold (0.1 to 0.3 %), where the bunched kicks gave 1.672, 2.100 and 1.255. Before the fix,
kicks 2 and 3 cycles apart (still from f0) moved the ISF's samples by 12 to 14 % rms against 4,
because they fell at other phases; a kick of 1.5 instead of 2 fC moved them 2.3 % rms.
The reference path's share (0.013 to 0.033 ps rms of 1.8 to 3.7) moves jitter_ps by < 0.001
ps; its 4-edge figure scatters with the seed: at tt, every source at once gave 34, 71 and 72 fs
for seeds 1 to 3, the groups' root sum 54 and 103 fs for seeds 1 and 2; over 16 edges, 73 and
76 fs (all at once, seeds 1 and 2) against 78 fs (groups, seed 1). Runs: build/h1/exp/isf*,
rj_*, build/h1/base_<c>, build/h1/fin_<c>, build/final/model_<c> (same blocks and code
before the change).

Tried and not taken:
- wake, the model bench's call with shorter runs (benches/wake.py's second wake 12 ns instead
  of 20, the first from 2 ns: 45 ns instead of 56, 18 % of the deck's CPU): the relock
  figure did not move at tt, ss_hot, ss_cold or ff_cold, but the vreg step did: -0.64 ->
  +0.51 mV at ff_cold (with the first wake 12 ns too) and 0.59 -> 0.51 mV at ss_cold, and the
  frequency error by up to 0.3 MHz. The regulator still drifts at the end of the 20 ns runs
  (the largest deviation falls at 20 ns in 4 of the 8 wakes of tt, ss_hot, ss_cold and ff_cold
  of build/final), so the vreg step is bounded by the window, and no shorter run keeps it.
- detector deck, its first refd edge one period earlier (4.06 instead of 8 ns, the samples at
  the same times, 106 instead of 110 ns): bw_mhz 13.530 -> 13.446 at tt, but 10.518 -> 13.196
  at ss_cold. Kq moved 1.2 % (the early samples carry less of the first pulse's excess), and
  the logic's pump-gain calibration in the power-on run at N = 12.2 then chose code 4 instead
  of 3 (scale 1.577 against 1.260). The calibration sits on a code boundary at ss_cold: any
  change of the characteristic of this size moves the bandwidth by a quarter
  (build/h1/d3_ss_cold).
- detector deck, 16 or 20 samples a cycle instead of 24 (a third or a sixth of the stage): on
  the benched characteristics resampled by spline, Kq falls 3 to 5 % (the 4-point fit around
  the lock point spans more of the curve) and bw_mhz 2 to 6 % at tt, ss_hot and ff_cold, beyond
  the ~3 % that the samples' placement alone moves it at 24. Not run as a bench.
- the 12 ring .noise decks in one ngspice session (alter between the analyses): the same
  spectra, 18.1 against 16.6 s. The four jitter decks as copies in one transient: 81 against
  58 s. The time is in the analyses, not in starting ngspice (0.01 s with the models).
- ring pushing deck shorter than 105 ns: the fitted p-p depends on where the fit starts even
  at 105 ns (0.56, 0.45, 0.35 ps from 5, 10, 15 ns at tt: the regulator's start tail), and on
  any shorter record more. A run without the sine as reference would remove the tail (at the
  same cost as now); not done here.
- benches/leakage.py: 13 points a seed cost 5.1 s of CPU, 3 points 3.8 s (the first
  operating point is most of it); not cut.

Cost after (benches/model.py's docstring): at tt, the committed bench and this one side by
side (build/h1/base2_tt and build/h1/fin2_tt, 2026-12-21 22:21, load 8 to 10 on 8 cores), the
noise stage 2.2 -> 1.3 minutes and the bench 10.4 -> 9.5; every other stage the same. Scaled to
the sign-off run's load (the loaded tt run took 20.7 where the committed bench took 10.4 in
the side-by-side run) that is about 2 minutes
off the 14.6 to 17.4 a variant, not a measurement. The detector deck (110 ns of 343 transistors
at 3 ps, a third of the bench) is unchanged; with it the bench stays over R22's 10 minutes under
the sign-off load. What is left there is the detector deck, and its cuts reach the bandwidth
through the pump-gain calibration's code boundary at ss_cold.

## Third round, 2026-12-22: the detector deck's ring side in its own deck (tried, not taken)

Seen in the by-hand runs of 2026-12-22 02:35 to 02:55 (`SIGNOFF_CORNER=<c> python3
benches/model.py`, load ~7 on 8 cores): 13.7 to 15.9 minutes a variant against review R22's
10, the detector deck (456 transistors since R23, 109 ns at 3 ps) 6.0 to 6.9 of them.

Tried (commit 6138f93, reverted after it): the regulator, the ring and the phases' own loads
(pmux, sel 0, on 50 fF hold capacitors as in the vco bench; presc, outbuf with 40 fF a side,
phload) in their own deck from the held ring's state, 16 ns at 3 ps; one settled period of
the eight phases (the last full cycle, the period fitted on p0 - p4's rising crossings from
7.5 ns on) drives pmux, sspd, cmp and sscp (251 transistors) through 109 ns, the same walk
of refd. Each phase is a B source of its first 16 harmonics, phased so that the ring deck's
crossing at ~8 ns is kept (largest error against the ring deck from 7.5 to 16 ns 0.9 to 1.3
mV of a 0.38 V swing at tt; 12 harmonics 1.9 mV, 8 harmonics 5.6 mV on one period). A PWL
source of the period with a point a step (r=0) was tried first: its run was ended after 4.8
minutes of CPU at tt, unfinished (each PWL corner is a breakpoint, and ngspice shortens the
step after a breakpoint; the step count was not read).

Cost, at the same load (~4 on 8 cores, 2026-12-22 02:57 to 03:06: three jobs and a loop deck
of /work/wt/run): the one-deck detector deck of build/model_tt (the 02:35 run), rerun alone
under /usr/bin/time, 5.8 minutes (349 s of CPU); the split stage 2.9 (tt) and 3.0 (ss_hot)
minutes from the bench's own `# stage det` line (held op 5 s, ring deck 27 s, detector deck
2.5 minutes). About half of the stage.

What it moved (`SIGNOFF_CORNER=<c> python3 benches/model.py --rundir build/cut_<c> --resume`,
the stages before det from the 02:35 run's params.partial.json, det, ptab, pgain, cmp and noise
rebenched, 2026-12-22 02:56 to 03:08; against the 02:35 run of the committed bench):
  corner  row                                    one deck       split
  tt      bw_mhz                                 12.737         12.464 (-2.1 %)
          peaking_db                             1.149          1.165
          Kpd at the logic's lock point          1.705          1.671 uA/rad
          offset code at N = 9.6, 12.2, 14.4     16, 15, 18     16, 15, 18
          x_lock, cm_lock                        0.2399, 0.64139 V   0.2401, 0.64141 V
          step_response.json, model side         the largest gap 2.3 % of the 10 ps step, 0.15 %
                                                 of the 100 ps step
  ss_hot  bw_mhz                                 12.577         12.473 (-0.8 %)
          peaking_db                             0.965          0.970
          Kpd                                    1.365          1.355 uA/rad
          offset code at N = 9.6, 12.2, 14.4     14, 13, 4      14, 12, 4
          x_lock, cm_lock                        0.2604, 0.61632 V   0.2601, 0.61636 V
          step_response.json, model side         1.7 % of the 10 ps step, 0.15 % of the 100 ps
The comparator's decisions at the 25 samples are the same at both corners, the pump-gain code
the same (2 at tt, 5 at ss_hot), and the held common mode within 1.2 mV at every sample.
assertion_failures is 248775 at ss_hot in both (the 02:35 run's own figure). Not taken: bw
moves 2.1 % at tt and the offset code at N = 12.2 at ss_hot.

Cause: the samples' placement, not the characteristic. The charge q(x) of the split deck, read
against the one deck's interpolated at the same x, differs by at most 0.19 fC of 11.5 (tt) and
0.18 of 5.6 (ss_hot), about the linear interpolation's own error; but the samples sit
elsewhere: x moves by up to 0.021 cycle at tt (0.011 at ss_hot), two fifths of the 0.048
between samples. In the one deck the regulator is still settling from the held state over
the whole walk (vreg 0.53222 V at 2 to 10 ns, 0.53176 at 50 to 58 ns, 0.53186 at 106 ns at
tt), and the ring's frequency with it (3.05053 GHz at 10 to 18 ns, 3.05027 at 50 to 58 ns,
3.05030 GHz fitted over the walk); the split deck's phases run at the 7.5 to 16 ns frequency
(3.05054 GHz), 8e-5 faster, and over the 300 cycles of the walk the samples slide by 0.02
cycle. model/budget.py's Kq is a 4-point fit about the charge's zero, so it reads the curve
over 0.15 to 0.3 cycle, and moving those four points moves it (-1.6 % at tt, -0.3 % ss_hot).
A diagnostic run made the split deck's phases run at the one deck's own fitted frequency
(build/diag_fixf.py, not a bench method: it reads the 02:35 run's f_deck; build/fixf_<c>,
2026-12-22 03:09): x then within 0.0036 cycle of the one deck's at tt (0.0020 at ss_hot), Kq
+0.13 % (tt) and -0.06 % (ss_hot), x_lock 0.2398 and 0.2605, cm_lock within 0.06 mV;
bw_mhz 12.783 at tt (+0.36 % on 12.737), 12.568 at ss_hot (-0.07 % on 12.577), peaking_db
1.147 and 0.965, Kpd 1.711 and 1.365 uA/rad, the offset codes at N = 9.6, 12.2, 14.4 the one
deck's (16, 15, 18 and 14, 13, 4), the model side of step_response.json within 1.6 % (tt) and
1.0 % (ss_hot) of the 10 ps step and 0.05 and 0.09 % of the 100 ps step (the step runs carry
the noise, same seeds). The DTC gain the logic settles on moved by one code at one N in each
(tt N = 14.4 95 against 94, ss_hot N = 9.6 139 against 138; in the split runs tt N = 9.6 175
against 176). The diagnostic's det stage took 3.1 (tt) and 3.2 (ss_hot) minutes.
So the split deck keeps the charge characteristic through the real sampler, comparator and
pump; what the bench's bandwidth also carries is where the walk's 25 samples fall, and that
is set by the regulator's start tail over the whole 100 ns, which only the long ring deck
gives.

Left open (not done here):
- the split deck with the walk's placement made explicit: tile the phases at the ring deck's
  frequency and set refd's period so that the samples fall at fixed x (for example the one
  deck's grid); this changes the figure's placement from the regulator's tail to a stated
  grid, a change of the bench's figure that needs its own comparison at the four corners;
- Kq less bound to placement (more samples near the zero, or a fit on a spline through all
  25): at 24 samples the placement alone moves bw by 2 to 3 % (second round above), so the
  1 % criterion for a cut cannot tell a faithful cut from a moved sample grid until the figure
  is made placement-insensitive.
The detector deck stays the one deck of R23; the bench's cost is as before (13.7 to 15.9
minutes a variant at load ~7).
