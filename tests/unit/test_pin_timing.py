import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
STA_SCRIPT = os.path.join(ROOT, "flow", "seq_sta.tcl")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SC_HD = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = f"{SC_HD}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PROCS = ("port_paths", "setup_at_port", "hold_at_port", "output_delay", "port_load")
WIRE_PF = 0.005


def pin_procs():
    """The pin-timing procedures of the flow's STA script, as written there."""
    text = open(STA_SCRIPT).read()
    found = []
    for name in PROCS:
        match = re.search(rf"^proc {name} \{{.*?^\}}$", text, flags=re.M | re.S)
        assert match, f"{name} is not in {STA_SCRIPT}"
        found.append(match.group(0))
    return "\n".join(found)


def pin_capacitance_pf(cell, pin):
    """Larger of a pin's rise and fall capacitance in the tt Liberty."""
    text = open(LIBERTY).read()
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[body.index(f'pin ("{pin}")'):]
    values = [float(re.search(rf"\b{kind}_capacitance : ([0-9.]+);", body)[1]) for kind in ("rise", "fall")]
    return max(values)


def toy_netlist(slow_bit):
    """IN straight to a flop; one bit of BUS straight, the other through two buffers; NC unused."""
    fast_bit = 1 - slow_bit
    return f"""module toy (CLK, IN, BUS, NC, OUT);
  input CLK; input IN; input [1:0] BUS; input NC; output OUT;
  wire q, b1, b2, q_fast, q_slow;
  sky130_fd_sc_hd__dfxtp_1 reg_a (.CLK(CLK), .D(IN), .Q(q));
  sky130_fd_sc_hd__buf_1 out_buf (.A(q), .X(OUT));
  sky130_fd_sc_hd__dfxtp_1 reg_fast (.CLK(CLK), .D(BUS[{fast_bit}]), .Q(q_fast));
  sky130_fd_sc_hd__buf_1 delay_1 (.A(BUS[{slow_bit}]), .X(b1));
  sky130_fd_sc_hd__buf_1 delay_2 (.A(b1), .X(b2));
  sky130_fd_sc_hd__dfxtp_1 reg_slow (.CLK(CLK), .D(b2), .Q(q_slow));
endmodule
"""


def run_sta(tmp_path, body, slow_bit=1, setup_margin=0.0, hold_margin=0.0, in_delay=1.0, latency=0.0):
    (tmp_path / "toy.v").write_text(toy_netlist(slow_bit))
    script = f"""read_lef {SC_HD}/techlef/sky130_fd_sc_hd__nom.tlef
read_lef {SC_HD}/lef/sky130_fd_sc_hd.lef
read_liberty {LIBERTY}
read_verilog {tmp_path / 'toy.v'}
link_design toy
create_clock -name CLK -period 10 [get_ports CLK]
set_clock_uncertainty -setup {setup_margin} [get_clocks CLK]
set_clock_uncertainty -hold {hold_margin} [get_clocks CLK]
set_clock_latency -source {latency} [get_clocks CLK]
set_input_delay {in_delay} -clock CLK [get_ports {{IN BUS[*]}}]
set_output_delay 0 -clock CLK [get_ports OUT]
foreach net {{IN BUS[0] BUS[1]}} {{ set_load {WIRE_PF} [get_nets $net] }}
{pin_procs()}
{body}
"""
    (tmp_path / "toy.tcl").write_text(script)
    # the flow's own OpenROAD, which needs a technology before it links a netlist
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "toy.tcl")],
                         capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.M))
    return run, {name: float(value) for name, value in values.items()}


REPORT = """puts "setup = [setup_at_port [get_ports IN] 10]"
puts "hold = [hold_at_port [get_ports IN]]"
puts "bus_setup = [setup_at_port [get_ports BUS[*]] 10]"
puts "bus_hold = [hold_at_port [get_ports BUS[*]]]"
puts "bus0_setup = [setup_at_port [get_ports BUS[0]] 10]"
puts "bus1_setup = [setup_at_port [get_ports BUS[1]] 10]"
puts "bus0_hold = [hold_at_port [get_ports BUS[0]]]"
puts "bus1_hold = [hold_at_port [get_ports BUS[1]]]"
puts "out_max = [output_delay max [get_ports OUT]]"
puts "out_min = [output_delay min [get_ports OUT]]"
puts "load = [port_load [get_ports IN]]"
puts "bus_load = [port_load [get_ports BUS[*]]]"
set end [lindex [find_timing_paths -path_delay max -from [get_ports IN]] 0]
puts "library_setup = [sta::time_sta_ui [$end margin]]"
"""


# SETUP AND HOLD
def test_setup_is_the_flop_setup_for_a_direct_input(tmp_path):
    run, values = run_sta(tmp_path, REPORT)
    assert run.returncode == 0, run.stderr
    assert values["library_setup"] > 0.01
    assert values["setup"] == pytest.approx(values["library_setup"], abs=1e-6)


def test_setup_and_hold_take_the_margins_at_full_size(tmp_path):
    _, plain = run_sta(tmp_path, REPORT)
    _, margin = run_sta(tmp_path, REPORT, setup_margin=0.3, hold_margin=0.2)
    assert margin["setup"] - plain["setup"] == pytest.approx(0.3, abs=1e-6)
    assert margin["hold"] - plain["hold"] == pytest.approx(0.2, abs=1e-6)


def test_setup_and_hold_do_not_follow_the_input_delay(tmp_path):
    _, early = run_sta(tmp_path, REPORT, in_delay=1.0)
    _, late = run_sta(tmp_path, REPORT, in_delay=4.0)
    for name in ("setup", "hold", "bus_setup", "bus_hold"):
        assert late[name] == pytest.approx(early[name], abs=1e-6)


@pytest.mark.parametrize("slow_bit", [0, 1])
def test_bus_takes_its_worst_bit(tmp_path, slow_bit):
    _, values = run_sta(tmp_path, REPORT, slow_bit=slow_bit)
    slow, fast = f"bus{slow_bit}", f"bus{1 - slow_bit}"
    assert values[f"{slow}_setup"] > values[f"{fast}_setup"] + 0.05
    assert values[f"{fast}_hold"] > values[f"{slow}_hold"] + 0.05
    assert values["bus_setup"] == pytest.approx(values[f"{slow}_setup"], abs=1e-6)
    assert values["bus_hold"] == pytest.approx(values[f"{fast}_hold"], abs=1e-6)


# OUTPUT DELAY
def test_output_delay_counts_from_the_clock_port(tmp_path):
    _, plain = run_sta(tmp_path, REPORT)
    _, late = run_sta(tmp_path, REPORT, latency=0.5)
    assert 0.1 < plain["out_min"] <= plain["out_max"] < 2.0
    assert late["out_max"] - plain["out_max"] == pytest.approx(0.5, abs=1e-6)
    assert late["out_min"] - plain["out_min"] == pytest.approx(0.5, abs=1e-6)


# PIN LOADS
@pytest.mark.parametrize("slow_bit", [0, 1])
def test_port_load_is_pin_and_wire_in_ff(tmp_path, slow_bit):
    _, values = run_sta(tmp_path, REPORT, slow_bit=slow_bit)
    flop = pin_capacitance_pf("sky130_fd_sc_hd__dfxtp_1", "D")
    buffer = pin_capacitance_pf("sky130_fd_sc_hd__buf_1", "A")
    assert buffer != pytest.approx(flop, abs=1e-5)
    assert values["load"] == pytest.approx(1e3 * (flop + WIRE_PF), abs=1e-3)
    assert values["bus_load"] == pytest.approx(1e3 * (max(flop, buffer) + WIRE_PF), abs=1e-3)


# MISSING INPUT
@pytest.mark.parametrize("call", ["setup_at_port [get_ports NC] 10", "hold_at_port [get_ports NC]",
                                  "output_delay max [get_ports IN]", "port_load {}"])
def test_no_path_or_port_fails(tmp_path, call):
    run, values = run_sta(tmp_path, f'puts "figure = [{call}]"')
    assert "figure" not in values
    assert "Error" in run.stdout + run.stderr
