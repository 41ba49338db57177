# loop bench at ff_hot: a burst of div16 toggles at the ring's start set lost (pump 8 periods late)

Seen with the ring's start-up device (issue 32, docs/notes/ring-poweron-start.md): the
clean-clone run of 2026-12-23 18:37 (commit 8f585dc) and again `signoff sim signoff/pll.toml
loop --corner ff_hot` (build/simL1, 2026-12-23 22:10 to 22:52, the same ring on commit 95ae895)
stopped the loop bench at its timeline check: "the deck's pump started in period 33, the
model's in 25 (+1 expected)". In ctl.vcd: vreg_en 39.12 ns, ring_en 43.12 ns, **lol up at
45.604 ns** (not on a refo fall: the watchdog's asynchronous set), pump_en 135.12 ns, lock and
lol's fall at 199.12 ns.

**What div16 did.** The deck rerun from that run folder's loop.sp to 70 ns with v(div16), ph0
and ddiv16 written out (/tmp, 5 minutes, not kept): through the hold the prescaler toggles by
itself every 0.28 to 0.44 ns (the fault of docs/notes/loop-ff-hot-timeline.md); at ring_en the
ring starts at once (ph0 swings from 43.3 ns), div16 rises at 43.285 ns, stands high 1.55 ns,
then gives **21 full-swing toggles ~0.05 ns apart** from 44.84 to 45.75 ns (10 rising edges;
the analog v(div16) swings 0 to 0.735 V within 25 ps), and divides by 16 from 47.12 ns
(5.25 ns periods). The prescaler leaves the mixed state that its own toggling left in its TSPC stages
through a race before its stages fall into step with the clock.

**Why lost rose.** rtl/gsc_watchdog.sv armed its div16 side on the second div16 edge after
ring_en (the earlier fix, for toggling that ended 0.16 ns after ring_en). Here the two arming
edges came at 43.285 ns and in the burst, the burst's next 8 edges saw no refo toggle, miss
reached 8, lost16 rose and set lost at once (ring_en high). The sequencer went to LOST and
re-entered BLANK later: 8 periods lost. On the landed ring the burst had not come: where the
self-toggling leaves the prescaler at ring_en differs with every change of the deck, so the
earlier fix held by the luck of one state.

**Fix (logic).** The watchdog arms ARM_FALLS = 4 refo falls after ring_en rose (en_run, a
refo-domain shift of ring_en, cleared at once with ring_en), then on two div16 edges as
before. 16 ns covers the burst (2.6 ns after ring_en here) six times over; the watchdog is
blind ~25 to 30 ns after each ring start, against its 36 to 53 ns of detection. A reference
that stops within those 16 ns leaves the watchdog unarmed until it returns (the logic, clocked
by refo, stands still then; lock is low, the pump is not yet on). Testbench case "[R9] div16
burst at the ring's start" (one edge 0.17 ns after ring_en, then 21 toggles 0.05 ns apart from
1.72 ns): on the RTL before the fix (a copy with the earlier rtl/gsc_watchdog.sv, /tmp, not
kept) lost rose once and the pump started on fall 23 (Verilator) and 26 (Icarus) of BLANK,
and the [R2] check failed once in each (an output moved while refo was high: the asynchronous
set); 4 failures. With the fix, `bash benches/logic.sh` (build/logicC, 2026-12-23 23:11): 0
failed of 1845632 checks (Verilator) and of 1843183 (Icarus), 546 of 548 lines covered; lost
stays low and the pump starts on fall 16.

The loop bench at ff_hot with the fix (`signoff sim signoff/pll.toml loop --corner ff_hot`,
build/simL2, 2026-12-23 23:07 to 23:49): ring_en 43.12 ns, pump 107.12 ns (the timeline check
passed), lol low throughout, lock flag from 171.12 ns; locked = 1, TIE MAD 0.0828 ps,
+3.66 ppm, 3.443 mW, step_err_pct 3.331. The flow with the fix (`signoff sim signoff/pll.toml
flow`, build/simF, 23:07 to 23:23): setup +0.0463 ns, hold +0.0279 ns, 0 violations.

Not chosen: a prescaler held static with the ring (review R24, ring-held-state, presc-held-toggle
in signoff/pending), which removes both the toggling and the burst at the source; it changes
blocks/presc.sp and pll_core's ports and needs the prescaler benched at every corner again.
