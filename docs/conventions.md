# Block conventions

How the blocks of `blocks/` are written and how they meet, so that each can be designed alone
and still close the loop. The architecture (blocks, ports, budgets) is in the project's brief;
this page fixes what it leaves to the designers: levels, polarities and the operating point.

## Writing a block

- One `.subckt` a file, `blocks/NAME.sp`, ports in the architecture's order, MSB first.
- Devices `nmos_lvt` / `pmos_lvt`, names starting with N (`Nm1 d g s b nmos_lvt nfin=2 l=21n`),
  bulk to its own rail (vss or the local supply). A short comment beside each device gives the
  reason for its size.
- No `delvtrand` in a block: a mismatch bench appends `delvtrand=<draw>` to each device line of
  a copy of the netlist, drawn with sigma vt_sigma_1fin / sqrt(nfin) from a fixed seed.
- Every net a block drives or holds inside itself (internal nets and its output ports, not its
  input ports nor the supplies vdd, vss, vreg) carries exactly one `Cw_<net> <net> 0 {0.15f*wirex}`.
  So each net of the assembled loop carries the 0.15 fF once, from the block that drives it.
- Every ideal resistor is `{value*rscale}` and every ideal capacitor `{value*cscale}`; the only
  other capacitors are the wire loads above.
- Digital controls enter as rail-level nodes (0 or vdd).

## Levels and polarities

| net | level | meaning |
|---|---|---|
| vdd | 0.70 V (0.665 to 0.735) | supply of every block but the ring |
| vreg | about 0.55 V | the ring's regulated supply, from `vreg` |
| ph0..ph7 | swing inside 0..vreg | ph_j lags ph0 by j*T/8; ph_(j+4) is the complement of ph_j; the rising zero crossing of ph_j - ph_(j+4) is the phase's edge |
| band4..band0 | rail | higher code: higher frequency |
| vtune | about 0.15 to 0.45 V, mid 0.30 V | higher vtune: higher frequency; lpf's preset drives it to mid |
| ring_en | rail | low: ring held still, vreg on its dummy load |
| sel2..sel0 | rail | mp/mn = ph_sel / ph_(sel+4 mod 8) |
| code6..code0 | rail | DTC delay rises with code; 128 codes span one phase step after gain trim |
| gain7..gain0 | rail | DTC full scale rises with gain |
| refo | rail | squared reference; the logic updates on its falling edge |
| refd | rail | refo's rising edge delayed by the DTC; its rising edge closes the sampler (hold) |
| vsp/vsn | held sample | vsp - vsn > 0 when the VCO is early (sample after the crossing) |
| cclk | rail | comparator clock, rising after refd rises |
| pulse | rail | the pump pulse, fixed width (ideal RC), starts after the hold |
| cmpq | rail | 1 when vsp > vsn; held until the next cclk |
| pump_en | rail | 0: pump output tri-stated |
| fup / fdn | rail | helper pump: fup raises vtune (frequency up), fdn lowers it |

Pump polarity: during `pulse`, the pump sinks gm*(vsp - vsn) from vtune, so a VCO that is early
(vsp > vsn) is slowed; gm is set by an ideal resistor.

## Operating point at tt (N = 12.2, 3.05 GHz)

- T = 328 ps; one phase step T/8 = 41 ps; one DTC code T/1024 = 0.32 ps.
- Loop (R3): crossover ~8 MHz, zero ~1.5 MHz, C2 ~ C1/24, R = 10 kohm, C1 ~ 10.6 pF,
  C2 ~ 0.44 pF; loop gain Kpd*R*Kvco ~ 2*pi*8 MHz. With Kvco ~ 2*pi*330 MHz/V this asks
  Kpd ~ 2.4 uA/rad of VCO phase: for a phase slope of ~0.4 V/rad at the crossing and a 100 ps
  pulse every 4 ns, gm ~ 240 uS.
