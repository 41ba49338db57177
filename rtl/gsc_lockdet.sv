// gsc_lockdet: lock detection. Function not built yet (helper silent and comparator signs
// balanced over M periods): lock stays low.
module gsc_lockdet (
    output logic lock
);
  assign lock = 1'b0;
endmodule
