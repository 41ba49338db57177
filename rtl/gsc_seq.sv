// gsc_seq: the start-up sequencer. Every output is a flip-flop that changes on refo's
// falling edge; wake and run_entry are this fall's transitions, for blocks that act on the
// same edge.
//
//   IDLE    everything off; waits for CTRL.enable (gsc_ctrl holds the accumulator at psi = 0
//           and reloads band, gain and trim from their registers while CTRL.enable is low)
//   VREG    vreg_en = 1; the ring waits VREG_WAIT periods (reset 512, 2.05 us: the slowest
//           benched regulator settling is 1.3 us, review R17; from power-on the ring's bias,
//           its reference started by the ring's start-up device, is within 0.5 mV of its
//           steady value 0.83 to 1.73 us after vreg_en, benches/poweron.py)
//   SEARCH  ring_en = 1, preset = 1 (vtune at mid), pump off: the band search (R8). Skipped
//           with CTRL.band_ovr, and once a band has been found
//   BLANK   ring_en = 1, pump blanked for 16 periods (R5), in which gsc_phacq brings the
//           sampled phase to the accumulator's by six sign decisions on falls 4 .. 14 (the
//           last one reaches sel and code two falls before the pump)
//   RUN     pump_en = 1 unless CTRL.open_loop; helper, lock detection, LMS and offset loop run
//           (gsc_ctrl); entering RUN re-centres the helper's count error
//   STBY    CTRL.standby: pump tri-stated, helper off, ring held (ring_en = 0), vreg_en stays
//           (vreg on its dummy load); band, gain, trim and accumulator kept. Leaving it (wake)
//           restarts the ring through BLANK, or through SEARCH when no band was found yet
//   LOST    the watchdog lost the reference (R9): pump tri-stated, helper, LMS and trim off,
//           the ring runs on. When the reference returns: BLANK (the count synchroniser
//           refills during the 16 periods), then RUN with the count re-centred (case 4)
//
// CTRL.enable low returns to IDLE from any state. preset is high in SEARCH (and in LOST when
// no band was found yet) and whenever CTRL.open_loop is set (bench mode: pump off, vtune at
// mid).
module gsc_seq (
    input  logic        clk_n,       // refo: updates on its falling edge
    input  logic        rst_n,
    input  logic        enable,
    input  logic        open_loop,
    input  logic        standby,
    input  logic        band_ovr,
    input  logic        lost,        // reference lost (watchdog), refo domain
    input  logic        search_done,
    input  logic [15:0] vreg_wait,
    output logic [2:0]  state,
    output logic        band_found,
    output logic        vreg_en,
    output logic        ring_en,
    output logic        pump_en,
    output logic        preset,
    output logic        wake,        // STBY -> BLANK on this fall
    output logic        run_entry    // BLANK -> RUN on this fall
);

  localparam logic [2:0] IDLE = 3'd0, VREG = 3'd1, BLANK = 3'd2, RUN = 3'd3, STBY = 3'd4,
                         SEARCH = 3'd5, LOST = 3'd6;
  localparam int BLANK_PERIODS = 16;  // pump blanked while the ring starts (R5) and its phase
                                      // is acquired (gsc_phacq: decisions on falls 4 .. 14)

  logic [2:0]  next;
  logic [15:0] cnt, cnt_next;
  logic        found_next;
  logic        have_band;

  assign have_band = band_found || band_ovr;

  always_comb begin
    next       = state;
    cnt_next   = 16'd0;
    found_next = band_found;
    if (!enable) begin
      next       = IDLE;
      found_next = 1'b0;
    end else begin
      case (state)
        IDLE:   next = VREG;
        VREG:   if (cnt + 16'd1 >= vreg_wait) next = standby ? STBY : (have_band ? BLANK : SEARCH);
                else cnt_next = cnt + 16'd1;
        SEARCH: if (lost) next = LOST;
                else if (standby) next = STBY;
                else if (search_done || band_ovr) begin
                  next = BLANK;
                  found_next = found_next | search_done;
                end
        BLANK:  if (lost) next = LOST;
                else if (standby) next = STBY;
                else if (cnt == 16'(BLANK_PERIODS - 1)) next = RUN;
                else cnt_next = cnt + 16'd1;
        RUN:    if (lost) next = LOST;
                else if (standby) next = STBY;
        STBY:   if (!standby) next = have_band ? BLANK : SEARCH;
        LOST:   if (!lost) next = have_band ? BLANK : SEARCH;
        default: next = IDLE;
      endcase
    end
  end

  assign wake      = (state == STBY) && (next == BLANK);
  assign run_entry = (state == BLANK) && (next == RUN);

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      cnt        <= 16'd0;
      band_found <= 1'b0;
      vreg_en    <= 1'b0;
      ring_en    <= 1'b0;
      pump_en    <= 1'b0;
      preset     <= 1'b0;
    end else begin
      state      <= next;
      cnt        <= cnt_next;
      band_found <= found_next;
      vreg_en    <= (next != IDLE);
      ring_en    <= (next == SEARCH) || (next == BLANK) || (next == RUN) || (next == LOST);
      pump_en    <= (next == RUN) && !open_loop;
      preset     <= open_loop || (next == SEARCH) || (next == LOST && !have_band);
    end
  end

endmodule
