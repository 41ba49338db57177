# pmux: the self-biased input stage idled at its trip point

Found 2026-12-20 (operating-point runs of blocks/pmux.sp with the phases held at 0 and 0.55 V,
scratch decks in /tmp/work_mux) after the AC-coupled input stage of pmux-input-mismatch.md.

**Failure.** With the ring held (standby, or before it starts) the phases stand still, the
coupling capacitors pass nothing, and every self-biased input inverter rests at its own trip
point, where both devices conduct; the output inverters, fed through the tree, rest mid-rail
too. With 32+32-fin inputs and no header the block drew 1.36 mA at tt and 2.66 mA at ff_hot
(0.95 and 1.96 mW) doing nothing, and 0.33 (tt) to 0.72 mW (ff_hot) running, against a 0.2 mW
target.
**Cause.** The self-bias that halves the mismatch (the gate follows the output's average) is
a class-A bias at the point of largest crowbar current.
**Fix (part).** One always-on PMOS header and one NMOS footer shared by the eight input
inverters (64 fins each with the final 64-fin inputs). The eight evenly spaced phases draw a
nearly constant total current, so the virtual rails hold still while the ring runs and every
phase sees the same rails. Static current with the final sizes: 0.81 mA at tt, 1.41 mA at
ff_hot (0.42 mA at ss_cold); running power 0.36 mW at tt, 0.22 to 0.64 mW over the corners
(`python3 benches/mux_check.py --only pmux`, 2026-12-20). The header costs ~10 % in mismatch
sensitivity (pmux-input-mismatch.md). The rest needs an enable port (ring_en) to switch the
header off in standby, an architecture change; the spec has no standby-power row, and the
block stays above its 0.2 mW target (the two 50 fF sampler sides alone take C*V^2*f =
0.15 mW).
