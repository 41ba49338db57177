// gsc_seq: the start-up sequencer (minimal). All outputs are flip-flops that change on
// refo's falling edge.
//
//   IDLE    everything off; waits for CTRL.enable (gsc_ctrl holds the accumulator at psi = 0
//           while CTRL.enable is low)
//   VREG    vreg_en = 1; 4 periods later the ring starts
//   BLANK   ring_en = 1; the pump stays blanked for 8 periods
//   RUN     pump_en = 1 unless CTRL.open_loop
//   STBY    CTRL.standby: ring_en = pump_en = 0, vreg_en stays (vreg on its dummy load);
//           every code is kept; leaving standby goes back to BLANK (8 blanked periods)
//
// CTRL.enable low returns to IDLE from any state. preset follows CTRL.open_loop (later the
// band search will preset too).
module gsc_seq (
    input  logic       clk_n,       // refo: updates on its falling edge
    input  logic       rst_n,
    input  logic       enable,
    input  logic       open_loop,
    input  logic       standby,
    output logic [2:0] state,
    output logic       vreg_en,
    output logic       ring_en,
    output logic       pump_en,
    output logic       preset
);

  localparam logic [2:0] IDLE = 3'd0, VREG = 3'd1, BLANK = 3'd2, RUN = 3'd3, STBY = 3'd4;
  localparam int VREG_PERIODS  = 4;   // vreg settles before the ring draws its current
  localparam int BLANK_PERIODS = 8;   // pump blanked while the ring starts (R5)

  logic [2:0] next;
  logic [2:0] cnt, cnt_next;          // counts up to 7

  always_comb begin
    next     = state;
    cnt_next = 3'd0;
    if (!enable) begin
      next = IDLE;
    end else begin
      case (state)
        IDLE:  next = VREG;
        VREG:  if (cnt == 3'(VREG_PERIODS - 1)) next = standby ? STBY : BLANK;
               else cnt_next = cnt + 3'd1;
        BLANK: if (standby) next = STBY;
               else if (cnt == 3'(BLANK_PERIODS - 1)) next = RUN;
               else cnt_next = cnt + 3'd1;
        RUN:   if (standby) next = STBY;
        STBY:  if (!standby) next = BLANK;
        default: next = IDLE;
      endcase
    end
  end

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      cnt     <= 3'd0;
      vreg_en <= 1'b0;
      ring_en <= 1'b0;
      pump_en <= 1'b0;
      preset  <= 1'b0;
    end else begin
      state   <= next;
      cnt     <= cnt_next;
      vreg_en <= (next != IDLE);
      ring_en <= (next == BLANK) || (next == RUN);
      pump_en <= (next == RUN) && !open_loop;
      preset  <= open_loop;
    end
  end

endmodule
