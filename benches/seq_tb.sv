// Self-checking testbench of the sequencer around the real-number model of the analog core.

`timescale 1ns / 1ps

module seq_tb #(
    parameter int WakeEdges = 32,  // the wrapper passes the sequencer's own lengths
    parameter int SlotEdges = 8
);

  localparam int  Period     = 1000;
  localparam int  ScanEdges  = WakeEdges + 5 * SlotEdges;
  localparam int  WakeInside = 2 * WakeEdges / 3;  // an edge well inside the wake
  localparam real Margin     = 0.3;      // C either side of a trip
  localparam real SlotMargin = 2.0;      // C either side of a trip, temperature set per slot
  localparam real AtestLimit = 0.5e-3;   // V
  localparam int  CycleLimit = 40000;
  localparam int  Shown      = 3;        // failures printed per group of the cycle monitor

  // PINS
  logic       CLK = 1'b0;
  logic       EN;
  logic       START = 1'b0;
  logic [1:0] TM = 2'b00;
  logic [3:0] TRIM = 4'b0000;
  logic       CMP;
  logic [4:0] TEMP;
  logic       DONE, AEN, AENB, BEN, BENB, CLKC;
  logic [3:0] TSEL, TSELB;
  logic [4:0] RSEL, RSELB;
  logic [2:0] MSEL, MSELB;
  real        temp_c = 25.0;
  real        ATEST;

  seq dut (.*);

  tcsr_model core (
      .temp_c(temp_c), .AEN(AEN), .AENB(AENB), .BEN(BEN), .BENB(BENB),
      .TSEL(TSEL), .TSELB(TSELB), .RSEL(RSEL), .RSELB(RSELB), .MSEL(MSEL), .MSELB(MSELB),
      .CLKC(CLKC), .CMP(CMP), .ATEST(ATEST)
  );

  always #(Period / 2) CLK = ~CLK;

  // CHECKS
  int    passed = 0;
  int    failures = 0;
  int    unknown_outputs = 0;
  string phase = "power-up";

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failures++;
      $display("FAIL at %0d us, %s: %s", $time / 1000, phase, what);
    end
  endtask

  // MONITOR GROUPS
  localparam int Known = 0, Complements = 1, TempGroup = 2, DoneGroup = 3, AenGroup = 4,
                 BenGroup = 5, RselGroup = 6, MselGroup = 7, ClkcGroup = 8, TselGroup = 9,
                 GateGroup = 10, Groups = 11;
  int group_failures [Groups];

  function automatic string group_name(input int group);
    case (group)
      Known:       return "outputs known";
      Complements: return "complements";
      TempGroup:   return "TEMP";
      DoneGroup:   return "DONE";
      AenGroup:    return "AEN";
      BenGroup:    return "BEN";
      RselGroup:   return "RSEL";
      MselGroup:   return "MSEL";
      ClkcGroup:   return "CLKC";
      TselGroup:   return "TSEL";
      default:     return "gate closed while idle";
    endcase
  endfunction

  // Counts one check of the cycle monitor; true when its failure is to be printed.
  function automatic bit watch(input int group, input bit ok);
    if (ok) begin
      passed++;
      return 1'b0;
    end
    failures++;
    group_failures[group]++;
    return group_failures[group] <= Shown;
  endfunction

  task automatic note(input int group, input string detail);
    $display("FAIL at %0d us, %s, cycle monitor %s: %s", $time / 1000, phase,
             group_name(group), detail);
  endtask

  function automatic int unknown_bits();
    logic [34:0] outputs;
    outputs = {TEMP, DONE, AEN, AENB, BEN, BENB, TSEL, TSELB, RSEL, RSELB, MSEL, MSELB, CLKC};
    unknown_bits = 0;
    for (int i = 0; i < 35; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  // MODEL TRIPS
  function automatic int tap_of(input logic [3:0] code);
    return {~code[3], code[2:0]};
  endfunction

  // Positive when the comparator reads the die hotter than the trip.
  function automatic real trip_margin(input int trip, input int tap, input real celsius);
    return core.ratio[trip] * core.regulator_out(celsius) - core.sensor_out(tap, celsius)
           - core.comparator_offset;
  endfunction

  function automatic logic [4:0] hot_pattern(input real celsius);
    for (int trip = 0; trip < 5; trip++)
      hot_pattern[trip] = trip_margin(trip, tap_of(TRIM), celsius) > 0.0;
  endfunction

  real trips [5];

  task automatic find_trips();
    real low, high, middle;
    int  tap;
    tap = tap_of(TRIM);
    for (int trip = 0; trip < 5; trip++) begin
      low = -40.0;
      high = 160.0;
      check(trip_margin(trip, tap, low) <= 0.0 && trip_margin(trip, tap, high) > 0.0,
            $sformatf("trip %0d at TRIM %b lies between -40 and 160 C", trip, TRIM));
      repeat (60) begin
        middle = 0.5 * (low + high);
        if (trip_margin(trip, tap, middle) > 0.0) high = middle;
        else low = middle;
      end
      trips[trip] = high;
    end
    check(trips[0] < trips[1] && trips[1] < trips[2] && trips[2] < trips[3] && trips[3] < trips[4],
          $sformatf("model trips in order at TRIM %b", TRIM));
    $display("TRIM %b, tap %0d: trips at %.3f %.3f %.3f %.3f %.3f C", TRIM, tap,
             trips[0], trips[1], trips[2], trips[3], trips[4]);
  endtask

  // EXPECTED STATE
  // Follows the pins from their description, edge by edge, for the cycle monitor.
  bit         tracking = 1'b0;
  logic [1:0] expect_sample = 2'b00;   // TM at the previous edge
  logic [1:0] expect_mode = 2'b00;
  bit         expect_start = 1'b0;
  int         step = -1;               // edges since the START edge, -1 outside a scan
  int         expect_trip = 0;         // trip stepped in test mode
  logic [4:0] scan_bits = 5'b00000;
  logic [4:0] expect_temp = 5'b11111;
  bit         expect_done = 1'b0;

  function automatic int slot_trip(input int edges);
    return edges < WakeEdges + SlotEdges ? 4 : 4 - (edges - WakeEdges) / SlotEdges;
  endfunction

  function automatic bit clock_step(input int edges);
    return edges >= WakeEdges && (edges - WakeEdges) % SlotEdges == SlotEdges - 1;
  endfunction

  task automatic reset_expected();
    expect_sample = 2'b00;
    expect_mode = 2'b00;
    expect_start = 1'b0;
    step = -1;
    expect_trip = 0;
    expect_temp = 5'b11111;
    expect_done = 1'b0;
  endtask

  task automatic advance();
    logic [1:0] mode_next;
    bit         start_rise;
    if (EN !== 1'b1) begin
      reset_expected();
    end else begin
      mode_next = TM == expect_sample ? TM : expect_mode;
      start_rise = START && !expect_start;

      if (expect_mode == 2'b00 && mode_next != 2'b00) begin
        step = -1;
        expect_trip = 0;
        expect_done = 1'b0;
      end else if (expect_mode != 2'b00) begin
        expect_done = 1'b0;
        if (start_rise) expect_trip = (expect_trip + 1) % 5;
      end else if (step >= 0) begin
        step++;
        if (clock_step(step))
          scan_bits[slot_trip(step)] = trip_margin(slot_trip(step), tap_of(TRIM), temp_c) > 0.0;
        if (step == ScanEdges) begin
          expect_temp = scan_bits;
          expect_done = 1'b1;
          step = -1;
        end
      end else if (start_rise) begin
        step = 0;
        expect_done = 1'b0;
      end

      expect_sample = TM;
      expect_mode = mode_next;
      expect_start = START;
    end
  endtask

  always @(posedge CLK) if (tracking) advance();
  always @(negedge EN) if (tracking) reset_expected();

  // CYCLE MONITOR
  // Every output is compared at the falling clock, halfway between the design's edges.
  int  edges = 0;
  int  gated_edges = 0;
  int  gated_before = 0;
  bit  was_quiet = 1'b0;

  always @(posedge CLK) edges++;
  always @(posedge dut.gclk) gated_edges++;

  task automatic compare();
    bit         testing, scanning, clkc, quiet;
    logic [4:0] rsel;
    logic [2:0] msel;
    logic [3:0] tsel;
    testing = expect_mode != 2'b00;
    scanning = step >= 0;
    rsel = '0;
    msel = '0;
    if (testing) rsel[expect_trip] = 1'b1;
    else if (scanning) rsel[slot_trip(step)] = 1'b1;
    if (testing) msel[expect_mode - 2'd1] = 1'b1;
    clkc = scanning && clock_step(step);
    tsel = {~TRIM[3], TRIM[2:0]};

    if (watch(Known, unknown_bits() == 0))
      note(Known, $sformatf("%0d unknown bits", unknown_bits()));
    if (watch(Complements, AENB === ~AEN && BENB === ~BEN && TSELB === ~TSEL
                           && RSELB === ~RSEL && MSELB === ~MSEL))
      note(Complements, "a complement output is not the inverse");
    if (watch(TempGroup, TEMP === expect_temp))
      note(TempGroup, $sformatf("TEMP %b, expected %b", TEMP, expect_temp));
    if (watch(DoneGroup, DONE === expect_done))
      note(DoneGroup, $sformatf("DONE %b, expected %b", DONE, expect_done));
    if (watch(AenGroup, AEN === (testing || scanning)))
      note(AenGroup, $sformatf("AEN %b, expected %b", AEN, testing || scanning));
    if (watch(BenGroup, BEN === testing))
      note(BenGroup, $sformatf("BEN %b, expected %b", BEN, testing));
    if (watch(RselGroup, RSEL === rsel))
      note(RselGroup, $sformatf("RSEL %b, expected %b", RSEL, rsel));
    if (watch(MselGroup, MSEL === msel))
      note(MselGroup, $sformatf("MSEL %b, expected %b", MSEL, msel));
    if (watch(ClkcGroup, CLKC === clkc))
      note(ClkcGroup, $sformatf("CLKC %b, expected %b", CLKC, clkc));
    if (watch(TselGroup, TSEL === tsel))
      note(TselGroup, $sformatf("TSEL %b for TRIM %b", TSEL, TRIM));

    // Idle with steady START and TM, or EN low: the next rising clock must not pass the gate.
    if (was_quiet && watch(GateGroup, gated_edges == gated_before))
      note(GateGroup, $sformatf("%0d gated edges", gated_edges - gated_before));
    quiet = EN === 1'b0
         || (EN === 1'b1 && !testing && !scanning && START === expect_start
             && TM === expect_sample && expect_sample === expect_mode);
    was_quiet = quiet;
    gated_before = gated_edges;
  endtask

  always @(negedge CLK) if (tracking) compare();

  // SCAN RECORDS
  logic [4:0] clock_selects[$];
  logic       decisions[$];
  int         done_edge = -1;
  int         done_rises = 0;
  realtime    done_time = 0;
  realtime    clkc_rise = 0;
  int         clkc_short = 0;

  always @(posedge CLKC) if (tracking) clock_selects.push_back(RSEL);

  always @(posedge CLKC)
    if (tracking) begin
      #5 decisions.push_back(CMP);
    end

  always @(posedge CLKC) clkc_rise = $realtime;

  always @(negedge CLKC)
    if (tracking && EN === 1'b1 && $realtime - clkc_rise < 0.9 * Period) clkc_short++;

  always @(posedge DONE) begin
    done_edge = edges;
    done_time = $realtime;
    done_rises++;
  end

  // STIMULUS TASKS
  // Inputs change 200 ns after a rising edge, as from a flop on CLK.
  task automatic cycles(input int count);
    repeat (count) @(posedge CLK);
    #200;
  endtask

  task automatic pulse_start();
    START = 1'b1;
    cycles(1);
    START = 1'b0;
  endtask

  task automatic wait_done(input int limit);
    int first;
    first = edges;
    while (DONE !== 1'b1 && edges - first < limit) cycles(1);
  endtask

  task automatic expect_gate_closed(input int count, input string name);
    int previous;
    previous = gated_edges;
    cycles(count);
    check(gated_edges == previous,
          $sformatf("%s: %0d gated edges while idle", name, gated_edges - previous));
  endtask

  // one scan from a START pulse
  task automatic run_scan(input logic [4:0] expected, input string name);
    int      start_edge, rises, count;
    realtime start_time;
    bit      order_ok, decisions_ok;
    clock_selects.delete();
    decisions.delete();
    rises = done_rises;
    start_edge = edges + 1;
    start_time = $realtime;
    pulse_start();
    check(AEN === 1'b1 && DONE === 1'b0 && RSEL === 5'b10000,
          {name, ": analog on, DONE low and trip 4 selected from the START edge"});
    wait_done(ScanEdges + 8);

    if (done_rises != rises + 1) begin
      check(1'b0, $sformatf("%s: %0d DONE rises, expected one", name, done_rises - rises));
    end else begin
      check(done_edge - start_edge == ScanEdges,
            $sformatf("%s: DONE %0d edges after START, expected %0d", name,
                      done_edge - start_edge, ScanEdges));
      check(done_time - start_time < 100_000.0,
            $sformatf("%s: DONE %.1f us after START", name, (done_time - start_time) / 1000.0));
    end
    check(TEMP === expected, $sformatf("%s: TEMP %b, expected %b", name, TEMP, expected));
    check(AEN === 1'b0 && BEN === 1'b0 && RSEL === 5'b00000 && CLKC === 1'b0,
          {name, ": analog off and no trip selected after DONE"});

    count = clock_selects.size();
    order_ok = count == 5;
    decisions_ok = decisions.size() == 5;
    for (int slot = 0; slot < 5 && order_ok; slot++)
      order_ok = clock_selects[slot] === 5'(1 << (4 - slot));
    for (int slot = 0; slot < 5 && decisions_ok; slot++)
      decisions_ok = decisions[slot] === expected[4 - slot];
    check(order_ok, $sformatf("%s: %0d comparator clocks, expected trips 4 to 0", name, count));
    check(decisions_ok, $sformatf("%s: comparator decisions against %b", name, expected));
  endtask

  task automatic scan(input real celsius, input string name);
    temp_c = celsius;
    run_scan(hot_pattern(celsius), $sformatf("%s at %.3f C", name, celsius));
  endtask

  // The temperature is moved at each slot start, so that any pattern can be read.
  task automatic scan_pattern(input logic [4:0] pattern);
    real slot_temps [5];
    for (int trip = 0; trip < 5; trip++)
      slot_temps[trip] = trips[trip] + (pattern[trip] ? SlotMargin : -SlotMargin);
    temp_c = slot_temps[4];
    fork
      run_scan(pattern, $sformatf("scan %b, temperature set per slot", pattern));
      begin
        cycles(WakeEdges + SlotEdges + 1);
        for (int trip = 3; trip >= 0; trip--) begin
          temp_c = slot_temps[trip];
          cycles(SlotEdges);
        end
      end
    join
  endtask

  task automatic check_reset(input string name);
    int unknown;
    unknown = unknown_bits();
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%s: %0d output bits unknown", name, unknown));
    check(TEMP === 5'b11111 && DONE === 1'b0, {name, ": TEMP 11111 and DONE low"});
    check(AEN === 1'b0 && AENB === 1'b1 && BEN === 1'b0 && BENB === 1'b1,
          {name, ": analog and buffer off"});
    check(RSEL === 5'b00000 && RSELB === 5'b11111 && MSEL === 3'b000 && MSELB === 3'b111
          && CLKC === 1'b0, {name, ": no select, comparator clock low"});
    check(TSEL === {~TRIM[3], TRIM[2:0]} && TSELB === ~TSEL, {name, ": TSEL follows TRIM"});
  endtask

  // settled ATEST
  task automatic check_atest(input logic [1:0] mode, input int trip, input string name);
    real node;
    case (mode)
      2'b01:   node = core.sensor_out(tap_of(TRIM), temp_c);
      2'b10:   node = core.regulator_out(temp_c);
      default: node = core.ratio[trip] * core.regulator_out(temp_c);
    endcase
    node = node + core.buffer_offset;
    check(ATEST - node < AtestLimit && node - ATEST < AtestLimit,
          $sformatf("%s: ATEST %.4f V, expected %.4f V", name, ATEST, node));
  endtask

  // FORCED STATES
  // Values are held in module variables because a force cannot name automatic ones.
  logic       forced_start_q, forced_active, forced_waking, forced_clkc_q, forced_done_q;
  logic [1:0] forced_tm_sample, forced_mode;
  logic [4:0] forced_cycle, forced_temp_q;
  logic [2:0] forced_trip;
  logic [3:0] forced_result;

  task automatic force_state();
    force dut.start_q = forced_start_q;
    force dut.tm_sample = forced_tm_sample;
    force dut.mode = forced_mode;
    force dut.active = forced_active;
    force dut.waking = forced_waking;
    force dut.cycle = forced_cycle;
    force dut.trip = forced_trip;
    force dut.result = forced_result;
    force dut.clkc_q = forced_clkc_q;
    force dut.done_q = forced_done_q;
    force dut.temp_q = forced_temp_q;
    #10;
    release dut.start_q;
    release dut.tm_sample;
    release dut.mode;
    release dut.active;
    release dut.waking;
    release dut.cycle;
    release dut.trip;
    release dut.result;
    release dut.clkc_q;
    release dut.done_q;
    release dut.temp_q;
  endtask

  task automatic random_state(inout int seed);
    forced_start_q = $random(seed);
    forced_tm_sample = $random(seed);
    forced_mode = $random(seed);
    forced_active = $random(seed);
    forced_waking = $random(seed);
    forced_cycle = $random(seed);
    forced_trip = $random(seed);
    forced_result = $random(seed);
    forced_clkc_q = $random(seed);
    forced_done_q = $random(seed);
    forced_temp_q = $random(seed);
    force_state();
  endtask

  task automatic unknown_state();
    forced_start_q = 'x;
    forced_tm_sample = 'x;
    forced_mode = 'x;
    forced_active = 'x;
    forced_waking = 'x;
    forced_cycle = 'x;
    forced_trip = 'x;
    forced_result = 'x;
    forced_clkc_q = 'x;
    forced_done_q = 'x;
    forced_temp_q = 'x;
    force_state();
  endtask

  // idle design, TEMP kept
  task automatic resync();
    reset_expected();
    expect_temp = TEMP;
    expect_sample = TM;
    expect_mode = TM;
    expect_start = START;
    was_quiet = 1'b0;
    tracking = 1'b1;
  endtask

  // unused state forced in a scan
  task automatic unused_state(input int which, input int at_step, input string name);
    logic [4:0] temp_before;
    int         rises;
    temp_c = 60.0;
    pulse_start();
    cycles(at_step);
    temp_before = TEMP;
    tracking = 1'b0;
    case (which)
      0: begin force dut.trip = 3'd5; #10 release dut.trip; end
      1: begin force dut.trip = 3'd6; #10 release dut.trip; end
      2: begin force dut.trip = 3'd7; #10 release dut.trip; end
      3: begin force dut.done_q = 1'b1; #10 release dut.done_q; end
      4: begin force dut.trip = 3'd2; #10 release dut.trip; end
      default: begin force dut.cycle = '1; #10 release dut.cycle; end
    endcase
    rises = done_rises;
    cycles(1);
    check(AEN === 1'b0 && DONE === 1'b0 && RSEL === 5'b00000 && CLKC === 1'b0 && BEN === 1'b0,
          {name, ": idle with DONE low after one edge"});
    check(TEMP === temp_before, {name, ": TEMP kept"});
    expect_gate_closed(10, name);
    check(done_rises == rises, {name, ": no DONE"});
    resync();
    scan(60.0, {"scan after ", name});
  endtask

  // EN low in a scan
  task automatic en_low_in_scan(input int at_step, input string name);
    int rises;
    temp_c = 110.0;
    rises = done_rises;
    pulse_start();
    cycles(at_step);
    EN = 1'b0;
    #10;
    check(TEMP === 5'b11111 && DONE === 1'b0 && AEN === 1'b0 && BEN === 1'b0
          && RSEL === 5'b00000 && CLKC === 1'b0, {name, ": EN low resets at once"});
    cycles(3);
    EN = 1'b1;
    cycles(100);
    check(done_rises == rises && DONE === 1'b0 && AEN === 1'b0 && TEMP === 5'b11111,
          {name, ": no DONE from the aborted scan"});
    scan(trips[2] + Margin, {"scan after ", name});
  endtask

  // WATCHDOG
  initial begin
    repeat (CycleLimit) @(posedge CLK);
    $fatal(1, "seq_tb: no end after %0d cycles", CycleLimit);
  end

  // SEQUENCE
  int seeds [8] = '{1, 2, 3, 5, 8, 13, 21, 34};

  initial begin
    int         rises, start_edge, seed;
    logic [4:0] temp_before;

    // POWER-UP
    // Every flop starts unknown, EN is unknown and then falls, as while VDD ramps.
    EN = 1'bx;
    #1 EN = 1'b0;
    #10 check_reset("power-up, EN low");
    cycles(3);
    check_reset("power-up, EN low 3 cycles");
    reset_expected();
    tracking = 1'b1;

    phase = "EN low";
    START = 1'b1;
    expect_gate_closed(3, "START with EN low");
    check(AEN === 1'b0 && done_rises == 0, "START with EN low: no scan");
    START = 1'b0;
    cycles(1);
    EN = 1'b1;
    expect_gate_closed(20, "idle after EN");

    phase = "TRIM";
    for (int code = 0; code < 16; code++) begin
      TRIM = code[3:0];
      #10;
      check(TSEL === 4'($signed(TRIM) + 8) && TSELB === ~TSEL,
            $sformatf("TRIM %b gives TSEL %b", TRIM, TSEL));
    end
    cycles(1);

    // TRIP CROSSINGS
    // Each trip of the model is crossed from both sides at three TRIM codes.
    for (int code = 0; code < 3; code++) begin
      TRIM = code == 0 ? 4'b0000 : code == 1 ? 4'b0101 : 4'b1100;
      phase = $sformatf("trips at TRIM %b", TRIM);
      find_trips();
      cycles(2);
      for (int trip = 0; trip < 5; trip++) begin
        scan(trips[trip] - Margin, $sformatf("below trip %0d", trip));
        cycles(3);
        scan(trips[trip] + Margin, $sformatf("above trip %0d", trip));
        cycles(3);
      end
    end

    TRIM = 4'b0000;
    find_trips();
    phase = "range ends";
    scan(0.0, "bottom of the range");
    expect_gate_closed(20, "after a scan");
    scan(110.0, "top of the range");
    temp_before = TEMP;
    for (int i = 0; i < 3; i++) begin
      temp_c = 5.0;
      cycles(1);
    end
    check(TEMP === temp_before, "TEMP kept between scans while the temperature moves");

    // ANY PATTERN
    phase = "slot temperatures";
    scan_pattern(5'b10110);
    scan_pattern(5'b01001);
    scan_pattern(5'b10101);
    scan_pattern(5'b01010);
    cycles(3);

    // LONG START
    phase = "long START";
    temp_c = trips[1] + Margin;
    rises = done_rises;
    start_edge = edges + 1;
    START = 1'b1;
    cycles(100);
    check(done_rises == rises + 1 && done_edge - start_edge == ScanEdges
          && TEMP === 5'b00011 && DONE === 1'b1, "START held: one scan, TEMP 00011");
    temp_c = trips[3] + Margin;
    expect_gate_closed(300, "START held after the scan");
    check(done_rises == rises + 1 && TEMP === 5'b00011 && DONE === 1'b1 && AEN === 1'b0,
          "START held 400 cycles: exactly one scan");
    START = 1'b0;
    cycles(3);
    check(AEN === 1'b0 && DONE === 1'b1, "START falling starts nothing");
    scan(trips[3] + Margin, "the next START rise gives the second scan");

    // START DURING A SCAN
    // Extra pulses hit the wake, a slot and the last slot cycle.
    phase = "START during a scan";
    rises = done_rises;
    fork
      scan(trips[0] + Margin, "scan with three more STARTs");
      begin
        cycles(WakeInside);
        pulse_start();
        cycles(WakeEdges + 2 * SlotEdges + 3 - WakeInside);
        pulse_start();
        cycles(3 * SlotEdges - 6);
        pulse_start();
      end
    join
    cycles(80);
    check(done_rises == rises + 1 && DONE === 1'b1 && AEN === 1'b0 && TEMP === 5'b00001,
          $sformatf("START during a scan ignored: %0d DONE rises", done_rises - rises));

    phase = "START as EN rises";
    EN = 1'b0;
    cycles(3);
    EN = 1'b1;
    scan(trips[4] + Margin, "START in the cycle that EN rises");

    // EN LOW
    phase = "EN low in a scan";
    en_low_in_scan(WakeInside, "EN low in the wake");
    en_low_in_scan(WakeEdges + SlotEdges + SlotEdges / 2 + 1, "EN low in the slot of trip 3");
    en_low_in_scan(WakeEdges + SlotEdges - 1, "EN low while CLKC is high");

    // TEST MODE
    phase = "test mode";
    temp_c = 90.0;
    rises = done_rises;
    temp_before = TEMP;
    pulse_start();
    cycles(WakeEdges + SlotEdges);
    TM = 2'b01;
    cycles(1);
    check(BEN === 1'b0 && AEN === 1'b1 && RSEL === 5'b01000,
          "TM 01 in a scan: no action after one sample");
    cycles(1);
    check(BEN === 1'b1 && AEN === 1'b1 && MSEL === 3'b001 && RSEL === 5'b00001
          && DONE === 1'b0 && CLKC === 1'b0,
          "TM 01: scan aborted, buffer on, sensor and trip 0 selected");
    cycles(100);
    check(done_rises == rises && DONE === 1'b0 && AEN === 1'b1 && TEMP === temp_before,
          "TM 01: analog held on, no DONE, TEMP kept");
    check_atest(2'b01, 0, "TM 01");

    for (int count = 1; count <= 6; count++) begin
      pulse_start();
      check(RSEL === 5'(1 << (count % 5)), $sformatf("TM 01: step %0d selects %b", count, RSEL));
      cycles(1);
    end

    TM = 2'b11;
    cycles(2);
    check(MSEL === 3'b100 && RSEL === 5'b00010 && BEN === 1'b1,
          "TM 11: trip reference selected, trip kept");
    cycles(20);
    check_atest(2'b11, 1, "TM 11 at trip 1");
    pulse_start();
    cycles(1);
    pulse_start();
    cycles(20);
    check_atest(2'b11, 3, "TM 11 at trip 3");

    TM = 2'b10;
    cycles(1);
    TM = 2'b11;
    cycles(3);
    check(MSEL === 3'b100, "TM 10 for one cycle between 11 is ignored");

    TM = 2'b10;
    cycles(2);
    check(MSEL === 3'b010 && AEN === 1'b1 && BEN === 1'b1 && RSEL === 5'b01000,
          "TM 10: V_LTCSR selected, trip kept");
    cycles(20);
    check_atest(2'b10, 3, "TM 10");

    phase = "TM for one cycle";
    TM = 2'b00;
    cycles(1);
    TM = 2'b01;
    cycles(1);
    check(AEN === 1'b1 && BEN === 1'b1 && MSEL === 3'b010 && RSEL === 5'b01000,
          "TM 00 for one cycle between 10 and 01: test mode held");
    cycles(1);
    check(MSEL === 3'b001 && RSEL === 5'b01000, "TM 01 after 00 for one cycle: trip kept");

    TM = 2'b11;
    cycles(1);
    TM = 2'b10;
    cycles(1);
    check(MSEL === 3'b001, "TM 11 for one cycle between 01 and 10: not acted on");
    cycles(1);
    check(MSEL === 3'b010, "TM 10 after two samples");

    TM = 2'b11;
    cycles(1);
    TM = 2'b01;
    cycles(1);
    check(MSEL === 3'b010, "TM 11 for one cycle between 10 and 01: not acted on");
    cycles(1);
    TM = 2'b00;
    cycles(1);
    TM = 2'b10;
    cycles(3);
    check(AEN === 1'b1 && MSEL === 3'b010 && RSEL === 5'b01000,
          "TM 00 for one cycle between 01 and 10: trip kept");

    phase = "TM while stepping";
    START = 1'b1;
    TM = 2'b01;
    cycles(1);
    START = 1'b0;
    check(RSEL === 5'b10000 && MSEL === 3'b010, "START with a TM change: step taken, mode not yet");
    cycles(1);
    check(RSEL === 5'b10000 && MSEL === 3'b001, "TM 01 after two samples, trip kept");
    START = 1'b1;
    TM = 2'b00;
    cycles(1);
    START = 1'b0;
    TM = 2'b01;
    cycles(1);
    check(AEN === 1'b1 && BEN === 1'b1 && RSEL === 5'b00001 && MSEL === 3'b001,
          "START during TM 00 for one cycle: step taken, test mode held");
    pulse_start();
    TM = 2'b11;
    cycles(1);
    pulse_start();
    check(MSEL === 3'b100 && RSEL === 5'b00100, "steps across a change to TM 11");

    phase = "leaving test mode";
    TM = 2'b00;
    cycles(1);
    check(AEN === 1'b1 && BEN === 1'b1, "TM 00: no action after one sample");
    cycles(1);
    check(AEN === 1'b0 && BEN === 1'b0 && MSEL === 3'b000 && RSEL === 5'b00000
          && DONE === 1'b0 && CLKC === 1'b0, "TM 00: analog and buffer off, DONE low");
    check(done_rises == rises && TEMP === temp_before, "test mode: no DONE, TEMP kept");
    expect_gate_closed(20, "after test mode");
    scan(trips[2] + Margin, "scan after test mode");

    phase = "TM in a scan";
    rises = done_rises;
    fork
      scan(trips[3] + Margin, "scan with TM 01 for one cycle");
      begin
        cycles(31);
        TM = 2'b01;
        cycles(1);
        TM = 2'b00;
      end
    join
    fork
      scan(trips[1] + Margin, "scan with TM 11 for one cycle");
      begin
        cycles(60);
        TM = 2'b11;
        cycles(1);
        TM = 2'b00;
      end
    join
    check(done_rises == rises + 2, "one-cycle TM in a scan: both scans end");

    temp_before = TEMP;
    pulse_start();
    cycles(50);
    TM = 2'b11;
    cycles(2);
    check(MSEL === 3'b100 && RSEL === 5'b00001 && BEN === 1'b1 && DONE === 1'b0,
          "TM 11 in a scan: scan aborted, trip 0 reference selected");
    cycles(20);
    check_atest(2'b11, 0, "TM 11 at trip 0");
    TM = 2'b00;
    cycles(2);
    check(AEN === 1'b0 && TEMP === temp_before, "TM 11 abort: TEMP kept");

    phase = "test mode from idle";
    scan(trips[4] - Margin, "scan before test mode");
    TM = 2'b10;
    cycles(2);
    check(DONE === 1'b0 && BEN === 1'b1 && RSEL === 5'b00001 && MSEL === 3'b010,
          "test-mode entry from idle clears DONE and selects trip 0");
    EN = 1'b0;
    #10;
    check(AEN === 1'b0 && BEN === 1'b0 && MSEL === 3'b000 && RSEL === 5'b00000,
          "EN low in test mode resets at once");
    cycles(2);
    EN = 1'b1;
    cycles(3);
    check(BEN === 1'b1 && MSEL === 3'b010, "TM 10 held through EN low: test mode again");
    TM = 2'b00;
    cycles(3);
    scan(trips[0] - Margin, "scan after EN low in test mode");

    // UNUSED STATES
    phase = "unused states";
    unused_state(0, WakeEdges + SlotEdges + 5, "trip 5 in a slot");
    unused_state(1, WakeEdges + 2 * SlotEdges + 2, "trip 6 in a slot");
    unused_state(2, WakeEdges / 3, "trip 7 in the wake");
    unused_state(3, WakeEdges + 2 * SlotEdges + 2, "DONE set in a slot");
    unused_state(4, WakeEdges / 3, "trip 2 in the wake");
    unused_state(5, WakeEdges + 2 * SlotEdges + 2, "cycle all ones in a slot");

    // RESET TEST
    // Flops are forced to random or unknown values with EN high, then EN falls. Odd seeds
    // let the state run a few cycles first and drop EN while CLK is low.
    phase = "random states";
    foreach (seeds[i]) begin
      seed = seeds[i];
      tracking = 1'b0;
      TRIM = seed[3:0];
      random_state(seed);
      cycles(100);
      check(AEN === 1'b0 && BEN === 1'b0 && CLKC === 1'b0 && RSEL === 5'b00000
            && MSEL === 3'b000, $sformatf("seed %0d: random state settles to idle", seeds[i]));
      expect_gate_closed(10, $sformatf("seed %0d, settled", seeds[i]));

      random_state(seed);
      if (i % 2 == 1) begin
        cycles(i % 4);
        #500;
      end
      EN = 1'b0;
      #10 check_reset($sformatf("seed %0d, EN low", seeds[i]));
      cycles(2);
      check_reset($sformatf("seed %0d, EN low 2 cycles", seeds[i]));
      reset_expected();
      tracking = 1'b1;
      EN = 1'b1;
      cycles(2);
      find_trips();
      scan(trips[i % 5] + (i % 3 == 0 ? -Margin : Margin),
           $sformatf("seed %0d, scan after reset", seeds[i]));
    end

    phase = "unknown state";
    tracking = 1'b0;
    TRIM = 4'b0000;
    unknown_state();
    cycles(2);
    EN = 1'b0;
    #10 check_reset("unknown state, EN low");
    cycles(2);
    check_reset("unknown state, EN low 2 cycles");
    reset_expected();
    tracking = 1'b1;
    EN = 1'b1;
    cycles(2);
    scan(trips[2] - Margin, "scan after the unknown state");

    // SUMMARY
    phase = "summary";
    check(clkc_short == 0, $sformatf("%0d comparator clocks shorter than a cycle", clkc_short));
    for (int group = 0; group < Groups; group++)
      if (group_failures[group] > 0)
        $display("cycle monitor %s: %0d failures", group_name(group), group_failures[group]);
    $display("failures = %0d", failures);
    $display("checks = %0d", passed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
