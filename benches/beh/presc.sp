* Stand-in prescaler: no output (the helper that reads div16 is not built yet).
.subckt presc vdd vss clkin div16
Rz div16 vss 1k
.ends presc
