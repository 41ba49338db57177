# ring: range and overlap at the crossings of R and C (issue 33; listed)

The locked corners pair the resistors' and capacitors' spread with the transistors and
temperature one way each (ss_hot R and C high, ss_cold R low C high, ff_cold both low, ff_hot
R high C low). The specification's reading asks that R alone, C alone and their products reach
their ends. The switched-capacitor reference makes the ring's current follow C (I = Csc * vh *
fref) while the devices' own share of each phase node's capacitance does not, and the
regulator's level (vreg, so vh = 0.3 vreg) rises as R falls (vreg 0.5446 V at ff_hot with R
-15 % against 0.5331 with R +15 %, both C +15 %). So C high raises the lowest band at fast
corners, C low lowers the highest band at slow ones, and R high with C high narrows the fine
span against the band step at slow corners.

**Crossing runs** (the vco bench, `signoff sim signoff/pll.toml vco --corner <c> --at
rscale=<r> --at cscale=<k> -j 1`, on the ring as landed with issue 32's start-up device,
2026-12-23 23:08 to 2026-12-24 00:17; run folders build/simX1..3 and build/xc/<c>_r<r>_c<k> of
the branch's worktree, outside the repository). Limits: range_low <= 2.4 GHz, range_high >= 3.6 GHz, band_overlap
>= 20 %.

| corner | R | C | fmin GHz | fmax GHz | least overlap % | band of 3.05 GHz |
|---|---|---|---|---|---|---|
| ff_hot | -15 % | +15 % | **2.4495** (missed) | 4.5630 | 50.61 | 12 |
| ff_hot | -15 % | -15 % | 2.3546 | 4.0559 | 70.29 | 16 |
| ff_hot | +15 % | +15 % | 2.3964 | 4.4248 | 36.99 | 14 |
| ff_cold | -15 % | +15 % | 2.2476 | 4.4558 | 49.05 | 16 |
| ff_cold | +15 % | -15 % | 2.0753 | 3.7326 | 61.32 | 23 |
| ff_cold | +15 % | +15 % | 2.2251 | 4.3586 | 34.20 | 17 |
| ss_cold | -15 % | -15 % | 1.9301 | 3.7177 | 63.81 | 24 |
| ss_cold | +15 % | -15 % | 1.9784 | 3.7438 | 52.98 | 24 |
| ss_cold | +15 % | +15 % | 2.0642 | 4.2893 | **17.94** (missed, bands 30/31) | 19 |
| ss_hot | -15 % | -15 % | 2.1039 | 3.8342 | 65.17 | 21 |
| ss_hot | -15 % | +15 % | 2.1018 | 4.1833 | 39.63 | 19 |
| ss_hot | +15 % | -15 % | 2.0821 | 3.7499 | 56.01 | 22 |

The locked corners themselves (the fourth combination at each) are the vco bench's rows of the
sign-off run. Two crossings miss: range_low at ff_hot with R -15 % and C +15 % by 2.1 %, and
band_overlap at ss_cold with R and C +15 % by 2.06 points (between bands 30 and 31, both above
3.6 GHz there). Both are kept as the project's rows range_low_fast_crossing and
band_overlap_slow_crossing in signoff/pll.toml and listed in signoff/pending. range_high holds
at every crossing, least 3.7177 GHz (ss_cold, R and C -15 %).

**Mending tried** (docs/attempts/range_low_fast_crossing.md): the range's ratio over the
crossings is only 3.7177 / 2.4495 = 1.518 against the 1.5 asked, so moving the whole range
down (less current) trades the bottom for the top: 1.75 pF of Csc (-2.8 %) left 2.4075 GHz,
1.69 pF (-6.1 %) reached 2.3561 but the top at ss_cold (R, C -15 %) fell to 3.576. 1.75 pF with
the bands 6 % larger met both (2.3441 / 3.6538) but took the overlap at ss_cold with R and C
+15 % from 17.94 to 15.63 %, a listed miss worsened by over a tenth (issue 33's rule), so it
was left out. Not tried: a current that follows C less than in proportion (a part of it set
otherwise), which is the cause's own mend and changes the reference of review R20.
