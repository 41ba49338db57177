// tb_gsc_ctrl: self-checking testbench of gsc_ctrl (and of its d_cosim wrapper gsc_cosim).
// Runs under Verilator (--binary --timing) and Icarus (-g2012); counts failed checks and
// ends with "tb_failures = N" after "tb_done".
//
// Checks:
//  1. Accumulator against an ideal VCO (design review R1). The VCO gains exactly
//     N = N_INT + N_FRAC/65536 cycles a reference period; the sampled phase
//         frac(k*N + code/1024 - sel/8)
//     must stay constant within one code (1/1024 cycle) for 20,000 periods, for N_INT in
//     {9, 12, 14} and a = N_FRAC/65536 in {0.2, 0.125, 0.5, 1/65536, 1 - 1/65536, frac(9.6),
//     frac(14.4)}. phi is kept modulo 1 in a double: every term is a multiple of 2^-16, so
//     the arithmetic is exact. Also the (sel, code) sequence at a = 0.2 and integer N.
//  2. Register block: reset values, write and read back, read-only STATUS, unmapped
//     addresses, no write without reg_we, asynchronous reset, band/gain/ofs outputs.
//  3. Sequencer: vreg_en one period after CTRL.enable is written, ring_en 4 periods later,
//     pump blanked 8 periods after ring_en, open_loop (pump off, preset on), standby (ring and
//     pump off, vreg on, every code kept, resumes from the kept accumulator with 8 blanked
//     periods), disable (back to idle, psi = 0).
//  4. Always: outputs move only while refo is low (they update on its falling edge, R2), and
//     the wrapper's dout equals gsc_ctrl's outputs bit for bit.
`timescale 1ns / 1ps
module tb_gsc_ctrl;

  // ---- stimulus and the two designs under test
  logic        refo = 1'b0, rst_n = 1'b1, cmpq = 1'b0, div16 = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [2:0]  sel;
  logic [6:0]  code;
  logic [7:0]  gain;
  logic [4:0]  band, ofs;
  logic        pump_en, fup, fdn, preset, ring_en, vreg_en, lock, lol;
  logic [35:0] dout;

  gsc_ctrl dut (.*);
  gsc_cosim wrap (.din({refo, rst_n, cmpq, div16, reg_we, reg_addr, reg_wdata}), .dout);

  always #2 refo = ~refo;                                // 250 MHz, falls at 4k+4 ns

  int failures = 0;
  int checks = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL t=%0t ns: %s", $time, what);
    end
  endfunction

  // ---- 4. always-on checks
  always @(sel, code, gain, band, ofs, pump_en, fup, fdn, preset, ring_en, vreg_en, lock, lol)
    if (rst_n && refo) check(1'b0, "an output moved while refo was high");

  always @(posedge refo)
    check(dout === {sel, code, gain, band, ofs, pump_en, fup, fdn, preset, ring_en, vreg_en,
                   lock, lol}, $sformatf("wrapper dout %h differs from gsc_ctrl", dout));

  // ---- register port: drive on the rising edge, the write lands on the fall between
  localparam logic [3:0] A_NINT = 0, A_NFRAC = 1, A_CTRL = 2, A_BAND = 3, A_GAIN = 4,
                         A_OFS = 5, A_START = 6, A_STATUS = 7;
  localparam logic [15:0] C_EN = 16'h1, C_BANDOVR = 16'h2, C_GAINOVR = 16'h4,
                          C_OFSOVR = 16'h8, C_OPEN = 16'h10, C_STBY = 16'h20;
  localparam logic [2:0] S_IDLE = 0, S_VREG = 1, S_BLANK = 2, S_RUN = 3, S_STBY = 4;

  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    @(posedge refo);
    reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(posedge refo);                                     // written on the fall between
    reg_we = 1'b0; reg_wdata = 16'hdead; reg_addr = A_STATUS;
    #0.1;
  endtask

  logic [15:0] r;                                        // the last word read

  task automatic rd(input logic [3:0] a);                // reads are combinational
    reg_addr = a;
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

  // ---- 1. the accumulator against an ideal VCO
  real worst_dev = 0.0;                                  // largest |sampled phase|, cycles

  function automatic real wrap_half(input real x);      // into [-0.5, 0.5)
    return x - $floor(x + 0.5);
  endfunction

  task automatic vco_case(input int nint, input int nfrac, input int n_periods);
    real n_mod, phi, s, s0, dev, dev_max;
    int bad;
    reset();
    wr(A_NINT, 16'(nint));
    wr(A_NFRAC, 16'(nfrac));
    wr(A_CTRL, C_EN | C_OPEN);                           // open loop: the ideal VCO needs no pump
    @(posedge ring_en);                                  // the ring starts on this fall
    n_mod = real'(nfrac) / 65536.0;                      // N mod 1; k*N_INT adds whole cycles
    phi = 0.0;                                           // VCO phase at the k-th sampling edge
    bad = 0;
    dev_max = 0.0;
    for (int k = 0; k < n_periods; k++) begin
      @(posedge refo);                                   // sampling edge k
      s = phi + real'(code) / 1024.0 - real'(sel) / 8.0;
      s = s - $floor(s);
      if (k == 0) s0 = s;
      dev = wrap_half(s - s0);
      if (dev < 0) dev = -dev;
      if (dev > dev_max) dev_max = dev;
      if (dev > 1.0 / 1024.0) bad++;
      dev = wrap_half(s);                                // against psi = 0: half a code
      if (dev < 0) dev = -dev;
      if (dev > worst_dev) worst_dev = dev;
      if (dev > 0.5 / 1024.0) bad++;
      phi = phi + n_mod;
      phi = phi - $floor(phi);
    end
    check(bad == 0, $sformatf("N = %0d + %0d/65536: sampled phase moved by up to %f code in %0d periods",
                              nint, nfrac, dev_max * 1024.0, n_periods));
    $display("vco N_INT=%0d N_FRAC=%0d periods=%0d: sampled phase within %f code", nint, nfrac,
             n_periods, dev_max * 1024.0);
  endtask

  task automatic test_accumulator();
    int fracs[7] = '{13107, 8192, 32768, 1, 65535, 39322, 26214};
    int nints[3] = '{9, 12, 14};
    logic [2:0] es[6] = '{0, 2, 4, 5, 7, 0};
    logic [6:0] ec[6] = '{0, 51, 102, 26, 77, 0};
    // the review's sequence at a = 0.2 (N = 12.2 from reset), from psi = 0
    reset();
    wr(A_CTRL, C_EN);
    @(posedge ring_en);
    for (int k = 0; k < 6; k++) begin
      @(posedge refo);
      check(sel == es[k] && code == ec[k],
            $sformatf("a = 0.2 step %0d: (sel, code) = (%0d, %0d), want (%0d, %0d)", k, sel,
                      code, es[k], ec[k]));
    end
    // integer N holds sel and code still
    reset();
    wr(A_NFRAC, 16'd0);
    wr(A_CTRL, C_EN);
    @(posedge ring_en);
    for (int k = 0; k < 200; k++) begin
      @(posedge refo);
      check(sel == 0 && code == 0, "integer N: sel or code moved");
    end
    // the ideal VCO
    foreach (nints[i])
      foreach (fracs[j])
        vco_case(nints[i], fracs[j], 20000);
  endtask

  // ---- 2. registers
  task automatic test_registers();
    logic [15:0] want[8] = '{16'd12, 16'd13107, 16'd0, 16'd16, 16'd128, 16'd16, 16'd0, 16'd0};
    logic [15:0] mask[8] = '{16'h00ff, 16'hffff, 16'h003f, 16'h001f, 16'h00ff, 16'h001f,
                             16'h000f, 16'h0000};
    logic [15:0] pat;
    reset();
    for (int a = 0; a < 16; a++) begin
      rd(4'(a));
      check(r == (a < 8 ? want[a] : 16'd0), $sformatf("reset value at %0d: %h", a, r));
    end
    check(band == 16 && gain == 128 && ofs == 16, "band/gain/ofs outputs at reset");
    check(!vreg_en && !ring_en && !pump_en && !preset && !fup && !fdn && !lock && !lol,
          "control outputs at reset");
    // write and read back two patterns (CTRL left out: it starts the sequencer)
    for (int p = 0; p < 2; p++) begin
      pat = p == 0 ? 16'ha5c3 : 16'h5a3c;
      for (int a = 0; a < 7; a++) begin
        if (a == int'(A_CTRL)) continue;
        wr(4'(a), pat);
        rd(4'(a));
        check(r == (pat & mask[a]), $sformatf("read back at %0d: %h, want %h", a, r,
                                              pat & mask[a]));
      end
      check(band == pat[4:0] && gain == pat[7:0] && ofs == pat[4:0],
            "band/gain/ofs outputs do not follow their registers");
    end
    // CTRL read back with the sequencer off (enable = 0)
    wr(A_CTRL, C_BANDOVR | C_GAINOVR | C_OFSOVR | C_STBY | 16'hff00);
    rd(A_CTRL);
    check(r == (C_BANDOVR | C_GAINOVR | C_OFSOVR | C_STBY), "CTRL read back");
    periods(3);
    rd(A_STATUS);
    check(!vreg_en && r == 0, "sequencer left idle without enable");
    wr(A_CTRL, 16'd0);
    // STATUS is read-only; 8 to 15 are not mapped and change nothing
    wr(A_STATUS, 16'hffff);
    rd(A_STATUS);
    check(r == 0, "STATUS took a write");
    for (int a = 8; a < 16; a++) begin
      wr(4'(a), 16'hffff);
      rd(4'(a));
      check(r == 0, $sformatf("unmapped %0d reads %h", a, r));
    end
    check(dut.u_regs.n_int == 8'h3c && dut.u_regs.n_frac == 16'h5a3c && band == 5'h1c &&
          gain == 8'h3c && ofs == 5'h1c && dut.u_regs.start_ofs == 4'hc,
          "an unmapped write changed a register");
    // no write without reg_we, across several falls
    @(posedge refo);
    reg_addr = A_GAIN; reg_wdata = 16'h0011;
    periods(3);
    reg_addr = A_STATUS;
    rd(A_GAIN);
    check(r == 16'h003c, "GAIN changed without reg_we");
    // asynchronous reset: takes effect between edges
    @(posedge refo);
    #0.5 rst_n = 1'b0;
    rd(A_NFRAC);
    check(r == 16'd13107 && gain == 128 && band == 16, "reset did not act at once");
    @(posedge refo);
    rst_n = 1'b1;
  endtask

  // ---- 3. sequencer
  // STATUS through the port: reg_addr rests on STATUS between accesses
  function automatic bit status_is(input logic [15:0] w);
    return reg_addr == A_STATUS && reg_rdata == w;
  endfunction

  // periods from now (a rising edge) until an output is high at a rising edge; -1 after
  // limit periods
  typedef enum int {VREG_EN, RING_EN, PUMP_EN} out_t;
  function automatic logic out_of(input out_t o);
    case (o)
      VREG_EN: return vreg_en;
      RING_EN: return ring_en;
      default: return pump_en;
    endcase
  endfunction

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
    // closed-loop start: vreg_en, ring_en 4 periods later, pump 8 periods after ring_en
    reset();
    check(status_is({11'd0, S_IDLE, 2'b00}), "STATUS not idle after reset");
    wr(A_CTRL, C_EN);                                     // written on the fall just passed
    wait_high(VREG_EN, 20, t_vreg);
    check(t_vreg == 1, $sformatf("vreg_en %0d periods after the write, want 1", t_vreg));
    check(status_is({11'd0, S_VREG, 2'b00}), "STATUS not VREG");
    wait_high(RING_EN, 20, t_ring);
    check(t_ring == 4, $sformatf("ring_en %0d periods after vreg_en, want 4", t_ring));
    check(!pump_en && status_is({11'd0, S_BLANK, 2'b00}), "not blanking after ring start");
    wait_high(PUMP_EN, 20, t_pump);
    check(t_pump == 8, $sformatf("pump_en %0d periods after ring_en, want 8", t_pump));
    check(status_is({11'd0, S_RUN, 2'b00}) && vreg_en && ring_en && !preset,
          "not running");
    periods(37);
    // standby: ring and pump off, vreg on, every code kept
    @(posedge refo);
    reg_we = 1'b1; reg_addr = A_CTRL; reg_wdata = C_EN | C_STBY;
    @(negedge refo);                                      // written here; seq acts next fall
    #0.1 reg_we = 1'b0; reg_addr = A_STATUS;
    @(negedge refo);
    #0.1;
    psi_kept = dut.u_accum.psi;
    s_kept = sel; c_kept = code;
    check(!ring_en && !pump_en && vreg_en && status_is({11'd0, S_STBY, 2'b00}),
          "standby: ring_en/pump_en/vreg_en/STATUS");
    check(out_q(sel, code) == model_q(psi_kept), "standby: codes differ from the kept psi");
    for (int k = 0; k < 100; k++) begin
      @(posedge refo);
      check(sel == s_kept && code == c_kept && gain == 128 && band == 16 && ofs == 16 &&
            dut.u_accum.psi == psi_kept && !ring_en && !pump_en,
            "standby: a code moved or the ring/pump came on");
    end
    // wake: the ring restarts, the pump is blanked 8 periods, the accumulator goes on
    wr(A_CTRL, C_EN);
    wait_high(RING_EN, 20, n);
    check(n == 1, $sformatf("wake: ring_en %0d periods after the write, want 1", n));
    check(out_q(sel, code) == model_q(psi_kept), "wake: codes moved before the ring ran");
    @(posedge refo);
    check(out_q(sel, code) == model_q(psi_kept - 16'd13107),
          "wake: the accumulator did not resume from the kept psi");
    wait_high(PUMP_EN, 20, n);
    check(n == 7, $sformatf("wake: pump_en %0d periods after ring_en, want 8", n + 1));
    // disable: back to idle, psi cleared
    wr(A_CTRL, 16'd0);
    periods(1);
    check(!vreg_en && !ring_en && !pump_en && sel == 0 && code == 0 &&
          status_is({11'd0, S_IDLE, 2'b00}), "disable: not back to idle with psi = 0");

    // open loop: pump never on, preset on; leaving open loop turns the pump on next fall
    reset();
    wr(A_CTRL, C_EN | C_OPEN);
    periods(1);
    check(preset, "open loop: preset low");
    for (int k = 0; k < 40; k++) begin
      @(posedge refo);
      check(!pump_en, "open loop: pump_en rose");
    end
    check(ring_en && status_is({11'd0, S_RUN, 2'b00}), "open loop: ring not running");
    wr(A_CTRL, C_EN);
    periods(1);
    check(pump_en && !preset, "closing the loop: pump_en/preset");

    // standby asked while vreg settles: the ring never starts; leaving it starts the ring
    // with 8 blanked periods
    reset();
    wr(A_CTRL, C_EN | C_STBY);
    for (int k = 0; k < 12; k++) begin
      @(posedge refo);
      check(!ring_en && !pump_en, "standby from start: ring or pump on");
    end
    check(vreg_en && status_is({11'd0, S_STBY, 2'b00}), "standby from start: state");
    wr(A_CTRL, C_EN);
    wait_high(RING_EN, 20, n);
    check(n == 1, "standby from start: ring_en late");
    // standby during the blanking
    periods(3);
    wr(A_CTRL, C_EN | C_STBY);
    periods(1);
    check(!ring_en && !pump_en && status_is({11'd0, S_STBY, 2'b00}),
          "standby in blanking: state");
    wr(A_CTRL, C_EN);
    wait_high(PUMP_EN, 20, n);
    check(n == 9, $sformatf("standby in blanking: pump_en %0d periods after the wake write, want 1 + 8", n));
  endtask

  // ---- run
  initial begin
    realtime t0;
    test_registers();
    test_sequencer();
    test_accumulator();
    $display("vco: worst |sampled phase| = %f code (rounding allows 0.5)", worst_dev * 1024.0);
    $display("tb_done");
    $display("tb_checks = %0d", checks);
    $display("tb_failures = %0d", failures);
    $finish;
  end

endmodule
