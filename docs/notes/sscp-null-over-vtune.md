# sscp: the pump's null moved with vtune by +311 to -181 mV (review R13)

Seen 2026-12-20: DC transfer of `blocks/sscp.sp` (the committed cut, Rdeg 50 kohm) at tt, held
common mode 0.65 V, pulse and pump_en high, vtune held by a source (scratch bench
build/detector/pump/pdc.py, the same deck as det_check's `pump`): current at vsp = vsn
-11.3 / -0.5 / +8.8 uA at vtune 0.15 / 0.30 / 0.45 V against 36 to 49 uS, so the pump's null
(the held difference at which it pumps nothing, where the loop locks) sat at +311 / +10 /
-181 mV. The comparator's trim spans a few tens of mV, so at lock cmpq never changed (the loop
runs of the review: +144 mV at ss_hot, -90 mV at tt, -22 mV at ff_hot).

Cause: the output copies P4 (sourcing) and N4 (sinking) had their drains on vtune, their
references P2 and N3 at fixed levels; about 75 uS of combined output conductance at 66 uA a
leg turned every 0.1 V of vtune into ~7.5 uA of zero-input current. Two extra fins on N4
centred it at 0.30 V only.

Fix, where the offset is made: P3/P4 and N3/N4 are cascoded alike (64-fin 84 nm PMOS
cascodes on a bias vcp, 48-fin 84 nm NMOS cascodes on vcn, N3 a wide-swing diode through its
cascode), so each copy sees its reference's drain voltage whatever vtune is; the mirror PMOS
are 126 nm for output resistance; the tails are halved to ~33 uA (the zero-input current, and
with it any residual null, scales with the leg current); N4 equals N3 (48 fins). Same DC bench,
final sizes, tt: null +23 / +0.4 / -15 mV (Rdeg 8 kohm, ~120 uS). The cascodes run out of
headroom at the ends of the vtune range (Nnc4 at vtune 0.15 V, Npc4 at 0.45 V), which is what
is left. The comparator's trim (the logic's offset loop, ones-density to 50 %) then takes the
threshold onto the null at each vtune.

Measured with pulses (`python3 benches/detector.py`, offsets part, 2026-12-20): tt null +27.3 /
-0.1 / -19.1 mV, comparator trim -62 .. +58 mV in 3.87 mV steps at the held common mode of
0.64 V, balancing codes 23 / 16 / 11, gap at most 1.6 mV (half a trim step). ss_hot: +132.6 /
+20.2 / -85.0 mV, beyond the trim (-58 .. +58 mV): gap 75 mV at vtune 0.15 V. Still failing at
ss_hot: at 0.665 V and 125 C the cascodes and the input pair have no headroom left
(detector-loop-gain.md). The trim step (3.9 mV) is also far above the comparator's 0.5 mV
budget (pending budget-cmp-offset): a sixth bit, or a smaller step once the null is small.
