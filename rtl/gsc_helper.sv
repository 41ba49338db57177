// gsc_helper: the frequency helper pump. Function not built yet (div16 count against k*N,
// dead zone with hysteresis, R5): never pumps.
module gsc_helper (
    output logic fup,
    output logic fdn
);
  assign fup = 1'b0;
  assign fdn = 1'b0;
endmodule
