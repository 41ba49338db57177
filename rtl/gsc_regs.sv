// gsc_regs: the register block of gsc_ctrl. 16-bit words, written on refo's falling edge
// when reg_we is high; read back combinationally on reg_rdata. Address 7 (STATUS) is
// read-only; addresses 8 to 15 read as zero and ignore writes.
//
//   0 N_INT     [7:0]   reset 12
//   1 N_FRAC    [15:0]  reset 13107        (N = 12 + 13107/65536 = 12.2)
//   2 CTRL      [0] enable [1] band_ovr [2] gain_ovr [3] ofs_ovr [4] open_loop [5] standby
//   3 BAND      [4:0]   reset 16
//   4 GAIN      [7:0]   reset 128
//   5 OFS       [4:0]   reset 16
//   6 START_OFS [3:0]   reset 0            (start-latency offset, for the wake sequence)
//   7 STATUS    {11'b0, state[2:0], lol, lock}   (state: gsc_seq's encoding)
module gsc_regs (
    input  logic        clk_n,      // refo: registers load on its falling edge
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    input  logic [15:0] status,     // read-only word at address 7
    output logic [7:0]  n_int,
    output logic [15:0] n_frac,
    output logic [5:0]  ctrl,
    output logic [4:0]  band,
    output logic [7:0]  gain,
    output logic [4:0]  ofs,
    output logic [3:0]  start_ofs
);

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      n_int     <= 8'd12;
      n_frac    <= 16'd13107;
      ctrl      <= 6'd0;
      band      <= 5'd16;
      gain      <= 8'd128;
      ofs       <= 5'd16;
      start_ofs <= 4'd0;
    end else if (we) begin
      case (addr)
        4'd0: n_int     <= wdata[7:0];
        4'd1: n_frac    <= wdata;
        4'd2: ctrl      <= wdata[5:0];
        4'd3: band      <= wdata[4:0];
        4'd4: gain      <= wdata[7:0];
        4'd5: ofs       <= wdata[4:0];
        4'd6: start_ofs <= wdata[3:0];
        default: ;                      // 7 is read-only; 8 to 15 are not mapped
      endcase
    end
  end

  always_comb begin
    case (addr)
      4'd0:    rdata = {8'd0, n_int};
      4'd1:    rdata = n_frac;
      4'd2:    rdata = {10'd0, ctrl};
      4'd3:    rdata = {11'd0, band};
      4'd4:    rdata = {8'd0, gain};
      4'd5:    rdata = {11'd0, ofs};
      4'd6:    rdata = {12'd0, start_ofs};
      4'd7:    rdata = status;
      default: rdata = 16'd0;
    endcase
  end

endmodule
