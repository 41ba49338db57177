// gsc_divcount: the prescaler's count, VCO/16, carried into refo's domain.
//
// div16 domain: a 5-bit binary counter and its Gray code, both registered on div16's rising
// edge, so that the Gray word changes one bit at a time and never glitches.
// refo domain (falling edge): the Gray word through two flip-flops (sync1, sync2), back to
// binary, and the difference from last period's value:
//     dcount = (bin(k) - bin(k-1)) mod 32,   clamped to 3
// the number of div16 edges in the last reference period (0.6 to 1.05 over 2.4 to 4.2 GHz;
// the clamp only bounds the first period after the reference or the ring stood still, which
// the users of dcount discard). A bit caught while it changes resolves to the old or the new
// count: the edge is counted this period or the next, never lost or doubled.
module gsc_divcount (
    input  logic       div16,      // VCO/16 from the prescaler
    input  logic       clk_n,      // refo, falling edge
    input  logic       rst_n,
    output logic [1:0] dcount      // div16 edges in the last reference period
);

  logic [4:0] bin16, gray16;       // div16 domain
  logic [4:0] sync1, sync2;        // refo domain: the two flip-flops
  logic [4:0] bin_now, bin_prev;
  logic [4:0] diff;

  always_ff @(posedge div16 or negedge rst_n) begin
    if (!rst_n) begin
      bin16  <= 5'd0;
      gray16 <= 5'd0;
    end else begin
      bin16  <= bin16 + 5'd1;
      gray16 <= (bin16 + 5'd1) ^ ((bin16 + 5'd1) >> 1);
    end
  end

  // Gray to binary: each bit the XOR of itself and the bits above
  assign bin_now = sync2 ^ (sync2 >> 1) ^ (sync2 >> 2) ^ (sync2 >> 3) ^ (sync2 >> 4);

  assign diff = bin_now - bin_prev;

  always_ff @(negedge clk_n or negedge rst_n) begin
    if (!rst_n) begin
      sync1    <= 5'd0;
      sync2    <= 5'd0;
      bin_prev <= 5'd0;
      dcount   <= 2'd0;
    end else begin
      sync1    <= gray16;
      sync2    <= sync1;
      bin_prev <= bin_now;
      dcount   <= (diff > 5'd3) ? 2'd3 : diff[1:0];
    end
  end

endmodule
