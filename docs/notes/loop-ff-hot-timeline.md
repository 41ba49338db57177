# loop bench at ff_hot: the pump started 6 periods late (the watchdog fired in the hold)

Seen in the clean-clone sign-off run of 2026-12-22 23:21 (commit c4c66df), loop bench at
ff_hot: the whole 26-minute transient ran, then "loop: timeline: the deck's pump started in
period 32, the model's in 25 (+1 expected)". At tt, ss_cold, ff_cold and ss_hot the pump
started at 107.12 ns (period 26) and lol stayed low through the start.

**Where the two runs part.** The model's run 'loopstart' (model/runs/loopstart.trace of that
run folder) and the deck (ctl.vcd) agree up to ring_en: vreg_en in the model's period 8 and
the deck's 9 (39.12 ns), ring_en in 9 and 10 (43.12 ns). Then:
- the deck's lol rose on the fall of 47.11 ns, one period after ring_en; the model's lol
  stays 0. lol is `lol_q || lost`, and only the watchdog's `lost` raises either outside RUN;
- the model's phase search stepped psi on its falls 4 .. 14 after ring_en (k = 13: (sel, code)
  (5,77) where the unadjusted accumulator gives (7,77)) and the pump started on fall 16
  (k = 25). In the deck sel/code ran the unadjusted sequence (2,51) (4,102) (5,26) (7,77)
  (0,0) twice, from 47.11 to 79.11 ns: no search step on 59.11 ns, fall 4 after ring_en.
  The first step (+1/4 cycle: (6,0) for (0,0)) came at 83.11 ns (period 20), so BLANK was
  entered again at 67.11 ns (period 16); its steps fell on periods 20 .. 30 and the pump on
  fall 16, 131.11 ns (period 32);
- that is BLANK from 43.11 ns, left on 51.11 (fall 2, before the search's first step), LOST
  until 67.11 (below: with one more short pass through BLANK on 59.11), then BLANK's 16
  falls: 22 periods from ring_en to the pump instead of 16. The comparator's decisions and the
  search itself are not the cause: the search that ran, ran as in the model (its first two
  steps +1/4 and -1/8, as the model's), only 6 periods later.

**What div16 did.** ctl.vcd traces no div16, so the deck was rerun from the same run folder's
loop.sp and gsc_cosim.so to 80 ns with v(div16) and ddiv16 written out (a scratch copy, 4
minutes; the transient is deterministic: lol rose at 47.12 ns again). ddiv16 rose 41 times
between 28.96 and 43.28 ns, 0.28 to 0.44 ns apart, while the ring was held; then 47.118,
52.365, 57.612 ns ... (5.247 ns: 3.05 GHz / 16) once the ring ran.

**Cause.** The prescaler runs by itself while the ring is held, at ff_hot. Its TSPC stages
leave qb floating while their clock stands still; at ff_hot the leakage brings q1b to 0.58 V
and q3b to 0.34 V within 30 ns, and the later stages, clocked by those mid-rail levels,
toggle. The prescaler alone (blocks/presc.sp as in the deck, the ff_hot header, 2 fF load,
5 ps step) does it with its clock at the held ph0 (0.259 V) and at 0 V alike: ck1 stays at
0 V and div16 rises 66 times between 29 and 60 ns. At tt, ff_cold and ss_cold it stayed
still through 1 us of hold (20 ps step); at ss_hot it rose 5 times between 29.8 and
32.0 ns and the deck stopped there ("timestep too small", xp.ckb; inconclusive). Held,
the prescaler alone draws 18 uA at ff_hot with its clock at 0 V and 25 uA at 0.259 V
(before it toggles: 10 to 25 ns), and about 6 uA more once it toggles (40 to 60 ns).

gsc_watchdog assumed the opposite ("with the ring held div16 stands still"). Its div16 side
sees a toggle of ref_tog (every refo fall, 4 ns) only when two successive div16 samples
differ; with edges 0.3 to 0.44 ns apart, 9 or more fall between two toggles, miss reaches 8
and lost16 rises, again every 4 ns. The asynchronous set was gated by ring_en, but the
synchronous path was not held off: l1 took lost16 high on the fall of 39.11 ns, l2 on 43.11,
and on 47.11 `lost_q <= l2 && ring_en` set lost (ring_en had risen on 43.11). The miss count
the toggling left behind did the rest: the running ring's first div16 edge (47.118 ns) came
3.8 ns after the last fast one, saw no toggle either and set lost16 again, now with ring_en
high (the asynchronous set); the first toggle seen cleared it at 52.365 ns. A replay of the
watchdog in Python on the rerun's ddiv16 and drefo gives lost high from 47.11 to 55.11 and
from 59.11 to 63.11 ns (l2 one fall late); the sequencer, in BLANK, went to LOST on 51.11,
and BLANK began for good on 67.11, where sel/code put it. The model's div16 toggles only
with the model's ring phase, so its watchdog never fires there: the model is right, the
deck showed a defect of the logic against the real divider.

For a PLL user this is not a bench matter: at ff_hot any start from a hold (2 us at
power-on, a standby wake) can raise lol and STATUS.lost with the reference present, keep lol
up until the first lock (195 ns in this run) and start the pump late (24 ns here); whether a
given start does depends on where lost16 and miss stand on the falls around ring_en.

**Fix (logic, branch timeline).** rtl/gsc_watchdog.sv: ring_en is brought into div16's
domain through two flip-flops (arm1, arm2), cleared at once while the ring is held (or in
reset) and released on the second div16 edge after ring_en rises; arm2 clears the div16 side
(t1..t3, miss, lost16). No edge in the hold can leave lost16 high, and the first edges after
the ring starts cannot set it. The testbench has a case for it ([R9] div16 toggling every
0.15 ns through the hold and 0.3 ns past ring_en): with the committed RTL lost rose once and
the pump started on fall 20 of BLANK; with the fix lost stays low and the pump starts on
fall 16. `bash benches/logic.sh` (SIGNOFF_DIR in a scratch folder, not kept): 0 failed of 1845289 checks
(Verilator) and of 1847192 (Icarus), 542 of 544 lines covered (535 of 537 before).
Checked in the deck: the same scratch deck to 115 ns with the logic built from the fix
(6 minutes): div16 still rose 40 times in the hold, lol stayed low, the search stepped on
59.11 ns (fall 4: (5,77)) as the model on its k = 13, and the pump started at 107.12 ns,
period 26, the model's 25 + 1. Its fourth decision (the 1/32 step, period 20) went the
other way from the model's, so the deck's final psi sits 1/16 cycle from the model's; the
steps' comparison takes the TIE against its mean before the first step. The whole loop bench
with the fix (`SIGNOFF_CORNER=ff_hot python3 benches/loop.py --rundir <scratch folder, not kept>` on
branch timeline, main 257501e + the fix; 2026-12-23 02:55 to 03:38, 36.6 minutes by its
own print): ring_en 43.12 ns, pump 107.12 ns (the timeline check passed), lol low
throughout, lock flag from 171.12 ns; locked = 1, TIE MAD 0.053 ps, +2.12 ppm,
step_err_pct 2.361, r2_violations 0, f_start_err_pct -0.0054, power_mw 3.44 (model state
band 18, gain 113, ofs 15, pgain 4).

Risk: the watchdog is blind for the first two div16 edges of each ring start (~10 ns,
against its 36 to 53 ns detection time) and, as before, while the ring is held. The release
of arm1/arm2 is a new asynchronous clear from refo's domain (ring_en) into div16's; the
refo -> div16 bound of flow/constraint.sdc covers it, but `benches/flow.sh` was not rerun.
If a divider kept toggling fast for more than 10 edges (2 to arm, 8 to fire) within 4 ns
after ring_en, lost would still rise; in this deck it toggled once, for 0.16 ns.

Not chosen: the model (its div16 is the design's intent; copying the block's hold behaviour
into it would hide the defect), the bench (its check found a start-up a user would see).
Left for the block (review R24, signoff/pending ring-held-state): a prescaler held in a
static state with the ring would stop the toggling and its current at the source; that
changes blocks/presc.sp and pll_core's ports and needs the prescaler benched again at every
corner. The loop bench could trace ddiv16 in ctl.vcd, so that the run folder shows it.
