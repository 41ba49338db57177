// gsc_ctrl: the logic of the globalsampleclock PLL. Runs at the reference rate on the
// FALLING edge of refo (design review R2): every control output is a flip-flop (or a register
// passed through) that changes about +2 ns after refo rises, long before the next sampling
// edge; reg_rdata is the word at reg_addr loaded on the fall (gsc_regs), so a read returns
// one reference period late at most. Asynchronous active-low reset rst_n. The one
// exception is the watchdog's `lost` (R9): it rises while the reference is away (no refo edge
// to wait for) and then clears lock and gates pump_en, fup and fdn low and lol high; it falls
// on a refo fall.
//
// Blocks, one a file:
//   gsc_regs        register block (map and the N range check in its header)
//   gsc_seq         sequencer: regulator wait, band search, blanking, run, standby and wake,
//                   reference lost, open loop
//   gsc_accum       phase accumulator (R1, second review case 3), with the wake offset
//   gsc_phacq       phase acquisition in BLANK: six sign decisions, a binary search on psi
//   gsc_divcount    div16's count into refo's domain as a Gray count through two flip-flops
//   gsc_bandsearch  counter band search (R8) and the helper's band steps
//   gsc_helper      frequency helper (R5, case 4)
//   gsc_lockdet     lock and loss of lock (case 2)
//   gsc_lms         sign-sign LMS on the DTC gain (R1, R10)
//   gsc_ofstrim     comparator offset loop (R13)
//   gsc_pgcal       pump-gain calibration from the loop's phase-step response (R12, R21)
//   gsc_watchdog    reference watchdog on div16 (R9)
// Two clocks: refo (falling edge) and div16 (rising edge, the watchdog and the Gray count);
// flow/constraint.sdc states the crossing.
module gsc_ctrl (
    input  logic        refo,
    input  logic        rst_n,
    input  logic        cmpq,
    input  logic        div16,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [2:0]  sel,
    output logic [6:0]  code,
    output logic [7:0]  gain,
    output logic [4:0]  band,
    output logic [4:0]  ofs,
    output logic [2:0]  pgain,
    output logic        pump_en,
    output logic        fup,
    output logic        fdn,
    output logic        preset,
    output logic        ring_en,
    output logic        vreg_en,
    output logic        lock,
    output logic        lol
);

  localparam logic [2:0] S_BLANK = 3'd2, S_RUN = 3'd3, S_SEARCH = 3'd5, S_LOST = 3'd6;

  logic [7:0]  n_int;
  logic [15:0] n_frac;
  logic [23:0] n_fx;
  logic [6:0]  ctrl;
  logic [4:0]  band_reg, ofs_reg;
  logic [7:0]  gain_reg;
  logic [3:0]  start_ofs, lock_win;
  logic [15:0] vreg_wait;
  logic [7:0]  lms_cnt, ofs_cnt, hstep_win;
  logic        wr_refused, wr_gain, wr_ofs, wr_pgain;
  logic [2:0]  pgain_reg;
  logic [3:0]  pg_l1, pg_l2;
  logic [7:0]  pg_db;
  logic [4:0]  band_d;                 // the band before the last fall
  logic        band_step, vt_move;
  logic        poff, pg_busy, pg_hold, pg_done, pg_rail;
  logic [2:0]  state;
  logic [15:0] status;
  logic        band_found, search_done, wake, run_entry;
  logic        pump_q, fup_q, fdn_q, lock_q, lol_q, lock_rise, pumping_next, help_eng;
  logic        step_up, step_dn, gain_rail, ofs_rail, lost;
  logic [1:0]  dcount;
  logic signed [31:0] e_fx;
  logic        loop_on;
  logic        cmpq_q;                 // the last decision, captured on the fall
  logic [6:0]  code_q;                 // the code that set the DTC for that decision
  logic [15:0] adj;                    // phase acquisition's step of psi (gsc_phacq)

  // CTRL bits
  wire enable    = ctrl[0];
  wire band_ovr  = ctrl[1];
  wire gain_ovr  = ctrl[2];
  wire ofs_ovr   = ctrl[3];
  wire open_loop = ctrl[4];
  wire standby   = ctrl[5];
  wire pgain_ovr = ctrl[6];

  assign n_fx    = {n_int, n_frac};
  assign loop_on = (state == S_RUN) && !open_loop && !lost;
  assign status  = {pg_rail, pg_done, pgain, ofs_rail, gain_rail, lost, band_found, wr_refused,
                    help_eng, state, lol, lock};

  // cmpq arrives by +1 ns and is captured on the fall at +2 ns (R2): into one flip-flop, with
  // the code its sample was taken at (code before this fall's update), so that no chain of
  // logic hangs on the late input (docs/notes/rtl-cmpq-capture.md). The lock detector, the
  // LMS and the offset loop read the pair one period later.
  always_ff @(negedge refo or negedge rst_n)
    if (!rst_n) begin
      cmpq_q <= 1'b0;
      code_q <= 7'd0;
    end else begin
      cmpq_q <= cmpq;
      code_q <= code;
    end

  gsc_regs u_regs (
      .clk_n(refo), .rst_n, .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
      .rdata(reg_rdata), .status, .n_int, .n_frac, .ctrl, .band(band_reg),
      .gain(gain_reg), .ofs(ofs_reg), .start_ofs, .pgain(pgain_reg), .vreg_wait, .lock_win,
      .lms_cnt, .ofs_cnt, .hstep_win, .pg_l1, .pg_l2, .pg_db, .wr_refused, .wr_gain, .wr_ofs, .wr_pgain);

  gsc_seq u_seq (
      .clk_n(refo), .rst_n, .enable, .open_loop, .standby, .band_ovr, .lost, .search_done,
      .vreg_wait, .state, .band_found, .vreg_en, .ring_en, .pump_en(pump_q), .preset, .wake,
      .run_entry);

  // phase acquisition (gsc_phacq): in BLANK, from the captured decision cmpq_q and its own
  // count, so that no path runs from the cmpq input to the accumulator
  gsc_phacq u_phacq (.clk_n(refo), .rst_n, .blank(state == S_BLANK), .cmpq(cmpq_q), .adj);

  gsc_accum u_accum (
      .clk_n(refo), .rst_n, .clr(!enable), .step(ring_en), .wake, .start_ofs, .n_int, .n_frac, .poff,
      .adj, .sel, .code);

  gsc_divcount u_count (.div16, .clk_n(refo), .rst_n, .dcount);

  gsc_watchdog u_wdog (.div16, .clk_n(refo), .rst_n, .ring_en, .lost);

  gsc_bandsearch u_band (
      .clk_n(refo), .rst_n, .load(!enable || band_ovr), .band_reg, .run(state == S_SEARCH),
      .step_up, .step_dn, .dcount, .n_fx, .band, .done(search_done));

  gsc_helper u_help (
      .clk_n(refo), .rst_n, .active(loop_on), .recentre((lock_rise && !lol_q) || run_entry), .dcount,
      .n_fx, .hstep_win, .band_ovr, .fup(fup_q), .fdn(fdn_q), .pumping_next,
      .engaged(help_eng), .step_up, .step_dn, .e_fx);

  gsc_lockdet u_lock (
      .clk_n(refo), .rst_n, .active(loop_on), .clear(!enable), .lost(lost || state == S_LOST),
      .hold(pg_hold), .cmpq(cmpq_q), .pumping_next, .e_fx, .lock_win, .lock(lock_q), .lol(lol_q), .lock_rise);

  gsc_lms u_lms (
      .clk_n(refo), .rst_n, .load(!enable || gain_ovr || wr_gain),
      .gain_reg(wr_gain ? reg_wdata[7:0] : gain_reg),
      .en(loop_on && lock_q && !help_eng && !pg_hold && n_frac != 16'd0), .cmpq(cmpq_q),
      .code(code_q),
      .lms_cnt,
      .gain, .rail(gain_rail));

  gsc_ofstrim u_ofs (
      .clk_n(refo), .rst_n, .load(!enable || ofs_ovr || wr_ofs),
      .ofs_reg(wr_ofs ? reg_wdata[4:0] : ofs_reg), .en(loop_on && !help_eng && !pg_hold),
      .cmpq(cmpq_q), .ofs_cnt, .ofs, .rail(ofs_rail));

  // the pump-gain code (R12, R21): calibrated after each enable, from PGAIN, and again after
  // each band step, from the code in use, when the loop has held lock without the helper for
  // 4096 periods; PGAIN's with pgain_ovr. A band step is any change of band from one fall to
  // the next (a BAND write under band_ovr, the helper's step, a search result). vt_move, a
  // rerun on a vtune move of ~50 mV, waits for review R20's vtune monitor: not built, tied
  // low. While it measures and for 256 periods after each measurement (pg_hold), while the
  // last step's tail settles, the LMS, the offset loop and the lock window hold: the offset
  // loop running through that tail walked its trim one code off (16 -> 17) and the lock
  // window then fell once (tb [lockwin], M = 16, 2026-12-22; docs/notes/pump-gain-calibration.md). lock_rise re-centres the helper's count only with lol low
  // (gsc_lockdet's header).
  always_ff @(negedge refo or negedge rst_n)
    if (!rst_n) band_d <= 5'd16;
    else        band_d <= band;
  assign band_step = band != band_d;
  assign vt_move   = 1'b0;             // R20's vtune monitor: not built

  gsc_pgcal u_pgcal (
      .clk_n(refo), .rst_n, .clear(!enable), .load(pgain_ovr || wr_pgain),
      .pg_reg(wr_pgain ? reg_wdata[2:0] : pgain_reg), .band_step, .vt_move,
      .ok(loop_on && lock_q && !help_eng), .cmpq(cmpq_q), .pg_l1, .pg_l2, .pg_db, .pgain, .poff,
      .busy(pg_busy), .hold(pg_hold), .done(pg_done), .rail(pg_rail));

  // the watchdog's gate (R9): no pump, no helper, no lock while the reference is lost
  assign pump_en = pump_q && !lost;
  assign fup     = fup_q && !lost;
  assign fdn     = fdn_q && !lost;
  assign lock    = lock_q && !lost;
  assign lol     = lol_q || lost;


endmodule
