// gsc_pgcal: the pump-gain calibration (design review R12; its estimator redone for R21). The
// loop gain Kpd*R*Kvco spreads 3.6x over the corners; the pump takes a 3-bit code pgain (a
// higher code, more gm: a thermometer of degeneration branches in blocks/sscp.sp, 1.13 to
// 1.32x a code over the corners). This block sets the code after lock, and again after a band
// step, from the sign of the loop's error at fixed lags after small phase steps
// (docs/notes/pump-gain-calibration.md).
//
// Steps. A measurement is M = 128 steps of W = 16 periods. Step i sets the phase offset poff
// (1 for even i, 0 for odd i); gsc_accum adds D = 8 ps to the sampling edge while poff is high
// (D * fref * N cycles, from the N registers, so the step is the same time at N = 9.6 to
// 14.4), so the steps alternate +D and -D and the measurement ends with poff = 0 where it
// began. 8 ps lies inside the detector's linear range at every corner (about 21 ps at tt).
// Estimator. After a step of sign s the type-II loop's error e(L) (L: the lag in reference
// periods, 0 at the first sample on the new offset) starts at s*D, crosses zero at t0 and
// stays below for tens of periods (an undershoot of 0.6 to 1 ps at D = 8 ps); t0 ~ 120 / bw
// (bw the closed-loop -3 dB bandwidth in MHz, from model/budget.py's loop with W = 16
// alternation). The comparator reads sign(e(L) + n), n the sampled noise, so
//     P(decision at lag L = s) > 1/2  exactly when  E[s e(L)] > 0  (t0 > L)
// for any noise that is symmetric about the comparator's trip point: noise pulls the
// probability towards 1/2 and never across it. The block counts, over the M steps, the
// decisions equal to the step's sign in two blocks of K = 4 lags:
//     A = #{ i, L in L1 .. L1+3 : cmpq = s_i }      B = #{ i, L in L2 .. L2+3 : cmpq = s_i }
// each out of M K = 512 (HALF = 256), and decides
//     A < HALF - DB   (the error has crossed within block A: the loop is fast)   code - 1
//     B > HALF + DB   (still on the step's side in block B: the loop is slow)     code + 1
//     both, or neither                                                           done
// A block, not one lag: a loop far too fast (t0 of 3 or 4 periods, above ~30 MHz) rings out
// its undershoot by lag 8, and a single late lag then reads a tie; four lags from L1 keep its
// undershoot in view. The decision point of a block sits inside its four lags whatever the
// noise (with every lag of a block beyond t0 every term is below 1/2), so noise moves the
// codes the block stops on by less than its width, never past it. The +D and -D steps come in
// equal numbers, so a comparator offset cancels to first order. L1 = 8, L2 = 12, DB = 0
// (PG_LAG, PG_DB): t0 in about 9.5 .. 13.5 periods, bw about 8 to 15 MHz (t0 * bw = 110 to
// 140 MHz periods). M = 128, not 64: the sampled noise is correlated from period to period
// (at ss_cold 0.93 at one period, 0.71 at four, 0.40 at eight: a block's four lags are
// nearly one sample), so a block's decisions are fewer independent ones than their count;
// with M = 64 and L1 = 7 or 8 the model bench's noisy runs ended 1 or 2 seeds of 20 at tt on
// code 3 (17.7 MHz). A monte carlo of this rule on budget.py's loop with 2 ps rms of white
// noise at the sampler, 20 seeds a corner from codes 0 and 4, settled every run within 8.48
// to 13.52 MHz (build/lag/pg/pgmap.py 128 8 12 0 20 16 0,4,7 4, 2026-12-22 02:03; from code
// 7, 4 of 20 stayed at 7 at tt, 42.5 MHz, and 4 of 20 at ff_cold, 75.4 MHz). In the model
// bench with its noise (SIGNOFF_CORNER=<c> python benches/model.py --rundir build/lag/<c>
// --reuse at tt, ss_hot, ss_cold and ff_cold, 20 seeds a corner, 2026-12-22 01:58 to 01:59)
// every seed ended within 9.8 to 14.8 MHz by the Kvco of the band and vtune it locked on; the
// bench's summary, which takes one band's Kvco for all, counts 2 of 20 at ss_cold outside
// (docs/notes/pump-gain-calibration.md). DB = 0: a tie decides either way with equal odds
// and moves the code by one across a block, which the window between the blocks (a ratio of
// ~1.6 in t0) takes, and the reversal stop ends any ping-pong; a dead band
// of a few counts costs the fast side its power (the undershoot reads p ~ 0.4 at best).
// Pipeline (t = the measurement's period count, 0 on the fall that starts it):
//     fall t       poff changes (this block's flip-flop)
//     fall t+1     gsc_accum loads sel and code with the offset
//     rise         the sampler decides on the new offset; cmpq by +1 ns
//     fall t+2     gsc_ctrl captures it in cmpq_q
//     fall t+3     this block reads cmpq_q (its counter then still shows t+2)
// so the read at count t is of step i = (t - 2) / 16 at lag (t - 2) mod 16; the next step
// toggles poff at 16 (i + 1), and its lag 0 is read on the fall after the previous step's lag
// 15. The last read is at count 2049; a measurement takes 2050 periods (8.2 us).
// Walk: after a change the block waits SETTLE periods and measures again. It stops (done)
// when neither or both blocks decide, when the code would leave 0..7 (done, rail flag; the
// code stays at the rail), or when the direction reverses (done on the code just measured).
// Start: after each CTRL.enable, and again after each band step (band_step: the band changed,
// a BAND write under band_ovr, the helper's step or a new search result) or a move of vtune
// (vt_move: review R20's monitor, not built; gsc_ctrl ties it low), when the loop runs
// (loop_on), lock is high and the frequency helper is not engaged, and has been so for
// START_WAIT consecutive periods (the LMS converges in that time). A rerun starts from the
// code in use, not from PGAIN, with done and rail cleared. While waiting, measuring or
// settling, any period without those three returns it to the start of the wait with the code
// kept (standby, the reference lost, the helper engaging, lock falling: the measurement is not
// used). No periodic rerun: each run moves the sampling phase for 8 us or more. Not with
// pgain_ovr: the code is the PGAIN register's. While measuring (busy) gsc_ctrl holds the LMS,
// the offset loop and the lock detector's window, so that the steps move none of them. The
// lock window stays held (hold) for SETTLE periods more after each measurement, in SETTLE_ST
// or once done: after the last step the loop's slow pole keeps the comparator on one side for
// tens of periods, which a short lock window (16 or 32 periods) would read as unbalanced.
// Loads: CTRL.enable low (clear) resets the block to the start of the wait with the code from
// PGAIN, done and rail low; CTRL.pgain_ovr or a write to PGAIN (load) reloads the code from
// PGAIN (the written word itself on the write's fall) and, unless done, returns to the start
// of the wait. clear before load before a rerun.
module gsc_pgcal (
    input  logic       clk_n,        // refo, falling edge
    input  logic       rst_n,
    input  logic       clear,        // CTRL.enable low
    input  logic       load,         // CTRL.pgain_ovr, or a write to PGAIN this fall
    input  logic [2:0] pg_reg,       // PGAIN (the written word on a write's fall)
    input  logic       band_step,    // the band changed on the last fall: calibrate again
    input  logic       vt_move,      // vtune moved (R20's monitor, not built; tied low)
    input  logic       ok,           // loop_on, lock, helper not engaged
    input  logic       cmpq,         // cmpq_q: the decision captured on the last fall
    input  logic [3:0] pg_l1,        // block A's first lag, 0..12
    input  logic [3:0] pg_l2,        // block B's first lag, 0..12
    input  logic [7:0] pg_db,        // dead band, counts of 512
    output logic [2:0] pgain,
    output logic       poff,         // phase offset to gsc_accum: D = 8 ps
    output logic       busy,         // measuring
    output logic       hold,         // measuring, or within SETTLE periods after a measurement
    output logic       done,
    output logic       rail
);

  localparam logic [11:0] START_WAIT = 12'd4095;   // 4096 periods, counted from 0
  localparam logic [11:0] SETTLE     = 12'd255;    // 256 periods
  localparam logic [11:0] T_STEPS    = 12'd2048;   // M * W
  localparam logic [11:0] T_LAST     = 12'd2049;   // the count at the last read
  localparam logic [10:0] HALF       = 11'd256;    // M * K / 2

  typedef enum logic [1:0] {WAIT, MEAS, SETTLE_ST, DONE} st_t;
  st_t         state;
  logic [11:0] cnt;               // WAIT and SETTLE: periods
  logic [11:0] t, t_next;         // MEAS: periods since the first step; 0..2049
  logic [4:0]  rd;                // (t - 2) mod 32: the step's parity rd[4], the lag rd[3:0]
  logic [3:0]  lag;
  logic        reading, agree, in_a, in_b;
  logic [4:0]  da, db_;           // lag - L1, lag - L2 (5 bits: negative shows in bit 4)
  logic [9:0]  cnt_a, cnt_b, cnt_a_next, cnt_b_next;   // A and B (kept after the decision)
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0]  score;             // A, read by the model's trace (model/gsc_model.sv)
  /* verilator lint_on UNUSEDSIGNAL */
  logic        up_last, dn_last;  // the last change of code
  logic        fast, slow, want_up, want_dn;

  assign t_next  = t + 12'd1;
  assign rd      = t[4:0] - 5'd2;
  assign lag     = rd[3:0];
  assign reading = t >= 12'd2;
  assign agree   = cmpq == !rd[4];                  // even steps +D: the decision reads 1
  assign da      = {1'b0, lag} - {1'b0, pg_l1};
  assign db_     = {1'b0, lag} - {1'b0, pg_l2};
  assign in_a    = da < 5'd4;                       // L1 <= lag <= L1 + 3
  assign in_b    = db_ < 5'd4;
  assign cnt_a_next = cnt_a + {9'd0, reading && in_a && agree};
  assign cnt_b_next = cnt_b + {9'd0, reading && in_b && agree};
  assign fast    = {1'b0, cnt_a_next} + {3'b0, pg_db} < HALF;
  assign slow    = {1'b0, cnt_b_next} > HALF + {3'b0, pg_db};
  assign want_up = slow && !fast;
  assign want_dn = fast && !slow;
  assign score   = cnt_a;
  assign busy    = state == MEAS;
  assign hold    = busy || state == SETTLE_ST || (state == DONE && cnt != SETTLE);

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      state   <= WAIT;
      cnt     <= 12'd0;
      t       <= 12'd0;
      cnt_a   <= 10'd0;
      cnt_b   <= 10'd0;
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
    end else if (band_step || vt_move) begin
      state   <= WAIT;                // calibrate again, from the code in use
      cnt     <= 12'd0;
      poff    <= 1'b0;
      done    <= 1'b0;
      rail    <= 1'b0;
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
            t     <= 12'd0;
            cnt_a <= 10'd0;
            cnt_b <= 10'd0;
            poff  <= 1'b1;            // step 0: +D
          end else begin
            cnt <= cnt + 12'd1;
          end
        end
        MEAS: begin
          t     <= t_next;
          poff  <= (t_next < T_STEPS) && !t_next[4];
          cnt_a <= cnt_a_next;
          cnt_b <= cnt_b_next;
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
              state <= DONE;          // neither or both, reversed, or at a rail
              done  <= 1'b1;
              rail  <= (want_up && !dn_last && pgain == 3'd7)
                       || (want_dn && !up_last && pgain == 3'd0);
            end
          end
        end
        default: if (cnt != SETTLE) cnt <= cnt + 12'd1;   // DONE, until CTRL.enable falls
                                                          // or a rerun: the lock window's
                                                          // hold runs out
      endcase
    end
  end

endmodule
