# Design notes

## Sensor levels

We set the sensor levels before sizing the trim and reference ladders. V_LTCSR is 1.4 V, so the
ladders and the sensor's resistive branches scale with it. VTEMP runs from about 1.29 V at 0 C to
0.87 V at 110 C at code 0000, with a slope of -3.77 mV/C at typical (`slope` bench, `signoff sim`
on 089a657, sensor extracted). The split between the two stages and the follower is:

- the follower M3 (pfet, 8 fingers of 12/0.25 um, well at source, 1.3 uA) gives about -2 mV/C of
  its own, with a corner spread of about 30 mV at a fixed current;
- the core (M1, RA, M2, RS, RD1, RD2) gives the rest through k = RD/RS = 1.197, with
  RD2/(RD1 + RD2) = 0.441 setting V_D2 near 0.5 V (0.43 in the table below);
- M1 is 0.42/12 um, and RA (ten 159 um segments of 1 um res_high_po) grew with M1's length;
- the trim ladder spans VIN from 1.214 V (code 1000) to 1.271 V (code 0111) in 3.8 mV steps,
  which moves VTEMP by about 4.4 mV (1.16 C) a code at typical (mean over the 16 codes, scratch
  script of the Untrimmed spread section, schematic).

The sensor netlist is written as drawn (review R17). The kit's res_high_po adds a head of about
299 ohm and 0.247 um to every instance, so the schematic has one instance a segment, at the length
Magic reports (0.16 um over the drawn body), and `cells/sensor_netlist.py` types it out. All its
resistors keep the generic 1 um card, because the kit's fixed-width cards (0.35, 0.69, 1.41 um and
up) carry other temperature coefficients and the slope was centred on the 1 um one. Written this
way, RREF came out 2.5% larger than before and the drain divider 0.441 instead of 0.444, which
lowered VTEMP by about 4 mV, and the reference taps were re-centred on it (see Trim margin below).

The level table below is of the first cut, with M1 at 8 um and the trim ladder from 1.213 to 1.282 V
in 4.6 mV steps. It was run on the schematic with the analog core deck of the benches (ideal
nothing, selects from kit inverters), at the locked slow and fast process and supply corners, over
the four temperatures of the plan and the extreme and middle codes. Triode is VIN - Vth1 - V_NODE,
saturation is VDS2 - VDSAT2 (BSIM's own VDSAT).

### Slow (ss, 1.62 V, resistors and capacitors high)

| code | T (C) | VIN | V_NODE | V_S2 | V_D2 | VTEMP | triode (mV) | M2 sat (mV) |
|---|---|---|---|---|---|---|---|---|
| -8 | 0 | 1.213 | 0.665 | 0.105 | 0.477 | 1.217 | -35 | 334 |
| -8 | 10 | 1.213 | 0.677 | 0.119 | 0.461 | 1.176 | -37 | 301 |
| -8 | 60 | 1.213 | 0.724 | 0.180 | 0.388 | 0.989 | -33 | 158 |
| -8 | 110 | 1.214 | 0.755 | 0.230 | 0.328 | 0.821 | -14 | 40 |
| +0 | 0 | 1.250 | 0.588 | 0.060 | 0.531 | 1.269 | 79 | 433 |
| +0 | 10 | 1.250 | 0.603 | 0.073 | 0.515 | 1.228 | 75 | 401 |
| +0 | 60 | 1.250 | 0.659 | 0.138 | 0.438 | 1.038 | 68 | 252 |
| +0 | 110 | 1.250 | 0.699 | 0.193 | 0.372 | 0.864 | 79 | 122 |
| +7 | 0 | 1.282 | 0.530 | 0.032 | 0.564 | 1.301 | 169 | 495 |
| +7 | 10 | 1.282 | 0.545 | 0.044 | 0.550 | 1.263 | 164 | 468 |
| +7 | 60 | 1.282 | 0.607 | 0.105 | 0.476 | 1.075 | 153 | 324 |
| +7 | 110 | 1.282 | 0.652 | 0.163 | 0.408 | 0.898 | 157 | 188 |

### Fast (ff, 1.98 V, resistors and capacitors low)

| code | T (C) | VIN | V_NODE | V_S2 | V_D2 | VTEMP | triode (mV) | M2 sat (mV) |
|---|---|---|---|---|---|---|---|---|
| -8 | 0 | 1.213 | 0.590 | 0.073 | 0.515 | 1.226 | 84 | 403 |
| -8 | 10 | 1.213 | 0.606 | 0.088 | 0.497 | 1.183 | 78 | 368 |
| -8 | 60 | 1.213 | 0.669 | 0.158 | 0.414 | 0.981 | 63 | 207 |
| -8 | 110 | 1.214 | 0.713 | 0.215 | 0.345 | 0.801 | 69 | 71 |
| +0 | 0 | 1.250 | 0.526 | 0.040 | 0.555 | 1.265 | 185 | 477 |
| +0 | 10 | 1.250 | 0.542 | 0.053 | 0.539 | 1.224 | 179 | 446 |
| +0 | 60 | 1.250 | 0.611 | 0.120 | 0.459 | 1.024 | 159 | 290 |
| +0 | 110 | 1.250 | 0.661 | 0.181 | 0.386 | 0.840 | 157 | 147 |
| +7 | 0 | 1.282 | 0.483 | 0.023 | 0.575 | 1.285 | 260 | 515 |
| +7 | 10 | 1.282 | 0.499 | 0.033 | 0.563 | 1.247 | 254 | 491 |
| +7 | 60 | 1.282 | 0.568 | 0.095 | 0.489 | 1.054 | 234 | 346 |
| +7 | 110 | 1.282 | 0.621 | 0.156 | 0.416 | 0.870 | 229 | 203 |

The table does not close. M1 leaves triode at slow for the lowest codes (-35 mV at code 1000
against the 50 mV the plan asks for, and 79 mV at code 0000), and M2 keeps only 40 mV over its
VDSAT at slow, 110 C, code 1000. Every other margin holds. We kept this design because the nearest
one that closes (the trim window moved up by two codes) costs the slope flatness across codes: the
sensor slope peaks just where M1 reaches the edge of triode, and at VIN 1.24 to 1.30 V the slope
changes by 8.6% across the window against the 2% row. The `levels` bench keeps both margins as
rows of our own (`level_triode`, `level_saturation`). `level_triode` is in signoff/pending.

M2's margin was mended after the table. RD1 and RD2 were resized for a divider ratio of 0.444
with RD unchanged, which raises V_D2, and so VTEMP, by about 19 mV at every temperature and
leaves k and the slope as they were. The reference taps moved up by the same amount, so the
typical part still trims to code 0000. `signoff sim` of the `levels` bench (schematic) gives M2
58.1 mV over VDSAT at slow, 110 C, code 1000 (89.8 mV at fast), and the ladder top stays
117.4 mV over VTEMP at slow. The trip errors moved by at most 0.21 C at the three corners
(`trip` bench without mismatch, schematic), and the worst is still at 105 C, slow (1.81 C).

M1 and the trim window changed once more for the slope (attempt 3 on `slope_trim_change`, under
design failures). With M1 at 12 um and the sensor as drawn, `signoff sim` of the `levels` bench on
089a657 (sensor extracted) gives M1 1.2 mV at slow, 54.4 mV at typical and 80.4 mV at fast at
code 1000, so `level_triode` is still short of 50 mV at slow. M2 keeps 72.8 mV at slow and the
ladder top 117.9 mV.

`level_triode` is out of reach with this trim window, and stays in signoff/pending. The slope
peaks where M1 meets the edge of triode, and `slope_trim_change` holds only while the window
straddles that peak. We tried two ways of raising VIN:

- attempt 1 (first cut): the window two codes higher changed the slope by 8.6% across the codes;
- attempt 2: the window five codes (14.3 mV of VIN) higher, `slope` bench at typical and fast on
  the extracted sensor, changed the slope by 2.69% and 2.87% against the 2% row.

The analysis (attempt 3) follows from the level table. The margin at slow, code 1000, is
VIN - Vth1 - V_NODE = 1.2 mV. In the slow table the margin grows by about 2.7 mV for each mV of
VIN (V_NODE falls as M1 draws more current), so 50 mV of margin needs VIN about 18 mV higher at
the bottom code, close to five codes. Attempt 2 moved the window by 14.3 mV and already broke the
slope row. Closing both rows would need a sensor whose slope does not peak at M1's triode edge,
which is a change of structure.

The follower's current comes from VDD through a pfet mirror (L = 4 um) referenced to V_LTCSR. At
typical, VTEMP at 60 C moves by 1.2 mV (0.3 C) between 1.62 and 1.98 V, measured on the sensor
alone with VIN held.

Supply term of the trip budget (second review, case 2). The `trip_supply` bench trims at 60 C and
1.8 V, keeps the code and finds every trip at 1.62, 1.8 and 1.98 V. In the `signoff run` of CI on
commit 70ef98b (typical, slow and fast, sensor extracted) the trips move by 0.18 to 0.54 C across
the supply range, and the largest errors are +1.09 C at 95 C and +1.02 C at 105 C (slow, 1.98 V)
and -0.82 C at 10 C (slow, 1.62 V), all inside the limits of the trip rows, which the bench repeats
as rows of our own (`supply_trip10` to `supply_trip105`). The budget therefore carries a supply
term of 0.5 C at every trip.

## Untrimmed spread

Before the trim ladder was sized we ran the sensor at 60 C, code 0000, on the schematic:

| corner | VTEMP at 60 C | reads (C) |
|---|---|---|
| tt, 1.8 V | 1.0422 V | 60.0 |
| ss, 1.62 V, resistors high | 1.0380 V | 61.1 |
| ff, 1.98 V, resistors low | 1.0245 V | 64.7 |
| ss, 1.62 V, resistors low (crossing) | | 97 |
| ff, 1.98 V, resistors high (crossing) | | 42 |

These are first-cut figures, with the drain divider at 0.43 and M1 at 8 um. The present design,
in the kit's simulator mode with the sensor as drawn, reads as follows at 60 C, code 0000, through
the test buffer against the tester's target (positive reads hot). The figures are from a scratch
script, not kept, that runs the tester's trim of the `trip` bench on the schematic netlists of
089a657 at each case; the trim step is the mean over the 16 codes.

| case | off target at code 0000 (C) | code found | trim step (C) |
|---|---|---|---|
| tt, 1.8 V | -4.35 | 1100 | 1.16 |
| slow: ss, 1.62 V, resistors high | -6.33 | 1011 | 1.31 |
| fast: ff, 1.98 V, resistors low | +3.94 | 0100 | 1.08 |
| ss, 1.62 V, resistors low | +27.84 | 0111 | 1.05 |
| ff, 1.98 V, resistors high | -19.64 | 1000 | 0.53 |
| sf, 1.62 V | -27.29 | 1000 | 0.86 |
| fs, 1.62 V | +22.35 | 0111 | 1.38 |

One factor at a time (the same script before the taps moved, at 1.8 V, relative to tt): ss
transistors +13.2 C, ff -5.8 C, resistors low +18.2 C, sf -23.1 C, fs +26.7 C. The pfet term is
the larger one. From ss to sf the nfet moves by -46 mV and the pfet by +28 mV (see Process
corners), and the reading moves by 36 C, most of it through M3's source-gate voltage. The resistor term is next. V_NODE is set by RA against M1's
channel resistance, so a 15% resistor shift moves VTEMP by 15 to 18 C through k. The locked
corners pair ss with high and ff with low resistors, and these two terms then partly cancel. The
kit moves res_high_po and res_generic_po by the same fraction (about -15 to +14% and -13 to +15% of
sheet resistance), so changing the resistor type does not help. Any replica that makes M1's gate
follow RA against an nfet would also cancel the temperature signal of the first stage, which comes
from the same ratio.

### Trim margin

With the sensor as drawn, the taps of the first circuit put slow on code 1111 and fast on 0111, the
end of the range (`trip` bench, `signoff sim` on 05e4adc, sensor schematic), and the typical part on
0000 (scratch script). Review R13 asks for three codes to either end at every locked corner. Three attempts,
all with the scratch script above and then the `trip` bench:

- attempt 1, the trim window 3.8 codes higher (RTOP 117.68 um, RBOT 1231.16 um): slow 1100,
  typical 1101, fast 0110. The steps shrink toward the top of the window, where the fast corner
  lands, so the window moved the corners apart as well;
- attempt 2, wider steps (1.08, 1.1, 1.15 and 1.2 times) and the window centred on the corners:
  slow on 1100 or 1011 and fast on 0101 in every case. With the window five codes higher and the
  steps unchanged the `trip` bench gave 1011, 1100 and 0101, and the `slope` bench changed the slope
  by 2.69% at typical and 2.87% at fast, against the 2% row, so the window must stay where it was;
- attempt 3, kept: the trim window as it was, and the reference taps lowered by 17.4 um of the
  ladder's 1403 um at both ends, about four steps of VTEMP. The tester's target moves with them,
  so the typical part trims to 1100, slow to 1011 and fast to 0100.

`signoff sim` of the `trip` bench without mismatch on 734cf99 (sensor extracted) gives codes 1011,
1100 and 0100, three, four and three codes from the nearer end, and trip errors after trim of at
most -0.82 C (10 C trip, slow). The row `trim_margin` holds the three codes at every locked corner.
The window still straddles the slope peak, so `slope_trim_change` is unchanged (1.68% at slow,
1.49% at typical, 1.74% at fast, `slope` bench on 089a657, sensor extracted).

The `trip` bench with 30 fixed-seed mismatch samples at slow and at fast, run once outside CI
(`signoff sim` on 734cf99, sensor extracted), gives:

| corner | codes found | searches ending on 1000 or 0111 | worst trip error (C) |
|---|---|---|---|
| slow | 1010 to 1101 (sigma 0.9 codes) | 0 of 30 | +2.50 (105 C, sample 21) |
| fast | 0010 to 0110 (sigma 0.9 codes) | 0 of 30 | +1.94 (35 C, sample 21) |

Mismatch moves the code by about 0.9 codes (sigma). The nearest samples came within two codes of
the end at slow and within one at fast, so the margin is three sigma at the locked corners and no
more. CI runs the 30 samples at typical (rows `trip_mismatch` and `trim_reach_mismatch`).

### Crossings

The `crossing` bench trims each case at 60 C as the tester would and then finds every trip
(review R14). Its rows hold the trips to the limits of the trip rows. `signoff sim` of the bench on
734cf99 (sensor extracted):

| case | code | off target at 60 C after trim (C) | worst of 10 and 105 C trips (C) | worst of 35, 85, 95 C trips (C) |
|---|---|---|---|---|
| ss, low resistors, 1.62 V | 0111 | +19.01 | -16.12 | -17.18 |
| ff, high resistors, 1.98 V | 1000 | -14.82 | +16.29 | +16.15 |
| sf, 1.62 V | 1000 | -19.59 | +20.66 | +20.56 |
| fs, 1.62 V | 0111 | +13.00 | -13.45 | -13.14 |

Every case ends on an end code, and all eight rows are in signoff/pending. The attempts on them:

- attempt 1 (first circuit): a 1.20 to 1.39 V trim window met ss with low resistors but missed ff
  with high resistors by 9.9 C and changed the slope by 11% across the codes (Design failures,
  Sensor);
- attempt 2: M3 in moderate inversion, 2 of its 8 fingers, so that its source-gate voltage would
  follow the follower current and with it RREF, against the resistor term of the core. Relative to
  the typical part at code 0000 (scratch script above) the readings moved from ss with low
  resistors +30.9, ff with high resistors -12.6, sf -21.9 and fs +25.6 C to +29.5, -15.1, -22.3 and
  +25.6 C. At 24 um M3 is still in weak inversion, where its source-gate voltage moves by about
  n UT ln(1.15), 5 mV, for a 15% resistor shift. Not kept;
- attempt 3: M3 longer at the same W/L (0.5 and 1 um), against the short-channel part of the pfet
  corner shift. The same cases read +35.1, -26.6, -20.8 and +23.7 C at 0.5 um and +36.5, -31.6,
  -20.2 and +22.6 C at 1 um (from +32.2, -15.3, -22.9 and +26.7 C on the same netlist). The P/N skew
  fell by 2 to 4 C and the locked corners came within 2 C of each other, but the resistor
  crossings grew by 3 to 16 C and VTEMP rose by 122 and 170 mV, past the level table. Not kept.

No structural change was made, so none went to review. The skew is M3's threshold, and a follower
that cancels it (a bias that makes M3's source-gate voltage follow a resistor ratio) moves the slope
into the core, where the resistor term is then doubled. With four trim bits the trim covers the
locked corners, and the process window it covers will be stated in the datasheet.

#### Each block at the crossings

`make crossings` runs each block's shortest bench once at the crossings that the specification's
ranges allow (`runs/crossings.toml`). The figures below are from that run on 734cf99 (sensor, trim
mux and test mux extracted, the rest schematic). Slow and cold is the locked slow corner. The
other corners are fast and hot at 1.62 V with low resistors, sf and fs at 1.62 V and 0 or 110 C,
and the resistor crossings (ss with low resistors at 1.62 V and 0 C, ff with high resistors at
1.98 V and 110 C). The `slope`, `trip` and `levels` benches set their own temperatures, so the
0 and 110 C cases of sf and fs give the same figures there.

| corner | regulator (`ldo_loop`) | buffer (`buf_loop`) | sensor alone (`sensor_slope`) | trim mux, test mux | core after trim (`trip`) | level table (`levels`) |
|---|---|---|---|---|---|---|
| slow, 0 C | 80.6 deg, 1.3999 V | 67.1 deg | -3.737 mV/C | under 0.001 mV | code 1011, worst -0.82 C | triode 1.2 mV (listed), others met |
| ff, low R, 1.62 V, 110 C | 79.8 deg, 1.4000 V | 63.8 deg | -3.805 mV/C | under 0.001 mV | code 0100, worst -0.69 C | met |
| sf, 1.62 V, 0 and 110 C | 81.0 and 79.7 deg | 65.7 and 66.2 deg | -3.729 mV/C | under 0.001 mV | code 1000, +20.66 C | met |
| fs, 1.62 V, 0 and 110 C | 80.2 and 79.7 deg | 65.3 and 65.4 deg | -3.718 mV/C | under 0.001 mV | code 0111, -13.08 C | triode -69.5 mV, M2 43 mV, comparator bottom 50 and 25 mV |
| ss, low R, 1.62 V, 0 C | 79.7 deg, 1.3999 V | 63.2 deg | -3.364 mV/C | under 0.001 mV | code 0111, -16.96 C | triode -181.8 mV, M2 -63.9 mV |
| ff, high R, 1.98 V, 110 C | 80.3 deg, 1.4001 V | 72.4 deg | -3.276 mV/C | under 0.001 mV | code 1000, +16.14 C | met |

The regulator, the buffer, both muxes and the sensor alone work at every crossing, and every row of
their own holds there (V_LTCSR within 0.1 mV of 1.4 V, tail headroom at least 0.30 V, buffer
range 0.44 to 1.60 V or wider). What fails is the trim. Where transistors and resistors, or nfet
and pfet, go separate ways the search ends on an end code and the sensor stays 13 to 21 C off
(the R14 rows). Its nodes then leave the level table (ss with low resistors, fs), and
`slope_trim_change` reads 3.1% (fs), 3.8% (sf), 8.1% (ff, high R) and 19.1% (ss, low R), since
the window no longer sits on the slope peak. The comparator still decides right at every node it
sees, but at fs, 110 C with 25 mV of margin below the lowest one, against 50 mV. These misses
follow from R14 and are listed together in signoff/pending (`crossings_levels`).

## Process window

The locked corners move nfet, pfet and resistors together and sit well outside the kit's own
process statistics. A die moves each of them by a little, and apart. We judge the trim against
die-level spread with the sigmas of the kit's statistics block (combined/continuous
models_global.spice): Vth 6 mV for the nfet and 9 mV for the pfet, poly CD 1.5 nm, active CD 5 nm,
res_high_po sheet 3.5% with every instance of a die together, and the smaller head, res_generic_po
sheet, junction and capacitor terms.

### Method

`benches/tcsrlib/die.py` writes one die into a copy of the corner header. The kit's threshold
terms are set to 0 in models_global.spice, after the parameter files, so a die's thresholds go
after the header's last include. The CD, sheet, junction and capacitor terms are written as
`{NOM+corner_factor*X}` in the kit's parameter files, and ngspice keeps the first definition of
such a parameter, so a later `.param` of the same name changes nothing (checked on the CD and sheet
terms). Those files are copied into the run folder with the die's values written in as numbers.
The unit tests check that a die with every draw at zero gives the typical VTEMP and trim code to
the last digit, that +3 sigma of the pfet threshold moves M3's source-gate voltage by 40 to 52 mV
(the kit scales the term by 1.71 at 0.25 um), and that each main term reaches the sensor.

The `process_window` bench runs the tester's trim at 60 C on the nominal die and on each of the five
main terms at plus and minus one sigma, one worker a die. A die's untrimmed reading is its ATEST
reading at code 0000 minus the tester's target, over the reading's slope from 50 to 70 C (positive
reads hot). Each term is half the difference of its two dies, sigma is their root sum of squares,
and each window is the codes from the nominal die's code to the end, times the mean trim step, over
sigma. The bench runs the tester's code search but no trip search after it: the window needs only
each die's code and untrimmed reading, and a trip search would add about 2.7 core-minutes a die
(the trips of dies after trim are in the 200-die run below). It costs about 1.3 core-minutes (12 to 17 s on 8 cores, `signoff sim` at each corner on a40064d).

### The design as built

`signoff sim` of `process_window` at each corner on a40064d (sensor and muxes extracted; the same
figures as an earlier session's runs on a commit that did not land):

| figure | typical | slow | fast |
|---|---|---|---|
| Vth n (C a sigma) | +1.95 | +2.24 | +1.74 |
| Vth p | +3.89 | +3.98 | +3.81 |
| poly CD | -1.00 | -0.73 | -1.39 |
| active CD | +2.96 | +3.54 | +2.55 |
| res_high_po sheet | -3.80 | -4.10 | -3.58 |
| root sum of squares | 6.57 | 7.12 | 6.23 |
| untrimmed reading at 60 C | -4.35 | -6.33 | +3.94 |
| trim code | 1100 | 1011 | 0100 |
| trim step | 1.165 | 1.306 | 1.078 |

At typical the window reaches 0.71 sigma cold and 1.95 sigma hot, against 2 sigma each (rows
`window_cold` and `window_hot`, both listed). The cold side is short because the locked corners fix
the window. Slow and fast each trim exactly three codes from their end, so the whole span and both
margins take 15 of the 16 codes, and the nominal die is left four codes from 1000.

### Attempts

Attempts 1 and 2 ran `process_window` on the schematic and attempt 3 with the sensor extracted, each at the three corners from scratch copies of the tree of e342a26, a commit of an earlier session that did not land (d2aba6d holds its work); "slow" and "fast" are the
locked corners' trim codes, which `trim_margin` holds three codes from either end.

| | as built | 1: M1 wider | 2: RA half res_generic_po | 3: trim step 3.7% wider |
|---|---|---|---|---|
| Vth n | +1.95 | +1.32 | +1.98 | +1.95 |
| Vth p | +3.89 | +3.67 | +3.98 | +3.89 |
| poly CD | -1.00 | -0.93 | -2.12 | -1.00 |
| active CD | +2.96 | +1.19 | +3.01 | +2.96 |
| res_high_po sheet | -3.80 | -3.75 | -1.57 | -3.80 |
| res_generic_po sheet | | | -1.65 | |
| sigma | 6.57 | 5.61 | 6.20 | 6.57 |
| typical code, mean | 1100, -4.35 C | 1100, -4.45 C | 1100, -4.93 C | 1101, -4.37 C |
| slow code, mean | 1011, -6.33 C | 1000, -16.29 C | 1000, -12.38 C | 1011, -6.36 C |
| fast code, mean | 0100, +3.94 C | 0111, +12.00 C | 0110, +5.75 C | 0100, +3.92 C |
| window cold, hot (sigma) | 0.71, 1.95 | 0.84, 2.32 | 0.76, 2.10 | 0.92, 1.84 |

1. Active CD (2.96 C a sigma with M1 at 0.42 um). M1 became three 1.205/12 um devices in series,
   one 1.205/36 um, since no nfet_01v8 bin reaches 24 um. The width was set so that the typical
   part still trims to 1100 (1.18 um gave 1111 and 1.22 um 1011). Active CD fell to 1.19 C and Vth
   n to 1.32 C, and the hot window passed at 2.32 sigma. But the locked slow and fast corners
   moved to 1000 and 0111. The kit's ss and ff corners move active CD by +-22.5 nm (4.5 sigma) and
   poly CD by +-5.5 nm. At VGS 1.23 V and VDS 50 mV the 0.42/12 um device loses 14% of its current
   at ss and gains 15% at ff, the 1.205/12 um device 7% each way. That change of M1 offsets most of
   the rest of the corner's shift, which is the cancellation the level plan relies on. The drawn
   stack (layout by a helper in a scratch copy, DRC and LVS clean, `sensor_match` 0.019 mV) also
   put the fast slope at -4.045 mV/C, past the -4.0 limit. 0.7/20 um and two 0.84/12 um devices in
   series gave 1.89 and 1.57 C of active CD, and two 0.83/12 um devices 1000 and 0111 at slow and
   fast. Not kept.
2. Resistor term (-3.80 C a sigma). V_NODE follows RA against M1's channel, and M1 is already as
   linear as a resistor at this point (its conductance times RA is 1.33, the same as a linear
   divider at 0.6 V of 1.4 V), so more overdrive cannot lower the term. Within a die the two poly
   resistors vary apart, so five of RA's ten high_po segments went to fifteen res_generic_po
   segments of 0.5/159 um (267 kohm). The high_po term fell to 1.57 C and the generic sheet added
   1.65 C. But poly CD narrows the 0.5 um generic segments (4 CD over the width, 1.2% a sigma) and
   doubled that term, and at the slow corner the generic segments rise 15.4% with the resistor
   corner and 4.4% more with ss's poly CD, so slow moved to 1000. With M1 of attempt 1 as well,
   sigma was 5.14 C (six terms) and the corners again trimmed to the end codes. Not kept.
3. The fast corner's resistor term. The kit's low resistors (-14.8% of sheet, 4.2 sigma) read
   about +16 C at fast, and the slow corner's high resistors with ss transistors partly cancel it,
   so the slow to fast span is 10.3 C, or 9 codes. The window can move toward the process mean only
   by the codes this span gives back, and no change that lowers the die terms (attempts 1 and 2)
   lowered it: both widened it, because the kit's corners carry the same terms at 4 to 4.5 sigma.
   With the span fixed, the trim step is the remaining lever. The 15 sections of the trim string
   went from 2.857 to 3.0 um with RTOP and RBOT shortened to hold the centre. The step grew 3.7%
   (1.165 to 1.208 C) and the corners stayed on 1011 and 0100, but the typical part moved to 1101,
   so the hot window fell to 1.84 sigma. The slope rows held (`slope` with the sensor extracted:
   `slope_trim_change` 1.57, 1.76 and 1.82% at typical, slow and fast, from 1.49 to 1.74%). Not
   kept, since neither window row passed and the wider step costs slope change across the codes.

Both rows at 2 sigma need the window of 15 codes to span 4 sigma, or a die sigma near 4.4 C at this
step, less than the pfet threshold and resistor terms alone (5.4 C). The pfet term is the
follower's source-gate voltage, which also gives most of the temperature slope (review R28), and
the resistor term is the ratio of RA to M1, which also gives the first stage's signal. Both rows
stay listed with the figures of the design as built.

### 200 dies

`make process-mc` on a40064d (sensor and muxes extracted, typical header, 1.8 V) drew every term
of the statistics block at once for 200 dies, with seeds 1 to 200 for both the process draws and
the mismatch. Dies 1 to 30 therefore carry the mismatch of the `trip` bench's 30 samples. Each die
was trimmed by the tester's search at 60 C, and its trips were then found with the comparator
clocked, to 0.1 C, by the search below. The run took 550 s on 6 workers (53 core-minutes) on an
otherwise idle machine. An earlier session ran it on a commit that did not land, with the
bracketed search and the default reltol, in 60 minutes; it gave the same counts, and a worst
in-range error of 2.85 C where this run gives 2.34 C.

| figure | 200 dies |
|---|---|
| untrimmed reading at 60 C | mean -4.23 C, sigma 6.41 C, -22.5 to +14.1 C |
| searches ending on an end code | 53 (45 on 1000, 8 on 0111) |
| dies with a trip outside its limit after trim | 27, every one on an end code |
| worst trip error after trim | +14.09 C (on an end code); 2.34 C among the dies trimmed inside the range |
| dies trimmed inside the range with every trip within its limit | 147 (73.5%) |
| of those, every trip within 2 C | 145 |

The sigma of 6.41 C, with every term and mismatch, agrees with the bench's root sum of squares of
the five main terms, 6.57 C, within 2.4%, and the mean with the nominal die's -4.35 C. With 200
dies the sigma is uncertain by about 5%. The first 30 dies had 7 searches on an end code and 4
failing dies, as the 40 dies of review R21 had. The trim covers about three dies in four: a die
whose search ends inside the range holds every trip limit, and a die whose search ends on 1000
or 0111 is off by up to 14 C and must be screened out (datasheet, Trim procedure).

### Trip search

The searches of `trip`, `trip_supply`, `crossing`, `trip_vref`, `model` and `make process-mc`
find each trip in two steps. Secant steps on VTEMP - VREFSEL from operating points 1 C either side
of the trip find its static crossing to 5 mC, in three or four operating points (the bisection
over 50 C took fourteen). Then two clocked transients, half a tolerance either side of that
crossing moved by the comparator offset that the trip before showed, confirm the decision; where
they disagree, steps that double move away until the decision turns, and bisection closes that
bracket. A trip after trim then costs two transients, the first trip of a set about ten.

**Failure: trips moved with the order of the searches.** Comparing the old and the new search on
one deck (sample 21 of `trip` at typical) gave trips up to 0.4 C apart, more than either search's
tolerance. Cause: at ngspice's default reltol of 1e-3 an operating point may stop about 1 mV
(0.25 C) from the solution, and where it stops depends on its starting guess, the solution of the
analysis before. The 2 pF comparator inputs behind up to 350 kohm then carry part of that error
through the 2 us before the clock edge. At code 0 with the 35 C tap, a transient at 39.333 C read
cold after one at 39.233 C and hot after an operating point at 39.333 C, and a sweep upward turned
over at 39.22 C. Fix: the core deck runs at reltol 1e-4. Upward and downward sweeps then turn over
between 39.30 and 39.32 C at 1e-4 and at 1e-5, and sample 21's trips at 1e-4 lie within 0.012 C
of those at 1e-5 and 1e-6 (its 10 C trip moved from 12.12 to 11.65 C). Operating points and
transients cost about the same at 1e-4; at 1e-5 the search took 25% longer. Scratch runs of the
deck from `trip`'s run folders on the tree of a40064d, in a Python session with the kit's start-up
lines.

`signoff sim signoff/tcsr.toml trip` at each corner on the tree of a40064d, one at a time on the
idle machine (8 cores, sensor and muxes extracted), against typical on d2aba6d:

| | typical, d2aba6d | typical | slow | fast |
|---|---|---|---|---|
| trips after trim (C) | -0.233, -0.435, -0.366, -0.342, -0.336 | -0.196, -0.374, -0.390, -0.365, -0.334 | -0.902, -0.849, +0.236, +0.491, +0.728 | -0.156, +0.315, -0.115, -0.285, -0.456 |
| worst of 30 samples (C) | +2.124 (sample 21) | +1.654 (sample 21) | +2.303 (sample 21) | -1.696 (sample 2) |
| wall time, CPU time | 297 s, 2239 s | 145 s, 1018 s | 137 s, 982 s | 169 s, 1237 s |

Of the 2.2-fold saving, the search gives most: on one deck, run alone, the search after trim took
8.3 s with 14 transients and 15 operating points against 28.7 s with 40 and 70, and the untrimmed
one 8.3 s against 25.4 s. The tester's trim (18 operating points through the buffer, about 5 s) is
now a sixth of a run. The same tree gave `crossing` in 79 s, `trip_supply` at typical in 47 s and
`model` at typical in 92 s, each met or missed as before (the crossings moved by at most 0.15 C,
all still listed).

## Drawn core

The sensor, the trim mux, the test mux, the reference mux, both ladders and the comparator are
drawn, each by one script under `layout/` (klayout.db, plain shapes on the kit's layers). `make
layout` writes the GDS under build/gds and the PNG beside each script.

| Cell | Area (um2) | Matching |
|---|---|---|
| `sensor` | 10502 | RA and RREF as 21 long segments in one array, a dummy at each end; RD1, RD2 and RS as 41 units in one row, mirrored about the centre unit (centroids at 20.0, 19.93 and 20.14 against 20), a dummy at each end; M2 in 8 fingers between dummies; M3 in its own well tied to VTEMP; both follower mirrors ABBA |
| `trim_mux` | 398 | 30 transmission gates in a tree symmetric about VIN, VIN a straight link away from the select tracks |
| `test_mux` | 45 | three transmission gates, the inputs 2.4 um apart |
| `ref_mux` | 135 | five transmission gates of 4/0.15 um in a row 2.4 um apart, VREFSEL a met2 bus between the nfet and pfet rows, the selects at the cell's edges |
| `ref_ladder` | 1638 | 82 segments of 0.35 um at 0.85 um pitch in one serpentine, a dummy at each end; every section's segments 15.8 to 16.9 um long |
| `trim_ladder` | 3728 | 370 segments of 0.35 um at 0.85 um pitch in one row: dummy, half of RBOT, half of RTOP, the 15 steps, the other halves, dummy; every segment 2.845 to 2.865 um |
| `comparator` | 2910 | the input pair in two rows of four 3/2.5 um fingers between dummies, ABBA below and BAAB above, so both sides share one centroid; the X tracks in the channel between the rows, swapped by a half turn about its centre; latch, reset switches and hold inverters mirrored about the centre line, VDD shields above and below the latch's crossovers; the two 31 x 31 um MIM input capacitors alike, one each side |

Areas are from `signoff run` of each cell's configuration. DRC (KLayout and Magic) and LVS (Magic
and Netgen) are clean. Magic reports every long segment at l = 159 um and every unit at 14.24 um,
as in the schematic. The extracted sensor against its schematic, `signoff run signoff/sensor.toml`
on the tree of 089a657 (typical, both with their own bench sources):

| T (C) | VTEMP extracted (V) | VTEMP schematic (V) |
|---|---|---|
| 0 | 1.285698 | 1.285699 |
| 60 | 1.050298 | 1.050297 |
| 110 | 0.870788 | 0.870771 |

The worst difference (`sensor_match`) is +0.018 mV at typical, +0.021 mV at slow and +0.015 mV at
fast, and the slope of the sensor alone is -3.774 mV/C both ways at typical (-3.737 and -3.809
mV/C at slow and fast). The residual sits at 110 C and most likely comes from the junction areas that Magic
gives the end fingers of M3. The extraction is capacitance only, so a DC bench sees no wiring
resistance.

The `slope`, trip rows and `atest` run on these extracted netlists. The layout fault
(`tests/faults/test_mux_output_via_missing.patch`) leaves out the via from the third gate of the
test mux to OUT, and LVS of `test_mux` fails on it.

### Ladders

A p+ poly instance carries its own head (about 0.72 kohm at 0.35 um, no temperature coefficient,
its own corner and Monte Carlo term), and Magic reports each segment 0.16 um longer than its drawn
body (review R32). Both ladders are therefore written as drawn, one instance a segment at Magic's
length, typed out by `cells/ref_ladder_netlist.py` and `cells/trim_ladder_netlist.py`. Within each
ladder the segments are nearly the same length, so the heads are an equal share of every section
and the tap ratios do not follow the head's corner or temperature coefficient. The lengths put
each tap on the old schematic's tap at typical:

| Ladder | Segments | Worst tap against the old schematic, typical | slow | fast |
|---|---|---|---|---|
| `ref_ladder` | RTOP 10, R01 6, R12 11, R23 2, R34 2, RBOT 51 | 0.009 mV | 0.022 mV | -0.061 mV |
| `trim_ladder` | RTOP 34, 15 steps, RBOT 319 | 0.051 mV | 0.155 mV | -0.287 mV |

The old schematics' own taps moved by up to 0.09 mV (reference) and 0.34 mV (trim, T0) between
the corners, because their single heads took a larger share in the short sections; the drawn
ladders' taps move by under 0.015 mV. The trim step is 3.801 mV at every corner (3.780 to 3.811
mV before). Scratch decks with each ladder on its own 1.4 V source, run on the helpers' copies of
745e399.

Each ladder's own row (`ref_ladder_match`, `trim_ladder_match`) holds every extracted tap within
0.1 mV of its schematic at 0, 60 and 110 C, and reads 0.000 mV at the three corners. Magic
extracts capacitance only here: with `parasitics = "rc"` the trim ladder read -0.035 mV, with about
46 ohm a segment added, which looks like the head counted a second time. The 0.85 um pitch keeps
the 0.48 um poly resistor spacing of the kit's rule poly.9.

With the reference mux and both ladders extracted, `signoff sim signoff/tcsr.toml trip --corner
typical --samples 0` on 4edc2b9 gave trips after trim of -0.131, -0.335, -0.410, -0.393 and
-0.367 C against -0.196, -0.374, -0.390, -0.365 and -0.334 C on a40064d with all three as
schematics (at most 0.065 C apart). The mux alone (e7fb1e5) moved every trip by +0.037 C, since its
20 fF wire load is gone. `slope_trim_change` rose from 1.742 to 1.869% at fast (`signoff sim
signoff/tcsr.toml slope` on 4edc2b9), still under 2%, and `process_window` at typical gave 0.714
and 1.964 sigma.

The section fault (`tests/faults/ref_ladder_section_short.patch`) now draws the 35 to 85 C section
with 5 of its 11 segments: LVS of `ref_ladder` fails on it, and the extracted taps put the 85 C
trip 12.5 C off at typical, so `trip85` fails in `tcsr`. The second layout fault
(`tests/faults/trim_ladder_unit_missing.patch`) leaves one step of the trim ladder out of the
drawing, and LVS of `trim_ladder` fails (T7 and T8 shorted).

### Comparator offset

The comparator's own row (`offset` in `signoff/comparator.toml`) bisects INP - INN to 0.05 mV
where one clocked decision turns over, at 0.85 and 1.25 V common mode (the span of VTEMP and
VREFSEL over 0 to 110 C), in 30 fixed-seed mismatch samples at each corner, on the extracted
comparator alone. Its limit, ±4.5 mV, is three sigma of the 1.5 mV the comparator was sized for.

The first drawing (e8f9d63: a 2/0.5 um tail switch, four 2/2.5 um pair fingers a side) missed
it: 5.19 mV at fast, sample 6, with 4 of 90 samples outside, all at 1.25 V. The offset sigma was
1.2 to 1.4 mV at 0.85 V and 2.2 to 2.4 mV at 1.25 V. At 1.25 V the tail switch leaves the pair
about 0.7 V of overdrive, so the X nodes fall before the pair has built much of the input
difference, and the mismatch of the latch nfets and the X reset switches refers to the input with
less gain. With no mismatch the extracted comparator reads 0.05 to 0.13 mV, so the layout adds no
systematic offset; sample k of the extracted netlist is another draw than sample k of the
schematic, because Magic lists the devices in another order.

Attempts, each `signoff sim signoff/comparator.toml comparator_offset --schematic --samples 30` at
the three corners on a copy of df3d68d (e8f9d63 and a pending row) with the change, sigma at 1.25 V (mV):

| Attempt | Typical | Slow | Fast | Worst of 90 (mV) | Note |
|---|---|---|---|---|---|
| as drawn first (2/0.5 tail, 2/2.5 fingers) | 1.91 | 2.07 | 2.06 | 4.19 | |
| 1: latch nfets 4/1 um, X reset switches 1/0.5 um | 1.55 | 1.64 | 1.54 | 3.94 | 145 of 491 decisions at slow still turning at 15 ns; not drawn |
| 2: tail 1/0.5 um | 1.65 | 1.76 | 1.77 | 3.84 | |
| 2: tail 0.7/0.6 um | 1.51 | 1.58 | 1.61 | 3.66 | |
| 2: tail 0.5/0.6 um | 1.44 | 1.48 | 1.53 | 3.53 | drawn: 4.69 mV extracted at fast |
| 2: tail 0.5/1 um | 1.36 | 1.39 | 1.43 | 3.38 | too long for the drawn tail's row |
| 2: tail 0.5/2 um | 1.29 | 1.30 | 1.35 | 3.22 | too long for the drawn tail's row |
| 3: tail 0.5/0.6 um, pair fingers 3/2.5 um (30 um2 a side) | 1.13 | 1.17 | 1.20 | 2.75 | kept |

A current-limiting tail lets the pair's source rise, so its overdrive stays low whatever the
common mode and it integrates longer before the latch turns: the sigma at 1.25 V falls toward the
pair's own (1.2 to 1.3 mV at 0.85 V). The tail of attempt 2, drawn, still read 4.69 mV at fast
(sample 6, which reads 3.55 mV at 0.85 V, where the pair dominates), so attempt 3 adds half as much pair area
again. Drawn (f9afc17), `signoff run signoff/comparator.toml` gives a worst of -4.03 mV at fast,
sample 8, no sample outside, with the sigma at 1.25 V 1.23 (typical), 1.16 (slow) and 1.33 mV (fast)
and at 0.85 V 1.10, 1.04 and 1.18 mV: SIGNOFF PASS.

At review the bench's ideal 0.1 ns clock edge was replaced by two kit inverters behind 1 kohm, since
in the chip CLKC comes straight from a drive-1 register (3ae9358). Their devices take mismatch
draws of their own, so the comparator's 30 draws changed: the extracted row then read 5.47 mV at
fast, sample 17, with 2 of 90 samples outside, and sigmas of 1.66, 1.55 and 1.82 mV at 1.25 V and
1.40, 1.24 and 1.53 mV at 0.85 V (typical, slow, fast). With the same draws the edge makes no
difference: on schematics, with the inverters in the deck and CLK driven either by them or by the
ideal source, typical and fast gave the same offsets (sigma 1.21 and 1.23 mV at 1.25 V). So the
spread between the two extracted draws is sampling: the limit is about three sigma of the pair and
latch as drawn, and the worst of 30 draws falls on either side of it. The row stays missed and
listed, after the three attempts above; a further cut needs more pair area (30 to 40 um2 a side
gives about 13% less sigma) or a pre-amplifier.

An earlier design failure (Design failures, Comparator) had a 0.5/2 um tail move the 95 and 105 C
trips by 1.7 and 2.1 C through kickback. With the 2 pF input capacitors, the 0.5/0.6 um tail and
the wider pair the decision takes 9.4 ns at ss, 1.62 V, 0 C and 0.85 V common mode (5.1 ns
before) and 7.0 ns at typical (3.6 ns), from the clock edge to OUT at half VDD with 0.2 mV at the
inputs (scratch deck, no mismatch), and the `trip` bench on schematics moved every trip by at
most 0.05 C at the three corners (`signoff sim signoff/tcsr.toml trip --schematic --samples 0`).
A decision draws 39.5 fC from VDD at typical and 0.85 V common mode (41.5 fC before) and 35.2 fC
at 1.25 V (34.8 fC), in the same scratch deck.

### Trip path extracted

With both ladders, the reference mux and the comparator drawn, every block of the trip path runs
extracted. Trip errors after trim from `signoff sim signoff/tcsr.toml trip --samples 0` on
f9afc17, extracted path against `--schematic` (the ladders' as-drawn schematics, the others with
their wire loads):

| Corner | Path | 10 C | 35 C | 85 C | 95 C | 105 C |
|---|---|---|---|---|---|---|
| typical | extracted | -0.131 | -0.285 | -0.360 | -0.343 | -0.317 |
| typical | schematic | -0.181 | -0.385 | -0.411 | -0.394 | -0.369 |
| slow | extracted | -0.819 | -0.801 | 0.261 | 0.506 | 0.737 |
| slow | schematic | -0.869 | -0.851 | 0.210 | 0.455 | 0.684 |
| fast | extracted | -0.046 | 0.420 | -0.011 | -0.180 | -0.297 |
| fast | schematic | -0.146 | 0.320 | -0.112 | -0.281 | -0.449 |

Every trip moves by 0.05 to 0.15 C (at most at fast, 105 C), inside the 0.2 C the drawn trip path
was allowed. `.ci/run` on a clean clone of 4ba0644 gave the same extracted trips, 1.312 C for the
worst of the 30 mismatch samples (typical, sample 3) and -4.03 mV for the comparator's own offset
row. The extracted path reads hotter at each trip, mostly since the schematics' wire loads
on VREFSEL and the comparator inputs are larger than the extracted ones.

## Real-number model

`rtl/tcsr_model.sv` stands for the analog core in the logic benches and in records too long for
transistors. It reads one parameter file a corner, written by the `model` bench from that corner's
block simulations (sensor, trim mux and test mux extracted, the rest schematic):

- VTEMP for each of the 16 taps as a quadratic about 60 C, fitted to the sensor from 0 to 110 C in
  10 C steps (review R20: one code term left 6 to 8.6 mV at code 0111).
- V_LTCSR as a quadratic in temperature, and each trip tap as a fixed share of it.
- The comparator offset, read where the clocked comparator turns over at the 85 C trip (code 0000).
- After wake, V_LTCSR holds for a fitted delay and then settles with a fitted time constant, and
  VTEMP follows it through a second one (review R31). The delay and `tau_regulator` come from the
  transistor V_LTCSR at its first pass through 10% of the step and its last entry into 0.5 mV of
  the final value, and `tau_sensor` is set so that the model's VTEMP enters 0.5 mV when the
  sensor's does. VREFSEL after a tap change and ATEST after a TM change settle first-order, each
  into its band (0.5 mV and 2 mV) at the transistors' time.

The bench then runs the model in Icarus and compares it with the transistors at every code and at
every 5 C, so half the points were not in the fit. The `model` bench (`signoff sim
signoff/tcsr.toml model` at each corner, working tree of 2026-12-25, sensor, trim mux and test mux
extracted):

| Corner | Worst model error (mV) | Wake delay (us) | tau_regulator (us) | V_LTCSR within 0.5 mV, transistors / model (us) | VTEMP within 0.5 mV, transistors / model (us) |
|---|---|---|---|---|---|
| typical | 0.99 | 0.20 | 0.19 | 1.69 / 1.70 | 2.76 / 2.78 |
| slow | 0.71 | 0.34 | 0.28 | 2.55 / 2.56 | 3.97 / 3.98 |
| fast | 1.03 | 0.14 | 0.12 | 1.12 / 1.12 | 1.80 / 1.82 |

With one time constant the model's VTEMP came within band 20% early after wake (3.12 against 3.89
us at slow). It now settles 2 to 24 ns after the transistors. VREFSEL on the 105 C tap still
settles up to 0.19 us early after wake (typical), because `tau_reference` comes from a tap change;
the first decision comes 11 us after AEN.

`make transfer` fits the three corners again, trims each model at 60 C by the tester's procedure
and scans every 0.1 C from 0 to 110 C (`doc/trip_transfer.md`). The trips after trim lie within
-0.75 and +0.95 C at all three corners (model), against -0.82 to +0.78 C from the `trip` bench on
the extracted sensor.

## Sequencer bench and flow

`seq_tb` runs rtl/seq.sv with the kit's clock-gate model around the typical model. It keeps its
own expected state of the pins and checks every output on every falling clock edge, scans 0.3 C
either side of each trip at three codes, and covers the START, EN and TM sequences of reviews R10
and R11, six unused states and nine random or unknown start states. It replaced the RTL smoke
test, whose checks it covers. The wrapper passes the sequencer's own wake and slot lengths to the
bench, and the cases that hit the wake or a slot are placed from them. With the 36-cycle scan
(`signoff sim signoff/tcsr.toml seq_tb`, working tree of 2026-12-25) it made 38938 checks, none
failed, and no output was unknown after reset.

`flow/seq_flow.py` takes seq through the stock OpenROAD flow (sky130hd, CORNERS = slow fast) and
times the routed design with its SPEF at each corner alone, with a 5% derate (`signoff run` on
561c889):

| Figure | Value |
|---|---|
| Cells (with port buffers and clock tree) | 241 |
| Core area | 4144 um2 (die 68.9 x 68.9 um) |
| Routing, antenna and unrouted-net violations | 0 |
| Worst setup slack | 796.6 ns (slow) |
| Worst hold slack | 0.24 ns (fast) |
| EN recovery and removal slack | 849.1 ns and 49.6 ns |

The slow view is ss at 1.60 V and -40 C, which is slower for these cells than ss at 100 C, and the
fast view ff at 1.95 V and 100 C. The setup slack is set by the 200 ns output budget of the SDC.

## Sequencer on transistors

`power` and `standby` run the sequencer's routed netlist on transistors: `make seq-routed` takes
`rtl/seq.sv` through the stock flow (`flow/config.mk`) and types the routed Verilog out as kit
cells, with its clock tree (three clkbuf_16 after the clock gate) and its hold buffers. Both
benches trim the core at 60 C by the tester's procedure, run one scan and check it against the
sequencer's own lengths, which `make seq-params` reads out of `rtl/seq.sv`: the clock periods from
AEN to the release of the 105 C tap, each later slot, the five comparator clocks each one period
before its slot ends, and TEMP. A wrong count or code fails the bench.

Review R24 saw the synthesised netlist miscount. We reran it with the analog core replaced by a
tied CMP (scratch decks, working tree of 2026-12-24):

| Netlist, lengths | Temperature | `tran` print step / maximum step | Result |
|---|---|---|---|
| synthesised, 32/8 | 100 C | 200 ns / 200 ns | one gated edge at START, no scan |
| synthesised, 32/8 | 100 C | 200 ns / 10 ns | the same |
| synthesised, 32/8 | 25 C | 200 ns / 200 ns | right: 40, 8, 8, 8, 8 periods |
| routed, 32/8 | 100 C | 200 ns / 200 ns | right: 40, 8, 8, 8, 8 periods |
| synthesised, 6/6 | 100 C | 10 ns / 10 ns | right: 12, 6, 6, 6, 6 periods |
| synthesised, 6/6 | 100 C | 1 ns / 50 ns | right: 12, 6, 6, 6, 6 periods |
| routed, 6/6, with the analog core | 25 C | 1 ns / 50 ns | wake of 10 periods (16 with the first slot) |
| routed, 6/6, with the analog core | 25 C | 10 ns / 10 ns | right: 12, 6, 6, 6, 6 periods |

In the failing 100 C runs the gated clock rose the moment START rose, with CLK high, where the
clock gate must wait for the next rising edge. The kit's dlclkp_1 alone at 100 C holds its latch
through that case, and a run of the same netlist to 26.2 us with a 1 ns print step did too. The
Verilog of the routed netlist scans right in Icarus (6 and 6 periods). The miscounts follow the
print and maximum steps, not a race in the gates. The gate-level decks now use 10 ns for both, and
the benches count the cycles, so a wrong integration fails instead of passing on DONE alone. The routed
netlist is the one the chip has, so the benches run it.

Gate-level scans (`signoff sim signoff/tcsr.toml power` and `standby`, routed netlist, sensor, trim
mux and test mux extracted, working tree of 2026-12-25):

| Bench, corner | Temperature | Trim code | Periods: wake with the first slot, then slots 3 to 0 | Comparator clocks | TEMP |
|---|---|---|---|---|---|
| `power`, typical | 25 C | -4 | 12, 6, 6, 6, 6 | 5, each in the last period of its slot | 00001 |
| `power`, typical | 100 C | -4 | 12, 6, 6, 6, 6 | 5, each in the last period of its slot | 01111 |
| `standby`, fast | 25 C | 4 | 12, 6, 6, 6, 6 | 5, each in the last period of its slot | 00001 |
| `standby`, fast | 110 C | 4 | 12, 6, 6, 6, 6 | 5, each in the last period of its slot | 11111 |

With EN low after the scan the IP with the routed netlist of 192b87c drew 155.7 nA at fast, 110 C,
6.4 nA of it in the analog core (`standby` in `.ci/run` on a clean clone of 192b87c). The
synthesised netlist gave 92.7 nA before, with the bench's CLK buffer counted in. The routed netlist
leaked more through its clock-tree and hold-buffer cells (the Liberty's leakage sum at ff, 100 C is
2.60 uW against 1.57 uW); Sequencer leakage below takes those cells out. At 25 C the whole IP drew
6.6 to 13.6 nA with EN low over the three corners.

### Sequencer leakage

At ff, 1.98 V, 110 C the routed sequencer leaked more than the synthesised one (review R34 and
R38): the flow's port buffers, a clock tree of 16x buffers and gates that ABC had upsized, none of
which a 1 MHz block needs. `flow/config.mk` now keeps the ports unbuffered (`DONT_BUFFER_PORTS`),
builds the clock tree from clkbuf_1 and clkbuf_2 (`CTS_BUF_LIST`) and leaves the kit's logic
cells above drive 1 unused (`DONT_USE_CELLS`). Without port buffers the TRIM bits reach TSEL and
TSELB through a wire or one inverter, and their hold checks read about -0.04 ns at fast; the 0.2 ns
hold margin would have padded them with delay cells. TRIM is set by fuses at power-up and never
moves while CLK runs, so the SDC declares those paths false for hold only, with that reason. Four
of them are now wires, and `scripts/seq_spice.py` joins a port that shares another port's net
through a zero-volt source, since a subcircuit cannot name one node twice.

Cells of the routed netlist, with the leakage that the kit's Liberty at ff, 100 C, 1.95 V gives
them (`make seq-routed` on df3d68d and on 8f032aa):

| Group | Before: cells | Liberty (nW) | After: cells | Liberty (nW) |
|---|---|---|---|---|
| port buffers | 43 clkdlybuf4s15_1 | 649 | none | 0 |
| clock tree and gate | 3 clkbuf_16, 1 bufinv_16, 1 clkinv_4, 1 clkinv_1, 1 dlclkp_1 | 201 | 3 clkbuf_2, 1 clkinv_1, 1 dlclkp_1 | 64 |
| flops | 15 dfrtp_1, 5 dfstp_1, 4 edfxtp_1 | 868 | the same | 868 |
| logic | 160 cells, 25 of them above drive 1 | 883 | 171 cells, none above drive 1 (6 buf_1 from placement repair among them) | 922 |
| total | 234 | 2601 | 200 | 1855 |

The Liberty's leakage is about ten times what the cells draw on transistors here (2601 nW, about
1.3 uA at 1.95 V, against 149 nA measured), so it served only to rank the groups. On transistors,
with the analog core in its EN-low state and CLK running (`standby` at fast, 110 C):

| Netlist | Whole IP | Analog core | Sequencer |
|---|---|---|---|
| before (`.ci/run` on a clean clone of 4ba0644) | 155.9 nA | 6.6 nA | 149.3 nA |
| after (`.ci/run` on a clean clone of 8f032aa) | 92.7 nA | 6.6 nA | 86.1 nA |

With the kit's cell netlists, which carry no junction areas or wiring capacitance, the whole IP
draws 92.7 nA at fast, 110 C, under the 100 nA of the stretch row `standby`; with the cells'
parasitics the clock gate moves more charge at rest and the row fails. No bench of this project
simulates the sequencer's cells with their parasitics. `seq_flow` on 8f032aa finds no violation,
796.3 ns of setup slack and 0.242 ns of hold slack at the 5% derate (`signoff sim
signoff/tcsr.toml seq_flow`); the EN pin now loads the clears of all 24 flops directly (100 fF at
slow) and each TRIM pin 25 fF. The power at fast, 110 C fell from 0.5288 uW (923501e) to 0.4025 uW
(`.ci/run` on a clean clone of 8f032aa), the idle part from 307.6 to 186.4 nW, and the new row `power_hot` holds the
specification's 0.5 uW there.

The gate-level scans count the wake and slot periods, and the new netlist made them miscount at
the default truncation tolerance: at ff, 25 C a 10 ns maximum step missed one toggle of the wake
counter (13 periods of wake and first slot), at ff, 110 C a 5 ns step missed two (14), and at ss,
25 C a 10 ns step with extra clock corners missed two and read TEMP 00011 at 25 C. In the failing
runs a flop's output jumped at the clock edge's first time point, before CLK had moved, and a
1 ns maximum step counted right. Scratch copies of the decks at a 10 ns maximum step counted
right at trtol 1 (ff, 25 C to 18 us; ss, 25 C to 54 us, with the extra clock corners) and at
reltol 1e-4 (ss, 25 C; ff, 110 C to 18 us); the gate-level decks take trtol 1, as the
`whole` scan deck already did, which took 23 to 58% more time in those scratch runs. The comparator's decisions
need it as well: the `levels` bench saw the current-limited tail's decision integrated to the
wrong side at the default tolerances (Design failures, Comparator).

## Scan length

The comparator decides at the rising edge of CLKC, one clock period before each slot ends. The
105 C tap is selected with AEN and stays through the first slot, so the first decision comes
WakeCycles + SlotCycles - 1 periods after AEN and every later one SlotCycles - 1 periods after its
tap change. The `settle` bench drives AEN, the trip selects and CLKC through kit inverters from the
EN-low operating point at 0 and 110 C. A scan with long slots gives each tap's settled VTEMP -
VREFSEL and the time after which the difference stays within 0.5 mV of it, and a scan at the
sequencer's lengths checks every clock against those values (row `settle_margin`).

Slow and cold is the worst case, because the mux gates pass the hot taps near threshold there.
With 1/0.15 um mux gates the 95 C tap needed 4.69 us and the wake 9.71 us at slow, 0 C. We widened
both gates of every tap to 4/0.15 um, and they now need 3.54 and 7.52 us. The ladder then
dominates: the 105 C tap charges VREFSEL's 2.25 pF through about 400 kohm after V_LTCSR settles at
2.6 us, and 8 um gates gave only 3.27 us. Standby at fast, 110 C rose by 0.06 nA with the wider
gates. Settle times in us (`signoff sim signoff/tcsr.toml settle`, working tree of 2026-12-24,
1 um / 4 um gates):

| Tap | slow 0 C | slow 110 C | typical 0 C | typical 110 C | fast 0 C | fast 110 C |
|---|---|---|---|---|---|---|
| 105 C, from AEN | 9.71 / 7.52 | 7.40 / 7.38 | 5.13 / 5.15 | 5.73 / 5.80 | 3.71 / 3.93 | 4.37 / 4.45 |
| 95 C | 4.69 / 3.54 | 2.95 / 2.86 | 2.26 / 2.22 | 1.96 / 1.98 | 1.42 / 1.46 | 0.97 / 1.03 |
| 85 C | 3.87 / 3.21 | 2.75 / 2.67 | 2.17 / 2.08 | 1.78 / 1.80 | 1.25 / 1.29 | 0.72 / 0.80 |
| 35 C | 3.42 / 3.25 | 3.35 / 3.30 | 2.71 / 2.61 | 2.67 / 2.64 | 2.02 / 2.00 | 2.02 / 2.02 |
| 10 C | 1.92 / 1.85 | 1.90 / 1.86 | 1.51 / 1.46 | 1.48 / 1.46 | 1.12 / 1.09 | 1.08 / 1.07 |

We chose 6 wake cycles and slots of 6, a 36-cycle scan against 72. The slots leave 1.46 us at
slow, 0 C (95 C tap) and the first decision about 3.5 us. Four wake cycles would also pass, but
the start state alone moves the wake by 0.3 us (9.44 us from 1.25 V, 9.92 us from 0 V, scratch
runs), and two cycles cost about 4 nW. In `rtl/seq.sv` the cycle counter is now cleared at the end
of the wake and of every slot, so any lengths of 3 cycles or more scan right (a `WakeLast` of 7 to
30 used to leave `cycle[4:3]` set and abort every scan).

The power at typical, 1.8 V, 25 C is 0.181 uW against 0.371 uW for the 72-cycle scan: one scan
takes 1.317 nJ and lasts 36.9 us from START to DONE, and the idle IP with EN high draws 16.8 nW
(`power` bench in `.ci/run` on a clean clone of 192b87c, routed netlist on transistors; row
`power_goal`, at most 0.25 uW, met). Before the bench's drivers moved to their own supply the same
scan read 0.201 uW with 36.2 nW idle, most of the difference being the bench's CLK buffer.

### Kickback

Over the five decisions of a 32/8 scan at 0 and 110 C (`settle` bench, working tree of
2026-12-24, 1/0.15 um mux):

| Corner | VTEMP step (mV) | VREFSEL step (mV) | VREFSEL low at CLKC fall (mV) | Difference moved toward zero |
|---|---|---|---|---|
| slow | 21.4 to 39.9 | 21.4 to 41.0 | 3.2 to 9.5 | 2.3 to 4.4% |
| typical | 25.3 to 45.5 | 25.0 to 48.7 | 2.0 to 8.3 | 1.8 to 5.1% |
| fast | 30.3 to 51.5 | 29.5 to 55.5 | 1.0 to 6.6 | 1.8 to 5.6% |

Steps are read within 5 ns of the clock, and the difference when the StrongARM outputs are 10% of
VDD apart, 1.1 to 2.3 ns after the clock. The kick is mostly common mode (review R27). Its
differential part scales with the difference and points toward zero on both sides of a trip, so it
costs a few percent of overdrive and adds no offset: 0.4 to 1.1 mV near the 105 C trip at 110 C,
and no decision changed. VREFSEL is still low when the next tap is selected, and the settle times
above include that recovery.

### Process corners

In the kit's continuous models nfet_01v8 and pfet_01v8 read only the corner's threshold term,
scaled by geometry (about 1.12 for the n 10/0.5 and 1.71 for the p 12/0.25); their mobility and
saturation-velocity lines are commented out. Diode-connected devices at 1 uA, 25 C, kit's start-up
mode (scratch deck, working tree of 2026-12-24):

| Corner | VGS n 10/0.5 (V) | against tt (mV) | VSG p 12/0.25 (V) | against tt (mV) |
|---|---|---|---|---|
| tt | 0.5410 | | 0.7808 | |
| ss | 0.5576 | +16.7 | 0.8123 | +31.5 |
| ff | 0.5243 | -16.6 | 0.7451 | -35.7 |
| sf | 0.5113 | -29.7 | 0.8405 | +59.7 |
| fs | 0.5707 | +29.7 | 0.7216 | -59.2 |

At 20 uA the shifts agree within 1.2 mV, so no corner moves mobility here. sf is a fast nfet with a
slow pfet and fs the reverse, with larger threshold terms (27 mV n, 37 mV p) than ss and ff, which
also move poly and active CD (about 14 mV more on the short pfet). From ss to sf the nfet moves by
-46 mV and the pfet by +28 mV, so our earlier note that only the pfet moves was wrong (review R25).

## Design failures

Each entry gives what failed, the cause and the fix, found in runs of the bench named in the entry
or, where none is named, of the block's own benches (`slope` and `levels` for the sensor, `trip`
for the comparator, `ldo_loop` and `wake` for the regulator, `buf_loop`, `atest` and `standby` for
the test path). Entries from before the core was drawn ran on the schematic. Those from the drawn
core on ran with the sensor, the trim mux and the test mux extracted, and the LU.2 entry came from
Magic's DRC.

### Sensor
- First sizing put V_NODE at 0.05 V with M2 off, so the whole slope came from the follower.
  M1 (2/2 um) was far too strong for RA. M1 went to 0.42/8 um and M2 to 80/0.5 um.
- The slope changed by 3 to 4% across the trim codes in the first candidates, because it peaks
  where M1 reaches the edge of triode. The trim window was centred on that peak and narrowed to
  69 mV of VIN (attempt 1 on `slope_trim_change`; still 2.7% at slow).
- Attempt 2 on `slope_trim_change` cut the tap units from 4.6 to 3.8 mV of VIN (57 mV in all,
  the window kept centred). The `slope` bench at slow gave 2.11% (schematic), still over 2%,
  and the trim range fell to about 10 C on the short side, against the second review's case 5,
  which asks for more range, not less. The change scales with the window width: scaling either
  attempt to 2% gives a window of about 52 to 54 mV, a step near 1 C. We went back to the 4.6 mV
  step.
- M2 kept only 39.7 mV over its VDSAT at slow, 110 C, code 1000 (`levels`), against the 50 mV of
  the level table, since V_D2 falls and V_S2 rises with temperature. The drain divider went from
  0.43 to 0.444 with RD kept, and the reference taps moved up with VTEMP (58.1 mV now).
- Attempt 1 on the crossing rows (`crossing_ss_low`, `crossing_ff_high`) widened the trim window
  to 1.20 to 1.39 V of VIN in 12.7 mV taps, so that it reaches up toward V_LTCSR where the ss,
  low-resistor case needs it. `signoff sim` of the `crossing` bench (schematic) gave -1.57 C
  after trim for ss with low resistors (code 0101, a step of about 3 C there) and -9.93 C for ff
  with high resistors, which ended on code 1000. The `slope` bench at slow gave a slope change of
  11.0% across the codes. Not kept. Reaching both crossings would take VIN from about 1.13 to
  1.37 V, so a 4-bit step of about 16 mV (2.5 to 5 C) could not hold the rows' 1 C, and the slope
  change grows with the window. With four bits, a one-point trim at M1's gate cannot hold both the
  crossing rows and `slope_trim_change`. Both crossing rows stay pending.
- Attempt 3 on `slope_trim_change` looked at where the slope peak sits. It moves with the corner:
  the slope's magnitude peaks near code 0100 at slow, near 1110 at typical and near 1100 at fast, so
  a window centred at one corner is lopsided at the others. A sweep of the core deck (schematic,
  scratch script, not kept) over M1's length (8 to 16 um, RA scaled with it) and the window's
  position (-10 to +10 mV) gave at best 2.41% at 4.6 mV steps. With 3.8 mV steps, M1 at 12 um and
  the window 5 mV lower, the `slope` bench (schematic) gives 1.72% at slow, 1.47% at typical and
  1.73% at fast, so the row is met. The reference taps were moved to put the typical part on code
  1110, which leaves codes on both sides at every corner. They have since moved to 1100 (Trim
  margin).

- Written as drawn (review R17), with a head on every resistor instance, the sensor came out about
  4 mV lower and the fast corner trimmed to code 0111, the end of the range. The reference taps
  were lowered rather than the trim window moved (Trim margin).
- Magic's DRC flagged LU.2 at the top of M2 (n-diffusion more than 15 um from a p-tap). A substrate
  tap strip, tied to VSS, now sits beside each M2 dummy.
- Moving the trim window up to give the fast corner three codes (review R13) changed the slope by
  2.69% at typical and 2.87% at fast across the codes, against the 2% row, because the window left
  the slope peak at M1's triode edge. The window went back, and the reference taps moved instead
  (Trim margin).
- Attempts 2 and 3 on the crossing rows (M3 narrower, M3 longer) did not bring the crossings near
  the trip limits, and attempt 3 moved VTEMP past the level table. Neither was kept (Crossings).
- Attempt 1 of the process window first asked for M1 at 0.84/24 um, and ngspice stopped with
  "could not find a valid modelname": no nfet_01v8 bin is longer than 20 um. The attempt used three
  12 um devices in series instead.
- Drawn in a scratch copy, the 1.205 um stack put the centred contact cuts 2.5 nm off the 5 nm
  grid, and the first DRC failed li.5 and m1.5 with 0.175 um cuts. `cut_positions` in
  `layout/sensor.py` centres cuts without snapping each centre, which only a width off the 10 nm
  grid exposes. The scratch copy snapped the centres; the kept layout has no such width.
- A probe deck with every process term written after the header's last include moved the
  thresholds, but poly CD, active CD and both poly sheets moved nothing: ngspice keeps the first
  definition of the kit's `{NOM+corner_factor*X}` parameters. The die writer therefore copies the
  parameter files with the values in place, and a unit test checks that each main term reaches the
  sensor.

### Comparator
- A NAND hold latch driven straight from the StrongARM outputs gave alternating decisions and a
  few mV of hysteresis. The held state loaded one output more than the other through the gate
  capacitance. Both outputs now drive equal inverters into a NOR latch.
- With a 4/0.5 um tail the decision was made inside the 2 ns clock edge while the reset devices
  were still on, and came out inverted at 1.3 V common mode. A 0.5/2 um tail fixed that but left
  +1.7 C at the 95 C trip and +2.1 C at 105 C: the slow decision let the follower input recover
  from kickback while the 300 kohm ladder input had not. A 2/0.5 um tail decides within a few ns,
  and the typical trip errors fell under 0.35 C with kit-inverter clock edges.
- With CLKC low the hold latch has a metastable operating point, which drew 30 uA at typical and
  105 uA at fast in the regulator's testbench. The latch now has a clear input on AENB.
- The first drawing of the comparator read 2.95 and 6.84 mV of offset with no mismatch, at 0.85
  and 1.25 V: X1 carried about 0.5 fF more wiring than X2. The X tracks now run in the channel
  between the pair's rows, whose contents turn into each other by a half turn, VDD shields sit
  above and below the latch's crossovers, and the tail's source line is on met2; the extracted
  comparator reads 0.05 to 0.13 mV.
- Per-device nsdm and psdm boxes left slivers between devices that failed the implant spacing
  rules; each tier of devices now has one implant box. A gate licon 0.13 um from the diffusion
  edge failed licon.7.
- The drawn comparator missed its own offset row (5.19 mV against 4.5 mV at 1.25 V common mode):
  the 2/0.5 um tail switch left the pair too much overdrive there. A 0.5/0.6 um tail and 3/2.5 um
  pair fingers bring the worst to -4.03 mV (Drawn core, Comparator offset).
- The drawn comparator's offset row, met on one draw of 30 (-4.03 mV), missed on the next
  (5.47 mV) once the bench's clock came through kit inverters with draws of their own: the design
  sits at about three sigma of the limit. Listed as missed (Drawn core, Comparator offset).
- The offset bench first read a decision at 15 ns only. With the current-limited tail a decision
  near the turnover at ss could still be turning then (the StrongARM at the rails, the hold latch
  not yet), which read as a wrong decision; such a decision now gets the 100 ns transient, and only
  a disagreement there fails.
- CI on a clean clone of f9afc17 failed `level_comparator_bottom` and `level_comparator_top` at
  typical (-1000 mV, the bench's mark for a wrong decision) and at one more corner. The
  current-limited tail decides 7 to 9 ns after the clock edge, past the edge's breakpoints, and at
  ngspice's default reltol and trtol the `levels` bench's comparator transient (a 40 ns step limit)
  integrated the regeneration to the wrong side: +2 mV at 1.25 and 1.4 V came out low. With a
  0.2 ns step limit, a 20 ps step or reltol 1e-4 every decision from 0.85 to 1.4 V is right. The
  comparator deck of `levels` now runs at reltol 1e-4, as the core deck and the offset bench do
  (comparator bottom 400, 375 and 475 mV, top 375, 200 and 575 mV at typical, slow and fast, from
  `signoff sim signoff/tcsr.toml levels` on the change). The scan decks run at trtol 1, where 5 and
  20 mV decisions were right at every step setting tried.

- With EN low the whole IP drew 397 nA at fast, 110 C (`standby` bench), against the 100 nA stretch
  row. We had put it down to the wide devices of the regulator's pass stage and the follower, and a
  long-channel header in series with the pass stage (4 x 6/1 um, off with EN low) changed nothing
  (310.5 nA of analog current before and after), while V_LTCSR at slow stayed at 1.3998 V with
  it (`ldo_loop` and `wake` at slow, so the dropout held). An operating point of the standby deck with
  `savecurrents` showed where it went: the comparator's SET and RST inverters and its output
  inverter, 0.15 um long, leaked 89 to 126 nA each. At 0.5 um they leak a few nA, and the
  `standby` bench gives 92.7 nA for the IP and 6.2 nA for the analog part (`signoff sim` on
  734cf99). The header was not kept. The trip errors moved by at most 0.1 C.

### Regulator
- A simple NMOS mirror load on the 0.18 um pair gave 40 dB and an offset that put V_LTCSR at
  1.373 V at slow and 1.470 V at fast. The pair now folds into cascoded NMOS sinks and a PMOS
  mirror (about 70 dB, V_LTCSR within 0.3 mV).
- X could not rise above the pair's common source, so the pass device was never off enough at ff,
  110 C (V_LTCSR 1.75 V). The folded stage lets X swing to VDD.
- The start-up pull-up, gated by ENB only, drew 0.27 uA in regulation. It is now gated by VLT.
- Cascode (Ahuja) compensation oscillated between 1.12 and 1.75 V even though the broken loop
  showed 95 degrees, since its local loop does not pass the break point. Plain Miller from X to
  V_LTCSR is back.
- V_LTCSR dipped to -0.25 V at enable through the Miller capacitor. A weaker start-up kick, 0.4 pF
  of Miller capacitance and 2 pF of decoupling hold the dip to -0.1 V.

### Ladders
- Via centres off the 5 nm grid (for example 2.5775 um) made cuts 0.145 or 0.155 um wide once
  each edge snapped, and both ladders failed via.1a, m2.5 and Magic's via and met2 enclosure
  rules. Via centres are snapped first.
- The trim ladder's 0.30 um met1 tracks left a 0.025 um notch beside each via's 0.34 um pad
  (m1.2); the tracks are 0.34 um wide.
- The trim ladder's tap licons at the strip ends sat 0.06 um in from the tap edge (licon.7); the
  end margin is 0.12 um.

### Reference mux
- The first draw of the reference mux, the test mux's script with 4 um devices, failed li.3 at 40
  places (KLayout and Magic): on a 4 um device the contact rows centred with a 0.04 um margin put
  the strap's li 0.155 um from the gate contact's li. The end cuts are now held 0.1 um in.

### Test path
- The buffer's pfet enable switch at 0.15 um leaked 107 nA at ff, 110 C (`standby`); it is 1 um
  long now.
- The phase margin fell to 55 degrees at slow with resistors low (`buf_loop`); the nulling
  resistor went from 20 to 42 kohm (63 degrees there).
- One 96 um output pfet became 12 units matching the mirror, which removed a systematic offset.

### Sequencer and benches
- Gate-level transients of the kit flops stored wrong states with ngspice's default settings: the
  scan counter skipped from trip 4 to trip 0 and DONE came early or never. `trtol=1` alone did not
  cure it on the gate netlist. `method=gear` with a piecewise-linear 0.5 ns clock edge did, and
  those benches use both.
- The routed netlist without port buffers (8f032aa) miscounted the wake again at gear's default
  trtol: 13 or 14 periods instead of 12 at ff and ss, and TEMP 00011 at ss, 25 C. The gate-level
  decks now take trtol 1 on top of gear and the piecewise-linear edge (Sequencer leakage).
- `make seq-routed` failed on that netlist: four TRIM bits reach TSEL and TSELB through wires, and
  the netlist writer refused two ports on one net. It now joins them through a zero-volt source.
- One gate-level scan took 4 min 20 s of CPU, over the 3 minutes allowed, so the `whole` bench runs
  the RTL through `d_cosim` with kit buffers on every pin (25 s a scan).
- In the trim search, `alterparam` with `reset` reloaded the deck's `.temp`, so the 60 C
  readings were taken at 25 C and the search ended on code 1000. The benches now move the tie
  sources with `alter` and set the temperature after every change.
- The comparator clock of the trip bench first started high, so the first decision came from an
  evaluating StrongARM at the operating point. The edge now rises at 2 us.
- ngspice's `meas` lines print in the `name = number` form that signoff reads as figures. Every
  deck sends them to a file or to /dev/null.
- The Python sessions ran ngspice without the start-up lines of signoff's batch runs, so the ss
  and ff corners reached the pfet only in part (review R12). A session now runs the lines of
  `$SPICE_USERINIT_DIR/.spiceinit` before it loads a deck, and every session figure here is from
  that mode.
- In a clone under a path with capitals ngspice lower-cased the Icarus file's path, warned and ran
  on without the sequencer (review R16). The co-simulation model now names the file relative to
  the run folder, and the batch runner fails on any load error.
- The reworked `crossing` bench first read the 60 C residual after the trip search, which turns
  the buffer off, and stopped on a slope of 3e-7 V/C. It now reads through the buffer first.
- The unit test of a missing co-simulator file ran a transient, which once hung ngspice for ten
  minutes with no sequencer to answer. The error comes at load time, so the test deck now runs an
  operating point, and the test checks that the failure names "Unable to open".

- The `whole` bench started the co-simulated sequencer unreset (review R22). ngspice's Icarus shim
  writes 0 to every input before the first process runs, so an EN low from the start never fell,
  every flop stayed unknown and d_cosim passed 0 V: AEN and AENB both low, TEMP 00000 and 5.6 to
  9 uA with EN low, and a START with EN was lost. The co-simulation shell now holds the core's EN
  high until time 0 has begun, and the pins that are high at reset leave the core inverted through
  a kit inverter, since d_cosim holds every output at 0 V for the operating point. The bench checks
  the reset pins and the EN-low current (rows `reset_state`, `reset_current`), and one scan raises
  START with EN.
- `power` and `standby` ran the synthesised netlist with a 200 ns print step and checked only that
  DONE rose (review R24). See Sequencer on transistors.
- The first gate-level count took the clock edges between two register outputs, and on the routed
  netlist DONE crossed mid-supply a fraction of a ns before the clock pin did, so the last slot
  read 5 periods. The count now rounds the time between outputs to whole periods.
- The old `power` and `standby` decks, and the first gate-level deck of this round, fed the bench's
  CLK, EN and START buffers, its tie cell and the TEMP and DONE load inverters from the logic
  supply, so the IP's idle and EN-low figures held the bench's own clock buffer. Those cells now
  sit on a third source that no figure counts.
- The generated `seq_params.spice` first carried vvp's "$finish called" line, which no deck could
  read. The writer now ends with `$finish(0)`.
- At 6-cycle slots the counter has 3 bits, so the `seq_tb` case that forced cycle 01011 became the
  legal value 3 and 12 checks failed. The case now forces all ones.
- The unit test of a missing co-simulator file once hung ngspice for 12 minutes after its error
  line. The batch runner now takes a timeout and still reports the error lines on it.
- The first `settle` measure read the decision moment when the StrongARM outputs were VDD/2 apart
  and caught the decision's own kickback (-19 mV on a 394 mV difference). It now reads at 10%.
- With V_LTCSR updated before VTEMP in the same 20 ns step, the model's VTEMP settled 13 to 16 ns
  early, and a wake timed from the AEN event raced the step. VTEMP and VREFSEL now take V_LTCSR
  from before each step, and the wake is timed from the first step that sees AEN.

### Standby
- See the comparator above. The stretch row `standby` reads under 100 nA with the kit's cell
  netlists and fails with the cells' parasitics (Sequencer leakage). Cause: at rest the clock gate
  (dlclkp_1) is the only cell that switches, and the kit's cell netlists leave out the junction and
  wiring capacitance of its internal clock nodes, so the benches understate its charge a cycle.
  Not mended: the row gates nothing, and the documents say that it fails.

### Model and logic benches
- The first model read its parameter names with a `case` on a string, which Icarus compares by
  width, so no name matched and every VTEMP came out as NaN. The model bench failed on the
  garbled lines as it should. The names now go through `if` and `==`.
- In that run vvp printed "VVP ERROR" for every name and still exited 0, so only the NaN lines
  stopped the bench. The model bench now also fails on any FATAL or ERROR line of the run.
- The transfer bench first carried its own copy of the tester's bow fraction, which could drift
  from the trip bench's. It now takes the value from the trip bench's code as a plusarg.
- The first wake transient of the model bench kept the comparator clock of the core deck, and its
  kickback every 20 us read as 48 us of settling. The transients now keep the clock low.
- The first fit of the sensor's settling came out at 6.9 us for the same reason. With the clock
  quiet it is 0.13 to 0.26 us.
- In `seq_tb` two START pulses called back to back held START high across both, so one rise was
  seen. A cycle now separates them.
- The DONE count of `seq_tb` first included a DONE that the bench forces for one unused-state
  case, so a scan seemed to finish twice. The count is now taken after that case.
- The `seq_tb` wrapper first ran vvp from the run folder with a relative path to its compiled
  file, and vvp exited 255. The wrapper failed on it, and the path is now absolute.
- EN set to 0 in its declaration never resets the flops in Icarus, because the clear acts on the
  falling edge of EN. The bench drives EN from unknown to 0, as a power-up does.
- The first summary of `make process-mc` divided by the die count less one and crashed on a
  single die; its unit test caught it, and the summary now needs two dies or fails plainly.
- The first STA script of the flow took the result of `all_registers -async_pins` through
  `get_pins`, which stopped with STA-0100. The first SDC left TRIM without an input delay, so
  TSEL and TSELB were unconstrained. TRIM now has an input delay of 0, and `check_setup` is clean.

