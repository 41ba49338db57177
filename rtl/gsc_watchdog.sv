// gsc_watchdog: reference watchdog on div16. Function not built yet (8 div16 periods with
// no refo toggle raise lol, R9): lol stays low.
module gsc_watchdog (
    output logic lol
);
  assign lol = 1'b0;
endmodule
