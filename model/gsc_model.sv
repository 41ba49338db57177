// gsc_model: the PLL's loop as real-number block models (package pllm) around the real
// gsc_ctrl, stepped once a reference period. Built with Verilator (model/Makefile).
//
// One reference period k, refo rising at t_k = k*T:
//   t_s   = t_k + step + delay(code, gain) + push_ref*ripple(t_k)      sampling instant
//   x     = wrap(phi(t_s) - sel/8 + f*push_mux*ripple(t_s))            sampled phase, cycles
//   vd    = vd(x), q = q(x; pgain, vtune)                             benched characteristic
//   cmpq  = vd > th(ofs)                                              benched by trim code
//   at t_s + t_pulse, if pump_en: the pump sinks q from vtune (Q -= q, d -= q/C2)
//   at t_k + T/2 refo falls: gsc_ctrl updates sel, code, gain, band, ofs, pgain, fup, fdn,
//   pump_en, preset, ring_en from cmpq and div16
// and between these instants, with I the helper's current (fup: +i_help, fdn: -i_help), the
// standby leakage (-i_leak while the pump is tri-stated) and the preset's pull:
//   filter   exact R, C1, C2 update (pllm::filter_step)
//   phi     += integral of f(band, vtune) + kvreg*dvreg + push_ring*ripple  (ring running)
//   div16    toggles each time phi passes a multiple of 8 (one period per 16 VCO cycles)
// The ring stops when ring_en falls (ring.sp: the sink turns off and ph4 is pulled low, a
// fixed held state) and restarts from that state: its first rising crossing (phase 0 of ph0)
// comes start_delay + start_scatter*N(0,1) after ring_en rises (seeded draw), whatever phase
// it had when it stopped. After a standby the regulator sits vreg_step off from then on (vreg
// at the wake bench's end less before the wake), and the ring runs off its frequency by
//   ferr(t) = kvreg * (vreg(t) - vreg at the wake's end)
// bin by bin from ring_en's rise (wake_fe, wake_fe_dt: the wake bench's vreg trace), which
// adds wake_cycles(t + h - t_ring_en) - wake_cycles(t - t_ring_en) to phi over a step h.
//
// Noise (+noise=FILE, read at each period's start; without it the loop runs without noise).
// benches/model.py noise_draws makes the sequences from a fixed seed (+seed=, which also seeds
// the start scatter) with each source's figure from params.json, through model/budget.py's
// source_noise (the budget's own spectra); run_scenario writes them as six big-endian doubles
// a period, in this order:
//   ring_cyc  the free-running ring's phase increment over the period, cycles: a phase
//             sequence with the benched S_phi (noise.ring, its 1/f^2 and flicker parts as
//             tabulated, interpolated log-log as in the budget), drawn by shaping white
//             normal numbers in frequency (length >= twice the run, the first part kept),
//             differenced. Added as a frequency ring_cyc/T over the period while the ring runs.
//   vreg_v    the regulator's noise, its mean over the period, V: the phase it gives through
//             df/dvreg (noise.vreg_v2 times (kvreg/f)^2) drawn as above, over kvreg*T. Added to
//             the regulator's deviation in f (not in the preset's level).
//   pump_n    a unit normal a decision: the pump's packet carries pump_n*sqrt(pump_q2[pgain])
//             more charge (noise.pump_q2_by_code at the code in use).
//   samp_v    kT/C of the held difference, V (sigma sqrt(2kT/C_hold), noise.c_hold): the
//             detector reads the phase x + samp_v/vd_slope (held difference and pump charge).
//   tref_s    the sampling instant's jitter, s (sigma sqrt(noise.ref_s2 + the budget's
//             -150 dBc/Hz reference floor as a white delay)): added to the instant t_s.
//   vr_v      the filter resistor's 4kTR, V, held over the period (sigma sqrt(4kTR fref/2)):
//             pllm::vr_n, in series with R in the filter's update.
// A noise file shorter than the run stops it ($fatal).
//
// Scenario file (+scenario=), one command a line, "period command a value", in period order:
//   k W addr data       register write, captured on period k's falling edge
//   k STEP 0 seconds    the reference's sampling instant moves by this much from period k on
//   k SUPPLY mask amp   supply sine of amplitude amp (V peak) on the paths of mask
//                       (1 ring via vreg, 2 refbuf + DTC, 4 pmux + sampler clock)
//   k SFREQ 0 hz        the supply sine's frequency
//   k VT 0 volts        both filter capacitors set to this voltage (a bench's start near lock)
//   k ARM 0 0 / DISARM  the steady-state assertions (lock, range) from period k / off
//   k END 0 0           last period
//   k ENDIF b 0         from period k on, the run also ends after the first period whose end
//                       finds STATUS bit b high (14: the pump-gain calibration done)
// Assertions (each firing counted, per period): helper (fup or fdn while lock is high),
// standby (band, gain, ofs, pgain, sel or code moved while in standby), and when armed: lock
// (lock high and lol low), range (band off its rails 0 and 31, vtune within 0.15 to 0.45 V,
// DTC gain off its rails 0 and 255).
// Trace (+trace=): one line a period (columns named in its first line); e is the helper's count
// error E / 2^20 in counts of 16 VCO cycles (rtl/gsc_helper.sv); pgs the pump-gain
// calibration's last figure (the estimator's own register, rtl/gsc_pgcal.sv: its count A, the
// decisions on the step's side at lags L1..L1+3; B is not traced),
// pgdone its done flag as STATUS[14] reads it and pgrail STATUS[15] (it ended at a rail).
`timescale 1ps / 1fs
module gsc_model;
  import pllm::*;

  // ---- the logic ---------------------------------------------------------------------------
  logic        refo = 1'b0, rst_n = 1'b0, cmpq = 1'b0, div16 = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [2:0]  sel;
  logic [6:0]  code;
  logic [7:0]  gain;
  logic [4:0]  band, ofs;
  logic [2:0]  pgain;
  logic        pump_en, fup, fdn, preset, ring_en, vreg_en, lock, lol;

  gsc_ctrl u_ctrl (
      .refo, .rst_n, .cmpq, .div16, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
      .sel, .code, .gain, .band, .ofs,
`ifdef GSC_CTRL_HAS_PGAIN
      .pgain,
`endif
      .pump_en, .fup, .fdn, .preset, .ring_en, .vreg_en, .lock, .lol);
`ifndef GSC_CTRL_HAS_PGAIN
  assign pgain = 3'd4;      // the logic has no pump-gain code yet: the middle code, scale 1
`endif

  // ---- loop state --------------------------------------------------------------------------
  real t;                   // model time, s (the simulator's time follows it, in ps)
  real q_tot, dv;           // filter state: C1*v1 + C2*v2 and v2 - v1
  real phi;                 // VCO phase, cycles (ph0 rises at integers)
  bit  ring_run;            // ring oscillating
  bit  ring_en_seen;        // ring_en as last read
  real t_ring_start;        // ring starts here (after a rising ring_en)
  real t_ring_en;           // ring_en rose here
  real dvreg;               // regulator deviation from its benched level, V
  bit  woke;                // the ring has woken from a standby: the wake's step applies
  bit  wake_due;            // the standby has ended and ring_en has not risen since: the next
                            // rise is the wake (the sequencer raises it periods later)
  real step_s;              // reference phase step, s
  real s_amp, s_freq;       // supply sine
  int  s_mask;
  // noise this period (the noise file's columns; 0 without +noise)
  real ring_n = 0.0, vreg_n = 0.0, pump_n = 0.0, samp_n = 0.0, tref_n = 0.0;
  int  endif_bit = -1;      // ENDIF's STATUS bit (-1: none)
  logic [63:0] nrow [0:5];  // one period of the noise file: six doubles, big-endian
  // register mirror (what the scenario wrote)
  int  n_int_w = 12, n_frac_w = 13107, ctrl_w = 0;

  // ---- assertions --------------------------------------------------------------------------
  int  fails_helper, fails_standby, fails_lock, fails_range;
  int  first_helper = -1, first_standby = -1, first_lock = -1, first_range = -1;
  bit  armed;
  bit  in_stby;
  logic [4:0] h_band, h_ofs;
  logic [7:0] h_gain;
  logic [2:0] h_sel, h_pgain;
  logic [6:0] h_code;

  function automatic real ripple(real tt);
    return s_amp * $sin(2.0 * 3.141592653589793 * s_freq * tt);
  endfunction

  function automatic real vtune();
    return vtune_of(q_tot, dv);
  endfunction

  // The pump's compliance: vtune stays within 0 .. vdd (C1 keeps its charge; the excess on
  // C2 is what the saturated pump does not deliver).
  task automatic clamp_vtune();
    real v, e;
    v = vtune();
    e = v > vdd0 ? v - vdd0 : (v < 0.0 ? v : 0.0);
    if (e != 0.0) begin
      q_tot = q_tot - e * c2;
      dv = dv - e;
    end
  endtask

  // Advance the loop by dt with the controls as they are now; div16 toggles on the way.
  task automatic advance(input real dt);
    real left, h, i, v0, area, f0, k0, dphi, phi0, w, tn;
    int  m0, m1;
    // ring start or stop on ring_en
    if (ring_en && !ring_en_seen) begin
      t_ring_start = t + start_delay + start_scatter * gauss();
      t_ring_en = t;
      if (in_stby || wake_due) begin     // a wake from standby
        woke = 1'b1;
        wake_due = 1'b0;
        dvreg = vreg_step;
      end
    end
    if (!ring_en) ring_run = 1'b0;
    ring_en_seen = ring_en;
    left = dt;
    while (left > 1e-18) begin
      h = left;
      if (preset && h > 0.5e-9) h = 0.5e-9;          // the preset's pull is updated often
      if (h > 2e-9) h = 2e-9;                         // f(vtune) linearised over <= 2 ns
      if (ring_en && !ring_run) begin
        if (t_ring_start <= t + 1e-18) begin
          // the held ring restarts from its held state, not from the phase it stopped at:
          // its first rising crossing is at t_ring_start (the wake bench's start delay)
          ring_run = 1'b1;
          phi = $ceil(phi - 1e-9);
        end else if (t_ring_start < t + h) h = t_ring_start - t;
      end
      // current into vtune
      i = 0.0;
      if (fup) i = i + i_help;
      if (fdn) i = i - i_help;
      if (!pump_en && !fup && !fdn) i = i - i_leak;
      v0 = vtune();
      if (preset) i = i + (v_preset_frac * (vreg0 + dvreg) - v0) / r_preset;
      area = filter_step(q_tot, dv, i, h);
      clamp_vtune();
      // VCO phase
      phi0 = phi;
      if (ring_run) begin
        f0 = f_band(int'(band), v0);
        k0 = kvco(int'(band), v0);
        dphi = f0 * h + k0 * (area - v0 * h) + kvreg * (dvreg + vreg_n) * h + ring_n / t_ref * h;
        // after a wake, the ring's frequency error from the wake bench's vreg trace
        if (woke && wake_fe_n > 0 && t < t_ring_en + real'(wake_fe_n) * wake_fe_dt)
          dphi = dphi + wake_cycles(t + h - t_ring_en) - wake_cycles(t - t_ring_en);
        if ((s_mask & 1) != 0 && s_freq > 0.0) begin
          w = 2.0 * 3.141592653589793 * s_freq;
          dphi = dphi + push_ring * s_amp * ($cos(w * t) - $cos(w * (t + h))) / w;
        end
        phi = phi + dphi;
      end
      // div16 toggles where phi passes multiples of 8
      m0 = int'($floor(phi0 / 8.0));
      m1 = int'($floor(phi / 8.0));
      tn = t;
      for (int m = m0 + 1; m <= m1; m++) begin
        real tc;
        tc = t + h * (8.0 * m - phi0) / (phi - phi0);
        #((tc - tn) * 1e12);
        tn = tc;
        div16 = ~div16;
      end
      #((t + h - tn) * 1e12);
      t = t + h;
      left = left - h;
    end
  endtask

  task automatic fire(input string what, inout int count, inout int first, input int k);
    if (count == 0) $display("# assertion %s first fires in period %0d (t = %.4f us)", what, k,
                             t * 1e6);
    count++;
    if (first < 0) first = k;
  endtask

  initial begin
    string ppath, spath, tpath, npath, cmd;
    int    sfd, tfd, nfd, n, ka, a, k, kend, kcmd, seed_arg;
    real   va, ts, x, xn, vd, q, fnom, phi_s, vr;
    bit    cq, have_cmd, stby_req;
    if (!$value$plusargs("params=%s", ppath)) ppath = "params.txt";
    if (!$value$plusargs("scenario=%s", spath)) spath = "scenario.txt";
    if (!$value$plusargs("trace=%s", tpath)) tpath = "trace.txt";
    load(ppath);
    if ($value$plusargs("seed=%d", seed_arg)) seed = seed_arg;
    lcg = seed;
    nfd = 0;
    if ($value$plusargs("noise=%s", npath)) begin
      nfd = $fopen(npath, "rb");
      if (nfd == 0) $fatal(1, "gsc_model: cannot open %s", npath);
      $display("# noise: %s, seed %0d", npath, seed);
    end
    sfd = $fopen(spath, "r");
    if (sfd == 0) $fatal(1, "gsc_model: cannot open %s", spath);
    tfd = $fopen(tpath, "w");
    $fwrite(tfd, "k t_us x_cyc vd_mv q_fc vtune band sel code gain ofs pgain cmpq fup fdn ");
    $fwrite(tfd, "pump_en preset ring_en vreg_en lock lol ring_run phi e pgs pgdone pgrail\n");

    // state at power-on: filter discharged to the preset level's neighbourhood (0 V), ring still
    t = 0.0;
    q_tot = 0.0;
    dv = 0.0;
    phi = 0.0;
    ring_run = 1'b0;
    ring_en_seen = 1'b0;
    t_ring_start = 0.0;
    dvreg = 0.0;
    woke = 1'b0;
    wake_due = 1'b0;
    step_s = 0.0;
    s_amp = 0.0;
    s_freq = 0.0;
    s_mask = 0;
    armed = 1'b0;
    in_stby = 1'b0;
    kend = 1 << 30;            // until the scenario's END
    have_cmd = 1'b0;

    // reset through one falling edge of refo
    #1;
    rst_n = 1'b0;
    #(t_ref * 0.5e12);
    refo = 1'b1;
    #(t_ref * 0.5e12);
    refo = 1'b0;
    #(t_ref * 0.25e12);
    rst_n = 1'b1;
    #(t_ref * 0.25e12 - 1);
    // from here the simulator's time is t_sim0 + t: keep t as the loop's own time
    t = 0.0;

    for (k = 0; k <= kend; k++) begin
      // scenario commands of this period
      reg_we = 1'b0;
      forever begin
        if (!have_cmd) begin
          n = $fscanf(sfd, "%d %s %d %e\n", kcmd, cmd, a, va);
          if (n != 4) begin kcmd = 1 << 30; end
          have_cmd = 1'b1;
        end
        if (kcmd > k) break;
        have_cmd = 1'b0;
        case (cmd)
          "W": begin
            reg_we = 1'b1;
            reg_addr = 4'(a);
            reg_wdata = 16'(int'(va));
            if (a == 0) n_int_w = int'(va);
            if (a == 1) n_frac_w = int'(va);
            if (a == 2) ctrl_w = int'(va);
          end
          "STEP":   step_s = va;
          "SUPPLY": begin s_mask = a; s_amp = va; end
          "SFREQ":  s_freq = va;
          "VT":     begin q_tot = (c1 + c2) * va; dv = 0.0; end
          "ARM":    armed = 1'b1;
          "DISARM": armed = 1'b0;
          "END":    kend = k;
          "ENDIF":  endif_bit = a;
          default:  $fatal(1, "gsc_model: unknown scenario command %s", cmd);
        endcase
      end

      // this period's noise
      if (nfd != 0) begin
        n = $fread(nrow, nfd);
        if (n != 48) $fatal(1, "gsc_model: the noise file ends before period %0d", k);
        ring_n = $bitstoreal(nrow[0]);
        vreg_n = $bitstoreal(nrow[1]);
        pump_n = $bitstoreal(nrow[2]);
        samp_n = $bitstoreal(nrow[3]);
        tref_n = $bitstoreal(nrow[4]);
        vr_n = $bitstoreal(nrow[5]);
      end

      // rising edge of refo: sample, decide, pump
      refo = 1'b1;
      fnom = fref * (real'(n_int_w) + real'(n_frac_w) / 65536.0);
      ts = dtc_delay(int'(code), int'(gain)) + step_s + tref_n;
      if ((s_mask & 2) != 0) ts = ts + push_ref * ripple(t);
      if (ts < 1e-12) ts = 1e-12;
      advance(ts);
      phi_s = phi;
      if ((s_mask & 4) != 0) phi_s = phi_s - fnom * push_mux * ripple(t);
      x = wrap(phi_s - real'(sel) / 8.0);
      xn = nfd != 0 ? x + samp_n / vd_slope : x;     // the held difference's kT/C as phase
      vd = det(xn, 0);
      q = det_charge(xn, int'(pgain), vtune()) + pump_n * $sqrt(pump_q2[pgain]);
      cq = cmp_decide(vd, int'(ofs));
      advance(t_pulse);
      if (pump_en && ring_run) begin
        q_tot = q_tot - q;
        dv = dv - q / c2;
        clamp_vtune();
      end
      cmpq = cq;
      advance(t_ref / 2.0 - ts - t_pulse);

      // falling edge: the logic updates
      refo = 1'b0;
      advance(1e-15);
      advance(t_ref / 2.0 - 1e-15);

      // assertions at the end of the period
      if (lock && (fup || fdn)) fire("helper", fails_helper, first_helper, k);
      stby_req = (ctrl_w & 32) != 0;
      if (stby_req && !ring_en && !in_stby) begin
        in_stby = 1'b1;
        h_band = band; h_gain = gain; h_ofs = ofs; h_sel = sel; h_code = code; h_pgain = pgain;
      end else if (in_stby && (ring_en || !stby_req)) begin
        // the standby ends when its bit is cleared; ring_en rises only periods later (the
        // sequencer's regulator wait), so the wake is marked due here: with in_stby alone
        // the wake's step and frequency error were never applied (docs/notes/model-wake-never-applied.md)
        in_stby = 1'b0;
        wake_due = !ring_en;
      end else if (in_stby) begin
        if (band != h_band || gain != h_gain || ofs != h_ofs || sel != h_sel ||
            code != h_code || pgain != h_pgain)
          fire("standby", fails_standby, first_standby, k);
      end
      if (armed) begin
        if (!lock || lol) fire("lock", fails_lock, first_lock, k);
        if (band == 5'd0 || band == 5'd31 || vtune() < 0.15 || vtune() > 0.45 ||
            gain == 8'd0 || gain == 8'd255)
          fire("range", fails_range, first_range, k);
      end
      $fwrite(tfd, "%0d %.6f %.9f %.4f %.4f %.6f %0d %0d %0d %0d %0d %0d %0d %0d %0d ",
              k, t * 1e6, x, vd * 1e3, q * 1e15, vtune(), band, sel, code, gain, ofs, pgain,
              cmpq, fup, fdn);
      $fwrite(tfd, "%0d %0d %0d %0d %0d %0d %0d %.9f %.4f %0d %0d %0d\n", pump_en, preset, ring_en,
              vreg_en, lock, lol, ring_run, phi, real'(u_ctrl.u_help.e_fx) / 1048576.0,
              u_ctrl.u_pgcal.score, u_ctrl.status[14], u_ctrl.status[15]);
      if (endif_bit >= 0 && u_ctrl.status[endif_bit]) kend = k;
    end
    $fclose(tfd);
    if (nfd != 0) $fclose(nfd);
    $display("periods = %0d", kend + 1);
    $display("assert_helper = %0d", fails_helper);
    $display("assert_standby = %0d", fails_standby);
    $display("assert_lock = %0d", fails_lock);
    $display("assert_range = %0d", fails_range);
    $display("assertion_failures = %0d", fails_helper + fails_standby + fails_lock + fails_range);
    $finish;
  end

endmodule
