// Model sweep for the model bench: VTEMP at every tap from 0 to 110 C, and the model's wake.

`timescale 1ns / 1ps

module model_tb;

  real        temp_c = 60.0;
  logic       AEN = 1'b0;
  logic       BEN = 1'b0;
  logic [3:0] TSEL = 4'd8;
  logic [4:0] RSEL = 5'b10000;
  logic [2:0] MSEL = 3'b000;
  logic       CLKC = 1'b0;
  logic       CMP;
  real        ATEST;

  tcsr_model dut (
      .temp_c(temp_c), .AEN(AEN), .AENB(~AEN), .BEN(BEN), .BENB(~BEN),
      .TSEL(TSEL), .TSELB(~TSEL), .RSEL(RSEL), .RSELB(~RSEL), .MSEL(MSEL), .MSELB(~MSEL),
      .CLKC(CLKC), .CMP(CMP), .ATEST(ATEST)
  );

  real final_vlt, final_vtemp, enabled_at, vlt_settled, vtemp_settled;

  initial begin
    // WAKE
    // the band is the wake bench's: V_LTCSR within 0.5 %, VTEMP within 1 mV
    #2000;
    AEN = 1'b1;
    enabled_at = $realtime;
    final_vlt = dut.regulator_out(temp_c);
    final_vtemp = dut.sensor_out(TSEL, temp_c);
    vlt_settled = -1;
    vtemp_settled = -1;
    while ($realtime - enabled_at < 100000.0) begin
      #20;
      if (vlt_settled < 0 && (dut.v_ltcsr - final_vlt) < 0.005 * final_vlt
          && (final_vlt - dut.v_ltcsr) < 0.005 * final_vlt)
        vlt_settled = $realtime - enabled_at;
      if (vtemp_settled < 0 && (dut.vtemp - final_vtemp) < 1e-3 && (final_vtemp - dut.vtemp) < 1e-3)
        vtemp_settled = $realtime - enabled_at;
    end
    $display("wake_vlt_us = %.4f", vlt_settled * 1e-3);
    $display("wake_vtemp_us = %.4f", vtemp_settled * 1e-3);

    // SWEEP
    for (int tap = 0; tap < 16; tap++) begin
      TSEL = tap;
      for (int step = 0; step <= 22; step++) begin
        temp_c = 5.0 * step;
        #50000;
        $display("vtemp %0d %.3f %.9f", tap, temp_c, dut.vtemp);
      end
    end
    $finish;
  end

endmodule
