// gsc_helper: the frequency helper (design review R5; second review, case 4).
//
// Count error, on the full fraction (no rounding), in VCO cycles with a 16-bit fraction:
//     E(k+1) = E(k) + 16 * 65536 * dcount(k) - 65536 * N        (saturating, 32 bits signed)
// so e = E / 2^20 is the error in counts of 16 VCO cycles: it stays put when the VCO runs at
// N * f_ref and moves by df * 4 ns / 16 a period otherwise. E is re-centred (set to 0) on
// `recentre`: when lock rises, on entering RUN (after the ring starts, after a wake, and after
// the reference returns, once the synchroniser has refilled during blanking, case 4), and on
// a band step. While not active (helper off: standby, blanking, open loop, reference lost) E
// and the helper rest at 0.
//
// Dead zone with hysteresis, judged at the end of each 128-period window on the window's
// minimum and maximum of e (the count's quantisation sweeps e over one count inside a window,
// R5):
//   silent  -> pump down (fdn) when min(e) > +3; pump up (fup) when max(e) < -3
//   fdn     -> silent when min(e) <= +1;            fup -> silent when max(e) >= -1
// fup/fdn are held for the whole window they were judged in (the sscp helper pump sources or
// sinks a fixed current while one is high). pumping_next tells the lock detector that the
// helper will pump after this fall, so lock can drop on the same edge.
//
// Band step: after hstep_win consecutive windows pumping one sign (vtune at that edge of its
// range), step_up (fup) or step_dn (fdn) asks for the next band, and the helper starts again
// silent from a re-centred count. hstep_win = 0: no band step.
module gsc_helper (
    input  logic        clk_n,        // refo, falling edge
    input  logic        rst_n,
    input  logic        active,       // RUN, loop closed, reference present
    input  logic        recentre,
    input  logic [1:0]  dcount,
    input  logic [23:0] n_fx,         // N * 65536
    input  logic [7:0]  hstep_win,
    input  logic        band_ovr,     // no band step with the band overridden
    output logic        fup,
    output logic        fdn,
    output logic        pumping_next,
    output logic        step_up,      // one-period pulses
    output logic        step_dn,
    output logic signed [31:0] e_fx   // E
);

  localparam logic signed [31:0] E_ENGAGE  = 32'sd3 <<< 20;   // 3 counts
  localparam logic signed [31:0] E_RELEASE = 32'sd1 <<< 20;   // 1 count
  localparam logic signed [31:0] E_POS_MAX = 32'sh7fffffff;
  localparam logic signed [31:0] E_NEG_MAX = 32'sh80000000;

  logic [6:0]  wcnt;
  logic signed [31:0] emin, emax, wmin, wmax;
  logic signed [32:0] sum;
  logic signed [31:0] e_next;
  logic [7:0]  same;                  // windows pumped one sign in a row
  logic        up_next, dn_next, win_end, step_now;

  assign sum = {e_fx[31], e_fx} + $signed({11'd0, dcount, 20'd0})
               - $signed({9'd0, n_fx});
  assign e_next = (sum > $signed({1'b0, E_POS_MAX})) ? E_POS_MAX :
                  (sum < $signed({1'b1, E_NEG_MAX})) ? E_NEG_MAX : sum[31:0];

  // this period's sample included
  assign wmin    = (wcnt == 7'd0 || e_next < emin) ? e_next : emin;
  assign wmax    = (wcnt == 7'd0 || e_next > emax) ? e_next : emax;
  assign win_end = (wcnt == 7'd127);

  always_comb begin
    up_next = fup;
    dn_next = fdn;
    if (win_end) begin
      if (!fup && !fdn) begin
        dn_next = wmin > E_ENGAGE;
        up_next = wmax < -E_ENGAGE;
      end else if (fdn) begin
        dn_next = !(wmin <= E_RELEASE);
      end else begin
        up_next = !(wmax >= -E_RELEASE);
      end
    end
  end

  assign step_now = win_end && (up_next || dn_next) && !band_ovr && hstep_win != 8'd0
                    && same + 8'd1 >= hstep_win;
  assign pumping_next = active && !step_now && (up_next || dn_next);

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      e_fx    <= 32'sd0;
      emin    <= 32'sd0;
      emax    <= 32'sd0;
      wcnt    <= 7'd0;
      fup     <= 1'b0;
      fdn     <= 1'b0;
      same    <= 8'd0;
      step_up <= 1'b0;
      step_dn <= 1'b0;
    end else begin
      step_up <= 1'b0;
      step_dn <= 1'b0;
      if (!active || recentre) begin
        e_fx <= 32'sd0;
        wcnt <= 7'd0;
        fup  <= 1'b0;
        fdn  <= 1'b0;
        same <= 8'd0;
      end else begin
        e_fx <= e_next;
        emin <= wmin;
        emax <= wmax;
        wcnt <= wcnt + 7'd1;                           // wraps: windows of 128
        if (step_now) begin
          step_up <= up_next;
          step_dn <= dn_next;
          e_fx    <= 32'sd0;
          wcnt    <= 7'd0;
          fup     <= 1'b0;
          fdn     <= 1'b0;
          same    <= 8'd0;
        end else begin
          fup <= up_next;
          fdn <= dn_next;
          if (win_end) same <= (up_next || dn_next) ? same + 8'd1 : 8'd0;
        end
      end
    end
  end

endmodule
