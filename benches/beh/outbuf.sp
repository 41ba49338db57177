* Ideal output buffer: rail-to-rail complementary outputs from ph0/ph4, 100 ohm output.
.subckt outbuf vdd vss inp inn outp outn
Bp op vss V = V(vdd) * (0.5 + 0.5*tanh((V(inp) - V(inn))/0.05))
Bn on vss V = V(vdd) * (0.5 - 0.5*tanh((V(inp) - V(inn))/0.05))
Rp op outp 100
Rn on outn 100
.ends outbuf
