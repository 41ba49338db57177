# The register read-back missed its output window at the slow corner

Run: `NUM_CORES=4 bash benches/flow.sh` (OpenROAD-flow-scripts on ASAP7, flow/config.mk),
2026-12-20, RTL with the register block, sequencer and accumulator (87 flip-flops).

## Failure

With regular-Vt cells only, the routed block missed setup at the slow Liberty corner (SS,
0.63 V, 100 C) by 15 ps. The worst path ran from a register through the combinational read mux
of `gsc_regs` to `reg_rdata[2]`:

| piece | ps |
|---|---|
| refo's fall at the port to the flip-flop's clock (two buffer levels, one inverter) | 140 |
| DFFASRHQNx1 clock to QN | 99 |
| the 16-to-1 read mux (six gates) | 187 |
| output buffer | 39 |
| arrival after the fall | 465 |
| window: 2000 ps to the rise, less the 1500 ps output delay and 50 ps uncertainty | 450 |

The flow's repair upsized and buffered what it could and stopped with "Unable to repair all
setup violations" (RSZ-0062).

## Cause

Every output is launched on refo's fall and must be settled 1.5 ns before the next rise, so a
path from a flip-flop to a port has 500 ps at most. ASAP7 has no negative-edge flip-flop with an
asynchronous reset: each register is a DFFASRHQNx1 behind a clock inverter, which adds to the
tree's latency, and the read mux is combinational after the registers. At the slow corner the
regular-Vt gates of the mux leave no room.

## Fix

The flow may now use low-Vt cells as well (`ASAP7_USE_VT = RVT LVT`), and the repair swaps
them in on the paths that need them (120 of about 1100 instances). The same run then gave
setup +0.054 ns, hold +0.029 ns, no violations, 0.106 mW at typical. The constraint was not
touched. A registered read-back (reg_rdata from a flip-flop) would remove the mux from this
window altogether; that is the RTL's choice.
