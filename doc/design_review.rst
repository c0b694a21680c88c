Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was worked through
the plan and the specification later. Each row gives the failing case, its severity, the fix now
in the design (or the reason there is none) and the test or run that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With RD from V_LTCSR alone, VTEMP at slow, 0 C, 10 C trip sits at 1.6 to 1.85 V, above the
       reference ladder top.
     - blocker
     - Thevenin drain divider (RD1 to V_LTCSR, RD2 to VSS), V_LTCSR = 1.4 V from a 4:3 divider of
       equal units, M3 short and wide with its well at its source; level table closed at slow and
       fast before sizing.
     - ``levels`` bench (rows ``level_*``), ``slope``, ``trip``
   * - R2
     - A long pfet pair at 0.6 V leaves the regulator's tail without headroom at 1.62 V.
     - blocker
     - 0.18 um, 10 um pfet pair in weak inversion, well at the common source.
     - ``ldo_loop`` and ``wake`` print ``tail_headroom_v`` (0.33 V at slow)
   * - R3
     - A PMOS-mirror buffer stage ends its range at 1.15 to 1.3 V, under V_LTCSR, so the trim
       target is read wrong.
     - blocker
     - Folded first stage, NMOS pair into PMOS sources about 0.15 V under VDD.
     - ``buf_loop`` prints ``range_top_v``; ``levels`` row ``level_buffer_top``; ``trip`` at slow
   * - R4
     - StrongARM kickback on the 350 kohm reference tap moves each trip by several C.
     - serious
     - 2 pF MIM on each comparator input; the tap changes on the first cycle of a slot and the
       comparator fires on the last.
     - ``trip`` (comparator clocked by a kit-inverter edge, schematic ladder)
   * - R5
     - Untrimmed spread at 60 C of 25 to 33 C at slow and fast, beyond a 4-bit trim.
     - serious
     - Spread made a design figure: at code 0000 the worst trip at the locked corners is 7.4 C
       off (slow; ``trip`` in CI on 70ef98b, sensor extracted). The typical part trims to code
       1100, and slow and fast to 1011 and 0100, three codes from either end. The crossings are not
       fixed (see C1 and R14).
     - ``trip`` figure ``pretrim_worst_c``; ``crossing`` bench
   * - R6
     - Slope change across codes and a 1.5 C step leave the 10 C trip at 4.1 C.
     - serious
     - M1 at 12 um and a 57 mV trim window in 3.8 mV steps, placed so that the slope maximum of
       every corner lies inside it (1.74% at most, ``slope`` in CI on 70ef98b, sensor extracted); tester
       target keeps the typical bow (``BOW_FRACTION``).
     - ``slope`` (``trim_change_pct``, ``vs_typical_pct``); ``trip``
   * - R7
     - A 2 C total sigma fails the 5 C mismatch row over 30 samples with 37% probability.
     - serious
     - Comparator pair of 20 um2 a device; sensor mismatch 0.96 C sigma before trim.
     - ``trip`` with 30 fixed-seed samples (row ``trip_mismatch``)
   * - R8
     - Tester load through a series resistor outside the loop gives 2.6 mV at ATEST.
     - serious
     - Buffer loop closed at the pad side of the series resistor; A0 above 80 dB.
     - ``atest``; ``buf_loop`` prints ``a0_db``
   * - R9
     - Gate-level scans of six bands a corner overrun CI.
     - blocker
     - Trim searches are operating points in one ngspice session with the tie sources moved by
       ``alter``; one scan a band in parallel batch runs.
     - CI wall time in the README; ``whole``
   * - R10
     - EN or TM changing inside the clock gate's window gives a runt clock or a lost START.
     - serious
     - START, EN and TM are synchronous to CLK and every bench drives them 100 ns after a rising
       edge; TM acts after two equal samples.
     - ``seq_tb`` (TM changes in a scan and while stepping, TM through 00 and 11 for one cycle),
       row ``seq_bench``; ``seq_flow`` slack at slow and fast with a 5% derate, rows
       ``flow_setup`` and ``flow_hold``; fault ``seq_tm_one_sample`` caught by ``seq_bench``
   * - R11
     - Power-up or EN low leaves a cold code with DONE, so the DRAM refreshes too slowly.
     - serious
     - TEMP resets to 11111 and DONE to 0; unused states decode to idle. The ``whole`` bench
       scans in all six bands, none of which gives 11111 but the hottest.
     - ``whole``; ``seq_tb`` (power-up with every flop unknown, EN low from eight random
       states), rows ``seq_reset`` and ``seq_bench``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The spread closes only where transistors and resistors move together. ss with low
       resistors reads 27.8 C hot before trim and 19.0 C after the last code (``crossing`` in CI on
       70ef98b).
     - serious
     - Not fixed. V_NODE follows RA against M1's channel, so a 15% resistor shift reaches VTEMP
       through k. A trim window wide enough for both crossings (attempt 1, 1.20 to 1.39 V) misses
       ff with high resistors by 9.9 C and changes the slope by 11% across the codes. Open and
       listed.
     - ``crossing`` bench, rows ``crossing_ss_low_*``, ``crossing_ff_high_*``, ``crossing_sf_*``
       and ``crossing_fs_*`` (pending, see R14)
   * - C2
     - Trim and trips at one supply hide the follower's supply sensitivity.
     - serious
     - Long-channel follower mirror. Trimmed at 1.8 V, the trips move by at most 0.54 C between
       1.62 and 1.98 V; the worst error is +1.09 C at 95 C (slow, 1.98 V), in CI on 70ef98b
       (sensor extracted). The budget has a 0.5 C supply term.
     - ``trip_supply`` bench, rows ``supply_trip10`` to ``supply_trip105`` (met at typical,
       slow and fast)
   * - C3
     - A START longer than a scan repeats scans or loses the next START.
     - serious
     - One scan a START rise; the clock gate opens while START differs from its register.
     - ``seq_tb`` (START held longer than a scan, START during a scan), row ``seq_bench``
   * - C4
     - Three scan temperatures leave crossed select lines unseen.
     - serious
     - ``whole`` scans once in each of the six bands at every corner.
     - ``whole``
   * - C5
     - The trim range leaves nothing for mismatch beyond the corner spread.
     - serious
     - The reference taps put the typical part on code 1100, and the locked corners trim to codes
       1011 to 0100 (CI on 70ef98b, sensor extracted), three codes from either end. Mismatch moves
       the code by 0.9 codes (sigma), and 30 samples at slow and at fast ended two and one codes from
       the end at worst (design notes, Trim margin). The 2 C step was not taken, because the slope's
       change over the codes grows with the trim window; the steps are 1.0 to 1.3 C, which holds
       ``slope_trim_change``. A search that ends on code 1000 or 0111 fails a row.
     - ``trip``, rows ``trim_reach`` and ``trim_margin`` (every corner) and ``trim_reach_mismatch``
       (30 samples)

Review of the first circuit and of the drawn-core plan
------------------------------------------------------

The first circuit and the plan for drawing its core were worked through again with concrete cases.
Figures are from the runs named in each row (extracted means the sensor, trim mux and test mux
extracted by Magic, the rest schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The Python benches drove ngspice's shared library without the start-up lines that signoff
       gives every batch run (``set ngbehavior=hsa`` among them), so the ss and ff corners reached
       the pfet only in part. VTEMP at 60 C moved by 9 to 12 mV at slow and fast, and ``whole``
       trimmed in one mode and scanned in the other.
     - blocker
     - Every session reads ``$SPICE_USERINIT_DIR/.spiceinit`` and runs its lines before it loads a
       deck. A missing variable or file, or a file without ``ngbehavior``, is an error. Every
       session figure was measured again in this mode.
     - ``tests/unit/test_kit_mode.py``: a session and a batch run of one sensor deck at slow agree
       within 0.1 mV; every session bench
   * - R13
     - After R12 the fast corner trimmed to code 0110, one code from the end, and with the sensor as
       drawn (R17) it ended on 0111.
     - serious
     - The reference taps moved down by 17.4 um of the ladder's 1403 um at both ends, so the
       typical part trims to code 1100. The corners now trim to 1011 (slow), 1100 (typical) and
       0100 (fast), three codes from either end at slow and fast. Moving the trim window instead
       was tried first and raised ``slope_trim_change`` to 2.9% (design notes).
     - row ``trim_margin`` (three codes at every locked corner); ``trip`` with 30 samples at slow
       and fast, run once outside CI (design notes)
   * - R14
     - Crossings after trim (``crossing`` bench, ``signoff sim`` on 734cf99, sensor extracted):
       ss with low resistors -17.2 C, ff with high resistors +16.3 C, sf at 1.62 V +20.7 C, fs at
       1.62 V -13.5 C, every one on an end code.
     - serious
     - Not fixed. Attempt 2 (M3 in moderate inversion) and attempt 3 (M3 at 0.5 and 1 um) moved the
       crossings by a few degrees at most and made the resistor crossings worse (design notes).
       Neither was kept, and no structural change was made. The rows stay listed with their best
       figures and the datasheet will state the process window that the trim covers.
     - ``crossing`` bench, rows ``crossing_*_outer`` (10 and 105 C trips, 4 C) and
       ``crossing_*_inner`` (3 C), pending
   * - R15
     - The six ``whole`` temperatures sit at least 5 C from a trip, so a trip 3 to 5 C off still
       gives right codes.
     - minor
     - The fix is R12's agreement test. The bench keeps its six bands.
     - R12's test
   * - R16
     - A clone at a path with capital letters: ngspice lower-cased the Icarus file named in the
       co-simulation model, warned, and ran on with no sequencer, so ``whole`` reported 10 wrong
       codes as if the analog had failed.
     - serious
     - The co-simulation model names its Icarus file relative to the run folder, and the bench
       copies it there. The batch runner fails on "Unable to open", a co-simulator count mismatch,
       an aborted simulation or any error line.
     - ``whole`` run from a clone at /tmp/CapsCheck/TcsrClone (commit 05e4adc): no wrong code,
       DONE at 74.9 us; ``tests/unit/test_kit_mode.py`` (a missing co-simulator file fails)
   * - R17
     - The kit's res_high_po adds a head of about 299 ohm (1 um wide) and 0.247 um to every
       instance, so a segmented sensor extracts 7 to 32 mV off its schematic.
     - blocker
     - cells/sensor.spice is typed out by ``cells/sensor_netlist.py`` as drawn: RA and RREF in
       159 um segments, RD1, RD2 and RS in one 14.24 um unit, M2 and M3 in fingers, dummies at
       the ends. The taps were re-centred on that schematic (R13).
     - row ``sensor_match`` in signoff/sensor.toml (extracted against schematic at 0, 60 and
       110 C, within 1 mV)
   * - R18
     - ``levels`` probed M1 and M2 by their schematic names, which an extracted netlist does not
       keep, so six met level rows would fail on the drawn sensor.
     - serious
     - ``levels`` finds M1 and every M2 finger by their terminals (either orientation) and takes
       the worst finger. The sensor layout labels VNODE, VS2 and VD2.
     - ``tests/unit/test_netlist.py``; ``levels`` on the extracted sensor at every corner
   * - R19
     - ``make check`` built no layout and signed off only signoff/tcsr.toml, so a clean clone had
       no GDS and a planted layout fault kept the old one.
     - serious
     - ``check`` depends on ``layout`` and runs signoff on every configuration in signoff/. The
       layout fault rebuilds the GDS with ``build = "make layout"``.
     - CI on a clean clone; fault ``test_mux_output_via_missing`` caught by LVS
   * - R20
     - A model with one offset, slope and curvature against temperature and a code term misses
       the transistor sensor by 6 to 8.6 mV at code 0111 (typical and fast, all 16 codes fitted
       from 0 to 110 C). Compared at code 0000 alone it passes while about 6 mV (1.6 C) off near
       the code that fast trims to.
     - serious
     - ``rtl/tcsr_model.sv`` keeps an offset, slope and curvature for each of the 16 taps (48
       numbers a corner), fitted by the ``model`` bench from 0 to 110 C in 10 C steps; the bench
       compares every code at every 5 C point, so the points between the fitted ones are checked
       too.
     - row ``model`` (``model.vtemp_err_mv``) at every corner, all 16 codes: 0.71 to 1.03 mV
       (``signoff run`` on 561c889, sensor extracted)

Review of the built IP
----------------------

The IP signed on commit cc7a55f was worked through with die-level process variation, pin sequences
that a DRAM controller can produce, ``make scan`` from a fresh clone and the waveforms of scans at
typical and slow. Rows R21 to R27 are from that review, R28 to R30 from the review of the
process-window plan, and R31 from the review of the plan for the next work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Under die-level variation at the kit's own process sigmas, 40 dies read -3.71 C mean and
       6.82 C sigma at 60 C before trim, 7 searches ended on an end code and 4 dies ended 5.8 to
       19.5 C off after trim. The four bits reach -1.0 to +2.1 sigma.
     - blocker for production
     - Measured in CI from per-term sensitivities (design notes, Process window): at typical the
       five main terms give 6.57 C, and the window reaches 0.71 sigma cold and 1.95 sigma hot from
       the nominal die's code. Three attempts to widen it (M1 wider, RA's make-up, the trim step)
       are recorded; none held the locked corners' trim margin, so both window rows are listed.
     - ``process_window`` (rows ``window_cold``, ``window_hot``); ``make process-mc``
   * - R22
     - The ``whole`` bench started the co-simulated sequencer unreset: AEN and AENB both low,
       TEMP 00000, 5.6 to 9 uA with EN low, and a START with EN was lost.
     - serious
     - The co-simulation shell resets its core at time 0 while EN is low, and the pins high at
       reset leave it inverted so that the operating point is a reset chip. The bench checks the
       reset pins and the EN-low current, and one scan raises START with EN.
     - rows ``reset_state`` and ``reset_current`` (``whole``, every corner)
   * - R23
     - ``make scan`` failed on a fresh clone: no layout was built.
     - serious
     - ``scan`` builds the layout.
     - ``make scan`` on a fresh clone (README)
   * - R24
     - The sequencer's gate netlist on transistors missed the first gated edge at 100 C and
       miscounted slots; ``power`` and ``standby`` checked only that DONE rose.
     - blocker
     - The miscounts follow ngspice's print and maximum steps, not a race (design notes, Sequencer
       on transistors). The gate-level decks use 10 ns for both, run the
       routed netlist with its clock tree, and fail on a wrong TEMP or a wrong count of wake,
       slot or comparator clock periods against the sequencer's own lengths.
     - ``power`` and ``standby`` at every corner they run; ``tests/unit/test_gatelevel.py``
   * - R25
     - The notes said that between ss and sf only the pfet moves; in the kit's continuous files
       sf is a fast nfet and a slow pfet.
     - minor
     - Each corner's threshold shifts measured and stated (design notes, Process corners).
     - design notes
   * - R26
     - Datasheet and README figures did not all match their named runs, and an integrator's
       items (pin levels and timing, currents by mode and corner, VREF sensitivity, the trim's
       conditions and screen) were missing.
     - serious
     - Figures taken from the CI report of the named run; the missing items measured or stated as
       not measured.
     - datasheet and README against the CI report
   * - R27
     - Kickback steps VTEMP by 21 to 52 mV and VREFSEL by 21 to 56 mV at each comparator clock.
     - minor
     - Measured: mostly common mode, the difference moves 2 to 6% toward zero at the decision and
       no decision changed (design notes, Kickback). The settle times include the recovery.
     - ``settle`` (row ``settle_margin``), ``trip``
   * - R28
     - A matched pfet load for the follower (source on V_LTCSR, gate on a tap) leaves VTEMP's
       2.1 pF about 130 us to rise at ss, 0 C, drifts about 25 mV over temperature, and takes the
       follower's temperature coefficient with its threshold, so every core term in C grows 2.1 to
       2.7 times.
     - blocker (plan)
     - Dropped. M3 keeps its current bias, and the window is widened through the spread's own
       terms.
     - design notes, Process window
   * - R29
     - Centring the window on the process mean puts the fast corner on 0111: the locked corners
       trim to 1011, 1100 and 0100, slow and fast each three codes from their end.
     - serious
     - The window rows are judged from the nominal die's code with ``trim_margin`` held. The
       attempts show that the terms that shrink a die's spread widen the corners' span, since the
       kit's corners carry the same terms at 4 to 4.5 sigma.
     - rows ``window_cold``, ``window_hot``, ``trim_margin``
   * - R30
     - Threshold numbers written beside the kit's parameter files are zeroed by models_global.spice
       without a warning, and the CD and sheet terms keep their first definition, so a die loses
       terms and its sigma looks small.
     - serious
     - Thresholds are written after the header's last include and the parameter files are copied
       with the die's values as numbers. Unit tests: zero draws give the typical VTEMP and code
       exactly, +3 sigma of Vth p moves M3's source-gate voltage by 40 to 52 mV, each main term
       reaches the sensor, one seed repeats, a missing kit parameter file fails. The die run is
       a make target of 200 dies with mismatch; CI runs the 11 per-term dies.
     - ``tests/unit/test_die.py``; ``process_window``; ``make process-mc``
   * - R31
     - A 72-cycle scan is nearly all of the power, and the counter relied on wrapping, so a
       shorter wake aborted every scan.
     - serious
     - The counter clears at the end of the wake and of every slot; the wake and slot lengths are
       parameters of ``rtl/seq.sv`` (6 and 6, a 36-cycle scan) set from the ``settle`` bench; the
       reference mux gates widened to 4/0.15 um; the model's wake has a fitted delay.
     - rows ``settle_margin``, ``power``, ``power_goal``; ``seq_tb``; ``whole``

Review of the shorter scan
--------------------------

The IP at commit 923501e was worked through with CI on a clean clone, the ``power`` bench at the
fast corner, scans at a smaller time step and test mode entered in the middle of a scan. R33 is
covered here; the rows on power across the range follow with the early-stop scan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - CI's time was recorded from a machine that ran other simulations at the same time, and the
       ``trip`` bench's searches took most of CI's core-minutes (about 110 transients a sample).
     - minor
     - The trip search takes the crossing from three or four operating points and confirms it
       with two clocked decisions (design notes, Trip search). CI is timed alone on a clean clone
       and the README records its wall time and each bench's run-minutes: 975 s and 95
       core-minutes on 745e399, ``trip`` 21 run-minutes.
     - README, CI
   * - R34
     - At the hot end the IP is over the specification's power: ``power`` at fast (ff, 1.98 V,
       110 C) gives 0.5288 uW, 307.6 nW of it idle leakage in the routed sequencer.
     - serious
     - The sequencer's flow leaves out what a 1 MHz block does not need (R38). A row of our own,
       ``power_hot``, holds 0.5 uW at fast; the datasheet gives the power at the three corners.
       The scan that stops when its code is known (R37, R39 to R41) follows.
     - row ``power_hot``; ``power`` at slow
   * - R38
     - The routed sequencer leaks 149 nA at fast, 110 C with CLK running against 57 nA
       synthesised: 43 port buffers, a clock tree of 16x buffers and upsized gates.
     - serious
     - No port buffering, clkbuf_1 and clkbuf_2 for the clock tree, no logic cell above drive 1;
       the static TRIM feedthroughs are false paths for hold only, with the reason in the SDC
       (design notes, Sequencer leakage). The gate-level decks run at trtol 1, since the new
       netlist miscounted at the default tolerance.
     - rows ``standby`` (stretch), ``flow_violations``, ``flow_hold``; ``seq_spice`` unit tests
   * - R44
     - Rest and idle figures come from the kit's cell netlists, without parasitics; with the
       cells extracted the standby stretch row fails.
     - minor
     - Datasheet, README and design notes say so, and name the single-axis corners where the
       trim rejects.
     - documents
