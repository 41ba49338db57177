// gsc_lockdet: lock and loss-of-lock detection (architecture; second review, case 2).
//
// Windows of M = 2^lock_win periods (lock_win 4..15, reset 10: 1024 periods, 4.1 us; the
// register refuses values below 4, and the block clamps them to 4 on its own) while active
// (RUN, loop closed, reference present). A window passes when all three hold:
//   quiet     the helper did not pump in it;
//   balanced  the comparator's ones count is within M/2 +- A: A = M/8 for M >= 128, and for
//             the short windows about three standard deviations of M random signs (sqrt(M)/2):
//             A = 6 of 16, 8 of 32, 12 of 64. M/8 is 1 sigma at M = 16, so a locked loop's
//             dithering signs would fail one short window in five; with these A a locked
//             loop fails about one in 500 (independent signs), and a loop held off its null
//             (every sign one side) still fails;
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
// Short windows (for the transistor loop bench, ~50 periods). Between D <= 0.5 count (every
// start phase passes) and D >= 2 (every one fails) the result depends on where the count's
// quantisation stands; worked out on the window's samples (floor of the VCO's phase in
// counts, M samples, every start phase) at N = 12.2, 3.05 GHz, VCO fast:
//   M = 16 (LOCK_WIN 4, 64 ns): every window passes up to df = 150 MHz (4.9 %, 49,000 ppm;
//            9.6 VCO cycles slipped in the window, 0.6 count); every one fails from 284 MHz
//            (18 cycles); VCO slow: 193 and 383 MHz. The harmonic lock at (N +- 1) * f_ref
//            (250 MHz, one VCO cycle a period) passes 40 to 60 % of the windows: at M = 16
//            the count cannot tell it from lock, and it is the helper (3 counts, within 256
//            periods) that drops lock again and raises lol.
//   M = 32 (LOCK_WIN 5, 128 ns): every window passes up to 92 MHz (3.0 %, 30,000 ppm; 11.8
//            cycles, 0.74 count); every one fails from 150 MHz (19 cycles); VCO slow: 82 and
//            127 MHz. The harmonic lock fails every window (a range of 1.9 counts or more).
//   (M = 128: 16 and 24 MHz; M = 1024: 2.0 and 2.5 MHz.)
// The testbench's [lockwin] case puts a stuck VCO 5 % inside the first bound and 5 % beyond
// the second, at M = 16 and 32.
// lock rises at the end of a passing window, and falls at the end of a failing one or at once
// when the helper is about to pump; lol rises when lock falls that way and falls when lock
// rises again. lock_rise re-centres the helper's count (gsc_ctrl) only when lol is low (the
// first lock since enable, or one with no loss before it; entering RUN re-centres the count
// on its own, after a wake or the reference's return): a short window that passes now and
// then between failing ones on a slipping VCO would otherwise reset the count again and
// again, and the helper would never see the slip (docs/notes/rtl-lockwin-short.md).
// A window ends when its count reaches M - 1 or beyond, so that LOCK_WIN lowered in the
// middle of a longer window ends it on the next fall (with ==, the 16-bit count would run on
// to its wrap, 65536 periods).
// Outside RUN: IDLE (clear) clears lock and lol; standby (hold) clears lock and keeps lol;
// the reference lost (lost) clears lock and raises lol.
// hold (gsc_pgcal measuring, review R12, and for SETTLE periods after each measurement, while
// the loop's slow pole still keeps the comparator on one side of the last step): the window
// stands still (count, ones, extremes, lock and lol kept), so that the calibration's phase
// steps neither pass nor fail a window; leaving RUN, the reference lost and the helper about
// to pump act as without it.
module gsc_lockdet (
    input  logic        clk_n,          // refo, falling edge
    input  logic        rst_n,
    input  logic        active,
    input  logic        clear,
    input  logic        lost,
    input  logic        hold,           // freeze the window (pump-gain calibration: gsc_pgcal.hold)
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
  logic [16:0] imb, bal_lim;

  assign lw      = (lock_win < 4'd4) ? 4'd4 : lock_win;
  assign m       = 16'd1 << lw;
  assign win_end = (wcnt >= m - 16'd1);                       // >=: LOCK_WIN lowered mid-window
  assign wmin    = (wcnt == 16'd0 || e_fx < emin) ? e_fx : emin;
  assign wmax    = (wcnt == 16'd0 || e_fx > emax) ? e_fx : emax;
  assign twice   = {ones + {15'd0, cmpq}, 1'b0};              // 2 * ones, this period included
  assign imb     = (twice > {1'b0, m}) ? twice - {1'b0, m} : {1'b0, m} - twice;
  assign bal_lim = (lw == 4'd4) ? 17'd12 :                    // 2 A: 6 of 16
                   (lw == 4'd5) ? 17'd16 :                    // 8 of 32
                   (lw == 4'd6) ? 17'd24 :                    // 12 of 64
                   {1'b0, m} >> 2;                            // M/8
  assign balanced = imb <= bal_lim;                           // |ones - M/2| <= A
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
