// gsc_phacq: phase acquisition by successive approximation while the pump is blanked.
//
// The ring restarts from a fixed held state (after power-on, the band search, a standby wake
// or a lost reference), so at the start of BLANK the sampled phase
//     e = (VCO phase at the sampling edge) + psi          (cycles, in (-1/2, 1/2))
// can be anywhere in the cycle. The comparator's sign is a one-bit detector over the whole
// cycle: cmpq = 1 ("late") for e in (0, 1/2), cmpq = 0 for e in (-1/2, 0). Six decisions a
// binary search, each moving psi (gsc_accum) against the sign:
//     psi += adj,   adj = cmpq ? -w_i : +w_i,   w_i = 2^-(i+1) cycle = 16384 >> (i - 1),
//                                               i = 1 .. 6 (1/4 .. 1/128 cycle)
// halve the interval that holds e each time, from (-1/2, 1/2) to (-1/128, 1/128): 2.6 ps at
// 3.05 GHz, so the closed loop starts at the phase the accumulator expects. A ring off
// frequency by df drifts df/f_ref a period, and the residual at the first pumped sample grows
// to at most 1/128 + 14 df/f_ref (the drift of the 14 periods from the first sample used).
//
// Pipeline (gsc_ctrl): cmpq is captured into cmpq_q on the fall after its sample, and read
// here on the fall after that; the sample itself was taken with the sel/code set on the fall
// before it. So the decision read on fall k was taken with the sel/code of fall k - 2, and a
// decision can see the previous adjustment only if they are two falls apart. Falls counted
// from the one that entered BLANK (fall 0, which also raises ring_en; the ring runs ~1.5 ns
// later):
//     fall k           4      6      8      10     12     14
//     sample of        2      4      6      8      10     12     (sel/code set on that fall)
//     w                1/4    1/8    1/16   1/32   1/64   1/128  cycle
// The first sample used comes 10 ns after ring_en rose (~8.5 ns of running ring); the last
// adjustment reaches sel and code on fall 14, two falls before the pump (gsc_seq:
// BLANK_PERIODS = 16, pump_en on fall 16), so the samples after falls 14, 15 and the first
// pumped one all see the final psi.
//
// cnt is the number of the fall being taken: it holds 1 outside BLANK, and counts the falls
// seen in BLANK (1, 2, ... 15, then stays at 15). adj comes from flip-flops only (cnt and
// cmpq_q): no path from the cmpq input. A BLANK cut short (standby, reference lost) restarts
// the search on the next entry. The search runs in open loop too (CTRL.open_loop): it only
// shifts the accumulator's phase by a constant.
module gsc_phacq (
    input  logic        clk_n,      // refo: falling edge
    input  logic        rst_n,
    input  logic        blank,      // the sequencer is in BLANK (its state flip-flops)
    input  logic        cmpq,       // the last decision, cmpq_q of gsc_ctrl
    output logic [15:0] adj         // added to psi on this fall (gsc_accum)
);

  logic [3:0]  cnt;
  logic [15:0] w;

  always_comb begin
    case (cnt)
      4'd4:    w = 16'd16384;       // 1/4 cycle
      4'd6:    w = 16'd8192;
      4'd8:    w = 16'd4096;
      4'd10:   w = 16'd2048;
      4'd12:   w = 16'd1024;
      4'd14:   w = 16'd512;         // 1/128 cycle
      default: w = 16'd0;
    endcase
    adj = cmpq ? 16'd0 - w : w;     // late: psi down
  end

  always_ff @(negedge clk_n or negedge rst_n)
    if (!rst_n)            cnt <= 4'd1;
    else if (!blank)       cnt <= 4'd1;
    else if (cnt != 4'd15) cnt <= cnt + 4'd1;

endmodule
