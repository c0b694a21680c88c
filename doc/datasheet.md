# TCSR thermometer datasheet

The TCSR thermometer is a temperature-compensated self-refresh sensor for a low-power DRAM in
SKY130, one 1.62 to 1.98 V supply. On each START pulse it compares an NMOS-resistor CTAT sensor
with five ladder references, one at a time, and latches a thermometer code for the refresh trip
points 10, 35, 85, 95 and 105 C, about 75 us later. At 125 scans per second it draws 0.37 uW. A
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
| VREF | | 0.6 | | V |
| CLK frequency | | 1 | | MHz |
| Scan rate | | 125 | | scans/s |
| ATEST load (tester) | | 20 pF parallel 1 Mohm | | |

## Operation

A rising START opens the clock gate and turns on the regulator, the ladders and the sensor. After
32 cycles of wake, five slots of 8 cycles follow, 105 C first. Each slot selects its reference
tap, lets it settle into the comparator's 2 pF input, clocks the comparator once on the last
cycle and stores the bit. After the 10 C slot TEMP is latched and DONE rises, and the analog
blocks and the clock gate turn off. TEMP changes only at the end of a whole scan. A START during
a scan is ignored. EN low resets the sequencer at any time, and every unused state decodes to
idle with DONE low.

## Characteristics

Figures are from `signoff run signoff/tcsr.toml` on a clean clone of 561c889 unless the row says
otherwise. The sensor, the trim mux and the test mux are simulated as extracted from their
layouts, the other analog blocks as schematics with wire loads. The corners are typical (tt,
1.8 V, 25 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 110 C,
resistors and capacitors low).

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Trip error after trim, 10 and 105 C | three corners | -0.82 to +0.78 C | ±4 C | extracted sensor, `trip` |
| Trip error after trim, 35, 85 and 95 C | three corners | -0.82 to +0.56 C | ±3 C | extracted sensor, `trip` |
| Trip error after trim, 30 mismatch samples | typical, worst sample | +2.09 C | ±5 C | schematic with mismatch, `trip` |
| Trip error after trim, supply moved | trimmed at 1.8 V, read at 1.62 to 1.98 V | -0.82 to +1.09 C | ±3 C (±4 C outer) | extracted sensor, `trip_supply` |
| Trip error before trim | code 0000, three corners | -4.72 to +7.35 C | reported | extracted sensor, `trip` |
| Trim code found at 60 C | typical, slow, fast | 1100, 1011, 0100 | 3 codes from either end | extracted sensor, `trip` |
| Sensor slope | code 0000, 0 to 110 C | -3.81 to -3.74 mV/C | -3.0 to -4.0 mV/C | extracted sensor, `slope` |
| Slope against typical | | -0.94 to +0.92% | ±5% | extracted sensor, `slope` |
| Slope change over the 16 codes | | 1.49 to 1.74% | 2% | extracted sensor, `slope` |
| Scan time, EN and START to DONE | typical | 74.9 us | 100 us | whole circuit on transistors, sequencer RTL co-simulated, `whole` |
| Wrong codes, one scan in each of six bands | three corners | 0 | 0 | whole circuit, `whole` |
| Average power | 125 scans/s, typical | 0.371 uW | 0.5 uW | whole circuit with the sequencer's gate netlist, `power` |
| Analog leakage, EN low | 25 C, three corners | 0.22 to 0.49 nA | 50 nA | schematic, `standby` |
| Supply current, EN low, clock running | fast, 110 C | 92.7 nA | 100 nA (stretch) | schematic, `standby` |
| Wake, V_LTCSR within 0.5% and VTEMP within 1 mV | three corners | 1.73 to 3.91 us | 30 us | schematic regulator, `wake` |
| Regulator phase margin | sensor and ladders as load | 79.4 to 80.6 deg | 50 deg | schematic, `ldo_loop` |
| Test buffer phase margin | 20 pF, 1 Mohm tester | 67.1 to 68.5 deg | 50 deg | schematic, `buf_loop` |
| ATEST error 200 us after a TM change | fast, 110 C | -0.021 mV | ±2 mV | extracted test mux, `atest` |
| Comparator offset | code 0000, 85 C trip | 0.69 to 0.86 mV | | extracted sensor, `model` |
| Model against transistors, VTEMP | 16 codes, 0 to 110 C | 0.71 to 1.03 mV | ±3 mV | model and extracted sensor, `model` |

The design budget of the analog blocks is about 15 uA for the 75 us of a scan, and the test
buffer adds about 10 uA while TM is not 00. The comparator offset is the systematic part only,
and its mismatch is part of the 30 samples above.

![VTEMP against temperature at code 0000, extracted sensor and model](vtemp.png)

VTEMP at code 0000 over 0 to 110 C at the three corners. The points are the extracted sensor and
the lines the model fitted to it, from the `model` bench in `make transfer` on a3c64ff.

![Trip errors after trim, model](trip_errors.png)

Trip errors after the 60 C trim at the three corners, from the model's scan every 0.1 C
(`make transfer`, `doc/trip_transfer.md`). The model's trips lie within 0.4 C of those of the
extracted `trip` bench above at every trip and corner (0.37 C at the 35 C trip, slow).

## Trim procedure

The trim is one insertion at 60 C. The sensor and the references are read through the same test
buffer, so its offset cancels.

1. Hold the part at 60 C with EN high and TM = 00, then set TM = 11. The sequencer aborts any
   scan, keeps the analog blocks and the buffer on and selects the 10 C reference.
2. Pulse START once, so the 35 C reference is selected, wait 200 us and read V35 at ATEST.
3. Pulse START again (85 C reference), wait 200 us and read V85.
4. Set TM = 01 (sensor). For each TRIM code from 1000 to 0111, wait 200 us and read VTEMP.
5. The target is (V35 + V85)/2 - 0.01193 (V35 - V85). The fixed fraction puts the target on the
   typical sensor's curvature at 60 C and keeps it a ratio of the ladder.
6. Keep the code whose reading lies nearest the target (the lower code on a tie), blow the fuses
   and return TM to 00.

One trim step moves VTEMP at 60 C by 3.6 to 5.1 mV (1.0 to 1.4 C), smallest at the top codes
(model readings at typical, `make transfer` on a3c64ff). The typical part trims to 1100, and
the slow and fast corners to 1011 and 0100, which leaves three codes at either end for mismatch.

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

The trim covers parts whose nfet, pfet and resistors move together, as in the three corners
above and the 30 mismatch samples. There every trip holds its limit with at least 1.9 C to
spare, and the trim code ends at least three codes from either end.

It does not cover a skew between nfet and pfet or between transistors and resistors. At the
crossings the trim search ends on an end code and the trips after trim are off by 13 to 21 C
(`crossing` bench, sensor extracted, signoff sim on 734cf99):

| Crossing | Code | Worst trip error after trim |
|---|---|---|
| ss transistors, low resistors, 1.62 V | 0111 | -17.2 C |
| ff transistors, high resistors, 1.98 V | 1000 | +16.3 C |
| sf transistors, 1.62 V | 1000 | +20.7 C |
| fs transistors, 1.62 V | 0111 | -13.5 C |

These rows are open and listed in signoff/pending with their attempts. A production flow should
screen a part whose trim ends on 1000 or 0111.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| `sensor` | 10502 | drawn, signoff's figure (CI on dd0bd26) |
| `trim_mux` | 398 | drawn, signoff's figure (CI on dd0bd26) |
| `test_mux` | 45 | drawn, signoff's figure (CI on dd0bd26) |
| `seq` | 4747 | placed and routed by the stock flow, die 68.9 x 68.9 um (`seq_flow` on 561c889) |
| `ldo` | 4600 | estimate |
| `test_buf` | 4800 | estimate |
| `trim_ladder` | 2400 | estimate |
| `ref_ladder` | 2300 | estimate |
| `comparator` | 2100 | estimate |
| `atest_io` | 200 | estimate, without the pad |
| `ref_mux` | 25 | estimate |
| Total | about 32000 | blocks only, without top-level wiring and the pad |

The estimates come from `scripts/area_estimate.py`. It sums each device's footprint with its
spacing from the schematic and scales the sum by the ratio of the drawn sensor to its own
estimate (0.93), run on 561c889 as `python3 scripts/area_estimate.py --drawn sensor 10502 ldo
trim_ladder ref_ladder ref_mux comparator test_buf atest_io` and rounded. The MIM capacitors of
the regulator and the comparator can be placed over other devices, so the estimate is likely
high.

The drawn cells, as written by their layout scripts (`make layout`):

![sensor layout](../layout/sensor.png)

![trim mux layout](../layout/trim_mux.png)

![test mux layout](../layout/test_mux.png)
