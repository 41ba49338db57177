#!/usr/bin/env python3
"""model bench: the blocks' parameters at one corner, the loop model around the real logic,
and the noise budget.

Command bench (every block in `cell`). At the corner of $SIGNOFF_HEADER / $SIGNOFF_NETLIST
(outside signoff: SIGNOFF_CORNER=<corner>, spicelib writes the header) it
  1. benches the blocks near the target bands only and writes params.json (and the model's
     params.txt) in its run folder; each parameter names its source in params.json;
  2. builds model/ (real-number block models around rtl/'s gsc_ctrl) with Verilator there;
  3. runs the scenarios, each with its own per-period noise (below): power-on start-up at
     N = 9.6, 12.2 and 14.4; the pump-gain calibration from power-on at N = 12.2, once a seed
     for seeds 1 to 20; a reference phase step inside the detector's linear range and one
     beyond it; 100 us of standby and the wake in each of the five accumulator states, with
     RELOCK_SEEDS (8) seeds a state and once without noise; the 10 mV p-p, 20 MHz supply sine,
     path by path; the locked loop left alone for 2^16 periods (the jitter check);
  4. runs model/budget.py (bandwidth, peaking, jitter, spur) on params.json;
and prints
  bw_mhz, peaking_db      closed-loop -3 dB bandwidth and peaking of the sampled loop (budget.py)
  jitter_ps               rms 10 kHz to 100 MHz (budget.py)
  supply_jitter_pp_ps     output p-p for the supply sine: the in-loop paths (ring via vreg,
                          refbuf + DTC, pmux) each run in the model, plus the output buffer's
                          own p-p; the paths' p-p add (architecture, supply budget)
  relock_us               wake to within 5 ps mean phase error (model, 100 us standby; the
                          mean over 8 noisy wakes a state, the worst state: below)
  frac_spur_dbc           (budget.py, from the benched INL and the phase-step errors)
  assertion_failures      every assertion firing, every period, over all runs, plus each
                          calibration run (seeds 1 to 20) that ends outside 8 to 16 MHz or
                          is not done (STATUS[14]) within 30000 periods
with the parameters as # comments, and exits non-zero with a one-line reason naming the stage
(a bench stage of the list below, the model's parameters, build or runs, or the budget) when a
bench or the model fails.

Noise in the model's runs (review R21, R23). Every scenario draws per-period noise from the
budget's own figures (model/budget.py source_noise, on this params.json): the ring's
free-running phase noise (noise.ring's S_phi, 1/f^2 and flicker parts as tabulated) as a phase
increment a period, the regulator's noise (noise.vreg_v2) through df/dvreg, the pump's charge
noise a decision (noise.pump_q2_by_code at the code in use), the held difference's kT/C
(noise.c_hold), the sampling instant's jitter (noise.ref_s2 and the budget's -150 dBc/Hz
reference floor) and the filter resistor's 4kTR; how each is drawn: model/gsc_model.sv's
header and noise_draws. Seeds are fixed: the calibration runs take 1 to 20, the other runs
101, 102, .. in the order they run (poweron_n9p6 101 .. jitter_n12p2 113), the relock's
more runs 200 + 10 j + i (state j, i = 1 .. 7); the output's `# noise:` line names each
run's seed. --no-noise runs them without (development only).
The jitter check: the locked loop's TIE over 2^16 periods after the calibration, its
periodogram over 10 kHz to 100 MHz, against budget.py's jitter at the code that run settled on
over the same band (# line; also its fractional lines at fref/5, 2 fref/5 over that window
with the level the noise alone gives in one bin). budget.json keeps the calibration's spread
(pgcal_spread: each seed's done period, code, rail and bandwidth; codes, bandwidth min, max,
mean, sd) and the jitter check (model_tie_check).
With the noise, three rows read the noise as well as the loop (--reuse runs of 2026-12-22
01:34 to 01:36 at tt, ss_hot, ss_cold, ff_cold, build/n2_<corner> against build/q2_<corner>):
one run's 8-period mean of the sampled phase has an sd of 0.8 to 1.8 ps, so at ss_hot and
ss_cold its 5 ps window is left again late in the 40 us after the wake (relock_us 38.4, 39.5
against 0.092, 0.076 without; relock_us is now judged on the mean over seeds, below,
docs/notes/model-relock-noise.md); frac_spur_dbc's 500-period window holds the noise of its bin
(-60.0 to -63.9 dBc against -76.1 to -83.0 without); the step lines' 1 ps settling band is
within the noise. step_response.json carries the noise too (the loop bench runs its own model
runs, without noise).

Parameter sources (each run's params.json says which was used):
  f(band, vtune), Kvco      benches/vco.py run_points: bands 0, 4, .., 28, 31 at 0.30 V, then
                            the band nearest each target (2.4, 3.05, 3.6 GHz) at 0.15, 0.30,
                            0.45 V and its two neighbours at 0.30 V (24 points in all); other
                            bands and the neighbours' tuning scaled for the band search only
  df/dvreg                  own deck: ring with the phases' own loads (pmux, presc, outbuf,
                            phload; 4 fF a phase until R23), vreg an ideal source +-10 mV,
                            target band
  DTC delay(code, gain)     benches/dtc.py: full scale at 5 gains (span_ps), the trim gain
                            (find_gain) and all 128 codes at it (delays_ps), no mismatch
  detector characteristic   own deck (review R23): the regulator (blocks/vreg.sp) and the ring
                            with the phases' own loads as in blocks/pll_core.sp (pmux, presc,
                            outbuf with 40 fF a side, phload), sspd, cmp (ofs 16), sscp at
                            pump-gain code 4 (the calibration's reset code), vtune held at the
                            lock point's (band and vtune for 3.05 GHz); 25 samples 1.15/24 cycle
                            apart at the vco bench's frequency there (same regulator and loads),
                            the first edge (pump just enabled) not one; each sample's held vsp
                            and vsn. Until R23: an ideal vreg, 4 fF a phase, pump code 2
                            (docs/notes/model-det-loads.md)
  charge by code and vtune  own DC deck: sscp at the 8 codes and vtune 0.15, 0.30, 0.45 V and
                            the deck's, at each sample's own held vsp and vsn: the deck's charge
                            plus an effective pulse width (fitted on the deck's own charge)
                            times the current's change from code 4 at the deck's vtune; the
                            model interpolates it in vtune (pllm.sv det_charge). pgain_scale
                            (the budget's) is its slope at the lock point by code. Until R23:
                            one DC gm ratio at vsp = vsn = 0.575 V, no vtune axis
  comparator threshold      own decks: cmp at ofs 0, 8, 12, 16, 20, 31, staircases of
                            vsp - vsn about the detector deck's held common mode at its lock
                            point (25, 2.5, 0.25 mV steps); the model interpolates the threshold
                            between the codes. Until R23: ofs 16 and 20 at 0.575 V in 1 mV
                            steps (docs/notes/model-cmp-common-mode.md)
  leakage, helper, preset   benches/leakage.py leakage() when it exists, else an own op of
                            sscp + lpf in standby at vtune 0.15, 0.30, 0.45 V (no mismatch);
                            helper current and the preset's level and resistance by op
  supply pushing            own decks at the operating point: vreg + ring with the 20 MHz sine
                            on vdd (ring via vreg), refbuf + DTC, pmux and outbuf delays at
                            vdd -+ 5 mV (benches/supply.py repeats the band and gain searches
                            and the whole loop twice)
  noise                     ring ISF by charge kicks (16 a node, 2 cycles apart, placed evenly
                            over the cycle from the run without kicks) and .noise at 12 bias
                            points; vreg and pump .noise; kT/C of sspd; refbuf + DTC: every
                            noise source of benches/dtc.py's jitter at once, 4 edges
  wake                      benches/wake.py wake(), benched last; when it fails this bench fails
                            (a source of the relock row); the own deck (vreg + ring, ring_en
                            rising three times) only when benches/wake.py is not there
  wake's frequency error    from the benched vreg step and the benched pushing (review R25):
                            ferr(t) = df/dvreg x (vreg(t) - vreg at the wake's end), vreg(t)
                            the wake deck's trace after ring_en rises from the held operating
                            point (wake A, 0.5 ns bin means over 19.5 ns, the end the last
                            2 ns), df/dvreg the kvreg stage's; the model adds it bin by bin
                            from ring_en's rise and holds vreg at the wake's end less before it
                            as the regulator's deviation from then on (wake_ferr; until issue 22
                            the wake bench's early-against-late error, held for a constant
                            10 ns, and the largest vreg step held). Printed: the bins, the
                            largest error and its decay time (wake_ferr_max_mhz,
                            wake_ferr_decay_ns: ring_en's rise to the end of the last bin over
                            1/e of the largest)
  filter                    R1, C1, C2 of blocks/lpf.sp times rscale / cscale
Each stage prints `# stage NAME: what it simulated (devices, time, step); minutes`.

relock_us (review R24: relock at each accumulator state, with noise): for each of the five
accumulator states of N = 12.2 the standby run (standby_n12p2_<j>) and 7 more of the same
scenario with their own seeds (standby_n12p2_<j>_s<i>), 8 noisy wakes; their sampled phase
errors, each aligned to its own wake (the first period with ring_en high), are averaged period
by period, and the row is judged on that mean (the deterministic part of the transient, what a
user of the loop gets on average) with the landed rule: wake to the end of the first 8-period
window from which on the 8-period mean stays within 5 ps of its mean over the 400 periods
before the standby, to the run's end (40 us after the wake). relock_us is the largest over the
states; when in some state the mean is not within 5 ps by the run's end, relock is unmet and
printed as the 40 us (a lower bound) with a # line saying so. Per state a # line gives the
mean's relock, each seed's own first entry into the 5 ps band (not its last exit) as a spread,
the state's run without noise (standby_n12p2_<j>_nf) and, over 10 us after the wake to the end,
the sd of the mean's and of one seed's 8-period mean and the mean's largest excursion; and the
landed rule on each seed alone (the noise's extremes). The mean can enter the band before any
seed does: early in the acquisition the seeds' errors have both signs (ss_cold, state 4: the
mean 0.040 us, the seeds' first entries 0.044 to 0.104 us, build/e2_ss_cold, --reuse,
2026-12-22 01:42; 10 periods after the wake the seeds' 8-period means -81 to +36 ps, their
mean -4.4 ps, in the same 8 runs remade from their seeds); a # line gives the slowest seed's
first entry. The 35 more noisy runs' traces are removed once read (their seeds make them
again); the 40 more runs' assertions count like any run's. With --no-noise the standby run
alone a state.

The run folder keeps params.json, budget.json and step_response.json (the phase-step
responses at N = 12.2 for the loop bench's model_agreement).

Cost (review R22: 10 minutes a variant on one core), stage by stage in minutes; each run prints
its own stages. Runs, 2026-12-21, one core each on the shared 8-core machine:
  A  `SIGNOFF_CORNER=tt python3 benches/model.py --rundir build/final/model_tt`, 18:10, four
     corners at once with other jobs; the clean-clone sign-off run of 19:03 (commit ed06f5e,
     8 jobs on 8 cores) took 14.6 to 17.4 a variant
  B  the same command on commit 5340daf (build/h1/base2_tt) and
  C  on this bench (build/h1/fin2_tt), B and C at once from 22:21 (load 8 to 10)
  stage         what it simulates                                               A     B     C
  vco           benches/vco.py run_points, 265 transistors, 24 points in two
                sessions, ~2.2 ns a point at 4 ps                                2.2   1.2   1.2
  df/dvreg      own deck: ring + pmux (152; R23 below), 10.5 ns at 3 ps          0.2   0.2   0.2
  DTC           benches/dtc.py: refbuf + dtc (35), 5 spans, find_gain (10
                spans), 128 codes in one 130 ns transient                        0.9   0.6   0.6
  detector      own deck: ring, pmux, sspd, cmp, sscp (343; vreg an ideal
                source; R23 below), 110 ns at 3 ps                               6.9   3.3   3.3
  pump gain     own DC decks: sscp (129), 8 codes                                0.1   0.0   0.0
  comparator    own decks: cmp (30), 2 x 41 ns at 2 ps                           0.3   0.2   0.2
  leakage etc.  benches/leakage.py (11 DC sweeps, 162) and own ops of sscp + lpf 1.1   0.6   0.6
  pushing       own decks: vreg + ring (119) 105 ns at 4 ps; refbuf + dtc 2 x 3
                edges; pmux (60) and outbuf (18) 4 x 3 ns at 1 ps                1.6   0.8   0.8
  noise         ring (92): two transients at 2 ps, 45 + 45 ns (A, B; ISF
                kicks 4 cycles apart) or 26 + 25 ns (C; 2 apart, placed from the
                run without kicks), 12 .noise; vreg and pump .noise; refbuf + dtc
                jitter over 5 edges, 4 runs (A, B) or 2 (C, every source at once) 4.7   2.2   1.3
  wake          benches/wake.py wake() (its docstring: 259 transistors, 56 ns
                at 4 ps, rerun at 3 ps where 4 ps stops)                          2.3   1.0   1.0
  the model     Verilator build (~11 s), 13 runs of 30k to 47k periods, budget   0.5   0.2   0.3
  in all                                                                        20.7  10.4   9.5
The model's runs with the noise and the calibration's seeds (33 runs: the 13, 20 calibration
runs of 10k to 12k periods, one of 90k periods), --reuse at tt, ss_hot, ss_cold, ff_cold, three
at once, 2026-12-22 01:34 to 01:36: 0.16 to 0.18 minutes a corner (the calibration 0.07 to
0.08), against 0.14 to 0.17 for the same runs without the noise; the Verilator build ~11 s more.
The relock's ensemble adds 40 runs (35 with noise, 5 without) to the 5 standby runs: 45 runs of
55,501 periods, 2,497,635 in all, 0.35 to 0.37 minutes a corner, and the model's 73 runs 0.47
to 0.52 (--reuse at tt, ss_hot, ss_cold, ff_cold, 2026-12-22 01:42 to 01:44, three at once then
one, build/e2_<corner>).
At ss_hot (build/h1/base_ss_hot, 21:22, against build/h1/fin_ss_hot, 22:07, at other loads)
the noise stage took 2.4 and 1.3. CPU of the changed decks at tt (ngspice under /usr/bin/time,
side by side): ISF 55 -> 31 s, refbuf + DTC jitter 58 -> 26 s. Still over R22's 10 minutes
under the sign-off load: the detector deck is a third of the bench, and neither of its cuts
tried kept the bandwidth (docs/notes/model-bench-cost.md).

Review R23 (2026-12-22) changed the detector, pump-gain and comparator stages. Their minutes,
the loop bench's model stage (bench_all with LOOP_STAGES; the power-on at N = 12.2), three
such jobs at once on the machine (load ~3):
  D  before: commit 2bbfac2 by a driver in build/r23 (base_<corner>), from 01:27
  E  after: `SIGNOFF_CORNER=<c> python3 benches/loop.py --rundir build/r23/loop_<c>`, 01:55
  stage         what it simulates (after)                            D ss_hot ss_cold  E ss_hot ss_cold
  detector      own deck: vreg, ring and its loads, pmux, sspd, cmp,
                sscp (456; was 343 with an ideal vreg), 109 ns at 3 ps       3.3     3.7       4.5     4.9
  pump table    own DC decks: sscp (129), 32 decks of 25 points             -       -         0.3     0.5
  pump gain     own DC decks: sscp (129), 8 codes (printed only)             0.0     0.0       0.1     0.0
  comparator    own decks: cmp (30) x 6 codes, 9 + 12 + 12 ns at 2 ps
                (was 2 x 41 ns)                                              0.2     0.2       0.5     0.5
  the three                                                                  3.5     3.9       5.4     5.9
So the bench takes ~2 minutes more a variant: over R22's 10 minutes under the sign-off load
(8.4 to 10.5 in the clean-clone sign-off run of 2026-12-21 22:53). The loop bench, which runs
these stages, took 31.2 (model stage 7.8) at ss_hot and 33.7 (8.8) at ss_cold in E, against
30.9 (7.0) and 33.0 (7.6) in build/l13b, 2026-12-21 22:11 (within its 40). The whole bench at
tt after R23 (`SIGNOFF_CORNER=tt python3 benches/model.py --rundir build/r23/model_tt`,
2026-12-22 02:07, three jobs at once): 11.8 minutes, the detector stage 4.7 of them. The
df/dvreg deck with the phases' own loads (R23, 238 transistors against 152) took 0.3 minutes
alone at tt and ss_cold (build/r23/kv_<corner>, 02:20) against 0.1 to 0.2.

Usage: python3 benches/model.py [--rundir DIR] [--reuse | --resume | --replay] [--blocks SNAPSHOT]
                                [--no-noise]
  --reuse   take params.json from DIR instead of benching (a designer's rerun of the model)
  --resume  take the stages already in DIR/params.partial.json (a stopped run)
  --replay  read the logs of decks already run in DIR (same text) instead of rerunning them
  --blocks  a copy of blocks/ to bench (while others edit them)
  --no-noise  the model's runs without their noise (to set the rows with it against without)
none of them under signoff.
"""
import argparse
import importlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicelib as sl  # noqa: E402

sys.path.insert(0, str(HERE.parent / "model"))
import budget  # noqa: E402

ROOT = sl.ROOT
MODEL = ROOT / "model"
FREF = 250e6
T_REF = 1 / FREF
TARGETS = {"n9p6": 9.6, "n12p2": 12.2, "n14p4": 14.4}
VTS = (0.15, 0.30, 0.45)
CM_LOADS = "4f"          # per phase, standing in for the phase loads in the small decks
DTC_JIT_EDGES = 4        # the reference path's jitter: edges (+-35 % statistical on its share,
                         # 0.02 to 0.03 of 2 to 2.5 ps rms)
DET_NPH = 24             # detector samples over one VCO cycle (1/24 = 14 ps at 3.05 GHz)
DET_WALK = 1.15          # ... taken 1.15/24 cycle apart, so that 25 of them cover the cycle
STEP_DET = 3e-12         # the detector deck's largest step (110 a VCO cycle); at 4 ps the deck
                         # stopped at ss_cold and ff_cold 58 ps after the first reference edge
                         # (docs/notes/model-det-cold-op.md)
DET_PGAIN = 2            # the pump-gain code of the pump-noise and standby decks: the one
                         # nearest the pump before the code (gm 126 against 130 uS at tt,
                         # docs/notes/sscp-pump-gain-code.md); the detector deck's is DET_CODE
ISF_KICKS = 16           # ring ISF: kicks a node, placed evenly over the cycle ...
ISF_CYC = 2              # ... this many cycles apart (against 4: ring jitter +0.13 % at tt, +0.27 %
                         # at ss_hot, 2026-12-21; docs/notes/model-bench-cost.md)
PUSH_TSTOP = 105e-9      # ring pushing deck: two 20 MHz periods after 5 ns (62 ns moved the figure +45 %)


class BenchError(Exception):
    pass


# The stage running now, named in the one-line reason when a bench or the model fails.
STAGE = ["set-up"]


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def other(name):
    """A helper's bench module when its file exists, else None."""
    if not (HERE / f"{name}.py").exists():
        return None
    return importlib.import_module(name)


def hdr_vdd(hdr):
    m = re.search(r"(?mi)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", hdr)
    if not m:
        raise BenchError("no .param vdd in the header")
    return float(m.group(1))


def block_text(name):
    """The subcircuit text of one block from the netlist (signoff's, or the block file)."""
    text = sl.netlist()
    if f".subckt {name}" not in text:
        text = (pathlib.Path(getattr(sl, "BLOCKS_DIR", ROOT / "blocks")) / f"{name}.sp").read_text()
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not m:
        raise BenchError(f"no .subckt {name} in the netlist")
    return m.group(0)


def cells(names):
    return "\n".join(block_text(n) for n in names) + "\n"


def pg_sources(code):
    """Rail-level sources for sscp's pump-gain code pg2..pg0 (MSB first)."""
    return "\n".join(f"Vpg{i} pg{i} 0 {{{(code >> i) & 1}*vdd}}" for i in (2, 1, 0))


def xcross(t, v, level=0.0, rising=True):
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def load_wr(path, ncol):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] < 2 * ncol:
        raise BenchError(f"{path}: expected {ncol} columns")
    return a[:, 0], [a[:, 2 * i + 1] for i in range(ncol)]


# ---- 1. the blocks' parameters ---------------------------------------------------------------

def filter_values():
    text = block_text("lpf")
    rs, cs = sl.param("rscale"), sl.param("cscale")
    vals = {}
    for name, scale in (("R1", rs), ("C1", cs), ("C2", cs), ("Rp1", rs), ("Rp2", rs)):
        m = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([a-zA-Z]*)\*", text)
        if not m:
            raise BenchError(f"lpf: no {name} line of the form {{value*scale}}")
        mult = {"": 1, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9, "meg": 1e6}[m.group(2).lower()]
        vals[name] = float(m.group(1)) * mult * scale
    return vals


def bench_vco(rundir):
    import vco
    coarse = [(b, 0.30) for b in (0, 4, 8, 12, 16, 20, 24, 28, 31)]
    res = vco.run_points(coarse, rundir / "vco", "coarse")
    fc = {b: res[(b, 0.30)][0] * 1e9 for b, _ in coarse}
    bs = np.array(sorted(fc))
    lf = np.log([fc[b] for b in bs])
    near = {}
    for tag, n in TARGETS.items():
        ft = n * FREF
        best = float(np.interp(math.log(ft), lf, bs))
        near[tag] = int(round(best))
    # the band nearest each target at three vtunes (its Kvco and tuning shape), its two
    # neighbours at 0.30 V only (the band search's table)
    pts = {(near[t], v) for t in near for v in VTS}
    pts |= {(min(max(near[t] + d, 0), 31), 0.30) for t in near for d in (-1, 1)}
    res2 = vco.run_points(sorted(pts), rundir / "vco", "near")
    table, mid = {}, {}
    for (b, v), r in res2.items():
        table.setdefault(b, {})[v] = r[0] * 1e9
    vreg0 = float(np.mean([r[1] for r in res2.values()]))
    for b in list(table):
        if len(table[b]) < len(VTS):
            mid[b] = table.pop(b)[0.30]
    # full 32-band table for the band search: benched bands exact; others from the coarse
    # points at 0.30 V (log-interpolated) with the tuning of the nearest benched band
    full = np.zeros((32, 3))
    benched = sorted(table)
    for b in range(32):
        if b in table:
            full[b] = [table[b][v] for v in VTS]
        else:
            nb = min(benched, key=lambda x: abs(x - b))
            f30 = mid[b] if b in mid else math.exp(float(np.interp(b, bs, lf)))
            full[b] = [f30 * table[nb][v] / table[nb][0.30] for v in VTS]
    return {"table": full.tolist(), "benched_bands": benched, "near": near, "vreg0": vreg0,
            "coarse": {str(b): fc[b] for b in fc}, "mid_bands": {str(b): mid[b] for b in mid},
            "points": len(coarse) + len(pts)}


KVREG_CELLS = ["ring", "pmux", "presc", "outbuf", "phload"]


def bench_kvreg(rundir, band, vt, vreg0):
    """df/dvreg of the ring with the phases' own loads as in blocks/pll_core.sp (pmux, sel 0, on
    the sampler's 50 fF hold capacitors as in the vco bench; presc, outbuf with 40 fF a side,
    phload; until R23 pmux and 4 fF a phase), vreg an ideal source; returns it and the
    frequency at vreg0."""
    hdr = sl.header()
    vdd = hdr_vdd(hdr)
    bits = "\n".join(f"Vb{i} band{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(5))
    steps = (vreg0 - 0.01, vreg0, vreg0 + 0.01)
    win = [(2.5e-9 + 3e-9 * k, 4.5e-9 + 3e-9 * k) for k in range(3)]
    pwl = f"0 {steps[0]} 4.6n {steps[0]} 4.65n {steps[1]} 7.6n {steps[1]} 7.65n {steps[2]}"
    import vco
    held = vco.held_ic(vco.held_state(band, vt, rundir / "kvreg_held", hdr))   # as the detector deck
    deck = f"""* model bench: df/dvreg of the ring, vreg from an ideal source
{hdr}
{cells(KVREG_CELLS)}
Vdd vdd 0 {{vdd}}
Xpmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 mp mn pmux
Chp mp 0 50f
Chn mn 0 50f
Xpresc vdd 0 p0 div16 presc
Xoutbuf vdd 0 p0 p4 ring_en outp outn outbuf
Clp outp 0 40f
Cln outn 0 40f
Xphload vdd 0 p1 p2 p3 p4 p5 p6 p7 phload
Vrg vreg 0 pwl({pwl})
Vt vtune 0 {vt}
Ven ring_en 0 pwl(0 0 50p 0 100p {vdd})
{bits}
Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring
{sl.REFO_CLOCK}
{held}.control
tran 3p 10.5n 0 3p
wrdata kvreg.txt v(p0)-v(p4)
.endc
.end
"""
    sl.run(deck, rundir / "kvreg", "kvreg")
    t, (v,) = load_wr(rundir / "kvreg" / "kvreg.txt", 1)
    tc = xcross(t, v)
    f = []
    for a, b in win:
        x = tc[(tc > a) & (tc < b)]
        if len(x) < 4:
            raise BenchError("kvreg: the ring does not run")
        f.append(1 / np.polyfit(np.arange(len(x)), x, 1)[0])
    return (f[2] - f[0]) / (steps[2] - steps[0]), f[1]


def bench_dtc(rundir, f_targets):
    import dtc
    nl = dtc._plain_netlist()
    gains = [0, 64, 128, 192, 255]       # 1/fs is nearly straight in the code: a spline through 5
    spans = {g: dtc.span_ps(nl, g, rundir / "dtc", f"span{g}") for g in gains}
    fs = {g: spans[g] * 128 / 127 for g in gains}
    # the trim at 3.05 GHz by the dtc bench's own search; at 2.4 and 3.6 GHz (starts with
    # overrides only: the logic's LMS finds its own) from the table below
    g0 = dtc.find_gain(1e12 / (8 * f_targets["n12p2"]), rundir / "dtc" / "n12p2")
    d = np.array(dtc.delays_ps(list(range(128)), g0, rundir / "dtc"))
    line = d[0] + (d[127] - d[0]) * np.arange(128) / 127
    inl = d - line
    fs_inl = (d[127] - d[0]) * 128 / 127
    # full scale by gain: the benched points and the trim point, a cubic spline through
    # 1/fs (the DTC's 1/G law makes 1/fs nearly straight in the gain code)
    from scipy.interpolate import CubicSpline
    knots = dict(fs)
    knots[int(g0)] = fs_inl
    gk = sorted(knots)
    g_all = np.arange(256)
    fs_all = 1 / CubicSpline(gk, [1 / knots[g] for g in gk])(g_all)
    trims = {tag: int(np.argmin(np.abs(fs_all - 1e12 / (8 * f)))) for tag, f in f_targets.items()}
    trims["n12p2"] = int(g0)
    return {"d0_ps": float(d[0]), "fs_ps": fs_all.tolist(), "fs_benched": {str(g): fs[g] for g in gains},
            "gain_trim": trims, "inl_ps": inl.tolist(), "fs_inl_ps": float(fs_inl),
            "inl_max_ps": float(np.max(np.abs(inl)))}


# The held ring's state for the detector deck's operating point (the ring is held at t = 0,
# ring_en rises at 50 ps): at ss_cold and ff_cold the deck finds no operating point without it
# ("Transient op failed, timestep too small", model bench runs of 2026-12-21 03:20,
# docs/notes/model-det-cold-op.md). The values are the held ring's own operating point in the
# vco bench's deck at this band and vtune (benches/vco.py held_state), as in the loop bench:
# constants written by hand held the sink's filtered gate gf off its own value through its
# 10 us filter, and at the specification's corners of 2026-12-21 the deck stopped at ff_cold
# ("timestep too small" at 8.05 ns, node p0; docs/notes/loop-held-ring-ic.md).


# The ring's loads in the detector deck, as in blocks/pll_core.sp: the regulator (vreg.sp) supplies
# the ring; pmux on all eight phases, the prescaler and the output buffer (enabled with the ring,
# 40 fF a side, as the vco bench's deck) on ph0/ph4, the dummy loads on the other six. Until R23
# the deck had an ideal vreg at its benched level and 4 fF a phase (docs/notes/model-det-loads.md).
DET_CELLS = ["vreg", "ring", "pmux", "presc", "outbuf", "phload", "sspd", "cmp", "sscp"]
DET_CODE = 4     # the detector deck's pump-gain code: the calibration's reset code (rtl/gsc_pgcal.sv);
                 # the other codes and vtunes by the pump's transfer (bench_pump_table)


def detector_deck(hdr, band, vt, nph, per_ref, held_ic):
    """vreg + ring with the phases' own loads, pmux (sel 0), sspd, cmp (ofs 16), sscp (pump on at
    DET_CODE, vtune held): refd from an ideal source whose period walks the sampled phase
    DET_WALK/nph of a VCO cycle each edge (per_ref from the ring's frequency in the vco bench's
    deck, the same regulator and loads), so that the walk covers the cycle."""
    vdd = hdr_vdd(hdr)
    bits = "\n".join(f"Vb{i} band{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(5))
    ofs = "\n".join(f"Vo{i} ofs{i} 0 {vdd if (16 >> i) & 1 else 0}" for i in range(5))
    t0 = 8e-9                              # ring started, pmux input bias (1.8 ns) settled
    tstop = t0 + (nph + 1) * per_ref + 2.0e-9
    return f"""* model bench: detector characteristic through the real vreg, ring, loads, pmux, sspd, cmp, sscp
{hdr}
{cells(DET_CELLS)}
Vdd vdd 0 {{vdd}}
Vsup vdds 0 {{vdd}}
Ven en 0 {{vdd}}
Vre ring_en 0 pwl(0 0 50p 0 100p {{vdd}})
Vt vtp 0 {vt}
{bits}
{ofs}
Vsel sel 0 0
Vpe pump_en 0 {{vdd}}
Vfu fup 0 0
Vfd fdn 0 0
{pg_sources(DET_CODE)}
Vr refd 0 PULSE(0 {{vdd}} {t0} 20p 20p {per_ref / 2 - 20e-12:.6e} {per_ref:.6e})
Xvreg vdd 0 en ring_en vreg vreg
Xring vreg 0 vtp band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring
{sl.REFO_CLOCK}
Xpmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 sel sel sel mp mn pmux
Xpresc vdd 0 p0 div16 presc
Xoutbuf vdd 0 p0 p4 ring_en outp outn outbuf
Clp outp 0 40f
Cln outn 0 40f
Xphload vdd 0 p1 p2 p3 p4 p5 p6 p7 phload
Xsspd vdd 0 mp mn refd vsp vsn pulse cclk sspd
Xcmp vdd 0 vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq cmp
Xsscp vdds 0 vsp vsn pulse pump_en fup fdn pg2 pg1 pg0 vtune sscp
Vvt vtune 0 {vt}
{held_ic}.control
tran {STEP_DET:.0e} {tstop:.6e} 0 {STEP_DET:.0e}
wrdata det.txt v(p0)-v(p4) v(refd) v(vsp)-v(vsn) i(Vvt) v(cmpq) v(pulse) v(vsp)+v(vsn) v(vreg)
.endc
.end
""", tstop


def f_quad(fv, vt):
    """The ring's frequency at vt from the vco bench's three points (Lagrange, as pllm.sv)."""
    x, y = VTS, fv
    return sum(y[i] * np.prod([(vt - x[j]) / (x[i] - x[j]) for j in range(3) if j != i])
               for i in range(3))


def bench_detector_own(rundir, band, vt, f0, nph=DET_NPH):
    hdr = sl.header()
    vdd = hdr_vdd(hdr)
    # the sampled phase walks 1.15/nph cycle an edge: the nph + 1 samples (the first edge,
    # with the pump just enabled, is not one) cover 1.2 cycles at f0, a full one when the ring
    # runs up to 0.15 % off f0 in this deck (12 cycles an edge: 0.036 cycle a sample per 0.3 %).
    # refd's period is the loop's (~4 ns, 12 VCO cycles): sspd's pump pulse comes from RC taps
    # that discharge only while refd is low, so a ~2 ns period (6 cycles, as this deck had until
    # 2026-12-21) cut the pulse from ~300 to ~130 ps and Kpd to ~0.4 of the loop's
    # (docs/notes/sscp-charge-per-volt.md).
    per_ref = (12 + DET_WALK / nph) / f0
    import vco
    held = vco.held_ic(vco.held_state(band, vt, rundir / "det_held", hdr))
    deck, tstop = detector_deck(hdr, band, vt, nph, per_ref, held)
    sl.run(deck, rundir / "det", "det", timeout=1800)
    t, (vph, refd, vd, ivt, cq, pulse, vsum, vrg) = load_wr(rundir / "det" / "det.txt", 8)
    if t[-1] < tstop * 0.999:
        raise BenchError("detector deck: transient stopped short")
    xr = xcross(t, vph)
    tr = xcross(t, refd, vdd / 2)
    tp = xcross(t, pulse, vdd / 2)
    # the ring's frequency in this deck over the samples (the walk's check) and the regulator
    m = t > 8e-9
    xs = xr[xr > 8e-9]
    f_deck = float(1 / np.polyfit(np.arange(len(xs)), xs, 1)[0]) if len(xs) > 8 else float("nan")
    vreg_mean = float(np.mean(vrg[m]))
    rows = []
    for k, ts in enumerate(tr):
        if ts < 8e-9 + per_ref / 2 or ts + 1.5e-9 > t[-1]:     # the first: pump just enabled
            continue
        prev = xr[xr <= ts]
        nxt = xr[xr > ts]
        if not len(prev) or not len(nxt):
            continue
        x = (ts - prev[-1]) / (nxt[0] - prev[-1])
        x = x - math.floor(x + 0.5)
        hold = float(np.interp(ts + 0.25e-9, t, vd))
        m = (t > ts) & (t < ts + 1.5e-9)
        q = float(-np.trapezoid(ivt[m], t[m]))     # i(Vvt) < 0: the pump sinks from vtune
        c = int(np.interp(ts + 1.0e-9, t, cq) > vdd / 2)
        cm = float(np.interp(ts + 0.25e-9, t, vsum)) / 2      # held common mode, as hold
        rows.append((x, hold, q, c, cm))
    if len(rows) < nph - 2:
        raise BenchError(f"detector deck: only {len(rows)} samples")
    pulses = tp[tp > tr[0]]
    t_pulse = float(np.median([p - tr[tr < p][-1] for p in pulses[:10]]))
    tpf = xcross(t, pulse, vdd / 2, rising=False)
    t_width = float(np.median([tpf[tpf > p][0] - p for p in pulses[:10] if np.any(tpf > p)]))
    rows.sort()
    x, vd_, q_, c_, cm_ = (np.array(c) for c in zip(*rows))
    # the held common mode at the lock point (the rising zero of q nearest x = 0, as
    # model/budget.py kq_at_lock takes it): the comparator's threshold is benched about it
    zs = [(x[i] - q_[i] * (x[i + 1] - x[i]) / (q_[i + 1] - q_[i]), i)
          for i in range(len(x) - 1) if q_[i] <= 0 < q_[i + 1]]
    if not zs:
        raise BenchError("detector deck: the charge has no rising zero over the cycle")
    x0, i0 = min(zs, key=lambda z: abs(z[0]))
    cm_lock = float(np.interp(x0, x[i0:i0 + 2], cm_[i0:i0 + 2]))
    vd_lock = float(np.interp(x0, x[i0:i0 + 2], vd_[i0:i0 + 2]))
    # the comparator in this deck (ofs 16) decides on the held difference: its threshold in
    # place lies between the largest vd decided 0 and the smallest decided 1 (a check of the
    # comparator bench, ~70 mV wide at 25 samples; None when the decisions overlap)
    v0, v1 = vd_[c_ == 0], vd_[c_ == 1]
    th16 = ([float(v0.max()), float(v1.min())] if len(v0) and len(v1) and v0.max() < v1.min()
            else None)
    gap = float(np.max(np.diff(np.r_[x, x[0] + 1.0])))
    return {"x": x.tolist(), "vd": vd_.tolist(), "q": q_.tolist(), "cmp": c_.tolist(),
            "cm": cm_.tolist(), "x_lock": float(x0), "cm_lock": cm_lock, "vd_lock": vd_lock,
            "cmp16_bracket": th16, "t_pulse": t_pulse, "t_width": t_width, "code": DET_CODE,
            "vtune": vt, "f_walk": f0, "f_deck": f_deck, "vreg": vreg_mean, "x_gap": gap}


def bench_pulse_own(rundir):
    """Start of sspd's pump pulse after refd's rising edge (50 % to 50 %)."""
    hdr = sl.header()
    vdd = hdr_vdd(hdr)
    deck = f"""* model bench: sspd pulse timing
{hdr}
{cells(['sspd'])}
Vdd vdd 0 {{vdd}}
Vmp mp 0 0.3
Vmn mn 0 0.25
Vr refd 0 PULSE(0 {{vdd}} 1n 20p 20p 1.98n 4n)
X1 vdd 0 mp mn refd vsp vsn pulse cclk sspd
.control
tran 1p 5n 0 1p
wrdata p.txt v(refd) v(pulse)
.endc
.end
"""
    sl.run(deck, rundir / "pulse", "pulse")
    t, (r, pu) = load_wr(rundir / "pulse" / "p.txt", 2)
    tr = xcross(t, r, vdd / 2)
    tp = xcross(t, pu, vdd / 2)
    tf = xcross(t, pu, vdd / 2, rising=False)
    if not len(tr) or not np.any(tp > tr[0]):
        raise BenchError("sspd: no pump pulse after refd")
    start = float(tp[tp > tr[0]][0])
    if not np.any(tf > start):
        raise BenchError("sspd: the pump pulse does not end")
    return start - float(tr[0]), float(tf[tf > start][0]) - start


CMP_CODES = (0, 8, 12, 16, 20, 31)      # trim codes benched: the model interpolates between
                                        # them (the loops walked ofs 7 to 16, 2026-12-21; at tt
                                        # the threshold is within 0.4 mV of a line from 20 to 31)
CMP_PASSES = ((-0.1, 0.1, 9), 11, 11)   # staircase: +-100 mV in 25 mV, then 2.5 mV, then 0.25 mV
                                        # about the previous pass's bracket (threshold +-0.125 mV)


def cmp_deck(hdr, cm, stairs, name):
    """One instance of cmp a trim code, each with its own staircase of vsp - vsn about the
    common mode cm (a level a 1 ns cclk period, decided on cclk's rising edge at 0.5 ns)."""
    lines = []
    for j, (code, lv) in enumerate(stairs):
        pts = []
        for i, v in enumerate(lv):
            a = i * 1e-9
            pts.append((a + 0.05e-9, v))
            pts.append((a + 0.95e-9, v))
        pp = " ".join(f"{t:.4e} {cm + v / 2:.6f}" for t, v in pts)
        pn = " ".join(f"{t:.4e} {cm - v / 2:.6f}" for t, v in pts)
        ofs = " ".join(f"o{j}_{i}" for i in (4, 3, 2, 1, 0))
        lines += [f"Vp{j} vsp{j} 0 pwl({pp})", f"Vn{j} vsn{j} 0 pwl({pn})"]
        lines += [f"Vo{j}_{i} o{j}_{i} 0 {{{(code >> i) & 1}*vdd}}" for i in (4, 3, 2, 1, 0)]
        lines.append(f"X{j} vdd 0 vsp{j} vsn{j} cclk {ofs} q{j} cmp")
    n = max(len(lv) for _, lv in stairs)
    body = "\n".join(lines)
    qs = " ".join(f"v(q{j})" for j in range(len(stairs)))
    return f"""* model bench: comparator thresholds at the held common mode ({name})
{hdr}
{cells(['cmp'])}
Vdd vdd 0 {{vdd}}
Vc cclk 0 PULSE(0 {{vdd}} 0.5n 20p 20p 0.46n 1n)
{body}
.control
tran 2p {n * 1e-9:.4e} 0 2p
wrdata cmp.txt {qs}
.endc
.end
""", n


def bench_cmp_own(rundir, cm, codes=CMP_CODES):
    """The comparator's threshold at each trim code of `codes`, vsp/vsn about the held common
    mode cm (the detector deck's at its lock point; until R23 this bench held 0.575 V, ~65 mV
    below it, and gave 1.5 to 2.5 mV a code against ~3.9: docs/notes/model-cmp-common-mode.md).
    One deck a pass, one cmp a code in it, each on its own staircase: +-100 mV in 25 mV steps,
    then 2.5 mV and 0.25 mV steps across the bracket of the pass before, each fine staircase
    started 5 mV below it (a known previous decision). Threshold: between the last level
    decided 0 and the first decided 1 (the decisions must be monotonic)."""
    hdr = sl.header()
    vdd = hdr_vdd(hdr)
    lo, hi, n = CMP_PASSES[0]
    br = {c: (lo, hi) for c in codes}
    for k, npts in enumerate([n] + list(CMP_PASSES[1:])):
        pend, widen = list(codes), 0
        while pend:
            stairs = []
            for c in pend:
                a, b = br[c]
                lv = np.linspace(a - widen * (b - a), b + widen * (b - a), (2 * widen + 1) * (npts - 1) + 1)
                if k:
                    lv = np.r_[lv[0] - 5e-3, lv]
                stairs.append((c, lv))
            deck, nst = cmp_deck(hdr, cm, stairs, f"pass {k}" + (f", widened {widen}" if widen else ""))
            sub = rundir / (f"cmp_p{k}" + (f"w{widen}" if widen else ""))
            sl.run(deck, sub, "cmp")
            a_ = np.loadtxt(sub / "cmp.txt")
            t = a_[:, 0]
            missed = []
            for j, (c, lv) in enumerate(stairs):
                q = a_[:, 2 * j + 1]
                dec = np.array([np.interp(i * 1e-9 + 0.95e-9, t, q) > vdd / 2 for i in range(len(lv))])
                if k:
                    dec, lv = dec[1:], lv[1:]
                ones, zeros = np.nonzero(dec)[0], np.nonzero(~dec)[0]
                if len(ones) and len(zeros) and zeros.max() > ones.min():
                    raise BenchError(f"cmp ofs {c}: decisions not monotonic in "
                                     f"{lv[0] * 1e3:.2f} .. {lv[-1] * 1e3:.2f} mV (pass {k})")
                if not len(ones) or not len(zeros):
                    # the threshold depends a little on the level before: at ss_cold ofs 16
                    # decided 0 at 0 mV after -10 mV and 1 at 0 mV after -5 mV (2026-12-22
                    # 02:04); a finer pass whose bracket misses it is rerun a bracket wider
                    # on each side, at the same step, up to twice
                    missed.append(c)
                    continue
                br[c] = (float(lv[zeros.max()]), float(lv[ones.min()]))
            pend, widen = missed, widen + 1
            if pend and (k == 0 or widen > 2):
                raise BenchError(f"cmp ofs {', '.join(map(str, pend))}: the threshold outside "
                                 f"the staircase (pass {k}, widened {widen - 1})")
    th = [float(sum(br[c]) / 2) for c in codes]
    slope = float(np.polyfit(codes, th, 1)[0])
    return {"cm": cm, "codes": list(codes), "th": th, "vos": th[list(codes).index(16)],
            "step": slope}


def standby_deck(hdr, vt, fup=0, fdn=0, preset=0, vreg=0.55):
    return f"""* model bench: sscp + lpf at one vtune, op
{hdr}
{cells(['sscp', 'lpf'])}
Vdd vdd 0 {{vdd}}
Vrg vreg 0 {vreg}
Vsp vsp 0 0.575
Vsn vsn 0 0.575
Vpu pulse 0 0
Ven pump_en 0 0
Vfu fup 0 {{{fup}*vdd}}
Vfd fdn 0 {{{fdn}*vdd}}
Vpr preset 0 {{{preset}*vdd}}
{pg_sources(DET_PGAIN)}
Vv1 vt1 0 {vt}
Vv2 vt2 0 {vt}
X1 vdd 0 vsp vsn pulse pump_en fup fdn pg2 pg1 pg0 vt1 sscp
X2 vreg 0 preset vt2 lpf
.control
op
print i(Vv1) i(Vv2)
.endc
.end
"""


def op_i(log):
    vals = dict((k.lower(), float(v)) for k, v in
                re.findall(r"(?m)^\s*i\((\w+)\)\s*=\s*(\S+)", log))
    if "vv1" not in vals or "vv2" not in vals:
        raise BenchError("op: currents not printed")
    return vals["vv1"], vals["vv2"]


def bench_ops_own(rundir, vreg0, leak_needed):
    """Standby leakage of vtune (sscp + lpf, no mismatch), helper current, preset level."""
    hdr = sl.header()
    r = {}
    if leak_needed:
        worst = 0.0
        for vt in VTS:
            log, _ = sl.run(standby_deck(hdr, vt, vreg=vreg0), rundir / f"leak{int(vt*100):03d}", "op")
            i1, i2 = op_i(log)
            worst = max(worst, -(i1 + i2))       # i(V) < 0: current drawn out of vtune
        r["leak_a"] = worst
    log, _ = sl.run(standby_deck(hdr, 0.30, fup=1, vreg=vreg0), rundir / "helpup", "op")
    up = op_i(log)[0]
    log, _ = sl.run(standby_deck(hdr, 0.30, fdn=1, vreg=vreg0), rundir / "helpdn", "op")
    dn = op_i(log)[0]
    r["i_help_a"] = (up - dn) / 2
    ip = []
    for vt in (0.2, 0.4):
        log, _ = sl.run(standby_deck(hdr, vt, preset=1, vreg=vreg0), rundir / f"pre{int(vt*10)}", "op")
        ip.append(op_i(log)[1])                  # > 0: lpf sources into the held node
    # i = (vp - vt)/Rp: two points give Rp and vp
    rp = (0.4 - 0.2) / (ip[0] - ip[1])
    vp = 0.2 + ip[0] * rp
    r["r_preset"] = rp
    r["v_preset_frac"] = vp / vreg0
    return r


def bench_wake_own(rundir, band, vt):
    """vreg + ring, ring_en rising three times: the regulator's step and the start delay."""
    hdr = sl.header()
    vdd = hdr_vdd(hdr)
    bits = "\n".join(f"Vb{i} band{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(5))
    loads = "\n".join(f"Cl{i} p{i} 0 {CM_LOADS}" for i in range(8))
    ons = [(2.0e-9, 14.0e-9), (20.13e-9, 32.0e-9), (38.27e-9, 50.0e-9)]
    pts = ["0 0"]
    for a, b in ons:
        pts += [f"{a:.5e} 0 {a + 50e-12:.5e} {vdd}", f"{b:.5e} {vdd} {b + 50e-12:.5e} 0"]
    deck = f"""* model bench: wake of vreg + ring
{hdr}
{cells(['vreg', 'ring'])}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vre ring_en 0 pwl({' '.join(pts)})
Vt vtune 0 {vt}
{bits}
Xvreg vdd 0 en ring_en vreg vreg
Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring
{sl.REFO_CLOCK}
{loads}
.control
tran 3p 50n 0 3p
wrdata wake.txt v(p0)-v(p4) v(vreg)
.endc
.end
"""
    sl.run(deck, rundir / "wake", "wake", timeout=1800)
    t, (v, vr) = load_wr(rundir / "wake" / "wake.txt", 2)
    tc = xcross(t, v)
    delays, steps, ferr = [], [], []
    # vreg's trace after the first wake (from the operating point) in 0.5 ns bins to 1 ns
    # before the ring stops, as benches/wake.py gives it (model wake_ferr)
    a0, b0 = ons[0][0] + 25e-12, ons[0][1]
    nb = int((b0 - a0 - 1e-9) / 0.5e-9)
    cum = np.concatenate([[0.0], np.cumsum(np.diff(t) * (vr[1:] + vr[:-1]) / 2)])
    edges = a0 + 0.5e-9 * np.arange(nb + 1)
    bins = np.diff(np.interp(edges, t, cum)) / 0.5e-9
    trace = {"wake": "1", "vreg_bins_v": bins.tolist(), "vreg_end_v": float(np.mean(bins[-4:])),
             "vreg_before": float(np.mean(vr[(t > ons[0][0] - 1e-9) & (t < ons[0][0])]))}
    for a, b in ons:
        te = a + 25e-12
        x = tc[(tc > te) & (tc < b)]
        if len(x) < 20:
            raise BenchError("wake: the ring does not start")
        per = np.median(np.diff(x[-12:]))
        # start delay: the steady crossings extrapolated back to ring_en's edge
        n = np.arange(len(x))
        late = n >= len(x) // 2
        c = np.polyfit(n[late], x[late], 1)
        delays.append(c[1] - te)
        before = float(np.mean(vr[(t > a - 1e-9) & (t < a)]))
        seg = vr[(t > a) & (t < a + 10e-9)]
        dev = seg - before
        steps.append(float(dev[np.argmax(np.abs(dev))]))
        # frequency error in the first 4 ns against the settled period
        early = x[(x > te) & (x < te + 4e-9)]
        if len(early) > 3:
            ferr.append((1 / np.mean(np.diff(early)) - 1 / per))
    # the start delay is extrapolated from the settled crossings, so it already holds the
    # start-up transient: no separate frequency error; the scatter is the spread of the three
    return {"vreg_step_mv": float(max(steps, key=abs)) * 1e3,
            "start_delay_ps": float(np.mean(delays)) * 1e12,
            "start_scatter_ps": float(np.max(delays) - np.min(delays)) * 1e12,
            "freq_err_mhz": 0.0, "per_wake": [trace], "trace_dt_s": 0.5e-9}


def bench_push_own(rundir, band, vt, f0, gain, vreg0):
    """Supply pushing at 20 MHz, ps p-p per 10 mV p-p, by path (own decks)."""
    import dtc
    hdr = sl.header()
    vdd = hdr_vdd(hdr)
    out = {}
    # ring via vreg: the 20 MHz sine on vdd, the ring's phase modulation open loop
    bits = "\n".join(f"Vb{i} band{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(5))
    loads = "\n".join(f"Cl{i} p{i} 0 {CM_LOADS}" for i in range(8))
    deck = f"""* model bench: ring via vreg, 10 mV p-p 20 MHz on vdd
{hdr}
{cells(['vreg', 'ring'])}
Vdd vdd 0 SIN({{vdd}} 5m 20meg 5n 0 0)
Ven en 0 {{vdd}}
Vre ring_en 0 pwl(0 0 50p 0 100p {vdd})
Vt vtune 0 {vt}
{bits}
Xvreg vdd 0 en ring_en vreg vreg
Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring
{sl.REFO_CLOCK}
{loads}
.control
tran 4p {PUSH_TSTOP:.4e} 0 4p
wrdata push.txt v(p0)-v(p4)
.endc
.end
"""
    sl.run(deck, rundir / "push_ring", "push", timeout=1800)
    t, (v,) = load_wr(rundir / "push_ring" / "push.txt", 1)
    tc = xcross(t, v)
    x = tc[tc > 5e-9]
    n = np.arange(len(x))
    c = np.polyfit(n, x, 1)
    tie = x - np.polyval(c, n)
    # fit the 20 MHz component of the TIE (the regulator's own settling is slower)
    w = 2 * np.pi * 20e6
    A = np.c_[np.sin(w * x), np.cos(w * x), np.ones_like(x), x - x.mean()]
    co, *_ = np.linalg.lstsq(A, tie, rcond=None)
    tie_pk = math.hypot(co[0], co[1])
    out["ring_pp_ps"] = 2 * tie_pk * 1e12
    # frequency modulation amplitude per volt of vdd: TIE_pk = df_pk / (f0 * w)
    out["ring_hz_per_v"] = tie_pk * f0 * w / 5e-3
    # refbuf + DTC: delay pad -> refd at vdd -+ 5 mV (the blocks' supply; 20 MHz is slow for
    # them), code 64 at the trim gain
    nl = dtc._plain_netlist()
    seq = [(gain, 64), (gain, 64)]
    dp = dtc.run_seq(nl, seq, rundir / "push_ref", "p", dv=0.005)[1][1]
    dm = dtc.run_seq(nl, seq, rundir / "push_ref", "m", dv=-0.005)[1][1]
    out["ref_s_per_v"] = (dp - dm) * 1e-12 / 0.01
    # pmux: delay of the mp - mn crossing at vdd -+ 5 mV, ideal phases
    out["mux_s_per_v"] = delay_push(rundir / "push_mux", hdr, "pmux", f0)
    out["outbuf_s_per_v"] = delay_push(rundir / "push_outbuf", hdr, "outbuf", f0)
    return out


def delay_push(sub, hdr, block, f0):
    """Delay of a phase block (pmux sel 0, or outbuf) per volt of its supply: ideal ring
    phases (0.275 +- 0.275 V sines), vdd -+ 5 mV, output crossing against input crossing."""
    res = []
    t_end, t_meas = (3e-9, 1.5e-9) if block == "pmux" else (4.5e-9, 3.0e-9)
    for dv in (0.005, -0.005):
        ph = "\n".join(f"Vp{j} p{j} 0 SIN(0.275 0.275 {f0:.6e} 0 0 {-45 * j})" for j in range(8))
        if block == "pmux":
            inst = "X1 vs 0 p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 op on pmux\nCo1 op 0 50f\nCo2 on 0 50f"
        else:
            # en held low through the operating point, then high: the held buffer's slicer
            # inputs sit at the rails, a state Newton finds at every corner (enabled from the
            # start, the self-biased slicers and their cross pair gave no operating point at
            # ss_cold, vdd - 5 mV: docs/notes/model-outbuf-push-op.md); measured from 3 ns,
            # long after the slicers' ~0.4 ns bias settling
            inst = ("Ven en 0 PWL(0 0 50p 0 100p {vdd+" + str(dv) + "})\n"
                    "X1 vs 0 p0 p4 en op on outbuf\nCo1 op 0 40f\nCo2 on 0 40f")
        deck = f"""* model bench: {block} delay at vdd {dv * 1e3:+.0f} mV
{hdr}
{cells([block])}
Vs vs 0 {{vdd+{dv}}}
{ph}
{inst}
.control
tran 1p {t_end:.1e} 0 1p
wrdata d.txt v(p0)-v(p4) v(op)-v(on)
.endc
.end
"""
        d = sub / f"{'p' if dv > 0 else 'm'}"
        sl.run(deck, d, "d")
        t, (vi, vo) = load_wr(d / "d.txt", 2)
        ci = xcross(t, vi)
        co = xcross(t, vo)
        ci = ci[ci > t_meas]
        co = co[co > t_meas]
        if len(ci) < 3 or len(co) < 3:
            raise BenchError(f"{block} pushing: no output edges")
        dl = [co[co > c][0] - c for c in ci[:-1] if np.any(co > c)]
        res.append(float(np.median(dl)))
    return (res[0] - res[1]) / 0.01



# ---- noise: the ring's ISF by kicks, .noise at the cycle's bias points --------------------

def ring_base(hdr, band, vt, vreg0):
    vdd = hdr_vdd(hdr)
    bits = "\n".join(f"Vb{i} band{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(5))
    loads = "\n".join(f"Cl{i} p{i} 0 {CM_LOADS}" for i in range(8))
    return f"""{hdr}
{cells(['ring'])}
Vrg vreg 0 {vreg0}
Vt vtune 0 {vt}
{bits}
Xring vreg 0 vtune band4 band3 band2 band1 band0 ring_en rck p0 p1 p2 p3 p4 p5 p6 p7 ring
{sl.REFO_CLOCK}
{loads}
"""


# The ISF decks' largest step, and its retry: at ss_cold (2026-12-23, build/simA) the kicked
# run stopped with "timestep too small" at 23 ns at 2 ps and ran at 1.5 ps; gear stopped at the
# same point. Both runs take the retry's step, so that the kicked and the free run compare.
ISF_TMAX = ("2p", "1.5p")


def bench_ring_isf(rundir, band, vt, vreg0, f0, nk=ISF_KICKS, cyc=ISF_CYC, q=2e-15):
    """Phase shift per kicked charge against the phase of the cycle, at ph0 and at the ring's
    common source node vsr: nk kicks on each, cyc cycles apart, in one transient, against the
    same transient without kicks. The run without kicks comes first: kick j lands (j mod nk)/nk
    of a cycle after its rising crossing of ph0 - ph4 cyc*j cycles after the start, so that the
    kicks sample the cycle evenly whatever the ring's frequency in this deck (from the table's
    f0 they bunched: in pairs at cyc 2, gaps of 0.11 cycle at cyc 4; the ring here runs 1.6 to
    2.5 % faster than f0). Returns x, h_ph0, h_vsr (rad/C) and node voltages."""
    hdr = sl.header()
    vdd = hdr_vdd(hdr)
    T0 = 1 / f0
    t_start = 3e-9
    w = 2e-12
    ipk = 2 * q / w

    def pwl(times):
        pts = ["0 0"]
        for t in times:
            pts.append(f"{t:.6e} 0 {t + w / 2:.6e} {ipk:.6e} {t + w:.6e} 0")
        return "pwl(" + " ".join(pts) + ")"

    def run(tag, src, tstop, tmax):
        deck = f"""* model bench: ring ISF by charge kicks ({'with' if src else 'without'} kicks)
{ring_base(hdr, band, vt, vreg0)}
Ven ring_en 0 pwl(0 0 50p 0 100p {vdd})
{src}
.control
tran 1p {tstop:.6e} 0 {tmax}
wrdata isf.txt v(p0)-v(p4) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xring.vsr) i(Vrg)
.endc
.end
"""
        sl.run(deck, rundir / f"isf_{tag}", "isf", timeout=1800)
        return np.loadtxt(rundir / f"isf_{tag}" / "isf.txt")
    # without kicks: long enough for a ring 5 % slower than f0
    tstop_a = t_start + (2 * nk * cyc + 2) * T0 * 1.05 + 0.5e-9
    err = None
    for tmax in ISF_TMAX:
        try:
            a = run("a", "", tstop_a, tmax)
            ta, va = a[:, 0], a[:, 1]
            rise = xcross(ta, va)
            per = float(np.median(np.diff(rise[rise > t_start])))
            i0 = int(np.argmax(rise > t_start))
            if i0 + 2 * nk * cyc + 1 >= len(rise):
                raise BenchError("ring ISF: too few cycles in the run without kicks")
            tk = [rise[i0 + j * cyc] + (j % nk) / nk * per - w / 2 for j in range(2 * nk)]
            tstop = tk[-1] + cyc * per + 0.5e-9
            b = run("b", f"Ik0 0 p0 {pwl(tk[:nk])}\nIk1 0 xring.vsr {pwl(tk[nk:])}\n", tstop,
                    tmax)
        except sl.SimError as e:
            if "imestep too small" not in str(e):
                raise
            err = e
            continue
        if err is not None:
            print(f"# note: isf: both runs at a largest step of {tmax} after {err}")
        break
    else:
        raise err
    tb, vb = b[:, 0], b[:, 1]
    ca = np.sort(np.r_[xcross(ta, va), xcross(ta, va, rising=False)])
    cb = np.sort(np.r_[xcross(tb, vb), xcross(tb, vb, rising=False)])
    n = min(len(ca), len(cb))
    ca, cb = ca[:n], cb[:n]
    if np.max(np.abs(cb - ca)) > 0.25 * T0:
        raise BenchError("ring ISF: a kick moved the ring by more than a quarter cycle")
    shift = cb - ca                               # > 0: the kicked ring is late
    rise_b = xcross(tb, vb)
    xs, hs = [], []
    for j, t in enumerate(tk):
        nxt = tk[j + 1] if j + 1 < len(tk) else tstop - 0.2e-9
        before = shift[(ca > t - 0.9 * per) & (ca < t - 0.05 * per)]
        after = shift[(ca > nxt - 0.9 * per) & (ca < nxt - 0.05 * per)]
        if not len(before) or not len(after):
            raise BenchError("ring ISF: no crossings around a kick")
        dphi = -2 * np.pi * (after.mean() - before.mean()) / per
        r0 = rise_b[rise_b <= t][-1]              # the kicked ring's own phase at the kick
        xs.append(((t + w / 2 - r0) / per) % 1.0)
        hs.append(dphi / q)
    xs, hs = np.array(xs), np.array(hs)
    i_ring = -float(np.mean(a[ta > t_start, 21]))        # i(Vrg), the 11th vector
    # node voltages at nb bias points of one clean cycle of the run without kicks
    nb = 12
    r0 = rise[rise > tstop_a - 4 * per][0]
    bias = []
    for m in range(nb):
        t = r0 + m / nb * per
        bias.append([float(np.interp(t, ta, a[:, 2 * c + 1])) for c in range(1, 10)])
    return {"x_ph0": xs[:nk].tolist(), "h_ph0": hs[:nk].tolist(), "x_vsr": xs[nk:].tolist(),
            "h_vsr": hs[nk:].tolist(), "period": per, "bias": bias, "i_ring": i_ring,
            "tstop_ns": [tstop_a * 1e9, tstop * 1e9]}


def bench_ring_noise(rundir, band, vt, vreg0, isf):
    """Current noise into ph0 and vsr (A^2/Hz) at the bias points: every phase node and vsr
    forced to its value at that instant of the cycle, .noise of the forcing sources' current
    (sparse solver: KLU breaks .noise)."""
    hdr = sl.header()
    vdd = hdr_vdd(hdr)
    spec = {"ph0": [], "vsr": []}
    freq = None
    for m, b in enumerate(isf["bias"]):
        force = "\n".join(f"Vf{c} p{c} 0 {b[c]:.6f}" for c in range(8))
        deck = f"""* model bench: ring noise at bias point {m} of {len(isf['bias'])}
{ring_base(hdr, band, vt, vreg0)}
Ven ring_en 0 {vdd}
{force}
Vfs xring.vsr 0 {b[8]:.6f}
H0 o0 0 Vf0 1
Hs os 0 Vfs 1
Vdmy din 0 dc 0 ac 1
Rdmy din 0 1k
.options sparse
.control
noise v(o0) Vdmy dec 8 1e3 1e10
setplot noise1
wrdata n0.txt onoise_spectrum
noise v(os) Vdmy dec 8 1e3 1e10
setplot noise3
wrdata ns.txt onoise_spectrum
.endc
.end
"""
        d = rundir / f"rnoise{m:02d}"
        sl.run(deck, d, "n")
        a0 = np.loadtxt(d / "n0.txt")
        a1 = np.loadtxt(d / "ns.txt")
        freq = a0[:, 0]
        spec["ph0"].append((a0[:, 1] ** 2).tolist())
        spec["vsr"].append((a1[:, 1] ** 2).tolist())
    return {"f": freq.tolist(), "s_ph0": spec["ph0"], "s_vsr": spec["vsr"]}


def ring_phase_noise(isf, rn, nodes_ph=8):
    """S_phi(f) of the free ring (rad^2/Hz, one-sided):
        dphi/dt = sum over nodes n of h_n(x(t)) i_n(t)
        S_dphi/dt(f) = sum_n [ mean_x(h_n^2 S_n,white) + (mean_x(h_n sqrt(S_n,flicker(f))))^2 ]
    with S_n,white the density at 1 GHz, S_n,flicker(f) = S_n(f) - S_n,white; the eight
    phase nodes alike (ph_j's ISF and noise are ph0's shifted by j/8), vsr once."""
    f = np.asarray(rn["f"])
    nb = len(isf["bias"])
    xb = np.arange(nb) / nb
    iw = int(np.argmin(np.abs(f - 1e9)))
    sd = np.zeros_like(f)
    for node, count in (("ph0", nodes_ph), ("vsr", 1)):
        x = np.asarray(isf[f"x_{node}"])
        h = np.asarray(isf[f"h_{node}"])
        o = np.argsort(x)
        hb = np.interp(xb, x[o], h[o], period=1.0)
        S = np.asarray(rn[f"s_{node}"])                 # nb x nf
        sw = S[:, iw]
        white = np.mean(hb ** 2 * sw)
        fl = np.sqrt(np.clip(S - sw[:, None], 0, None))
        flick = np.mean(hb[:, None] * fl, axis=0) ** 2
        sd += count * (white + flick)
    return f, sd / (2 * np.pi * f) ** 2


def bench_vreg_noise(rundir, i_ring, vreg0):
    hdr = sl.header()
    deck = f"""* model bench: vreg output noise, the ring as its mean current
{hdr}
{cells(['vreg'])}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vre ring_en 0 {{vdd}}
Xvreg vdd 0 en ring_en vreg vreg
Iload vreg 0 {i_ring:.6e}
Vdmy din 0 dc 0 ac 1
Rdmy din 0 1k
.options sparse
.control
noise v(vreg) Vdmy dec 8 1e3 1e10
setplot noise1
wrdata nv.txt onoise_spectrum
.endc
.end
"""
    sl.run(deck, rundir / "vnoise", "n")
    a = np.loadtxt(rundir / "vnoise" / "nv.txt")
    return a[:, 0].tolist(), (a[:, 1] ** 2).tolist()


def pump_on(code):
    """sscp alone, pumping: pulse and pump_en high, vsp = vsn = 0.575 V (a deck's source may
    move vsp), vtune held at 0.30 V by Vvt, pump-gain code `code`."""
    return f"""Vdd vdd 0 {{vdd}}
Vsp vsp 0 0.575
Vsn vsn 0 0.575
Vpu pulse 0 {{vdd}}
Ven pump_en 0 {{vdd}}
Vfu fup 0 0
Vfd fdn 0 0
{pg_sources(code)}
Vvt vtune 0 0.30
X1 vdd 0 vsp vsn pulse pump_en fup fdn pg2 pg1 pg0 vtune sscp"""


def bench_pump_noise(rundir, t_w, code=DET_PGAIN):
    """Charge noise of one pump pulse at pump-gain code `code`: sscp on (pulse, pump_en high),
    vsp = vsn, vtune held; white current density into vtune at 1 GHz times half the pulse
    width (two-sided)."""
    hdr = sl.header()
    deck = f"""* model bench: pump noise during the pulse, pump-gain code {code}
{hdr}
{cells(['sscp'])}
{pump_on(code)}
H0 o0 0 Vvt 1
Vdmy din 0 dc 0 ac 1
Rdmy din 0 1k
.options sparse
.control
noise v(o0) Vdmy dec 8 1e6 1e10
setplot noise1
wrdata np.txt onoise_spectrum
.endc
.end
"""
    sub = rundir / ("pnoise" if code == DET_PGAIN else f"pnoise{code}")
    sl.run(deck, sub, "n")
    a = np.loadtxt(sub / "np.txt")
    s1g = float(np.interp(1e9, a[:, 0], a[:, 1] ** 2))
    return s1g / 2 * t_w


def bench_pgain_own(rundir):
    """The pump's transconductance at each pump-gain code: sscp alone, pulse and pump_en high,
    vtune held at 0.30 V, vsp - vsn at -20 and +20 mV around 0.575 V (DC); "scale" relative to
    code DET_PGAIN. Printed only since R23: the model takes the charge at each code from
    bench_pump_table, at the held samples' own vsp and vsn."""
    hdr = sl.header()
    gm = []
    for code in range(8):
        deck = f"""* model bench: pump transconductance at pump-gain code {code}
{hdr}
{cells(['sscp'])}
{pump_on(code)}
.control
dc Vsp 0.555 0.595 0.04
print i(Vvt)
.endc
.end
"""
        log, _ = sl.run(deck, rundir / f"pg{code}", "dc")
        vals = [float(v) for v in re.findall(r"(?m)^\s*\d+\s+\S+\s+(\S+)\s*$", log)]
        if len(vals) != 2:
            raise BenchError(f"pump-gain code {code}: the DC sweep printed {len(vals)} points, not 2")
        # a positive sample sinks from vtune: the source delivers it, i(Vvt) falls
        gm.append(-(vals[1] - vals[0]) / 0.04)
    if any(g <= 0 for g in gm) or any(b <= a for a, b in zip(gm, gm[1:])):
        raise BenchError("pump-gain code: the transconductance does not rise with the code: "
                         + ", ".join(f"{g * 1e6:.1f}" for g in gm) + " uS")
    return {"gm_s": gm, "scale": [g / gm[DET_PGAIN] for g in gm]}


def kq_rising_zero(x, q):
    """The rising zero of q(x) nearest x = 0 and the slope there (C per cycle), as
    model/budget.py kq_at_lock takes the lock point; None when q has no rising zero."""
    return budget.rising_zero(x, q)


def bench_pump_table(rundir, det):
    """The pump's charge at every pump-gain code and at vtune 0.15, 0.30, 0.45 V and the
    detector deck's, for each of the detector deck's samples: sscp's output current into a held
    vtune at each sample's own held vsp and vsn (the detector deck's, so at its common mode),
    pulse and pump_en high, a DC deck a code and vtune sweeping the samples.
    The pump's output copies conduct all the time and only their cascodes steer the current
    to vtune during the pulse (blocks/sscp.sp), so the charge of a pulse is its current times
    an effective width plus the steering's edge charge: both fitted on the detector deck's
    own charge at its code and vtune (DET_CODE), against the current at that code and vtune.
    q(x; code, vt) = q_det(x) + t_eff * (I(x; code, vt) - I(x; DET_CODE, vt_det)): the
    detector deck's transient charge exactly at its point, the DC transfer's change elsewhere."""
    hdr = sl.header()
    vd = np.array(det["vd"])
    cm = np.array(det["cm"])
    n = len(vd)
    vts = sorted(set(VTS) | {round(det["vtune"], 5)})
    # the samples in the order of vd, swept from the one nearest vd = 0 outwards both ways, so
    # that each point starts from its neighbour's solution
    order = np.argsort(vd)
    i0 = int(np.argmin(np.abs(vd[order])))
    pw = lambda vals: ", ".join(f"{k}, {v:.6f}" for k, v in enumerate(vals))
    cur = np.empty((len(vts), 8, n))                 # sunk from vtune, A
    for j, v in enumerate(vts):
        for c in range(8):
            # one instance a deck: 32 in one deck failed gmin and source stepping at ss_cold
            # (2026-12-22 01:39), one alone converges in 0.2 s
            deck = f"""* model bench: the pump's output current at code {c}, vtune {v} V, at the detector deck's held samples
{hdr}
{cells(['sscp'])}
Vidx idx 0 {i0}
Bsp vsp 0 V = pwl(v(idx), {pw((cm + vd / 2)[order])})
Bsn vsn 0 V = pwl(v(idx), {pw((cm - vd / 2)[order])})
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
{pg_sources(c)}
X1 vdd 0 vsp vsn hi hi 0 0 pg2 pg1 pg0 vt sscp
Vvt vt 0 {v}
.control
dc Vidx {i0} {n - 1} 1
wrdata up.txt i(Vvt)
dc Vidx {i0} 0 -1
wrdata dn.txt i(Vvt)
.endc
.end
"""
            sub = rundir / "ptab" / f"v{j}c{c}"
            sl.run(deck, sub, "ptab")
            up = np.loadtxt(sub / "up.txt", ndmin=2)
            dn = np.loadtxt(sub / "dn.txt", ndmin=2)
            if up.shape[0] != n - i0 or dn.shape[0] != i0 + 1:
                raise BenchError(f"pump table: code {c}, vtune {v} V: the DC sweeps did not print "
                                 "every sample")
            cur[j, c, order[i0:]] = -up[:, 1]
            cur[j, c, order[:i0 + 1]] = -dn[::-1, 1]
    jd = vts.index(round(det["vtune"], 5))
    ref = cur[jd, DET_CODE]
    q = np.array(det["q"])
    A = np.vstack([ref, np.ones(n)]).T
    (t_eff, q_edge), *_ = np.linalg.lstsq(A, q, rcond=None)
    resid = q - (t_eff * ref + q_edge)
    tab = q[None, None, :] + t_eff * (cur - ref[None, None, :])
    x = np.array(det["x"])
    kq = [[kq_rising_zero(x, tab[j, c]) for c in range(8)] for j in range(len(vts))]
    if any(k is None for row in kq for k in row):
        raise BenchError("pump table: a code or vtune without a rising zero of the charge")
    k_det = kq[jd][DET_CODE][1]
    return {"vts": vts, "t_eff": float(t_eff), "q_edge": float(q_edge),
            "fit_rms_rel": float(np.sqrt(np.mean(resid ** 2)) / np.max(np.abs(q))),
            "q": tab.tolist(), "i_a": cur.tolist(),
            "x0": [[k[0] for k in row] for row in kq],
            "kq_rel": [[k[1] / k_det for k in row] for row in kq],
            "scale": [kq[jd][c][1] / k_det for c in range(8)]}


def bench_ref_jitter(rundir, gain, code=64, edges=DTC_JIT_EDGES, seed=1):
    """rms delay jitter (fs) from the pad to refd of refbuf + DTC at one code and gain, every
    noise source on at once: the pad's 50 ohm and the devices of refbuf and the DTC, with
    benches/dtc.py's noise sources (with_noise) and deck (run_seq), one noisy run against one
    without noise. The budget reads only the sum of the groups' variances (ref_s2), and the
    groups are independent: one run instead of dtc.jitter()'s three noisy ones, whose time step
    the noise sources' 0.49 ps hold sets alike. Returned as {"all": fs} (dtc.jitter()'s dict
    has one entry a group)."""
    import dtc
    base = dtc._plain_netlist()
    temp_c = float(re.search(r"(?mi)^\.temp\s+(\S+)", sl.header()).group(1))
    sig = math.sqrt(4 * dtc.KB * (temp_c + 273.15) * 50 / (2 * dtc.TS_NOISE))
    seq = [(gain, code)] * (edges + 1)
    _, din_clean, _ = dtc.run_seq(base, seq, rundir, f"jit_clean_c{code}")
    noisy = dtc.with_noise(base, {"refbuf", "dtc"}, temp_c)
    rs_noise = f"Vnzrs padn pad trrandom(2 {dtc.TS_NOISE:.6g} 0 {sig:.6g} 0)\n"
    _, din, _ = dtc.run_seq(f".option seed={seed}\n" + noisy, seq, rundir, f"jit_all_c{code}",
                            rs_noise=rs_noise)
    return {"all": float(np.std((din - din_clean)[1:]) * 1e3)}


def hold_capacitance():
    text = block_text("sspd")
    tot = 0.0
    for name in ("Cfp", "Csp"):
        m = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)f\*cscale\}}", text)
        if not m:
            raise BenchError(f"sspd: no {name} line of the form {{value f*cscale}}")
        tot += float(m.group(1)) * 1e-15 * sl.param("cscale")
    return tot


def replay_runs():
    """A designer's rerun of a stopped run (--replay, never under signoff): a deck whose text
    equals the .sp already in its folder is not simulated again; its log is read instead."""
    original = sl.run

    def run(deck, rundir, name="deck", timeout=3600, tstop=None):
        d = pathlib.Path(rundir).resolve()
        sp, log = d / f"{name}.sp", d / f"{name}.log"
        if sp.exists() and log.exists() and sp.read_text() == deck:
            text = log.read_text(errors="replace")
            for bad in ("Timestep too small", "timestep too small", "Error:", "error:",
                        "simulation(s) aborted", "Gmin stepping failed"):
                if bad in text:
                    return original(deck, rundir, name, timeout, tstop)
            figs = {}
            for m in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", text):
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
            return text, figs
        return original(deck, rundir, name, timeout, tstop)
    sl.run = run


def vco_cells():
    import vco
    return list(vco.CELLS)


def ndev(names):
    """Transistors in the named blocks (device lines N...)."""
    return sum(len(re.findall(r"(?m)^N\w*\s", block_text(n))) for n in names)


# The stages that the loop bench's model runs need (benches/loop.py: power-on at N = 12.2 and
# the phase steps from its locked state; no supply sine, no standby, no noise budget).
LOOP_STAGES = ("vco", "kvreg", "dtc", "det", "ptab", "pgain", "cmp", "ops")


def bench_all(rundir, resume=False, only=None):
    """Every parameter at the corner, stage by stage. Each stage's result is written to
    params.partial.json in the run folder as it lands; resume=True (a designer's rerun of a
    run that stopped, never under signoff) takes the stages found there. only: the stages to
    bench (LOOP_STAGES for the loop bench): pushing, noise and wake are benched only when
    named; left out, they are absent from the parameters and write_params_txt writes them as
    zero (its comment says why the loop bench's runs never read them)."""
    def want(stage):
        return only is None or stage in only

    def begin(stage):
        STAGE[0] = f"stage {stage}"
    part = pathlib.Path(rundir) / "params.partial.json"
    p = json.loads(part.read_text()) if resume and part.exists() else {}
    p.setdefault("corner", sl.corner())
    src = p.setdefault("sources", {})
    t0 = time.time()

    t_last = [time.time()]
    cost = p.setdefault("stage_cost", {})

    def done(key, what):
        """Record a stage and print what it simulated (review R4) and its minutes."""
        now = time.time()
        cost[key] = f"{what}; {(now - t_last[0]) / 60:.1f} min"
        t_last[0] = now
        part.write_text(json.dumps(p))
        print(f"# stage {key}: {cost[key]} (at {(now - t0) / 60:.1f} min)", flush=True)

    p["filter"] = filter_values()
    src["filter"] = "blocks/lpf.sp R1, C1, C2 times rscale/cscale"
    if "vco" not in p:
        begin("vco")
        p["vco"] = bench_vco(rundir)
        src["vco"] = "benches/vco.py run_points (near the targets)"
        done("vco", f"benches/vco.py run_points, {p['vco']['points']} points in two sessions, "
                    f"{ndev(vco_cells())} transistors ({', '.join(vco_cells())}), "
                    f"~2.2 ns a point at 4 ps")
    v = p["vco"]
    tab = np.array(v["table"])
    f_t = {tag: n * FREF for tag, n in TARGETS.items()}
    band = min(v["benched_bands"], key=lambda b: abs(tab[b][1] - f_t["n12p2"]))
    fv = tab[band]
    vt = float(np.interp(f_t["n12p2"], fv, VTS))
    p["op"] = {"band": band, "vtune": vt, "f0": f_t["n12p2"]}
    p["kvco_hz_per_v"] = float(np.interp(vt, [0.225, 0.375], np.diff(fv) / 0.15))
    if "kvreg_hz_per_v" not in p:
        begin("kvreg")
        p["kvreg_hz_per_v"], p["f_ring_det"] = bench_kvreg(rundir, band, vt, v["vreg0"])
        src["kvreg"] = ("own deck: ring with the phases' loads of pll_core.sp, vreg from an ideal "
                        "source +-10 mV")
        done("kvreg_hz_per_v", f"own deck: ring and its loads {ndev(KVREG_CELLS)} transistors, "
                               "10.5 ns at 3 ps")
    if "dtc" not in p:
        begin("dtc")
        p["dtc"] = bench_dtc(rundir, f_t)
        src["dtc"] = "benches/dtc.py span_ps, find_gain, delays_ps (no mismatch)"
        done("dtc", f"benches/dtc.py: refbuf + dtc {ndev(['refbuf', 'dtc'])} transistors, "
                    "5 spans (3 edges), find_gain, 128 codes, 1 ns an edge")
    if "det" not in p:
        begin("det")
        # own deck, vtune held by a source: the samples walk the whole cycle evenly (in
        # benches/detector.py's the real filter lets the ring drift, and with it the samples
        # bunch in a quarter cycle; it also runs its own band search): docs/notes/model-bench-cost.md
        f_walk = float(f_quad(fv, vt))
        p["det"] = bench_detector_own(rundir, band, vt, f_walk)
        per = (12 + DET_WALK / DET_NPH) / f_walk
        src["det"] = (f"own deck: vreg + ring with the phases' loads of pll_core.sp (pmux, presc, "
                      f"outbuf, phload), sspd, cmp, sscp at pump-gain code {DET_CODE}, vtune held at "
                      f"{vt:.4f} V (band {band}); {DET_NPH + 1} samples {DET_WALK}/{DET_NPH} cycle "
                      "apart at the vco bench's frequency there")
        done("det", f"own deck: {ndev(DET_CELLS)} transistors, "
                    f"{(8e-9 + (DET_NPH + 1) * per + 2.0e-9) * 1e9:.0f} ns at {STEP_DET * 1e12:.0f} ps")
    if "ptab" not in p:
        begin("ptab")
        p["ptab"] = bench_pump_table(rundir, p["det"])
        p["pgain_scale"] = p["ptab"]["scale"]
        src["ptab"] = (f"own DC decks: sscp at the 8 pump-gain codes and vtune "
                       f"{', '.join(f'{v:.2f}' for v in p['ptab']['vts'])} V at each detector "
                       f"sample's held vsp, vsn; charge = the detector deck's + t_eff times the "
                       f"current's change from code {DET_CODE} at the deck's vtune")
        src["pgain_scale"] = (f"the pump table's slope at the lock point by code, relative to code "
                              f"{DET_CODE}, at the detector deck's vtune")
        done("ptab", f"own DC decks: sscp {ndev(['sscp'])} transistors, "
                     f"{8 * len(p['ptab']['vts'])} decks of {len(p['det']['x'])} points")
    if "pgain" not in p:
        begin("pgain")
        p["pgain"] = bench_pgain_own(rundir)
        src["pgain"] = (f"own DC decks: sscp's transconductance at the 8 pump-gain codes at 0.575 V "
                        f"(printed only; the model takes the pump table)")
        done("pgain", f"own decks: sscp {ndev(['sscp'])} transistors, 8 DC sweeps of 2 points")
    if "cmp" not in p:
        begin("cmp")
        if "cm_lock" not in p["det"]:
            raise BenchError("the detector stage has no held common mode (benched before R23): "
                             "bench the detector again")
        p["cmp"] = bench_cmp_own(rundir, p["det"]["cm_lock"])
        src["cmp"] = (f"own decks: cmp at ofs {', '.join(map(str, CMP_CODES))}, staircases about "
                      f"the detector deck's held common mode at its lock point "
                      f"({p['det']['cm_lock']:.4f} V), 25, 2.5, 0.25 mV steps")
        ns = [CMP_PASSES[0][2]] + [k + 1 for k in CMP_PASSES[1:]]
        done("cmp", f"own decks: cmp {ndev(['cmp'])} transistors x {len(CMP_CODES)} codes, "
                    f"{' + '.join(map(str, ns))} ns at 2 ps")
    if "ops" not in p:
        begin("ops")
        lk = other("leakage")
        lk_err = None
        if lk is not None:
            try:
                leak_a = float(lk.leakage(rundir / "leakage"))
            except lk.BenchError as e:  # its DC sweep has no .ic; any other error stops the bench
                # At ss_cold (2026-12-21) the DC sweep found no operating point for the held
                # ring (signoff/pending ring-held-state; docs/notes/model-det-cold-op.md). Not
                # silent: printed, and the source names the failure.
                lk_err = str(e).splitlines()[0][:200]
                print(f"# leakage: benches/leakage.py failed at this corner ({lk_err}); the "
                      f"held-node leakage is taken from the own op of sscp + lpf without the ring")
        ops = bench_ops_own(rundir, v["vreg0"], lk is None or lk_err is not None)
        if lk is not None and lk_err is None:
            ops["leak_a"] = leak_a
            src["leak"] = "benches/leakage.py leakage()"
        elif lk_err is not None:
            src["leak"] = ("own op: sscp + lpf in standby, worst of vtune 0.15/0.30/0.45 V, no "
                           f"mismatch, no ring (benches/leakage.py failed: {lk_err})")
        else:
            src["leak"] = "own op: sscp + lpf in standby, worst of vtune 0.15/0.30/0.45 V, no mismatch"
        p["ops"] = ops
        src["help_preset"] = "own op: sscp helper current, lpf preset level and resistance"
        done("ops", f"benches/leakage.py and own ops of sscp + lpf ({ndev(['sscp', 'lpf'])} transistors)")
    gain = p["dtc"]["gain_trim"]["n12p2"]
    if "push" not in p and want("push"):
        begin("push")
        # own decks at the model's operating point (benches/supply.py repeats the band and
        # gain searches and runs the whole loop twice: 11 of the 52 minutes)
        p["push"] = bench_push_own(rundir, band, vt, f_t["n12p2"], gain, v["vreg0"])
        src["push"] = ("own decks: ring via vreg with the 20 MHz sine on vdd; refbuf + DTC, pmux, "
                       "outbuf delays at vdd -+ 5 mV")
        done("push", f"own decks: vreg + ring {ndev(['vreg', 'ring'])} transistors "
                     f"{PUSH_TSTOP * 1e9:.0f} ns at 4 ps; refbuf + dtc 2 x 3 edges; pmux "
                     f"({ndev(['pmux'])}) and outbuf ({ndev(['outbuf'])}) 4 x 3 ns at 1 ps")
    if "noise" not in p and want("noise"):
        begin("noise")
        f0 = float(np.interp(vt, VTS, fv))
        isf = bench_ring_isf(rundir, band, vt, v["vreg0"], f0)
        rn = bench_ring_noise(rundir, band, vt, v["vreg0"], isf)
        fr, sphi = ring_phase_noise(isf, rn)
        vf, vv = bench_vreg_noise(rundir, isf["i_ring"], v["vreg0"])
        jit = bench_ref_jitter(rundir / "dtcjit", gain)
        pq2 = [bench_pump_noise(rundir, p["det"]["t_width"], c) for c in range(8)]
        p["noise"] = {"ring": {"f": fr.tolist(), "s_phi": sphi.tolist()}, "isf": isf,
                      "vreg_f": vf, "vreg_v2": vv,
                      "pump_q2": pq2[DET_PGAIN],
                      "pump_q2_by_code": pq2,
                      "c_hold": hold_capacitance(),
                      "ref_s2": sum((x * 1e-15) ** 2 for x in jit.values()),
                      "dtc_jitter_fs": jit}
        src["noise"] = ("ring: own kicks (ISF) and .noise at 12 bias points; vreg, pump: own "
                        ".noise; sampler: kT/C of sspd's hold capacitors; DTC+refbuf: every noise source "
                        f"of benches/dtc.py's jitter at once, {DTC_JIT_EDGES} edges")
        done("noise", f"ring {ndev(['ring'])} transistors: 2 transients of "
                      f"{isf['tstop_ns'][0]:.0f} and {isf['tstop_ns'][1]:.0f} ns at 2 ps "
                      f"({ISF_KICKS} kicks a node, {ISF_CYC} cycles apart), "
                      f"12 .noise; vreg, pump .noise (8 codes); refbuf + dtc "
                      f"{ndev(['refbuf', 'dtc'])} transistors, {DTC_JIT_EDGES + 1} edges x 2 runs")
    # the wake last: its bench is the one that may stop the run (all else is measured by then)
    if "wake" not in p and want("wake"):
        begin("wake")
        wk = other("wake")
        if wk is not None:
            # a source of the relock row: when it fails, this bench fails (no fallback)
            try:
                p["wake"] = wk.wake(rundir / "wake")
            except Exception as e:
                raise BenchError("benches/wake.py wake() failed, relock has no source: "
                                 + (str(e).splitlines()[0][:160] if str(e) else type(e).__name__))
            src["wake"] = "benches/wake.py wake()"
            done("wake", "benches/wake.py wake(): its own deck (docstring: device count, time, step)")
        else:
            p["wake"] = bench_wake_own(rundir, band, vt)
            src["wake"] = "own deck (benches/wake.py not there): vreg + ring, ring_en rising 3 times"
            done("wake", f"own deck: vreg + ring {ndev(['vreg', 'ring'])} transistors, 50 ns at 3 ps")
    p["temp_c"] = float(re.search(r"(?mi)^\.temp\s+(\S+)", sl.header()).group(1))
    p["bench_minutes"] = p.get("bench_minutes", 0.0) + (time.time() - t0) / 60
    return p


# ---- 2. the model's parameter file -----------------------------------------------------------

def write_params_txt(p, path, seed=1):
    L = []

    def put(key, val, idx=-1):
        L.append(f"{key} {idx} {float(val):.12e}")

    put("fref", FREF)
    put("vdd", sl.param("vdd"))
    tab = p["vco"]["table"]
    for b in range(32):
        for j in range(3):
            put("fv", tab[b][j], 3 * b + j)
    for j, v in enumerate(VTS):
        put("fv_vt", v, j)
    put("kvreg", p["kvreg_hz_per_v"])
    put("r_f", p["filter"]["R1"])
    put("c1", p["filter"]["C1"])
    put("c2", p["filter"]["C2"])
    put("t_pulse", p["det"]["t_pulse"])
    put("i_help", p["ops"]["i_help_a"])
    put("i_leak", p["ops"]["leak_a"])
    put("v_preset_frac", p["ops"]["v_preset_frac"])
    put("r_preset", p["ops"]["r_preset"])
    put("vreg0", p["vco"]["vreg0"])
    if "pgain_scale" not in p:
        raise BenchError("the parameters have no pgain_scale (benched before the pump took its "
                         "gain code): bench the blocks again")
    for i in range(8):
        put("pgain_scale", p["pgain_scale"][i], i)
    d = p["det"]
    put("det_n", len(d["x"]))
    for i in range(len(d["x"])):
        put("det_x", d["x"][i], i)
        put("det_vd", d["vd"][i], i)
        put("det_q", d["q"][i], i)
    if "ptab" in p:                   # q by vtune and code (R23), interpolated in pllm
        pt = p["ptab"]
        put("det_nvt", len(pt["vts"]))
        for j, v in enumerate(pt["vts"]):
            put("det_vt", v, j)
            for c in range(8):
                for i in range(len(d["x"])):
                    put("det_qt", pt["q"][j][c][i], (j * 8 + c) * 256 + i)
    put("cmp_vos", p["cmp"]["vos"])
    put("cmp_step", p["cmp"]["step"])
    cm = p["cmp"]
    if "codes" in cm:                 # the threshold by trim code (R23), interpolated in pllm
        put("cmp_n", len(cm["codes"]))
        for i, (c, th) in enumerate(zip(cm["codes"], cm["th"])):
            put("cmp_code", c, i)
            put("cmp_th", th, i)
    dt = p["dtc"]
    put("dtc_d0", dt["d0_ps"] * 1e-12)
    for g in range(256):
        put("dtc_fs", dt["fs_ps"][g] * 1e-12, g)
    for c in range(128):
        put("dtc_inl", dt["inl_ps"][c] * 1e-12, c)
    put("dtc_fs_inl", dt["fs_inl_ps"] * 1e-12)
    # Without the wake and pushing stages (the loop bench's parameters, bench_all's only):
    # zero, and never read by its runs. They start the ring once, from power-on, where the
    # logic's phase search in blanking (gsc_phacq) takes the ring's start phase whatever it is,
    # and run no standby (vreg_step, wake_fe) and no supply sine (push_*).
    w = p.get("wake", {"vreg_step_mv": 0.0, "start_delay_ps": 0.0, "start_scatter_ps": 0.0})
    fe = wake_ferr(p)
    # the regulator's step that stays after a wake: vreg at the wake's end less before it
    # (the wake bench's wake A); the move before the end rides in the frequency error below
    put("vreg_step", fe["step_end_v"] if fe else 0.0)
    put("start_delay", w["start_delay_ps"] * 1e-12)
    # the benches give the spread (largest less least start delay) of a few wakes; the model
    # draws the start with sigma = half that spread
    put("start_scatter", w["start_scatter_ps"] / 2 * 1e-12)
    # the wake's frequency error over time (wake_ferr): df/dvreg x (vreg(t) - vreg at the
    # wake's end), one value a bin from ring_en's rise; none without the wake stage
    put("wake_fe_n", len(fe["ferr_hz"]) if fe else 0)
    put("wake_fe_dt", fe["dt_s"] if fe else 0.0)
    for i, f in enumerate(fe["ferr_hz"] if fe else []):
        put("wake_fe", f, i)
    pu = p.get("push", {"ring_hz_per_v": 0.0, "ref_s_per_v": 0.0, "mux_s_per_v": 0.0})
    put("push_ring", pu["ring_hz_per_v"])
    put("push_ref", pu["ref_s_per_v"])
    put("push_mux", pu["mux_s_per_v"])
    # noise: the pump's charge noise by code and the held difference's slope at the lock point
    # (the sampler's kT/C to phase); without the noise stage (the loop bench's parameters)
    # zero, and its runs read no noise file
    q2 = p.get("noise", {}).get("pump_q2_by_code", [0.0] * 8)
    for i in range(8):
        put("pump_q2", q2[i], i)
    put("vd_slope", vd_slope_cyc(p))
    put("seed", seed)
    pathlib.Path(path).write_text("\n".join(L) + "\n")


def wake_ferr(p):
    """The wake's frequency error over time (review R25; issue 22), from the benched vreg step
    and the benched pushing: the wake bench's vreg trace after ring_en rises from the held
    operating point (benches/wake.py, wake A: the ring held as in standby; 0.5 ns bins over
    19.5 ns), and df/dvreg of the kvreg stage (the ring with its loads, vreg an ideal source):
        ferr(t_i) = df/dvreg x (vreg(t_i) - vreg at the wake's end)
    with vreg at the wake's end the mean of the trace's last 2 ns. The model adds it to the
    ring's frequency bin by bin from ring_en's rise (pllm wake_cycles), and holds
    vreg at the end less vreg before the wake (step_end_v) as the regulator's deviation from
    then on. Returns dict(dt_s, ferr_hz, step_end_v, max_hz, t_max_s, decay_s) or None
    without the wake stage (the loop bench's parameters). decay_s: from ring_en's rise to the
    end of the last bin whose |ferr| exceeds 1/e of the largest (0 when all are 0)."""
    w = p.get("wake")
    if not w:
        return None
    wa = w.get("per_wake", [{}])[0]
    if "vreg_bins_v" not in wa or "kvreg_hz_per_v" not in p:
        raise BenchError("the wake stage has no vreg trace (benched before the wake's frequency "
                         "error came from it): bench the wake again")
    dt = float(w["trace_dt_s"])
    kv = float(p["kvreg_hz_per_v"])
    v_end = float(wa["vreg_end_v"])
    fe = [kv * (v - v_end) for v in wa["vreg_bins_v"]]
    a = np.abs(fe)
    k = int(np.argmax(a))
    big = np.nonzero(a > a[k] / math.e)[0] if a[k] > 0 else []
    return {"dt_s": dt, "ferr_hz": fe, "step_end_v": v_end - float(wa["vreg_before"]),
            "max_hz": fe[k], "t_max_s": (k + 0.5) * dt,
            "decay_s": (int(big[-1]) + 1) * dt if len(big) else 0.0}


def vd_slope_cyc(p):
    """The held difference's slope at the lock point, V per VCO cycle (model/budget.py's)."""
    return budget.vd_slope(p["det"], budget.kq_at_lock(p["det"])[1]) * 2 * np.pi


NOISE_COLS = ("ring_cyc", "vreg_v", "pump_n", "samp_v", "tref_s", "vr_v")


def noise_draws(p, n_per, seed):
    """Per-period noise of the model (model/gsc_model.sv's header: one column a source, NOISE_COLS) over
    n_per periods from a fixed seed, from model/budget.py's source_noise: the same params.json
    figures and spectra as the budget's jitter. The coloured ones (the ring's phase, the
    regulator's phase through df/dvreg) are phase sequences at the reference's instants with
    the source's one-sided density S(f): white normal numbers shaped in frequency over
    L >= 2 n_per + 2 periods (bins m fref/L, |X_m|^2 = S fref L / 2, DC and fref/2 empty), the
    first n_per + 1 kept and differenced. The white ones are normal draws a period."""
    temp_k = p.get("temp_c", 25.0) + 273.15
    src = budget.source_noise(p, temp_k)
    need = ("ring_s_phi", "vreg_v2", "sampler_v2", "pump_q2", "ref_s2")
    missing = [k for k in need if k not in src]
    if missing:
        raise BenchError("the model's noise: params.json lacks " + ", ".join(missing) +
                         " (bench the noise stage)")
    rng = np.random.default_rng(seed)
    L = 1 << int(math.ceil(math.log2(2 * n_per + 2)))
    f = np.arange(1, L // 2) * FREF / L

    def phase(s_f):          # rad, n_per + 1 instants
        X = np.zeros(L // 2 + 1, complex)
        X[1:L // 2] = (np.sqrt(s_f * FREF * L / 2) *
                       (rng.standard_normal(L // 2 - 1) + 1j * rng.standard_normal(L // 2 - 1)) / math.sqrt(2))
        return np.fft.irfft(X, L)[:n_per + 1]

    ring = np.diff(phase(src["ring_s_phi"](f))) / (2 * np.pi)
    vreg = np.diff(phase(src["vreg_v2"](f) * (src["kvreg"] / f) ** 2)) / (2 * np.pi) / (src["kvreg"] * T_REF)
    return np.c_[ring, vreg, rng.standard_normal(n_per),
                 rng.standard_normal(n_per) * math.sqrt(src["sampler_v2"]),
                 rng.standard_normal(n_per) * math.sqrt(src["ref_s2"] + src["floor_s2"]),
                 rng.standard_normal(n_per) * math.sqrt(src["r_v2"] * FREF / 2)]


def build_model(rundir):
    out = pathlib.Path(rundir) / "obj"
    r = subprocess.run(["make", "-C", str(MODEL), f"OUT={out}"], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, timeout=900)
    (pathlib.Path(rundir) / "verilator.log").write_bytes(r.stdout)
    if r.returncode != 0 or not (out / "gsc_model").exists():
        raise BenchError(f"building the model failed (exit {r.returncode}); see verilator.log")
    return out / "gsc_model"


def logic_has(feature):
    """What rtl/ holds now: 'pgain' (the pump-gain output), 'search' (a band search)."""
    ctrl = (ROOT / "rtl" / "gsc_ctrl.sv").read_text()
    if feature == "pgain":
        return re.search(r"output[^;]*pgain", ctrl) is not None
    if feature == "search":
        bs = (ROOT / "rtl" / "gsc_bandsearch.sv").read_text()
        return "assign band = band_reg" not in bs
    return False


# ---- 3. scenarios ----------------------------------------------------------------------------
# Times in reference periods. The logic's own start-up (band search, helper, LMS, offset trim)
# from power-on: registers N_INT, N_FRAC, VREG_WAIT, then CTRL.enable; steady-state assertions
# armed ARM_US after enable. With a logic that has no band search yet, the start is the loop
# bench's (review R4): band, gain and offset written as overrides with the benched codes and
# the filter started at the benched vtune.
K_EN = 8
POWERON_US = {True: 120.0, False: 10.0}     # logic with / without its band search
ARM_US = {True: 80.0, False: 5.0}
SETTLE_US = 30.0                             # after a deliberate disturbance, to re-arm
RELOCK_WINDOW_US = SETTLE_US + 10.0          # simulated after the wake (dynamic_scenarios)
PGCAL_SEEDS = tuple(range(1, 21))            # the calibration's runs, one a seed (review R21)
PGCAL_PERIODS = 30000                        # each calibration run's limit: the power-on run's
                                             # 120 us; a calibration not done by then counts
PGCAL_BW_MHZ = (8.0, 16.0)                   # the window its bandwidth must end in (R21 item 4)
JIT_PERIODS = 1 << 16                        # the jitter check's window (262 us: 3.8 kHz bins)
SCENARIO_SEED0 = 101                         # the other scenarios' seeds: 101, 102, .. in order
RELOCK_SEEDS = 8             # the relock's ensemble a state: standby_n12p2_<j> (its seed by order) and
                             # K - 1 more runs; 8 gives the ensemble's 8-period mean an sd of
                             # 0.24 to 0.73 ps at lock (largest excursion 2.62 ps) against 0.68 to
                             # 2.00 ps for one seed (main's '# relock' lines; --reuse at tt,
                             # ss_hot, ss_cold, ff_cold, 2026-12-22 01:42, build/e2_<corner>)
RELOCK_SEED0 = 200           # ... the more runs' seeds: 200 + 10 j + i, i = 1 .. K - 1 (state j)
RELOCK_BAND = 5e-12          # the row's mean phase error, s
RELOCK_LOCKED_US = 10.0      # from here after the wake to the run's end: the ensemble's noise at lock


def k_of(us):
    return int(round(us * 1e-6 / T_REF))


def start_ofs_code(p, f0):
    """START_OFS: the ring's start lag on wake in 1/16 of a VCO cycle (rtl/gsc_accum.sv); 0
    without the wake stage (the loop bench's parameters: no wake in its runs)."""
    if "wake" not in p:
        return 0
    lag = p["wake"]["start_delay_ps"] * 1e-12 * f0
    return int(round(16 * (lag - math.floor(lag)))) % 16


def start_lines(n, p, own_search, codes=None):
    """Register writes of the start: N_FRAC before N_INT (each write is judged against the
    other register's current value, rtl/gsc_regs.sv), START_OFS, then CTRL."""
    nint = int(math.floor(n))
    nfrac = int(round((n - nint) * 65536)) % 65536
    L = [f"0 W 1 {nfrac}", f"1 W 0 {nint}", f"2 W 6 {start_ofs_code(p, n * FREF)}"]
    if own_search:
        L += [f"{K_EN} W 2 1"]
    else:
        tag = min(TARGETS, key=lambda t: abs(TARGETS[t] - n))
        band, vt = codes
        L += [f"3 W 3 {band}", f"4 W 4 {p['dtc']['gain_trim'][tag]}", "5 W 5 16",
              f"{K_EN} VT 0 {vt:.6f}", f"{K_EN} W 2 15"]
    return L


def op_codes(p, n):
    """Benched band and vtune nearest the target (for starts with overrides)."""
    tab = np.array(p["vco"]["table"])
    f = n * FREF
    cands = [b for b in p["vco"]["benched_bands"] if tab[b][0] <= f <= tab[b][2]]
    if not cands:
        raise BenchError(f"no benched band reaches {f / 1e9:.3f} GHz within 0.15 .. 0.45 V")
    band = min(cands, key=lambda b: abs(tab[b][1] - f))
    return band, float(np.interp(f, tab[band], VTS))


def poweron_scenarios(p, own_search):
    """Power-on at N = 9.6, 12.2, 14.4: the logic's own start-up when it has its band search,
    else the start from the benched codes. Steady-state assertions armed from ARM_US."""
    sc = {}
    k0 = k_of(ARM_US[own_search])
    kend = k_of(POWERON_US[own_search])
    for tag, n in TARGETS.items():
        codes = None if own_search else op_codes(p, n)
        L = start_lines(n, p, own_search, codes) + [f"{k0} ARM 0 0", f"{kend} END 0 0"]
        sc[f"poweron_{tag}"] = (n, L)
    return sc, k0


def dynamic_scenarios(p, logic_start):
    """Phase steps, standby and wake, supply sine at N = 12.2. logic_start: from power-on
    through the logic's own start-up (when its power-on run locked), else from the benched
    codes (band, gain, offset as overrides, vtune at its benched value: review R4's start near
    lock), so that the loop's own dynamics are measured either way. Returns the scenarios,
    the period from which the loop is taken as settled, and the wake's period."""
    sc = {}
    n = TARGETS["n12p2"]
    codes = None if logic_start else op_codes(p, n)
    # from the logic's own start, the disturbances come after the pump-gain calibration's limit
    # (PGCAL_PERIODS): its 128 steps of +-8 ps would otherwise fall into the relock, step and
    # supply runs. At 80 us (ARM_US) the calibrations of 2026-12-22 were still running in some
    # runs (done up to period 21277, 85 us), and ff_cold's relock read 25.6 to 28.7 us from the
    # steps after the wake (model bench --reuse, build/m13/ff_cold, 2026-12-22 02:29).
    # check_cal_done counts a run whose calibration is not done by then.
    k0 = PGCAL_PERIODS if logic_start else k_of(ARM_US[logic_start])
    kset = k_of(SETTLE_US)
    base = start_lines(n, p, logic_start, codes) + [f"{k0} ARM 0 0"]
    # reference phase steps: 10 ps, inside the detector's linear range, then 100 ps more,
    # beyond it; the steady-state assertions rest while the loop answers each
    k1, k2 = k0 + 500, k0 + 500 + kset
    sc["step_n12p2"] = (n, base + [f"{k1} DISARM 0 0", f"{k1} STEP 0 10e-12",
                                   f"{k1 + kset // 2} ARM 0 0", f"{k2} DISARM 0 0",
                                   f"{k2} STEP 0 110e-12", f"{k2 + kset // 2} ARM 0 0",
                                   f"{k2 + kset} END 0 0"])
    # 100 us of standby (CTRL.standby, bit 5), then the wake; entered in each of the five
    # accumulator states of N = 12.2 (the ring restarts from its held state, so the error at
    # the wake depends on where the accumulator stood)
    ctrl = 1 if logic_start else 15
    for j in range(5):
        ks = k0 + 500 + j
        kw = ks + k_of(100.0)
        sc[f"standby_n12p2_{j}"] = (n, base + [f"{ks} DISARM 0 0", f"{ks} W 2 {ctrl | 32}",
                                               f"{kw} W 2 {ctrl}", f"{kw + kset} ARM 0 0",
                                               f"{kw + kset + k_of(10.0)} END 0 0"])
    kw = k0 + 500 + k_of(100.0)
    # the supply sine, path by path (1 ring via vreg, 2 refbuf + DTC, 4 pmux), armed
    for mask, name in ((1, "ring"), (2, "ref"), (4, "mux")):
        sc[f"supply_{name}"] = (n, base + [f"{k0} SFREQ 0 20e6", f"{k0} SUPPLY {mask} 5e-3",
                                           f"{k0 + 2000} END 0 0"])
    # the locked loop left alone for JIT_PERIODS after the calibration (jitter_check), armed
    sc["jitter_n12p2"] = (n, base + [f"{k0 + JIT_PERIODS + 4096} END 0 0"])
    return sc, k0, kw


def pgcal_scenarios(p, own_search):
    """The pump-gain calibration at N = 12.2 from power-on (CTRL without pgain_ovr: the
    logic's own calibration), one run a seed of PGCAL_SEEDS, each ending after the period that
    finds STATUS[14] (calibration done) high, or at PGCAL_PERIODS."""
    n = TARGETS["n12p2"]
    codes = None if own_search else op_codes(p, n)
    L = start_lines(n, p, own_search, codes) + [f"{K_EN} ENDIF 14 0", f"{PGCAL_PERIODS - 1} END 0 0"]
    return {f"pgcal_n12p2_s{sd:02d}": (sd, n, L) for sd in PGCAL_SEEDS}


def bw_at_code(p, code, band=None, vtune=None):
    """model/budget.py's closed-loop -3 dB bandwidth (MHz) with the pump at this code; with band
    and vtune, at that lock point's Kvco instead of op_loop's (a seed may settle a band away:
    at ss_cold two of 20 locked on band 15 at 0.23 V, 282 to 288 against band 14's 416 MHz/V,
    and read at band 14 they came out 17.0 and 21.5 MHz instead of 11.2 and 14.3, 2026-12-22)."""
    if band is not None:
        p = dict(p, op_loop={"band": int(band), "vtune": float(vtune)})
    loop, _, _ = budget.loop_at(p, code)
    return budget.bw_peak(loop)[0] / 1e6


def pgcal_summary(p, traces):
    """Each seed's calibration: the period its STATUS[14] first read high (None: not within
    the run), the code then, whether it ended at a rail, and the bandwidth of that code at the
    run's own band and vtune then (its Kvco)."""
    rows = []
    for name, (n, tr) in traces.items():
        dn = np.nonzero(tr["pgdone"] > 0.5)[0]
        kd = int(tr["k"][dn[0]]) if len(dn) else None
        code = int(tr["pgain"][dn[0]] if len(dn) else tr["pgain"][-1])
        rail = bool(len(dn) and tr["pgrail"][dn[0]] > 0.5)
        i = dn[0] if len(dn) else -1
        band, vt = int(tr["band"][i]), float(tr["vtune"][i])
        rows.append({"run": name, "done_period": kd, "code": code, "rail": rail,
                     "band": band, "vtune": vt, "bw_mhz": bw_at_code(p, code, band, vt)})
    return rows


def jitter_check(p, tr, n, k0):
    """The locked loop's TIE in the long noisy run against model/budget.py's jitter over the
    same band. Window: JIT_PERIODS from the later of k0 and 512 periods after the calibration's
    done. TIE: the VCO phase at each period's end against the written N's frequency (a line
    fitted and removed), its periodogram (Hann) integrated over 10 kHz to 100 MHz, the
    budget's band; the budget at the code the run settled on, over the same band. Also the
    fractional line at fref/5 and 2 fref/5 over the window, with the bins around it."""
    dn = np.nonzero(tr["pgdone"] > 0.5)[0]
    kd = max(k0, int(tr["k"][dn[0]]) + 512) if len(dn) else k0
    k = tr["k"]
    m = (k >= kd) & (k < kd + JIT_PERIODS)
    kk, phi = k[m], tr["phi"][m]
    e = -(phi - np.polyval(np.polyfit(kk - kk[0], phi, 1), kk - kk[0])) / (n * FREF)
    w = np.hanning(len(e))
    X = np.fft.rfft(e * w)
    fr = np.fft.rfftfreq(len(e), T_REF)
    s1 = 2 * np.abs(X) ** 2 / (FREF * np.sum(w ** 2))            # s^2/Hz, one-sided
    band = (fr >= 1e4) & (fr <= 1e8)
    tie_band = math.sqrt(np.sum(s1[band]) * (fr[1] - fr[0])) * 1e12
    code = int(tr["pgain"][m][-1])
    loop, kq, x0 = budget.loop_at(p, code)
    pc = json.loads(json.dumps(p))
    pc.setdefault("noise", {}).setdefault("vd_slope", budget.vd_slope(p["det"], x0))
    temp_k = p.get("temp_c", 25.0) + 273.15
    jb = budget.jitter(pc, loop, kq, p["op"]["f0"], p["op"]["f0"] / FREF, temp_k, code=code)
    # the fractional lines: the coherent mean c at each (dBc as frac_spur_dbc), and the noise's
    # share of it, E|c|^2 = fref S / (2 N), S the periodogram's mean 10 to 50 bins either side
    spur = []
    for fs in (FREF / 5, 2 * FREF / 5):
        c = np.mean(e * np.exp(-2j * np.pi * fs * kk * T_REF))
        i = int(round(fs / (fr[1] - fr[0])))
        s_nb = float(np.mean(np.r_[s1[i - 50:i - 10], s1[i + 11:i + 51]]))
        spur.append((fs, 20 * math.log10(2 * np.pi * n * FREF * abs(c) + 1e-30),
                     10 * math.log10((2 * np.pi * n * FREF) ** 2 * FREF * s_nb / (2 * len(e)))))
    return {"k_from": int(kk[0]), "k_to": int(kk[-1]), "code": code, "tie_ps": e.std() * 1e12,
            "tie_band_ps": tie_band, "budget_ps": jb[3], "budget_by_source_ps": jb[2],
            "spur": spur}


def read_trace(path):
    with open(path) as fh:
        names = fh.readline().split()
    a = np.loadtxt(path, skiprows=1)
    return {nm: a[:, i] for i, nm in enumerate(names)}


def run_scenario(exe, rundir, name, lines, seed=None, p=None):
    """One model run. With seed (and the parameters p): per-period noise drawn from that
    seed (noise_draws) over the scenario's periods to its END, and the model's own draws
    (the ring's start scatter) from it too; the noise file is removed after the run (the
    seed makes it again). Without: no noise (the loop bench's runs)."""
    d = pathlib.Path(rundir) / "runs"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name}.scn").write_text("\n".join(lines) + "\n")
    cmd = [str(exe), f"+params={pathlib.Path(rundir) / 'params.txt'}",
           f"+scenario={d / (name + '.scn')}", f"+trace={d / (name + '.trace')}"]
    nfile = d / f"{name}.noise"
    if seed is not None:
        kend = max(int(ln.split()[0]) for ln in lines if ln.split()[1] == "END")
        noise_draws(p, kend + 1, seed).astype(">f8").tofile(nfile)     # NOISE_COLS a period
        cmd += [f"+noise={nfile}", f"+seed={seed}"]
    r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600)
    nfile.unlink(missing_ok=True)
    out = r.stdout.decode(errors="replace")
    (d / f"{name}.log").write_text(out)
    m = re.search(r"(?m)^assertion_failures = (\d+)", out)
    if r.returncode != 0 or not m:
        raise BenchError(f"model run {name} failed (exit {r.returncode}); see runs/{name}.log")
    fires = {k: int(v) for k, v in re.findall(r"(?m)^assert_(\w+) = (\d+)", out)}
    return int(m.group(1)), fires, read_trace(d / f"{name}.trace")


def tie_s(tr, n, k_from, k_to):
    """The output's time-interval error (s) over periods k_from..k_to: VCO phase against
    n cycles a period, its mean removed."""
    k = tr["k"]
    m = (k >= k_from) & (k <= k_to)
    phi = tr["phi"][m]
    ideal = n * (k[m] - k[m][0])
    e = -(phi - phi[0] - ideal) / (n * FREF)
    return k[m], e - e.mean()


def sine_pp(tt, y, f):
    w = 2 * np.pi * f
    A = np.c_[np.sin(w * tt), np.cos(w * tt), np.ones_like(tt), tt - tt.mean()]
    c, *_ = np.linalg.lstsq(A, y, rcond=None)
    return 2 * math.hypot(c[0], c[1])


def relock_wake(tr, n, kw):
    """One standby run: its sampled phase error (s) from the wake on, and its reference, the
    mean over the 400 periods before the standby. The wake: the first period from kw on with
    ring_en high (the ring restarted). The sampled phase is the detector's own, taken modulo one
    VCO cycle (a sub-sampling loop does not count cycles)."""
    k = tr["k"]
    x = tr["x_cyc"] / (n * FREF)
    before = (k >= kw - k_of(100.0) - 400) & (k < kw - k_of(100.0))
    if np.count_nonzero(before) != 400:
        raise BenchError("standby run: fewer than 400 periods before the standby")
    kk = np.nonzero((k >= kw) & (tr["ring_en"] > 0.5))[0]
    if not len(kk):
        raise BenchError("standby run: the ring never restarted after the wake")
    return x[kk[0]:], float(np.mean(x[before]))


def mean8(x):
    """The mean of the 8 periods up to each period (the first 7: of fewer)."""
    return np.convolve(x, np.ones(8) / 8, mode="full")[:len(x)]


def relock_time(xw, ref):
    """The landed rule, on the error from the wake on (xw[0]: the wake's period): wake to the
    end of the first 8-period window from which on the 8-period mean stays within RELOCK_BAND
    of ref to the end of the record; None when the last window is out."""
    bad = np.nonzero(np.abs(mean8(xw)[8:] - ref) > RELOCK_BAND)[0]
    if len(bad) and bad[-1] + 8 >= len(xw) - 1:
        return None
    return (8 + (bad[-1] + 1 if len(bad) else 0) + 1) * T_REF


def first_entry(xw, ref):
    """One seed's own relock: wake to the end of the first 8-period window (the same windows
    as relock_time) whose mean is within RELOCK_BAND of ref, whatever follows; None if none."""
    ok = np.nonzero(np.abs(mean8(xw)[8:] - ref) <= RELOCK_BAND)[0]
    return (8 + ok[0] + 1) * T_REF if len(ok) else None


def relock_ensemble(members, n, kw):
    """The relock row on an ensemble of noisy wakes of one accumulator state (review R24): the
    members' sampled phase errors, each aligned to its own wake, averaged period by period
    over the members (to the shortest record), judged by relock_time against the mean of the
    members' references. Also each member's own first entry into the band and the noise at
    lock (from RELOCK_LOCKED_US after the wake): the sd of the ensemble's 8-period mean and of
    one member's (rms over the members), the ensemble's largest 8-period excursion from ref."""
    w = [relock_wake(tr, n, kw) for tr in members]
    L = min(len(xw) for xw, _ in w)
    ens = np.mean([xw[:L] for xw, _ in w], axis=0)
    ref = float(np.mean([r for _, r in w]))
    k1 = k_of(RELOCK_LOCKED_US)
    if L < k1 + 1000:
        raise BenchError("standby run: fewer than 1000 periods after the locked span's start")
    m_ens = mean8(ens)[k1:] - ref
    m_one = [mean8(xw[:L])[k1:] - r for xw, r in w]
    return {"relock_s": relock_time(ens, ref), "ref_ps": ref * 1e12,
            "first_entry_s": [first_entry(xw, r) for xw, r in w],
            "landed_rule_one_s": [relock_time(xw, r) for xw, r in w],
            "sd8_ens_ps": float(np.std(m_ens)) * 1e12,
            "sd8_one_ps": float(np.sqrt(np.mean([np.var(m) for m in m_one]))) * 1e12,
            "max8_ens_ps": float(np.max(np.abs(m_ens))) * 1e12, "periods_after_wake": int(L)}


def step_summary(st, size_ps):
    """The model's side of model_agreement, in words: the sampled phase error's largest
    deviation after the step, its overshoot past the settled value and the time to within
    10 % of the step of it (the settled value: the mean of the last fifth of the record)."""
    t = np.asarray(st["t_us"])
    x = np.asarray(st["x_ps"])
    pre, post = x[t < 0], x[t >= 0]
    tp = t[t >= 0]
    if not len(pre) or len(post) < 10:
        raise BenchError("step response: too few periods around the step")
    x0 = float(np.mean(pre))
    xe = float(np.mean(post[-max(len(post) // 5, 1):]))
    dev = post - xe
    i_pk = int(np.argmax(np.abs(post - x0)))
    out = np.nonzero(np.abs(dev) > 0.1 * size_ps)[0]
    t_set = float(tp[out[-1] + 1]) if len(out) and out[-1] + 1 < len(tp) else (0.0 if not len(out) else float("nan"))
    return (f"peak {post[i_pk] - x0:+.2f} ps at {tp[i_pk]:.3f} us, settled {xe - x0:+.2f} ps, "
            f"within {0.1 * size_ps:.1f} ps of it from {t_set:.3f} us")


def logic_lock_period(tr):
    lk = tr["lock"]
    if lk[-1] < 0.5:
        return None
    off = np.nonzero(lk < 0.5)[0]
    return int(tr["k"][off[-1] + 1]) if len(off) else int(tr["k"][0])


# ---- main ------------------------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--rundir")
    ap.add_argument("--reuse", action="store_true", help="params.json from rundir, no benching")
    ap.add_argument("--replay", action="store_true",
                    help="decks already run in rundir (same text) are read, not rerun")
    ap.add_argument("--resume", action="store_true",
                    help="take the stages of params.partial.json in rundir (a stopped run)")
    ap.add_argument("--blocks", help="a snapshot of blocks/ (outside signoff only)")
    ap.add_argument("--no-noise", action="store_true",
                    help="the model's runs without their per-period noise (outside signoff only)")
    args = ap.parse_args()
    t_begin = time.time()
    rundir = pathlib.Path(args.rundir or os.environ.get("SIGNOFF_DIR") or
                          ROOT / "build" / "model" / sl.corner()).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    if (os.environ.get("SIGNOFF_NETLIST") or os.environ.get("SIGNOFF_DIR")) and (
            args.reuse or args.resume or args.replay or args.blocks or args.no_noise):
        fail("--reuse, --resume, --replay, --blocks and --no-noise are for development runs, "
             "not under signoff")
    if args.blocks:
        sl.BLOCKS_DIR = pathlib.Path(args.blocks).resolve()
    try:
        if args.reuse:
            p = json.loads((rundir / "params.json").read_text())
        else:
            if args.resume and os.environ.get("SIGNOFF_DIR"):
                fail("--resume is for development runs, not under signoff")
            if args.replay:
                if os.environ.get("SIGNOFF_DIR"):
                    fail("--replay is for development runs, not under signoff")
                replay_runs()
            p = bench_all(rundir, resume=args.resume)
            (rundir / "params.json").write_text(json.dumps(p, indent=1))
        STAGE[0] = "model parameters"
        write_params_txt(p, rundir / "params.txt")
        STAGE[0] = "model build"
        exe = build_model(rundir)
        STAGE[0] = "model runs"
        t_model = time.time()
        own_search = logic_has("search")
        sc, k_po = poweron_scenarios(p, own_search)
        fails, fires, traces = 0, {}, {}
        seeds = {}                              # each run's noise seed (None: without noise)
        auto = []                               # the runs seeded by order (SCENARIO_SEED0 on)
        cost = {}                               # each run's periods and seconds

        cal_late = []                           # dynamic runs whose calibration was not done by k0

        def run(name, lines, seed=None, noise=True, keep=True, k_cal=None):
            """keep=False: the trace's file is removed once read (its seed makes it again)
            and only k, x_cyc and ring_en are kept (the relock ensemble's more runs).
            k_cal: the period by which the pump-gain calibration must be done (STATUS[14]);
            a run where it is not counts as an assertion firing (cal_late)."""
            nonlocal fails
            if seed is None and noise:
                seed = SCENARIO_SEED0 + len(auto)
                auto.append(name)
            seeds[name] = None if args.no_noise or not noise else seed
            t0 = time.time()
            f, per, tr = run_scenario(exe, rundir, name, lines, seeds[name], p)
            cost[name] = (len(tr["k"]), time.time() - t0)
            fails += f
            fires[name] = per
            if k_cal is not None:
                at = np.nonzero(tr["k"] >= k_cal)[0]
                if not len(at) or tr["pgdone"][at[0]] < 0.5:
                    cal_late.append(name)
                    fails += 1
            if not keep:
                (rundir / "runs" / f"{name}.trace").unlink()
                tr = {c: tr[c] for c in ("k", "x_cyc", "ring_en")}
            return tr

        for name, (n, lines) in sc.items():
            traces[name] = (n, run(name, lines))
        # the pump-gain code the logic settled on at N = 12.2 (its calibration, or the register's
        # code): the budget's loop takes the detector deck's charge times its scale
        tr12 = traces["poweron_n12p2"][1]
        p["pgain_used"] = int(tr12["pgain"][-1])
        # and where it locked: the budget takes Kvco there (the benched operating point above
        # is the band nearest 3.05 GHz at 0.30 V; the band search may settle a band away, at
        # another vtune and another slope: at ss_cold 319 against 490 MHz/V, 2026-12-21)
        p["op_loop"] = {"band": int(tr12["band"][-1]), "vtune": float(tr12["vtune"][-1])}
        (rundir / "params.json").write_text(json.dumps(p, indent=1))
        # the calibration over PGCAL_SEEDS from power-on at N = 12.2 (review R21): each run
        # whose calibration ends outside PGCAL_BW_MHZ or is not done within PGCAL_PERIODS
        # counts as an assertion firing
        t_pg = time.time()
        pg_tr = {}
        for name, (sd, n, lines) in pgcal_scenarios(p, own_search).items():
            pg_tr[name] = (n, run(name, lines, seed=sd))
        pg_rows = pgcal_summary(p, pg_tr)
        pg_bad = [r for r in pg_rows if r["done_period"] is None or
                  not PGCAL_BW_MHZ[0] <= r["bw_mhz"] <= PGCAL_BW_MHZ[1]]
        fails += len(pg_bad)
        pg_minutes = (time.time() - t_pg) / 60
        logic_start = own_search and logic_lock_period(tr12) is not None
        sc, k0, kw = dynamic_scenarios(p, logic_start)
        k_cal = k0 if logic_start and logic_has("pgain") else None
        for name, (n, lines) in sc.items():
            traces[name] = (n, run(name, lines, k_cal=k_cal))
        # the relock's ensemble (review R24; relock_ensemble): each state's standby run and
        # RELOCK_SEEDS - 1 more of the same scenario with seeds RELOCK_SEED0 + 10 j + i, and
        # the state's run without noise; without noise (--no-noise) the standby run alone
        k_rl = RELOCK_SEEDS if not args.no_noise else 1
        if RELOCK_SEEDS > 10:
            raise BenchError("RELOCK_SEEDS > 10: the relock runs' seeds would overlap")
        ens = {}
        for j in range(5):
            n, lines = sc[f"standby_n12p2_{j}"]
            mem = [traces[f"standby_n12p2_{j}"][1]]
            for i in range(1, k_rl):
                mem.append(run(f"standby_n12p2_{j}_s{i}", lines, seed=RELOCK_SEED0 + 10 * j + i,
                               keep=False, k_cal=k_cal))
            nf = mem[0] if args.no_noise else run(f"standby_n12p2_{j}_nf", lines, noise=False,
                                                  k_cal=k_cal)
            ens[j] = relock_ensemble(mem, n, kw + j)
            ens[j]["runs"] = [f"standby_n12p2_{j}"] + [f"standby_n12p2_{j}_s{i}" for i in range(1, k_rl)]
            ens[j]["seeds"] = [seeds[r] for r in ens[j]["runs"]]
            ens[j]["noise_free_s"] = relock_time(*relock_wake(nf, n, kw + j))
        rl_runs = [r for r in cost if r.startswith("standby_n12p2_")]
        rl_periods = sum(cost[r][0] for r in rl_runs)
        rl_minutes = sum(cost[r][1] for r in rl_runs) / 60
        jit = jitter_check(p, traces["jitter_n12p2"][1], TARGETS["n12p2"], k0)
        # the phase-step responses, for the loop bench's comparison (model agreement)
        n, tr = traces["step_n12p2"]
        steps = {}
        for name, kst in (("step_10ps", k0 + 500), ("step_100ps", k0 + 500 + k_of(SETTLE_US))):
            m = (tr["k"] >= kst - 50) & (tr["k"] < kst + k_of(SETTLE_US) // 2)
            steps[name] = {"t_us": ((tr["k"][m] - kst) * T_REF * 1e6).tolist(),
                           "x_ps": (tr["x_cyc"][m] / (n * FREF) * 1e12).tolist(),
                           "vtune": tr["vtune"][m].tolist()}
        (rundir / "step_response.json").write_text(json.dumps(steps))
        step_txt = {"step_10ps": step_summary(steps["step_10ps"], 10.0),
                    "step_100ps": step_summary(steps["step_100ps"], 100.0)}
        # relock: the largest over the states of the ensemble's relock
        relocks = [ens[j]["relock_s"] for j in range(5)]
        relock = None if None in relocks else max(relocks)
        # supply: each in-loop path's 20 MHz p-p at the output over the last 1000 periods,
        # plus the output buffer's own; the paths add
        pp = {}
        for name in ("ring", "ref", "mux"):
            n, tr = traces[f"supply_{name}"]
            kk, e = tie_s(tr, n, k0 + 1000, k0 + 2000)
            pp[name] = sine_pp(kk * T_REF, e, 20e6) * 1e12
        pp["outbuf"] = abs(p["push"]["outbuf_s_per_v"]) * 0.01 * 1e12
        # fractional spur at N = 12.2: the output phase's lines at fref/5 and 2 fref/5 over the
        # 2 us of settled loop before the standby (DTC INL, LMS dither, the detector's shape)
        n, tr = traces["standby_n12p2_0"]
        kk, e = tie_s(tr, n, k0, k0 + 499)
        spur = -1e9
        for fs in (FREF / 5, 2 * FREF / 5):
            c = np.mean(e * np.exp(-2j * np.pi * fs * kk * T_REF))
            spur = max(spur, 20 * math.log10(2 * np.pi * n * FREF * abs(c) + 1e-30))
        supply_pp = sum(pp.values())
        # budget
        STAGE[0] = "budget"
        r = subprocess.run([sys.executable, str(MODEL / "budget.py"), str(rundir / "params.json"),
                            "--out", str(rundir / "budget.json")],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600)
        (rundir / "budget.log").write_bytes(r.stdout)
        if r.returncode != 0:
            raise BenchError("model/budget.py failed: " + r.stdout.decode(errors="replace").strip().splitlines()[-1])
        bud = json.loads((rundir / "budget.json").read_text())
        # the calibration's spread over the seeds, for the datasheet
        bws = [r["bw_mhz"] for r in pg_rows]
        bud["pgcal_spread"] = {
            "runs": len(pg_rows), "seeds": list(PGCAL_SEEDS), "noise": not args.no_noise,
            "codes": sorted({r["code"] for r in pg_rows}),
            "code_count": {str(c): sum(r["code"] == c for r in pg_rows) for c in range(8)},
            "bw_mhz_min": min(bws), "bw_mhz_max": max(bws), "bw_mhz_mean": float(np.mean(bws)),
            "bw_mhz_std": float(np.std(bws)), "window_mhz": list(PGCAL_BW_MHZ),
            "outside_or_not_done": len(pg_bad), "period_limit": PGCAL_PERIODS, "by_run": pg_rows}
        bud["model_tie_check"] = {k: v for k, v in jit.items() if k != "spur"}
        bud["relock_ensemble"] = {"seeds_a_state": k_rl, "band_ps": RELOCK_BAND * 1e12,
                                  "locked_from_us": RELOCK_LOCKED_US, "runs": len(rl_runs),
                                  "periods": rl_periods, "minutes": rl_minutes,
                                  "by_state": [ens[j] for j in range(5)]}
        (rundir / "budget.json").write_text(json.dumps(bud, indent=1))
        model_minutes = (time.time() - t_model) / 60
    except (BenchError, sl.SimError) as e:
        fail(f"{STAGE[0]}: {str(e).splitlines()[0] if str(e) else type(e).__name__}")
    except Exception as e:                     # another bench's own error class
        fail(f"{STAGE[0]}: {type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}")
    minutes = (time.time() - t_begin) / 60
    src = p["sources"]
    print(f"# model bench, corner {p['corner']}, rundir {rundir}")
    print(f"# logic: {'band search present' if own_search else 'no band search yet (stubs)'}; "
          f"the step, standby and supply runs start "
          f"{'from power-on (its run at N = 12.2 locked)' if logic_start else 'from the benched codes as overrides (the power-on run at N = 12.2 did not lock)'}"
          f"; pgain output {'present' if logic_has('pgain') else 'absent (tied to code 4, scale 1)'}")
    for k, v in src.items():
        print(f"# source {k}: {v}")
    print(f"# filter R {p['filter']['R1']:.4g} ohm C1 {p['filter']['C1']:.4g} F C2 {p['filter']['C2']:.4g} F")
    print(f"# operating point: band {p['op']['band']} vtune {p['op']['vtune']:.4f} V; Kvco "
          f"{p['kvco_hz_per_v'] / 1e6:.1f} MHz/V; df/dvreg {p['kvreg_hz_per_v'] / 1e9:.3f} GHz/V")
    print(f"# DTC: d0 {p['dtc']['d0_ps']:.2f} ps, trim gains {p['dtc']['gain_trim']}, INL {p['dtc']['inl_max_ps']:.3f} ps")
    print(f"# comparator: threshold {p['cmp']['vos'] * 1e3:.2f} mV, step {p['cmp']['step'] * 1e3:.3f} mV/code")
    print(f"# leakage {p['ops']['leak_a'] * 1e12:.2f} pA, helper {p['ops']['i_help_a'] * 1e6:.2f} uA, "
          f"preset {p['ops']['v_preset_frac']:.3f} x vreg through {p['ops']['r_preset'] / 1e3:.1f} kohm")
    w = p["wake"]
    fe = wake_ferr(p)
    print(f"# wake: vreg step {w['vreg_step_mv']:.2f} mV (largest in 20 ns), "
          f"{fe['step_end_v'] * 1e3:+.3f} mV at the wake's end (held from then on), start delay "
          f"{w['start_delay_ps']:.0f} ps, scatter {w['start_scatter_ps']:.1f} ps (spread); START_OFS "
          f"{start_ofs_code(p, 12.2 * FREF)}")
    print(f"# wake's frequency error, df/dvreg x (vreg(t) - vreg at the wake's end) in "
          f"{fe['dt_s'] * 1e9:g} ns bins from ring_en (MHz): "
          + " ".join(f"{f / 1e6:+.2f}" for f in fe["ferr_hz"]))
    print(f"# wake's frequency error: largest {fe['max_hz'] / 1e6:+.3f} MHz "
          f"({fe['max_hz'] / (12.2 * FREF) * 1e6:+.0f} ppm) at {fe['t_max_s'] * 1e9:.2f} ns, within "
          f"1/e of it until {fe['decay_s'] * 1e9:.1f} ns after ring_en; the wake bench's own "
          f"early-against-late frequency error (2..8 ns against 12..20 ns) "
          f"{w.get('freq_err_mhz', 0.0):+.3f} MHz (no longer the model's)")
    print(f"wake_ferr_max_mhz = {fe['max_hz'] / 1e6:.4f}")
    print(f"wake_ferr_decay_ns = {fe['decay_s'] * 1e9:.3f}")
    print(f"# pushing: ring {p['push']['ring_hz_per_v'] / 1e6:.1f} MHz/V at 20 MHz, refbuf+DTC "
          f"{p['push']['ref_s_per_v'] * 1e9:.3f} ps/mV, pmux {p['push']['mux_s_per_v'] * 1e9:.3f} ps/mV, "
          f"outbuf {p['push']['outbuf_s_per_v'] * 1e9:.3f} ps/mV")
    def us(v):
        return "none" if v is None else f"{v * 1e6:.3f}"

    print(f"# relock by accumulator state at standby, the mean over {k_rl} seed(s) (us): " +
          ", ".join(us(r) for r in relocks))
    for j in range(5):
        e = ens[j]
        fe = [v for v in e["first_entry_s"] if v is not None]
        lr = e["landed_rule_one_s"]
        sds = ("seeds " + ", ".join(str(v) for v in e["seeds"])) if None not in e["seeds"] else "no noise"
        print(f"#   state {j}: mean of {len(e['runs'])} ({sds}) {us(e['relock_s'])} us; one seed's first entry into the 5 ps band " +
              (f"{min(fe) * 1e6:.3f} to {max(fe) * 1e6:.3f} us (median {np.median(fe) * 1e6:.3f})"
               if fe else "none") +
              (f", {len(e['first_entry_s']) - len(fe)} never" if len(fe) < len(e["first_entry_s"]) else "") +
              f"; without noise {us(e['noise_free_s'])} us")
        print(f"#     at lock ({RELOCK_LOCKED_US:.0f} us after the wake to the run's end, "
              f"{e['periods_after_wake'] - k_of(RELOCK_LOCKED_US)} periods): the 8-period mean's sd "
              f"{e['sd8_ens_ps']:.2f} ps (one seed's {e['sd8_one_ps']:.2f}), its largest excursion "
              f"{e['max8_ens_ps']:.2f} ps; the landed rule on one seed: " +
              ", ".join(us(v) for v in lr) + " us")
    fe_all = [(v, j) for j in range(5) for v in ens[j]["first_entry_s"] if v is not None]
    n_never = sum(v is None for j in range(5) for v in ens[j]["first_entry_s"])
    if fe_all:
        v, j = max(fe_all)
        print(f"# relock: the slowest seed's first entry into the band {v * 1e6:.3f} us (state {j}); "
              f"the mean over the seeds can enter before any seed does (errors of both signs "
              f"early in the acquisition cancel)" +
              (f"; {n_never} seed(s) never entered" if n_never else ""))
    print(f"# stage relock: {len(rl_runs)} runs (5 states x {k_rl} seed(s)" +
          ("" if args.no_noise else " + 5 without noise") + f"), {rl_periods} periods, "
          f"{rl_minutes:.2f} minutes")
    print("# supply p-p by path (ps): " + ", ".join(f"{k} {v:.2f}" for k, v in pp.items()))
    if "pgain" in p:
        print("# pump-gain code: gm " + ", ".join(f"{g * 1e6:.1f}" for g in p["pgain"]["gm_s"]) +
              f" uS at codes 0..7; the logic's code at N = 12.2: {p['pgain_used']} "
              f"(scale {p['pgain_scale'][p['pgain_used']]:.3f} of the detector deck's code {DET_CODE} at its lock point)")
    print(f"# Kpd {bud['kpd_a_per_rad'] * 1e6:.3f} uA/rad, Kvco {bud['kvco_hz_per_v'] / 1e6:.1f} MHz/V "
          f"at the logic's lock point (band {p['op_loop']['band']}, vtune {p['op_loop']['vtune']:.4f} V), "
          f"loop gain {bud['loop_g_mhz']:.2f} MHz")
    for k, v in bud.get("jitter_by_source_ps", {}).items():
        print(f"# jitter {k}: {v:.3f} ps rms")
    for name, per in fires.items():
        print(f"# assertions {name}: " + ", ".join(f"{k} {v}" for k, v in per.items()))
    print("# noise: " + ("none (--no-noise)" if args.no_noise else
                         "per-period draws from params.json's noise figures (model/gsc_model.sv "
                         "header), seed by run: " + ", ".join(f"{k} {v}" for k, v in seeds.items())))
    ps = bud["pgcal_spread"]
    print(f"# pgcal: {ps['runs']} runs from power-on at N = 12.2, seeds {PGCAL_SEEDS[0]} to "
          f"{PGCAL_SEEDS[-1]}, each to STATUS[14] or {PGCAL_PERIODS} periods; "
          f"{pg_minutes:.2f} minutes")
    for r in pg_rows:
        print(f"#   {r['run']}: " + (f"done in period {r['done_period']}" if r["done_period"] is not None
                                     else f"NOT DONE within {PGCAL_PERIODS} periods") +
              f", code {r['code']}{' (at a rail)' if r['rail'] else ''}, band {r['band']}, vtune {r['vtune']:.3f} V, bandwidth {r['bw_mhz']:.2f} MHz")
    print(f"# pgcal spread: codes " + ", ".join(f"{c} x{ps['code_count'][str(c)]}" for c in ps["codes"]) +
          f"; bandwidth {ps['bw_mhz_min']:.2f} to {ps['bw_mhz_max']:.2f} MHz (mean {ps['bw_mhz_mean']:.2f}, "
          f"sd {ps['bw_mhz_std']:.2f}); {ps['outside_or_not_done']} of {ps['runs']} outside "
          f"{PGCAL_BW_MHZ[0]:.0f} to {PGCAL_BW_MHZ[1]:.0f} MHz or not done (counted in assertion_failures)")
    if k_cal is not None:
        print(f"# calibration done by period {k_cal} (the step, standby, supply and jitter runs' "
              f"start): {len(cal_late)} run(s) not done (counted in assertion_failures)"
              + (": " + ", ".join(cal_late) if cal_late else ""))
    print(f"# jitter check (run jitter_n12p2, periods {jit['k_from']} to {jit['k_to']}, pump code "
          f"{jit['code']}): model TIE {jit['tie_band_ps']:.3f} ps rms over 10 kHz to 100 MHz "
          f"({jit['tie_ps']:.3f} ps over all it sees, 3.8 kHz to 125 MHz); budget.py at that code "
          f"over 10 kHz to 100 MHz {jit['budget_ps']:.3f} ps")
    for fs, lvl, fl in jit["spur"]:
        print(f"#   its line at {fs / 1e6:.0f} MHz: {lvl:.1f} dBc, of which noise alone would read "
              f"{fl:.1f} dBc (the bins around it)")
    print(f"# stage model runs: {len(seeds)} runs, {model_minutes:.2f} minutes (pgcal {pg_minutes:.2f})")
    for name, (n, tr) in traces.items():
        if name.startswith("poweron"):
            lk = logic_lock_period(tr)
            print(f"# {name}: logic lock flag " +
                  (f"high from {lk * T_REF * 1e6:.2f} us" if lk is not None else "not high at the end") +
                  f"; band {int(tr['band'][-1])}, gain {int(tr['gain'][-1])}, ofs {int(tr['ofs'][-1])}, "
                  f"pgain {int(tr['pgain'][-1])}, "
                  f"vtune {tr['vtune'][-1]:.4f} V")
    print(f"# model_agreement, the model's side: {rundir / 'step_response.json'} (x_ps, vtune against "
          f"t_us from each step, N = 12.2) for the loop bench's comparison")
    print(f"#   10 ps step: {step_txt['step_10ps']}")
    print(f"#   100 ps more: {step_txt['step_100ps']}")
    for k, v in p.get("stage_cost", {}).items():
        print(f"# stage {k}: {v}")
    print(f"# bench minutes {p.get('bench_minutes', float('nan')):.1f} (blocks), total {minutes:.1f}")
    print(f"bw_mhz = {bud['bw_mhz']:.3f}")
    print(f"peaking_db = {bud['peaking_db']:.3f}")
    if "jitter_ps" in bud:
        print(f"jitter_ps = {bud['jitter_ps']:.4f}")
    print(f"supply_jitter_pp_ps = {supply_pp:.3f}")
    if relock is None:
        # unmet: a real figure, printed as the simulated time after the wake (a lower bound)
        n_un = sum(r is None for r in relocks)
        print(f"# relock_us: UNMET in {n_un} of 5 accumulator states: the ensemble's mean phase "
              f"error was not within 5 ps by the run's end; printed as the {RELOCK_WINDOW_US:.0f} us "
              f"simulated after the wake (a lower bound)")
        print(f"relock_us = {RELOCK_WINDOW_US:.4f}")
    else:
        print(f"relock_us = {relock * 1e6:.4f}")
    print(f"# fractional spur from the DTC INL alone (budget.py, analytic): {bud['frac_spur_dbc']:.1f} dBc")
    print(f"frac_spur_dbc = {spur:.2f}")
    print(f"assertion_failures = {fails}")


if __name__ == "__main__":
    main()
