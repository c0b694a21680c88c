// Writes the sequencer's wake and slot lengths as SPICE parameters for the gate-level benches.

module seq_params;
  seq dut ();

  initial begin
    $display("* Written by scripts/seq_params.sv from the parameters of rtl/seq.sv. Do not edit.");
    $display(".param seq_wake_cycles=%0d seq_slot_cycles=%0d", dut.WakeCycles, dut.SlotCycles);
    $finish(0);
  end
endmodule
