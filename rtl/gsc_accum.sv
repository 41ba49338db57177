// gsc_accum: the phase accumulator of the DTC range reduction (design review R1).
//
// psi is the 16-bit fraction run downward, once a reference period while the ring runs:
//     psi(k+1) = frac(psi(k) - a),            a = N_FRAC / 65536
// It is rounded to 10 bits first and split after, so that the rounding carry reaches sel:
//     q    = round(1024 * psi) mod 1024       (1024 wraps to 0)
//     sel  = (-(q >> 7)) mod 8                (the ring phase ph_sel, lagging ph0 by sel*T/8)
//     code = q[6:0]                           (DTC delay, 128 codes to one phase step)
// Then code/1024 - sel/8 = q/1024 = frac(-k*a) within half a code, which cancels the k*a
// the VCO gains each period: the sampled phase frac(k*N + code/1024 - sel/8) stays put.
// At a = 0.2 from psi = 0: (sel, code) = (0,0) (2,51) (4,102) (5,26) (7,77) (0,0) ...
// Integer N (N_FRAC = 0) holds sel and code still. sel and code are registered from the
// next psi, so that all three change together on refo's falling edge.
// Wake: the ring was held with psi kept, so on restart it stands where the kept psi expects,
// but for the difference between its start and its stop latency: start_ofs, that lag in
// 1/16 of a VCO cycle (benched), is added to psi on the wake fall:
//     psi = frac(psi + start_ofs/16)
// so that the first sample after the wake sits on the crossing (q/1024 grows with a late ring).
// Phase offset (gsc_pgcal, reviews R12 and R21): while poff is high, D = 8 ps is added to the
// rounded q, not to psi itself, so the fraction runs on and the offset leaves when poff falls.
// D in VCO cycles is D * fref * N, so the offset comes from the N registers, in codes of
// 1/1024 cycle:
//     offq = round(1024 * 8 ps * 250 MHz * N) = round(2.048 N) = round(65536 N * 131 / 2^22)
//     q    = round(1024 * psi) + poff * offq            (mod 1024)
// 131 / 2^22 stands for 2.048 / 65536 within 0.06 %. offq is 20 at N = 9.6 (8.14 ps), 25 at
// 12.2 (8.01 ps), 29 at 14.4 (7.87 ps): D within half a code (0.20 ps at 9.6) at every N. It
// is registered on each fall from N_INT and N_FRAC (an N write reaches it one fall later).
// poff is gsc_pgcal's flip-flop: it changes on a fall and reaches sel and code on the next.
// Phase acquisition (gsc_phacq): adj, +-1/4 .. 1/128 cycle on six falls of BLANK and 0 on
// every other fall, is added to psi while it steps:
//     psi = frac(psi - a + adj/65536)
// The rule where the three meet: clr wins over everything (psi = 0, adj dropped); the wake
// fall adds start_ofs and no adj (it is the fall that enters BLANK, fall 0 of gsc_phacq's
// count, where adj is 0 by construction); adj enters only on a stepping fall. Both offsets
// act on psi itself, so they stay; poff acts on the rounded q only.
module gsc_accum (
    input  logic        clk_n,      // refo: steps on its falling edge
    input  logic        rst_n,
    input  logic        clr,        // CTRL.enable low: back to psi = 0 (standby keeps psi)
    input  logic        step,       // ring running: one step this period
    input  logic        wake,       // the ring restarts on this fall (standby ends)
    input  logic [3:0]  start_ofs,  // the ring's start lag, 1/16 VCO cycle a step
    input  logic [7:0]  n_int,      // N's integer part (the calibration's step, offq)
    input  logic [15:0] n_frac,     // a * 65536
    input  logic        poff,       // phase offset of D = 8 ps (pump-gain calibration)
    input  logic [15:0] adj,        // phase acquisition's step, 1/65536 cycle (gsc_phacq)
    output logic [2:0]  sel,
    output logic [6:0]  code
);

  logic [15:0] psi, psi_next;
  logic [10:0] psi_r;               // psi_next[15:5]
  logic [9:0]  q;                   // round(psi_r/2) + poff * offq, mod 1024
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] d_prod;              // 65536 N * 131 + 2^21 (below 2^27 for N up to 14.4)
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]  offq;                // round(d_prod / 2^22): the step D in 1/1024 cycle

  always_comb begin
    if (clr)       psi_next = 16'd0;
    else if (wake) psi_next = psi + {start_ofs, 12'd0};
    else if (step) psi_next = psi - n_frac + adj;  // modulo 2^16: frac()
    else           psi_next = psi;
  end

  assign psi_r  = psi_next[15:5];
  assign q      = psi_r[10:1] + {9'd0, psi_r[0]}     // round half up; 10 bits: 1024 -> 0
                  + (poff ? {5'd0, offq} : 10'd0);
  assign d_prod = {8'd0, n_int, n_frac} * 32'd131 + 32'd2097152;

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      psi  <= 16'd0;
      sel  <= 3'd0;
      code <= 7'd0;
      offq <= 5'd25;                // N = 12.2, the reset N
    end else begin
      psi  <= psi_next;
      offq <= d_prod[26:22];
      sel  <= 3'd0 - q[9:7];        // (-(q >> 7)) mod 8
      code <= q[6:0];
    end
  end

endmodule
