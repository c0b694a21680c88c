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

  localparam real Band = 0.5e-3;  // V, the comparator's settling band

  real final_vlt, final_vtemp, final_vrefsel, enabled_at;
  real vlt_settled, vtemp_settled, vrefsel_settled;

  function automatic bit within_band(input real value, input real goal);
    return value - goal < Band && goal - value < Band;
  endfunction

  initial begin
    // WAKE
    // at the corner's own temperature, as the transistor wake of the model bench
    if (!$value$plusargs("wake_temp=%f", temp_c)) $fatal(1, "model_tb: no +wake_temp=CELSIUS");
    #2000;
    AEN = 1'b1;
    enabled_at = $realtime;
    final_vlt = dut.regulator_out(temp_c);
    final_vtemp = dut.sensor_out(TSEL, temp_c);
    final_vrefsel = dut.ratio[4] * final_vlt;  // the 105 C tap, RSEL 10000
    vlt_settled = -1;
    vtemp_settled = -1;
    vrefsel_settled = -1;
    // samples fall halfway between the model's 20 ns steps, so none races an update
    #10;
    while ($realtime - enabled_at < 100000.0) begin
      #20;
      if (!within_band(dut.v_ltcsr, final_vlt)) vlt_settled = -1;
      else if (vlt_settled < 0) vlt_settled = $realtime - 10 - enabled_at;
      if (!within_band(dut.vtemp, final_vtemp)) vtemp_settled = -1;
      else if (vtemp_settled < 0) vtemp_settled = $realtime - 10 - enabled_at;
      if (!within_band(dut.vrefsel, final_vrefsel)) vrefsel_settled = -1;
      else if (vrefsel_settled < 0) vrefsel_settled = $realtime - 10 - enabled_at;
    end
    if (vlt_settled < 0 || vtemp_settled < 0 || vrefsel_settled < 0)
      $fatal(1, "model_tb: no settling after wake");
    $display("wake_vlt_us = %.4f", vlt_settled * 1e-3);
    $display("wake_vtemp_us = %.4f", vtemp_settled * 1e-3);
    $display("wake_vrefsel_us = %.4f", vrefsel_settled * 1e-3);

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
