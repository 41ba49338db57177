# dtc: an 8-bit gain cannot give a 0.25 ps step over its whole span at every corner

Found 2026-12-20 while sizing the gain network of `blocks/dtc.sp`.

**Failure (of the plan).** The budget asks for a full scale from <= 34 ps (gain 0) to
>= 80 ps (gain 255) at every corner and a gain LSB <= 0.25 ps. Review R10 reckoned
(80 - 34)/255 = 0.18 ps, for one corner. But the full scale is an R*C product, and R11 makes
R*C spread from 0.72 (ff_hot) to 1.32 (ss_cold) of nominal. A linear gain law (series
resistor string, constant step) needing both ends at every corner spans 80/0.72 down to
34/1.32 of nominal, and its constant step is then 0.44 ps at ss_cold: the budget cannot be
met anywhere in the span with a linear law.

**Cause.** The gain step only matters near the trim point (40.98 ps), which sits at a
different place in the span at each corner. A geometric law (constant relative step) would
give 41 * ln(span ratio)/255: 0.235 ps for the R*C spread alone, so 0.25 ps is at the limit
of what 8 bits can do.

**Fix (design choice).** The gain is a binary conductance DAC in parallel with an always-on
resistor, full scale ~ 1/G: its step grows as FS^2, finest at the low end of the span,
where the trim point lies at every corner. The devices spread the full scale less than R*C
alone (ss_cold/ff_hot ratio 1.46, not 1.83, at both ends), which the span uses: FS(0) 31 ps
at ss_cold, FS(255) 86 ps at ff_hot. Step around the trim point, mean of 8 codes
(`SIGNOFF_CORNER=<corner> python3 benches/dtc.py --extras`, 2026-12-20): 0.20 ps tt, 0.16 ps
ss_cold, 0.20 ps ss_hot, 0.14 ps ff_cold, 0.24 ps ff_hot; single steps vary by +-0.05 ps
and more with the ~30 fs resolution of a span measurement and the DAC's own steps. The
full-scale error after trim stays <= 0.17 ps at every corner with mismatch (dtc bench).
Steps at the top of the span are coarse (~1.5 ps near gain 255 at ss_cold, by the 1/G law)
and are never used for the trim; the LMS must not be left to wander there (it saturates).
