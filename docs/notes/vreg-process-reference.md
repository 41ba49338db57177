# vreg: the reference was flat over temperature only at slow process (review R15)

Seen: the clean-clone sign-off run of the vco bench, 2026-12-20: vreg 0.477 V at ff_cold
against 0.536 V at tt (0.558 ss_hot, 0.539 ss_cold, 0.548 ff_hot), and band 31 at vtune
0.45 V reached 3.543 GHz at ff_cold, 57 MHz short of range_high. Reproduced with the block
alone and a 2.7 mA load (build/regulator/op, operating points at the five corners): vref
0.337 V at ff_cold against 0.378 V at tt.

Cause: vref = Vgs(Nrb6) + I*Rrb3 with I from a beta multiplier whose 1x device ran at
4 uA/fin (moderate inversion). Both terms carry the threshold: the diode's Vgs sits ~29 mV
lower at fast process, and the multiplier's dV = I*Rrb1 is not n*kT/q*ln(8) in moderate
inversion but moves with the threshold too. Set flat at slow process, the sum fell 41 mV at
ff_cold. A diode plus PTAT cannot be process-free: the threshold is in the diode.

Fix (blocks/vreg.sp): a reference from two threshold-free parts.
- The beta multiplier runs in subthreshold (Nrb1 16 fins, ~0.6 uA/fin): dV is PTAT and
  nearly process-free, and I*R terms are ratios of ideal resistors (rscale drops out).
- A Vgs stack vc = Vgs(Nsa) + Vgs(Nsb) - Vgs(Nsc), two diodes at 0.5 uA/fin and a follower at
  5 uA/fin: in moderate inversion the follower's Vgs moves about twice as far with the
  threshold as a subthreshold one, so vc keeps ~3 mV of slow-against-fast process and falls
  ~0.55 mV/K. The densities were found by a sweep of fins against a two-term fit
  vreg = G*vc + a*dV over the five corners (build/regulator/op/stack*.py): 20/20/4 fins left
  4 mV; 40/40/8 left 14 mV.
- vref = vc + I*Rp (lifts vref to the error amplifier's range, ~0.38 V) and
  vreg = (1 + Rfa/Rfb)*vref - Iq*Rfa with Iq = I/2 into fb (Nq); Rp 23.9 k, Rfa 33.2 k,
  Rfb 40 k, chosen by a sweep for the least spread.

Result, block with a 2.7 mA load (operating points, 2026-12-20): vreg 0.532 tt, 0.529 ss_hot,
0.536 ss_cold, 0.535 ff_cold, 0.546 ff_hot: 0.537 V +-8.5 mV. PSRR at 20 MHz (AC, same load):
41 / 49 / 36 / 35 / 37 dB (row budget 16 dB; the first cut had 27 / 19 / 29 / 30 / 23 dB).
With the ring: the vco bench's table (vreg column) and benches/wake.py's vreg_v, per corner,
in the regulator helper's report of 2026-12-20.

Open: DC line regulation. vreg follows vdd by 0.28 V/V at tt, 0.59 ss_hot, 0.45 ss_cold,
0.12 ff_cold, 0.28 ff_hot (operating points at vdd +-10 mV): the stack's PMOS source Nrb5 has
only 85 .. 125 mV at 0.665 V, and the reference's current moves with its Vsd. The corners
are within +-10 mV as they stand, but a slow die at 0.70 V would sit ~10 mV higher than at
0.665 V. The first cut had the same fault (-3 dB at 1 kHz at ss_hot). A cascoded or
regulated-supply reference needs headroom that 0.665 V does not give the two-diode stack;
benches/drift.py shows what it costs the ring at tt.
