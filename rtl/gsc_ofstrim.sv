// gsc_ofstrim: the comparator offset trim. Function not built yet (ones-density to 50 %):
// passes the OFS register through.
module gsc_ofstrim (
    input  logic [4:0] ofs_reg,
    output logic [4:0] ofs
);
  assign ofs = ofs_reg;
endmodule
