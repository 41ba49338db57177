* Ideal regulator: 0.55 V while en is high.
.subckt vreg vdd vss en ring_en vreg
Bv vreg vss V = 0.55 * (0.5 + 0.5*tanh((V(en) - 0.35)/0.02))
.ends vreg
