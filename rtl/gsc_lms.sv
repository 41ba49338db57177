// gsc_lms: sign-sign LMS on the DTC gain (design review R1, R10).
//
// If the DTC's full scale exceeds one phase step, the sample lands late by an amount that
// grows with code, so the comparator says "late" (cmpq = 1, vsp > vsn) more often at high
// codes. Each period while enabled, with the code that set the DTC for the sample cmpq
// decided (gsc_ctrl registers the pair: cmpq and the code output before that fall's update):
//     s = sign(cmp) * sign(code - 64)        (cmp = +1 for cmpq = 1, -1 for cmpq = 0; s = 0
//                                             at code = 64)
//     acc += s;  acc >= +lms_cnt: gain - 1, acc = 0;  acc <= -lms_cnt: gain + 1, acc = 0
// so the gain is lowered on sign(cmp) * sign(code - 64) > 0 (R1's sign) and steps only on an
// accumulated sign count (R10); gain saturates at 0 and 255 (rail flags it in STATUS).
// Enabled in RUN with lock high, the loop closed, the reference present and N fractional (at
// integer N the code stands still and carries no gain information). The gain is loaded from
// the GAIN register while `load` is high (CTRL.gain_ovr, CTRL.enable low, or a write to GAIN),
// so the LMS starts from the register's value; otherwise it is held.
module gsc_lms (
    input  logic       clk_n,          // refo, falling edge
    input  logic       rst_n,
    input  logic       load,
    input  logic [7:0] gain_reg,
    input  logic       en,
    input  logic       cmpq,
    input  logic [6:0] code,
    input  logic [7:0] lms_cnt,
    output logic [7:0] gain,
    output logic       rail
);

  logic signed [9:0] acc, acc_next, thr;
  logic              hi, lo;
  logic [7:0]        gain_next;

  assign thr = (lms_cnt == 8'd0) ? 10'sd1 : $signed({2'd0, lms_cnt});
  always_comb begin
    acc_next = acc;
    if (code > 7'd64)      acc_next = cmpq ? acc + 10'sd1 : acc - 10'sd1;
    else if (code < 7'd64) acc_next = cmpq ? acc - 10'sd1 : acc + 10'sd1;
  end
  assign hi   = acc_next >= thr;
  assign lo   = acc_next <= -thr;

  always_comb begin
    gain_next = gain;
    if (load)                        gain_next = gain_reg;
    else if (en && hi && gain != 8'd0)   gain_next = gain - 8'd1;
    else if (en && lo && gain != 8'd255) gain_next = gain + 8'd1;
  end

  // rail is a flip-flop beside gain, so that STATUS's read path carries no compare
  // (docs/notes/rtl-status-rail-timing.md)
  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      gain <= 8'd128;
      rail <= 1'b0;
      acc  <= 10'sd0;
    end else begin
      gain <= gain_next;
      rail <= (gain_next == 8'd0) || (gain_next == 8'd255);
      if (load || (en && (hi || lo))) acc <= 10'sd0;
      else if (en)                    acc <= acc_next;
    end
  end

endmodule
