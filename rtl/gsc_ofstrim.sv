// gsc_ofstrim: the comparator's offset loop (design review R13).
//
// Drives the comparator's ones-density to 50 %, so that the LMS sign carries the DTC gain
// error and lock detection sees balanced signs, not a static offset. Each period while
// enabled:
//     acc += cmpq ? +1 : -1;   acc >= +ofs_cnt: ofs + 1, acc = 0;   acc <= -ofs_cnt: ofs - 1
// Too many ones raises the code: blocks/cmp.sp raises its threshold by one step a code.
// ofs saturates at 0 and 31 (rail flags it in STATUS): where the pump's null lies beyond the
// trim's reach (review R13), the loop stops at that rail, never wraps, and lock detection's
// balanced test fails where STATUS shows why. Enabled by gsc_ctrl in RUN with the loop closed,
// the reference present and no helper pulse (en); loaded from the OFS register while `load`
// is high (CTRL.ofs_ovr, CTRL.enable low, or a write to OFS), so it starts from the register's
// value; otherwise held (standby, reference lost).
module gsc_ofstrim (
    input  logic       clk_n,          // refo, falling edge
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] ofs_reg,
    input  logic       en,
    input  logic       cmpq,
    input  logic [7:0] ofs_cnt,
    output logic [4:0] ofs,
    output logic       rail
);

  logic signed [9:0] acc, acc_next, thr;
  logic [4:0]        ofs_next;
  logic              up, dn;

  assign thr      = (ofs_cnt == 8'd0) ? 10'sd1 : $signed({2'd0, ofs_cnt});
  assign acc_next = cmpq ? acc + 10'sd1 : acc - 10'sd1;
  assign up       = acc_next >= thr;
  assign dn       = acc_next <= -thr;

  always_comb begin
    ofs_next = ofs;
    if (load)                         ofs_next = ofs_reg;
    else if (en && up && ofs != 5'd31) ofs_next = ofs + 5'd1;
    else if (en && dn && ofs != 5'd0)  ofs_next = ofs - 5'd1;
  end

  // rail is a flip-flop beside ofs, so that STATUS's read path carries no compare
  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      ofs  <= 5'd16;
      rail <= 1'b0;
      acc  <= 10'sd0;
    end else begin
      ofs  <= ofs_next;
      rail <= (ofs_next == 5'd0) || (ofs_next == 5'd31);
      if (load || (en && (up || dn))) acc <= 10'sd0;
      else if (en)                    acc <= acc_next;
    end
  end

endmodule
