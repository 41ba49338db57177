# rtl: Yosys's slang front end refused the watchdog's set-and-reset flip-flop

Found 2026-12-20 by `bash benches/flow.sh` (OpenROAD-flow-scripts, ASAP7), first run with the
whole logic: synthesis stopped in 1_1_yosys_canonicalize.

**Failure.** `gsc_watchdog.sv:68: error: multiple asynchronous loads unsupported`, on
`always_ff @(negedge clk_n or negedge rst_n or negedge set_n)`: `lost` had an asynchronous
reset (rst_n) and an asynchronous set (the watchdog's lost16, gated by ring_en). Verilator and
Icarus took it; the testbench passed.

**Cause.** The set must be asynchronous (when the reference has stopped there is no refo edge
to wait for, review R9), and the reset was asynchronous like every other flip-flop's; the
slang front end maps one asynchronous control a process, not two.

**Fix.** `lost_q` keeps the asynchronous set only and is cleared synchronously (on a refo
fall once lost16 reads low through two flip-flops); rst_n reaches `lost` through a gate,
`lost = lost_q && rst_n`, and lost_q itself is cleared on the first refo fall in reset,
since l2 and ring_en are reset. The set cannot be active in reset (lost16 and ring_en are
reset). Testbench and flow rerun on the changed RTL.
