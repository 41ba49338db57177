// gsc_lms: the DTC gain. Function not built yet (sign-sign LMS from cmpq and code):
// passes the GAIN register through.
module gsc_lms (
    input  logic [7:0] gain_reg,
    output logic [7:0] gain
);
  assign gain = gain_reg;
endmodule
