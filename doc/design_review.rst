Design review
=============

Each finding of *Design review of the architecture plan* is listed below
with the two faults we found before that review (P1 and P2), the case that
fails, the fix we took and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 6 26 24

   * - Row
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sensor reset held in idle shorts VDDIO through the first followers
     - At tt, 27 C, 3.3 V with the pad idle the P chain draws 145 uA, the N
       chain 459 uA and the wide VT chain about 15 mA. With the bias off a
       first follower still draws 186 uA.
     - high
     - The reset is a pulse in the first CLK cycle after CAL, with the bias
       on. Power-down switches off only the current sources.
     - The bias generator's side is covered now. Its power-down switches
       off only current sources (``bias_gen``, ``doc/bias_ladder.md``),
       the ``bias`` bench restarts it after a power-down at the 45 points
       (row bias_start) and reads its powered-down VDDIO current (row
       sensing_idle_bias), and the ladder's switch-off current is row
       sensing_idle_ladder. The chains power down by their current
       sources alone (``sensor_p``, ``sensor_vt``, ``sensor_n``), and the
       ``sensors`` bench reads their VDDIO current with the bias powered
       down and the resets released (row sensing_idle_chains, 1.17 nA at
       tt, 27 C). The rest is covered when the decider is built, by the
       static bench before and after a calibration and a test that the
       reset is low in idle.
   * - R2
     - Controls into VDDIO gates come from VDD without an up-shifter
     - At tt, 27 C, 3.3 V after calibration the ladder switch driven to
       1.8 V leaks 15.5 uA, and the comparator's precharge PMOS never turns
       off (64 uA while evaluating).
     - high
     - Every control that reaches a VDDIO gate (enables, sensor reset,
       comparator clock, tap selects) passes through an up-shifter of the
       leg shifter's design.
     - Partly covered. ``ctrl_shift`` (``doc/comparators.md``, "Control
       up-shifter") drives the comparators' clock and the tap selects in
       the ``offset``, ``offset_n`` and ``comparator`` benches, and
       ``tests/test_control.py`` holds its run at fs, -40 C, 3.63 V
       (pull-down 3.51 times the cross PMOS, every edge under 2 ns) and
       its idle output with ENABLE_H low (0.031 nA at most). The
       ``comparator`` bench reads the comparators' VDDIO current with the
       clock stopped and the bias off (row sensing_idle_comparators,
       0.46 nA at tt). The static bench, which holds the whole driver's
       current after a calibration, is not built yet.
   * - R3
     - Poly-resistor corners shrink the class margins
     - At ss with high resistance and ff with low (27 C, 3.3 V) the bias is
       0.87 and 1.18 uA, leaving half gaps of 31 mV on pout and 17 mV on
       nout instead of 44 and 28 mV. With 15 mV comparators the N budget is
       30 mV and the code yield about 92 %.
     - high
     - The code study runs at the locked resistor pairing. The 3 sigma
       budget holds the comparators to 8 mV, the chain devices to 16/8 or
       larger and the ladder resistors to 220 um2 or more.
     - The pair's mismatch is covered now by ``pair_mc`` (40 samples at tt,
       extracted pair) and the Pelgrom comparison in
       ``tests/test_pelgrom.py``. The chains' bias current is copied by the
       cascoded mirror ``mirror_bias``. Its ``mirror`` bench prints the copy
       error over the sensors' output range at the five corners of the
       primitives lock (0.008 to 0.033 %, stretch row mirror_error), and
       ``tests/test_mirror.py`` holds its mismatch (0.92 % at 1 sigma by
       Pelgrom) to a 40-sample Monte Carlo. The sense study
       (``make sense-study``, run on 2026-12-21, ``doc/sense_study.md``) measured the budget
       at the drawn sizes with the locked resistor pairing: at tt the
       whole 3 sigma budget is 12.1 mV on pout and 11.0 mV on
       nout against half gaps of 36.5 and 25.5 mV, and every P and N
       reading of the five corners lies at least 7.0 sigma from
       each of its taps on the right side at 27 C, 3.3 V. The comparators'
       own offset is still their 8 mV design target, and pcode_miss,
       ncode_miss and the offset benches are covered when the comparators
       and the sense bench are written.
   * - R4
     - Three legs cannot give 15 % code steps
     - The pull-up must span 68 to 157 um (2.31 times). The best three legs
       (32.5, 58.5 and 73 um) leave a worst step of 25 %, or 18 % with a
       base leg, and a ratio floor near 1.2.
     - high
     - The 15 % rule is dropped. The code study minimises the worst-to-best
       ratio over the grid directly and chooses the leg sizes and whether a
       base leg is used.
     - The code study (``make code-study``, ``doc/code_study.md``, its two
       sweeps of 117 points each run on 2026-12-21) chose binary switched
       legs of 8, 16 and 32 um beside an 80 um base up, and 3.5, 7 and
       14 um beside 35 um down, minimising the worst-to-best ratio over the
       117 grid points and every 5 K and 30 mV between them. With sensing
       errors it reaches 1.72 at the 45 locked points and 1.77 over the
       whole range, against 2.31 for a fixed driver at the typical code,
       with every edge inside 0.495 to 0.876 V/ns. Our design target of
       1.5 is not reached: the hot and cold class tuples, which hold 50 of
       the 117 grid points, spread by 1.5 to 1.6 at one code. The study's
       predicted slews are held to the ``code_sweep`` bench at five points
       in ``tests/test_code_study.py``. The slew bench's comparison comes
       with the top.
   * - R5
     - Half-width P1b does not push ss below 0.4 V/ns
     - At ss, 125 C, 2.97 V with all legs on the slew is 0.640 V/ns, and
       0.50 to 0.54 V/ns with P1b halved. A 0.4 V/ns limit would catch it
       only with the design aimed near 0.45 V/ns.
     - high
     - The fault is held by our row p1b_share, the rise slew with P1b and
       the base leg on over the base leg alone, codes forced, at tt, 27 C,
       3.3 V, with a minimum of 1.15, halfway between the drawn legs (1.20)
       and P1b at half width (1.10). The faulty copy's measured slews are
       recorded in this row.
     - The code study placed the point (``doc/code_study.md``, "The P1b
       point", 2026-12-21): P1b carries its largest share, 16.7 % of the
       pull-up width, at Pcode 2, and fs at -40 C and 3.3 V is the locked
       point with that code and the slowest rise, 0.698 V/ns. A sweep at
       that point with P1b at half width gives 0.639 V/ns (0.915 times),
       so a row at 0.9 times would not catch the fault with these legs;
       0.95 times would, with 3.4 % to spare, but would leave the good
       design only 5 % for extraction at a point that is unsure in its VT
       class. The row was therefore moved to P1b's share (finding B5 of the
       review). At tt, 27 C and 3.3 V the code sweep gives 0.4767 V/ns at
       code 0 and 0.5719 V/ns at code 2 with the drawn legs (1.1997), and
       0.4768 and 0.5234 V/ns with every P1b finger at 2 um (1.0977),
       2026-12-21 (``doc/output_stage.md``, "P1b's share"). The
       ``[[fault]]`` p1b_half_width in ``signoff/driver.toml`` is caught by
       p1b_share/schematic in signoff's faults check. The layout-only fault
       comes with the stage's layout.
   * - R6
     - CI cannot finish in 60 minutes on 2 cores
     - 200 code-yield calibrations at about 45 s, 45 slew runs and 400 ramp
       offset runs add up to about 240 CPU-minutes. The first CI table
       was inconsistent (12 minutes on 8 cores is 48 on 2).
     - high
     - Every count is kept and each run is shortened. The sense bench starts
       from the settled operating point (about 150 ns), the offsets bisect
       with alterparam and the P1b fault runs at one point, all within a
       CPU-minute budget.
     - The CI time table in *CI times* and the measured wall time of
       ``.ci/run`` on a 2-core machine. On a clean clone of c469aac,
       pinned to two cores with an empty HOME, ``.ci/run`` took 923 s, of
       which about 317 s were set-up. The measured lines and the planned
       budgets of the lines not built yet sum to 87.8 CPU-minutes against
       90, with the bias and sensors line 2.3 over its own budget
       (``doc/ci_times.md``, 2026-12-21).
   * - R7
     - VDDIO before VDD turns P and N legs on together
     - With VDD at 0 and VDDIO at 3.3 V (tt, 27 C) or 3.63 V (ff, -40 C),
       9.2 to 12.6 mA flows through P1c and N1c.
     - medium
     - ENABLE_H, from the chip's power-on reset as in the kit's own I/O,
       holds every P gate at VDDIO and every N gate at VSS.
     - The ``power_up`` bench holds ENABLE_H low while VDDIO rises with VDD
       at 0 V and while VDD falls under VDDIO, and reads the VDDIO current
       after each (row power_up_current, 1 uA, at the 45 points). On the
       schematics the largest was 0.064 uA (sf, 125 C, 3.63 V) and the pad
       stayed under 15 mV (``signoff sim signoff/driver.toml power_up``,
       2026-12-21, at the code study's legs). Its reads come after the
       ramps, so a current that flows only during one would be missed; the
       stage's own supply is printed over the whole run for that (5.1 uA at
       most over the 45 points, the charging of its junctions). Its stress scan saw at most 1.804 V
       on a 1.8 V device.
   * - R8
     - The PTAT reading lies outside the NMOS comparator's range and is
       loose
     - The reading is 1.087 V at -40 C, with under 0.1 V of overdrive at
       fs. It moves 27 to 35 K per 10 % of supply, and its 3 sigma error of
       about 70 mV (15 K) misclassifies 9 % of samples at two grid points.
     - medium
     - A PMOS-input comparator reads the PTAT voltage, placed near 0.9 V
       at 27 C, with under 40 mV of error at 3 sigma. The code study counts
       a wrong class at a boundary as one code step. The kit's pnp bandgap
       is a fixed kit cell and is not used.
     - The voltage's range is covered now by the ``bias`` bench on the
       schematic at the 45 points, rows ptat_low (0.55 V) and ptat_high
       (1.30 V): 0.7024 to 1.2103 V. Its 3 sigma of 36.8 mV is from a
       40-sample run of the same bench at tt, and its value at tt, 27 C is
       held to n (kT/q) ln(K) R2/R1 in ``tests/test_bias.py``
       (``doc/bias_ladder.md``). The sense study's 40 samples at each of
       the five corners give a PTAT sigma of 12.6 mV at most, and
       it sets the temperature taps halfway between the readings at -40,
       27 and 125 C (``doc/sense_study.md``). The comparator's input
       margins are covered when the temperature comparator is built.
   * - R9
     - The N comparator's offset had no locked row
     - The lock read only offset.offset_mv, so the PMOS-input N comparator
       was held to no limit.
     - medium
     - Lock row comparator_offset_n on bench offset_n.
     - The ``offset_n`` bench at 40 samples and five corners (row
       comparator_offset_n on the schematic, ``doc/comparators.md``,
       "Offset").
   * - P1
     - The kit's sf and fs corner names are swapped
     - The library header calls sf slow N and fast P, yet at 27 C, 3.3 V sf
       gives the highest pout (2.450 V against 2.279 V at tt) and the
       highest nout (1.692 V against 1.571 V), so it is fast N and slow P.
       Classes taken from the names load the wrong codes at sf and fs.
     - high (our rating; the review rates only R1 to R9)
     - The expected class of each corner comes from measured drive current,
       not from its name.
     - Covered when the code study and the sense bench are written, by the
       study's classes from drive current and pcode_miss and ncode_miss at
       the five corners.
   * - P2
     - Threshold sensing reads a hot die as fast
     - Threshold falls by 1.77 mV/K (P) and 1.37 mV/K (N) while drive
       current falls too. At tt, pout moves 0.51 V from -40 to 125 C, more
       than its process spread of 0.34 V at 27 C, so a hot die loses legs
       when it is weakest.
     - high (our rating; the review rates only R1 to R9)
     - A fourth comparator reads the bias generator's PTAT voltage (0.906 V
       at 27 C, about +3.0 mV/K), and the table corrects the P and N
       classes for temperature.
     - Covered when the bias generator and the temperature comparator are
       built, by the code study over the whole grid and the slew bench at
       45 points.

Findings of the sensing review
------------------------------

The sensing part of the plan was reviewed once more before the sense study
(*Design review of the architecture plan*, section "Review of the sensing
plan before the sense study").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Fault
     - Severity
     - Fix
     - Covered by
   * - S1
     - The N classes cannot be told apart at 16/8 chain devices and 1 uA
       (half gaps 8.9 and 11.2 mV against a 10.9 mV budget).
     - high
     - An N chain of short, wide devices at a higher current, and a
       bias-current term in the budget, all from one simulation at the
       drawn sizes.
     - ``sensor_n`` has two followers of 16 fingers of 8/1 at 64 uA a
       stage, each finger its own instance. The sense study, on the
       drawn sizes with signoff's models, gives N half gaps of 27.6
       and 25.5 mV at 27 C, 3.3 V with the locked resistor
       pairing, against a whole budget of 11.0 mV at 3 sigma that
       holds a bias-current term of 4.6 mV (``doc/sense_study.md``).
       The ``sensors`` bench holds every output 0.3 V from both rails at
       the 45 points (row sensor_headroom; nout keeps 0.97 V in
       ``signoff run signoff/driver.toml``, 2026-12-21).
   * - S2
     - The bias resistor's own spread moves a tt die's readings onto the
       class boundaries.
     - medium
     - tt, sf and fs at both resistor corners in the sense and code studies,
       with a resistor term in the budget.
     - The bias generator and the ladder are covered now: both benches ran
       with tt, sf and fs at both resistor corners, ss with low and ff
       with high resistance, at every temperature and VDDIO of the grid
       (``make crossings``, ``doc/crossings.md``). The sense study ran
       the chains at the same pairings over the whole grid: at 27 C, 3.3 V
       every such point reads its own process class, tt with resistors
       low nearest a boundary at 7.3 mV inside the N class (under
       the whole budget of 11.0 mV), and the resistor term at tt is
       16.7 mV on pout and 20.3 mV on nout
       (``doc/sense_study.md``). The code study ran the code sweep at the
       same 13 pairings over the whole grid (``make code-study``,
       2026-12-21): the slews do not follow the resistor corner, and every
       point whose reading lies within the 3 sigma budget of a tap, tt
       with either resistor corner among them, counts one code step either
       way and every tuple that it can read. Every edge stays inside 0.495
       to 0.876 V/ns with them (``doc/code_study.md``).
   * - S3
     - The temperature comparator was moved to the offset_n row.
     - medium
     - It stays in bench offset whatever its input type.
     - ``benches/offset.sp`` bisects the P, VT and temperature comparators
       in every sample, the temperature one a ``cmp_p``, and prints each
       one's offset beside offset_mv (``doc/comparators.md``, "Offset").
   * - S4
     - The VT chain's length was not given (2400/8 settles too slowly).
     - medium
     - L = 2 um (600/2), and the sensor bench prints each output's
       settling error.
     - ``sensor_vt`` has followers of 60 fingers of 10/2 (600/2). The
       ``sensors`` bench at the 45 points on the schematics
       (``signoff run signoff/driver.toml``, 2026-12-21) leaves TVout
       0.320 V below VDDIO at sf, -40 C, 2.97 V (row sensor_headroom,
       0.3 V), and every output, with the PTAT voltage, within
       1.43 mV of its 3 us value at the 800 ns compare instant (row
       sensor_settling, 2 mV); TVout itself within 0.52 mV.

Comparators
-----------

C1 and C2 are from *Design review of the architecture plan* (section
"Review of the comparator plan before the comparators"). C3 and C4 are
cases we found ourselves, and the comparators wait on C3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Fault
     - Severity
     - Fix
     - Covered by
   * - C1
     - A latch built straight on the pair kicks the sensor, PTAT and tap
       nodes by about 1 V, and an offset bench with held ideal inputs
       cannot see it.
     - high
     - A continuous-time preamplifier ahead of the latch, and offset
       benches that drive each comparator through its real source
       impedances with the select stepping and the clock running.
     - ``cmp_n`` and ``cmp_p`` have a preamplifier with a 20 uA tail from
       the bias generator. The offset benches drive each comparator through
       stand-ins of its source impedances with its tap gate and the clock
       running; ``tests/test_standin.py`` holds their offsets to the
       as-used deck's in five samples, and the ``comparator`` bench holds
       the disturbance at the next compare (row comparator_kickback,
       ``doc/comparators.md``, "Kickback and the select step").
   * - C2
     - The offset bisection never checks its bracket, so a comparator that
       never flips reports the bracket's end.
     - medium
     - Decide both bracket ends first and fail the run unless both are
       resolved and in the expected sense.
     - ``benches/offset.sp`` and ``benches/offset_n.sp`` decide both ends
       at -50 and +50 mV and stop with an error and no figure unless both
       resolve in the expected sense. ``tests/test_offset_bench.py`` runs
       them on stand-in comparators that never flip and that read
       backwards, and the comparator-swap fault (``cmp_swap``) must fail
       spec:comparator_offset.
   * - C3
     - The ladder's taps settle too slowly for a compare one 20 MHz cycle
       after a select step. At tt, 27 C, 3.3 V the comparator pair's
       input, stepped from P_UPPER to P_LOWER through a 2/0.5 tap gate,
       lifts P_LOWER by 64 mV, and the 200 kOhm ladder leaves 9.1 mV of
       it 25 ns later, 2.7 mV after 50 ns and 0.02 mV after 150 ns
       (``tests/cases/tap_step.sp``). With a prototype comparator (a
       preamplifier with diode loads and a clocked latch, in a scratch run
       on 2026-12-21 whose cells and deck are not committed) the error
       24 ns after the step was 43 mV, so the design review's 1 mV within
       50 ns does not hold with this ladder.
     - high
     - The ladder is 50 kOhm of 2.85 um units (``REF_LADDER``), each
       segment within 2.1 % of its earlier area (3705 um2 against
       3663 um2), with a power-down switch of 16 fingers of 50/0.5
       (8.9 Ohm). In the same case it leaves 0.53 mV 25 ns after the
       step and 0.013 mV after 50 ns. The sequencer still gives one
       settle cycle after every select step, because the case holds the
       pair alone (*Design review of the architecture plan*, row B3).
       The ladder term of the sense study's budget is 2.5 mV (P) and
       2.4 mV (N) at 3 sigma on the new ladder (``doc/bias_ladder.md``).
     - ``tests/test_tap_step.py``: ``test_tap_settles_for_the_next_compare``
       on ``REF_LADDER`` (0.53 mV against 1 mV at the next compare).
       Rows ladder_tap_error, ladder_switch and sensing_idle_ladder of
       ``signoff/driver.toml`` hold the new ladder. With the comparators on
       the string, the ``comparator`` bench reads each tap at the compare
       after the select step (within 1.7 mV of its settled value at every
       point, row comparator_kickback).
   * - C4
     - A PMOS-input comparator's rising OUT dips below VSS, as does a
       pre-driver NAND output when ENABLE_H falls fast. Either puts over
       1.98 V on a 1.8 V device.
     - high
     - Open. ENABLE_H edges of 5 ns or slower.
     - ``signoff/pending``, stress_1v8

Bench and budget review
-----------------------

B1 to B5 are from *Design review of the architecture plan* (section
"Review of the bench and budget change").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Fault
     - Severity
     - Fix
     - Covered by
   * - B1
     - The new simulation table does not close.
     - high
     - Every budget a run measured two at once on two cores, numbers in
       the instance parameters, a line for the stand-in test.
     - ``doc/ci_times.md``, which holds each bench's measured time a run.
       With the comparators the table does not close (see there).
   * - B2
     - The stand-in against as-used test compares different mismatch
       draws.
     - high
     - Comparators and tap gates first and in the same order in both decks;
       each preamplifier's offset at its operating point shown equal first;
       each comparator compared on its own.
     - ``tests/test_standin.py`` (``doc/comparators.md``, "Comparators as
       used").
   * - B3
     - One cycle after a select step is not shown to settle with the
       comparators on the string.
     - medium
     - One settle cycle after every select step.
     - The ``comparator`` bench steps all four selects at one edge and
       reads every sensor and tap node at the next compare (row
       comparator_kickback). The taps settle; the PTAT node does not
       (``doc/comparators.md``, "Kickback and the select step"), and the
       row is listed in ``signoff/pending``.
   * - B4
     - No bench sees a start-up or settling error smaller than the 27 C
       margins, and the sensors bench runs without the comparators' tails.
     - medium
     - The closed loop holds each reading at every compare; the sensors
       bench carries the comparators' inputs and tails.
     - ``benches/bias_sensors.sp`` carries each comparator's input
       capacitance and its tail mirror on the bias outputs, and
       ``tests/test_bias_sensors.py`` holds them to the comparators
       themselves at tt. The closed loop bench is not built yet.
   * - B5
     - The P1b fault row at 0.9 times a grid point's slew cannot catch the
       fault.
     - medium
     - Row p1b_share.
     - Fault ``p1b_half_width`` against p1b_share (see "Planted faults").

Cases from the second review
----------------------------

These five cases were worked by hand after the review, without simulation,
and each concerns a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 38 20

   * - Row
     - Case
     - Rule
     - Status
   * - 1
     - A settling fault goes unseen because no row checks the codes that a
       real calibration loads. The sense bench starts from a settled
       operating point, so bias start-up, reset release and the 800 ns
       settle run only in the slew bench, which prints slew, delay and
       stress. If pout is still 40 mV high at the compare (half gap
       31 mV), tt reads slow and loads a stronger code. One 18 to 25 % step
       takes the slew from 0.63 to at most 0.79 V/ns, inside the window, so
       every row passes with the wrong Pcode.
     - The slew bench prints Pcode and Ncode as loaded at READY. A row of
       our own fails if they differ from the corner's expected codes at any
       of the five process corners at 27 C, 3.3 V.
     - not built yet; listed in signoff/pending as
       ``driver:spec:cal_codes_loaded``
   * - 2
     - Neighbouring classes may share a code, and then a misread class
       costs no miss, so pcode_miss and ncode_miss pass with a wrong class.
       Process moves the slew only 1.12 to 1.15 times while a code step is
       18 to 25 %, so a search that minimises the ratio tends to do this.
     - At 27 C, 3.3 V the code study gives the slow, typical and fast
       classes three different codes in drive order, for P and for N. The
       sense bench maps pspeed and nspeed to exactly those codes.
     - not built yet; listed in signoff/pending as
       ``driver:spec:distinct_class_codes``
   * - 3
     - A code set once at start-up leaves the window when temperature or
       supply moves. Calibrated at -40 C, 3.63 V to 0.63 V/ns, a die warmed
       to 125 C with VDDIO dropped to 2.97 V weakens about 1.4 times for
       each, to 0.32 V/ns. The reverse drift reaches about 1.23 V/ns.
     - The Operation section of *Slew-compensated output driver and layout
       primitives* and the datasheet state the temperature and VDDIO change
       after which a new CAL is needed. Slew rows calibrate at one end of
       that change and measure at the other, in both directions.
     - not built yet; listed in signoff/pending as
       ``driver:spec:slew_after_drift``
   * - 4
     - ENABLE_H holds only the leg shifters. With VDD at 0 and VDDIO up the
       control up-shifters start in random states, and the sensors and
       ladder can conduct for as long as the core is off. A sensor reset
       asserted with the bias off draws 186 uA a first follower and the
       ladder about 16 uA.
     - While ENABLE_H is low every control shifter's output is forced to
       idle (bias and ladder off, sensor reset released, comparator clock
       stopped). A row of our own limits the VDDIO current in the power_up
       bench to well under the ladder's 16 uA, so one stuck control fails
       it.
     - not built yet; listed in signoff/pending as
       ``driver:spec:power_up_current``
   * - 5
     - One offset value a sample cannot stand for three comparators at
       three common modes. comparator_offset covers the comparators on pout
       (taps near 2.28 V at 27 C, 3.3 V), on the PTAT voltage (about
       1.87 V) and on TVout (near VDDIO), and a clocked NMOS-input latch's
       offset moves with common mode.
     - Each sample bisects the three comparators in one deck, at the P, VT
       and temperature taps, and prints the offset of largest magnitude
       with its sign.
     - not built yet; listed in signoff/pending as
       ``driver:spec:comparator_offset``

Planted faults
--------------

The faults of the plan's fault table are planted as ``[[fault]]`` entries
with the part they test. The first three are in place.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Fault
     - How it is planted
     - Must fail
     - Status
   * - Ring gap
     - ``tests/faults/ring_gap.patch`` leaves the right-hand tap segment
       out of every ring that ``tumbleslew/layout/ring.py`` draws.
     - Our ring check, ``make ring-check``, with ``tap diffusion open``.
     - Entry ``ring_gap`` in ``signoff/primitives.toml``, caught in
       signoff's faults check. The check names each open stretch of
       ``ring_nfet`` and ``ring2_pfet``.
   * - P1b at half width
     - ``tests/faults/p1b_half_width.patch`` halves every P1b finger
       (4 to 2 um) in ``tumbleslew/driver/output.py``, and the netlists are
       rebuilt. The stage has only its schematic so far.
     - Our row p1b_share, at least 1.15 at tt, 27 C, 3.3 V.
     - Entry ``p1b_half_width`` in ``signoff/driver.toml``, caught in
       signoff's faults check by p1b_share/schematic at 1.098 (1.200
       without the fault).
   * - Comparator inputs swapped
     - ``tests/faults/cmp_swap.patch`` swaps the pair's inputs of
       ``cmp_n`` in ``tumbleslew/driver/comparators.py``, and the netlists
       are rebuilt. The comparators have only their schematics so far.
     - spec:comparator_offset now; pcode_miss and ncode_miss once the top
       exists.
     - Entry ``cmp_swap`` in ``signoff/driver.toml``. The P and VT
       comparators decide high at -50 mV, so every run of the offset bench
       stops at the bracket with no figure and the row is missed. The rows
       of the top are listed in ``signoff/pending``.
   * - P1b drawn at half width, VREFN net opened
     - With the stage's layout and the ladder's.
     - lvs.
     - Not built yet; listed in ``signoff/pending``.
