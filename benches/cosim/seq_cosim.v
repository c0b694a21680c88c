// Scalar-port shell of the sequencer for co-simulation inside ngspice.
`timescale 1ns / 1ps

module seq_cosim (
    input  wire CLK, EN, START, TM_0, TM_1, TRIM_0, TRIM_1, TRIM_2, TRIM_3, CMP,
    output wire TEMP_0_N, TEMP_1_N, TEMP_2_N, TEMP_3_N, TEMP_4_N, DONE, AEN, AENB_N, BEN, BENB_N,
    output wire TSEL_0, TSEL_1, TSEL_2, TSEL_3, TSELB_0_N, TSELB_1_N, TSELB_2_N, TSELB_3_N,
    output wire RSEL_0, RSEL_1, RSEL_2, RSEL_3, RSEL_4,
    output wire RSELB_0_N, RSELB_1_N, RSELB_2_N, RSELB_3_N, RSELB_4_N,
    output wire MSEL_0, MSEL_1, MSEL_2, MSELB_0_N, MSELB_1_N, MSELB_2_N, CLKC
);

  // RESET AT TIME 0
  // ngspice's Icarus shim writes 0 to every input before the first process runs, so an EN that
  // is low from the start never falls for the core and every flop stays unknown. The core's EN
  // is held high until the processes have started and then follows the pin, so that a low EN
  // resets the core at time 0 as the gates' level-sensitive reset does.
  logic started = 1'b0;
  wire  core_enable = EN || !started;

  initial #0 started = 1'b1;

  // CORE
  wire [4:0] temp, rselb;
  wire [3:0] tselb;
  wire [2:0] mselb;
  wire       aenb, benb;

  seq core (
      .CLK(CLK), .EN(core_enable), .START(START), .TM({TM_1, TM_0}),
      .TRIM({TRIM_3, TRIM_2, TRIM_1, TRIM_0}), .CMP(CMP), .TEMP(temp), .DONE(DONE),
      .AEN(AEN), .AENB(aenb), .BEN(BEN), .BENB(benb),
      .TSEL({TSEL_3, TSEL_2, TSEL_1, TSEL_0}), .TSELB(tselb),
      .RSEL({RSEL_4, RSEL_3, RSEL_2, RSEL_1, RSEL_0}), .RSELB(rselb),
      .MSEL({MSEL_2, MSEL_1, MSEL_0}), .MSELB(mselb), .CLKC(CLKC)
  );

  // PINS HIGH AT RESET
  // d_cosim holds every output at 0 until the transient starts. The pins that are high at reset
  // (and TSELB, high at trim code 1000) leave inverted as the _N ports and the view inverts them
  // back, so that the operating point sees a reset chip instead of both select rails low.
  assign {TEMP_4_N, TEMP_3_N, TEMP_2_N, TEMP_1_N, TEMP_0_N} = ~temp;
  assign {RSELB_4_N, RSELB_3_N, RSELB_2_N, RSELB_1_N, RSELB_0_N} = ~rselb;
  assign {TSELB_3_N, TSELB_2_N, TSELB_1_N, TSELB_0_N} = ~tselb;
  assign {MSELB_2_N, MSELB_1_N, MSELB_0_N} = ~mselb;
  assign AENB_N = ~aenb;
  assign BENB_N = ~benb;
endmodule
