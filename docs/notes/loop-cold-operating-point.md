# The whole loop has no operating point at ss_cold and ff_cold without the shunts

Seen: the clean-clone sign-off run of 2026-12-20 (18:01, commit 3699a36), loop bench at
ss_cold and ff_cold: "Transient op failed, timestep too small" at the initial time point,
after dynamic gmin, true gmin and source stepping all failed, NaN on every node. The logs name
the comparator's offset-trim capacitors: "singular matrix: check node n.xcore.xcmp.ntc1#di"
(ff_cold) and "... xcmp.ntc3#t" (ss_cold). tt, ss_hot and ff_hot passed the operating point.

## Cause: the held ring, not the comparator (2026-12-20)

Bisected on the operating point alone (the sign-off decks of both corners copied with
`.control tran 1p 10p 0 1p`, blocks swapped for the stand-ins of benches/beh; 20 to 40 s a
run; decks and logs in build/helperC/repro_ff and repro_ss):
- all transistors: fails at ff_cold and ss_cold, as in sign-off;
- the comparator's ten trim devices (Ntc0..4, Ntx1, Ntx2) deleted: still fails (ff_cold);
- the ring alone as its stand-in: passes (ff_cold, ss_cold); every other block as transistors;
- the ring replaced by DC sources at its held phase levels: passes (ff_cold);
- ring and vreg as transistors with only the pmux, or only cmp + sscp + lpf, also as
  transistors: fails; ring and vreg with only presc, only outbuf, only cmp, or only sscp +
  lpf: passes. No second block is needed as such: any large enough deck around the held ring
  loses it.
- the ring's held state written as .ic in the deck (operating point only): the phases and
  vsr alone do not suffice, the reference's a, b, c alone do not, phases + vsr + a, b, c do.

The "singular matrix ... xcmp.ntc*" lines are not the cause: ngspice names the row where the
factorisation gives up, and the same warnings (ntc2#t, ntc4#di) appear in runs that go on to
converge (ring stand-in at ss_cold; the candidate below at ff_cold). The trim devices' terminals
all have DC paths (source/drain on the bridged ofs lines, gate on y with its reset switch and
latch).

What the held ring is (ring alone, ideal vreg 0.54 V, ring_en 0, band 0, vtune 0.3322 V):

| corner  | ph0   | ph1..ph3 = vsr | ph4..ph7 | reference a / b / c   | Newton            |
|---------|-------|----------------|----------|-----------------------|-------------------|
| tt      | 0.145 | 0.342          | 0.54     | 0.241 / 0.318 / 0.225 | source stepping   |
| ss_cold | 0.076 | 0.308          | 0.54     | 0.278 / 0.351 / 0.188 | source stepping   |
| ff_cold | 0.082 | 0.311          | 0.54     | 0.252 / 0.311 / 0.216 | source stepping   |

With the sink cut, vsr and ph1..ph3 form one cluster (ph1..ph3 tied to vsr through NMOS with
gates at vreg, their PMOS off), fed from ph4 through Nmn4 and drained through Nmn0 (gate
ph3 = vsr, a diode) into ph0 and Nfrc: its level is set by subthreshold currents, and ph0
sits 80 to 145 mV above ground with Nmp0's gate (ph3) at 0.31 to 0.34 V. Together with the
Vgs/R reference loop (a, b, c: positive inner loop, start-up resistor) that is the "mesh of
large, nearly-off devices with positive feedback" of ring-vreg-convergence.md; alone it needs
source stepping at every corner, and in the whole loop deck at the cold corners source
stepping no longer finds it.
This is item 2 of loop-operating-point.md, still open there. The held state also contradicts
ring-held-operating-point.md ("held, ph0 is at 0 and ph4 at vreg, both rails"): ph0 is at
0.08 .. 0.15 V, and ph1..ph3, inputs of the pmux and the phase loads, at 0.31 .. 0.34 V.

Weak hold devices do not fix it (ring alone, 8 fins each, all three corners, all still on
source stepping): vsr pulled low when held gives ph0 at 0.24 .. 0.31 V; ph3 pulled to vreg
gives ph3 at 0.44 V and ph0 at 0.17 .. 0.19 V; vsr pulled to vreg leaves the same cluster at
0.37 .. 0.38 V; vsr to
vreg without Nfrc puts every phase at vreg (the prescaler's clock between rails again). An
8-fin device does not hold a ring of 450- and 1350-fin inverters: any hold by one node is a
fight that the sink-less NMOS side settles through leakage.

## Fix, as taken: the held state stated in the loop bench (2026-12-20, 23:45)

First tried in blocks/ring.sp itself (the candidate below, without g, gf and gt). It broke the
vco bench: by hand (`SIGNOFF_CORNER=<c> python3 benches/vco.py`, 23:28) tt gave 2.264 to
4.036 GHz, ff_hot 3.974 to 6.009 GHz with 4.55 % overlap, and ss_cold's band 0 did not
oscillate. Cause: the .ic holds a, b and c at its values through the operating point, so the
ring's bias (g, and gf through the filter's bypass) is computed from them; the vco bench
opens the bypass 50 ps into its transient and the filter (Rgf 100 k, Cgf 100 pF, 10 us,
docs/notes/model-ring-bias-noise.md) then keeps that off value while the table is measured.
With an .ic on g, gf and gt as well, ff_cold gave 2.592 to 4.271 GHz through `signoff sim`.
.nodeset in place of .ic leaves the vco bench as it was but the loop deck again finds no
operating point at ss_cold and ff_cold (23:40).

So the lines went into the loop bench's deck (benches/loop.py, HELD_RING_IC), where the ring
starts ~55 ns after the operating point and its bias settles through the bypass (about
100 pF on the diode's ~100 ohm, 10 ns) before the filter is opened. With them the loop deck's
operating point converged at ss_cold, ff_cold and tt (dynamic gmin stepping;
`SIGNOFF_CORNER=<c> python3 benches/loop.py --blocks build/lead/snap4 --rtl build/lead/rtl2
--band .. --vtune .. --gain .. --tstop 60e-9 --window 20e-9`, 2026-12-20 23:45). The block
still wants a hold that puts every ring node at a rail (signoff/pending, ring-held-state).

## Candidate (helper's runs; the ring was not that helper's file)

blocks/cmp.sp is unchanged. Candidate, measured on snapshots only: two lines before
`.ends ring`, the way presc.sp states its own start state (build/helperC/blocks-ic for the
ring of 22:00; build/helperC/blocks-ic2 for the ring of 22:40, whose filtered sink gate adds
v(gf) and v(gt) to the second line):

    .ic v(ph0)=0.1 v(ph1)=0.32 v(ph2)=0.32 v(ph3)=0.32 v(ph4)=0.53 v(ph5)=0.53 v(ph6)=0.53 v(ph7)=0.53 v(vsr)=0.32
    .ic v(a)=0.26 v(b)=0.32 v(c)=0.21 v(g)=0.26 v(gf)=0.26 v(gt)=0.26 v(tp)=0.32 v(st)=0.13 v(vcas)=0.02 v(vcd)=0.40 v(dd)=0.12 v(sd)=0 v(enb)=0.54

Operating point of the sign-off decks with the ring subcircuit swapped (op-only control,
20 to 40 s each, 2026-12-20):

| ring              | tt              | ss_hot | ff_hot | ss_cold | ff_cold |
|-------------------|-----------------|--------|--------|---------|---------|
| 22:00, as is      | passes          | passes | passes | fails   | fails   |
| 22:00 + .ic       | passes          | passes | passes | passes  | passes  |
| 22:40, as is      | source stepping | -      | -      | fails   | fails   |
| 22:40 + .ic       | passes          | -      | -      | passes  | passes  |

("passes" with .ic: dynamic gmin stepping; the 22:40 ring holds as the older one does, ff_cold
alone: ph0 0.082 V, ph1..ph3 = vsr 0.311 V, source stepping.) The loop bench then runs its
transient:

    SIGNOFF_CORNER=ff_cold python3 benches/loop.py --blocks build/helperC/blocks-ic2 \
      --rtl build/helperC/rtl-snap --band 23 --vtune 0.3322 --gain 109 --tstop 60e-9 \
      --window 20e-9 --rundir build/helperC/loopic2_ff_cold
    (ss_cold: --band 25 --vtune 0.2229 --gain 86; band, vtune and gain from the sign-off logs)

Both corners ran to 60 ns, with either ring (blocks-ic: 9.2 and 9.5 minutes of ngspice;
blocks-ic2: 6.2 and 6.1; two runs at once). ring_en rises at 55.1 ns and the ring starts.
The bench's figures fail on so short a run ("only 31 (19) output crossings in the last
20 ns"); the crossings before 55 ns, 1.10 GHz at ff_cold and 0.71 GHz at ss_cold, are the
output buffer oscillating on its own while the ring is held (outbuf-held-oscillation.md).

The .ic states where the held ring is; it does not make the held ring a well-defined
circuit, and in decks that start with the ring running it would start the ring from the held
pattern. The design fix is a hold that puts every ring node on an on-device (ph0 and the
prescaler's clock really at a rail) and a reference that does not rest on a 2 Mohm start-up
alone; for the ring's designer and the lead.
