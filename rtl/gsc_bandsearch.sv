// gsc_bandsearch: the ring's band (design review R8).
//
// The working band is loaded from the BAND register while `load` is high (CTRL.band_ovr,
// or CTRL.enable low), found by the search while `run` is high (the sequencer's SEARCH
// state, vtune preset to mid), and stepped by one on the helper's request afterwards.
//
// Search. Each measurement sets a trial band, lets 8 periods pass (the ring settles on its
// new capacitors, the count synchroniser refills), then counts div16 edges over a window of
// W = 2^w periods and compares with the expected count, on the full fraction:
//     err = 16 * count - W * N          (VCO cycles, 16-bit fraction: (count << 20) - (N << w))
// err > 0: the trial band is fast at mid vtune.
//  1. Binary over 5 bits, MSB first: trial = result | bit; keep the bit unless err > 0.
//     W = 64 for the first three decisions (one count is 62.5 MHz), 1024 for the last two
//     (3.9 MHz).
//  2. The nearer band: measure the result (W = 1024) and its neighbour on the target's side
//     (above when err < 0); take the neighbour when its |err| is smaller and, while the
//     neighbour was also short of the target, go on one band further (at most 4 steps). A
//     coarse decision that went the wrong way near its trial band (the target within one
//     count of it) ends the binary search a band or two off on that side; this step walks it
//     back to the band nearest the target.
// done rises when the search ends and stays high while run is high; run low restarts it.
// About 3300 periods (13 us) with one neighbour.
module gsc_bandsearch (
    input  logic        clk_n,      // refo, falling edge
    input  logic        rst_n,
    input  logic        load,       // band follows band_reg
    input  logic [4:0]  band_reg,
    input  logic        run,        // search (sequencer in SEARCH)
    input  logic        step_up,    // helper: vtune at its top, one band up
    input  logic        step_dn,    // helper: vtune at its bottom, one band down
    input  logic [1:0]  dcount,     // div16 edges in the last period
    input  logic [23:0] n_fx,       // N * 65536
    output logic [4:0]  band,
    output logic        done
);

  localparam int SETTLE = 8;
  localparam int MAX_WALK = 4;

  typedef enum logic [1:0] {SETTLING, MEASURING, FINISHED} phase_t;

  phase_t      phase;
  logic        walking;           // in step 2
  logic [2:0]  bitn;              // step 1: the bit being decided (4 .. 0)
  logic [4:0]  result;            // step 1: bits decided so far; step 2: best band so far
  logic [10:0] tcnt;              // periods in this settle or window
  logic [11:0] count;             // div16 edges in this window
  logic signed [35:0] err_best;   // step 2: err of `result`
  logic        have_best;         // step 2: err_best is measured
  logic [2:0]  walks;
  logic [3:0]  wlog;              // log2 of this window
  logic        fresh;             // run just rose: set the first trial band

  logic signed [35:0] err_now;
  logic signed [35:0] abs_now, abs_best;
  logic               win_end;
  logic [5:0]         nb;         // neighbour candidate, 6 bits to see 32 and -1
  logic [11:0]        count_next;

  assign count_next = count + {10'd0, dcount};
  assign err_now  = $signed({4'd0, count_next, 20'd0}) - $signed({12'd0, n_fx} << wlog);
  assign abs_now  = err_now[35] ? -err_now : err_now;
  assign abs_best = err_best[35] ? -err_best : err_best;
  assign win_end  = (phase == MEASURING) && (tcnt == (11'd1 << wlog) - 11'd1);
  assign nb       = {1'b0, result} + (err_now[35] ? 6'd1 : 6'h3f);   // +1 below, -1 above

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      band      <= 5'd16;
      done      <= 1'b0;
      phase     <= SETTLING;
      walking   <= 1'b0;
      bitn      <= 3'd4;
      result    <= 5'd0;
      tcnt      <= 11'd0;
      count     <= 12'd0;
      err_best  <= 36'sd0;
      have_best <= 1'b0;
      walks     <= 3'd0;
      wlog      <= 4'd6;
      fresh     <= 1'b1;
    end else if (load) begin
      band  <= band_reg;
      done  <= 1'b0;
      phase <= SETTLING;
      fresh <= 1'b1;
    end else if (!run) begin            // ready to start; the band stays (kept or stepped)
      done      <= 1'b0;
      phase     <= SETTLING;
      walking   <= 1'b0;
      bitn      <= 3'd4;
      result    <= 5'd0;
      tcnt      <= 11'd0;
      count     <= 12'd0;
      have_best <= 1'b0;
      walks     <= 3'd0;
      wlog      <= 4'd6;
      fresh     <= 1'b1;
      if (step_up && band != 5'd31) band <= band + 5'd1;
      else if (step_dn && band != 5'd0) band <= band - 5'd1;
    end else if (fresh) begin           // first search period: the first trial band
      fresh <= 1'b0;
      band  <= 5'd16;
    end else begin
      case (phase)
        SETTLING: begin
          if (tcnt == 11'(SETTLE - 1)) begin
            phase <= MEASURING;
            tcnt  <= 11'd0;
            count <= 12'd0;
          end else tcnt <= tcnt + 11'd1;
        end
        MEASURING: begin
          count <= count_next;
          tcnt  <= tcnt + 11'd1;
          if (win_end) begin
            tcnt  <= 11'd0;
            phase <= SETTLING;
            if (!walking) begin
              // step 1: decide bit bitn of the trial band
              if (!err_now[35] && err_now != 36'sd0) result <= band & ~(5'd1 << bitn);
              else result <= band;
              if (bitn == 3'd0) begin
                walking <= 1'b1;
                wlog    <= 4'd10;
                band    <= (!err_now[35] && err_now != 36'sd0) ? (band & ~5'd1) : band;
              end else begin
                bitn <= bitn - 3'd1;
                wlog <= (bitn > 3'd2) ? 4'd6 : 4'd10;   // bits 4, 3, 2 at 64; 1, 0 at 1024
                band <= ((!err_now[35] && err_now != 36'sd0) ? (band & ~(5'd1 << bitn)) : band)
                        | (5'd1 << (bitn - 3'd1));
              end
            end else if (!have_best) begin
              // step 2, first window: the binary result itself
              have_best <= 1'b1;
              err_best  <= err_now;
              if (nb[5]) begin                          // no neighbour on that side
                phase <= FINISHED;
                done  <= 1'b1;
              end else band <= nb[4:0];
            end else begin
              // step 2: a neighbour was measured
              if (abs_now < abs_best) begin
                result   <= band;
                err_best <= err_now;
                if (err_now[35] == err_best[35] && walks != 3'(MAX_WALK - 1)
                    && !({1'b0, band} + (err_now[35] ? 6'd1 : 6'h3f) > 6'd31)) begin
                  walks <= walks + 3'd1;
                  band  <= band + (err_now[35] ? 5'd1 : 5'h1f);
                end else begin
                  phase <= FINISHED;
                  done  <= 1'b1;
                end
              end else begin
                band  <= result;
                phase <= FINISHED;
                done  <= 1'b1;
              end
            end
          end
        end
        default: ;                                      // FINISHED: band holds
      endcase
    end
  end

endmodule
