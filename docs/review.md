# Review table

Each finding of the design review of the plan (held 2026-12-20, findings R1 to R11), the test
or run in this project that shows it, and its status. "Not built yet" findings are also rows
of `signoff/pending` (keys `review-R<n>`).

| finding | test or run | status |
|---|---|---|
| R1 accumulator moved the sampling point the wrong way | `benches/logic.sh` (signoff bench `logic`): tb/tb_gsc_ctrl.sv runs an ideal VCO at N_INT 9, 12, 14 with a = 0.2, 0.125, 0.5, 1/65536, 1 - 1/65536 and the fractions of 9.6 and 14.4, 20,000 periods each, asserting the sampled phase constant within one code; the loop bench locks at N = 12.2 (fractional) | built: logic bench failures = 0; loop at N = 12.2 see README |
| R2 codes changed inside the sampling window | loop bench prints `r2_violations` (changes of sel, code, gain between refo - 0.2 ns and refd + 50 ps, on the logic's outputs); flow/constraint.sdc states outputs launched on refo's fall with 1.5 ns to the next rise and cmpq by +1 ns; cmp holds cmpq in an output latch | built: see README for the loop's count and the flow's slack |
| R3 loop constants missed bandwidth and peaking | loop filter R = 10 kohm, C1 = 10.6 pF, C2 = 0.44 pF (blocks/lpf.sp); the pump's gain calibrated by the logic (R12 below); the model's bandwidth and peaking of the sampled loop at every corner (model/budget.py, Kvco where the logic locked) | met at every corner: 11.37 to 13.75 MHz, peaking 1.52 dB at most (model bench by hand at each corner on this landing's blocks, build/lead/mA_<c>, 2026-12-21 09:38 to 10:08) |
| R4 benches did not fit CI | each bench states device count, simulated time, step and measured minutes; the loop starts near lock (band and vtune benched by the loop itself); CI runs benches on all cores (`signoff run -j`) | built for the benches that exist: docs/notes/loop-bench-cost.md |
| R5 helper dead zone on a biased count | rtl/gsc_helper.sv (full-fraction count error, min/max over 128 periods, engage at 3, release at 1, re-centred at lock, wake and reference return; since 2026-12-21 one pumped period in every 128 >> rate of a window, released also when the count turns or stalls: docs/notes/helper-charge-per-decision.md); `benches/logic.sh`, tb case [R5]; model assertion "no helper pulse while lock is high" (benches/model.py) | fixed: tb case passes (logic bench failures 0, 99.8 %, build/s10/logic_eng, 2026-12-21); the model locks from power-on at N = 9.6, 12.2 and 14.4 at all five corners with the helper assertion at 0 (model bench at tt under `signoff sim`, the others by hand, 2026-12-21) |
| R6 supply ripple through the regulator | ring frequency set by a ground-referenced current (blocks/ring.sp), regulator with a named decoupling capacitor (blocks/vreg.sp); transistor supply bench at every corner | blocks built to the fix; supply bench not built yet: pending `review-R6`; 2026-12-22: on the branch scring's switched-capacitor ring the model bench at ss_hot measured df/dvreg 2.95 GHz/V and the regulator's noise through it 3.58 ps of 3.88 ps of jitter (model bench by hand, 16:45 to 17:05), which took the relock figure there to 39.0 us: the pushing of R6 now binds the relock row too (docs/notes/ring-sc-reference.md); 2026-12-22 (second session): measured cause on the switched-capacitor ring: the sink's headroom, not the ring's devices (an ideal sink gives -0.03 GHz/V at ss_hot): vsr 0.150 V at ss_hot, 0.126 V at ss_cold leaves Ncas in triode and Nsk at ~3 kT/q, so the sink current follows vreg; df/dvreg 1.45 tt, 3.01 ss_hot, 2.82 ss_cold, 0.55 ff_cold, 0.76 ff_hot GHz/V (vco.pushing by hand at the 3.05 GHz band, 20:45 to 22:01); wider ring NMOS with a wider cascode reach 1.45 / 1.18 GHz/V but lose the range at ff_cold; not built (docs/notes/ring-core-pushing.md): pending `review-R6` |
| R7 leakage of the held vtune node | every switch on vtune a series pair with its middle node held (blocks/sscp.sp, blocks/lpf.sp); vreg dummy load in standby (blocks/vreg.sp); leakage bench of the assembled node at ff_hot; wake start-phase scatter | blocks built to the fix; leakage bench not built yet: pending `review-R7` |
| R8 band search coarser than a band | rtl/gsc_bandsearch.sv (64-period windows for three decisions, 1024 for two, nearer neighbour, band step after HSTEP_WIN x 32 helper-pumped periods of one sign); `benches/logic.sh`, tb case [R8]: 41 targets +-30 MHz around the boundaries of a stand-in band table (the tb's, shaped like the vco bench's) end on the nearest band, worst 7.3 MHz off; band step 17 -> 18 with the ring 110 MHz slow (relocked after 10,496 periods with the one-period helper, logic bench run build/helperH/logic4 of 2026-12-21; 2,432 before); model range assertion | logic built, tb case passes (build/s10/logic_eng, 2026-12-21); the model's range assertion fires at N = 14.4 at ss_cold and ff_cold, where 3.6 GHz needs the top band (model bench by hand, 2026-12-21): pending `review-R8` |
| R9 lock stayed high with the reference gone | rtl/gsc_watchdog.sv (div16-clocked, 8 periods without a refo toggle: lock cleared, lol raised, pump tri-stated, LMS and trim frozen); `benches/logic.sh`, tb case [R9]: lol rises 48 to 51 ns after the reference stops and after a runt edge; with the ring held the div16 side is held clear and armed two div16 edges after ring_en, because the held prescaler toggles by itself at ff_hot and had set lost at the ring's start (the loop bench's pump 6 periods late, clean-clone run of 2026-12-22 23:21; docs/notes/loop-ff-hot-timeline.md): tb case "[R9] div16 toggling while held"; armed four refo falls after ring_en since the prescaler's burst of toggles at the ring's start set lost (docs/notes/loop-ff-hot-start-burst.md): tb case "[R9] div16 burst at the ring's start"; the loop bench at ff_hot passed its timeline check and locked (`signoff sim`, build/simL2, 2026-12-23 23:07 to 23:49) | fixed: logic bench failures = 0 (2026-12-20; again with the arming, 2026-12-23 23:11) |
| R10 DTC gain code too coarse | dtc block: full scale an ideal R*C product with an 8-bit gain; dtc bench prints range_ps, inl_ps and fs_err_ps for every seed and corner; rtl/gsc_lms.sv steps on LMS_CNT accumulated signs, saturating (tb: 128 -> 150 against an ideal 150, both rails reached); model spur with the LMS active | DTC and LMS built; the model's spur leaves out the phase-step errors: pending `review-R10` |
| R11 corners' passive skew hid R*C spread | the five corners of the locked limits, every row at every corner | rows at corners other than tt not met yet: pending `review-R11` |

## Cases from a second review of the plan

Found by reading the plan and the specification; each was checked against what is built.

| case | what it says, in short | test or run | status |
|---|---|---|---|
| 1 | a band held at one corner has ~12 MHz of assured fine margin, so temperature and slow supply drift can rail vtune and break lock | `benches/drift.py`: band chosen at 25 C, 0.70 V (tt process and passives), then held over the grid -40 / 25 / 125 C x 0.665 / 0.70 / 0.735 V; allowed drift 54.7 MHz (the fine span's margin at band 21; 47.1 MHz assured wherever the target falls) | benched, fails: -321.0 MHz (125 C, 0.665 V) to +213.0 MHz (-40 C, 0.735 V), vdd alone at 25 C -10.0 / +5.0 MHz (`SIGNOFF_CORNER=tt python3 benches/drift.py build/h1/drift`, 2026-12-22 15:15 to 15:19; docs/notes/drift-held-band.md); with the branch scring's switched-capacitor bias -59.1 to +206.6 MHz (16:57 to 17:03, not landed); the logic's answer (band step by the helper, R8) is built but a held band rails after ~17 C: pending `case-1-drift` |
| 2 | lock can rise while the VCO slips cycles: balanced signs and a quiet dead zone both hold 40 MHz off target | rtl/gsc_lockdet.sv: a window passes only when the helper is quiet, the signs balance (M/2 +- M/8) and e moved by at most 1.5 counts (docs/notes/rtl-lock-still.md: one count was too tight); `benches/logic.sh`, tb case [case 2]: a VCO slipping 40 MHz off with balanced signs and a quiet helper keeps lock low; lock falls 824 periods after a 10 MHz slip starts | fixed in the logic (logic bench failures = 0, 2026-12-20); the loop bench runs LOCK_WIN = 7 (128 periods), under which a 40 MHz slip moves e by only 1.3 counts: the product's reset window (1024) is the one that catches it |
| 3 | rounding the DTC code can give 128, which wraps to 0 without carrying into sel: every fifth sample a phase step early for ~160 periods, every ~32 us | rtl/gsc_accum.sv rounds psi to 10 bits first and takes sel from the top three bits, so the carry reaches sel; tb/tb_gsc_ctrl.sv runs 20,000 periods a case (past the wrap) and asserts the sampled phase within one code (logic bench, failures = 0) | fixed |
| 4 | after a reference loss the expected count stands still while the VCO count runs on, so the helper drives a correct VCO off frequency | rtl/gsc_helper.sv re-centres e when the watchdog releases; `benches/logic.sh`, tb case [case 4]: reference stopped and returned with the VCO on frequency: relock after 1,041 periods, no helper edge | fixed (logic bench failures = 0, 2026-12-20) |

## Review of the whole loop at tt (findings R12 to R19)

| finding | test or run | status |
|---|---|---|
| R12 loop gain neither known nor controlled | the model bench's detector deck (charge per radian through the real ring, pmux, sspd, cmp and sscp at the loop's operating point, refd at the loop's 4 ns) and its exact sampled loop (model/budget.py); the pump's copies conduct all the time, their cascodes steering the current (docs/notes/sscp-charge-per-volt.md); the architecture's 3-bit pump-gain code: a thermometer of degeneration branches in sscp (docs/notes/sscp-pump-gain-code.md), set by the logic after lock from the loop's own phase-step response (rtl/gsc_pgcal.sv, docs/notes/pump-gain-calibration.md; the architecture names a two-point Kvco count, which would leave Kpd's 2.4x spread uncalibrated); the model's pump charge scaled by the benched gm of each code (bench_pgain_own); the tb's `[pgcal]` cases | met: Kpd*R*Kvco 8.31 tt, 7.92 ss_hot (code 7), 8.19 ff_hot (3), 8.59 ss_cold (2), 9.46 ff_cold (1) MHz, within +-9 % (3.45 to 12.57 before the code); bandwidth 11.37 to 13.75 MHz, peaking 1.52 dB at most (model bench by hand at each corner on this landing's blocks, build/lead/mA_<c>, 2026-12-21 09:38 to 10:08); the calibration's window was chosen on the model's loop, which carries almost no time-domain noise: pending `pgcal-model-noise` |
| R13 pump offset outside the comparator's trim | pump deck (docs/notes/sscp-charge-per-volt.md): the pump's null against zero input over vtune 0.15, 0.30, 0.45 V; cascoded, balanced pump copies (docs/notes/sscp-null-over-vtune.md); the logic's offset loop drives the comparator's ones-density to 50 %, held while the helper is engaged | null +25 / +1 / -16 mV tt, +55 / -8 / -100 mV ss_hot, +61 / -9 / -49 mV ff_hot; the model's offset loop settles off its rails at every corner (ofs 13 to 23, 2026-12-21); the ends of the vtune range at ss_hot stay beyond the trim: pending `budget-sscp-linearity`, `budget-cmp-offset` |
| R14 waking upsets the regulator | the ring's standby dummy is a replica of its sink on the same gate (blocks/ring.sp); `benches/wake.py` at every corner: vreg step, start delay and scatter, frequency error, fed to the model's relock | vreg step 0.34 to 0.80 mV, start scatter 0.17 to 0.75 ps, frequency error under 1.5 MHz at the five corners (docs/notes/wake-bench.md, 2026-12-20); the model's relock: pending `pll:spec:relock` |
| R15 range_high fails at ff_cold, vreg low | process-free regulator reference (docs/notes/vreg-process-reference.md); vco bench at every corner | vreg 0.527 to 0.546 V over the corners with the ring (the +-10 mV of the fix is met alone with a 2.7 mA load, 0.537 +- 8.5 mV; with the ring the spread is 18.8 mV); fmax 3.6023 GHz at ff_cold in the clean-clone sign-off run of 2026-12-21 00:03 (commit 60a5c80; range_high met at every corner, a 0.06 % margin); supply pushing rose to 2.99 GHz/V at ss_hot: pending `review-R6`; 2026-12-22: unchanged in this landing (the regulator's line regulation and spread, issue 22 item 2, not built: pending `review-R20`, `budget-vreg-spread`); 2026-12-22 (second session): a regulator with line regulation <= 0.08 V/V at every corner and vreg 0.5276 to 0.5465 V over the corners and 2.4 to 3.0 mA (benches/vreg.py by hand, 21:38 and 21:58) is on the branch vreg-line, not landed (no run of the main job on it; PSRR at 20 MHz 35.1 dB at ss_hot against 44.5 on the same bench; docs/notes/vreg-line-regulation.md on that branch) |
| R16 convergence and bench time | each failure fixed at its cause: the reference edge (breakpoint windows, docs/notes/loop-timestep.md), ff_cold at 77 ns (docs/notes/loop-ff-cold-77ns.md), the held ring's operating point with ph0 at vreg (docs/notes/ring-held-operating-point.md), the wake bench's step grid (docs/notes/wake-timestep.md); every bench's docstring states devices, simulated time, step and minutes | convergence fixed where found; the loop's operating point at ss_cold and ff_cold (the held ring's state, stated in blocks/ring.sp: docs/notes/loop-cold-operating-point.md; 60 ns loop runs at both, 2026-12-20); the loop bench's step stays 3 ps (gear, backward Euler and KLU tried; 5 ps stops at ff_cold on the phase mux: docs/notes/loop-step-newton.md), 100 to 116 minutes for 0.7 us at tt against 30, so its ngspice is stopped at 6 minutes under the sign-off run: pending `loop-time` until 2026-12-23, when the loop bench took 34.0 to 38.3 minutes a variant in the clean-clone run of 04:34 (commit 88496d6), within the 40 (attempts: docs/attempts/loop_time.md); the clean-clone `.ci/run` took 81.7 minutes (2026-12-21 10:36, commit e74b175), within the 100 asked |
| R17 start-up and calibration were the bench's | the sequencer waits VREG_WAIT periods for the regulator (reset 512, 2 us, against 0.56 to 1.20 us of benched settling); the loop bench takes its codes from the model's power-on of the real logic at its corner (band search, LMS, offset trim, pump-gain calibration, the 512-period wait included) and writes band, gain, offset and pump-gain code through the registers, read back from the logic's outputs, with the LMS and the offset loop running (benches/loop.py) | built: loop bench by hand, `SIGNOFF_CORNER=<c> python3 benches/loop.py`, build/l13b/<c>, 2026-12-21 22:11 to 22:50; the regulator's start-up itself is shown in the model's power-on, not simulated in the transistor loop (VREG_WAIT 1 there) |
| R18 the detector's characteristic | the model takes the benched characteristic over the whole period (model/pllm.sv); the loop bench applies a 10 ps reference step inside the characteristic's linear range and one beyond it (78 to 113 ps more) and prints step_err_pct against the model's run of the same start | step_err_pct 3.34 % tt, 9.30 ss_hot, 9.73 ss_cold, 4.56 ff_cold (loop bench by hand, `SIGNOFF_CORNER=<c> python3 benches/loop.py`, build/l13b/<c>, 2026-12-21 22:11 to 22:50); ff_hot has no band (pending `pll:spec:model_agreement`); the held ring restarts from a fixed state, not its stopping phase (docs/notes/model-wake-start-phase.md) |
| R19 a test repeated signoff's lock check | the test is removed from tests/test_blocks.py | fixed (commit of 2026-12-20) |

## Review of logic, model and corners (findings R20 to R24)

| finding | test or run | status |
|---|---|---|
| R20 the corners hid the ring's ends; a held band leaves its fine span | the specification's corners of 2026-12-21 (R with temperature) copied into signoff/pll.limits.toml and benches/spicelib.py; the ring's sink current from a switched-capacitor reference clocked by refo, I = Csc * 0.3 vreg * fref (blocks/ring.sp; docs/notes/ring-sc-reference.md, docs/attempts/range_high.md 3 to 6); its transients started from the reference's periodic state (docs/notes/ring-sc-start.md); vco bench at every corner; drift bench over -40 / 25 / 125 C x 0.665 / 0.70 / 0.735 V (benches/drift.py) | **range rows met with the issue's 3 % margins**: fmin 2.0080 to 2.2932 GHz, fmax 3.8283 to 4.2304 GHz, least overlap 23.52 % (ss_hot), 3.05 GHz in bands 18 to 22 (vco bench in a sign-off run of the branch, started 2026-12-22 21:49); the transistor loop locks on it at tt (`make loop`, 20:54 to 21:27). Open: the held band's drift (drift bench on the branch before the periodic start, tt, 16:57 to 17:03: -59.1 to +206.6 MHz against 54.7 MHz allowed; the tracking path not built), the regulator's line regulation (branch vreg-line, not landed): pending `review-R20`, `case-1-drift` |
| R21 the pump-gain calibration is biased by noise and runs once | rtl/gsc_pgcal.sv: sign counts at fixed lags (8..11, 12..15) after 128 steps of +-8 ps (from the N registers), a rerun after each band step, the LMS and offset loop held through each measurement and 256 periods after; tb [pgcal] cases with 2 ps noise, the band-step rerun and the step in ps at N = 9.6, 12.2, 14.4 (logic bench, build/logic13c, 2026-12-22: failures 0); the model's per-period noise from the budget's spectra and the calibration over 20 seeds a corner (benches/model.py; docs/notes/model-noise-pgcal.md, pump-gain-calibration.md) | built: 80 of 80 runs inside 8 to 16 MHz, 9.76 to 14.82 MHz at tt, ss_hot, ss_cold, ff_cold (model bench --reuse, build/m13/<c>, 2026-12-22 02:30); open: the rerun on a vtune move (R20's monitor) and one calibration in the transistor loop (pending `review-R21`) |
| R22 the transistor loop did not lock; not the specified loop | the held ring's .ic from its own operating point (benches/vco.py held_state, docs/notes/loop-held-ring-ic.md); frequency error from edge counts; LOCK_WIN 4 (16 periods, rtl/gsc_lockdet.sv); the logic finds the ring's phase while the pump is blanked (rtl/gsc_phacq.sv); the loop bench is the model's second bench: model stages, power-on, the transistor loop from the locked state, two phase steps compared (benches/loop.py); vtune from the vco deck with its time-step error taken out (docs/notes/loop-start-step-error.md) | locked at tt, tt with wires doubled and ff_cold, not at ss_cold (+11.06 ppm) and ss_hot (-32.90 ppm; -24.76 by hand) in the judged window after three recorded attempts, ff_hot no band; step_err_pct 3.0 to 8.6 %; 35.3 to 42.3 minutes a variant (clean-clone sign-off run of 2026-12-22 03:17, commit 52a6140); on the switched-capacitor ring with the watchdog's arming (clean-clone run of 2026-12-23 04:34, commit 88496d6): locked at tt, ss_cold, ff_cold and ff_hot, not at ss_hot (-123.0 ppm), step_err_pct 2.41 to 10.65 %, 34.0 to 38.3 minutes a variant (within the 40); pending `pll:spec:lock`, `review-R22` |
| R23 the model's detector and pump benched off the loop's operating point | benches/model.py: the comparator at the detector deck's held common mode (docs/notes/model-cmp-common-mode.md); the detector deck with the real regulator and the phases' own loads at code 4; the pump's charge by code and vtune (0.15, 0.30, 0.45 V) from DC decks at the held levels, interpolated in the model (docs/notes/model-det-loads.md); df/dvreg with the ring's loads; the test is model agreement (the loop bench's step_err_pct) | built in part: step_err_pct 9.30 -> 5.83 at ss_hot, 9.73 -> 6.44 at ss_cold (loop bench by hand, branch r23det at 41b1a5f, 2026-12-22 01:55 to 02:29); not built: every sel, the neighbour bands at three vtunes, the wake's time from a bench: pending `review-R23`; the bench's cost: pending `model-time` |
| R24 the wake assumed the ring kept its phase | rtl/gsc_phacq.sv: six successive-approximation steps of the accumulator from the comparator's signs while the pump is blanked (16 periods), 1/4 to 1/128 cycle, after every start of the ring; tb case [phacq]: worst sampled phase at the first pumped period 0.0126 cycle at N = 12.2, 9.6 and 14.4 and through 20 standby wakes (logic bench, 2026-12-21, build/merge/logic); every held ring node at a rail: not built; the model's relock at each accumulator state with per-period noise, 8 seeds a state judged on their mean (benches/model.py relock_ensemble, docs/notes/model-relock-noise.md) | partly built: relock 0.064 to 0.128 us at tt, ss_hot, ss_cold, ff_cold with noise (model bench --reuse, build/m13/<c>, 2026-12-22 02:30); pending `review-R24` (held ring nodes on subthreshold currents; 1/1024 resolution; one wake in the transistor loop) |
| lesser points (offset trim on the comparator, lock detector's still test, LMS grouping at a = 0.2, leakage bench at the cold corners, DTC INL at 52 and 34.7 ps, the supply model's sampler clock, the tuning path's pole) | none yet | pending `review-R20-lesser` |

## Review of the specified transistor loop (findings R25 to R28)

| finding | test or run | status |
|---|---|---|
| R25 the slow corners' lock read off the start's frequency error | benches/loop.py writes vreg and the ring's bias nodes (bias.txt) and prints vreg_held_v, vreg_step_1ns_mv, vreg_step_40ns_mv, vreg_step_max_mv and f_start_err_pct at every corner; the model's wake takes its frequency error over time from the wake bench's vreg trace and df/dvreg (docs/notes/model-wake-frequency-error.md; the wake had never been applied in the model: docs/notes/model-wake-never-applied.md) | built in part: at tt vreg +0.358 mV 1 ns after the ring's start, -0.191 mV at 40 ns, f_start_err_pct -0.0004 %, locked (loop bench by hand, build/h2/loop_tt2, 2026-12-22 15:58 to 16:36); the start error at its cause (ss_hot +0.0601 %, the vreg move through 2.99 GHz/V of pushing, R6) and lock at ss_cold and ss_hot not yet: pending `review-R25`, `pll:spec:lock`; 2026-12-22 (second session), on the switched-capacitor ring: f_start_err_pct -0.0346 % at tt (`make loop`, 20:54 to 21:27), not from the vco deck's own start (the same deck run 80 ns stays within 0.011 %); suspected: refo through refbuf against the benches' ideal clock (docs/notes/ring-sc-start.md); at the corners (sign-off run of the landing's benches in its worktree, started 22:11): f_start_err_pct -0.0348 % tt, +0.0628 ss_hot, -0.0097 ss_cold, -0.0652 ff_cold; the same in the clean-clone run of 2026-12-23 04:34 (commit 88496d6), ff_hot -0.0015; on the branch fstart (not landed) three causes found at tt and the loop bench there at -0.0071 % (signoff/pending review-R25) |

## Faults found by the project's own runs

| fault | test or run | status |
|---|---|---|
| issue 32: the ring's reference stayed off at power-on, search ended at band 31 | benches/poweron.py, row poweron_start (signoff/pll.toml); loop bench | fixed: start-up device, Nbyp 240 fins; -0.013 to -0.249 % (build/simPO, 2026-12-23 23:12); lock at ss_cold lost (docs/notes/loop-ss-cold-lock-flag.md) |
| issue 33: the crossings of R and C were never run; range_low misses at ff_hot, R -15 % C +15 % | vco bench at twelve crossings; rows range_low_fast_crossing, band_overlap_slow_crossing | listed: 2.4495 GHz, 17.94 %; three attempts (docs/attempts/range_low_fast_crossing.md) |
