// gsc_pgcal: the pump-gain calibration (design review R12). The loop gain Kpd*R*Kvco spreads
// 3.6x over the corners; the pump takes a 3-bit code pgain (a higher code, more gm: a
// thermometer of degeneration branches in blocks/sscp.sp, 1.13 to 1.32x a code over the
// corners). This block sets the code after lock from the loop's own response to a phase
// step, timed by the comparator's signs (docs/notes/pump-gain-calibration.md).
//
// Method. The loop is type II with its zero at about a fifth of its crossover: after a phase
// step D the error decays and crosses zero after t0 ~ 2.15 / (2 pi LG) (LG the loop gain in
// Hz/rad; ~10 reference periods at tt, ~25 at ss_hot, ~7 at ff_cold), then stays on the
// other side for a long while (the slow pole). A slower loop keeps the comparator on the
// step's side longer. A measurement is M = 16 steps of W = 32 periods: step i sets the
// phase offset poff (1 for even i, 0 for odd i), which gsc_accum adds as 1/16 VCO cycle to the
// psi it rounds into sel and code, so the steps alternate +D and -D (D = 1/16 cycle, ~20 ps
// at 3 GHz) and the measurement ends with poff = 0 where it began. For each step the first
// decision made with the new offset is the reference sign s0, and the score counts, over the
// W decisions from that one on (s0 included), how many equal s0:
//     S = sum over the M steps (16..512)
// Pipeline (t = the measurement's period count, 0 on the fall that starts it):
//     fall t       poff changes (this block's flip-flop)
//     fall t+1     gsc_accum loads sel and code with the offset
//     rise         the sampler decides on the new offset; cmpq by +1 ns
//     fall t+2     gsc_ctrl captures it in cmpq_q
//     fall t+3     this block reads cmpq_q (its counter then still shows t+2)
// so the reads of step i are those on the falls whose count reads 32 i + 2 .. 32 i + 33, the
// first one s0; the next step toggles poff at 32 (i + 1), at once, and its first decision is
// read on the fall after the previous step's last. The last read is at count 513.
// Decision: S > HI (PG_HI): the loop is slow, code + 1; S < LO (PG_LO): fast, code - 1; else
// done. After a change the block waits SETTLE periods and measures again. It stops (done)
// when the score is within [LO, HI], when the code would leave 0..7 (done, rail flag; the
// code stays at the rail), or when the direction reverses (done on the code just measured:
// the step over the window was wider than the window).
// Start: once after each CTRL.enable, when the loop runs (loop_on), lock is high and the
// frequency helper is not engaged, and has been so for START_WAIT consecutive periods (the
// LMS converges in that time). While waiting, measuring or settling, any period without those
// three returns it to the start of the wait with the code kept (standby, the reference lost,
// the helper engaging, lock falling: the measurement is not used). Not with pgain_ovr: the
// code is the PGAIN register's. While measuring (busy) gsc_ctrl holds the LMS, the offset
// loop and the lock detector's window, so that the steps move none of them. The lock window
// stays held (hold) for SETTLE periods more after each measurement, in SETTLE_ST or once
// done: after the last step the loop's slow pole keeps the comparator on one side for tens
// of periods, which a short lock window (16 or 32 periods, LOCK_WIN 4 or 5) would read as
// unbalanced, dropping lock and raising lol.
// Loads: CTRL.enable low (clear) resets the block to the start of the wait with the code from
// PGAIN, done and rail low; CTRL.pgain_ovr or a write to PGAIN (load) reloads the code from
// PGAIN (the written word itself on the write's fall) and, unless done, returns to the start
// of the wait.
module gsc_pgcal (
    input  logic       clk_n,        // refo, falling edge
    input  logic       rst_n,
    input  logic       clear,        // CTRL.enable low
    input  logic       load,         // CTRL.pgain_ovr, or a write to PGAIN this fall
    input  logic [2:0] pg_reg,       // PGAIN (the written word on a write's fall)
    input  logic       ok,           // loop_on, lock, helper not engaged
    input  logic       cmpq,         // cmpq_q: the decision captured on the last fall
    input  logic [8:0] pg_lo,
    input  logic [8:0] pg_hi,
    output logic [2:0] pgain,
    output logic       poff,         // phase offset to gsc_accum: 1/16 VCO cycle
    output logic       busy,         // measuring
    output logic       hold,         // measuring, or within SETTLE periods after a measurement
    output logic       done,
    output logic       rail
);

  localparam logic [11:0] START_WAIT = 12'd4095;   // 4096 periods, counted from 0
  localparam logic [11:0] SETTLE     = 12'd255;    // 256 periods
  localparam logic [9:0]  T_STEPS    = 10'd512;    // M * W
  localparam logic [9:0]  T_LAST     = 10'd513;    // the count at the last read

  typedef enum logic [1:0] {WAIT, MEAS, SETTLE_ST, DONE} st_t;
  st_t         state;
  logic [11:0] cnt;               // WAIT and SETTLE: periods
  logic [9:0]  t, t_next;         // MEAS: periods since the first step; 0..513
  logic [4:0]  pos;               // the read's place in its step, (t - 2) mod 32
  logic [9:0]  score, score_next; // S (kept after the decision, for inspection)
  logic        s0;                // this step's reference sign
  logic        up_last, dn_last;  // the last change of code
  logic        want_up, want_dn;

  assign t_next = t + 10'd1;
  assign pos    = t[4:0] - 5'd2;
  always_comb begin
    score_next = score;
    if (t >= 10'd2) begin
      if (pos == 5'd0)  score_next = score + 10'd1;                 // s0 itself
      else if (cmpq == s0) score_next = score + 10'd1;
    end
  end
  assign want_up = score_next > {1'b0, pg_hi};
  assign want_dn = !want_up && score_next < {1'b0, pg_lo};
  assign busy    = state == MEAS;
  assign hold    = busy || state == SETTLE_ST || (state == DONE && cnt != SETTLE);

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      state   <= WAIT;
      cnt     <= 12'd0;
      t       <= 10'd0;
      score   <= 10'd0;
      s0      <= 1'b0;
      pgain   <= 3'd4;
      poff    <= 1'b0;
      done    <= 1'b0;
      rail    <= 1'b0;
      up_last <= 1'b0;
      dn_last <= 1'b0;
    end else if (clear) begin
      state   <= WAIT;
      cnt     <= 12'd0;
      pgain   <= pg_reg;
      poff    <= 1'b0;
      done    <= 1'b0;
      rail    <= 1'b0;
      up_last <= 1'b0;
      dn_last <= 1'b0;
    end else if (load) begin
      if (state != DONE) begin
        state <= WAIT;
        cnt   <= 12'd0;
      end
      pgain   <= pg_reg;
      poff    <= 1'b0;
      up_last <= 1'b0;
      dn_last <= 1'b0;
    end else if (!ok && state != DONE) begin
      state <= WAIT;                  // not running, not locked, or helped: start again
      cnt   <= 12'd0;
      poff  <= 1'b0;
    end else begin
      case (state)
        WAIT, SETTLE_ST: begin
          if (cnt == (state == WAIT ? START_WAIT : SETTLE)) begin
            state <= MEAS;
            cnt   <= 12'd0;
            t     <= 10'd0;
            score <= 10'd0;
            poff  <= 1'b1;            // step 0: +D
          end else begin
            cnt <= cnt + 12'd1;
          end
        end
        MEAS: begin
          t     <= t_next;
          poff  <= (t_next < T_STEPS) && !t_next[5];
          score <= score_next;
          if (t >= 10'd2 && pos == 5'd0) s0 <= cmpq;
          if (t == T_LAST) begin
            poff <= 1'b0;
            if (want_up && !dn_last && pgain != 3'd7) begin
              pgain   <= pgain + 3'd1;
              up_last <= 1'b1;
              state   <= SETTLE_ST;
            end else if (want_dn && !up_last && pgain != 3'd0) begin
              pgain   <= pgain - 3'd1;
              dn_last <= 1'b1;
              state   <= SETTLE_ST;
            end else begin
              state <= DONE;          // within [LO, HI], reversed, or at a rail
              done  <= 1'b1;
              rail  <= (want_up && !dn_last && pgain == 3'd7)
                       || (want_dn && !up_last && pgain == 3'd0);
            end
          end
        end
        default: if (cnt != SETTLE) cnt <= cnt + 12'd1;   // DONE, until CTRL.enable falls:
                                                          // the lock window's hold runs out
      endcase
    end
  end

endmodule
