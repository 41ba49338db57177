# range_low_fast_crossing: attempts

Row (signoff/pll.toml, the project's own; issue 33): range_low (<= 2.4 GHz, band 0 at vtune
0.15 V) at ff_hot with R -15 % and C +15 %. The landed ring reaches 2.4495 GHz there (the best
figure on the landed ring; `signoff sim signoff/pll.toml vco --corner ff_hot --at rscale=0.85
--at cscale=1.15`, 2026-12-23 23:08 to 23:19). Cause and the crossing table:
docs/notes/ring-range-crossings.md. Each attempt changed blocks/ring.sp only, on a branch of
the landed ring, and ran the vco bench under `signoff sim` at the crossings named
(2026-12-23 23:21 to 2026-12-24 00:10; the branches' worktrees, not kept).

1. Csc 1.8 -> 1.75 pF (the ring's current -2.8 %, the whole range down): ff_hot with R -15 %,
   C +15 %: fmin 2.4075 GHz, **missed**; ss_cold with R and C -15 % (the crossings' lowest top):
   fmax 3.654. The frequency moved 0.61 % a percent of current at band 0.
2. Csc 1.69 pF (-6.1 %): fmin 2.3561 GHz, met; but range_high at ss_cold with R and C -15 %
   3.576 GHz, **missed** (3.7177 on the landed ring). The crossings' ratio of lowest top to
   highest bottom, 1.518, leaves about 1 % each way: moving the range trades one end for the
   other.
3. Csc 1.75 pF and every band capacitor 6 % larger (6.1 fF * 2^b; switches kept): fmin
   2.3441 GHz, met; fmax at ss_cold with R and C -15 % 3.6538, met; the five locked corners:
   fmin 2.0416 tt, 2.0046 ss_hot, 1.9117 ss_cold, 1.9963 ff_cold, 2.2044 ff_hot, fmax 4.0171,
   4.0801, 4.1647, 3.7588, 3.8524 GHz, least overlap 21.38 % (ss_hot). But band_overlap at
   ss_cold with R and C +15 %, already a miss on the landed ring (17.94 %), fell to **15.63 %**
   (bands 30 and 31): a listed miss worsened by over a tenth, so the attempt is left out
   (issue 33's rule). The loop at tt was not run on it (stopped when the overlap came in).

Best figure: 2.4495 GHz on the landed ring (attempt 3's 2.3441 GHz was not landed). Listed in
signoff/pending as pll:spec:range_low_fast_crossing. The mend left: a ring current that follows
C less than in proportion, which changes the switched-capacitor reference (review R20).
