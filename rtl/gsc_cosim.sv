// gsc_cosim: gsc_ctrl for ngspice's d_cosim (Verilator). One input vector and one output
// vector, because Verilator reorders separate ports; in the d_cosim instance the first node
// listed of a vector is its most significant bit.
module gsc_cosim (
    input  logic [24:0] din,   // refo, rst_n, cmpq, div16, reg_we, reg_addr[3:0], reg_wdata[15:0]
    output logic [38:0] dout   // sel[2:0], code[6:0], gain[7:0], band[4:0], ofs[4:0], pgain[2:0],
                               // pump_en, fup, fdn, preset, ring_en, vreg_en, lock, lol
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;      // not brought out: the register port is written from SPICE
  /* verilator lint_on UNUSEDSIGNAL */
  logic [2:0]  sel, pgain;
  logic [6:0]  code;
  logic [7:0]  gain;
  logic [4:0]  band, ofs;
  logic        pump_en, fup, fdn, preset, ring_en, vreg_en, lock, lol;

  gsc_ctrl u_ctrl (
      .refo(din[24]), .rst_n(din[23]), .cmpq(din[22]), .div16(din[21]), .reg_we(din[20]),
      .reg_addr(din[19:16]), .reg_wdata(din[15:0]), .reg_rdata,
      .sel, .code, .gain, .band, .ofs, .pgain, .pump_en, .fup, .fdn, .preset, .ring_en,
      .vreg_en, .lock, .lol);

  assign dout = {sel, code, gain, band, ofs, pgain, pump_en, fup, fdn, preset, ring_en,
                 vreg_en, lock, lol};

endmodule
