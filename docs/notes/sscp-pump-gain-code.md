# sscp: the pump-gain code, a thermometer of degeneration branches

2026-12-21, review R12 ("Loop design"): the loop gain Kpd*R*Kvco spreads 3.45 (ss_hot), 8.56
(tt), 12.57 MHz/rad (ff_cold) over the corners with the fixed Rdeg = 8 kohm, against +-20 % of
8 MHz. The architecture's answer is a 3-bit pump-gain code, set by the logic after band search.
sscp now takes it: ports `vdd vss vsp vsn pulse pump_en fup fdn pg2 pg1 pg0 vtune` (MSB first,
rail-level static inputs; a higher code means more gm).

## What the loop needs from the code

Relative to the fixed 8 kohm, ss_hot needs ~2.3x the charge (1.86x at least, for 6.4 MHz) and
ff_cold ~0.64x (0.76x at most, for 9.6 MHz); the steps must stay below the +-20 % window's
ratio of 1.5 with margin (<= ~35 %), and the top/bottom ratio >= 3.2 at tt, ss_hot, ff_cold.

## Why not the planned binary series chain

The plan was Rdeg(code) = R0 + (7 - code)*dR with binary segments shorted by NMOS switches
(R0 ~0.5k, dR ~3k), which gives equal steps of gm if the pair's own share is ~8.5 kohm at
every corner. Measured (DC gm of the committed sscp against an ideal Rdeg, vtune 0.30 V, vcm
0.64 V; `SIGNOFF_CORNER=<c> python3 build/pgsscp/curve.py`), gm = G/(Rdeg*rscale + Rp) with
Rp ~2.9 kohm at tt, ~5.0 at ss_hot, ~2.4 at ff_cold: gm runs from 506 uS (0.25k) to 43 uS (32k)
at tt, but only from 161 to 26 uS at ss_hot. So a linear Rdeg puts most of the gm range into
its top step: with R0 0.5k, dR 3k (`RS="500 3500 ... 21500" python3 build/pgsscp/lin.py`,
ideal switches) the steps are 1.13 ... 2.04 at tt, 1.11 ... 1.53 at ss_hot, 1.13 ... 2.43 at
ff_cold. The best linear chain for ratio >= 3.2 at ss_hot (R0 3.9k, dR 3.2k, build/pgsscp/
opt.py on those curves) still steps 1.56 at ff_cold, and reaches only 1.4x today's gm at
ss_hot. With the loop's needs as constraints (Rdeg(7) <= 1 k for ss_hot, Rdeg(0) >= 14 k for
ff_cold; build/pgsscp/opt3.py) the linear chain steps 1.79, and the binary mixes tried (two
bits in series and the third a parallel branch, or the reverse) 1.54 to 1.81. A free
profile, one ratio a step, does it: 1.30 at worst. It needs a thermometer, hence the decoder
in the block.

The switches sit at the pair's sources, ~0.37 V (not 0.1 to 0.2 V): an lvt NMOS there, gate
at vdd, is 16.6 kohm a fin at tt, 28.6 at ss_hot, 44 at ss_cold, and 54 / 87 / 675 kohm at
0.45 V (build/pgsscp/ron.py). An lvt transmission gate is 8.6 / 13.0 / 14.6 kohm a fin pair at
0.375 V and 7.6 to 10.1 kohm over 0.30 to 0.45 V at tt: TGs.

## What was chosen (blocks/sscp.sp)

Rdeg = 16 kohm base between s1 and s2 with seven branches across it; branch j is on when the
code is above j. Each branch is two equal ideal halves around an lvt TG at its mid-point (s1
and s2 see the same load; an off TG has ~0 V across it at zero input). The TG is ~10 % of its
branch at tt (~15 % at ss_hot, ~17 % at ss_cold, ~6 % at ff_cold), the halves the other 90 %.

| branch (code step) | branch total at tt | halves | TG fins (N + P) | TG at tt |
|---|---|---|---|---|
| 0 (0 -> 1) | 42 k | 2 x 18.9 k | 2 + 2 | ~4.3 k |
| 1 (1 -> 2) | 30 k | 2 x 13.5 k | 3 + 3 | ~2.9 k |
| 2 (2 -> 3) | 20.6 k | 2 x 9.27 k | 4 + 4 | ~2.1 k |
| 3 (3 -> 4) | 13.7 k | 2 x 6.165 k | 6 + 6 | ~1.4 k |
| 4 (4 -> 5) | 8.5 k | 2 x 3.825 k | 10 + 10 | ~0.86 k |
| 5 (5 -> 6) | 4.7 k | 2 x 2.115 k | 18 + 18 | ~0.48 k |
| 6 (6 -> 7) | 2.2 k | 2 x 0.99 k | 40 + 40 | ~0.22 k |

Rdeg at tt: 16.0 / 11.6 / 8.36 / 5.95 / 4.15 / 2.79 / 1.75 / 0.97 kohm at codes 0..7 (all
resistors `{value*rscale}`). In the plan's terms there is no R0 and dR: the profile is the
minimum of the largest step over five corners with ratio >= 3.32 at tt, ss_hot and ff_cold,
Rdeg(7) <= 1 k and Rdeg(0) >= 14 k (build/pgsscp/opt4.py), rounded. Decoder: inverters make
pg2b, pg1b, pg0b; ob = NOR(pg1, pg0) and ab = NAND(pg1, pg0) and the six t_jb are 2:1 muxes on
pg1 or pg2 (a 1-fin TG from the data, one device to the rail), t_j = INV(t_jb); t3 = pg2.
60 transistors and 14 resistors more (sscp: 133 transistors), a wire-load line for each new
net. Supply current unchanged (292 to 295 uA at tt in the pulsed deck, all codes).

Code 2, not code 4, holds today's gm at tt (126 against 130 uS; pulsed 33.1 against 34.1
fC/V): the loop needs ~2.2x up at ss_hot and ~0.6x down at ff_cold, and with one ratio a step
that puts today's gm two steps from the bottom. With code 4 at today's gm, the three steps up
would have to give 2.2x at ss_hot, i.e. ~1.5x a step at ff_cold.

## Figures (2026-12-21)

Decks: `build/pgsscp/dc.py` (sscp alone, pulse and pump_en high, vtune held, vsp - vsn swept
-0.25 .. +0.25 V in 1 mV steps from 0 outwards, vcm 0.64 V; gm over +-2 mV), `build/pgsscp/
pump.py` (copy of build/helperP/pump.py with CODE=k driving pg2..pg0: sspd + cmp + sscp, one
held difference each 4 ns period, vtune held; charge per volt here over |vd| <= 20 mV by
build/pgsscp/qss.py, the pulse 304 ps at tt). All on a snapshot of blocks/
(build/pgsscp/blocks-snap, and build/pgsscp/final = blocks-snap with this sscp).

**1. DC gm (uS) at vtune 0.30 V** (`SIGNOFF_CORNER=<c> python3 build/pgsscp/dc_norshunt.py
build/pgsscp/final build/pgsscp/run_final`; fixed 8 kohm: `build/pgsscp/curve.py`):

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 7/0 | steps | 8 kohm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 75.9 | 98.1 | 126.2 | 161.1 | 204.2 | 257.2 | 321.3 | 395.8 | 5.21 | 1.232 .. 1.292 | 130.3 |
| ss_hot | 42.7 | 52.4 | 63.9 | 76.9 | 91.3 | 107.0 | 123.5 | 140.0 | 3.28 | 1.134 .. 1.227 | 66.9 |
| ff_cold | 72.1 | 95.3 | 125.3 | 164.3 | 214.6 | 280.0 | 365.5 | 474.2 | 6.57 | 1.297 .. 1.321 | 127.4 |
| ss_cold | 66.4 | 85.4 | 109.6 | 139.9 | 177.5 | 224.3 | 281.9 | 349.9 | 5.27 | 1.241 .. 1.286 | 114.6 |
| ff_hot | 75.9 | 97.9 | 125.3 | 159.2 | 200.3 | 249.8 | 308.5 | 374.9 | 4.94 | 1.215 .. 1.289 | 128.7 |

Monotonic at every corner; largest step 1.32 (ff_cold, bottom). Against the fixed 8 kohm,
code 7 gives 2.09x at ss_hot and code 0 0.57x at ff_cold; by the loop gains above, ss_hot at
code 7 ~7.2 MHz (pulsed: ~7.6), tt at code 2 ~8.3, ff_cold at code 0 ~7.1 (pulsed), ff_hot
(6.69 MHz) at code 3 ~8.3.

**2. Null at tt** (input-referred, mV; pulsed = pump.py, small-signal line; DC = dc.py):

| | vtune 0.15 | 0.30 | 0.45 |
|---|---|---|---|
| fixed 8 kohm, pulsed (offset charge fC) | +23.4 (-0.701) | +1.02 (-0.035) | -15.3 (+0.510) |
| code 0, pulsed | +40.0 (-0.699) | +1.73 (-0.034) | -26.2 (+0.510) |
| code 2, pulsed | | +1.03 (-0.034) | |
| code 4, pulsed | +15.0 (-0.704) | +0.62 (-0.033) | -9.8 (+0.512) |
| code 7, pulsed | +8.0 (-0.724) | +0.31 (-0.032) | -5.1 (+0.519) |
| fixed 8 kohm, DC | +20.1 | -0.17 | -13.8 |
| codes 0 / 4 / 7, DC | +34.5 / +12.8 / +6.6 | -0.28 / -0.11 / -0.05 | -23.6 / -8.8 / -4.5 |

The output's offset (charge a pulse, or DC current: 2.26 uA at 0.15 V for all codes and the
fixed 8 kohm) is the same with the code's branches in or out, within 0.02 fC (0.15 V, code 7)
and 0.003 fC at 0.30 V; the input-referred null scales as 1/gm. At the same gm (code 2 against
the fixed 8 kohm) the null moves by 0.01 mV. Pulsed at ss_hot, vtune 0.30 V: -7.4 mV (8 kohm),
-11.5 (code 0), -3.4 (code 7); offset charge +0.177 / +0.174 / +0.179 fC.

**3. Charge per volt at tt, vtune 0.30 V** (pulsed, |vd| <= 20 mV):

| code | fC/V | ratio to code 0 | DC gm ratio |
|---|---|---|---|
| 0 | 19.9 | 1 | 1 |
| 2 | 33.05 | 1.661 | 1.663 |
| 4 | 53.5 | 2.687 | 2.690 |
| 7 | 103.6 | 5.207 | 5.215 |
| fixed 8 kohm | 34.1 | | |

At vtune 0.15 / 0.45 V: 17.5 / 19.4 (code 0), 47.0 / 52.1 (4), 90.8 / 101.0 (7). The charge
ratios follow the DC gm ratios within 0.2 %. ss_hot, 0.30 V: 15.1 (code 0), 52.7 (code 7),
24.0 fC/V fixed 8 kohm: code 7 is 2.20x and code 0 0.63x the fixed 8 kohm (DC 2.09x, 0.64x).
ff_cold, 0.30 V: code 0 18.2, fixed 8 kohm 32.3 fC/V (0.564x; DC 0.566x).

**4. DC transfer compression** (input where the output falls 10 % short of gm*(vd - null),
+ / - side, mV; "-" = not within +-250 mV; vtune 0.30 V unless said):

| corner | code 0 | code 4 | code 7 |
|---|---|---|---|
| tt | - / - | +167 / -182 | +82 / -90 |
| tt, vtune 0.15 V | +107 / - | +45 / -260 | +22 / -132 |
| tt, vtune 0.45 V | - / - | -150 / +203 | -72 / +101 |
| ss_hot | - / - | - / - | +175 / -170 |
| ff_cold | - / - | +213 / -227 | +79 / -85 |
| ss_cold | +197 / -207 | +129 / -140 | +68 / -74 |
| ff_hot | - / - | +193 / -211 | +99 / -108 |

(0.45 V row: negative side first. Fixed 8 kohm at tt: +229 / -245 mV at 0.30 V, +69 mV at 0.15
V.) At code 7 the tails (~33 uA) limit the output to ~45 uA at tt and compression starts near
+-85 mV; at vtune 0.15 V the sink side is the N cascode's headroom (~27 uA at code 7) and
compresses at +22 mV. The loop works near vd = 0 after lock; the ss corners, which take the
high codes, compress at +-170 mV (ss_hot, code 7).

Provenance: the DC tables are of build/pgsscp/final (this block) without rshunt; the pulsed
runs at codes 0 and 2, at 0.15 / 0.45 V, at ss_hot code 7 and ff_cold code 0 are of
build/pgsscp/c2, the same branches with the first decoder (below; same TG states, same DC gm to
0.01 uS); final repeats tt codes 4 and 7 at 0.30 V to the digit, and ss_hot code 0.
Minutes (wall clock, one thread a run): 3 codes x 3 vtunes DC ~24 s, 8 codes ~1 min;
pump.py ~2 min a vtune.

## Failure on the way: no operating point at ff_cold, code 6

The first decoder was static CMOS (NOR3, NOR2, AOI21, OAI21, NAND2, NAND3). At some codes a
stack node sat between two off devices (x1 of the NOR2 and x0a of the NOR3 with pg2 = pg1 = 1):
at ff_cold (-40 C) ngspice found no operating point at code 6 (dynamic and true gmin and source
stepping failed, "trouble with node vbn"); 10 Gohm from x0a and x1 to ground, or .option rshunt,
let it converge and gave the same gm. **Fix.** The decoder is built of 2:1 muxes (a 1-fin TG
from the data, one device to the rail) on in-block complements, so every node is driven at
every code; all 8 codes converge at all five corners without rshunt, with the same figures
as before to 0.01 uS.

## Still open

- The register's reset code (rtl/gsc_regs.sv, 4) and the model's DET_PGAIN (4) were set for
  the planned linear chain: here code 4 is 1.57x today's gm at tt (1.68x at ff_cold: ~21 MHz
  before calibration). Code 2 is today's gm. rtl/gsc_pgcal.sv's header speaks of steps of 11 to
  33 %: the steps are now 13 to 32 % (23 to 29 % at tt).
- The loop gains above scale the model's 4 ns detector figures by DC or pulsed gm ratios; the
  model bench (bench_pgain_own, the detector deck) has not been run on this cut.
- Not run: leakage (benches/leakage.py; the code's branches are not on m or vtune), noise of
  the pump at the high codes (less degeneration: more of the pair's noise reaches the output),
  mismatch of the branches and TGs (odd in vd, they move gm, not the null, to first order).
