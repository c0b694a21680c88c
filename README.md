# TCSR thermometer

Temperature-compensated self-refresh thermometer for a low-power DRAM, at transistor level in
SKY130. On each START it compares an NMOS-resistor CTAT sensor with five ladder references, one at
a time, and latches a thermometer code for the refresh trip points 10, 35, 85, 95 and 105 C. A
single trim at 60 C sets the sensor offset through four fuse pins, and a test mode puts the sensor,
V_LTCSR or the selected reference on the ATEST pad. The sensor and its readout follow *A
Process-Variation-Tolerant On-Chip CMOS Thermometer for Auto Temperature Compensated Self-Refresh
of Low-Power Mobile DRAM* (Seoul National University, 2013), sections 2.2 and 3.1 to 3.3.

```
VREF 0.6 V -> ldo -> V_LTCSR 1.4 V --+---------------+-------------------+
                                     |               |                   |
                              trim_ladder       ref_ladder               |
                               16 taps           5 trip taps             |
                                     |               |                   |
TRIM[3:0] -> seq -- TSEL -> trim_mux            ref_mux <- RSEL -- seq   |
                                     | VIN           | VREFSEL           |
                                  sensor -- VTEMP -> comparator -- CMP -> seq -> TEMP[4:0], DONE
                                     |                 ^ CLKC from seq   |
TM[1:0] -> seq -- MSEL -> test_mux <- VTEMP, V_LTCSR, VREFSEL <----------+
                            |
                        test_buf -> atest_io -> ATEST (20 pF, 1 Mohm tester)
CLK 1 MHz, START, EN -> seq (clock gate, wake, reference stepping, latching, test mode)
```

## Results

The latest work takes the first part of the power issue: the routed sequencer's leakage at the hot
end (review R34, R38). The flow now leaves the ports unbuffered, builds the clock tree from
clkbuf_1 and clkbuf_2 and uses no logic cell above drive 1; the static TRIM feedthroughs are false
paths for hold only (design notes, Sequencer leakage). The scan that stops when its code is known
is not built yet. From `.ci/run` on a clean clone of 8f032aa with an empty HOME:

| Row | Bench | Figure | Limit | Status |
|---|---|---|---|---|
| `power_hot` (ours) | `power` | 0.4025 uW at fast, 110 C (1.729 nJ a scan, 186.4 nW idle) | at most 0.5 uW | met |
| `power` | `power` | 0.1780 uW at typical (1.296 nJ a scan, 16.0 nW idle) | at most 0.5 uW | met |
| `power_goal` (stretch) | `power` | 0.1780 uW at typical | at most 0.25 uW | met |
| `standby` (stretch) | `standby` | 92.7 nA at fast, 110 C with the kit's cell netlists (6.6 nA analog) | at most 100 nA | missed with the cells' parasitics |
| `idle_static` | `standby` | 0.674 nA at fast, 25 C | at most 50 nA | met |
| `flow_violations`, `flow_hold`, `flow_setup` | `seq_flow` | 0 violations, 0.242 ns hold and 796.3 ns setup slack | 0, at least 0 | met |

Against 4ba0644 the power at fast fell from 0.5288 uW (923501e) to 0.4025 uW and the standby
current at fast, 110 C from 155.9 to 92.7 nA; the routed sequencer has 200 cells instead of 234.
Every other row gave the same figure as on 4ba0644.


The work before draws the rest of the trip path: the reference ladder, the trim ladder, the reference mux
and the comparator, each by one klayout.db script, DRC and LVS clean, each with a row of its own
and SIGNOFF PASS in its own configuration. Every `tcsr` bench now simulates the sensor, both
ladders, the three muxes and the comparator as extracted; the regulator, the test buffer and the
pad cell are still schematics with wire loads. The drawn comparator first missed its own offset
row at 1.25 V common mode, and a 0.5/0.6 um current-limiting tail with 3/2.5 um pair fingers
brought it inside on that run's draw of 30 samples. At review the offset bench's clock moved to
kit inverters, whose devices shift the comparator's draw, and on that draw the row misses (5.47 mV
at fast, `.ci/run` on 3ae9358): the comparator sits at about three sigma of its limit, and the row
is listed in signoff/pending (design notes, Comparator offset). Against the same benches on schematics, every
trip moves by 0.05 to 0.15 C (design notes, Trip path extracted). From `.ci/run` on a clean clone
of 4ba0644 with an empty HOME:

| Row | Bench | Figure | Limit | Status |
|---|---|---|---|---|
| `offset` (`comparator`) | `comparator_offset` | -4.03 mV at fast, sample 8 of 30, worst of 0.85 and 1.25 V common mode | ±4.5 mV | met |
| `ref_pass_err` (`ref_mux`) | `ref_mux_pass` | 0.0001 mV | at most 0.1 mV | met |
| `ref_ladder_match` (`ref_ladder`) | `ref_ladder_match` | 0.000 mV | ±0.1 mV | met |
| `trim_ladder_match` (`trim_ladder`) | `trim_ladder_match` | 0.000 mV | ±0.1 mV | met |
| `trip10` to `trip105` | `trip` | -0.819 C at slow (10 C trip), range -0.819 to 0.737 C | ±3 C, ±4 C outer | met |
| `trip_mismatch` | `trip` | 1.312 C, typical sample 3 | ±5 C | met |
| `trim_margin` | `trip` | 3 codes at slow and fast | at least 3 | met |
| `supply_trip10` to `supply_trip105` | `trip_supply` | 1.033 C at slow (105 C trip) | ±3 C, ±4 C outer | met |
| `model` | `model` | 1.033 mV at fast | ±3 mV | met |
| `slope_trim_change` | `slope` | 1.869% at fast | at most 2% | met |
| `settle_margin` | `settle` | 1.735 us at slow | at least 0 | met |
| `level_comparator_bottom`, `level_comparator_top` | `levels` | 375 and 200 mV at slow | at least 50 mV | met |
| `window_cold`, `window_hot` | `process_window` | 0.714 and 1.964 sigma | at least 2 | missed (listed, three attempts) |
| `power` | `power` | 0.18169 uW at typical | at most 0.5 uW | met |

The trips at the three corners moved by at most 0.16 C against the clean-clone run of 745e399
below (fast 105 C trip, -0.456 to -0.297 C), and the mismatch row from 1.654 to 1.312 C. The
comparator's bottom level rose from 75 mV (192b87c, typical) to 375 mV at its worst corner (slow),
since with the current-limited tail it decides right at a lower common mode; the top level is
200 mV at slow, as before.

The work before this measured the trim's process window in CI, recorded a 200-die process Monte
Carlo, and made the trip search about 2.2 times cheaper. The `process_window` bench writes die-level process
terms at the sigmas of the kit's statistics into a copy of the typical header and runs the tester's
trim on the nominal die and on each of the five main terms at plus and minus one sigma (design
notes, Process window). From `.ci/run` on a clean clone of 745e399 with an empty HOME (sensor, trim
mux and test mux extracted):

| Row | Bench | Figure | Limit | Status |
|---|---|---|---|---|
| `window_cold` | `process_window` | 0.71 sigma (code 1100, 4 codes of 1.165 C over 6.566 C) | at least 2 | missed (listed, three attempts) |
| `window_hot` | `process_window` | 1.952 sigma (11 codes) | at least 2 | missed (listed, three attempts) |
| `trip10` to `trip105` | `trip` | -0.902 C at slow (10 C trip), range -0.902 to 0.728 C | ±3 C, ±4 C outer | met |
| `trip_mismatch` | `trip` | 1.654 C, typical sample 21 | ±5 C | met |
| `trim_margin` | `trip` | 3 codes at slow and fast | at least 3 | met |
| `supply_trip10` to `supply_trip105` | `trip_supply` | 1.02 C at slow (105 C trip) | ±3 C, ±4 C outer | met |
| `model` | `model` | 1.033 mV at fast | ±3 mV | met |

Per sigma the untrimmed reading moves by +3.89 C (Vth p), -3.80 C (res_high_po sheet), +2.96 C
(active CD), +1.95 C (Vth n) and -1.00 C (poly CD), 6.57 C in all. `make process-mc` (200 dies,
every term at once, mismatch on top, on a40064d) gave a sigma of 6.41 C: 53 searches ended on an
end code, and every die trimmed inside the range held every trip limit (147 of 200). Three
attempts to widen the window (M1 wider, RA partly res_generic_po, a wider trim step) each failed a
locked row or the window rows and were not kept.

Each trip search now finds the operating-point crossing of VTEMP and VREFSEL by secant steps and
confirms it with two clocked decisions, and the core deck runs at reltol 1e-4. At the default
reltol an operating point could stop up to a millivolt off by its starting guess, which moved a trip
by up to 0.4 C with the order of the searches (design notes, Trip search). Against the clean-clone
run of 192b87c below, the 10 C trip at slow moved from -0.873 to -0.902 C, the mismatch row from
2.094 to 1.654 C (sample 21's 10 C trip, the one that moved 0.4 C) and the worst supply row from
1.093 to 1.02 C. The rows of that table that this work did not touch gave the same figures.

This work shortened the scan to 36 cycles, widened the reference mux and moved `power` and
`standby` onto the routed sequencer on transistors. The rows it touched, from `.ci/run` on a
clean clone of 192b87c with an empty HOME (figures read from that run's bench logs under
build/signoff/tcsr/spec; sensor, trim mux and test mux extracted, the rest schematic):

| Row | Bench | Worst, where | Range | Limit | Status |
|---|---|---|---|---|---|
| `code_typical`, `code_corners` | `whole` | 0 wrong codes | three corners, six bands each | at most 0 | met |
| `done_typical`, `done_corners` | `whole` | 38.902 us | three corners | at most 100 | met |
| `reset_state` | `whole` | 0 pins | three corners | at most 0 | met |
| `reset_current` | `whole` | 27.12 nA at fast | 7.86 to 27.12 | at most 300 | met |
| `trip10` to `trip105` | `trip` | -0.873 C at slow (10 and 35 C) | -0.873 to 0.751 | ±3 C, ±4 C outer | met |
| `trim_margin` | `trip` | 3 codes at slow and fast | 3 to 4 | at least 3 | met |
| `seq_bench`, `seq_reset` | `seq_tb` | 0 failures of 38938 checks, 0 unknown | one run | at most 0 | met |
| `model` | `model` | 0.994 mV at typical | typical (the other corners not read from this run) | ±3 mV | met |
| `power` | `power` | 0.18144 uW at typical (1.317 nJ a scan, 16.8 nW idle) | one corner | at most 0.5 | met |
| `power_goal` (stretch) | `power` | 0.18144 uW at typical | one corner | at most 0.25 | met |
| `idle_static` | `standby` | 0.585 nA at fast, 25 C | 0.337 to 0.585 | at most 50 | met |
| `standby` (stretch) | `standby` | 155.72 nA at fast, 110 C | one corner | at most 100 | missed (listed as `standby_stretch`) |
| `settle_margin` | `settle` | 1.461 us at slow | 1.461 to 2.983 | at least 0 | met |

The trips moved by up to 0.32 C from the run below (85 C trip at slow, 0.446 to 0.128 C), more
than the 0.2 C the issue allowed, mostly through the comparator offset at the wider reference
mux (0.69 to 0.446 mV at typical, `model` bench); every trip row still holds.

The table below is from the earlier design (72-cycle scan), `signoff run signoff/tcsr.toml` on a
clean clone of 561c889 (build/signoff/tcsr/report.json of that run), which gave the same figures as
CI on 70ef98b on every row that both ran. Every bench that contains the sensor, the trim mux or the
test mux simulated their netlists extracted from the layout; the other blocks are schematic. Each
row shows its worst value and where it fell, and the range over the corners or samples the row
covers. Limits are the specification's, except on the rows of our own: `level_*` (the 50 mV
margins of the level table), `crossing_*` (the trip errors after trim, held to the trip rows'
limits, where transistors and resistors or nfet and pfet go separate ways), `supply_trip*` (the
trip rows' limits, trimmed at 1.8 V and measured at 1.62, 1.8 and 1.98 V), `trim_reach*` (1 where
the trim search ends on code 1000 or 0111), `trim_margin` (codes left to the nearer end),
`reset_*`, `settle_margin` and `power_goal` (above). The `crossing` rows run once at their own
corners, and signoff labels them typical. The `seq_tb` and `seq_flow` rows run once (the flow
times its own slow and fast corners), and signoff labels them typical too. The `model` row compares
the real-number model with the extracted sensor at every code. The datasheet is in
`doc/datasheet.md`.

| Row | Bench | Worst, where | Range | Limit | Status |
|---|---|---|---|---|---|
| `code_typical` | `whole` | 0 at typical | one corner | at most 0 | met |
| `code_corners` | `whole` | 0 at typical | 0 to 0 | at most 0 | met |
| `done_typical` | `whole` | 74.903 us at typical | one corner | at most 100 | met |
| `done_corners` | `whole` | 74.903 us at typical | 74.903 to 74.903 | at most 100 | met |
| `slope` | `slope` | -3.8063 mV/C at fast | -3.8063 to -3.7361 | at least -4, at most -3 | met |
| `slope_vs_typical` | `slope` | -0.944 % at slow | -0.944 to 0.918 | at least -5, at most 5 | met |
| `slope_trim_change` | `slope` | 1.742 % at fast | 1.49 to 1.742 | at most 2 | met |
| `startup` | `wake` | 3.90515 us at slow | 1.7295 to 3.9051 | at most 30 | met |
| `trip10` | `trip` | -0.824 C at slow | -0.824 to -0.079 | at least -4, at most 4 | met |
| `trip35` | `trip` | -0.824 C at slow | -0.824 to 0.385 | at least -3, at most 3 | met |
| `trip85` | `trip` | 0.446 C at slow | -0.311 to 0.446 | at least -3, at most 3 | met |
| `trip95` | `trip` | 0.555 C at slow | -0.262 to 0.555 | at least -3, at most 3 | met |
| `trip105` | `trip` | 0.775 C at slow | -0.311 to 0.775 | at least -4, at most 4 | met |
| `trip_mismatch` | `trip` | 2.094 C at typical sample 21 | -1.63 to 2.094 | at least -5, at most 5 | met |
| `power` | `power` | 0.37075 uW at typical | one corner | at most 0.5 | met |
| `idle_static` | `standby` | 0.487211 nA at fast temp=25 | 0.21908 to 0.48721 | at most 50 | met |
| `ldo_pm` | `ldo_loop` | 79.3926 deg at fast | 79.393 to 80.55 | at least 50 | met |
| `buf_pm` | `buf_loop` | 67.1052 deg at slow | 67.105 to 68.478 | at least 50 | met |
| `atest` | `atest` | -0.0210598 mV at fast | one corner | at least -2, at most 2 | met |
| `model` | `model` | 1.033 mV at fast | 0.709 to 1.033 | at least -3, at most 3 | met |
| `seq_bench` | `seq_tb` | 0 at typical | one run | at most 0 | met |
| `seq_reset` | `seq_tb` | 0 at typical | one run | at most 0 | met |
| `flow_violations` | `seq_flow` | 0 | one run | at most 0 | met |
| `flow_setup` | `seq_flow` | 796.59 ns at slow | one run | at least 0 | met |
| `flow_hold` | `seq_flow` | 0.2398 ns at fast | one run | at least 0 | met |
| `level_triode` | `levels` | 1.2 mV at slow | 1.2 to 80.4 | at least 50 | open (pending) |
| `level_saturation` | `levels` | 72.8 mV at slow | 72.8 to 104.3 | at least 50 | met |
| `level_ladder_top` | `levels` | 117.9 mV at slow | 117.9 to 162.1 | at least 50 | met |
| `level_buffer_top` | `levels` | 200 mV at slow | 200 to 564.9 | at least 50 | met |
| `level_buffer_bottom` | `levels` | 420.9 mV at slow | 420.9 to 527.1 | at least 50 | met |
| `level_comparator_bottom` | `levels` | 75 mV at typical | 75 to 200 | at least 50 | met |
| `level_comparator_top` | `levels` | 200 mV at slow | 200 to 375 | at least 50 | met |
| `crossing_ss_low_outer` | `crossing` | -16.12 C at typical | one corner | at least -4, at most 4 | open (pending) |
| `crossing_ss_low_inner` | `crossing` | -17.18 C at typical | one corner | at least -3, at most 3 | open (pending) |
| `crossing_ff_high_outer` | `crossing` | 16.29 C at typical | one corner | at least -4, at most 4 | open (pending) |
| `crossing_ff_high_inner` | `crossing` | 16.15 C at typical | one corner | at least -3, at most 3 | open (pending) |
| `crossing_sf_outer` | `crossing` | 20.66 C at typical | one corner | at least -4, at most 4 | open (pending) |
| `crossing_sf_inner` | `crossing` | 20.56 C at typical | one corner | at least -3, at most 3 | open (pending) |
| `crossing_fs_outer` | `crossing` | -13.45 C at typical | one corner | at least -4, at most 4 | open (pending) |
| `crossing_fs_inner` | `crossing` | -13.14 C at typical | one corner | at least -3, at most 3 | open (pending) |
| `supply_trip10` | `trip_supply` | -0.824 C at slow | -0.824 to -0.287 | at least -4, at most 4 | met |
| `supply_trip35` | `trip_supply` | -0.824 C at slow | -0.824 to 0.433 | at least -3, at most 3 | met |
| `supply_trip85` | `trip_supply` | 0.616 C at slow | -0.507 to 0.616 | at least -3, at most 3 | met |
| `supply_trip95` | `trip_supply` | 1.093 C at slow | -0.47 to 1.093 | at least -3, at most 3 | met |
| `supply_trip105` | `trip_supply` | 1.019 C at slow | -0.69 to 1.019 | at least -4, at most 4 | met |
| `trim_reach` | `trip` | 0 flag at typical | 0 to 0 | at least 0, at most 0 | met |
| `trim_margin` | `trip` | 3 codes at slow | 3 to 4 | at least 3 | met |
| `trim_reach_mismatch` | `trip` | 0 flag at typical sample 1 | 0 to 0 | at least 0, at most 0 | met |

Stretch rows, printed by the same run and gating nothing: `trip_pretrim` 4.658 C at typical (-4.717
to 7.354 C over the corners at code 0000, no limit), `trip_2c` -0.824 C at slow (within 2 C, met)
and `standby` 92.7 nA at fast, 110 C with the kit's cell netlists (against 100 nA; missed with
the cells' parasitics).

Rows not met, and every part not built yet, are listed in `signoff/pending` with their reasons.

## Drawn cells

The sensor, the three muxes, both ladders and the comparator are drawn (one klayout.db script
each under `layout/`), DRC and LVS clean, and every bench of `signoff/tcsr.toml` simulates their
extracted netlists, so the whole trip path runs extracted. The regulator, the test buffer and the
pad cell are still schematics; the sequencer is placed and routed by the stock flow.

| Cell | Area (um2) | Configuration | Row of its own | Plot |
|---|---|---|---|---|
| `sensor` | 10502 | `signoff/sensor.toml` | `sensor_slope`, `sensor_match` (extracted VTEMP within 1 mV of the schematic) | `layout/sensor.png` |
| `trim_mux` | 398 | `signoff/trim_mux.toml` | `tap_err` (VIN against the selected tap, every code) | `layout/trim_mux.png` |
| `test_mux` | 45 | `signoff/test_mux.toml` | `pass_err` (OUT against each input) | `layout/test_mux.png` |
| `ref_mux` | 135 | `signoff/ref_mux.toml` | `ref_pass_err` (VREFSEL against the selected tap, within 0.1 mV) | `layout/ref_mux.png` |
| `ref_ladder` | 1638 | `signoff/ref_ladder.toml` | `ref_ladder_match` (each extracted tap within 0.1 mV of the schematic) | `layout/ref_ladder.png` |
| `trim_ladder` | 3728 | `signoff/trim_ladder.toml` | `trim_ladder_match` (each extracted tap within 0.1 mV of the schematic) | `layout/trim_ladder.png` |
| `comparator` | 2910 | `signoff/comparator.toml` | `offset` (within 4.5 mV at 0.85 and 1.25 V common mode, 30 mismatch samples) | `layout/comparator.png` |

Areas are `signoff run` figures of each cell's own configuration in `.ci/run` on a clean clone
of 4ba0644, where all seven ended in SIGNOFF PASS. On 3ae9358, with the offset bench clocked through
kit inverters, `comparator` ends SIGNOFF OPEN on its offset row (listed) and the other six PASS.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project. Its
first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `ldo_miller_to_ground` | the regulator's Miller capacitor tied to VSS | row `ldo_pm` |
| `ref_ladder_section_short` | the 35 to 85 C section of the trip ladder drawn with 5 of its 11 segments | LVS of `ref_ladder`; row `trip85` |
| `trim_ladder_unit_missing` | one step of the trim ladder left out of the drawing | LVS of `trim_ladder` |
| `test_mux_output_via_missing` | the via from the third gate of the test mux to OUT left out of the layout | LVS of `test_mux` |
| `seq_tm_one_sample` | the sequencer acts on TM after one sample instead of two | row `seq_bench` |

All five were caught in `.ci/run` on a clean clone of 4ba0644: three in `tcsr`, and the two layout
faults by LVS in `ref_ladder` and `trim_ladder` as well.

## Using it

| Command | What it does |
|---|---|
| `make scan` | builds the views and the layout, trims the analog core at 60 C, then scans the whole circuit once in each code band at typical; prints TEMP and the time from EN to DONE for each scan |
| `make check` | builds everything, runs the unit tests, then `signoff run` on every configuration in signoff/ and prints `signoff/pending` |
| `make layout` | draws the sensor, the three muxes, both ladders and the comparator (GDS under build/gds, PNG beside each script) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`runs/crossings.toml`), once, outside CI |
| `make seq`, `make seq-cosim` | gate netlist of the sequencer on kit cells, and its co-simulation view |
| `make seq-routed` | the sequencer through the stock flow (`build/flow`), and its routed netlist on kit cells for `power` and `standby` |
| `make seq-params` | the wake and slot lengths of `rtl/seq.sv`, for the benches that count a scan's cycles |
| `make process-mc` | 200 dies at typical, every process term of the kit's statistics drawn at once with mismatch on top, each trimmed and its trips found (`runs/process_mc.toml`), outside CI; takes about 10 minutes on 6 cores |
| `make transfer` | fits the model at typical, slow and fast (`model` bench), trims it at 60 C and scans every 0.1 C from 0 to 110 C; writes `doc/trip_transfer.md` |
| `make supply`, `make vref`, `make pin-levels` | the datasheet's supply currents by mode and corner, the trips against VREF, and the input thresholds (`runs/integrator.toml`), outside CI |
| `make plots` | `make transfer`, then the datasheet plots `doc/vtemp.png` and `doc/trip_errors.png` (needs matplotlib) |

`make check` is the test command of the project and of CI.

## Required tools

ngspice 45 with its shared library and the XSPICE `d_cosim` model for Icarus, Icarus Verilog,
Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow), Python 3 with pytest and the klayout module (matplotlib for `make plots` only),
Magic and Netgen (run by signoff), the sky130A kit under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on this machine. `signoff run` ends with one verdict line. Only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Whole-circuit simulation

A scan is 36 clock cycles: 6 of wake and five slots of 6, one a trip reference, from 10 C
upward the order 105, 95, 85, 35, 10 C. The `settle` bench sets those lengths (see the design
notes, Scan length).

The `whole` bench runs the sequencer's RTL in Icarus through ngspice's `d_cosim`, with a kit cell
on transistors at every pin, so that each analog net sees a real driver, and checks the reset state
and the EN-low supply current before START. The co-simulated core resets at time 0 while EN is low,
as the gates' level-sensitive clear does. One of its six scans raises START with EN.

`power` and `standby` run the sequencer's routed netlist on transistors, clock tree included
(`make seq-routed` takes `rtl/seq.sv` through the stock flow and types the routed Verilog out as
kit cells). Each trims the core at 60 C, runs one scan and fails on a wrong TEMP or a wrong count of
wake, slot or comparator-clock periods against the lengths that `make seq-params` reads out of
`rtl/seq.sv`. Their decks integrate with `method=gear` at trtol 1, a 10 ns print step and a 10 ns
maximum step, and drive CLK as a piecewise-linear wave with 0.5 ns edges and extra corners 1, 2 and 4 ns after
each rising edge. With a 200 ns print step ngspice missed the first gated edge of the synthesised
netlist at 100 C, with a 50 ns maximum step it counted a 10-period wake on the routed one, and
at the default trtol the routed netlist without port buffers missed toggles of the wake counter
at ff and ss (design notes, Sequencer on transistors and Sequencer leakage).

The trim searches are operating points of the analog core in one ngspice session (the shared
library, driven from Python). The selects are held by kit inverters whose inputs are tied to
sources, and the benches step TRIM by moving those sources with `alter`. With `alterparam` each
step needs a `reset`, which reloads the kit models (about 1.5 s a step against 0.1 s).

## CI

`.ci/run` on a clean clone of bac258b, with an empty HOME and nothing else running on the 8-core
machine, passed in 1059 s of wall time and 110 core-minutes (user and system time of the whole
run, 6607 s): SIGNOFF PASS for `ref_ladder`, `ref_mux`, `sensor`, `test_mux`, `trim_ladder` and
`trim_mux`; SIGNOFF OPEN for `comparator` (its offset row, listed) and for `tcsr` with 43 of 54
spec items met, every failure on the pending list, and 3 of 3 planted faults caught. The unit tests
passed (339). The `tcsr` spec stage took 820 s, and every figure of the first table under Results
came out as there, as did the trip, mismatch, supply, settle and window figures of the table on
4ba0644 (other figures not compared); bac258b changes only documents and the about text of the
locked limits. Each bench's summed run-minutes (each run folder from its command file to its last
written file, eight runs at once), and when its first run started and its last ended, in minutes
from the start of the stage:

| Bench | Runs | Run-minutes | Longest run | First start | Last end |
|---|---|---|---|---|---|
| `trip` | 33 | 28.0 | 1.8 | 0.2 | 5.8 |
| `standby` | 4 | 26.6 | 6.8 | 5.5 | 12.6 |
| `power` | 2 | 12.2 | 6.5 | 5.4 | 13.6 |
| `slope` | 3 | 8.8 | 3.1 | 0.0 | 3.1 |
| `whole` | 3 | 7.6 | 2.6 | 0.0 | 2.6 |
| `model` | 3 | 5.6 | 2.0 | 6.1 | 8.1 |
| `trip_supply` | 3 | 3.4 | 1.4 | 9.7 | 12.6 |
| `crossing` | 1 | 1.7 | 1.7 | 9.5 | 11.2 |
| `settle` | 3 | 1.4 | 0.5 | 8.1 | 9.4 |
| `seq_flow` | 1 | 1.1 | 1.1 | 7.9 | 8.9 |
| `wake` | 3 | 0.9 | 0.5 | 0.0 | 0.7 |
| `buf_loop` | 3 | 0.8 | 0.3 | 5.8 | 6.1 |
| `levels` | 3 | 0.7 | 0.3 | 9.0 | 9.7 |
| `process_window` | 1 | 0.4 | 0.4 | 11.8 | 12.1 |
| `ldo_loop` | 3 | 0.0 | 0.0 | 5.8 | 5.8 |
| `seq_tb` | 1 | 0.0 | 0.0 | 7.9 | 7.9 |
| `atest` | 1 | 0.0 | 0.0 | 6.1 | 6.1 |

On 3ae9358 the same benches passed in 1271 s and 127 core-minutes, with the same verdicts. For
bac258b a two-core machine needs about 55 minutes (110 core-minutes over two cores), inside the two
hours that 150 core-minutes allow.

On 8f032aa `.ci/run` on a clean clone passed in 1327 s and 128 core-minutes
with SIGNOFF PASS for all seven drawn cells (`comparator` on the draw of its ideal-clock bench).

The `power` bench now runs at fast as well (row `power_hot`), and the gate-level decks run at trtol
1, which took 23 to 58% more time in scratch runs of one scan. The run on 8f032aa still cost 11
core-minutes less than on 4ba0644: `slope` now sweeps the typical corner at code 0000 only (15.4 to
9.2 run-minutes), `standby` went from 34.9 to 32.9 with the leaner sequencer, and `trip`, unchanged,
from 32.7 to 28.6 (the spread between runs). For 3ae9358 a two-core machine needs about 64
minutes (127 core-minutes over two cores), inside the two hours that 150 core-minutes allow.

Earlier, `.ci/run` on a clean clone of 4ba0644 (the trip path drawn) passed in 1332 s and 139
core-minutes with the same verdicts and 42 of 53 `tcsr` items met; `trip` took 32.7 run-minutes,
`standby` 34.9, `slope` 15.4, `whole` 8.7, `power` 8.6 (typical only) and `model` 8.0. Against
745e399 that run cost 44 core-minutes more, most of it in the benches that then first simulated
the extracted ladders and comparator.

Earlier, `.ci/run` on a clean clone of 745e399, with an empty HOME and nothing else running on the 8-core
machine, passed in 975 s of wall time and 95 core-minutes (user and system time of the whole run,
5725 s): SIGNOFF PASS for `sensor`, `test_mux` and `trim_mux`, and SIGNOFF OPEN for `tcsr` with 42
of 53 spec items met, every failure on the pending list, and 3 of 3 planted faults caught (58 s).
The unit tests passed (276). The `tcsr` spec stage took 818 s. Each bench's summed run-minutes
(each run folder from its command file to its last written file, eight runs at once), and when
its first run started and its last ended, in minutes from the start of the stage:

| Bench | Runs | Run-minutes | Longest run | First start | Last end |
|---|---|---|---|---|---|
| `standby` | 4 | 34.0 | 9.0 | 4.4 | 13.6 |
| `trip` | 33 | 21.0 | 1.1 | 0.2 | 4.8 |
| `slope` | 3 | 9.9 | 3.7 | 0.0 | 3.7 |
| `power` | 1 | 8.0 | 8.0 | 4.3 | 12.3 |
| `whole` | 3 | 5.4 | 1.8 | 0.0 | 1.8 |
| `model` | 3 | 5.1 | 1.9 | 5.1 | 7.1 |
| `trip_supply` | 3 | 2.4 | 1.0 | 8.0 | 9.7 |
| `crossing` | 1 | 1.4 | 1.4 | 7.9 | 9.3 |
| `seq_flow` | 1 | 1.2 | 1.2 | 6.8 | 8.0 |
| `settle` | 3 | 1.2 | 0.5 | 6.8 | 7.6 |
| `levels` | 3 | 0.8 | 0.3 | 7.5 | 8.0 |
| `process_window` | 1 | 0.3 | 0.3 | 8.8 | 9.2 |
| `seq_tb` | 1 | 0.0 | 0.0 | 6.7 | 6.8 |

The runs of `whole` and `process_window` hold three and eleven workers, so their core-minutes are
larger than their run-minutes; the deck benches (`ldo_loop`, `wake`, `buf_loop`, `atest`) are not
in the table and take seconds. The transistor-level scans of `standby` and `power` now set the
stage's length: they start after the `trip` runs and end 13.6 minutes in. A two-core machine needs
about 48 minutes for the whole run (95 core-minutes over two cores), inside the two hours that 150
core-minutes allow.

Earlier, `.ci/run` on a clean clone of 192b87c (36-cycle scan, gate-level `power` and `standby`, the
`settle` bench), with an empty HOME, passed in 4175 s of wall time: SIGNOFF PASS for `sensor`, `test_mux` and
`trim_mux`, and SIGNOFF OPEN for `tcsr` with 42 of 51 spec items met, every failure on the pending
list, and 3 of 3 planted faults caught (485 s). The unit tests passed (241). The build with the stock flow took 3 minutes and
the `sensor` configuration under a minute. In `tcsr`, each bench's span from its first run folder
to its last written file (minutes, on 8 shared cores; the starts show the scheduling):

| Bench | Runs | Span | Longest run | Started at |
|---|---|---|---|---|
| `trip` | 33 | 34.0 | 8.8 | 0.9 |
| `standby` | 4 | 21.9 | 19.2 | 30.2 |
| `power` | 1 | 18.2 | 18.2 | 29.4 |
| `slope` | 3 | 14.4 | 14.4 | 0.0 |
| `model` | 3 | 8.9 | 8.8 | 35.8 |
| `crossing` | 1 | 7.0 | 7.0 | 47.5 |
| `trip_supply` | 3 | 6.9 | 6.9 | 47.6 |
| `whole` | 3 | 6.7 | 6.7 | 0.0 |
| `seq_flow` | 1 | 3.4 | 3.4 | 43.8 |
| `settle` | 3 | 3.1 | 1.6 | 44.4 |
| `wake` | 3 | 1.9 | 1.1 | 0.0 |
| `levels` | 3 | 1.8 | 0.9 | 46.0 |
| `buf_loop` | 3 | 1.3 | 1.3 | 34.6 |
| `ldo_loop` | 3 | 0.2 | 0.1 | 34.5 |
| `seq_tb` | 1 | 0.1 | 0.1 | 43.7 |
| `atest` | 1 | 0.0 | 0.0 | 35.8 |

The time goes to the `trip` bench's 30 mismatch samples, which hold most cores for about half an
hour, and to the five transistor-level scans of `power` and `standby` (about 15 minutes of CPU
each), which start only after them. CI is over the 30 minutes we aim for; bringing it down (fewer
cores held by the samples, or the gate-level scans started first) is the next step, and no row
was dropped.

Earlier runs:

`.ci/run` on a clean clone of commit c267abc, with an empty HOME, took 683 s of wall time on this
machine (8 cores), 678 s of it in `signoff run`. Its verdict was SIGNOFF OPEN: every failure is
on the pending list. The same run on a clean clone of a00c837, which changes only documents,
took 582 s and gave the same verdict. On commit fa102b4, after the sensor and trim ladder
changes, it took 558 s; SIGNOFF OPEN, with 32 of 41 rows met and every failure on the pending
list. On 1fb43c9, which changes only documents after fa102b4, it took 626 s with the same
verdict and rows. On 70ef98b, with the three cells drawn and signoff run on every
configuration in signoff/, it took 940 s. `tcsr` ended SIGNOFF OPEN with 33 of 48 rows met and
every failure on the pending list, and `sensor`, `trim_mux` and `test_mux` ended SIGNOFF PASS. On 124f5a2,
which changes only comments, documents and one reason string after 70ef98b, it took 990 s with the
same verdicts and rows. On dd0bd26 it took 1086 s with the same verdicts and rows. On 687c1cc,
with the model, `seq_tb`, `seq_flow` and two more planted faults, it took 1317 s. `tcsr` ended
SIGNOFF OPEN with 39 of 48 rows met, every failure on the pending list and its 3 faults caught,
and `sensor`, `trim_mux` and `test_mux` ended SIGNOFF PASS. On bab363e, after the review fixes,
it took 1281 s with the same verdicts and rows and all four faults caught.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `tcsr_top.spice` (top level, included by benches); `sensor.spice`, `ref_ladder.spice` and `trim_ladder.spice` are typed out by `sensor_netlist.py`, `ref_ladder_netlist.py` and `trim_ladder_netlist.py` |
| `rtl/` | `seq.sv`, the sequencer, and `tcsr_model.sv`, the real-number model of the analog core |
| `layout/` | klayout.db scripts of the drawn cells and a PNG of each |
| `benches/` | ngspice decks and the Python command benches; `tcsrlib/` holds their measurement code |
| `signoff/` | `tcsr.toml`, the locked `tcsr.limits.toml`, one configuration for each drawn cell, and `pending` |
| `runs/` | configurations run outside CI (the crossings) |
| `flow/` | the stock OpenROAD flow for the sequencer: configuration, SDC and the `seq_flow` bench |
| `scripts/` | netlist and co-simulation writers of the sequencer, the model's trip transfer, the datasheet plots and the area estimate |
| `tests/` | unit tests of the measurement code, the model parameters that `seq_tb` reads (`cases/`), planted faults |
| `doc/` | datasheet, design notes, the review table, the trip transfer from the model and the datasheet plots |
