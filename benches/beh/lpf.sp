* Loop filter: R in series with C1, and C2, all to ground; preset drives vtune to 0.30 V.
.subckt lpf vreg vss preset vtune
R1 vtune n1 {10k*rscale}
C1 n1 0 {10.6p*cscale}
C2 vtune 0 {0.44p*cscale}
Bp vtune 0 I = (V(vtune) - 0.30) * 1e-3 * u(V(preset) - 0.35)
.ends lpf
