# vreg: a low-gain regulator missed its set point at cold and hot corners

Found 2026-12-20 in `blocks/vreg.sp` (operating point and AC with a 2.7 mA load model).

**Failure 1: set-point error.** A fast, low-gain error amplifier (diode loads, so that the pass
gate follows vdd and the gate pole sits far above the loop crossover) gave vreg 0.43 V at
ff_cold and 0.60 V at ff_hot for a 0.54 V target.
**Cause.** The pass is a 375x copy of the amplifier's load diode; at balance its current is
375x the amplifier's (PTAT) branch current, which does not match the load at cold or hot, and
a gain of ~3 leaves most of the difference as error. At cold the NMOS pair's tail also ran out
of headroom with inputs at 0.34 V.
**Fix.** A slow second amplifier (Nxa/Nxb, mirror load, 10 pF) trims the balance point through
Ninj, giving the loop its DC gain; wide subthreshold input pairs and a 14-fin tail.

**Failure 2: the window at ss.** ss_hot and ss_cold share vdd = 0.665 V: the pass needs ~0.1 V,
the ring's sink needs vreg >~ 0.53 V (ring-supply-pushing.md). The beta-multiplier reference
plus a diode is set flat at the slow process (Rrb3 = 6.7 k): vreg 0.558 V ss_hot, 0.539 V
ss_cold, 0.536 V tt, 0.477 V ff_cold, 0.548 V ff_hot (vco bench tables, 2026-12-20). The fast
process sits low (the diode's Vgs), which ff_cold's ring tolerates (1.40 GHz/V).

**Open.** PSRR at 20 MHz with the ring running (10 mV p-p on vdd): 25.9 dB tt, 17.6 dB ss_hot,
where the pass is close to triode at 0.107 V dropout; the 1.2 nF Cdec carries it. At low
frequency ss_hot regulates poorly (-3 dB at 1 kHz, load model). The dummy load is a resistor:
it matches the ring's running-minus-held current at tt (2.30 mA) but not the Vgs/R law over
corners (+0.3 mA ss_hot, +0.6 mA ff_hot, -0.2 mA ss_cold, ff_cold).

**Later (2026-12-20).** The set point's spread over process (0.477 V at ff_cold) was the
reference's, not the loop's: vreg-process-reference.md. The dummy resistor became a replica of
the ring's sink in ring.sp: ring-standby-dummy.md.
