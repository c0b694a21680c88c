// Real-number model of the TCSR analog core, driven by the sequencer's selects.

`timescale 1ns / 1ps

module tcsr_model (
    input  real        temp_c,      // junction temperature
    input  logic       AEN,
    input  logic       AENB,
    input  logic       BEN,
    input  logic       BENB,
    input  logic [3:0] TSEL,
    input  logic [3:0] TSELB,
    input  logic [4:0] RSEL,
    input  logic [4:0] RSELB,
    input  logic [2:0] MSEL,
    input  logic [2:0] MSELB,
    input  logic       CLKC,
    output logic       CMP,
    output real        ATEST
);

  localparam real TrimTemp = 60.0;  // every polynomial is taken about the trim temperature
  localparam real Step     = 20.0;  // ns, settling update
  localparam real TesterTau = 20e-6;  // 20 pF on 1 Mohm, buffer off

  // FITTED PARAMETERS
  // One set a corner, read from the file named by +fit=PATH as "name index value" lines.
  real vtemp60 [16];          // sensor output at 60 C, by tap (TSEL)
  real slope [16];            // V/C
  real curvature [16];        // V/C^2
  real vlt60, vlt_slope, vlt_curvature;
  real ratio [5];             // trip tap over V_LTCSR
  real comparator_offset;     // CMP is 1 when VREFSEL - VTEMP exceeds it
  real wake_delay;            // s, V_LTCSR holds after AEN rises (regulator start-up)
  real tau_regulator;         // s, V_LTCSR after that delay
  real tau_sensor;            // s, VTEMP behind V_LTCSR
  real tau_reference;         // s, VREFSEL after a tap change
  real tau_buffer;            // s, ATEST after a TM change
  real buffer_offset;         // V, ATEST minus the selected node

  task automatic load_fit();
    string path, line, name;
    int fd, fields, index, count;
    real value;

    if (!$value$plusargs("fit=%s", path)) $fatal(1, "tcsr_model: no +fit=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tcsr_model: cannot open %s", path);
    count = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %d %f", name, index, value);
      if (fields != 3) $fatal(1, "tcsr_model: garbled line in %s after %0d values", path, count);
      if (index < 0 || index > (name == "ratio" ? 4 : name == "vtemp60" || name == "slope"
                                || name == "curvature" ? 15 : 0))
        $fatal(1, "tcsr_model: index %0d out of range for %s", index, name);

      // Icarus compares a string against case items by width, so the names go through if
      if (name == "vtemp60") vtemp60[index] = value;
      else if (name == "slope") slope[index] = value;
      else if (name == "curvature") curvature[index] = value;
      else if (name == "vlt60") vlt60 = value;
      else if (name == "vlt_slope") vlt_slope = value;
      else if (name == "vlt_curvature") vlt_curvature = value;
      else if (name == "ratio") ratio[index] = value;
      else if (name == "comparator_offset") comparator_offset = value;
      else if (name == "wake_delay") wake_delay = value;
      else if (name == "tau_regulator") tau_regulator = value;
      else if (name == "tau_sensor") tau_sensor = value;
      else if (name == "tau_reference") tau_reference = value;
      else if (name == "tau_buffer") tau_buffer = value;
      else if (name == "buffer_offset") buffer_offset = value;
      else $fatal(1, "tcsr_model: unknown parameter %s", name);
      count++;
    end
    $fclose(fd);
    if (count != 3 * 16 + 3 + 5 + 7) $fatal(1, "tcsr_model: %0d values in %s", count, path);
  endtask

  initial load_fit();

  // STATIC TRANSFER
  function automatic real sensor_out(input int tap, input real celsius);
    real dt;
    dt = celsius - TrimTemp;
    return vtemp60[tap] + slope[tap] * dt + curvature[tap] * dt * dt;
  endfunction

  function automatic real regulator_out(input real celsius);
    real dt;
    dt = celsius - TrimTemp;
    return vlt60 + vlt_slope * dt + vlt_curvature * dt * dt;
  endfunction

  // SELECT DECODE
  // Complements that disagree, or two taps at once, short nodes in the muxes: the model
  // then drives CMP unknown, so a bench sees it.
  logic selects_ok;
  int   reference_tap, monitor;

  always_comb begin
    selects_ok = AENB === ~AEN && BENB === ~BEN && TSELB === ~TSEL && RSELB === ~RSEL
              && MSELB === ~MSEL && $onehot0(RSEL) && $onehot0(MSEL);
    reference_tap = -1;
    for (int i = 0; i < 5; i++) if (RSEL[i] === 1'b1) reference_tap = i;
    monitor = -1;
    for (int i = 0; i < 3; i++) if (MSEL[i] === 1'b1) monitor = i;
  end

  // SETTLING
  // First-order steps at a fixed interval; each node moves toward its target by the exact
  // exponential share of the step. After AEN rises V_LTCSR holds for wake_delay (the
  // regulator's start-up), then settles with tau_regulator.
  real v_ltcsr = 0.0, vtemp = 0.0, vrefsel = 0.0;
  real vlt_before, elapsed, t_target, r_target, node;
  real woke_at = 0.0;          // ns, first step that saw AEN high
  logic awake = 1'b0;

  function automatic real settle(input real now, input real goal, input real tau,
                                 input real span = Step);
    return goal + (now - goal) * $exp(-span * 1e-9 / tau);
  endfunction

  initial ATEST = 0.0;

  always #(Step) begin
    // Time the wake from the first step that sees AEN high, up to a step late. An event on AEN
    // would race the step at the same instant and could start the delay early.
    if (AEN === 1'b1 && !awake) woke_at = $realtime;
    awake = AEN === 1'b1;

    // VTEMP and VREFSEL take V_LTCSR from before this step's update. With the updated value
    // they would lead the continuous response by up to a step and settle earlier than fitted.
    vlt_before = v_ltcsr;
    elapsed    = $realtime - woke_at - wake_delay * 1e9;
    if (AEN !== 1'b1) v_ltcsr = settle(v_ltcsr, 0.0, tau_regulator);
    else if (elapsed > 0.0)
      v_ltcsr = settle(v_ltcsr, regulator_out(temp_c), tau_regulator,
                       elapsed < Step ? elapsed : Step);

    t_target = AEN === 1'b1 ? sensor_out(TSEL, temp_c) * vlt_before / regulator_out(temp_c) : 0.0;
    vtemp    = settle(vtemp, t_target, tau_sensor);

    if (reference_tap >= 0) begin
      r_target = ratio[reference_tap] * vlt_before;
      vrefsel  = settle(vrefsel, r_target, tau_reference);
    end

    case (monitor)
      0: node = vtemp;
      1: node = v_ltcsr;
      2: node = vrefsel;
      default: node = 0.0;
    endcase
    if (BEN === 1'b1 && monitor >= 0) ATEST = settle(ATEST, node + buffer_offset, tau_buffer);
    else ATEST = settle(ATEST, 0.0, TesterTau);
  end

  // COMPARATOR
  // Decides on the rising clock and holds until AEN falls, which clears the hold latch.
  always @(posedge CLKC or posedge AENB)
    if (AENB === 1'b1) CMP <= 1'b0;
    else if (!selects_ok) CMP <= 1'bx;
    else CMP <= vrefsel - vtemp > comparator_offset;

  initial CMP = 1'b0;

endmodule
