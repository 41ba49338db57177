// gsc_bandsearch: the ring's band. Function not built yet (binary search over 5 bits, R8):
// passes the BAND register through.
module gsc_bandsearch (
    input  logic [4:0] band_reg,
    output logic [4:0] band
);
  assign band = band_reg;
endmodule
