// Scan and test-mode sequencer of the TCSR thermometer, clocked through one gating cell.

// The 105 C tap is selected through the wake and the first slot, so its decision comes
// WakeCycles + SlotCycles - 1 cycles after AEN, and every later one SlotCycles - 1 cycles after
// its tap change. At slow, 0 C (settle bench) the 105 C tap is within 0.5 mV 7.5 us after AEN
// and the slowest later tap (95 C) 3.5 us after its change.
module seq #(
    parameter int WakeCycles = 6,  // first decision 11 us after AEN
    parameter int SlotCycles = 6   // each later decision 5 us after its tap change
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       START,
    input  logic [1:0] TM,
    input  logic [3:0] TRIM,
    input  logic       CMP,
    output logic [4:0] TEMP,
    output logic       DONE,
    output logic       AEN,
    output logic       AENB,
    output logic       BEN,
    output logic       BENB,
    output logic [3:0] TSEL,
    output logic [3:0] TSELB,
    output logic [4:0] RSEL,
    output logic [4:0] RSELB,
    output logic [2:0] MSEL,
    output logic [2:0] MSELB,
    output logic       CLKC
);

  localparam int         CycleBits = $clog2(WakeCycles > SlotCycles ? WakeCycles : SlotCycles);
  localparam logic [2:0] TripTop   = 3'd4;

  typedef logic [CycleBits-1:0] count_t;
  localparam count_t WakeLast  = count_t'(WakeCycles - 1);
  localparam count_t SlotLast  = count_t'(SlotCycles - 1);
  localparam count_t ClockLast = count_t'(SlotCycles - 2);

  // STATE
  logic       start_q;      // START of the previous gated edge
  logic [1:0] tm_sample;    // TM of the previous gated edge
  logic [1:0] mode;         // TM after two equal samples
  logic       active;       // analog enable, scan or test mode
  logic       waking;
  count_t     cycle;
  logic [2:0] trip;         // selected trip tap
  logic [3:0] result;       // comparisons of trips 4 to 1, oldest first
  logic       clkc_q;
  logic       done_q;
  logic [4:0] temp_q;

  // DECODE
  logic       gclk;
  logic       gate_open;
  logic       start_rise;
  logic [1:0] mode_next;
  logic       testing;
  logic       entering;
  logic       scanning;
  logic       illegal;

  assign start_rise = START & ~start_q;
  assign mode_next  = (TM == tm_sample) ? TM : mode;
  assign testing    = mode != 2'b00;
  assign entering   = !testing && mode_next != 2'b00;
  assign scanning   = active && !testing;

  assign illegal = trip > TripTop || done_q
                || (waking ? trip != TripTop || cycle > WakeLast : cycle > SlotLast);

  // CLOCK GATE
  // A changed START or TM opens the gate for one edge, so that its new value is registered
  // and the gate closes again. A stray clkc_q also opens it, to clear the comparator clock.
  assign gate_open = EN && (active || testing || clkc_q
                            || START != start_q || TM != tm_sample || tm_sample != mode);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (CLK),
      .GATE(gate_open),
      .GCLK(gclk)
  );

  // SEQUENCE
  always_ff @(posedge gclk or negedge EN) begin
    if (!EN) begin
      start_q   <= 1'b0;
      tm_sample <= 2'b00;
      mode      <= 2'b00;
      active    <= 1'b0;
      waking    <= 1'b0;
      cycle     <= '0;
      trip      <= '0;
      clkc_q    <= 1'b0;
      done_q    <= 1'b0;
      temp_q    <= '1;
    end else begin
      start_q   <= START;
      tm_sample <= TM;
      mode      <= mode_next;
      clkc_q    <= 1'b0;

      if (entering) begin
        active <= 1'b1;
        waking <= 1'b0;
        trip   <= '0;
        done_q <= 1'b0;

      end else if (testing) begin
        active <= mode_next != 2'b00;
        waking <= 1'b0;
        done_q <= 1'b0;
        if (trip > TripTop)
          trip <= '0;
        else if (start_rise)
          trip <= (trip == TripTop) ? 3'd0 : trip + 3'd1;

      end else if (scanning) begin
        if (illegal) begin
          active <= 1'b0;
          waking <= 1'b0;
          done_q <= 1'b0;
        end else if (waking) begin
          cycle <= cycle + 1'b1;
          if (cycle == WakeLast) begin
            waking <= 1'b0;
            cycle  <= '0;
          end
        end else begin
          cycle  <= cycle + 1'b1;
          clkc_q <= cycle == ClockLast;
          if (cycle == SlotLast) begin
            cycle <= '0;
            if (trip == 3'd0) begin
              temp_q <= {result, CMP};
              done_q <= 1'b1;
              active <= 1'b0;
            end else begin
              trip <= trip - 3'd1;
            end
          end
        end

      end else begin
        waking <= 1'b0;
        if (start_rise) begin
          active <= 1'b1;
          waking <= 1'b1;
          cycle  <= '0;
          trip   <= TripTop;
          done_q <= 1'b0;
        end
      end
    end
  end

  // The comparisons need no reset: a scan overwrites all four before TEMP is latched.
  always_ff @(posedge gclk)
    if (scanning && !waking && cycle == SlotLast)
      result <= {result[2:0], CMP};

  // OUTPUTS
  assign TEMP  = temp_q;
  assign DONE  = done_q;
  assign CLKC  = clkc_q;

  assign AEN   = active;
  assign AENB  = ~active;
  assign BEN   = testing;
  assign BENB  = ~testing;

  assign TSEL  = {~TRIM[3], TRIM[2:0]};
  assign TSELB = ~TSEL;

  always_comb begin
    RSEL = '0;
    if (active && trip <= TripTop)
      RSEL[trip] = 1'b1;
  end
  assign RSELB = ~RSEL;

  always_comb begin
    MSEL = '0;
    if (testing)
      MSEL[mode - 2'd1] = 1'b1;
  end
  assign MSELB = ~MSEL;

endmodule
