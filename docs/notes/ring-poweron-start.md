# ring: the switched-capacitor reference stayed off after power-on (issue 32; fixed)

Found 2026-12-23 (issue 32), shown by benches/poweron.py (signoff bench `poweron`, row
`poweron_start` of signoff/pll.toml): refbuf, vreg and the held ring from a supply ramp with no
initial condition, the reference through 50 ohm and the pad with 30 ps edges, vreg_en at
200 ns, ring_en low until VREG_WAIT's reset value (512 periods, 2.248 us); then the vco bench's
deck from that state at band 16, and gsc_bandsearch's rule on that state's frequencies.

**Seen** (`signoff sim signoff/pll.toml poweron --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`,
build/simPO1, 2026-12-23 16:29, the ring before the fix): the sink's gate gf at ring_en -99.94 % of its
steady value at tt, -98.77 ss_hot, -99.99 ss_cold, -99.98 ff_cold, -96.26 ff_hot; the
amplifier's output o at 10 to 20 mV against 0.23 to 0.33 V; the ring does not oscillate at
band 16 in the search's first window at any corner (f_start_err_pct -100), and the search
ends at band 31.

**Cause.** The switched-capacitor reference (amplifier Npa/Npb with its tail Npt on c, gain
stage Nr3, master diode Nr4, master Nr5, Csc) has a stable zero-current state: o low, Nr3 off,
c at vreg, so the master, the amplifier's tail and every copy (Nc6 into the sink diode, the
cascode bias) are off. Its only start path was Rst, 5 Mohm from vreg into Co (20 pF): ~5 mV/us,
and the loop engages only when o nears Nr3's threshold, tens of microseconds after vreg_en.
VREG_WAIT's reset value had been sized on the regulator alone (0.56 to 1.20 us). Every
transistor bench starts the ring's bias from the averaged operating point moved to its periodic
state, and the model's power-on takes the bias as present, so no run had started the reference
from its zero-current state.

**Fix** (blocks/ring.sp; its diff against the ring before is in docs/attempts/poweron_start.md; 112 transistors against 107):
- Nks (2 fins) copies the master into Rks (250 kohm): ks sits at ground while the master is
  off and rises to ~60 mV under vreg once it runs. Nku (PMOS, 4 fins) lifts o from vreg while ks
  is low; once the master carries ~40 % of its current, ks passes Nku's threshold and Nku is
  off. The reference engages 0.4 to 0.6 us after vreg_en, as vreg comes up.
- Nbyp 60 -> 240 fins (its inverter Nfn/Nfp 2/4 -> 4/8): held, Nbyp charges Cgf from g, and at
  ss_cold its Vgs is only ~0.24 V; with 60 fins the time constant there was ~0.42 us and gf
  stood 1.7 mV under g at ring_en.
- Ndm, a half-size dummy of Nbyp on gf (source and drain on gf, gate on enr = not enf, with its
  inverter Nrn/Nrp): the larger Nbyp's turn-off at the ring's start pulled gf down 26 uV at tt
  (60 fins: 13 uV); with the dummy 10 uV (the vco deck at band 16, 0.30 V, tt, gf 2.5 ns after
  ring_en against its start; build/po/k_*, 2026-12-23).

- Rst stays: its 70 nA into o (an offset of ~0.3 mV at the amplifier's input) is set by a
  resistor rather than by Nku's leak, and it is the steady state every row was benched on.
  Without it (attempt 4 below) the held averaged operating point's g moved -57 uV tt, -10
  ss_hot, -47 ss_cold, -44 ff_cold, +27 ff_hot (~0.2 % of the sink current; build/op), and
  the transistor loop at tt did not lock.

**Attempts on the way** (the power-on deck by hand, build/po, 2026-12-23; refbuf, vreg and the
held ring; gf against its held averaged operating point):
1. Nks 2 fins, Rks 1 Mohm, Nku 1 fin: tt within 0.1 % at ring_en, but Nku let go at ~10 % of the
   master's current, and from there the reference's own amplifier, its tail a copy of the
   master, lifted o slowly: ss_hot gf still rising at ring_en, ss_cold 6.6 mV under g.
2. Rks 250 kohm and Nku 4 fins: engaged 0.4 to 0.6 us after vreg_en at every corner; ss_cold
   still 1.7 mV short (Nbyp, above).
3. Nbyp 240 fins: ss_cold within 0.02 mV of g at ring_en; the start's pull on gf above.
4. With the dummy, Rst removed (Nku its only start path): the poweron bench met at every
   corner (f_start_err_pct -0.015 to -0.240 %; build/simPO3, 16:52), range and overlap held
   (build/simV3), phase_steps met at four corners (0.681 to 0.871 ps; ff_hot exits at seed 3,
   the listed start-state failure; build/simP3). But `make loop` at tt (16:51 to 17:30,
   build/loop/tt) did not lock: locked = 0, TIE MAD 0.194 ps, +10.70 ppm against 10 in the
   judged window, lock flag up from 235 ns. Cause: the model's pump-gain calibration at tt,
   whose seeds split between codes 1 and 2 (10.6 and 14.0 MHz), settled on code 1 in the
   power-on run (code 2 before), and the loop's slower tail (TIE 7.3 ps at 120 ns, -0.22 ps at
   280 to 300 ns, ~46 ns time constant) still moved in the window. With Rst back the power-on
   run settles on code 2 again.
5. With Rst: the fix as landed. The loop bench at tt on it (`SIGNOFF_CORNER=tt python3
   benches/loop.py --rundir build/loop/tt` in the copy of the tree /work/wt/rst, as `make loop`
   runs it, 2026-12-23 17:44 to 18:32, 47.9 minutes beside other runs): pump-gain code 2,
   locked = 1, TIE MAD 0.117 ps, +5.56 ppm, 2.914 mW, step_err_pct 3.284, f_start_err_pct
   -0.0372. Its waveforms (vtune.txt, tie.txt, read with numpy): vtune held at 0.33702 V until
   the pump starts at ~107 ns, then 0.3378 to 0.3388 V from 200 ns; the TIE from -15 ps while
   blanked to within 0.11 ps (sd) over 240 to 280 ns; both phase steps followed.

**Result** (`signoff sim signoff/pll.toml poweron --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`,
build/simPO of the branch's worktree, 2026-12-23 23:12 to 23:32; the previous session's run on a
copy of the tree with the same ring, 17:44 to 17:57, gave the same figures):

| corner | gf at ring_en against steady | f at band 16, first window, against steady | band found (its f at 0.30 V) | gf within 0.5 mV of steady from |
|---|---|---|---|---|
| tt | -0.004 % | -0.023 % | 19 (3.0260 GHz) | 1.21 us after vreg_en |
| ss_hot | -0.084 % | -0.249 % | 20 (3.0726) | 1.73 us |
| ss_cold | -0.014 % | -0.095 % | 20 (3.0302) | 1.54 us |
| ff_cold | -0.002 % | -0.024 % | 22 (3.0568) | 0.83 us |
| ff_hot | -0.003 % | -0.013 % | 18 (3.0327) | 1.22 us |

The time column is read from each run's bias.txt (gf, against gf_steady_v of its log). The
vco bench on the same ring (the previous session's copy of the tree, 17:44 to 17:58) puts
3.05 GHz nearest at 0.30 V in bands 19, 19, 20, 22, 18: the search's rule, on its counts, takes
20 at ss_hot. Its range and overlap rows hold: fmin 2.0081 to 2.2983 GHz, fmax 3.8286 to
4.2306, least overlap 23.29 % (ss_hot), within the 3 % margins of issue 22 (2.328 and
3.708 GHz). The regulator still overshoots to 0.600 to 0.637 V while it starts (0.534 at
ff_hot; budget-vreg-spread).

**The clean-clone run on the fix and the logic.** The first clean-clone run with this ring
(`env HOME=<empty> CI=true bash .ci/run` in a fresh clone of commit 8f585dc, 2026-12-23 18:37
to 19:59, 4470 s of sign-off) ended **SIGNOFF FAIL**: the loop bench at ff_hot stopped at its
timeline check ("the deck's pump started in period 33, the model's in 25 (+1 expected)"). The
same bench under `signoff sim` (build/simL1, 22:10 to 22:52) stopped the same way. Traced in
docs/notes/loop-ff-hot-start-burst.md: at the ring's start the held prescaler gave a burst of
div16 toggles 0.05 ns apart, after the watchdog's two arming edges, and lost rose. The
watchdog now arms four refo falls after ring_en (rtl/gsc_watchdog.sv). With the
watchdog's fix, `signoff sim signoff/pll.toml loop --corner ff_hot` (build/simL2, 2026-12-23
23:07 to 23:49): ring_en 43.12 ns, pump 107.12 ns (the timeline check passed), lol low
throughout, lock flag from 171.12 ns; locked = 1, TIE MAD 0.0828 ps, +3.66 ppm, 3.443 mW,
step_err_pct 3.331, f_start_err_pct -0.0038. `make loop` at tt (build/loop/tt, 23:07 to
23:51, 43.1 minutes by its print beside other runs): pump-gain code 2, locked = 1, TIE MAD
0.1171 ps, +5.56 ppm, 2.914 mW, step_err_pct 3.284, f_start_err_pct -0.0372; its waveforms
(ctl.vcd, vtune.txt, tie.txt, read with numpy): pump at 107.12 ns, lol low, lock from
235.12 ns, vtune held at 0.33702 V until the pump starts, 0.3378 to 0.3392 V over 200 to
300 ns, the TIE's mean -0.011 ps (sd 0.129) over 240 to 300 ns, both phase steps followed.

**Not run.** The reference lost while the ring runs (a stopped refo stops draining a, so the
amplifier drives o down and the reference may fall to the same state; Nku then lifts o again
while the master is off): no bench stops refo for long enough.

**Bench cost** (five corners beside five vco runs and the loop bench on 8 cores, 16:52 and
17:44). The power-on run takes 5.0 to 7.2 minutes a corner at a 50 ps largest step with
breakpoints through each reference edge (refbuf's chain stops a larger step there,
docs/notes/loop-timestep.md), 7.7 to 10.5 at ff_cold, where trap stops at 392 ns while vreg
rises and Gear at 20 ps runs through; the whole bench 6.8 to 9.6 minutes a variant, 9.2 to
12.3 at ff_cold.
