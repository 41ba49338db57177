# dtc: the per-net wire load made the binary bank's big bits heavy (popcount INL)

Found 2026-12-20 while sizing `blocks/dtc.sp` (trial benches in /tmp/work_dtc, tt).

**Failure.** The first cut switched each bank capacitor at its bottom plate (NMOS to vss,
0.375 fF a unit). Its INL at the trimmed gain was 1.34 ps, with DNL spikes of +0.8, +1.2,
+1.4 and +1.5 LSB at codes 8, 16, 32 and 64: the big bits weighed more than the sum of the
small ones.

**Cause.** Every net a block holds carries 0.15 fF (the project's wire model), and each bit's
switched net is one net whatever its weight. With bottom-plate switching an off bit leaves
its capacitor in series with the switch's drain and that 0.15 fF, so every bit's step is
short by about Cw/(1+p)^2 (p = switch capacitance / unit, ~0.4): the same absolute error for
every bit, -0.28 LSB each. The transfer becomes code + c*popcount(code), an INL of about
2.5*|c| LSB, and the error depends on the switch's capacitance, so on the corner.

**Fix.** Top-plate switching: the NMOS sits between x and the capacitor, so the switched net
d<k> (capacitor, switch source and its 0.15 fF) counts fully when on and is isolated when
off. Its error is exactly +0.15 fF a bit, independent of the devices, and each capacitor is
2^k units less 0.15 fF. The residue is the capacitors' own spread against the fixed wire
load (cscale 1.15: -0.02 fF a bit) and, at wirex = 2, one extra 0.15 fF a bit (not a
DTC row). The unit went to 0.4 fF (for jitter, see dtc-jitter-first-cut.md), so the
smallest capacitor is 0.25 fF. Popcount term after the fix: < 0.01 ps; INL 0.13 ps at tt
in the same trial.
