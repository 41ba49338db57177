# Review table

Each finding of the design review of the plan (held 2026-12-20, findings R1 to R11), the test
or run in this project that shows it, and its status. "Not built yet" findings are also rows
of `signoff/pending` (keys `review-R<n>`).

| finding | test or run | status |
|---|---|---|
| R1 accumulator moved the sampling point the wrong way | `benches/logic.sh` (signoff bench `logic`): tb/tb_gsc_ctrl.sv runs an ideal VCO at N_INT 9, 12, 14 with a = 0.2, 0.125, 0.5, 1/65536, 1 - 1/65536 and the fractions of 9.6 and 14.4, 20,000 periods each, asserting the sampled phase constant within one code; the loop bench locks at N = 12.2 (fractional) | built: logic bench failures = 0; loop at N = 12.2 see README |
| R2 codes changed inside the sampling window | loop bench prints `r2_violations` (changes of sel, code, gain between refo - 0.2 ns and refd + 50 ps, on the logic's outputs); flow/constraint.sdc states outputs launched on refo's fall with 1.5 ns to the next rise and cmpq by +1 ns; cmp holds cmpq in an output latch | built: see README for the loop's count and the flow's slack |
| R3 loop constants missed bandwidth and peaking | loop filter R = 10 kohm, C1 = 10.6 pF, C2 = 0.44 pF (blocks/lpf.sp), pump gm by an ideal resistor (blocks/sscp.sp); the ideal-block loop locks (docs/notes/loop-behavioural.md); the model's bandwidth and peaking at every corner are not built yet | started: pending `review-R3` |
| R4 benches did not fit CI | each bench states device count, simulated time, step and measured minutes; the loop starts near lock (band and vtune benched by the loop itself); CI runs benches on all cores (`signoff run -j`) | built for the benches that exist: docs/notes/loop-bench-cost.md |
| R5 helper dead zone on a biased count | logic bench with the error parked at the zone edge; model assertion "no helper pulse while lock is high"; model relock | not built yet: pending `review-R5` |
| R6 supply ripple through the regulator | ring frequency set by a ground-referenced current (blocks/ring.sp), regulator with a named decoupling capacitor (blocks/vreg.sp); transistor supply bench at every corner | blocks built to the fix; supply bench not built yet: pending `review-R6` |
| R7 leakage of the held vtune node | every switch on vtune a series pair with its middle node held (blocks/sscp.sp, blocks/lpf.sp); vreg dummy load in standby (blocks/vreg.sp); leakage bench of the assembled node at ff_hot; wake start-phase scatter | blocks built to the fix; leakage bench not built yet: pending `review-R7` |
| R8 band search coarser than a band | logic bench on the vco bench's band tables, targets +-30 MHz around each boundary; model range assertion | not built yet: pending `review-R8` |
| R9 lock stayed high with the reference gone | logic bench with the reference stopped and with a runt edge | not built yet: pending `review-R9` |
| R10 DTC gain code too coarse | dtc block: full scale an ideal R*C product with an 8-bit gain; dtc bench prints range_ps, inl_ps and fs_err_ps for every seed and corner | DTC built; LMS not built yet: pending `review-R10` |
| R11 corners' passive skew hid R*C spread | the five corners of the locked limits, every row at every corner | rows at corners other than tt not met yet: pending `review-R11` |

## Cases from a second review of the plan

Found by reading the plan and the specification; each was checked against what is built.

| case | what it says, in short | test or run | status |
|---|---|---|---|
| 1 | a band held at one corner has ~12 MHz of assured fine margin, so temperature and slow supply drift can rail vtune and break lock | a vco bench with the band chosen at one corner extreme and the ring taken to the other (drift budget: the fine span must cover the ring's drift in a held band over -40..125 C and 0.665..0.735 V) | not built yet: pending `case-1-drift` |
| 2 | lock can rise while the VCO slips cycles: balanced signs and a quiet dead zone both hold 40 MHz off target | lock detection must also require the count error e to move by at most one count over a window in which a pull-in-limit error would move it by two or more; the same test for loss of lock | lock detection not built yet: pending `case-2-lock-slip` |
| 3 | rounding the DTC code can give 128, which wraps to 0 without carrying into sel: every fifth sample a phase step early for ~160 periods, every ~32 us | rtl/gsc_accum.sv rounds psi to 10 bits first and takes sel from the top three bits, so the carry reaches sel; tb/tb_gsc_ctrl.sv runs 20,000 periods a case (past the wrap) and asserts the sampled phase within one code (logic bench, failures = 0) | fixed |
| 4 | after a reference loss the expected count stands still while the VCO count runs on, so the helper drives a correct VCO off frequency | on the reference's return, re-centre e once the synchronised count is valid and before the helper is enabled; test with the VCO still on frequency | watchdog and helper not built yet: pending `case-4-ref-return` |
