// gsc_ctrl: the logic of the globalsampleclock PLL. Runs at the reference rate on the
// FALLING edge of refo (design review R2): every control output is a flip-flop (or a register
// passed through) that changes about +2 ns after refo rises, long before the next
// sampling edge; reg_rdata is a read mux of reg_addr. Asynchronous active-low reset rst_n.
//
// Built: the register block, the start-up sequencer and the phase accumulator.
// Boundaries only (function not built yet): band search, helper, lock detection, LMS,
// offset trim, watchdog. cmpq and div16 are their inputs and are not read yet.
module gsc_ctrl (
    input  logic        refo,
    input  logic        rst_n,
    /* verilator lint_off UNUSEDSIGNAL */  // read by the blocks not built yet
    input  logic        cmpq,
    input  logic        div16,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [2:0]  sel,
    output logic [6:0]  code,
    output logic [7:0]  gain,
    output logic [4:0]  band,
    output logic [4:0]  ofs,
    output logic        pump_en,
    output logic        fup,
    output logic        fdn,
    output logic        preset,
    output logic        ring_en,
    output logic        vreg_en,
    output logic        lock,
    output logic        lol
);

  /* verilator lint_off UNUSEDSIGNAL */  // n_int, ctrl[3:1], start_ofs: for the blocks to come
  logic [7:0]  n_int;
  logic [5:0]  ctrl;
  logic [3:0]  start_ofs;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] n_frac;
  logic [4:0]  band_reg, ofs_reg;
  logic [7:0]  gain_reg;
  logic [2:0]  state;
  logic [15:0] status;

  // CTRL bits
  wire enable    = ctrl[0];
  wire open_loop = ctrl[4];
  wire standby   = ctrl[5];
  // ctrl[1] band_ovr, ctrl[2] gain_ovr, ctrl[3] ofs_ovr: read by the blocks not built yet.
  // n_int and start_ofs: read by the helper and the wake sequence, not built yet.

  assign status = {11'd0, state, lol, lock};

  gsc_regs u_regs (
      .clk_n(refo), .rst_n, .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
      .rdata(reg_rdata), .status, .n_int, .n_frac, .ctrl, .band(band_reg),
      .gain(gain_reg), .ofs(ofs_reg), .start_ofs);

  gsc_seq u_seq (
      .clk_n(refo), .rst_n, .enable, .open_loop, .standby, .state,
      .vreg_en, .ring_en, .pump_en, .preset);

  gsc_accum u_accum (
      .clk_n(refo), .rst_n, .clr(!enable), .step(ring_en), .n_frac, .sel, .code);

  gsc_bandsearch u_band  (.band_reg, .band);
  gsc_lms        u_lms   (.gain_reg, .gain);
  gsc_ofstrim    u_ofs   (.ofs_reg, .ofs);
  gsc_helper     u_help  (.fup, .fdn);
  gsc_lockdet    u_lock  (.lock);
  gsc_watchdog   u_wdog  (.lol);

endmodule
