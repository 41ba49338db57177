* Ideal comparator: cmpq follows vsp > vsn (no latch; the stand-in is for the loop's sign only).
.subckt cmp vdd vss vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq
Bq cmpq vss V = V(vdd) * (0.5 + 0.5*tanh((V(vsp) - V(vsn))/0.001))
.ends cmp
