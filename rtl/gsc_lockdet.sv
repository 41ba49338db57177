// gsc_lockdet: lock and loss-of-lock detection (architecture; second review, case 2).
//
// Windows of M = 2^lock_win periods (lock_win 7..15, reset 10: 1024 periods, 4.1 us) while
// active (RUN, loop closed, reference present). A window passes when all three hold:
//   quiet     the helper did not pump in it;
//   balanced  the comparator's ones count is within M/2 +- M/8;
//   still     the count error e moved by at most one count: max(e) - min(e) <= 1.5 counts.
// The measured e is the true error less the count's quantisation u in [0, 1): a VCO on
// frequency shows a range below one count (plus its phase noise over a count boundary, so
// the test allows half a count more), while a VCO that moves e by D >= 2 counts in the window
// steps the measured e across at least two count boundaries, a range of two or more (at
// integer N as well, where u stands still). A VCO df off target moves e by df * M * 4 ns / 16
// counts a window: with M = 1024, every df >= 7.8 MHz fails `still`, while balanced signs
// and a quiet dead zone can both hold (case 2: a VCO slipping cycles 40 MHz off). Choose
// M >= 8e9 / df_pullin (M = 512 for a 20 MHz pull-in limit): then every error the detector
// cannot pull in fails the window. (A first cut took max - min <= 1 count: the quantisation
// alone spans up to one count, and lock fell in a locked loop; docs/notes/rtl-lock-still.md.)
// lock rises at the end of a passing window (lock_rise re-centres the helper's count), and
// falls at the end of a failing one or at once when the helper is about to pump; lol rises
// when lock falls that way and falls when lock rises again.
// Outside RUN: IDLE (clear) clears lock and lol; standby (hold) clears lock and keeps lol;
// the reference lost (lost) clears lock and raises lol.
// hold (gsc_pgcal measuring, review R12): the window stands still (count, ones, extremes,
// lock and lol kept), so that the calibration's phase steps neither pass nor fail a window;
// leaving RUN, the reference lost and the helper about to pump act as without it.
module gsc_lockdet (
    input  logic        clk_n,          // refo, falling edge
    input  logic        rst_n,
    input  logic        active,
    input  logic        clear,
    input  logic        lost,
    input  logic        hold,           // freeze the window (pump-gain calibration measuring)
    input  logic        cmpq,
    input  logic        pumping_next,   // the helper pumps after this fall
    input  logic signed [31:0] e_fx,    // the helper's count error E
    input  logic [3:0]  lock_win,
    output logic        lock,
    output logic        lol,
    output logic        lock_rise       // lock rises on this fall
);

  logic [3:0]  lw;
  logic [15:0] m, wcnt, ones;
  logic signed [31:0] emin, emax, wmin, wmax;
  logic        loud, win_end, balanced, still, pass;
  logic [16:0] twice;
  logic [16:0] imb;

  assign lw      = (lock_win < 4'd7) ? 4'd7 : lock_win;
  assign m       = 16'd1 << lw;
  assign win_end = (wcnt == m - 16'd1);
  assign wmin    = (wcnt == 16'd0 || e_fx < emin) ? e_fx : emin;
  assign wmax    = (wcnt == 16'd0 || e_fx > emax) ? e_fx : emax;
  assign twice   = {ones + {15'd0, cmpq}, 1'b0};              // 2 * ones, this period included
  assign imb     = (twice > {1'b0, m}) ? twice - {1'b0, m} : {1'b0, m} - twice;
  assign balanced = imb <= ({1'b0, m} >> 2);                  // |ones - M/2| <= M/8
  assign still   = (wmax - wmin) <= (32'sd3 <<< 19);         // 1.5 counts
  assign pass    = !loud && !pumping_next && balanced && still;
  assign lock_rise = active && !hold && !lock && win_end && pass;

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      lol  <= 1'b0;
      wcnt <= 16'd0;
      ones <= 16'd0;
      loud <= 1'b0;
      emin <= 32'sd0;
      emax <= 32'sd0;
    end else if (clear || lost || !active) begin
      if (clear)     lol <= 1'b0;
      else if (lost) lol <= 1'b1;
      lock <= 1'b0;
      wcnt <= 16'd0;
      ones <= 16'd0;
      loud <= 1'b0;
    end else if (lock && pumping_next) begin
      lock <= 1'b0;
      lol  <= 1'b1;
      wcnt <= 16'd0;
      ones <= 16'd0;
      loud <= 1'b0;
    end else if (hold) begin
      // the window stands still
    end else if (win_end) begin
      if (pass) begin
        lock <= 1'b1;
        lol  <= 1'b0;
      end else if (lock) begin
        lock <= 1'b0;
        lol  <= 1'b1;
      end
      wcnt <= 16'd0;
      ones <= 16'd0;
      loud <= 1'b0;
    end else begin
      wcnt <= wcnt + 16'd1;
      ones <= ones + {15'd0, cmpq};
      loud <= loud || pumping_next;
      emin <= wmin;
      emax <= wmax;
    end
  end

endmodule
