// gsc_helper: the frequency helper (design review R5; second review, case 4).
//
// Count error, on the full fraction (no rounding), in VCO cycles with a 16-bit fraction:
//     E(k+1) = E(k) + 16 * 65536 * dcount(k) - 65536 * N        (saturating, 32 bits signed)
// so e = E / 2^20 is the error in counts of 16 VCO cycles: it stays put when the VCO runs at
// N * f_ref and moves by df * 4 ns / 16 a period otherwise. E is re-centred (set to 0) on
// `recentre`: when lock rises, on entering RUN (after the ring starts, after a wake, and after
// the reference returns, once the synchroniser has refilled during blanking, case 4), on a
// band step and whenever the helper releases. While not active (helper off: standby,
// blanking, open loop, reference lost) E and the helper rest at 0.
//
// Dead zone with hysteresis, judged at the end of each 128-period window on the window's
// minimum and maximum of e (the count's quantisation sweeps e over one count inside a window,
// R5):
//   silent  -> engaged down (dn) when min(e) > +3;  engaged up (up) when max(e) < -3
//   engaged -> silent, E re-centred, when the first of these holds:
//     back      the near extreme is back inside the release level: dn min(e) <= +1,
//               up max(e) >= -1 (R5's hysteresis)
//     turned    the far extreme came back one count from the farthest since engaging
//               (far: max(e) for dn, min(e) for up): the VCO has passed its frequency
//     stalled   no new farthest extreme (a quarter count beyond the last, one step of the
//               window's extreme at integer N) for STALL_WIN windows in a row: the VCO is
//               within ~2 MHz of its frequency, and the detector has pulled in or can
// Charge per decision (docs/notes/helper-charge-per-decision.md). While engaged the helper
// pump (sscp, 5.3 uA while fup or fdn is high) runs for one period in every 128 >> rate of the
// window, rate 0..3: 1, 2, 4 or 8 periods a window, about 1, 2, 4 or 8 MHz of VCO frequency a
// window (21 fC a period on the filter's 11 pF, 1.9 mV, at 0.5 GHz/V), each step inside what
// the detector pulls in; at the most, 0.33 uA on average, above the pump offset's drag out
// of lock (0.27 uA at ss_hot) and half what the detector holds lock against (~0.65 uA), so
// that a detector that has pulled in keeps its lock while the stall is judged. Single
// periods are spread over the window so that no kick of the pump's proportional path (5.3 uA
// through R for 4 ns, 0.1 VCO cycle) adds to the next. rate starts at 0 on engaging and rises
// by one at the end of a window with a new farthest extreme once RATE_WIN windows have run
// at the rate (the helper is not winning). A whole window (5.3 uA for 512 ns, ~130 MHz) was a
// hundred times the detector's pull-in: the loop rang between the rails.
// pumping_next tells the lock detector that the helper is engaged after this fall (it pumps
// in this window), so lock can drop on the same edge.
//
// Band step: when the charge pumped one sign since engaging reaches hstep_win * 32 periods
// (0.68 pC a unit, 0.49 V on the filter at the reset value 8: past the whole tuning range),
// vtune is at that edge: step_up (up) or step_dn (dn) asks for the next band, and the helper
// starts again silent from a re-centred count. hstep_win = 0: no band step.
module gsc_helper (
    input  logic        clk_n,        // refo, falling edge
    input  logic        rst_n,
    input  logic        active,       // RUN, loop closed, reference present
    input  logic        recentre,
    input  logic [1:0]  dcount,
    input  logic [23:0] n_fx,         // N * 65536
    input  logic [7:0]  hstep_win,
    input  logic        band_ovr,     // no band step with the band overridden
    output logic        fup,          // the helper pump, one period at a time
    output logic        fdn,
    output logic        pumping_next,
    output logic        engaged,      // up or dn: engaged in this window, pulses or not
    output logic        step_up,      // one-period pulses
    output logic        step_dn,
    output logic signed [31:0] e_fx   // E
);

  localparam logic signed [32:0] E_ENGAGE  = 33'sd3 <<< 20;   // 3 counts
  localparam logic signed [32:0] E_RELEASE = 33'sd1 <<< 20;   // 1 count
  localparam logic signed [32:0] E_TURN    = 33'sd1 <<< 20;   // 1 count back from the far end
  localparam logic signed [32:0] E_FURTHER = 33'sd1 <<< 18;   // a quarter count: one step of
                                                              // the window's extreme at integer N
  localparam logic signed [31:0] E_POS_MAX = 32'sh7fffffff;
  localparam logic signed [31:0] E_NEG_MAX = 32'sh80000000;
  localparam logic [2:0]  STALL_WIN = 3'd4;   // windows without a new far extreme: release
  localparam logic [2:0]  RATE_WIN  = 3'd4;   // windows at one rate before the next
  localparam logic [1:0]  RATE_MAX  = 2'd3;   // 8 periods a window

  logic [6:0]  wcnt;
  logic signed [31:0] emin, emax, wmin, wmax, efar;
  logic signed [32:0] sum, far_next, wmin_x, wmax_x, efar_x;
  logic signed [31:0] e_next;
  logic        up, dn;                // engaged
  logic [1:0]  rate;
  logic [2:0]  nrate, nstill;         // windows at this rate; in a row without a new far extreme
  logic [12:0] npump;                 // periods pumped one sign since engaging
  logic        up_next, dn_next, win_end, step_now, further, back, turned, stalled, let_go;
  logic        eng_dn, eng_up;
  logic [6:0]  wnext, slot_mask;
  logic [1:0]  rate_next;

  assign sum = {e_fx[31], e_fx} + $signed({11'd0, dcount, 20'd0})
               - $signed({9'd0, n_fx});
  assign e_next = (sum > $signed({1'b0, E_POS_MAX})) ? E_POS_MAX :
                  (sum < $signed({1'b1, E_NEG_MAX})) ? E_NEG_MAX : sum[31:0];

  // this period's sample included
  assign wmin    = (wcnt == 7'd0 || e_next < emin) ? e_next : emin;
  assign wmax    = (wcnt == 7'd0 || e_next > emax) ? e_next : emax;
  assign win_end = (wcnt == 7'd127);

  // the window's far extreme against the farthest so far (33 bits: no overflow at the rails)
  assign wmin_x   = $signed({wmin[31], wmin});
  assign wmax_x   = $signed({wmax[31], wmax});
  assign efar_x   = $signed({efar[31], efar});
  assign eng_dn   = wmin_x > E_ENGAGE;
  assign eng_up   = wmax_x < -E_ENGAGE;
  assign far_next = dn ? wmax_x : wmin_x;
  assign further  = dn ? far_next >= efar_x + E_FURTHER : far_next <= efar_x - E_FURTHER;
  assign back     = dn ? wmin_x <= E_RELEASE : wmax_x >= -E_RELEASE;
  assign turned   = dn ? far_next < efar_x - E_TURN : far_next > efar_x + E_TURN;
  assign stalled  = !further && nstill + 3'd1 >= STALL_WIN;
  assign let_go   = back || turned || stalled;

  always_comb begin
    up_next   = up;
    dn_next   = dn;
    rate_next = rate;
    if (win_end) begin
      if (!up && !dn) begin
        dn_next   = eng_dn;
        up_next   = eng_up;
        rate_next = 2'd0;
      end else if (let_go) begin
        up_next = 1'b0;
        dn_next = 1'b0;
      end else if (further && nrate + 3'd1 >= RATE_WIN && rate != RATE_MAX) begin
        rate_next = rate + 2'd1;
      end
    end
  end

  // the pump runs in the periods whose count within the window is a multiple of 128 >> rate
  assign wnext     = wcnt + 7'd1;
  assign slot_mask = 7'h7f >> rate_next;
  assign step_now  = win_end && (up || dn) && (up_next || dn_next) && !band_ovr
                     && hstep_win != 8'd0 && npump >= {hstep_win, 5'd0};
  assign pumping_next = active && !step_now && (up_next || dn_next);
  assign engaged      = up || dn;

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      e_fx    <= 32'sd0;
      emin    <= 32'sd0;
      emax    <= 32'sd0;
      efar    <= 32'sd0;
      wcnt    <= 7'd0;
      up      <= 1'b0;
      dn      <= 1'b0;
      fup     <= 1'b0;
      fdn     <= 1'b0;
      rate    <= 2'd0;
      nrate    <= 3'd0;
      nstill  <= 3'd0;
      npump   <= 13'd0;
      step_up <= 1'b0;
      step_dn <= 1'b0;
    end else begin
      step_up <= 1'b0;
      step_dn <= 1'b0;
      if (!active || recentre || step_now) begin
        step_up <= step_now && up;
        step_dn <= step_now && dn;
        e_fx   <= 32'sd0;
        wcnt   <= 7'd0;
        up     <= 1'b0;
        dn     <= 1'b0;
        fup    <= 1'b0;
        fdn    <= 1'b0;
        rate   <= 2'd0;
        nrate   <= 3'd0;
        nstill <= 3'd0;
        npump  <= 13'd0;
      end else begin
        e_fx <= e_next;
        emin <= wmin;
        emax <= wmax;
        wcnt <= wnext;                                 // wraps: windows of 128
        up   <= up_next;
        dn   <= dn_next;
        rate <= rate_next;
        fup  <= up_next && (wnext & slot_mask) == 7'd0;
        fdn  <= dn_next && (wnext & slot_mask) == 7'd0;
        if (fup || fdn) npump <= npump + 13'd1;
        if (win_end) begin
          if (!up && !dn) begin                        // engaging (or staying silent)
            efar   <= dn_next ? wmax : wmin;
            nrate  <= 3'd0;
            nstill <= 3'd0;
            npump  <= 13'd0;
          end else if (!up_next && !dn_next) begin     // released: re-centred
            e_fx   <= 32'sd0;
            nrate  <= 3'd0;
            nstill <= 3'd0;
            npump  <= 13'd0;
          end else begin
            if (rate_next != rate)          nrate <= 3'd0;
            else if (nrate + 3'd1 < RATE_WIN) nrate <= nrate + 3'd1;
            if (further) begin
              efar   <= far_next[31:0];
              nstill <= 3'd0;
            end else begin
              nstill <= nstill + 3'd1;
            end
          end
        end
      end
    end
  end

endmodule
