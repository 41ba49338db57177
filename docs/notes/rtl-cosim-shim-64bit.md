# rtl: d_cosim read the wrapper's 36-bit output wrong (ngspice 45 vlnggen shim)

Found 2026-12-20 while bringing up `rtl/gsc_cosim.sv` (benches/cosim_smoke.sh).

**Failure.** In ngspice, sel read 6 from the moment ring_en rose and code[6] was wrong, at
every sample; the same RTL gives (0,0) (2,51) (4,102) (5,26) (7,77) in Verilator alone.

**Cause.** ngspice's `verilator_shim.cpp` (the C++ that `vlnggen` links into the library)
tests each output bit with `topp->dout & (1 << i)`. `1` is an int: for the 36-bit `dout`
(a 64-bit VL_OUT64 port) the shift for bits 32 to 35 wraps on x86 to bits 0 to 3, and bit 31
sign-extends. So dout[35:33] (sel) showed dout[3:1] (ring_en, vreg_en, lock). Inputs have the
same form but din is 25 bits, inside an int.

**Fix.** The build (`benches/cosim_smoke.sh`, also `--build DIR` for the loop deck) copies the
shim into the run folder with `(1ULL << i)` and puts that folder first on ngspice's
`sourcepath`, so `ngspice vlnggen` compiles the copy. The wrapper keeps its one 36-bit output
vector (separate ports would be reordered by Verilator). The smoke test fails with the stock
shim (six wrong samples, checked 2026-12-20) and passes with the copy.

**Two more facts about vlnggen met on the way.**
- ngspice parses options itself: `ngspice -- vlnggen -y DIR file` passes them on.
- The library is named after the first argument ending in `.v`; with only `.sv` sources it is
  written as `.so`. The build links `rtl/gsc_cosim.sv` into the run folder as `gsc_cosim.v`.

**Reset in co-simulation.** Verilator starts every flop at 0 and an asynchronous reset acts on
the falling edge of rst_n only: a deck that starts with rst_n low and releases it before the
first refo fall never resets (N_FRAC stays 0, the accumulator holds still). Decks start rst_n
high and pull it low through at least one refo fall.
