* Ideal squaring buffer: refo = vdd when refin is above vdd/2.
.subckt refbuf vdd vss refin refo
Bo refo vss V = V(vdd) * (0.5 + 0.5*tanh((V(refin) - V(vdd)/2)/0.01))
.ends refbuf
