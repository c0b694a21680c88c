// Trip transfer of the IP from its model: the tester's trim at 60 C, then one scan every 0.1 C.

`timescale 1ns / 1ps

module model_transfer;

  localparam int Period = 1000;
  localparam int ReadWait = 200;           // us after a TM or TRIM change, as the tester waits

  logic       CLK = 1'b0;
  logic       EN = 1'b0;
  logic       START = 1'b0;
  logic [1:0] TM = 2'b00;
  logic [3:0] TRIM = 4'b0000;
  logic       CMP, DONE, AEN, AENB, BEN, BENB, CLKC;
  logic [4:0] TEMP;
  logic [3:0] TSEL, TSELB;
  logic [4:0] RSEL, RSELB;
  logic [2:0] MSEL, MSELB;
  real        temp_c = 60.0;
  real        ATEST;

  seq sequencer (.*);

  tcsr_model analog (
      .temp_c(temp_c), .AEN(AEN), .AENB(AENB), .BEN(BEN), .BENB(BENB), .TSEL(TSEL), .TSELB(TSELB),
      .RSEL(RSEL), .RSELB(RSELB), .MSEL(MSEL), .MSELB(MSELB), .CLKC(CLKC), .CMP(CMP), .ATEST(ATEST)
  );

  always #(Period / 2) CLK = ~CLK;

  // PIN DRIVERS
  // every pin changes 100 ns after a rising clock edge
  task automatic cycles(input int count);
    repeat (count) @(posedge CLK);
    #100;
  endtask

  task automatic pulse_start();
    START = 1'b1;
    cycles(1);
    START = 1'b0;
  endtask

  task automatic set_mode(input logic [1:0] mode);
    TM = mode;
    cycles(ReadWait);
  endtask

  // TESTER TRIM
  real v35, v85, target, reading, best_distance, bow_fraction;
  logic [3:0] best;

  task automatic tester_trim();
    // the target's fixed fraction comes from the trip bench's code, so both trim alike
    if (!$value$plusargs("bow=%f", bow_fraction)) $fatal(1, "model_transfer: no +bow=FRACTION");
    temp_c = 60.0;
    set_mode(2'b11);
    pulse_start();
    cycles(ReadWait);
    v35 = ATEST;
    pulse_start();
    cycles(ReadWait);
    v85 = ATEST;
    target = 0.5 * (v35 + v85) + bow_fraction * (v35 - v85);

    set_mode(2'b01);
    best_distance = 1e9;
    for (int code = -8; code < 8; code++) begin
      TRIM = code[3:0];
      cycles(ReadWait);
      reading = ATEST;
      $display("reading %0d %.6f", code, reading);
      if ((reading - target) ** 2 < best_distance) begin
        best_distance = (reading - target) ** 2;
        best = code[3:0];
      end
    end
    TRIM = best;
    set_mode(2'b00);
    $display("trim %0d %.6f %.6f %.6f", $signed(best), v35, v85, target);
  endtask

  // SCANS
  int timeout;

  initial begin
    cycles(4);
    EN = 1'b1;
    cycles(4);
    tester_trim();

    for (int step = 0; step <= 1100; step++) begin
      temp_c = 0.1 * step;
      pulse_start();
      timeout = 0;
      while (DONE !== 1'b1 && timeout < 200) begin
        cycles(1);
        timeout++;
      end
      if (DONE !== 1'b1) $fatal(1, "no DONE at %.1f C", temp_c);
      $display("scan %.1f %b", temp_c, TEMP);
      cycles(2);
    end
    $finish;
  end

endmodule
