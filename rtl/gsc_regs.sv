// gsc_regs: the register block of gsc_ctrl. 16-bit words, written on refo's falling edge
// when reg_we is high. Read back through a flip-flop: on each fall rdata loads the word at
// addr, so a read returns on the fall after addr is set, one reference period late at most
// (docs/notes/rtl-rdata-mux-timing.md: the 14-word mux after the registers missed the output
// window; now it sits between two falls). STATUS is read as it stood just before that fall.
// Address 7 (STATUS) is read-only; every other address is a register.
//
//   0 N_INT     [7:0]   reset 12
//   1 N_FRAC    [15:0]  reset 13107        (N = 12 + 13107/65536 = 12.2)
//   2 CTRL      [0] enable [1] band_ovr [2] gain_ovr [3] ofs_ovr [4] open_loop [5] standby
//               [6] pgain_ovr (the pump-gain code is PGAIN's, no calibration)
//   3 BAND      [4:0]   reset 16           (the band with band_ovr)
//   4 GAIN      [7:0]   reset 128          (the DTC gain with gain_ovr; the LMS starts here)
//   5 OFS       [4:0]   reset 16           (the offset trim with ofs_ovr; the loop starts here)
//   6 START_OFS [3:0]   reset 0            (ring start lag on wake, 1/16 VCO cycle a step)
//   7 STATUS    read-only, see below
//   8 PGAIN     [2:0]   reset 4            (pump-gain code, review R12: the calibration
//                                           starts here; the code with pgain_ovr; a write
//                                           reloads the code)
//   9 VREG_WAIT [15:0]  reset 512          (periods from vreg_en to the ring's start, R17:
//                                           the regulator and, from power-on, the ring's
//                                           reference settle within it, benches/poweron.py)
//  10 LOCK_WIN  [3:0]   reset 10           (lock window M = 2^LOCK_WIN periods, 4..15; a
//                                           value below 4 is refused. The window passes a
//                                           VCO off by up to 150 MHz at 3.05 GHz (4.9 %,
//                                           9.6 cycles slipped in it) at M = 16 and fails
//                                           every one from 284 MHz; at M = 32 up to 92 MHz
//                                           (3.0 %, 11.8 cycles), failing from 150 MHz; at
//                                           M = 16 a harmonic lock (N +- 1) can pass:
//                                           gsc_lockdet's header)
//  11 LMS_CNT   [7:0]   reset 32           (accumulated LMS signs a gain step; 0 acts as 1)
//  12 OFS_CNT   [7:0]   reset 64           (accumulated comparator signs an offset step)
//  13 HSTEP_WIN [7:0]   reset 8            (units of 32 helper-pumped periods of one sign
//                                           before a band step; 0: no band step)
//  14 PG_LAG    [3:0] L1 reset 8, [7:4] L2 reset 12 (word 200): the pump-gain calibration's
//                                           two blocks of four lags after each step, L1..L1+3
//                                           (fewer than half agree: code - 1) and L2..L2+3
//                                           (more than half: code + 1); a lag above 12 is
//                                           refused (its block would pass the step's last
//                                           read, lag 15). gsc_pgcal;
//                                           docs/notes/pump-gain-calibration.md
//  15 PG_DB     [7:0]   reset 0            (the calibration's dead band around half, counts of
//                                           the 512 decisions a block)
//
// STATUS: [0] lock [1] lol [4:2] state (gsc_seq's encoding) [5] helper engaged (pumping
// this window, between its pulses too)
// [6] wr_refused (a write was refused, below) [7] band found (search done) [8] reference lost (watchdog)
// [9] DTC gain at a rail (0 or 255) [10] offset trim at a rail (0 or 31) [13:11] the
// pump-gain code in use [14] pump-gain calibration done [15] it ended at a rail (the code
// would have left 0..7).
//
// Refused writes. A write is taken only when its word fits its register: no bit set above
// the register's field (N_INT [7:0], CTRL [6:0], BAND [4:0], GAIN [7:0], OFS [4:0], START_OFS
// [3:0], PGAIN [2:0], LOCK_WIN [3:0], LMS_CNT, OFS_CNT, HSTEP_WIN, PG_LAG and PG_DB [7:0];
// N_FRAC and VREG_WAIT take all 16 bits), LOCK_WIN not below 4, neither lag of PG_LAG above
// 12, and N in range
// (below). A refused write changes nothing (no register, and no reload of the LMS, the offset
// loop or the pump-gain code) and sets STATUS.wr_refused, a sticky flag that remembers the
// register refused last (N_INT and N_FRAC count as one, N); the next accepted write to that
// register clears it (and reset). Accepted writes to other registers leave it set; a write to
// 7 (STATUS) is neither taken nor refused.
//
// N range. N = N_INT + N_FRAC/65536 must stay within 9.6 to 14.4, rounded inward to the
// 16-bit fraction: 629146 <= 65536*N <= 943718. N is two registers, so each write is judged
// on its own against the other register's CURRENT value: a write to N_INT is taken when
// {wdata[7:0], N_FRAC} is in range, a write to N_FRAC when {N_INT, wdata} is. Every N in
// range is reachable in at most three writes: write N_FRAC first when N_INT stays or moves
// up, N_INT first when it moves down, and where either order leaves the range (from 14.4 to
// 9.6, say) go through N_INT = 12 first.
module gsc_regs (
    input  logic        clk_n,      // refo: registers load on its falling edge
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    input  logic [15:0] status,     // read-only word at address 7 (wr_refused is put in here)
    output logic [7:0]  n_int,
    output logic [15:0] n_frac,
    output logic [6:0]  ctrl,
    output logic [4:0]  band,
    output logic [7:0]  gain,
    output logic [4:0]  ofs,
    output logic [3:0]  start_ofs,
    output logic [2:0]  pgain,
    output logic [15:0] vreg_wait,
    output logic [3:0]  lock_win,
    output logic [7:0]  lms_cnt,
    output logic [7:0]  ofs_cnt,
    output logic [7:0]  hstep_win,
    output logic [3:0]  pg_l1,      // PG_LAG[3:0]
    output logic [3:0]  pg_l2,      // PG_LAG[7:4]
    output logic [7:0]  pg_db,      // PG_DB
    output logic        wr_refused, // sticky: a write was refused (STATUS[6])
    output logic        wr_gain,    // an accepted write to GAIN this fall (the LMS reloads)
    output logic        wr_ofs,     // an accepted write to OFS this fall (the offset loop reloads)
    output logic        wr_pgain    // an accepted write to PGAIN this fall (the calibration reloads)
);

  localparam logic [23:0] N_MIN = 24'd629146;   // ceil(9.6 * 65536)
  localparam logic [23:0] N_MAX = 24'd943718;   // floor(14.4 * 65536)

  logic [23:0] n_cand;
  logic [15:0] field;               // the bits the register at addr takes
  logic [3:0]  reg_id, ref_id;      // the register written (N_FRAC counted as N_INT); refused last
  logic        n_reg, n_ok, fits, take, refuse;

  assign n_reg   = (addr == 4'd0 || addr == 4'd1);
  assign n_cand  = (addr == 4'd0) ? {wdata[7:0], n_frac} : {n_int, wdata};
  assign n_ok    = (n_cand >= N_MIN) && (n_cand <= N_MAX);
  always_comb
    case (addr)
      4'd0, 4'd4, 4'd11, 4'd12, 4'd13,
      4'd14, 4'd15:                    field = 16'h00ff;
      4'd2:                            field = 16'h007f;
      4'd3, 4'd5:                      field = 16'h001f;
      4'd6, 4'd10:                     field = 16'h000f;
      4'd8:                            field = 16'h0007;
      default:                         field = 16'hffff;   // N_FRAC, VREG_WAIT (and 7)
    endcase
  assign fits    = (wdata & ~field) == 16'd0 && (addr != 4'd10 || wdata[3:2] != 2'b00)
                   && (addr != 4'd14 || (wdata[3:0] <= 4'd12 && wdata[7:4] <= 4'd12))
                   && (!n_reg || n_ok);
  assign take    = we && addr != 4'd7 && fits;
  assign refuse  = we && addr != 4'd7 && !fits;
  assign reg_id  = (addr == 4'd1) ? 4'd0 : addr;
  assign wr_gain = take && addr == 4'd4;
  assign wr_ofs  = take && addr == 4'd5;
  assign wr_pgain = take && addr == 4'd8;

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      n_int     <= 8'd12;
      n_frac    <= 16'd13107;
      ctrl      <= 7'd0;
      band      <= 5'd16;
      gain      <= 8'd128;
      ofs       <= 5'd16;
      start_ofs <= 4'd0;
      pgain     <= 3'd4;
      vreg_wait <= 16'd512;
      lock_win  <= 4'd10;
      lms_cnt   <= 8'd32;
      ofs_cnt   <= 8'd64;
      hstep_win <= 8'd8;
      pg_l1     <= 4'd8;
      pg_l2     <= 4'd12;
      pg_db     <= 8'd0;
      wr_refused <= 1'b0;
      ref_id    <= 4'd0;
    end else begin
      if (refuse) begin
        wr_refused <= 1'b1;
        ref_id     <= reg_id;
      end else if (take && reg_id == ref_id) begin
        wr_refused <= 1'b0;
      end
      if (take) begin
        case (addr)
          4'd0: n_int     <= wdata[7:0];
          4'd1: n_frac    <= wdata;
          4'd2: ctrl      <= wdata[6:0];
          4'd3: band      <= wdata[4:0];
          4'd4: gain      <= wdata[7:0];
          4'd5: ofs       <= wdata[4:0];
          4'd6: start_ofs <= wdata[3:0];
          4'd8: pgain     <= wdata[2:0];
          4'd9: vreg_wait <= wdata;
          4'd10: lock_win <= wdata[3:0];
          4'd11: lms_cnt  <= wdata[7:0];
          4'd12: ofs_cnt  <= wdata[7:0];
          4'd13: hstep_win <= wdata[7:0];
          4'd14: {pg_l2, pg_l1} <= wdata[7:0];
          4'd15: pg_db    <= wdata[7:0];
          default: ;                      // 7 is read-only (never taken)
        endcase
      end
    end
  end

  // The read mux, between two falls.
  logic [15:0] rword;
  always_comb begin
    case (addr)
      4'd0:    rword = {8'd0, n_int};
      4'd1:    rword = n_frac;
      4'd2:    rword = {9'd0, ctrl};
      4'd3:    rword = {11'd0, band};
      4'd4:    rword = {8'd0, gain};
      4'd5:    rword = {11'd0, ofs};
      4'd6:    rword = {12'd0, start_ofs};
      4'd7:    rword = status;
      4'd8:    rword = {13'd0, pgain};
      4'd9:    rword = vreg_wait;
      4'd10:   rword = {12'd0, lock_win};
      4'd11:   rword = {8'd0, lms_cnt};
      4'd12:   rword = {8'd0, ofs_cnt};
      4'd13:   rword = {8'd0, hstep_win};
      4'd14:   rword = {8'd0, pg_l2, pg_l1};
      default: rword = {8'd0, pg_db};   // 15
    endcase
  end

  // The read-back register: no reset, so that in reset it still loads the words (their reset
  // values) and adds no load to rst_n; from the first fall on it holds a defined word.
  always_ff @(negedge clk_n)
    rdata <= rword;

endmodule
