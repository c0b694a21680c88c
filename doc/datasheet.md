# TCSR thermometer datasheet

The TCSR thermometer is a temperature-compensated self-refresh sensor for a low-power DRAM in
SKY130, one 1.62 to 1.98 V supply. On each START pulse it compares an NMOS-resistor CTAT sensor
with five ladder references, one at a time, and latches a thermometer code for the refresh trip
points 10, 35, 85, 95 and 105 C, about 37 us after START. At 125 scans per second it draws 0.178 uW at 25 C and 0.40 uW at 110 C (typical and fast corners; `power` in `.ci/run` on 8f032aa, whole circuit on transistors, trip path extracted). A
single trim at 60 C sets the sensor offset through four fuse pins, and a test mode puts the
sensor, the regulated ladder supply V_LTCSR or the selected trip reference on the ATEST pad.

## Block diagram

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
                        test_buf -> atest_io -> ATEST
CLK 1 MHz, START, EN -> seq (clock gate, wake, reference stepping, latching, test mode)
```

The regulator is a two-stage Miller OTA with a res_high_po divider, and every ladder hangs from
its output, so the references and the sensor level track one supply. The sensor's first stage
(M1 in triode against a poly resistor) sets V_NODE from the trim tap, a common-source M2 with
poly source and drain resistors gives the slope through RD/RS, and a pfet source follower shifts
the level up to VTEMP. The comparator is a StrongARM latch with a hold latch. The test path is a
transmission-gate 3:1 mux and a unity-gain two-stage buffer, closed at the pad side of a series
poly resistor. The sequencer is synthesised to sky130_fd_sc_hd and only its clock-gating cell
sees CLK between scans.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared by the analog blocks and the logic |
| VREF | in | 0.6 V reference from the system |
| CLK | in | 1 MHz, free-running |
| EN | in | synchronous to CLK. Low turns every block off and resets the sequencer (TEMP = 11111, DONE = 0). It must be low while VDD ramps |
| START | in | synchronous to CLK, high for at least one rising edge. One scan a rising START |
| TRIM[3:0] | in | fuse word, two's complement offset, 0000 untrimmed |
| TM[1:0] | in | synchronous to CLK, test mode (see Test modes) |
| TEMP[4:0] | out | bit i is 1 above trip i (10, 35, 85, 95, 105 C), so 00000 is below 10 C and 11111 above 105 C. Reads 11111 after reset |
| DONE | out | high while TEMP holds a finished scan, low from START, test-mode entry or EN low |
| ATEST | analog | test buffer output behind a 1 kohm poly resistor and a grounded-gate clamp |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | 0 | | 110 | C |
| VREF | 0.584 | 0.6 | 0.617 | V |
| CLK frequency | | 1 | | MHz |
| Digital input low | | | 0.3 VDD | V |
| Digital input high | 0.7 VDD | | | V |
| Scan rate | | 125 | | scans/s |
| ATEST load (tester) | | 20 pF parallel 1 Mohm | | |

At either end of the VREF range a trip of the slow corner reaches its limit, with no room left
for mismatch (see Reference input).

## Operation

A rising START opens the clock gate and turns on the regulator, the ladders and the sensor. After
6 cycles of wake, five slots of 6 cycles follow, 105 C first, so a scan is 36 cycles. The 105 C
tap is selected from the start of the wake. Each slot selects its reference tap, lets it settle
into the comparator's 2 pF input, clocks the comparator once on the last cycle and stores the
bit. At slow, 0 C the slowest tap is within 0.5 mV of its final value 1.5 us before its decision
(`settle` bench). After the 10 C slot TEMP is latched and DONE rises, and the analog
blocks and the clock gate turn off. TEMP changes only at the end of a whole scan. A START during
a scan is ignored. EN low resets the sequencer at any time, and every unused state decodes to
idle with DONE low.

## Characteristics

Figures are from `.ci/run` on a clean clone of 8f032aa (the routed sequencer without port buffers)
where the row says 8f032aa, from `.ci/run` on a clean clone of 4ba0644 (the bench logs and report
of its `signoff run signoff/tcsr.toml`) where the row says 4ba0644, from `.ci/run` on a clean clone of 192b87c where
the row says 192b87c, and from `signoff run signoff/tcsr.toml` on a clean clone of 561c889, the
design before the 36-cycle scan and the wider reference mux, otherwise. In 4ba0644 and 8f032aa the sensor, both
ladders, the three muxes and the comparator are simulated as extracted from their layouts (the
whole trip path), and the regulator, the test buffer and the pad cell as schematics with wire
loads; in the older runs only the sensor, the trim mux and the test mux were extracted. The
extraction is Magic's and captures capacitance only, so no wiring resistance of the drawn cells is
simulated. The corners are typical (tt, 1.8 V, 25 C), slow (ss, 1.62 V, 0 C, resistors and
capacitors high) and fast (ff, 1.98 V, 110 C, resistors and capacitors low).

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Trip error after trim, 10 and 105 C | three corners | -0.82 to +0.74 C | ±4 C | extracted trip path, `trip`, 4ba0644 |
| Trip error after trim, 35, 85 and 95 C | three corners | -0.80 to +0.51 C | ±3 C | extracted trip path, `trip`, 4ba0644 |
| Trip error after trim, 30 mismatch samples | typical, worst sample | +1.31 C | ±5 C | extracted trip path with mismatch, `trip`, 4ba0644 |
| Trip error after trim, supply moved | trimmed at 1.8 V, read at 1.62 to 1.98 V | -0.84 to +1.03 C | ±3 C (±4 C outer) | extracted trip path, `trip_supply`, 4ba0644 |
| Trip error before trim | code 0000, three corners | -4.59 to +7.42 C | reported | extracted trip path, `trip`, 4ba0644 |
| Trim code found at 60 C | typical, slow, fast | 1100, 1011, 0100 | 3 codes from either end | extracted trip path, `trip`, 4ba0644 |
| Sensor slope | code 0000, 0 to 110 C | -3.81 to -3.74 mV/C | -3.0 to -4.0 mV/C | extracted sensor, `slope`, 4ba0644 |
| Slope against typical | | -0.94 to +0.91% | ±5% | extracted sensor, `slope`, 4ba0644 |
| Slope change over the 16 codes | | 1.54 to 1.87% | 2% | extracted sensor and trim ladder, `slope`, 4ba0644 |
| Scan time, EN and START to DONE | three corners | 38.9 us from EN (36.9 us from START, `power`) | 100 us | whole circuit on transistors, sequencer RTL co-simulated, `whole`, 4ba0644 |
| Wrong codes, one scan in each of six bands | three corners | 0 | 0 | whole circuit, `whole`, 4ba0644 |
| Average power | 125 scans/s, typical | 0.178 uW | 0.5 uW | whole circuit with the sequencer's routed netlist on transistors, `power`, 8f032aa |
| Average power, hot end | 125 scans/s, fast, 110 C | 0.402 uW | 0.5 uW (row `power_hot`, ours) | the same, `power`, 8f032aa |
| Analog leakage, EN low | 25 C, three corners | 0.42 to 0.67 nA (whole IP 7.5 to 11.8 nA) | 50 nA | after a scan, routed sequencer, `standby`, 8f032aa |
| Supply current, EN low, clock running | fast, 110 C | 92.7 nA (analog core 6.6 nA) | 100 nA (stretch, missed with the cells' parasitics, see Supply current) | after a scan, routed sequencer, `standby`, 8f032aa |
| Wake, V_LTCSR within 0.5% and VTEMP within 1 mV | three corners | 1.75 to 3.95 us | 30 us | schematic regulator, extracted sensor and ladders, `wake`, 4ba0644 |
| Regulator phase margin | sensor and ladders as load | 79.3 deg at the worst corner | 50 deg | schematic regulator, `ldo_loop`, 4ba0644 |
| Test buffer phase margin | 20 pF, 1 Mohm tester | 67.1 deg at the worst corner | 50 deg | schematic, `buf_loop`, 4ba0644 |
| ATEST error 200 us after a TM change | fast, 110 C | -0.021 mV | ±2 mV | extracted test mux, `atest`, 4ba0644 |
| Comparator offset, systematic | code 0000, 85 C trip | 0.60 to 0.94 mV | | extracted trip path, `model`, 4ba0644 |
| Comparator offset, mismatch | comparator alone, 0.85 and 1.25 V common mode, worst of 30 samples, three corners | 5.47 mV (sigma 1.24 to 1.82 mV) | ±4.5 mV (row `offset`, ours; missed, listed) | extracted comparator, `comparator_offset`, 3ae9358 |
| Model against transistors, VTEMP | 16 codes, 0 to 110 C | 0.70 to 1.03 mV | ±3 mV | model and extracted sensor, `model`, 4ba0644 |

Average power at 125 scans per second at each corner's own temperature, whole circuit with the
routed sequencer (8f032aa) on transistors; each scan reads the code band of its temperature:

| Corner | Temperature | Code band, TEMP | Scan energy | Idle, EN high | Average power | Source |
|---|---|---|---|---|---|---|
| slow (ss, 1.62 V) | 0 C | below 10 C, 00000 | 1.015 nJ | 11.5 nW | 0.138 uW | `signoff sim signoff/tcsr.toml power --corner slow` on 8f032aa |
| typical (tt, 1.8 V) | 25 C | 10 to 35 C, 00001 | 1.296 nJ | 16.0 nW | 0.178 uW | `power`, `.ci/run` on 8f032aa |
| fast (ff, 1.98 V) | 110 C | above 105 C, 11111 | 1.729 nJ | 186.4 nW | 0.402 uW | `power`, `.ci/run` on 8f032aa |

The idle column of this table and the whole-IP figure of the analog leakage row come from the
kit's cell netlists, without the cells' parasitics, and are low for the same reason as the EN-low
and idle rows under Supply current.

Every scan still makes five decisions; the scan that stops when its code is known is not built
yet. A scan draws 19.6 uA and test mode 27.2 uA at typical (see Supply current). The comparator
offset is the systematic part only, and its mismatch is part of the 30 samples above.

![VTEMP against temperature at code 0000, extracted sensor and model](vtemp.png)

VTEMP at code 0000 over 0 to 110 C at the three corners. The points are the extracted sensor and
the lines the model fitted to it, from the `model` bench in `make transfer` on a3c64ff.

![Trip errors after trim, model](trip_errors.png)

Trip errors after the 60 C trim at the three corners, from the model's scan every 0.1 C
(`make transfer`, `doc/trip_transfer.md`). The model's trips lie within 0.4 C of those of the
extracted `trip` bench above at every trip and corner (0.37 C at the 35 C trip, slow).

## Supply current

The current into VDD in each mode comes from one transient a corner of the whole circuit, with
the sequencer's synthesised gate netlist on transistors, the sensor, trim mux and test mux
extracted and the rest schematic (`signoff sim runs/integrator.toml supply`). Typical ran on the
working tree of 2026-12-24, with the reference mux of 1/0.15 um gates, and slow and fast on that
of 2026-12-25, with 4/0.15 um gates, which carry no bias current. The core is first trimmed at
60 C as on the tester, and the bench then holds EN low, raises EN, runs one scan at the corner's
temperature and enters test mode with TM = 01. The pin drivers and loads sit on a supply of their
own, so the figures are the IP's alone. The bench fails unless the scan gives the right code for
its temperature, DONE rises after exactly the wake and slot cycles that rtl/seq.sv sets, counted
from the edge that registers START, and the comparator is clocked on the last cycle of each slot.

The sequencer's cells are simulated from the kit's cell netlists, which carry no junction areas or
wiring capacitance, so the clock gate's switching at rest is understated and the EN-low and idle
rows are low. With the cells' extracted parasitics the standby stretch row fails at fast, 110 C.

| Mode | Typical | Slow | Fast | Unit |
|---|---|---|---|---|
| EN low, CLK running | 8.71 | 7.08 | 71.4 | nA |
| Idle, EN high, clock gate closed | 8.72 | 7.07 | 72.7 | nA |
| Scan, mean from START to DONE | 19.6 | 17.1 | 23.8 | uA |
| Test mode, TM = 01, 15 to 30 us after entry | 27.2 | 22.7 | 33.9 | uA |

Idle is read over ten cycles before the scan. The same window after the scan reads 8.86, 7.18
and 71.8 nA. The scan current does not depend on the number of cycles in a scan, but its energy
does.

The chip carries the routed sequencer. The same bench on the routed netlist of 8f032aa (no port
buffers, a clock tree of clkbuf_2, no logic cell above drive 1, 6 wake and 6 slot cycles; `signoff
sim runs/integrator.toml supply_routed` on 8285b84, sensor, ladders, muxes and comparator
extracted) gives:

| Mode | Typical | Slow | Fast | Unit |
|---|---|---|---|---|
| EN low, CLK running | 8.86 | 7.15 | 92.6 | nA |
| Idle, EN high, clock gate closed | 8.86 | 7.14 | 93.6 | nA |
| Scan, mean from START to DONE | 19.5 | 16.9 | 23.6 | uA |
| Test mode, TM = 01, 15 to 30 us after entry | 27.2 | 22.7 | 33.9 | uA |

The window after the scan reads 8.90, 7.19 and 92.4 nA. With its port buffers and 16x clock
buffers the routed netlist before 8f032aa drew 154.2 nA at rest at fast, 110 C (working tree of
2026-12-25), past the 100 nA of the standby stretch row; now the rest current at fast
with the kit's cell netlists is 92.6 nA, the same as the `standby` bench's 92.7 nA
(Characteristics).

## Digital pins

The digital pins are CMOS and are supplied from VDD. Since 8f032aa the routed sequencer has no
port buffers: each input drives the kit cells of its logic directly, and each output comes
straight from the cell that makes it (TEMP[4:0] from dfstp_1 registers, DONE from a dfrtp_1).
The load of each input with its routed wiring, as timed by `seq_flow` in `.ci/run` on a clean
clone of 8f032aa at the flow's slow and fast Liberty corners, largest bit of a bus:

| Pin | Cells at the pin | Load, slow / fast (fF) |
|---|---|---|
| CLK | the clock gate (dlclkp_1) | 12.0 / 12.9 |
| EN | the clears of the 20 registers that have one, and one gate input | 100.0 / 109.2 |
| START | one register and one half adder | 7.1 / 7.9 |
| TM[1:0] | a register and up to four gate inputs | 17.3 / 18.7 |
| TRIM[3:0] | an inverter and, through a wire, the trim mux's selects outside the block | 24.6 / 24.9 |

TRIM[2:0] reach TSEL[2:0] and TRIM[3] reaches TSELB[3] through wires in the block; the other
four selects are inverters of them.

The inputs have no hysteresis. The input levels below were swept on transistors for the cells at
the pins before 8f032aa (`benches/pin_levels.sp`, `signoff sim runs/integrator.toml pin_levels
--corner typical,slow,fast`, 2026-12-25); the gates that now sit at the pins have not been swept:

| Cell | Typical | Slow (1.62 V, 0 C) | Fast (1.98 V, 110 C) |
|---|---|---|---|
| clkdlybuf4s15_1 (START, TM, TRIM before 8f032aa) | 0.820 to 0.823 V | 0.729 to 0.731 V | 0.934 to 0.938 V |
| buf_2 (EN before 8f032aa) | 0.795 to 0.819 V | 0.716 to 0.727 V | 0.848 to 0.923 V |
| dlclkp_1, CLK, threshold only | 0.809 V | 0.725 V | 0.905 V |

Driven to within 0.3 VDD of either rail, every input of those cells was at least 0.22 V clear of
these levels, which gives the limits in the operating conditions. The clock gate has no
unity-gain point above its threshold in a DC sweep, because its latch flips between two solutions
there.

The outputs swing rail to rail. The delays below are at 20 fF; a larger load needs a buffer
outside the IP.

## Timing

Every figure below is at the pins, against the rising edge of CLK at its own pin, from `seq_flow`
in `.ci/run` on a clean clone of 8f032aa (no port buffers). The sequencer is timed routed, with
its parasitics, at the flow's slow corner (ss, 1.60 V, -40 C, which is slower than any point of
the operating range) and fast corner (ff, 1.95 V, 100 C). The figures include the 5% derate and
the clock uncertainty of the SDC (0.2 ns for setup, 0.05 ns for hold), and the inputs are driven by
a sky130_fd_sc_hd__buf_2.

| Parameter | Slow | Fast | Unit |
|---|---|---|---|
| START setup | 1.78 | 0.64 | ns |
| START hold | 1.15 | 0.42 | ns |
| EN setup (rise, recovery of the clear) | 1.72 | 0.60 | ns |
| EN hold (rise, removal of the clear) | 1.78 | 0.50 | ns |
| TM setup | 2.84 | 1.01 | ns |
| TM hold | 1.14 | 0.42 | ns |
| CLK to TEMP[4:0] | 1.90 to 2.89 | 0.67 to 0.83 | ns |
| CLK to DONE | 2.04 to 2.35 | 0.69 to 0.77 | ns |

The flow's SDC assumes that the system moves START, EN and TM between 50 and 150 ns after a
rising CLK edge, which meets every figure with a wide margin. EN may fall at any time, since it
clears the sequencer asynchronously. TRIM is not timed against CLK for hold: the fuses settle at
power-up and never move while CLK runs. TSEL follows it through a wire or one inverter, so a new
TRIM reaches the trim mux within a few ns.

The logic alone would run with a 5.11 ns period at the slow corner (register to register, 1.66 ns
at fast), so it does not limit the clock. The analog settling does. The wake and each slot last a
fixed number of clock cycles, so a faster clock shortens the time the regulator, the sensor and
each reference tap have to settle into the comparator. A slower clock lengthens the scan, which
must end within 100 us of EN and START, and raises the scan's share of the average power in
proportion. CLK is specified at 1 MHz only, and other frequencies have not been simulated.

## Reference input (VREF)

The regulator, both ladders and so the trip references scale with VREF, but the sensor does not
follow it in proportion, so VREF moves every trip. We ran the `trip` bench at typical with VREF
at 0.60 and 0.61 V (`signoff sim runs/integrator.toml trip --corner typical,typical_vref_high
--samples 0`). The `trip_vref` bench trims at 0.60 V and then finds every trip at 0.59, 0.60 and
0.61 V, and we ran it at the three corners (`signoff sim runs/integrator.toml trip_vref --corner
typical`, then `--corner slow,fast`). All ran on the working tree of 2026-12-25 with the sensor,
trim mux and test mux extracted. At typical both benches ended on code 1100 and found the same
trips at 0.60 and 0.61 V, so a VREF that is 10 mV off during the trim acts exactly as one that
moves by 10 mV afterwards.

Each cell gives the trip error at 0.60 V, then its change for VREF 10 mV low and 10 mV high (C):

| Trip | Typical (code 1100) | Slow (code 1011) | Fast (code 0100) |
|---|---|---|---|
| 10 C | -0.19, -0.89 / +0.51 | -0.87, -1.28 / +1.07 | -0.14, +0.38 / -0.64 |
| 35 C | -0.42, -1.09 / +1.01 | -0.87, -1.27 / +1.29 | +0.40, -0.12 / -0.21 |
| 85 C | -0.37, -1.34 / +1.23 | +0.13, -1.34 / +1.39 | -0.10, -0.68 / +0.51 |
| 95 C | -0.36, -1.29 / +1.25 | +0.37, -1.12 / +1.53 | -0.31, -0.78 / +0.53 |
| 105 C | -0.29, -1.40 / +1.22 | +0.75, -1.39 / +1.27 | -0.32, -1.01 / +0.52 |

We derived the tolerance by a straight line through each 10 mV step. For each trip, the room
between its error at 0.60 V and the limit on the side that VREF pushes it toward, divided by the
change for 10 mV on that side, gives the VREF change that brings that trip to its limit. The
least over the five trips is the tolerance:

| Corner | VREF low | VREF high |
|---|---|---|
| Typical | -19.6 mV (85 C trip, (3 - 0.37) / 1.34 x 10 mV) | +27.0 mV (95 C trip, (3 + 0.36) / 1.25 x 10 mV) |
| Slow | -16.8 mV (35 C trip) | +17.2 mV (95 C trip) |
| Fast | -34.4 mV (95 C trip) | +60.5 mV (85 C trip) |

With the typical trim error a part holds every trip limit for VREF from 0.581 to 0.626 V, and at
all three corners from 0.584 to 0.617 V, which is the range under Operating conditions. These
ranges leave nothing for mismatch or the supply term. At typical and slow the hot trips move by
0.11 to 0.15 C for each mV of VREF, and any VREF error must be counted in the trip budget at that
rate.

## Trim procedure

The trim is one insertion at 60 C and VDD = 1.8 V. The sensor and the references are read
through the same test buffer, so its offset cancels.

1. Hold the part at 60 C with EN high and TM = 00, then set TM = 11. The sequencer aborts any
   scan, keeps the analog blocks and the buffer on and selects the 10 C reference.
2. Pulse START once, so the 35 C reference is selected, wait 200 us and read V35 at ATEST.
3. Pulse START again (85 C reference), wait 200 us and read V85.
4. Set TM = 01 (sensor). For each TRIM code from 1000 to 0111, force the code on TRIM[3:0],
   wait 200 us and read VTEMP.
5. The target is (V35 + V85)/2 - 0.01193 (V35 - V85). The fixed fraction puts the target on the
   typical sensor's curvature at 60 C and keeps it a ratio of the ladder.
6. Take the code whose reading lies nearest the target (the lower code on a tie). Reject the
   part if that code is 1000 or 0111. Otherwise blow it into the fuses and return TM to 00.

One trim step moves VTEMP at 60 C by 3.6 to 5.1 mV (1.0 to 1.4 C), smallest at the top codes
(model readings at typical, `make transfer` on a3c64ff). The typical part trims to 1100, and
the slow and fast corners to 1011 and 0100, which leaves three codes at either end for mismatch.

A part trimmed at 1.8 V holds every trip limit from 1.62 to 1.98 V with that code (the
`supply_trip` rows under Characteristics), and needs no trim at another supply.

TRIM[3:0] stand for fuses. The trim mux follows TRIM through the port buffers alone, with no
clock, so a forced code reaches the sensor at once. The fuse block outside this IP must therefore
let the tester force TRIM[3:0] while the fuses are still intact, and must drive the blown code
from power-up on, before EN rises.

ATEST must be read with a resolution of 0.1 mV or finer and an error of at most 0.25 mV a reading.
On transistors one trim step moves the reading at 60 C by 3.54 to 5.05 mV at typical, 4.17 to 5.24
mV at slow and 3.28 to 4.80 mV at fast (the `trip_vref` runs of Reference input, sensor
extracted). The search compares one VTEMP reading with a target made of two reference readings, so
an error e in each reading moves the comparison by up to 2e. With e at 0.25 mV the search ends on
the nearest code, unless the target lies within 0.5 mV of the midpoint between two readings, and
then on its neighbour, which adds at most 0.5 mV (0.13 C) to the trim error. An offset or a gain
error of the tester moves the target and the readings alike, so it does not change the code.

An end code is the only sign the tester gets that the search ran out of range. At 1000 or 0111
the sensor can sit any distance past the last step, as it does at the crossings (13 to 21 C off,
see Process window covered by the trim), so such a part must be rejected and never shipped with
that code.

## Test modes

TM is sampled on CLK and acts after two equal samples, so a value that passes for one cycle
(00 or 11 between 01 and 10) is ignored.

| TM[1:0] | ATEST | Analog blocks | START |
|---|---|---|---|
| 00 | off (buffer disabled, pad pulled by the tester load) | on for scans only | starts a scan |
| 01 | VTEMP | on | steps the reference |
| 10 | V_LTCSR | on | steps the reference |
| 11 | selected trip reference, 10 C after entry | on | steps the reference (10, 35, 85, 95, 105 C, then 10 C) |

Entering a test mode aborts a scan in progress and clears DONE. TEMP keeps its last scan. The
buffer drives the tester's 20 pF and 1 Mohm through the series resistor, and ATEST is within
2 mV of the selected node 200 us after a TM change (`atest` row above). The settling time
constant of the test path is 0.75 to 0.98 us at the three corners (`model` bench), so 200 us
leaves a wide margin.

## Process window covered by the trim

The trim covers about three dies in four of the kit's process statistics. `make process-mc` on
a40064d drew 200 dies at typical, each with every process term of the kit's statistics block and
its own mismatch, trimmed each at 60 C and found its trips (sensor and muxes extracted):

| Figure | 200 dies |
|---|---|
| Untrimmed reading at 60 C | mean -4.2 C, sigma 6.4 C |
| Trim search on 1000 or 0111 (rejected) | 53 dies (26.5%) |
| Trimmed inside the range, every trip within its limit | 147 dies (73.5%) |
| Worst trip error of those | 2.34 C |
| Worst trip error of a die on an end code | 14.1 C |

No die whose search ended inside the range missed a trip limit. The window is set by the sensor's
process terms, each the change of the untrimmed reading for one sigma of the kit's statistics
(`process_window` in `.ci/run` on a clean clone of 4ba0644, trip path extracted): the pfet threshold +3.9 C (M3's source-gate voltage), the res_high_po
sheet -3.8 C (RA against M1), active CD +3.0 C (M1's width), the nfet threshold +1.9 C and poly CD
-1.0 C. The four bits span about 17.5 C, and the typical part trims to 1100, so the trim reaches
0.71 sigma toward cold and 1.96 sigma toward hot from it. It cannot be moved toward the process
mean, because the slow and fast corners must each keep three codes to their end (design notes,
Process window).

At the locked corners mismatch alone moves the code by about one code (sigma 1.06 codes in CI's
draw of 30 samples at typical). In that draw every trip holds its limit with at least 1.93 C to
spare (95 C trip, sample 7, `.ci/run` on 4ba0644, trip path extracted). Another draw of 30 samples (seed
7) at the fast corner, run on cc7a55f for review R26, left 1.38 C to spare and ended one code from
the end, so mismatch can take up nearly all of the three codes that the corners keep.

The production screen is the one of the Trim procedure: a part whose search ends on 1000 or 0111
is rejected. Most rejects read cold (45 of the 53 ended on 1000).

The trim does not cover a skew between nfet and pfet or between transistors and resistors as
large as the kit's named crossings. There the search ends on an end code and the trips after trim
are off by 13 to 21 C (`crossing` bench in `.ci/run` on a clean clone of 4ba0644, trip path extracted):

| Crossing | Code | Worst trip error after trim |
|---|---|---|
| ss transistors, low resistors, 1.62 V | 0111 | -17.1 C |
| ff transistors, high resistors, 1.98 V | 1000 | +16.3 C |
| sf transistors, 1.62 V | 1000 | +20.6 C |
| fs transistors, 1.62 V | 0111 | -13.2 C |

The search also ends on 1000 or 0111, so the part is rejected, at the kit's single-axis corners:
typical transistors with high or low resistors, and ss or ff transistors with typical resistors.

The crossing rows, and the two window rows, are open and listed in signoff/pending with their attempts.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| `sensor` | 10502 | drawn |
| `trim_ladder` | 3728 | drawn |
| `comparator` | 2910 | drawn, two 31 x 31 um MIM input capacitors included |
| `ref_ladder` | 1638 | drawn |
| `trim_mux` | 398 | drawn |
| `ref_mux` | 135 | drawn |
| `test_mux` | 45 | drawn |
| `seq` | 4850 | placed and routed by the stock flow, die 69.6 x 69.6 um |
| `ldo` | 4600 | estimate |
| `test_buf` | 4800 | estimate |
| `atest_io` | 200 | estimate, without the pad |
| Total | about 34000 | blocks only, without top-level wiring and the pad |

The drawn areas are the `area_um2` figures of each cell's own configuration (`signoff run
signoff/CELL.toml`) in `.ci/run` on a clean clone of 4ba0644. The sequencer is the die of `seq_flow`. The three estimates are
from the working tree of 2026-12-24, by `scripts/area_estimate.py` (each device's footprint with
its spacing from the schematic, scaled by the ratio of the drawn sensor to its own estimate, 0.93),
and rounded; the regulator's MIM capacitors can be placed over other devices, so they are likely
high. The same script had estimated 2400, 2300, 2100 and 60 um2 for the trim ladder, the reference
ladder, the comparator and the reference mux; the drawn trim ladder is 370 segments at 0.85 um
pitch, and the drawn comparator has half again as much pair area as the one estimated.

The drawn cells, as written by their layout scripts (`make layout`):

![sensor layout](../layout/sensor.png)

![trim mux layout](../layout/trim_mux.png)

![test mux layout](../layout/test_mux.png)

![reference mux layout](../layout/ref_mux.png)

![reference ladder layout](../layout/ref_ladder.png)

![trim ladder layout](../layout/trim_ladder.png)

![comparator layout](../layout/comparator.png)
