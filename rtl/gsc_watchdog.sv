// gsc_watchdog: the reference watchdog (design review R9), clocked by div16.
//
// refo domain: ref_tog toggles on every falling edge of refo.
// div16 domain: ref_tog through two flip-flops (t1, t2) and one more (t3); a toggle is seen
// when t2 != t3. miss counts div16 periods without a toggle; at 8 (about 36 to 53 ns with
// the ring at 2.4 to 3.6 GHz, 9 to 13 reference periods) lost16 rises; the next toggle seen
// clears it.
// Back in refo's domain: lost is set asynchronously by lost16 (refo may have stopped, so no
// refo edge can be waited for) and cleared synchronously on a refo fall once lost16, through
// two flip-flops (l1, l2), reads low (docs/notes/rtl-watchdog-async-set.md). So lost rises while the reference is away and falls only
// on refo's falling edge, where every other output moves. gsc_ctrl uses lost to clear lock,
// raise lol, tri-state the pump and the helper and freeze the LMS and the trim; the sequencer
// re-enters at the helper (through BLANK, with the count re-centred) when it falls.
// With the ring held (ring_en low) div16 need not stand still: the prescaler's dynamic nodes
// leak, and at ff_hot its later stages run by themselves at 2.3 to 3.5 GHz within 30 ns of
// the hold (docs/notes/loop-ff-hot-timeline.md). Edges that fast see no toggle for 8 edges,
// and a lost16 left high by them set lost when ring_en rose. When the ring starts, the
// prescaler leaves that state through a burst of full-swing div16 toggles 0.05 ns apart
// (21 of them 1.7 to 2.6 ns after ring_en at ff_hot, docs/notes/loop-ff-hot-start-burst.md).
// So the div16 side (t1..t3, miss, lost16) is held clear while the ring is held and armed
// ARM_FALLS refo falls after ring_en rose (en_run, 16 ns: the ring and the prescaler settle)
// and then two div16 edges (arm1, arm2: cleared at once by ring_en low, released in step with
// div16); the set is gated by ring_en as well, so that a standby or a disable never leaves
// lost stuck high. The watchdog is blind from ring_en to its arming, ~16 ns plus two div16
// periods (~25 to 30 ns), and, counted in refo falls, until the reference comes back if it
// stops within the first 16 ns; it then fires 36 to 53 ns after its arming.
module gsc_watchdog (
    input  logic div16,
    input  logic clk_n,            // refo, falling edge
    input  logic rst_n,
    input  logic ring_en,          // refo-domain flip-flop
    output logic lost
);

  localparam int ARM_FALLS = 4;

  logic       ref_tog;
  logic [ARM_FALLS-1:0] en_run;   // ring_en seen high on the last 1 .. ARM_FALLS refo falls
  logic       arm_n, arm1, arm2;
  logic       t1, t2, t3;
  logic [3:0] miss;
  logic       lost16;
  logic       l1, l2;
  logic       set_a;
  logic       lost_q;

  always_ff @(negedge clk_n or negedge rst_n)
    if (!rst_n) ref_tog <= 1'b0;
    else        ref_tog <= !ref_tog;

  always_ff @(negedge clk_n or negedge rst_n)
    if (!rst_n)        en_run <= '0;
    else if (!ring_en) en_run <= '0;
    else               en_run <= {en_run[ARM_FALLS-2:0], 1'b1};

  // ring_en into div16's domain: cleared at once when the ring is held (or in reset),
  // released on the second div16 edge after ring_en has been high for ARM_FALLS refo falls
  assign arm_n = rst_n && ring_en && en_run[ARM_FALLS-1];

  always_ff @(posedge div16 or negedge arm_n) begin
    if (!arm_n) begin
      arm1 <= 1'b0;
      arm2 <= 1'b0;
    end else begin
      arm1 <= 1'b1;
      arm2 <= arm1;
    end
  end

  always_ff @(posedge div16 or negedge arm2) begin
    if (!arm2) begin
      t1     <= 1'b0;
      t2     <= 1'b0;
      t3     <= 1'b0;
      miss   <= 4'd0;
      lost16 <= 1'b0;
    end else begin
      t1 <= ref_tog;
      t2 <= t1;
      t3 <= t2;
      if (t2 != t3) begin
        miss   <= 4'd0;
        lost16 <= 1'b0;
      end else if (miss != 4'd8) begin
        miss   <= miss + 4'd1;
        lost16 <= (miss == 4'd7);
      end
    end
  end

  assign set_a = lost16 && ring_en;       // lost16 is clear in reset and while the ring is held

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      l1 <= 1'b0;
      l2 <= 1'b0;
    end else begin
      l1 <= lost16;
      l2 <= l1;
    end
  end

  // One asynchronous control a flip-flop (Yosys's slang front end takes no more): the set.
  // rst_n clears lost through the gate below, and lost_q on the first refo fall in reset
  // (l2 and ring_en are reset).
  always_ff @(negedge clk_n or posedge set_a) begin
    if (set_a) lost_q <= 1'b1;
    else       lost_q <= l2 && ring_en;
  end

  assign lost = lost_q && rst_n;

endmodule
