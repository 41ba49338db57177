// tb_gsc_ctrl: self-checking testbench of gsc_ctrl (and of its d_cosim wrapper gsc_cosim).
// Runs under Verilator (--binary --timing) and Icarus (-g2012); counts failed checks and
// ends with "tb_failures = N" after "tb_done". Each case prints a line that starts with its
// name in brackets: the design review's findings ([R1], [R5], [R8], [R9]) and the second
// review's cases ([case 2], [case 3], [case 4]) by those names, and [phacq] for the phase
// acquisition in BLANK.
//
// Around the logic, a behavioural plant stepped at refo's edges (stand-ins, not the benched
// blocks; the model under model/ takes the benched ones):
//   VCO       f = f0(band) + Kvco * (clamp(vtune, 0.15, 0.45) - 0.30) + df_force, Kvco
//             500 MHz/V, f0 a table of 32 bands stepping from 40 MHz (band 0) to 80 MHz
//             (band 31), 2.20 to 3.86 GHz: the shape of the vco bench's table at tt, written
//             here as a stand-in for it. ring_en low holds the phase. div16 toggles every 8
//             VCO cycles of the integrated phase, so the count and the sampled phase agree
//             exactly over any window. `stuck` freezes the tuning (f0 + df_force only).
//   detector  at each rising edge of refo the DTC-delayed edge samples ph_sel:
//                 theta = phase(t_rise) + (code/1024) * gain / G_TRUE - sel/8 + noise
//             (G_TRUE: the gain at which 128 codes span one phase step; a gain error puts the
//             sample late at high codes), v = sin(2 pi theta) / (2 pi), and
//                 cmpq = v > C_OFS + (ofs - 16) * C_STEP        (+0.5 ns after the rise)
//             the comparator offset C_OFS against the pump's null at v = 0 (review R13).
//   pump      with pump_en, a phase kick -KP*v and vtune -= KI*v each period (a type-2 loop
//             with a 0.25 cycle/cycle proportional path at pump-gain code 4, both scaled by
//             g(pgain)/g(4), g(c) = 1/(9 + 3*(7 - c)), the pump's gm against its code); fup/fdn move vtune by +-H a period
//             (the real helper pump's charge a period: docs/notes/helper-charge-per-decision.md);
//             preset holds vtune at 0.30 V.
// Cases: the accumulator against an ideal VCO (R1, case 3); registers, refused N writes and
// refused out-of-field writes ([refuse], issue 13);
// the sequencer (regulator wait, search, blanking, standby and wake, open loop); the band
// search on targets +-30 MHz around each band boundary (R8); the helper's error parked at its
// zone edges, its engagement, pulse rate, and release on a stall and on a turn (R5);
// acquisition from power-on with LMS and offset loop converging; lock
// against a slipping VCO (case 2); short lock windows of 16 and 32 periods against stuck VCOs
// just inside and beyond what they pass, the harmonic lock, and a locked loop through the
// calibration at M = 16 ([lockwin], issue 13); reference stopped, and a runt edge, with the VCO still on
// frequency when the reference returns (R9, case 4), the reference lost in the band
// search, and div16 toggling by itself while the ring is held (R9, no false loss); standby
// and wake with codes kept; LMS and offset loop saturating; a band step by the helper when
// the ring drifts out of its band's tuning (R8); the pump-gain calibration (R12, R21,
// [pgcal]) on a discrete type-II loop whose gain scales with the code: from a slow loop,
// from a fast one, with the loop's noise at 2 ps rms, to a rail, the reversal stop, under
// pgain_ovr, re-run by a second enable and by a band step (from the code in use),
// aborted by standby while measuring and kept over standby once done, and its step of 8 ps
// at N = 9.6, 12.2 and 14.4. The phase acquisition ([phacq]):
// its schedule against the pipeline (the step on each fall of BLANK against the decision of
// the sample two falls before, from a seeded draw of cmpq), a BLANK cut short by standby, and
// the sampled phase at the first pumped sample after starts at 20 phases over the cycle at
// N = 12.2, 9.6 and 14.4, through a standby wake, with the ring 1 and 3 MHz off, and on the
// default plant (DTC gain and comparator offset untrimmed). Always: outputs move only while
// refo is low (R2; not while the reference is stopped), no helper pulse while lock is high
// (R5), the wrapper's dout equals gsc_ctrl's outputs bit for bit, the accumulator's sel/code
// offset is exactly the calibration's step (round(2.048 N) codes) when poff was high on the
// fall before and 0 else, poff is 0 outside measuring, and while measuring the LMS, the
// offset loop and the lock window hold and lock stays high.
`timescale 1ns / 1ps
module tb_gsc_ctrl;

  // ---- stimulus and the two designs under test
  logic        refo = 1'b0, rst_n = 1'b1, cmpq = 1'b0, div16 = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [2:0]  sel, pgain;
  logic [6:0]  code;
  logic [7:0]  gain;
  logic [4:0]  band, ofs;
  logic        pump_en, fup, fdn, preset, ring_en, vreg_en, lock, lol;
  logic [38:0] dout;

  gsc_ctrl dut (.*);
  gsc_cosim wrap (.din({refo, rst_n, cmpq, div16, reg_we, reg_addr, reg_wdata}), .dout);

  // refo: 250 MHz, falls at 4k+4 ns while it runs; ref_stop holds it low (R9)
  logic ref_stop = 1'b0;
  initial forever begin
    #2;
    if (!ref_stop) refo = ~refo;
    else refo = 1'b0;
  end

  int failures = 0;
  int checks = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL t=%0t ns: %s", $time, what);
    end
  endfunction

  // ---- always-on checks
  always @(sel, code, gain, band, ofs, pgain, pump_en, fup, fdn, preset, ring_en, vreg_en,
           lock, lol)
    if (rst_n && refo && !ref_stop) check(1'b0, "[R2] an output moved while refo was high");

  always @(posedge refo)
    if (dout === {sel, code, gain, band, ofs, pgain, pump_en, fup, fdn, preset, ring_en,
                  vreg_en, lock, lol}) checks++;        // the message is formatted on a miss only
    else check(1'b0, $sformatf("wrapper dout %h differs from gsc_ctrl", dout));

  int helper_in_lock = 0;
  always @(posedge refo)
    if (lock && (fup || fdn)) begin
      helper_in_lock++;
      check(1'b0, "[R5] helper pumping while lock is high");
    end

  // ---- register port: drive on the rising edge, the write lands on the fall between
  localparam logic [3:0] A_NINT = 0, A_NFRAC = 1, A_CTRL = 2, A_BAND = 3, A_GAIN = 4,
                         A_OFS = 5, A_START = 6, A_STATUS = 7, A_PGAIN = 8, A_VWAIT = 9,
                         A_LOCKWIN = 10, A_LMSCNT = 11, A_OFSCNT = 12, A_HSTEP = 13,
                         A_PGLAG = 14, A_PGDB = 15;
  localparam logic [15:0] C_EN = 16'h1, C_BANDOVR = 16'h2, C_GAINOVR = 16'h4,
                          C_OFSOVR = 16'h8, C_OPEN = 16'h10, C_STBY = 16'h20, C_PGOVR = 16'h40;
  localparam logic [2:0] S_IDLE = 0, S_VREG = 1, S_BLANK = 2, S_RUN = 3, S_STBY = 4,
                         S_SEARCH = 5, S_LOST = 6;
  // STATUS bits above the state
  localparam int B_HELP = 5, B_REFD = 6, B_FOUND = 7, B_LOST = 8, B_GRAIL = 9, B_ORAIL = 10,
                 B_PGDONE = 14, B_PGRAIL = 15;                 // [13:11] the pump-gain code

  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    @(posedge refo);
    reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(posedge refo);                                     // written on the fall between
    reg_we = 1'b0; reg_wdata = 16'hdead; reg_addr = A_STATUS;
    #0.1;
  endtask

  logic [15:0] r;                                        // the last word read

  task automatic rd(input logic [3:0] a);                // reads are registered: the word
    reg_addr = a;                                        // at a is loaded on the next fall
    @(negedge refo);
    #0.1 r = reg_rdata;
    reg_addr = A_STATUS;
    #0.1;
  endtask

  task automatic periods(input int n);
    repeat (n) @(posedge refo);
  endtask

  task automatic reset();
    @(posedge refo);
    #0.5 rst_n = 1'b0;                                   // asynchronous, between edges
    @(posedge refo);
    rst_n = 1'b1;
  endtask

  // reference model of the accumulator's output: (sel, code) of a 16-bit psi
  function automatic logic [9:0] model_q(input logic [15:0] psi);
    logic [10:0] q = {1'b0, psi[15:6]} + {10'd0, psi[5]};
    return q[9:0];
  endfunction
  function automatic logic [9:0] out_q(input logic [2:0] s, input logic [6:0] c);
    return {3'd0 - s, c};                                // q = 128*(-sel mod 8) + code
  endfunction

  // the phase acquisition's step of psi on fall k of BLANK (fall 0 the one that started the
  // ring), for a decision `late` read on that fall: -+1/4 .. 1/128 cycle on falls 4 .. 14
  function automatic logic [15:0] acq_step(input int k, input bit late);
    int w;
    if (k < 4 || k > 14 || k % 2 != 0) return 16'd0;
    w = 16384 >> (k / 2 - 2);
    return late ? 16'(65536 - w) : 16'(w);
  endfunction
  localparam logic [15:0] ACQ_EARLY = 16'd32256;         // six decisions "early": 63/128 cycle

  // ---- the behavioural plant
  localparam real KVCO   = 500.0e6;      // Hz/V
  localparam real FREF   = 250.0e6;
  localparam real KP     = 0.25;         // proportional phase kick, cycles per unit v
  localparam real KI     = 0.0005;       // vtune per unit v per period (V)
  localparam real H      = 0.0019;       // helper: vtune per pumped period (V): sscp's 5.3 uA
                                         // for 4 ns on the filter's 11 pF, ~1 MHz a period
  localparam real C_STEP = 0.0008;       // comparator threshold per ofs code (units of v)
  localparam real NOISE  = 0.002;        // rms of theta (cycles), about 0.7 ps at 3 GHz

  real    f0[32];
  real    vtune = 0.30;
  real    df_force = 0.0;                // Hz
  bit     stuck = 1'b0;                  // tuning frozen
  bit     plant_on = 1'b0;               // drive cmpq and div16 from the plant
  real    g_true = 150.0;                // DTC gain of an exact phase step
  real    c_ofs = -0.004;                // comparator offset against the pump's null
  int     force_cmp = 0;                 // 0 plant; +1 cmpq = code > 64; -1 code < 64; 2 one; 3 zero;
                                         // 4 the calibration's loop (lp_*, below)
  real    phi_a = 0.0, t_a = 0.0, f_now = 0.0;
  real    theta_last = 0.0;
  int unsigned lcg = 32'd12345;          // fixed seed

  function automatic real uni();         // (0, 1), a 32-bit LCG
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return (real'(lcg) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gauss();       // sum of 12 uniforms, unit variance
    real s = 0.0;
    for (int i = 0; i < 12; i++) s += uni();
    return s - 6.0;
  endfunction

  function automatic real clampr(input real x, input real lo, input real hi);
    return x < lo ? lo : (x > hi ? hi : x);
  endfunction

  function automatic real f_vco();
    if (!plant_on || !ring_en) return 0.0;
    if (stuck) return f0[band] + df_force;
    return f0[band] + KVCO * (clampr(vtune, 0.15, 0.45) - 0.30) + df_force;
  endfunction

  function automatic real phase_at(input real t);      // t in ns
    return phi_a + f_now * (t - t_a) * 1.0e-9;
  endfunction

  task automatic reanchor();
    phi_a = phase_at($realtime);
    t_a = $realtime;
    f_now = f_vco();
  endtask

  // ---- the calibration's loop (force_cmp = 4; reviews R12, R21): a discrete type-II loop on
  // the sampled phase error e (VCO cycles), standing in for the benched loop around the pump's
  // gain code:
  //     e(k)   = x(k) + off(k) + n(k)       off: the accumulator's sel/code offset (poff), read
  //                                         from sel, code and psi; n: lp_noise rms
  //     f(k+1) = f(k) - Ki * e(k);   x(k+1) = x(k) + f(k+1) - Kp * e(k)
  //     Kp = lp_kl * 9 * g(pgain), Ki = Kp^2 / 5 (the zero at a fifth of the crossover)
  // g(c) = 1/(9 + 3*(7 - c)), the pump's gm against its code (Kp = lp_kl at code 7); cmpq =
  // e > (ofs - 16) * C_STEP. After a phase step e crosses zero ~2.5/Kp periods later. The
  // noise n is 0.002 cycle rms (0.66 ps at 3.05 GHz), raised to 0.0061 (2.0 ps, review R21's
  // figure) in the noise case. lp_t0 gives the lag at which the mean of s_i e over the
  // calibration's 64 alternating steps of 16 periods first falls below 0, noise-free: the
  // crossing that the estimator reads (rtl/gsc_pgcal.sv).
  localparam real LP_NOISE = 0.002, LP_NOISE_R21 = 0.0061;
  real    lp_noise = LP_NOISE;
  real    lp_kl = 0.17, lp_x = 0.0, lp_f = 0.0, lp_e = 0.0;

  function automatic real gcode(input logic [2:0] c);
    return 1.0 / (9.0 + 3.0 * (7.0 - real'(c)));
  endfunction

  function automatic real gscale();                    // the plant's pump against code 4
    return gcode(pgain) / gcode(3'd4);
  endfunction

  function automatic int acc_off();                    // sel/code against psi, 1/1024 cycle
    logic [9:0] d;
    d = out_q(sel, code) - model_q(dut.u_accum.psi);
    return d >= 10'd512 ? int'(d) - 1024 : int'(d);
  endfunction

  // the noise-free crossing lag of the plant at gain kp, the step d (cycles): 400 periods at
  // rest, then 128 steps of 16 periods, +d on the even ones (the calibration's sequence)
  function automatic int lp_t0(input real kp, input real d);
    real x, f, e, ki, m[16];
    ki = kp * kp / 5.0;
    x = 0.0; f = 0.0;
    for (int l = 0; l < 16; l++) m[l] = 0.0;
    for (int k = 0; k < 400 + 2048; k++) begin
      e = x + ((k >= 400 && ((k - 400) / 16) % 2 == 0) ? d : 0.0);
      if (k >= 400) m[(k - 400) % 16] += (((k - 400) / 16) % 2 == 0) ? e : -e;
      f = f - ki * e;
      x = x + f - kp * e;
    end
    for (int l = 0; l < 16; l++) if (m[l] < 0.0) return l;
    return 16;
  endfunction

  task automatic lp_step();
    real kp, ki;
    kp = lp_kl * 9.0 * gcode(pgain);
    ki = kp * kp / 5.0;
    lp_e = lp_x + real'(acc_off()) / 1024.0 + lp_noise * gauss();
    lp_f = lp_f - ki * lp_e;
    lp_x = lp_x + lp_f - kp * lp_e;
  endtask

  // The calibration, always: the accumulator's offset is exactly the step D when poff was high
  // on the fall before (round(2.048 N) codes of 1/1024 cycle, from the N registers: 8 ps at
  // 250 MHz) and 0 else, poff is 0 outside measuring, and while measuring the LMS, the offset
  // loop and the lock window hold (gain, ofs kept) and lock stays high. The read of each
  // step's lag 0 is checked to come from the first sample taken with the new offset (the
  // decision's offset pipelined as cmpq_q is). The trace lists code:A/B of each measurement.
  logic       pg_poff_d = 1'b0;                            // poff before the last fall
  bit         pg_busy_d = 1'b0;
  logic [7:0] pg_gain0;
  logic [4:0] pg_ofs0;
  int         pg_meas = 0, pg_s0 = 0;                       // periods measured; s0 reads checked
  int         pg_off_s = 0, pg_off_q = 0, pg_off_qq = 0;    // offsets of samples, as cmpq pipelines
  int         pg_d_want = 25;                               // the step in codes at the N of the fall before
  int         pg_d_ok = 0;                                  // samples with the step checked
  string      pg_trace = "";

  // the step in codes of 1/1024 cycle at N = the registers: round(1024 * 8 ps * 250 MHz * N)
  function automatic int pg_d_codes();
    return int'($floor(real'({dut.u_regs.n_int, dut.u_regs.n_frac}) * 131.0 / 4194304.0 + 0.5));
  endfunction

  always @(negedge rst_n) pg_poff_d = 1'b0;
  always @(posedge refo) if (rst_n) begin
    pg_off_s = acc_off();
    if (pg_off_s == (pg_poff_d ? pg_d_want : 0)) begin
      checks++;
      if (pg_poff_d) pg_d_ok++;
    end else check(1'b0, $sformatf("[pgcal] sel/code offset %0d/1024 with poff %0d, want %0d", pg_off_s,
                                   pg_poff_d, pg_poff_d ? pg_d_want : 0));
    if (dut.poff && !dut.pg_busy) check(1'b0, "[pgcal] poff high outside measuring");
    if (dut.pg_busy) begin
      if (!pg_busy_d) begin
        pg_gain0 = gain;
        pg_ofs0 = ofs;
      end else if (gain == pg_gain0 && ofs == pg_ofs0 && lock && dut.u_lock.hold
                   && !dut.u_lms.en && !dut.u_ofs.en) checks++;
      else check(1'b0, $sformatf("[pgcal] measuring: gain %0d (%0d), ofs %0d (%0d), lock %0d, LMS en %0d, offset en %0d",
                                 gain, pg_gain0, ofs, pg_ofs0, lock, dut.u_lms.en, dut.u_ofs.en));
      pg_meas++;
    end
    pg_busy_d = dut.pg_busy;
  end

  always @(negedge refo) begin
    int want;
    if (dut.pg_busy && dut.u_pgcal.t >= 12'd2 && dut.u_pgcal.lag == 4'd0) begin
      want = ((dut.u_pgcal.t - 12'd2) & 12'h10) == 0 ? pg_d_want : 0;   // even steps +D
      check(pg_off_q == want && pg_off_qq == pg_d_want - want,
            $sformatf("[pgcal] lag 0 read at t=%0d from a sample at offset %0d (the read before: %0d), want %0d (%0d)",
                      dut.u_pgcal.t, pg_off_q, pg_off_qq, want, pg_d_want - want));
      pg_s0++;
    end
    if (dut.pg_busy && dut.u_pgcal.t == dut.u_pgcal.T_LAST)
      pg_trace = {pg_trace, $sformatf(" %0d:%0d/%0d", pgain, dut.u_pgcal.cnt_a_next, dut.u_pgcal.cnt_b_next)};
    pg_off_qq = pg_off_q;
    pg_off_q = pg_off_s;
    pg_poff_d = dut.poff;
    pg_d_want = pg_d_codes();
  end

  initial begin
    static real f = 2.20e9;
    for (int b = 0; b < 32; b++) begin
      f0[b] = f;
      f = f + 40.0e6 + 40.0e6 * real'(b) / 30.0;         // 40 MHz above band 0 .. 80 MHz
    end
  end

  // sampling edge: detector, comparator, pump; the tuning is re-read at every refo edge
  always @(posedge refo) if (plant_on) begin
    real theta, v, th, ph;
    #0.05;
    ph = phase_at($realtime - 0.05);
    reanchor();
    if (plant_on && ring_en) begin
      theta = ph + real'(code) / 1024.0 * real'(gain) / g_true - real'(sel) / 8.0
              + NOISE * gauss();
      theta = theta - $floor(theta + 0.5);
      theta_last = theta;
      v = $sin(2.0 * 3.14159265358979 * theta) / (2.0 * 3.14159265358979);
      th = c_ofs + real'(int'(ofs) - 16) * C_STEP;
      if (pump_en && force_cmp != 4) begin
        phi_a = phi_a - KP * gscale() * v;
        vtune = vtune - KI * gscale() * v;
      end
      if (force_cmp == 4) lp_step();
      if (fup) vtune = vtune + H;
      if (fdn) vtune = vtune - H;
      if (preset) vtune = 0.30;
      vtune = clampr(vtune, 0.0, 0.6);
      #0.45;
      case (force_cmp)
        -1:      cmpq = code < 7'd64;
        1:       cmpq = code > 7'd64;
        2:       cmpq = 1'b1;
        3:       cmpq = 1'b0;
        4:       cmpq = lp_e > real'(int'(ofs) - 16) * C_STEP;
        default: cmpq = v > th;
      endcase
      reanchor();
    end else begin
      if (preset) vtune = 0.30;
    end
  end

  always @(negedge refo)
    if (plant_on) begin
      #0.05;
      reanchor();
    end

  // div16: toggles every 8 VCO cycles of the integrated phase. Waits are cut at the 2 ns grid
  // of refo's edges (+0.06 ns, after each re-anchor), where the frequency may change.
  /* verilator lint_off ZERODLY */                        // every wait below is > 0.05 ns
  initial forever begin
    real ph, dt, grid;
    if (!plant_on) begin
      wait (plant_on);                                   // the plant idle costs nothing
    end else if (f_now <= 0.0) begin
      grid = $floor($realtime / 2.0) * 2.0 + 2.06 - $realtime;
      #(grid);
    end else begin
      ph = phase_at($realtime);
      div16 = int'($floor((ph + 1.0e-4) / 8.0)) % 2 != 0;
      dt = (($floor((ph + 1.0e-4) / 8.0) + 1.0) * 8.0 - ph) / f_now * 1.0e9;
      grid = $floor($realtime / 2.0) * 2.0 + 2.06 - $realtime;
      if (grid < 0.001) grid = grid + 2.0;
      #((dt < grid ? dt : grid) + 0.0005);
    end
  /* verilator lint_on ZERODLY */
  end


  // ---- 1. the accumulator against an ideal VCO
  real worst_dev = 0.0;                                  // largest |sampled phase|, cycles

  function automatic real wrap_half(input real x);      // into [-0.5, 0.5)
    return x - $floor(x + 0.5);
  endfunction

  // With the plant off cmpq stays low, so the phase acquisition's six decisions in BLANK all
  // read "early" and raise psi by 63/128 cycle in all (ACQ_EARLY): the sampled phase is
  // checked against the acquisition's sum at every sample, and its stillness from the sample
  // after fall 14 (the last step) on.
  task automatic vco_case(input int nint, input int nfrac, input int n_periods);
    real n_mod, phi, s, s0, dev, dev_max;
    int bad;
    logic [15:0] acq;
    cmpq = 1'b0;
    reset();
    wr(A_NFRAC, 16'(nfrac));                             // from N_INT = 12: always in range
    wr(A_NINT, 16'(nint));
    if (nint * 65536 + nfrac < 629146 || nint * 65536 + nfrac > 943718) begin
      // outside 9.6 .. 14.4: the register block refuses N_INT; the fraction runs at N_INT 12
      rd(A_STATUS);
      check(r[6] && dut.u_regs.n_int == 8'd12,
            $sformatf("[R1] N = %0d + %0d/65536 out of range but taken", nint, nfrac));
      $display("[R1] [case 3] ideal VCO N_INT=%0d N_FRAC=%0d: N out of range, refused (run at N_INT=12)",
               nint, nfrac);
      return;
    end
    wr(A_CTRL, C_EN | C_OPEN | C_BANDOVR);               // open loop: the ideal VCO needs no pump
    @(posedge ring_en);                                  // the ring starts on this fall (0)
    n_mod = real'(nfrac) / 65536.0;                      // N mod 1; k*N_INT adds whole cycles
    phi = 0.0;                                           // VCO phase at the k-th sampling edge
    acq = 16'd0;                                         // the acquisition's steps so far
    bad = 0;
    dev_max = 0.0;
    for (int k = 0; k < n_periods; k++) begin
      @(posedge refo);                                   // sampling edge k, after fall k
      acq = acq + acq_step(k, 1'b0);
      s = phi + real'(code) / 1024.0 - real'(sel) / 8.0;
      s = s - $floor(s);
      if (k == 14) s0 = s;
      if (k >= 14) begin                                 // still from the last step on
        dev = wrap_half(s - s0);
        if (dev < 0) dev = -dev;
        if (dev > dev_max) dev_max = dev;
        if (dev > 1.0 / 1024.0) bad++;
      end
      dev = wrap_half(s - real'(acq) / 65536.0);         // against psi = the steps: half a code
      if (dev < 0) dev = -dev;
      if (dev > worst_dev) worst_dev = dev;
      if (dev > 0.5 / 1024.0) bad++;
      phi = phi + n_mod;
      phi = phi - $floor(phi);
    end
    check(bad == 0 && acq == ACQ_EARLY,
          $sformatf("[R1] [case 3] N = %0d + %0d/65536: sampled phase moved by up to %f code in %0d periods",
                    nint, nfrac, dev_max * 1024.0, n_periods));
    $display("[R1] [case 3] ideal VCO N_INT=%0d N_FRAC=%0d periods=%0d: sampled phase within %f code after BLANK",
             nint, nfrac, n_periods, dev_max * 1024.0);
  endtask

  task automatic test_accumulator();
    int fracs[7] = '{13107, 8192, 32768, 1, 65535, 39322, 26214};
    int nints[3] = '{9, 12, 14};
    logic [2:0] es[6] = '{0, 2, 4, 5, 7, 0};
    logic [6:0] ec[6] = '{0, 51, 102, 26, 77, 0};
    logic [15:0] psi_m;
    // the review's sequence at a = 0.2 (N = 12.2 from reset), from psi = 0: the samples after
    // falls 0 .. 3 of BLANK, before the phase acquisition's first step (fall 4); then, cmpq
    // held low, every sample against psi stepped by -a and the acquisition's "early" steps
    cmpq = 1'b0;
    reset();
    wr(A_CTRL, C_EN | C_BANDOVR);
    @(posedge ring_en);
    psi_m = 16'd0;
    for (int k = 0; k < 24; k++) begin
      @(posedge refo);                                   // the sample after fall k
      if (k > 0) psi_m = psi_m - 16'd13107 + acq_step(k, 1'b0);
      if (k < 4)
        check(sel == es[k] && code == ec[k],
              $sformatf("[R1] a = 0.2 step %0d: (sel, code) = (%0d, %0d), want (%0d, %0d)", k, sel,
                        code, es[k], ec[k]));
      check(out_q(sel, code) == model_q(psi_m),
            $sformatf("[R1] a = 0.2 with the acquisition's steps, sample %0d: q %0d, want %0d", k,
                      out_q(sel, code), model_q(psi_m)));
    end
    // integer N holds sel and code still (from the acquisition's last step on)
    reset();
    wr(A_NFRAC, 16'd0);
    wr(A_CTRL, C_EN | C_BANDOVR);
    @(posedge ring_en);
    for (int k = 0; k < 200; k++) begin
      @(posedge refo);
      if (k < 4) check(sel == 0 && code == 0, "[R1] integer N: sel or code moved before the acquisition");
      if (k >= 14) check(out_q(sel, code) == model_q(ACQ_EARLY), "[R1] integer N: sel or code moved");
    end
    // the ideal VCO
    foreach (nints[i])
      foreach (fracs[j])
        vco_case(nints[i], fracs[j], 20000);
  endtask

  // ---- 2. registers
  // a pattern cut to the field of the register at a (LOCK_WIN: at least 4)
  function automatic logic [15:0] fit_w(input logic [3:0] a, input logic [15:0] pat);
    logic [15:0] f;
    case (a)
      4'd0, 4'd4, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15: f = 16'h00ff;
      4'd2:        f = 16'h007f;
      4'd3, 4'd5:  f = 16'h001f;
      4'd6, 4'd10: f = 16'h000f;
      4'd8:        f = 16'h0007;
      default:     f = 16'hffff;
    endcase
    if (a == 4'd10 && (pat & f) < 16'd4) return (pat & f) | 16'd4;
    return pat & f;
  endfunction

  task automatic test_registers();
    // reset words; STATUS (7) shows the pump-gain code 4 in [13:11]
    logic [15:0] want[16] = '{16'd12, 16'd13107, 16'd0, 16'd16, 16'd128, 16'd16, 16'd0, 16'h2000,
                              16'd4, 16'd512, 16'd10, 16'd32, 16'd64, 16'd8, 16'd200, 16'd0};
    logic [15:0] mask[16] = '{16'h00ff, 16'hffff, 16'h007f, 16'h001f, 16'h00ff, 16'h001f,
                              16'h000f, 16'h0000, 16'h0007, 16'hffff, 16'h000f, 16'h00ff,
                              16'h00ff, 16'h00ff, 16'h00ff, 16'h00ff};
    logic [15:0] pat, prev_w[16], bad, good;
    int nref, nrefused_regs = 0;
    reset();
    for (int a = 0; a < 16; a++) begin
      rd(4'(a));
      check(r == want[a], $sformatf("reset value at %0d: %h, want %h", a, r, want[a]));
    end
    check(band == 16 && gain == 128 && ofs == 16 && pgain == 4, "band/gain/ofs/pgain at reset");
    check(!vreg_en && !ring_en && !pump_en && !preset && !fup && !fdn && !lock && !lol,
          "control outputs at reset");
    // write and read back two patterns (N and CTRL apart: N is range-checked, CTRL starts
    // the sequencer), each cut to its register's field (LOCK_WIN not below 4)
    for (int p = 0; p < 2; p++) begin
      pat = p == 0 ? 16'ha5c3 : 16'h5a3c;
      for (int a = 3; a < 16; a++) begin
        if (a == int'(A_STATUS)) continue;
        wr(4'(a), fit_w(4'(a), pat));
        rd(4'(a));
        check(r == fit_w(4'(a), pat), $sformatf("read back at %0d: %h, want %h", a, r,
                                              fit_w(4'(a), pat)));
      end
      check(band == pat[4:0] && gain == pat[7:0] && ofs == pat[4:0] && pgain == pat[2:0],
            "band/gain/ofs/pgain outputs do not follow their registers");
      rd(A_STATUS);
      check(!r[B_REFD], "[refuse] wr_refused set by writes that fit");
    end
    // refused writes: a word with a bit above its register's field (the bit just above, and
    // the whole upper byte), or LOCK_WIN below 4, changes nothing (register, outputs, no
    // reload) and raises wr_refused; an accepted write to another register leaves it set, the
    // next accepted write to the same register clears it
    for (int a = 0; a < 16; a++) begin
      if (mask[a] == 16'hffff || mask[a] == 16'h0000) continue;   // N_FRAC, VREG_WAIT, STATUS
      nref = 0;
      rd(4'(a));
      prev_w[a] = r;
      for (int k = 0; k < 3; k++) begin
        bad = k == 0 ? prev_w[a] | (mask[a] + 16'd1) : (k == 1 ? prev_w[a] | 16'hff00
              : (prev_w[a] ^ 16'h0001) | 16'h8000);
        wr(4'(a), bad);
        check(band == dut.u_regs.band && gain == dut.u_regs.gain && ofs == dut.u_regs.ofs
              && pgain == dut.u_regs.pgain && !vreg_en,
              $sformatf("[refuse] a refused write of %h to %0d reached an output", bad, a));
        rd(4'(a));
        if (r == prev_w[a]) nref++;
        check(r == prev_w[a], $sformatf("[refuse] address %0d took %h: reads %h, want %h kept", a, bad,
                                        r, prev_w[a]));
        rd(A_STATUS);
        check(r[B_REFD], $sformatf("[refuse] %h to address %0d not flagged", bad, a));
      end
      wr(a == int'(A_BAND) ? A_OFS : A_BAND, 16'd9);              // another register: stays
      rd(A_STATUS);
      check(r[B_REFD], $sformatf("[refuse] flag of %0d cleared by a write to another register", a));
      good = a == int'(A_NINT) ? 16'd13 : (a == int'(A_CTRL) ? 16'(C_STBY) : (prev_w[a] ^ 16'h0004));
      wr(4'(a), good);                                             // in range: taken, clears
      rd(4'(a));
      check(r == good, $sformatf("[refuse] in-range %h to %0d not taken: reads %h", good, a, r));
      rd(A_STATUS);
      check(!r[B_REFD], $sformatf("[refuse] flag not cleared by the accepted write to %0d", a));
      if (nref == 3) nrefused_regs++;
    end
    // LOCK_WIN below 4 refused, 4..15 taken
    for (int v = 0; v < 16; v++) begin
      wr(A_LOCKWIN, 16'd10);
      wr(A_LOCKWIN, 16'(v));
      rd(A_LOCKWIN);
      check(r == (v < 4 ? 16'd10 : 16'(v)), $sformatf("[refuse] LOCK_WIN %0d: reads %0d", v, r));
      rd(A_STATUS);
      check(r[B_REFD] == (v < 4), $sformatf("[refuse] LOCK_WIN %0d: flag %0d", v, r[B_REFD]));
    end
    wr(A_LOCKWIN, 16'd10);
    // PG_LAG: a lag above 12 refused in either field (its block of four would pass lag 15)
    for (int v = 0; v < 16; v++) begin
      wr(A_PGLAG, 16'd200);
      wr(A_PGLAG, 16'(v));                                // L1 = v, L2 = 0
      rd(A_PGLAG);
      check(r == (v > 12 ? 16'd200 : 16'(v)), $sformatf("[refuse] PG_LAG L1 %0d: reads %0d", v, r));
      wr(A_PGLAG, 16'(v * 16 + 3));                       // L2 = v, L1 = 3
      rd(A_PGLAG);
      check(r == (v > 12 ? 16'd200 : 16'(v * 16 + 3)), $sformatf("[refuse] PG_LAG L2 %0d: reads %0d", v, r));
      rd(A_STATUS);
      check(r[B_REFD] == (v > 12), $sformatf("[refuse] PG_LAG L2 %0d: flag %0d", v, r[B_REFD]));
    end
    wr(A_PGLAG, 16'd200);
    // GAIN, OFS and PGAIN reload the LMS, the offset loop and the code on their write's fall:
    // a refused write must not, even for the one fall
    wr(A_CTRL, C_EN | C_BANDOVR | C_OPEN);
    wr(A_GAIN, 16'd77);
    wr(A_OFS, 16'd11);
    wr(A_PGAIN, 16'd3);
    check(gain == 77 && ofs == 11 && pgain == 3, "[refuse] GAIN/OFS/PGAIN in range not reloaded");
    wr(A_GAIN, 16'h0177);
    check(gain == 77, $sformatf("[refuse] a refused GAIN write reloaded the LMS: %0d", gain));
    wr(A_OFS, 16'h002b);
    check(ofs == 11, $sformatf("[refuse] a refused OFS write reloaded the offset loop: %0d", ofs));
    wr(A_PGAIN, 16'h000e);
    check(pgain == 3, $sformatf("[refuse] a refused PGAIN write reloaded the code: %0d", pgain));
    wr(A_CTRL, 16'd0);
    wr(A_PGAIN, 16'd4);
    rd(A_STATUS);
    check(!r[B_REFD], "[refuse] flag not cleared by the accepted PGAIN write");
    $display("[refuse] %0d registers refused three too-wide words each and kept their value; flag raised, kept over another register's write, cleared by an accepted write to the same register; LOCK_WIN 0..3 refused, PG_LAG's lags 13..15 refused",
             nrefused_regs);
    // CTRL read back with the sequencer off (enable = 0)
    wr(A_CTRL, C_BANDOVR | C_GAINOVR | C_OFSOVR | C_STBY);
    rd(A_CTRL);
    check(r == (C_BANDOVR | C_GAINOVR | C_OFSOVR | C_STBY), "CTRL read back");
    periods(3);
    rd(A_STATUS);
    check(!vreg_en && r == {2'b00, pgain, 11'd0}, "sequencer left idle without enable");
    wr(A_CTRL, 16'd0);

    // N: in range taken; out of range refused, flagged (sticky), never applied
    wr(A_NFRAC, 16'd26214);                              // 12.4
    wr(A_NINT, 16'd14);                                  // 14.4: the top of the range
    rd(A_NINT);
    check(r == 14, "[regs] N_INT 14 (N = 14.4) refused");
    rd(A_STATUS);
    check(!r[B_REFD], "[regs] wr_refused set by a good write");
    wr(A_NFRAC, 16'd26215);                              // 14.40001: above the top
    rd(A_NFRAC);
    check(r == 26214, "[regs] N_FRAC above 14.4 applied");
    rd(A_STATUS);
    check(r[B_REFD], "[regs] N above 14.4 not flagged");
    wr(A_BAND, 16'd7);                                   // another write: the flag stays
    rd(A_STATUS);
    check(r[B_REFD], "[regs] wr_refused not sticky");
    wr(A_NINT, 16'd9);                                   // 9.4: below the bottom
    rd(A_NINT);
    check(r == 14, "[regs] N_INT 9 (N = 9.4) applied");
    wr(A_NINT, 16'hff);
    wr(A_NINT, 16'd15);
    rd(A_NINT);
    check(r == 14, "[regs] N_INT 255 or 15 applied");
    wr(A_NFRAC, 16'd0);                                  // 14.0: taken, clears the flag
    rd(A_STATUS);
    check(!r[B_REFD], "[regs] wr_refused not cleared by an accepted N write");
    wr(A_NFRAC, 16'd39322);                              // 14.6: refused
    rd(A_NFRAC);
    check(r == 0, "[regs] N_FRAC 14.6 applied");
    wr(A_NINT, 16'd12);                                  // via 12: 12.0, 12.6, 9.6
    wr(A_NFRAC, 16'd39322);
    wr(A_NINT, 16'd9);
    rd(A_NINT);
    check(r == 9 && dut.u_regs.n_frac == 16'd39322, "[regs] N = 9.6 not reached through 12");
    rd(A_STATUS);
    check(!r[B_REFD], "[regs] wr_refused after the path to 9.6");
    wr(A_NFRAC, 16'd39321);                              // 9.59998: below the bottom
    rd(A_NFRAC);
    check(r == 39322, "[regs] N_FRAC below 9.6 applied");
    rd(A_STATUS);
    check(r[B_REFD], "[regs] N below 9.6 not flagged");
    $display("[regs] N writes: 14.4, 14.0, 12.6, 9.6 taken; 14.40001, 9.4, 255.x, 15.x, 14.6, 9.59998 refused and flagged");

    // STATUS is read-only and a write to it changes nothing
    for (int a = 0; a < 16; a++) begin
      rd(4'(a));
      prev_w[a] = r;
    end
    wr(A_STATUS, 16'hffff);
    for (int a = 0; a < 16; a++) begin
      rd(4'(a));
      check(r == prev_w[a], $sformatf("a write to 7 changed address %0d", a));
    end
    // no write without reg_we, across several falls
    rd(A_GAIN);
    good = r;
    @(posedge refo);
    reg_addr = A_GAIN; reg_wdata = 16'h0011;
    periods(3);
    reg_addr = A_STATUS;
    rd(A_GAIN);
    check(r == good, "GAIN changed without reg_we");
    // asynchronous reset: takes effect between edges
    @(posedge refo);
    #0.5 rst_n = 1'b0;
    rd(A_NFRAC);
    check(r == 16'd13107 && gain == 128 && band == 16 && pgain == 4, "reset did not act at once");
    @(posedge refo);
    rst_n = 1'b1;
  endtask

  // ---- 3. sequencer
  // The state as the STATUS word gives it now (dut.status, the word the read-back register
  // loads on the next fall): the port lags it by one fall, and the port's read of STATUS is
  // checked by rd() in the register and reference-loss cases.
  function automatic bit state_is(input logic [2:0] s);
    return dut.status[4:2] == s;
  endfunction

  typedef enum int {VREG_EN, RING_EN, PUMP_EN, LOCK, NOT_SEARCH} out_t;
  function automatic logic out_of(input out_t o);
    case (o)
      VREG_EN: return vreg_en;
      RING_EN: return ring_en;
      PUMP_EN: return pump_en;
      LOCK:    return lock;
      default: return dut.state != S_SEARCH;
    endcase
  endfunction

  // periods from now (a rising edge) until an output is high at a rising edge; -1 after
  // limit periods
  task automatic wait_high(input out_t o, input int limit, output int n);
    n = 0;
    while (!out_of(o) && n <= limit) begin
      @(posedge refo);
      n++;
    end
    if (!out_of(o)) n = -1;
  endtask

  task automatic test_sequencer();
    int t_vreg, t_ring, t_pump, n;
    logic [2:0] s_kept;
    logic [6:0] c_kept;
    logic [15:0] psi_kept;
    // closed-loop start, band overridden: vreg_en, ring_en VREG_WAIT = 512 periods later
    // (review R17), pump 16 periods after ring_en
    reset();
    check(state_is(S_IDLE), "STATUS not idle after reset");
    wr(A_CTRL, C_EN | C_BANDOVR);                        // written on the fall just passed
    wait_high(VREG_EN, 20, t_vreg);
    check(t_vreg == 1, $sformatf("vreg_en %0d periods after the write, want 1", t_vreg));
    check(state_is(S_VREG), "STATUS not VREG");
    wait_high(RING_EN, 600, t_ring);
    check(t_ring == 512, $sformatf("[R17] ring_en %0d periods after vreg_en, want 512", t_ring));
    $display("[R17] regulator wait: ring_en %0d periods (%0d ns) after vreg_en", t_ring,
             t_ring * 4);
    check(!pump_en && state_is(S_BLANK), "not blanking after ring start");
    wait_high(PUMP_EN, 20, t_pump);
    check(t_pump == 16, $sformatf("pump_en %0d periods after ring_en, want 16", t_pump));
    check(state_is(S_RUN) && vreg_en && ring_en && !preset, "not running");
    periods(37);
    // standby: ring and pump off, vreg on, every code kept
    @(posedge refo);
    reg_we = 1'b1; reg_addr = A_CTRL; reg_wdata = C_EN | C_BANDOVR | C_STBY;
    @(negedge refo);                                      // written here; seq acts next fall
    #0.1 reg_we = 1'b0; reg_addr = A_STATUS;
    @(negedge refo);
    #0.1;
    psi_kept = dut.u_accum.psi;
    s_kept = sel; c_kept = code;
    check(!ring_en && !pump_en && !fup && !fdn && vreg_en && state_is(S_STBY),
          "standby: ring_en/pump_en/helper/vreg_en/STATUS");
    check(out_q(sel, code) == model_q(psi_kept), "standby: codes differ from the kept psi");
    for (int k = 0; k < 100; k++) begin
      @(posedge refo);
      check(sel == s_kept && code == c_kept && gain == 128 && band == 16 && ofs == 16 &&
            pgain == 4 && dut.u_accum.psi == psi_kept && !ring_en && !pump_en,
            "standby: a code moved or the ring/pump came on");
    end
    // wake: the ring restarts, the pump is blanked 16 periods, the accumulator goes on
    wr(A_CTRL, C_EN | C_BANDOVR);
    wait_high(RING_EN, 20, n);
    check(n == 1, $sformatf("wake: ring_en %0d periods after the write, want 1", n));
    check(out_q(sel, code) == model_q(psi_kept), "wake: codes moved before the ring ran");
    @(posedge refo);
    check(out_q(sel, code) == model_q(psi_kept - 16'd13107),
          "wake: the accumulator did not resume from the kept psi");
    wait_high(PUMP_EN, 20, n);
    check(n == 15, $sformatf("wake: pump_en %0d periods after ring_en, want 16", n + 1));
    // wake with START_OFS = 5: psi grows by 5/16 cycle on the wake fall
    wr(A_START, 16'd5);
    wr(A_CTRL, C_EN | C_BANDOVR | C_STBY);
    periods(2);
    psi_kept = dut.u_accum.psi;
    wr(A_CTRL, C_EN | C_BANDOVR);
    periods(1);                                           // the wake fall follows the write
    check(ring_en && out_q(sel, code) == model_q(psi_kept + 16'd20480),
          "wake: START_OFS = 5 did not add 5/16 cycle to psi");
    // disable: back to idle, psi cleared
    wr(A_CTRL, 16'd0);
    periods(1);
    check(!vreg_en && !ring_en && !pump_en && sel == 0 && code == 0 && state_is(S_IDLE),
          "disable: not back to idle with psi = 0");

    // open loop: pump never on, preset on; leaving open loop turns the pump on next fall
    reset();
    wr(A_VWAIT, 16'd4);
    wr(A_CTRL, C_EN | C_OPEN | C_BANDOVR);
    periods(1);
    check(preset, "open loop: preset low");
    for (int k = 0; k < 40; k++) begin
      @(posedge refo);
      check(!pump_en && !fup && !fdn, "open loop: pump_en or the helper rose");
    end
    check(ring_en && state_is(S_RUN), "open loop: ring not running");
    wr(A_CTRL, C_EN | C_BANDOVR);
    periods(1);
    check(pump_en && !preset, "closing the loop: pump_en/preset");

    // standby asked while vreg settles: the ring never starts; leaving it starts the ring
    // with 16 blanked periods
    reset();
    wr(A_VWAIT, 16'd4);
    wr(A_CTRL, C_EN | C_BANDOVR | C_STBY);
    for (int k = 0; k < 12; k++) begin
      @(posedge refo);
      check(!ring_en && !pump_en, "standby from start: ring or pump on");
    end
    check(vreg_en && state_is(S_STBY), "standby from start: state");
    wr(A_CTRL, C_EN | C_BANDOVR);
    wait_high(RING_EN, 20, n);
    check(n == 1, "standby from start: ring_en late");
    // standby during the blanking
    periods(3);
    wr(A_CTRL, C_EN | C_BANDOVR | C_STBY);
    periods(1);
    check(!ring_en && !pump_en && state_is(S_STBY), "standby in blanking: state");
    wr(A_CTRL, C_EN | C_BANDOVR);
    wait_high(PUMP_EN, 20, n);
    check(n == 17, $sformatf("standby in blanking: pump_en %0d periods after the wake write, want 1 + 16", n));

    // no band yet: VREG -> SEARCH (ring on, preset, pump off); standby in the search and a
    // wake go back to SEARCH, not BLANK
    reset();
    wr(A_VWAIT, 16'd4);
    wr(A_CTRL, C_EN);
    periods(6);
    check(state_is(S_SEARCH) && ring_en && preset && !pump_en, "search: state or outputs");
    wr(A_CTRL, C_EN | C_STBY);
    periods(1);
    check(state_is(S_STBY) && !ring_en, "standby in search: state");
    wr(A_CTRL, C_EN);
    periods(1);
    check(state_is(S_SEARCH) && ring_en && preset, "wake without a band: not back to search");
    // band override set during the search ends it
    wr(A_CTRL, C_EN | C_BANDOVR);
    periods(1);
    check(state_is(S_BLANK) && band == 16 && !preset, "band override in search: not to BLANK");
    wr(A_CTRL, 16'd0);
    $display("[seq] regulator wait, search, blanking, run, standby and wake, open loop: done");
  endtask

  // ---- plant-driven cases
  // start the plant and the logic at N (65536 * N), with CTRL = ctl
  task automatic plant_start(input int nfx, input logic [15:0] ctl, input logic [15:0] vwait);
    reset();
    plant_on = 1'b1;
    pg_trace = "";
    stuck = 1'b0;
    df_force = 0.0;
    vtune = 0.30;
    force_cmp = 0;
    wr(A_VWAIT, vwait);
    wr(A_NFRAC, 16'(nfx % 65536));                       // from N_INT = 12: in range
    wr(A_NINT, 16'(nfx / 65536));
    wr(A_CTRL, ctl);
  endtask

  // the VCO's frequency now, as the plant runs it
  function automatic real f_plant();
    return f_vco();
  endfunction

  // R8: band search on targets +-30 MHz around each boundary
  task automatic search_case(input real target, input real shift, input int want,
                             output int got, output int n);
    int nfx;
    nfx = int'(target / FREF * 65536.0);
    plant_start(nfx, C_EN | C_OPEN, 16'd2);
    df_force = shift;                                   // a band table shifted by `shift`
    while (dut.state != S_SEARCH) @(posedge refo);
    wait_high(NOT_SEARCH, 6000, n);
    got = int'(band);
    check(n > 0 && got == want && dut.band_found,
          $sformatf("[R8] target %.4f GHz (table shifted %.0f MHz): band %0d, want %0d (%0d periods)",
                    target / 1.0e9, shift / 1.0e6, got, want, n));
  endtask

  task automatic test_bandsearch();
    real fb, target, best, d;
    int want, got, n, ncase = 0, nbad = 0, nmax = 0;
    real worst = 0.0;
    for (int b = 0; b < 31; b++) begin
      fb = 0.5 * (f0[b] + f0[b + 1]);
      for (int s = -1; s <= 1; s += 2) begin
        target = fb + real'(s) * 30.0e6;
        if (target < 2.4e9 || target > 3.6e9) continue;
        target = real'(int'(target / FREF * 65536.0)) / 65536.0 * FREF;
        want = 0;
        best = 1.0e12;
        for (int k = 0; k < 32; k++) begin
          d = f0[k] - target;
          if (d < 0) d = -d;
          if (d < best) begin best = d; want = k; end
        end
        search_case(target, 0.0, want, got, n);
        ncase++;
        if (got != want) nbad++;
        d = f0[got] - target;
        if (d < 0) d = -d;
        if (d > worst) worst = d;
        if (n > nmax) nmax = n;
      end
    end
    $display("[R8] band search: %0d targets +-30 MHz around the boundaries inside 2.4-3.6 GHz, %0d not the nearest band; worst |f0(band) - target| %.1f MHz; longest search %0d periods",
             ncase, nbad, worst / 1.0e6, nmax);
    // the table's ends: every band slow (search ends at 31) and every band fast (ends at 0)
    search_case(3.6e9, -500.0e6, 31, got, n);
    search_case(2.4e9, 500.0e6, 0, got, n);
    $display("[R8] band search at the table's ends: bands %0d and 0 as expected if no FAIL above", 31);
    plant_on = 1'b0;
  endtask

  // R5: the count error parked at the dead zone's edges, and the helper's charge per decision
  // (docs/notes/helper-charge-per-decision.md). The VCO is stuck (no tuning: the helper's
  // pulses move nothing), the band overridden, no band step; e is drifted by a frequency
  // offset and parked by putting the VCO back on N * f_ref. "Engaged" is the helper's state
  // (dut.u_help.up / dn); fup and fdn are its one-period pump pulses.
  real f_on;                                              // the stuck VCO on frequency

  task automatic drift_to(input real e_counts, input real df);
    int k = 0;
    df_force = f_on - f0[band] + df;
    reanchor();
    if (df > 0)
      while (real'(dut.u_help.e_fx) / 1048576.0 < e_counts && k < 40000) begin
        @(posedge refo); k++;
      end
    else
      while (real'(dut.u_help.e_fx) / 1048576.0 > e_counts && k < 40000) begin
        @(posedge refo); k++;
      end
    df_force = f_on - f0[band];
    reanchor();
  endtask

  // the VCO off N * f_ref by df from now on (df = 0: on frequency)
  task automatic set_df(input real df);
    df_force = f_on - f0[band] + df;
    reanchor();
  endtask

  function automatic logic engaged();
    return dut.u_help.up | dut.u_help.dn;
  endfunction

  // run n periods: pulses (periods with fup or fdn high), engagements and releases, the
  // largest number of pulses in one 128-period window, and the e range
  int   h_pulses = 0, h_engages = 0, h_releases = 0;     // all runs, from the helper's states
  logic h_eng_last = 1'b0;
  always @(posedge refo) begin
    if (fup | fdn) h_pulses++;
    if (engaged() && !h_eng_last) h_engages++;
    if (!engaged() && h_eng_last) h_releases++;
    h_eng_last = engaged();
  end

  task automatic watch(input int nper, output int pulses, output int engages, output int releases,
                       output int most, output real emin, output real emax);
    int p0 = h_pulses, g0 = h_engages, r0 = h_releases, inwin = 0;
    real e;
    most = 0;
    emin = 1.0e9;
    emax = -1.0e9;
    for (int k = 0; k < nper; k++) begin
      @(posedge refo);
      if (fup | fdn) inwin++;
      if (dut.u_help.wcnt == 7'd0) begin                 // a window ended at the last fall
        if (inwin > most) most = inwin;
        inwin = 0;
      end
      e = real'(dut.u_help.e_fx) / 1048576.0;
      if (e < emin) emin = e;
      if (e > emax) emax = e;
    end
    #0.1;                                                 // after the last edge's counters
    pulses = h_pulses - p0;
    engages = h_engages - g0;
    releases = h_releases - r0;
  endtask

  // periods until the helper's engaged state is `want` at a rising edge (-1 after limit)
  task automatic wait_engaged(input logic want, input int limit, output int n);
    n = 0;
    while (engaged() != want && n <= limit) begin
      @(posedge refo);
      n++;
    end
    if (engaged() != want) n = -1;
    #0.1;                                                 // after this edge's counters
  endtask

  task automatic test_helper_zone();
    int n, pulses, engages, releases, most, g0;
    real emin, emax;
    plant_start(int'(12.2 * 65536.0), C_EN | C_BANDOVR | C_GAINOVR | C_OFSOVR, 16'd2);
    wr(A_HSTEP, 16'd0);
    stuck = 1'b1;
    f_on = 13107.0 / 65536.0 * FREF + 12.0 * FREF;
    set_df(0.0);
    wait_high(PUMP_EN, 100, n);
    periods(2);
    // parked at +3: the quantisation sweeps e over a count across the engage level; the
    // helper stays silent
    drift_to(3.0, 20.0e6);
    watch(30 * 128, pulses, engages, releases, most, emin, emax);
    check(engages == 0 && pulses == 0, $sformatf("[R5] parked at e = %.2f..%.2f: %0d engagements, %0d pulses",
                                                 emin, emax, engages, pulses));
    $display("[R5] zone edge: e parked at %.2f..%.2f counts for 30 windows: %0d engagements, %0d pulses (want 0)",
             emin, emax, engages, pulses);
    // past the edge with the VCO 20 MHz fast: engages once (down) and pumps one period a
    // window, then, e still running away, 2, 4 and 8 a window, never more, never up
    set_df(20.0e6);
    wait_engaged(1'b1, 8 * 128, n);
    check(n >= 0 && dut.u_help.dn && fdn && !fup,
          $sformatf("[R5] VCO 20 MHz fast past e = 3: not engaged down with its first pulse (%0d)", n));
    watch(127, pulses, engages, releases, most, emin, emax);
    check(pulses == 0 && engages == 0 && releases == 0,
          $sformatf("[R5] first window engaged: %0d pulses after the first, want 0", pulses));
    watch(24 * 128, pulses, engages, releases, most, emin, emax);
    check(dut.u_help.dn && !dut.u_help.up && engages == 0 && releases == 0 && most == 8 && !fup,
          $sformatf("[R5] running away: engaged %0d, %0d engagements, %0d releases, %0d pulses a window at most, want 8",
                    dut.u_help.dn, engages, releases, most));
    $display("[R5] e past +3 and running away (e %.2f..%.2f): engaged down once, one pulse in the first window, %0d pulses in the next 24 windows, at most %0d a window",
             emin, emax, pulses, most);
    // the VCO back on frequency: e stalls, the helper releases within STALL_WIN + 1 windows
    // and re-centres; no new engagement while it stays there
    set_df(0.0);
    wait_engaged(1'b0, 6 * 128, n);
    check(n >= 0, "[R5] stalled e: the helper did not release");
    watch(20 * 128, pulses, engages, releases, most, emin, emax);
    check(engages == 0 && pulses == 0 && emin > -1.0 && emax < 1.0,
          $sformatf("[R5] after the stall: e %.2f..%.2f, %0d engagements, %0d pulses", emin, emax, engages, pulses));
    $display("[R5] VCO back on frequency: released %0d periods later, e re-centred to %.2f..%.2f, %0d engagements in 20 windows",
             n, emin, emax, engages);
    // the negative side: parked at -3, silent; past it engaged up; then the VCO turns (40 MHz
    // fast): the helper releases on the turn, one count back from the farthest, before the
    // stall test could, and re-centres
    drift_to(-3.0, -20.0e6);
    watch(30 * 128, pulses, engages, releases, most, emin, emax);
    check(engages == 0 && pulses == 0, $sformatf("[R5] parked at e = %.2f..%.2f: %0d engagements, %0d pulses",
                                                 emin, emax, engages, pulses));
    $display("[R5] zone edge: e parked at %.2f..%.2f for 30 windows: %0d engagements, %0d pulses (want 0)",
             emin, emax, engages, pulses);
    set_df(-20.0e6);
    wait_engaged(1'b1, 8 * 128, n);
    check(n >= 0 && dut.u_help.up, $sformatf("[R5] VCO 20 MHz slow past e = -3: not engaged up (%0d)", n));
    watch(6 * 128, pulses, engages, releases, most, emin, emax);
    set_df(40.0e6);
    g0 = h_engages;
    wait_engaged(1'b0, 6 * 128, n);
    check(n >= 0 && n < 3 * 128 + 2, $sformatf("[R5] VCO turned: released after %0d periods, want within 3 windows", n));
    set_df(0.0);
    watch(20 * 128, pulses, engages, releases, most, emin, emax);
    check(engages == 0 && pulses == 0 && h_engages == g0 && !fup && !fdn,
          $sformatf("[R5] after the turn: %0d engagements, %0d pulses", engages, pulses));
    $display("[R5] negative side: engaged up past -3; the VCO turned: released %0d periods later, re-centred (e %.2f..%.2f), silent for 20 windows",
             n, emin, emax);
    stuck = 1'b0;
    plant_on = 1'b0;
  endtask

  // why lock fell (the window's three tests at the fall), for the log
  int lock_falls = 0, fall_loud = 0, fall_unbal = 0, fall_moved = 0;
  always @(negedge refo)
    if (dut.lock_q && (dut.u_lock.win_end || dut.pumping_next) && !dut.u_lock.pass
        && dut.u_lock.active && !dut.u_lock.clear && !dut.u_lock.lost) begin
      lock_falls++;
      if (dut.u_lock.loud || dut.pumping_next) fall_loud++;
      if (!dut.u_lock.balanced) fall_unbal++;
      if (!dut.u_lock.still) fall_moved++;
    end

  // acquisition from power-on: regulator wait (512), band search, helper, lock, LMS and
  // offset loop from their registers' values
  task automatic acquire(input int nfx, input logic [15:0] ctl, input int limit, output int n);
    plant_start(nfx, ctl, 16'd512);
    wait_high(LOCK, limit, n);
  endtask

  task automatic test_acquisition();
    int n, n2, lf0, fl0, fu0, fm0;
    real target;
    g_true = 150.0;
    c_ofs = -0.004;                                       // trims at ofs = 16 + 5 = 21
    acquire(int'(12.2 * 65536.0), C_EN, 40000, n);
    target = 12.2 * FREF;
    rd(A_STATUS);
    check(n > 0 && r[B_FOUND], $sformatf("[acquire] N = 12.2: no lock in 40000 periods (band %0d, vtune %.3f, state %0d)",
                                         band, vtune, dut.state));
    $display("[acquire] N = 12.2 from power-on: lock after %0d periods (%.1f us), band %0d (f0 %.4f GHz), vtune %.3f V",
             n, real'(n) * 0.004, band, f0[band] / 1.0e9, vtune);
    // LMS and offset loop converge: gain to G_TRUE = 150, ofs to 21
    lf0 = lock_falls; fl0 = fall_loud; fu0 = fall_unbal; fm0 = fall_moved;
    periods(30000);
    $display("[acquire] lock fell %0d times in the 30000 periods after it rose (helper %0d, unbalanced %0d, e moved %0d)",
             lock_falls - lf0, fall_loud - fl0, fall_unbal - fu0, fall_moved - fm0);
    check(gain >= 147 && gain <= 153, $sformatf("[LMS] gain %0d after 30000 periods, want 150 +- 3", gain));
    check(ofs >= 20 && ofs <= 22, $sformatf("[offset] ofs %0d after 30000 periods, want 21 +- 1", ofs));
    check(lock, "[acquire] lock lost while the LMS and offset loop converged");
    $display("[LMS] gain from 128 to %0d (G_TRUE 150); [offset] ofs from 16 to %0d (ideal 21); lock %0d",
             gain, ofs, lock);
    // the pump-gain calibration ran in those periods, on the plant's pump scaled by the code
    rd(A_STATUS);
    check(dut.pg_done && r[B_PGDONE] && r[13:11] == pgain,
          $sformatf("[pgcal] plant: not done 30000 periods after lock (code %0d); trace%s", pgain, pg_trace));
    $display("[pgcal] plant (KP %.2f at code 4): done, code %0d, rail %0d; code:A/B%s", KP, pgain,
             r[B_PGRAIL], pg_trace);
    // another N at each end of the range
    acquire(int'(9.6 * 65536.0), C_EN, 40000, n);
    check(n > 0, $sformatf("[acquire] N = 9.6: no lock (band %0d, vtune %.3f)", band, vtune));
    acquire(int'(14.4 * 65536.0), C_EN, 40000, n2);
    check(n2 > 0, $sformatf("[acquire] N = 14.4: no lock (band %0d, vtune %.3f)", band, vtune));
    $display("[acquire] N = 9.6: lock after %0d periods; N = 14.4: lock after %0d periods", n, n2);
  endtask

  // case 2: lock must not rise on a VCO that slips cycles, and must fall when it starts to
  int   win_seen = 0, win_quiet_bal = 0, win_still = 0;
  always @(negedge refo)
    if (dut.u_lock.active && dut.u_lock.win_end && !dut.u_lock.clear && !dut.u_lock.lost) begin
      win_seen++;
      if (!dut.u_lock.loud && !dut.pumping_next && dut.u_lock.balanced) win_quiet_bal++;
      if (dut.u_lock.still) win_still++;
    end

  task automatic test_case2();
    int n, w0, q0, s0, rose;
    real f_lock;
    // (a) a stuck VCO 40 MHz above N * f_ref, beyond what the detector's proportional path
    // holds (about 10 MHz here), so it slips cycles: with a 256-period lock window
    // (LOCK_WIN = 8) e moves 2.5 counts a window, while the helper, 3 counts out, waits
    // for its fourth 128-period window
    plant_start(int'(12.2 * 65536.0), C_EN | C_BANDOVR | C_GAINOVR | C_OFSOVR, 16'd2);
    wr(A_LOCKWIN, 16'd8);
    c_ofs = 0.0;
    stuck = 1'b1;
    df_force = 12.2 * FREF + 40.0e6 - f0[band];
    reanchor();
    wait_high(PUMP_EN, 100, n);
    w0 = win_seen; q0 = win_quiet_bal; s0 = win_still;
    rose = 0;
    for (int k = 0; k < 300; k++) begin
      @(posedge refo);
      if (lock) rose++;
    end
    check(win_seen - w0 == 1 && win_quiet_bal - q0 == 1 && win_still - s0 == 0 && rose == 0,
          $sformatf("[case 2] 40 MHz slip: windows %0d, quiet and balanced %0d, still %0d, lock periods %0d",
                    win_seen - w0, win_quiet_bal - q0, win_still - s0, rose));
    $display("[case 2] VCO slipping 40 MHz off, 256-period window: first lock window quiet and balanced %0d of %0d, still %0d: lock %s",
             win_quiet_bal - q0, win_seen - w0, win_still - s0, rose == 0 ? "stays low" : "ROSE");
    periods(3000);
    check(!lock, "[case 2] lock rose on the slipping VCO");
    // (b) locked, then the VCO jumps 10 MHz and sticks there: lock falls, lol rises
    c_ofs = -0.004;
    acquire(int'(12.2 * 65536.0), C_EN, 40000, n);
    check(n > 0, "[case 2] no lock before the slip");
    periods(200);
    f_lock = f_plant();
    stuck = 1'b1;
    df_force = f_lock + 10.0e6 - f0[band];
    reanchor();
    wait_high(out_t'(LOCK), 0, n);                        // lock is high here
    n = 0;
    while (lock && n < 3000) begin
      @(posedge refo);
      n++;
    end
    check(!lock && lol && n <= 2100, $sformatf("[case 2] lock still %0d, lol %0d, %0d periods after the slip began",
                                              lock, lol, n));
    $display("[case 2] loss of lock: lock fell %0d periods after a 10 MHz slip began, lol %0d", n, lol);
    stuck = 1'b0;
    df_force = 0.0;
    plant_on = 1'b0;
  endtask

  // issue 13: short lock windows, LOCK_WIN 4 and 5 (M = 16 and 32). A stuck VCO df above
  // N * f_ref (N = 12.2, 3.05 GHz), band, gain and offset overridden, no comparator offset (as
  // in case 2 (a)). gsc_lockdet's header works out, on the window's count samples at every
  // start phase, that every window passes up to 150 MHz at M = 16 and 92 MHz at M = 32, and
  // every window fails from 284 and 150 MHz: 5 % inside the first, lock rises in the first
  // windows; 5 % beyond the second, it never rises. At M = 32 the harmonic lock (250 MHz,
  // N + 1) fails every window; at M = 16 it can pass, and the helper must drop lock again.
  task automatic lockwin_case(input int lw, input int nfx, input real df, output int first,
                              output int nlock, output bit lol_end);
    int n;
    plant_start(nfx, C_EN | C_BANDOVR | C_GAINOVR | C_OFSOVR, 16'd2);
    wr(A_LOCKWIN, 16'(lw));
    c_ofs = 0.0;
    stuck = 1'b1;
    df_force = real'(nfx) / 65536.0 * FREF + df - f0[band];
    reanchor();
    wait_high(PUMP_EN, 100, n);
    first = -1;
    nlock = 0;
    for (int k = 0; k < 1000; k++) begin
      @(posedge refo);
      if (lock) begin
        nlock++;
        if (first < 0) first = k;
      end
    end
    lol_end = lol;
    rd(A_LOCKWIN);
    check(r == 16'(lw), $sformatf("[lockwin] LOCK_WIN %0d not taken: %0d", lw, r));
  endtask

  task automatic test_lockwin();
    int first, nlock, n, lf0, fl0, fu0, fm0, nrose;
    bit lol_end;
    real df_in[2] = '{142.5e6, 87.5e6};                  // 5 % inside 150 and 92 MHz
    real df_out[2] = '{298.0e6, 157.5e6};                // 5 % beyond 284 and 150 MHz
    for (int i = 0; i < 2; i++) begin
      lockwin_case(4 + i, int'(12.2 * 65536.0), df_in[i], first, nlock, lol_end);
      check(first >= 0 && first < 200,
            $sformatf("[lockwin] M = %0d, VCO %.1f MHz off: lock did not rise in 200 periods (first %0d)",
                      16 << i, df_in[i] / 1.0e6, first));
      $display("[lockwin] M = %0d, stuck VCO %.1f MHz off (inside the all-pass bound): lock rose %0d periods after pump_en, high %0d of 1000 periods, lol at the end %0d",
               16 << i, df_in[i] / 1.0e6, first, nlock, lol_end);
      lockwin_case(4 + i, int'(12.2 * 65536.0), df_out[i], first, nlock, lol_end);
      check(first < 0, $sformatf("[lockwin] M = %0d, VCO %.1f MHz off: lock rose (%0d periods high)",
                                 16 << i, df_out[i] / 1.0e6, nlock));
      $display("[lockwin] M = %0d, stuck VCO %.1f MHz off (beyond the all-fail bound): lock high %0d of 1000 periods",
               16 << i, df_out[i] / 1.0e6, nlock);
    end
    // the harmonic lock, one VCO cycle a period (250 MHz)
    lockwin_case(5, int'(12.2 * 65536.0), FREF, first, nlock, lol_end);
    check(first < 0, $sformatf("[lockwin] M = 32, harmonic lock: lock rose (%0d periods high)", nlock));
    // at M = 16 whether a window passes depends on where the count's quantisation stands:
    // six runs, the VCO exactly on (N + 1) * f_ref for N = 12.2 to 12.7 (1 MHz off it, the
    // detector holds it with a static phase error and `balanced` fails every window); in
    // each, lock is low at the end with the helper engaged (lol high if lock had risen), and
    // lock must have risen in one at least (so that the helper's count is shown not to be
    // re-centred by each re-lock)
    nrose = 0;
    for (int j = 0; j < 6; j++) begin
      lockwin_case(4, int'((12.2 + 0.1 * real'(j)) * 65536.0), FREF, first, nlock, lol_end);
      if (first >= 0) nrose++;
      check(!lock && (first < 0 || lol_end) && (dut.u_help.up || dut.u_help.dn),
            $sformatf("[lockwin] M = 16, harmonic lock at N = 12.%0d: lock %0d at the end, lol %0d, helper engaged %0d (lock high %0d periods)",
                      2 + j, lock, lol_end, dut.u_help.up | dut.u_help.dn, nlock));
      if (first >= 0)
        $display("[lockwin] harmonic lock (N = 12.%0d, VCO on 13.%0d * f_ref) at M = 16: lock rose after %0d periods, high %0d of 1000, then dropped by the helper, lol %0d",
                 2 + j, 2 + j, first, nlock, lol_end);
    end
    check(nrose > 0, "[lockwin] M = 16, harmonic lock: lock rose in none of the six runs (case not exercised)");
    $display("[lockwin] harmonic lock ((N + 1) * f_ref, 250 MHz off): M = 32 never; M = 16 lock rose in %0d of 6 runs (N = 12.2 to 12.7), every time dropped again by the helper",
             nrose);
    // a locked loop at M = 16: acquisition from power-on, then 24000 periods through the LMS,
    // the offset loop and the pump-gain calibration (whose steps' tail the window waits out)
    c_ofs = -0.004;
    stuck = 1'b0;
    plant_start(int'(12.2 * 65536.0), C_EN, 16'd512);
    wr(A_LOCKWIN, 16'd4);
    wait_high(LOCK, 40000, n);
    check(n > 0, "[lockwin] M = 16: no lock from power-on");
    lf0 = lock_falls; fl0 = fall_loud; fu0 = fall_unbal; fm0 = fall_moved;
    periods(24000);
    check(lock && dut.pg_done && lock_falls - lf0 <= 5,
          $sformatf("[lockwin] M = 16 locked: lock %0d, calibration done %0d, lock fell %0d times (helper %0d, unbalanced %0d, e moved %0d)",
                    lock, dut.pg_done, lock_falls - lf0, fall_loud - fl0, fall_unbal - fu0, fall_moved - fm0));
    $display("[lockwin] M = 16 from power-on: lock after %0d periods; in the next 24000 (calibration done %0d, code %0d) lock fell %0d times (helper %0d, unbalanced %0d, e moved %0d)",
             n, dut.pg_done, pgain, lock_falls - lf0, fall_loud - fl0, fall_unbal - fu0, fall_moved - fm0);
    // the calibration at M = 16 on the slow discrete loop (Kp 0.086 at code 4, R12's case
    // (a)): after each measurement's last step the loop's slow pole keeps the comparator on
    // one side for tens of periods; the window waits that out (gsc_pgcal's hold). At M = 128
    // with the LMS and the offset loop held only while measuring (pg_busy) this case failed
    // under Verilator (lock fell once, 16 periods after the hold's end): the offset loop read
    // the steps' tails between measurements and stood at ofs 17 against 16, and the signs
    // stayed below half until it stepped back some 300 periods later. Fixed in gsc_ctrl: both
    // hold through pg_hold (logic bench, build/logic13c, 2026-12-22;
    // docs/notes/pump-gain-calibration.md)
    pg_start(0.171, C_EN, 3'd4);
    wr(A_LOCKWIN, 16'd4);
    wait_high(LOCK, 20000, n);
    lf0 = lock_falls; fl0 = fall_loud; fu0 = fall_unbal; fm0 = fall_moved;
    pg_wait_done(20000, first);
    periods(2000);
    check(first > 0 && lock && lock_falls == lf0,
          $sformatf("[lockwin] M = 16, calibration on the slow loop: done after %0d, lock %0d, lock fell %0d times (helper %0d, unbalanced %0d, e moved %0d); trace%s",
                    first, lock, lock_falls - lf0, fall_loud - fl0, fall_unbal - fu0, fall_moved - fm0, pg_trace));
    $display("[lockwin] M = 16, calibration on the slow discrete loop: lock after %0d periods, done %0d periods later (code %0d), lock fell %0d times through it and 2000 periods after; code:A/B%s",
             n, first, pgain, lock_falls - lf0, pg_trace);
    force_cmp = 0;
    stuck = 1'b0;
    df_force = 0.0;
    plant_on = 1'b0;
  endtask

  // R9 and case 4: the reference stopped for 1 us (and again after a runt edge); on its
  // return the VCO is still on frequency
  realtime t_lol = 0;                                     // when the watchdog fired
  always @(posedge dut.lost) t_lol = $realtime;

  task automatic ref_loss(input bit runt, input string name);
    realtime t_stop;
    logic [7:0] g;
    logic [4:0] o, bd;
    logic [2:0] s;
    logic [6:0] c;
    int n, h0, nfup;
    check(lock && !lol, $sformatf("[R9] %s: lock %0d lol %0d before the stop", name, lock, lol));
    @(negedge refo);
    #0.5;
    g = gain; o = ofs; bd = band; s = sel; c = code;
    ref_stop = 1'b1;
    t_stop = $realtime - 0.5;                             // the last fall
    if (runt) begin
      #1.0 refo = 1'b1;                                   // a 0.3 ns runt, then nothing
      #0.3 refo = 1'b0;
      t_stop = $realtime;
    end
    #1000;
    check(lol && !lock && !pump_en && !fup && !fdn, $sformatf("[R9] %s: lol %0d lock %0d pump_en %0d after 1 us",
                                                             name, lol, lock, pump_en));
    check(t_lol > t_stop && t_lol - t_stop < 80.0, $sformatf("[R9] %s: lol rose %.1f ns after the last edge, want < 80",
                                                            name, t_lol - t_stop));
    check(gain == g && ofs == o && band == bd, $sformatf("[R9] %s: gain, ofs or band moved without the reference", name));
    check(runt ? (out_q(sel, code) != out_q(s, c)) : (sel == s && code == c),
          $sformatf("[R9] %s: sel/code %s", name, runt ? "not stepped by the runt" : "moved"));
    // No refo edge, no read: the STATUS word shows it now, and the port on the first fall back
    check(dut.status[B_LOST] && dut.status[1], "[R9] STATUS does not show the reference lost");
    $display("[R9] %s: lol rose %.1f ns after the last reference edge; lock, pump and helper off; gain/ofs/band held",
             name, t_lol - t_stop);
    // return, the VCO on frequency (vtune held): no helper pulse, lock again
    h0 = h_pulses + h_engages;
    nfup = 0;
    ref_stop = 1'b0;
    rd(A_STATUS);
    check(r[B_LOST] && r[1], "[R9] STATUS read on the first fall back does not show the reference lost");
    n = 0;
    while (!lock && n < 5000) begin
      @(posedge refo);
      n++;
    end
    for (int k = 0; k < 3000; k++) @(posedge refo);
    check(n < 5000 && lock && !lol, $sformatf("[R9] %s: no relock after the reference returned (%0d periods)", name, n));
    check(h_pulses + h_engages == h0, $sformatf("[case 4] %s: the helper engaged or pumped (%0d) after the reference returned with the VCO on frequency",
                                  name, h_pulses + h_engages - h0));
    $display("[case 4] %s: reference back, VCO on frequency: %0d helper engagements and pulses, lock again after %0d periods, lol %0d",
             name, h_pulses + h_engages - h0, n, lol);
  endtask

  task automatic test_refloss();
    int n;
    acquire(int'(12.2 * 65536.0), C_EN, 40000, n);
    check(n > 0, "[R9] no lock before the reference stop");
    periods(2000);
    wait_high(LOCK, 5000, n);
    ref_loss(1'b0, "reference stopped 1 us");
    periods(500);
    ref_loss(1'b1, "runt edge, then stopped 1 us");
    // the reference lost during the band search: LOST with vtune still preset, then the
    // search starts again and finds the band
    plant_start(int'(12.2 * 65536.0), C_EN | C_OPEN, 16'd2);
    while (dut.state != S_SEARCH) @(posedge refo);
    periods(300);
    @(negedge refo);
    #0.5 ref_stop = 1'b1;
    #500;
    check(lol && dut.lost && dut.state == S_SEARCH && ring_en,
          "[R9] reference lost in the search: lol or ring_en");
    ref_stop = 1'b0;
    periods(2);
    check(dut.state == S_LOST && preset, "[R9] reference lost in the search: not LOST with preset");
    wait_high(NOT_SEARCH, 100, n);                        // back to SEARCH first
    while (dut.state != S_SEARCH) @(posedge refo);
    wait_high(NOT_SEARCH, 6000, n);
    check(n > 0 && band == 17 && dut.band_found,
          $sformatf("[R9] reference lost in the search: band %0d after the restarted search, want 17", band));
    $display("[R9] reference lost in the band search: LOST with vtune preset, search restarted, band %0d", band);
    plant_on = 1'b0;
  endtask

  // R9 with the prescaler running by itself while the ring is held: in the loop bench at
  // ff_hot its later stages toggled div16 every 0.3 to 0.45 ns from 29 ns into the hold to
  // 0.16 ns after ring_en rose (docs/notes/loop-ff-hot-timeline.md). Here div16 toggles every
  // 0.15 ns through the whole hold (VREG_WAIT 12 periods) and for 0.3 ns after ring_en
  // rises: lost must stay low and the pump start on fall 16 of BLANK.
  int n_lost = 0;
  always @(posedge dut.lost) n_lost++;

  // One start from a hold with div16 driven by the case: toggling every t_hold while the ring
  // is held, once t_first after ring_en rises, then (after gap) n_burst toggles t_burst apart;
  // lost must stay low and the pump start on fall 16 of BLANK.
  task automatic held_div16_case(string what, string shown, real t_hold, real t_first,
                                 real gap, int n_burst, real t_burst);
    int b, m, n0;
    real thf, thp;
    plant_start(int'(12.2 * 65536.0), C_BANDOVR, 16'd12);
    b = nearest_band(12.2 * FREF);
    wr(A_BAND, 16'(b));
    df_force = 12.2 * FREF - f0[b];
    n0 = n_lost;
    // every delay here is positive (the cases' arguments); gap 0 takes no delay at all
    /* verilator lint_off ZERODLY */
    fork
      begin
        while (!ring_en) #t_hold div16 = !div16;
        #t_first div16 = !div16;
        if (gap > 0.0) #gap;
        repeat (n_burst) #t_burst div16 = !div16;
      end
    join_none
    /* verilator lint_on ZERODLY */
    wr(A_CTRL, C_EN | C_BANDOVR);
    acq_watch(thf, thp, m);
    check(m == 16 && n_lost == n0 && !lol,
          $sformatf("[R9] %s: lost rose %0d times, lol %0d, first pumped sample after fall %0d of BLANK (want 0, 0, 16)",
                    what, n_lost - n0, lol, m));
    $display("[R9] %s: lost rose %0d times, pump on fall %0d of BLANK", shown, n_lost - n0, m);
    df_force = 0.0;
    plant_on = 1'b0;
  endtask

  task automatic test_held_div16();
    held_div16_case("div16 running while the ring is held",
                    "div16 toggling every 0.15 ns while the ring is held", 0.15, 0.15, 0.0, 1, 0.15);
  endtask

  // R9 at the ring's start: in the loop bench at ff_hot (with the ring's start-up device of
  // 2026-12-23) the prescaler, left by its own toggling in the hold in a mixed state, gave
  // one div16 edge 0.17 ns after ring_en, stood 1.55 ns, then 21 full-swing toggles ~0.05 ns
  // apart (10 rising edges) before it divided by 16 (docs/notes/loop-ff-hot-start-burst.md).
  // Here: div16 toggles every 0.3 ns through the hold, once 0.17 ns after ring_en, then 21
  // times 0.05 ns apart from 1.72 ns: lost must stay low and the pump start on fall 16 of BLANK.
  task automatic test_start_burst();
    held_div16_case("div16 burst at the ring's start",
                    "div16 burst of 21 toggles 1.7 ns after ring_en", 0.3, 0.17, 1.55, 21, 0.05);
  endtask

  // standby for 100 us with every code kept; wake: blanking, helper silent, sampled phase
  // where the kept accumulator expects it before the phase acquisition's first step (the
  // plant's ring freezes where it stopped) and at the first pumped sample, lock again
  task automatic test_standby();
    int n, h0;
    logic [7:0] g;
    logic [4:0] o, bd;
    logic [2:0] s, pg;
    logic [6:0] c;
    real vt, th_max, th_pump;
    acquire(int'(12.2 * 65536.0), C_EN, 40000, n);
    check(n > 0, "[standby] no lock before standby");
    periods(3000);
    wr(A_CTRL, C_EN | C_STBY);
    periods(1);
    g = gain; o = ofs; bd = band; s = sel; c = code; pg = pgain; vt = vtune;
    for (int k = 0; k < 25000; k++) begin
      @(posedge refo);
      if (!(gain == g && ofs == o && band == bd && sel == s && code == c && pgain == pg &&
            !ring_en && !pump_en && !fup && !fdn && vreg_en && !lock && vtune == vt)) begin
        check(1'b0, "[standby] a code moved, or the ring, pump or helper ran, in standby");
        break;
      end
    end
    h0 = h_pulses + h_engages;
    wr(A_CTRL, C_EN);
    th_max = 0.0;
    for (int k = 0; k < 16; k++) begin                    // the samples after falls 0 .. 15
      @(posedge refo);
      check(!pump_en, "[standby] pump not blanked after the wake");
      #0.1 if (k < 4 && (theta_last < 0 ? -theta_last : theta_last) > th_max)
        th_max = theta_last < 0 ? -theta_last : theta_last;
    end
    @(posedge refo);                                      // after fall 16: the first pumped
    #0.1 th_pump = theta_last < 0 ? -theta_last : theta_last;
    check(pump_en && th_pump < 0.02,
          $sformatf("[standby] wake: pump_en %0d at the sample after fall 16, |theta| %.4f cycle", pump_en, th_pump));
    n = 0;
    while (!lock && n < 5000) begin
      @(posedge refo);
      n++;
    end
    check(n < 5000 && h_pulses + h_engages == h0 && th_max < 0.02,
          $sformatf("[standby] wake: lock after %0d periods, %0d helper engagements and pulses, first samples within %.4f cycle",
                    n, h_pulses + h_engages - h0, th_max));
    $display("[standby] 100 us kept band %0d gain %0d ofs %0d sel %0d code %0d; wake: |theta| <= %.4f cycle before the acquisition's first step, %.4f at the first pumped sample, %0d helper engagements and pulses, lock after %0d periods",
             bd, g, o, s, c, th_max, th_pump, h_pulses + h_engages - h0, n);
    plant_on = 1'b0;
  endtask

  // LMS and offset loop at their rails, and the overrides
  task automatic test_saturation();
    int n;
    // cmpq = (code < 64): every LMS sign says "gain too low"
    // (the pump-gain calibration starts 4096 periods after lock and holds the LMS while it
    // measures and for 256 periods after each measurement: 2050 + 256 periods a measurement
    // since M = 128 and the hold through the settling (2026-12-22), 1026 before. Here cmpq =
    // (code < 64) follows the calibration's own offset steps, so it walks for more than one
    // measurement; the LMS, held meanwhile, reached 253 to 254 by 6000 + 2048 periods and the
    // rail by 6000 + 4096 (logic bench, build/logic13b and 13c, 2026-12-22). The overrides
    // below wait for the calibration's end so that none of their writes falls inside a
    // measurement.)
    acquire(int'(12.2 * 65536.0), C_EN, 40000, n);
    force_cmp = -1;
    periods(6000 + 4096);
    rd(A_STATUS);
    check(gain == 255 && r[B_GRAIL], $sformatf("[LMS] forced up: gain %0d, rail flag %0d, want 255 1",
                                               gain, r[B_GRAIL]));
    periods(2000);
    check(gain == 255, "[LMS] left the top rail");
    $display("[LMS] saturates at the top: gain %0d, STATUS rail %0d", gain, r[B_GRAIL]);
    pg_wait_done(20000, n);
    check(n >= 0 && gain == 255, $sformatf("[LMS] forced up: calibration not done in 20000 periods (%0d) or gain %0d left the rail",
                                           n, gain));
    // overrides: gain and ofs follow their registers, the loops stop
    wr(A_GAIN, 16'd100);
    check(gain == 100, "[LMS] a write to GAIN did not reload the gain");
    wr(A_CTRL, C_EN | C_GAINOVR | C_OFSOVR);
    periods(500);
    check(gain == 100 && ofs == 16, $sformatf("[overrides] gain %0d ofs %0d, want 100 16", gain, ofs));
    // cmpq = (code > 64): every LMS sign says "gain too high"
    force_cmp = 1;
    wr(A_CTRL, C_EN);
    periods(6000);
    rd(A_STATUS);
    check(gain == 0 && r[B_GRAIL], $sformatf("[LMS] forced down: gain %0d, want 0", gain));
    periods(2000);
    check(gain == 0, "[LMS] left the bottom rail");
    $display("[LMS] saturates at the bottom: gain %0d", gain);
    // cmpq stuck at 1, then at 0: the offset loop runs to 31, then to 0 (lock falls: the
    // signs are not balanced, review R13's failing case)
    force_cmp = 2;
    periods(4000);
    rd(A_STATUS);
    check(ofs == 31 && r[B_ORAIL] && !lock, $sformatf("[offset] cmpq stuck high: ofs %0d lock %0d, want 31 0",
                                                      ofs, lock));
    force_cmp = 3;
    periods(6000);
    rd(A_STATUS);
    check(ofs == 0 && r[B_ORAIL], $sformatf("[offset] cmpq stuck low: ofs %0d, want 0", ofs));
    $display("[offset] saturates at 31 with cmpq stuck high and at 0 with cmpq stuck low: %0d", ofs);
    force_cmp = 0;
    plant_on = 1'b0;
  endtask

  // R8: the helper pumping one sign for HSTEP_WIN windows steps the band
  task automatic test_bandstep();
    int n, b0, k;
    acquire(int'(12.2 * 65536.0), C_EN, 40000, n);
    check(n > 0, "[R8] band step: no lock first");
    b0 = int'(band);
    df_force = -110.0e6;                                  // the ring drifts slow by 110 MHz
    reanchor();
    k = 0;
    while ((int'(band) == b0 || !lock) && k < 60000) begin
      @(posedge refo);
      k++;
    end
    check(int'(band) > b0 && lock, $sformatf("[R8] band step: band %0d -> %0d, lock %0d after %0d periods",
                                       b0, band, lock, k));
    $display("[R8] band step: ring 110 MHz slow, band %0d -> %0d by the helper, lock again after %0d periods, vtune %.3f",
             b0, band, k, vtune);
    df_force = 0.0;
    plant_on = 1'b0;
  endtask


  // ---- R12, R21: the pump-gain calibration on the discrete loop (force_cmp = 4), the VCO
  // stuck on N * f_ref (the helper silent, the count still), the band overridden; the
  // calibration's reset lags (PG_LAG: L1 8, L2 12) and dead band (PG_DB 0)
  int pg_nfx = 799539;                                    // 65536 * 12.2
  int pg_first = -1;                                      // the code of the first measurement of a trace

  always @(negedge refo)
    if (dut.pg_busy && dut.u_pgcal.t == dut.u_pgcal.T_LAST && pg_first < 0) pg_first = int'(pgain);

  task automatic pg_start(input real kl, input logic [15:0] ctl, input logic [2:0] code0);
    plant_start(pg_nfx, ctl | C_BANDOVR, 16'd2);
    wr(A_PGAIN, 16'(code0));                              // reloads the code
    stuck = 1'b1;
    f_on = real'(pg_nfx) / 65536.0 * FREF;
    set_df(0.0);
    force_cmp = 4;
    lp_noise = LP_NOISE;
    lp_kl = kl; lp_x = 0.0; lp_f = 0.0; lp_e = 0.0;
    pg_trace = "";
    pg_first = -1;
  endtask

  task automatic pg_wait_done(input int limit, output int n);
    n = 0;
    while (!dut.pg_done && n <= limit) begin
      @(posedge refo);
      n++;
    end
    if (!dut.pg_done) n = -1;
  endtask

  // the plant's noise-free crossing lag at code c, and whether it lies within the lags the
  // two blocks read (L1 .. L2 + 3): a code the estimator may stop on
  function automatic int pg_t0(input logic [2:0] c);
    return lp_t0(lp_kl * 9.0 * gcode(c), real'(pg_d_want) / 1024.0);
  endfunction

  function automatic bit pg_fits(input logic [2:0] c);
    int t0 = pg_t0(c);
    return t0 >= int'(dut.u_regs.pg_l1) && t0 <= int'(dut.u_regs.pg_l2) + 3;
  endfunction

  function automatic string pg_t0s();
    string st = "";
    for (int c = 0; c < 8; c++) st = {st, $sformatf(" %0d", pg_t0(3'(c)))};
    return st;
  endfunction

  task automatic test_pgcal();
    int n, m0, c_quiet, c_noisy, b0;
    logic [2:0] c0;
    real d_ps;
    // (a) a slow loop (Kp 0.14 at code 4): the code rises and stops where the plant's
    // crossing lies between the blocks
    pg_start(0.28, C_EN, 3'd4);
    pg_wait_done(20000, n);
    rd(A_STATUS);
    check(n > 0 && pgain > 4 && pg_fits(pgain) && !dut.pg_rail && r[13:11] == pgain && r[B_PGDONE]
          && !r[B_PGRAIL] && lock,
          $sformatf("[pgcal] slow loop: done after %0d periods, code %0d (t0 %0d), STATUS %h, trace%s",
                    n, pgain, pg_t0(pgain), r, pg_trace));
    $display("[pgcal] slow loop (Kp %.3f at code 4; t0 by code%s): done %0d periods after the enable, code 4 -> %0d (t0 %0d in [8, 15]); code:A/B%s",
             0.28 * 9.0 * gcode(3'd4), pg_t0s(), n, pgain, pg_t0(pgain), pg_trace);
    c0 = pgain;
    c_quiet = int'(pgain);
    m0 = pg_meas;
    periods(6000);
    check(pg_meas == m0 && pgain == c0 && dut.pg_done && lock, "[pgcal] measured again, or moved, after done");
    // (h) a band step once done: the calibration runs again from the code in use, not from
    // PGAIN (4); the plant's gain 1.5x on the new band
    lp_kl = 0.42;
    b0 = int'(band);
    wr(A_BAND, 16'(b0 + 1));
    wait (int'(band) != b0);                              // the band output follows BAND a fall later
    set_df(0.0);                                          // the stuck VCO back on N * f_ref
    pg_trace = "";
    pg_first = -1;
    periods(2);
    check(!dut.pg_done && !dut.pg_busy && pgain == c0 && int'(band) == b0 + 1,
          $sformatf("[pgcal] band step: done %0d busy %0d code %0d (was %0d), band %0d", dut.pg_done,
                    dut.pg_busy, pgain, c0, band));
    m0 = pg_meas;
    pg_wait_done(20000, n);
    check(n > 0 && pg_meas > m0 && pg_first == int'(c0) && pgain < c0 && pg_fits(pgain) && !dut.pg_rail && lock,
          $sformatf("[pgcal] rerun after a band step: done after %0d, first measured at %0d (want %0d), code %0d (t0 %0d); trace%s",
                    n, pg_first, c0, pgain, pg_t0(pgain), pg_trace));
    $display("[pgcal] band step %0d -> %0d once done (plant's gain 1.5x; t0 by code%s): rerun from code %0d, done %0d periods later at code %0d (t0 %0d); code:A/B%s",
             b0, b0 + 1, pg_t0s(), pg_first, n, pgain, pg_t0(pgain), pg_trace);
    // (e) a second enable re-runs it from PGAIN (4), on (a)'s plant
    lp_kl = 0.28;
    wr(A_CTRL, C_BANDOVR);
    periods(2);
    check(pgain == 4 && !dut.pg_done && !dut.pg_rail, $sformatf("[pgcal] enable low: code %0d done %0d, want 4 0",
                                                              pgain, dut.pg_done));
    pg_trace = "";
    wr(A_CTRL, C_EN | C_BANDOVR);
    m0 = pg_meas;
    pg_wait_done(20000, n);
    check(n > 0 && pgain == c0 && pg_meas > m0,
          $sformatf("[pgcal] second enable: done after %0d periods at code %0d, want %0d; trace%s", n, pgain, c0, pg_trace));
    $display("[pgcal] second enable: re-run from code 4, done after %0d periods at code %0d; code:A/B%s",
             n, pgain, pg_trace);

    // (g) review R21: (a)'s plant with its noise raised to 2 ps rms at the sampler (0.0061
    // cycle at 3.05 GHz); the landed estimator's score rose with the noise (its code settled
    // high: docs/notes/pump-gain-calibration.md); here the code must still be one whose
    // crossing lies between the blocks
    pg_start(0.28, C_EN, 3'd4);
    lp_noise = LP_NOISE_R21;
    pg_wait_done(20000, n);
    c_noisy = int'(pgain);
    check(n > 0 && pg_fits(pgain) && !dut.pg_rail && lock,
          $sformatf("[pgcal] 2 ps noise, slow loop: done after %0d, code %0d (t0 %0d), rail %0d; trace%s",
                    n, pgain, pg_t0(pgain), dut.pg_rail, pg_trace));
    $display("[pgcal] 2 ps rms noise, slow loop (Kp %.3f at code 4): code 4 -> %0d (t0 %0d in [8, 15]; %0d at 0.66 ps); code:A/B%s",
             0.28 * 9.0 * gcode(3'd4), c_noisy, pg_t0(pgain), c_quiet, pg_trace);
    pg_start(0.7, C_EN, 3'd4);
    lp_noise = LP_NOISE_R21;
    pg_wait_done(20000, n);
    check(n > 0 && pg_fits(pgain) && pgain < 4 && !dut.pg_rail && lock,
          $sformatf("[pgcal] 2 ps noise, fast loop: done after %0d, code %0d (t0 %0d), rail %0d; trace%s",
                    n, pgain, pg_t0(pgain), dut.pg_rail, pg_trace));
    $display("[pgcal] 2 ps rms noise, fast loop (Kp %.3f at code 4; t0 by code%s): code 4 -> %0d (t0 %0d in [8, 15]); code:A/B%s",
             0.7 * 9.0 * gcode(3'd4), pg_t0s(), pgain, pg_t0(pgain), pg_trace);

    // (b) a fast loop (Kp 0.35 at code 4), standby while it measures: the measurement is
    // dropped with the code kept, and runs again after the wake; the code falls
    pg_start(0.7, C_EN, 3'd4);
    n = 0;
    while (!dut.pg_busy && n < 20000) begin
      @(posedge refo);
      n++;
    end
    periods(100);
    wr(A_CTRL, C_EN | C_BANDOVR | C_STBY);
    periods(3);
    check(!dut.pg_busy && !dut.poff && pgain == 4 && !dut.pg_done,
          $sformatf("[pgcal] standby while measuring: busy %0d poff %0d code %0d", dut.pg_busy, dut.poff, pgain));
    periods(500);
    check(pgain == 4 && !dut.pg_busy, "[pgcal] standby: the code moved or a measurement ran");
    pg_trace = "";
    wr(A_CTRL, C_EN | C_BANDOVR);
    pg_wait_done(20000, n);
    check(n > 0 && pgain < 4 && pg_fits(pgain) && !dut.pg_rail,
          $sformatf("[pgcal] fast loop: done after %0d periods, code %0d (t0 %0d); trace%s",
                    n, pgain, pg_t0(pgain), pg_trace));
    $display("[pgcal] fast loop (Kp %.3f at code 4), standby while measuring (dropped, code kept): after the wake done in %0d periods, code 4 -> %0d (t0 %0d in [8, 15]); code:A/B%s",
             0.7 * 9.0 * gcode(3'd4), n, pgain, pg_t0(pgain), pg_trace);
    // standby once done keeps the code, and the wake does not re-run it
    c0 = pgain;
    m0 = pg_meas;
    wr(A_CTRL, C_EN | C_BANDOVR | C_STBY);
    periods(3000);
    check(pgain == c0 && dut.pg_done, "[pgcal] standby after done: code or done moved");
    wr(A_CTRL, C_EN | C_BANDOVR);
    periods(6000);
    check(pgain == c0 && dut.pg_done && pg_meas == m0 && lock,
          $sformatf("[pgcal] wake after done: code %0d (%0d), measured %0d periods, lock %0d", pgain, c0,
                    pg_meas - m0, lock));
    $display("[pgcal] standby for 3000 periods and wake once done: code %0d kept, no measurement, lock %0d", pgain, lock);

    // (c) rails: too slow at the top, too fast at the bottom
    pg_start(0.06, C_EN, 3'd6);
    pg_wait_done(20000, n);
    rd(A_STATUS);
    check(n > 0 && pgain == 7 && dut.pg_rail && r[B_PGRAIL] && r[B_PGDONE] && r[13:11] == 3'd7,
          $sformatf("[pgcal] top rail: code %0d rail %0d STATUS %h; trace%s", pgain, dut.pg_rail, r, pg_trace));
    $display("[pgcal] too slow (Kp %.3f at code 7): code 6 -> %0d, rail flag %0d; code:A/B%s",
             0.06, pgain, r[B_PGRAIL], pg_trace);
    pg_start(1.5, C_EN, 3'd1);
    pg_wait_done(20000, n);
    rd(A_STATUS);
    check(n > 0 && pgain == 0 && dut.pg_rail && r[B_PGRAIL] && r[B_PGDONE],
          $sformatf("[pgcal] bottom rail: code %0d rail %0d STATUS %h; trace%s", pgain, dut.pg_rail, r, pg_trace));
    $display("[pgcal] too fast (Kp %.3f at code 0): code 1 -> %0d, rail flag %0d; code:A/B%s",
             1.5 * 9.0 * gcode(3'd0), pgain, r[B_PGRAIL], pg_trace);

    // (f) the reversal stop: both blocks at lags 9..12 (PG_LAG 0x99), a window narrower than
    // a code's step: slow at 6 (t0 12), fast at 7 (t0 8): stops on 7, the code just measured
    pg_start(0.28, C_EN, 3'd6);
    wr(A_PGLAG, 16'h0099);
    pg_wait_done(20000, n);
    check(n > 0 && pgain == 7 && !dut.pg_rail && dut.pg_done && dut.u_pgcal.cnt_a < 10'd256,
          $sformatf("[pgcal] reversal: code %0d rail %0d A %0d; trace%s", pgain, dut.pg_rail,
                    dut.u_pgcal.cnt_a, pg_trace));
    $display("[pgcal] PG_LAG 0x99 (both blocks at lags 9..12), slow at 6, fast at 7 (Kp %.3f at 7): stopped on the reversal at code %0d, no rail; code:A/B%s",
             0.28, pgain, pg_trace);

    // (d) pgain_ovr: the code is PGAIN's, no calibration; a write reloads it; a band step
    // does not start one
    pg_start(0.28, C_EN | C_PGOVR, 3'd2);
    m0 = pg_meas;
    wait_high(LOCK, 20000, n);
    periods(6000);
    check(n >= 0 && pgain == 2 && pg_meas == m0 && !dut.pg_done && lock,
          $sformatf("[pgcal] pgain_ovr: code %0d, measured %0d periods, done %0d", pgain, pg_meas - m0, dut.pg_done));
    wr(A_PGAIN, 16'd5);
    check(pgain == 5, "[pgcal] pgain_ovr: a write to PGAIN did not reload the code");
    b0 = int'(band);
    wr(A_BAND, 16'(b0 + 1));
    wait (int'(band) != b0);
    set_df(0.0);
    periods(6000);
    check(pgain == 5 && pg_meas == m0, "[pgcal] pgain_ovr: the code moved, or a band step measured");
    $display("[pgcal] pgain_ovr: code 2 held for 6000 locked periods, no measurement; a write of 5 taken at once; a band step then starts none in 6000 periods");

    // (i) the step in time at N = 9.6, 12.2, 14.4: the sel/code offset while poff is high is
    // checked at every sample against round(2.048 N) codes (above); here that step in ps
    // against 8 ps within half a code, and that samples with the step were taken at each N
    for (int k = 0; k < 3; k++) begin
      pg_nfx = k == 0 ? 629146 : (k == 1 ? 799539 : 943718);   // 65536 N at N = 9.6, 12.2, 14.4
      pg_start(0.28, C_EN, 3'd4);
      m0 = pg_d_ok;
      n = 0;
      while (!dut.pg_busy && n < 20000) begin
        @(posedge refo);
        n++;
      end
      periods(300);
      d_ps = real'(pg_d_want) / 1024.0 / (real'(pg_nfx) / 65536.0 * FREF) * 1.0e12;
      check(pg_d_ok - m0 >= 100 && d_ps > 8.0 - 0.5e12 / 1024.0 / (real'(pg_nfx) / 65536.0 * FREF)
            && d_ps < 8.0 + 0.5e12 / 1024.0 / (real'(pg_nfx) / 65536.0 * FREF),
            $sformatf("[pgcal] step at N = %f: %0d codes, %.3f ps, %0d samples on the step", real'(pg_nfx) / 65536.0,
                      pg_d_want, d_ps, pg_d_ok - m0));
      $display("[pgcal] step at N = %.4f: %0d codes of 1/1024 cycle = %.3f ps (8 ps within half a code, %.3f ps); %0d samples on the step checked",
               real'(pg_nfx) / 65536.0, pg_d_want, d_ps, 0.5e12 / 1024.0 / (real'(pg_nfx) / 65536.0 * FREF),
               pg_d_ok - m0);
    end
    pg_nfx = 799539;
    $display("[pgcal] lag-0 reads checked against the pipeline: %0d; periods measured: %0d", pg_s0, pg_meas);
    force_cmp = 0;
    stuck = 1'b0;
    plant_on = 1'b0;
  endtask


  // ---- [phacq]: phase acquisition by successive approximation in BLANK (rtl/gsc_phacq.sv)
  // (a) the schedule against the pipeline, the plant off: cmpq from a seeded draw at every
  // sample (+0.5 ns after the rise, as the comparator), and on every fall k of BLANK and the
  // first falls of RUN psi's change (less the step -a) must be the step of the decision of the
  // sample after fall k - 2: -+1/4 .. 1/128 cycle on falls 4 .. 14, nothing on the others.
  int acq_sched_falls = 0;

  task automatic acq_schedule(input int n_falls, input string what);
    bit dec[64];
    logic [15:0] psi_prev, d, want;
    @(posedge ring_en);                                   // fall 0
    #0.1 psi_prev = dut.u_accum.psi;
    for (int k = 0; k < n_falls; k++) begin
      @(posedge refo);                                    // the sample after fall k
      #0.5 cmpq = uni() > 0.5;
      dec[k] = cmpq;
      @(negedge refo);                                    // fall k + 1
      #0.1 d = dut.u_accum.psi - psi_prev + 16'd13107;
      psi_prev = dut.u_accum.psi;
      want = 16'd0;
      if (k >= 1) want = acq_step(k + 1, dec[k - 1]);
      if (d == want) checks++;
      else check(1'b0, $sformatf("[phacq] %s: fall %0d stepped psi by %0d, want %0d", what, k + 1, d, want));
      acq_sched_falls++;
    end
  endtask

  // (b) the sampled phase: the ring held at phase ph0 (cycles) until ring_en, then the
  // samples after falls 0 .. 16 of BLANK: th_first the plant's theta of the first sample the
  // search uses (after fall 2), th_pump that of the first pumped sample, m the fall it follows
  // (16)
  task automatic acq_watch(output real th_first, output real th_pump, output int m);
    th_first = 9.0;
    m = 0;
    @(posedge ring_en);                                   // fall 0
    forever begin
      @(posedge refo);                                    // the sample after fall m
      #0.1;
      if (m == 2) th_first = theta_last;
      if (pump_en || m > 40) break;
      m++;
    end
    th_pump = theta_last;
  endtask

  // the allowance of the first pumped sample: the search's residual 1/128, one code of the
  // accumulator's rounding (two samples apart), 4 rms of the plant's noise
  localparam real ACQ_TOL = 1.0 / 128.0 + 1.0 / 1024.0 + 4.0 * NOISE;
  real acq_worst = 0.0;                                   // on frequency, exact DTC and comparator

  function automatic int nearest_band(input real f);
    int b = 0;
    for (int k = 1; k < 32; k++)
      if ((f0[k] > f ? f0[k] - f : f - f0[k]) < (f0[b] > f ? f0[b] - f : f - f0[b])) b = k;
    return b;
  endfunction

  // one start from power-on at N = nfx/65536 with the ring held at ph0, df off frequency; the
  // band overridden to the nearest, the plant on N * f_ref + df without tuning (no pump in
  // BLANK)
  task automatic acq_start(input int nfx, input real ph0, input real df, input logic [15:0] ctl,
                           output real th_first, output real th_pump, output int m);
    int b;
    plant_start(nfx, ctl & ~C_EN, 16'd2);
    b = nearest_band(real'(nfx) / 65536.0 * FREF);
    wr(A_BAND, 16'(b));
    df_force = real'(nfx) / 65536.0 * FREF - f0[b] + df;
    phi_a = ph0;                                          // the held ring (f_now = 0)
    wr(A_CTRL, ctl);
    acq_watch(th_first, th_pump, m);
  endtask

  // starts at 20 phases over the cycle; every sixteenth of the cycle must hold the first used
  // sample of one start at least; returns the worst |theta| at the first pumped sample
  task automatic acq_sweep(input int nfx, input real df, input logic [15:0] ctl, input real tol,
                           input string what, output real worst);
    real thf, thp, a;
    int m, nbin;
    bit hit[16];
    worst = 0.0;
    foreach (hit[i]) hit[i] = 1'b0;
    for (int i = 0; i < 20; i++) begin
      acq_start(nfx, (real'(i) + 0.3) / 20.0, df, ctl, thf, thp, m);
      a = thp < 0 ? -thp : thp;
      if (a > worst) worst = a;
      check(m == 16 && a <= tol,
            $sformatf("[phacq] %s, start %0d: first pumped sample after fall %0d, |theta| %.4f cycle (first used %.4f), allowed %.4f",
                      what, i, m, a, thf, tol));
      hit[int'($floor((thf + 0.5) * 16.0)) % 16] = 1'b1;
    end
    nbin = 0;
    foreach (hit[i]) nbin += hit[i];
    check(nbin == 16, $sformatf("[phacq] %s: the first used samples fell in %0d of 16 sixteenths of the cycle", what, nbin));
    $display("[phacq] %s: 20 starts, first used samples in %0d of 16 sixteenths of the cycle; |theta| at the first pumped sample <= %.4f cycle (allowed %.4f)",
             what, nbin, worst, tol);
  endtask

  task automatic test_phacq();
    int n, m, nfx;
    real w, thf, thp, a, tol, wk;
    logic [15:0] ctl_x;
    // (a) schedule: from power-on (20 falls: BLANK and RUN's first four), a BLANK cut short by
    // standby after 7 falls, and the wake after it (the search restarts from fall 0)
    cmpq = 1'b0;
    reset();
    wr(A_VWAIT, 16'd4);
    wr(A_CTRL, C_EN | C_BANDOVR);
    acq_schedule(20, "power-on");
    wr(A_CTRL, C_EN | C_BANDOVR | C_STBY);
    periods(4);
    wr(A_CTRL, C_EN | C_BANDOVR);
    acq_schedule(7, "wake, cut short");
    wr(A_CTRL, C_EN | C_BANDOVR | C_STBY);
    periods(2);
    check(dut.state == S_STBY && dut.u_phacq.cnt == 4'd1, "[phacq] standby in BLANK: count not back to 1");
    wr(A_CTRL, C_EN | C_BANDOVR);
    acq_schedule(20, "wake after a cut");
    $display("[phacq] schedule: %0d falls checked, psi stepped on falls 4, 6, 8, 10, 12, 14 of BLANK by the decision of the sample after falls 2 .. 12, -+1/4 .. 1/128 cycle; a cut BLANK restarts the search",
             acq_sched_falls);
    cmpq = 1'b0;

    // (b) the exact plant: DTC gain at the reset code (128 codes one phase step), comparator
    // null at ofs 16; gain and offset held by their overrides
    g_true = 128.0;
    c_ofs = 0.0;
    ctl_x = C_EN | C_BANDOVR | C_GAINOVR | C_OFSOVR;
    acq_sweep(int'(12.2 * 65536.0), 0.0, ctl_x, ACQ_TOL, "N = 12.2 from power-on", w);
    if (w > acq_worst) acq_worst = w;
    acq_sweep(int'(9.6 * 65536.0), 0.0, ctl_x, ACQ_TOL, "N = 9.6 from power-on", w);
    if (w > acq_worst) acq_worst = w;
    acq_sweep(int'(14.4 * 65536.0), 0.0, ctl_x, ACQ_TOL, "N = 14.4 from power-on", w);
    if (w > acq_worst) acq_worst = w;

    // (c) through a standby wake: locked at N = 12.2, then 20 standbys, the held ring moved to
    // another phase in each (it restarts from a fixed held state, not where it stopped)
    nfx = int'(12.2 * 65536.0);
    plant_start(nfx, ctl_x & ~C_EN, 16'd2);
    wr(A_BAND, 16'(nearest_band(12.2 * FREF)));
    df_force = real'(nfx) / 65536.0 * FREF - f0[nearest_band(12.2 * FREF)];
    wr(A_CTRL, ctl_x);
    wait_high(LOCK, 20000, n);
    check(n > 0, "[phacq] wake: no lock before the standbys");
    wk = 0.0;
    for (int i = 0; i < 20; i++) begin
      wr(A_CTRL, ctl_x | C_STBY);
      periods(3);
      check(!ring_en, "[phacq] wake: ring running in standby");
      phi_a = (real'(i) + 0.3) / 20.0;                    // the held ring
      wr(A_CTRL, ctl_x);
      acq_watch(thf, thp, m);
      a = thp < 0 ? -thp : thp;
      if (a > wk) wk = a;
      check(m == 16 && a <= ACQ_TOL,
            $sformatf("[phacq] wake %0d: first pumped sample after fall %0d, |theta| %.4f cycle (first used %.4f)", i, m, a, thf));
      periods(200);
    end
    if (wk > acq_worst) acq_worst = wk;
    $display("[phacq] N = 12.2 through a standby wake: 20 wakes from a held ring moved over the cycle, |theta| at the first pumped sample <= %.4f cycle (allowed %.4f)",
             wk, ACQ_TOL);

    // (d) the ring 1 and 3 MHz off N * f_ref (0.004 and 0.012 cycle a period): the bound grows
    // by the drift of the 14 periods from the first sample used to the first pumped one
    for (int j = 0; j < 4; j++) begin
      real df;
      df = (j < 2 ? 1.0e6 : 3.0e6) * (j % 2 == 0 ? 1.0 : -1.0);
      tol = ACQ_TOL + 14.0 * (df < 0 ? -df : df) / FREF;
      acq_sweep(int'(12.2 * 65536.0), df, ctl_x, tol,
                $sformatf("N = 12.2, ring %.0f MHz %s", df < 0 ? -df / 1.0e6 : df / 1.0e6,
                          df < 0 ? "slow" : "fast"), w);
    end

    // (e) the default plant from power-on: DTC gain 128 against 150 (the sample up to
    // (1 - 128/150) * 127/1024 early at code 127) and the comparator 0.004 below the null,
    // both untrimmed in BLANK
    g_true = 150.0;
    c_ofs = -0.004;
    tol = ACQ_TOL + (1.0 - 128.0 / 150.0) * 127.0 / 1024.0 + 0.004;
    acq_sweep(int'(12.2 * 65536.0), 0.0, C_EN | C_BANDOVR, tol, "N = 12.2, default plant (gain and offset untrimmed)", w);
    $display("[phacq] worst |theta| at the first pumped sample, on frequency with the exact DTC and comparator (power-on at N = 12.2, 9.6, 14.4 and standby wakes): %.4f cycle (%.2f ps at 3.05 GHz); allowed %.4f",
             acq_worst, acq_worst * 1000.0 / 3.05, ACQ_TOL);
    df_force = 0.0;
    plant_on = 1'b0;
  endtask

  // ---- run
  initial begin
    test_registers();
    test_sequencer();
    test_accumulator();
    $display("[R1] [case 3] ideal VCO: worst |sampled phase - the acquisition's steps| = %f code (rounding allows 0.5)",
             worst_dev * 1024.0);
    test_bandsearch();
    test_helper_zone();
    test_acquisition();
    test_case2();
    test_lockwin();
    test_refloss();
    test_held_div16();
    test_start_burst();
    test_standby();
    test_saturation();
    test_bandstep();
    test_pgcal();
    test_phacq();
    $display("tb_done");
    $display("tb_checks = %0d", checks);
    $display("tb_failures = %0d", failures);
    $finish;
  end

endmodule
