# model: the wake's frequency error was a constant for 10 ns; now df/dvreg times the vreg trace

**Failure (review R25).** The model's wake ran the ring off its frequency by the wake bench's
early-against-late error (its mean frequency 2..8 ns after ring_en against 12..20 ns) for a
constant 10 ns, and held the largest vreg deviation of the wake's 20 ns (vreg_step) from then
on. Neither follows what vreg does after the ring starts, which R25 names as the likely source
of the start's frequency error (0.2 mV is 600 ppm at ss_hot's 2.99 GHz/V).

**Fix.** benches/wake.py keeps vreg's trace after each wake (0.5 ns bin means, 19.5 ns from
ring_en's 50 % crossing; the ring's ripple averages out in a bin) and vreg at the wake's end
(the last 2 ns). benches/model.py (wake_ferr) forms, from wake A (the ring held from the
operating point, as after a standby) and the kvreg stage's df/dvreg,

    ferr(t_i) = df/dvreg x (vreg(t_i) - vreg at the wake's end)

and hands the 39 bins to the model (wake_fe_n, wake_fe_dt, wake_fe); model/pllm.sv integrates
them (wake_cycles) and model/gsc_model.sv adds them to the ring's phase from ring_en's rise,
with vreg at the wake's end less before the wake held as the regulator's deviation. The wake
itself had never been applied in the model (docs/notes/model-wake-never-applied.md).

**Figures** (`SIGNOFF_CORNER=tt python3 benches/model.py --rundir build/h2/model_tt2`, commit
03875b0, 2026-12-22 15:44 to 15:58): vreg +0.28 mV in the first bin, +0.357 mV at 0.5..1 ns,
falling about linearly to -0.011 mV at 19.5 ns, 0.000 mV at the wake's end; df/dvreg
1.051 GHz/V; the largest error +0.375 MHz (+123 ppm) at 0.75 ns, within 1/e of it until 11.0 ns
(wake_ferr_max_mhz 0.3752, wake_ferr_decay_ns 11.0); relock_us 0.068, the worst state's mean
of 8 noisy wakes (0.064, 0.056, 0.052, 0.068, 0.052 us by state), the same as on commit c3a2429
where the wake was not yet applied (build/h2/model_tt, 15:16 to 15:38): the phase the error
carries, about 0.0035 cycle (1.1 ps), is taken up by the phase search in blanking, and the
step held after the wake is 0.000 mV (before: the largest, 0.39 mV, +134 ppm, had it been
applied).

**Open (left as found).**
- The wake bench's 20 ns window holds only the first half of vreg's answer. The loop deck's
  own trace (loop bench at tt, build/h2/loop_tt, commit 5e99338, 2026-12-22 15:13 to 15:51),
  one-VCO-period means less the held 0.53197 V: +0.365 mV at 0.5 ns, +0.143 at 10, +0.046 at
  15, -0.031 at 20, -0.191 at 40, -0.214 at 60, -0.139 at 100, -0.012 at 200 ns. It agrees
  with wake A's bins over the first 20 ns (+0.358 against +0.357 mV at 1 ns, +0.143 against
  +0.142 at 10 ns), but the undershoot of -0.21 mV (-74 ppm at tt) over 30 to 150 ns is
  outside the table (the loop bench at tt on commit 03875b0, build/h2/loop_tt2, 2026-12-22
  15:58 to 16:36, printed the same: vreg_held_v 0.53197, vreg_step_1ns_mv 0.3577,
  vreg_step_40ns_mv -0.1909, vreg_step_max_mv 0.3654, f_start_err_pct -0.0004, locked 1,
  TIE MAD 0.0627 ps, step_err_pct 4.486); a longer wake A in benches/wake.py (about 200 ns) would bring it in
  (signoff/pending wake-vreg-step-window names the same window).
- The wake bench's own early-against-late error, -0.443 MHz at tt, has the other sign from
  both the vreg trace and the loop deck's ring, whose edges count +95 ppm 2..8 ns after
  ring_en against +39 ppm 12..20 ns (+0.17 MHz) and -37 ppm 40..60 ns, as vreg through
  df/dvreg gives (+103, +28, -69 ppm). The model no longer reads it; its cause in the wake
  deck is not looked for here.
