# constraint.sdc: timing of gsc_ctrl, the logic of the sampling-clock PLL (ASAP7: ps and fF).
#
# The logic runs on the falling edge of refo, the squared 250 MHz reference (design review R2).
# Its neighbours are analog blocks timed from refo itself (refbuf, DTC, sampler, comparator),
# not from this block's clock tree, so every port budget below is stated against refo at the
# port, as the architecture states it ("t after refo rises"), and the tree's insertion delay
# counts in the paths. Read by the flow (floorplan on) and by benches/flow.sh; it names ports only.

current_design gsc_ctrl

# ---- Clocks -----------------------------------------------------------------------------------

# refo: 250 MHz, rising at 0 and falling at 2000 ps. The registers load on the fall.
set clk_period 4000
create_clock -name refo -period $clk_period -waveform {0 2000} [get_ports refo]

# Reference jitter and duty-cycle error of the squared crystal reference, plus margin.
set_clock_uncertainty -setup 50 [get_clocks refo]
set_clock_uncertainty -hold 20 [get_clocks refo]

# div16: the ring divided by 16, asynchronous to refo. It clocks the watchdog (gsc_watchdog:
# the synchroniser of refo's toggle and the miss count) and the Gray count of gsc_divcount. Its
# period is that of a ring at 4.2 GHz (262.5 MHz), above the top of the 2.4 to 3.6 GHz range, for
# the band search's trials above the target and the fast corner.
set div16_period 3810
create_clock -name div16 -period $div16_period [get_ports div16]
set_clock_uncertainty -setup 50 [get_clocks div16]
set_clock_uncertainty -hold 20 [get_clocks div16]

# ---- Limits ------------------------------------------------------------------------------------

# On-chip variation: 5 % early and late on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Data edges no slower than 150 ps (the kit allows 320): the outputs drive the DTC and the phase
# mux, whose inputs must be settled well before the sampling edge; slow edges also cost power.
set_max_transition 150 [current_design]
# A fanout of 16 at most, so that no net leans on a single long wire.
set_max_fanout 16 [current_design]

# ---- Ports: drivers and loads ----------------------------------------------------------------

# Every input, refo too, is driven by a small buffer in the neighbouring block (drive 2).
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]

# Every output drives the input of an analog block (a few fins of gate) and the wire to it.
set_load 3.0 [all_outputs]

# ---- Inputs -------------------------------------------------------------------------------------

# cmpq: the comparator decides +0.1 to +0.6 ns after refo rises and holds its output until the
# next comparator clock; the architecture gives it to +1.0 ns. The logic captures it on the fall.
set_input_delay -clock refo -max 1000 [get_ports cmpq]
set_input_delay -clock refo -min 100 [get_ports cmpq]

# reg_* and rst_n: from the register-port master, clocked by refo. Its edge is the integration's
# choice, so both are bounded: a master on the rise delivers by +1000 ps (clock to output and the
# wire), which leaves 1 ns to this block's fall; a master on the fall changes no sooner than
# 50 ps after it (its fastest clock to output), which is this block's hold (or removal) bound.
# rst_n is asserted asynchronously but released in step with refo: recovery and removal are timed.
set reg_ports [get_ports {reg_we reg_addr[*] reg_wdata[*] rst_n}]
set_input_delay -clock refo -max 1000 $reg_ports
set_input_delay -clock refo -clock_fall -min 50 -add_delay $reg_ports

# div16 and refo are asynchronous (set_clock_groups is not used: it would drop the bounds below).
# Crossings, each into two flip-flops:
#  - div16 -> refo: the 5-bit Gray count (gsc_divcount), and the watchdog's lost16 (into two
#    flip-flops, and the asynchronous set of `lost`, which also reaches lock, lol, pump_en, fup
#    and fdn through one gate). A Gray word is read right only while its bits arrive within one
#    period of the source clock of each other: every path from div16's registers is held to one
#    div16 period, clock latency left out (the bound is on the data paths' spread).
#  - refo -> div16: refo's toggle into the watchdog's two flip-flops, held to the same bound.
# A synchroniser needs no hold check on its first stage: the hold (and removal) checks across the
# two clocks are dropped.
set_max_delay $div16_period -ignore_clock_latency -from [get_clocks div16] -to [get_clocks refo]
set_false_path -hold -from [get_clocks div16] -to [get_clocks refo]
set_max_delay $div16_period -ignore_clock_latency -from [get_clocks refo] -to [get_clocks div16]
set_false_path -hold -from [get_clocks refo] -to [get_clocks div16]

# ---- Outputs ------------------------------------------------------------------------------------

# Every output is launched on refo's fall and must be settled 1500 ps before the next rise:
# no DTC or phase-mux input may move from -0.2 ns before the sampling edge, and the mux and the
# DTC need the rest to settle (architecture, "Logic"). reg_rdata is read by the register master
# on that same rise. Nothing may move before refd closes the sampler, 150 ps after the rise
# (refbuf and DTC delay plus 50 ps): the minimum output delay of -150 ps states that.
set_output_delay -clock refo -max 1500 [all_outputs]
set_output_delay -clock refo -min -150 [all_outputs]
