# The code study

The driver reads four classes at calibration (P, N, VT and temperature, each low, middle or high) and loads a Pcode and an Ncode that switch the pull-up legs P1a to P1c and the pull-down legs N1a to N1c beside an always-on base leg (*Slew-compensated output driver and layout primitives*, sections "Slew budget" and "Decider and code table"). The code study chooses the legs' widths and the table from classes to codes, so that the worst-to-best slew ratio is as small as it can be made. This note gives the legs and the table that it chose, the ratio that they reach, what limits it, how far the die may drift after a calibration, and the point for the P1b half-width fault.

## How the study works

    make code-study     # python -m tumbleslew.driver.code_study --start 2,4,8,8/2,4,8,8 -j 6

Every simulation is `signoff sim` of `benches/code_sweep.sp` on the schematic pre-driver and output stage, one thread a run, with the codes forced. Each run gives the 20-80 % rise and fall slew of all eight codes into 20 pF. The study runs the sweep at the five locked corners and at the resistor pairings of the sense study (tt, sf and fs with resistors high and low, ss with low and ff with high), each at -40, 27 and 125 C and at 2.97, 3.3 and 3.63 V, which makes 117 grid points. The classes of every grid point come from the sense study's class table (`doc/sense_classes.csv`, see `doc/sense_study.md`).

A die does not sit on the grid, so the study also places every corner at every 5 K and 30 mV between the grid points (10088 points). There the four readings and the log of every slew are read as straight lines between the grid points around it, and the readings are classified against the taps.

A reading that lies within the 3 sigma sensing budget of a tap may fall on either side of it. The budget is the sense study's at 3 sigma, with the comparator's 8 mV design target in it: 12.3 mV on pout and 11.1 mV on nout (the largest over the corners with samples), and 9.1 mV on TVout and 39.2 mV on the PTAT voltage, from the spread of each reading over the samples with the comparator and 0.7 mV of ladder. Such a point may read every class tuple that its readings allow, and its slews count for the codes of all those tuples. A grid point also counts one code step either way of its own tuple's code, as the plan asks for a class miss at a boundary or a resistor extreme. 50 of the 117 grid points are unsure in this sense.

For a given set of slews the table is chosen as follows. For every lower edge of a window, the least upper edge is found at which every class tuple has a code whose slews, with the alternatives of the unsure points, all lie inside. Of the windows inside 0.4 to 1.0 V/ns, the one of least ratio is kept, and each tuple takes the code inside it that centres its slews best. The slow, typical and fast tuples at 27 C and 3.3 V are put in drive order, and where the window does not allow that, its upper edge is raised until it does. A tuple that no point reads takes the codes of the nearest tuple that is read.

The legs are chosen in three steps.

1. A sweep at the first legs (binary, 64 to 176 um up and 28 to 77 um down) gives each grid point's slew against enabled width. The slew is read between the eight widths as a straight line in log-log, and no width outside them is used.
2. Every leg set of super-increasing switched legs (a < b and a + b < c, so the code is the drive order and the code_order row can hold) with at most 24 units of two fingers a side is tried on both sides, with and without a base leg, and the table is chosen for each. The pair of leg sets with the least ratio is kept. Of pairs within 0.5 % of it, the one of least total width is taken.
3. The stage is netlisted at the chosen legs and swept again at all 117 grid points. The table and every figure below come from this second sweep.

Both sweeps were run on 2026-12-21, each in about 9 minutes with 7 workers (57 CPU-minutes). The tables (`doc/code_study_tables.md`), the code table, the point table, the sensitivities and the plots were written from them by the command above with `--reuse` on the same day, which takes about 5 minutes on one core, most of it in the leg search.

## The legs

| Leg | Pull-up (pfet_g5v0d10v5, 4/0.5 fingers) | Pull-down (nfet_g5v0d10v5, 1.75/0.5 fingers) |
|---|---|---|
| a | 8 um (2 fingers) | 3.5 um (2 fingers) |
| b | 16 um | 7 um |
| c | 32 um | 14 um |
| base | 80 um | 35 um |
| codes 0 to 7 | 80 to 136 um in steps of 8 um | 35 to 59.5 um in steps of 3.5 um |

The switched legs came out binary on both sides, each side spanning 1.7 times in steps of 6 to 10 %. The base leg stays: without it code 0 would leave the pad undriven, and the least ratio that the first sweep's widths allowed was 2.27 against 1.77 with a base leg. A wider span would not lower the ratio, which the hot and cold class tuples set (see below), so the search took the least width within 0.5 % of the least ratio.

The slews interpolated from the first sweep agree with the second sweep at the chosen legs within -0.35 to +0.02 % over all 1872 slews (rms 0.12 %). The stage's slew is nearly proportional to enabled width, which is why the first sweep predicts the second so well.

`OUT_STAGE` in `tumbleslew/driver/output.py` has these legs, and the code sweep in CI runs at them.

## The code table

`doc/code_table.csv` (generated) holds the Pcode and Ncode of all 81 class tuples, with the legs that it was made for and the number of grid points that read each tuple. The decider will generate its logic from it. At 27 C and 3.3 V the locked corners read:

| Corner | Classes (p, n, vt, t) | Pcode | Ncode | Rise | Fall |
|---|---|---|---|---|---|
| fs | -1, -1, -1, 0 | 3 | 4 | 0.658 V/ns | 0.686 V/ns |
| ff | -1, 1, 0, 0 | 3 | 2 | 0.664 V/ns | 0.670 V/ns |
| tt | 0, 0, 0, 0 | 4 | 3 | 0.666 V/ns | 0.680 V/ns |
| ss | 1, -1, 0, 0 | 5 | 4 | 0.665 V/ns | 0.684 V/ns |
| sf | 1, 1, 1, 0 | 5 | 2 | 0.669 V/ns | 0.666 V/ns |

Slow (ss), typical (tt) and fast (ff) get three different codes in drive order on both sides. The row `distinct_class_codes` holds this with the `codes` bench, which reads the committed table and the stage's netlist and takes the drive order from the enabled width of each code, so a table and a stage that disagree fail it.

The VT reading moves with the P threshold, so at 27 C and 3.3 V fs reads a high supply and sf a low one. The table uses all four classes together, so this costs nothing at these points.

## The ratio reached

| Driver | 45 locked points | All 117 grid points | Every 5 K and 30 mV as well |
|---|---|---|---|
| fixed, typical code (Pcode 4, Ncode 3) | 0.426 to 0.984 V/ns, 2.31 | 0.426 to 0.984 V/ns, 2.31 | 0.426 to 0.984 V/ns, 2.31 |
| compensated, every class read right | 0.525 to 0.841 V/ns, 1.60 | 0.525 to 0.865 V/ns, 1.65 | 0.522 to 0.865 V/ns, 1.66 |
| compensated, with sensing errors | 0.497 to 0.857 V/ns, 1.72 | 0.495 to 0.871 V/ns, 1.76 | 0.495 to 0.876 V/ns, 1.77 |

With realistic sensing errors the compensation takes the ratio from 2.31 to 1.72 at the 45 points that the specification's rows hold, and to 1.77 over the whole range between them. Every edge lies inside 0.4 to 1.0 V/ns, with 24 % of margin above 0.4 V/ns and 14 % below 1.0 V/ns. This meets the specification's ratio of 1.8, with 1.6 % to spare over the whole range. **Our design target of 1.5 is not reached**, neither with the sensing errors (1.72 at the locked points) nor with every class read right (1.60).

![every locked point's slowest and fastest edge, fixed and compensated](img/code_study_ratio.png)

The slowest edges with sensing errors are rises at 2.97 V: ss with resistors low at 125 C (0.525 V/ns on code 7, 0.495 V/ns one step below) and sf at 27 C (0.497 V/ns). The fastest are rises between the grid points: tt with resistors low at -40 C and 3.54 V (0.876 V/ns) and ff at 100 C and 3.63 V (0.875 V/ns), each one step above its own code. `doc/code_study_tables.md` lists the six slowest and the six fastest.

![compensated slew against temperature, beside the fixed driver](img/code_study_slew.png)

The plot shows every corner's slew against temperature at each VDDIO, for the fixed driver at the typical code and for the compensated one with the codes that the table gives each grid point. The compensation takes out most of process and temperature, and what is left is mostly supply: the compensated edges at 2.97 V (dotted) lie lowest and those at 3.63 V (dashed) highest, because the VT class separates the supplies only near 27 C.

The resistor pairings give the same slews as their process at every grid point to four digits, because the stage holds no resistor and the transistors do not follow the resistor corner. They matter only through the classes that they read and the unsure points that they add.

## What limits the ratio

The table can only give one code to all points that read one class tuple. At a single code, the grid points that read the same tuple spread as follows (the largest, from the second sweep):

| Classes (p, n, vt, t) | Grid points | Rise, slowest to fastest | Fall |
|---|---|---|---|
| -1, 1, -1, 1 | 28 | 1.58 | 1.49 |
| 1, -1, 1, -1 | 22 | 1.53 | 1.40 |
| -1, 0, -1, 1 | 3 | 1.30 | 1.12 |
| 1, 1, 1, -1 | 4 | 1.22 | 1.16 |

The 28 points of the first tuple are all at 125 C, from every process and every supply (ff and tt at all three supplies, the others at 3.3 and 3.63 V). They read fast P, fast N, high supply and hot, because every reading moves with temperature by more than its taps' spacing (pout by -3.5 mV/K, nout by +1.9 mV/K and TVout by -2.8 mV/K, `doc/sense_study.md`). The 22 points of the second are all at -40 C. The taps were placed at 27 C, so at the hot and cold ends the P, N and VT comparators saturate and can no longer tell process or supply apart. Those two tuples alone hold 50 of the 117 grid points and set a floor near 1.5 to 1.6 on the ratio, whatever the legs.

Three attempts were made beyond the chosen design, all recorded in the study's tables or in the run described here.

1. The leg search over 272 leg sets a side, with and without a base leg, gave 1.77 at best over the whole range with sensing errors (the chosen legs). Without a base leg the best was 2.27.
2. Moving the VT and temperature taps, one at a time in steps down to 0.25 % of VDDIO while the ratio fell, with the P and N taps held, gave 1.67 with sensing errors and 1.55 with every class read right, at vt_upper = 0.797, vt_lower = 0.686 and t_lower = 0.254. The P and N taps cannot move, because the five corners must read their own classes at 27 C and 3.3 V (rows pcode_miss and ncode_miss).
3. The study's first run on 2026-12-21 chose the legs and the table from the 117 grid points alone. It reached 1.63 at the locked points with sensing errors, but between the grid points the same table gave 2.04 with every class read right: ss at 70 C and 3.24 V reads a class tuple that no grid point reads, and took code 0 from its nearest tuple. The points between the grid were added for that reason, at a cost of 0.09 in the ratio at the locked points.

Getting to 1.5 needs the sensing to resolve process and supply at the hot and cold ends, for example with a third compare for each chain, or with taps that follow the temperature class. That changes the sense study and the decider, and is left to an issue of its own.

## Drift after a calibration

A code holds only for the conditions at which it was measured. Every code's slew moves with temperature and VDDIO almost alike (`doc/code_sensitivity.csv`, generated, gives each code at every corner):

| Edge | To temperature, at tt | Over the locked corners | To VDDIO, at tt | Over the locked corners |
|---|---|---|---|---|
| rise | -0.171 to -0.172 %/K | -0.176 to -0.167 %/K | 61.1 to 61.2 %/V | 58.3 to 64.3 %/V |
| fall | -0.207 to -0.208 %/K | -0.210 to -0.204 %/K | 50.4 to 50.6 %/V | 48.0 to 53.3 %/V |

From a calibration at any locked grid point, with its own codes, every edge stays inside 0.4 to 1.0 V/ns

- for a temperature drift of up to 108 K with VDDIO held, limited by a die calibrated at ff, 125 C and 3.63 V that cools,
- for any VDDIO drift inside 2.97 to 3.63 V with the temperature held,
- and for a drift of 126 K together with 0.50 V (4 mV for each kelvin, the grid's own proportion, in any of the four directions), limited by a die calibrated at fs, 125 C and 2.97 V that cools while its supply rises.

Drifts that would leave the grid are not counted, and slews are read as straight lines in log slew between the grid points.

In the way that memories state their ZQ calibration interval, the interval is the least margin of an own-code edge to the window over the drift rate in slew:

    interval = margin / (S_T x rate_T + S_V x rate_V)

With the least margin of 17.3 % (below 1.0 V/ns, in log), S_T = 0.210 %/K and S_V = 64.3 %/V, a drift of 1 K/s and 15 mV/s (rates chosen here as an example) gives 17.3 / (0.210 + 0.96) = 14.7 s between calibrations. Supply drift dominates. These are the figures that the `slew_after_drift` rows will hold when the top exists, with a calibration at one end of the drift and a measurement at the other.

The sensitivities were compared once with a hand estimate: 20 pF over the all-legs current from the kit's tt cards at the ends of each axis (`tests/test_code_study.py`). It gives 62.6 %/V and -0.173 %/K for the rise against 61.1 %/V and -0.172 %/K from the sweep (tt, code 7), and 51.8 %/V and -0.259 %/K for the fall against 50.4 %/V and -0.207 %/K. The test holds each within a factor of 1.5 and of the same sign.

## The P1b point

The table enables P1b with the largest share of the pull-up width, and so of its current, since every finger is the same device, where Pcode is 2 (P1b and the base, 16 of 96 um, 16.7 %). Of the locked grid points with that code, fs at -40 C and 3.3 V has the slowest rise, 0.698 V/ns. A run of the sweep at that point on a copy with every P1b finger at half width (2 um) gives 0.639 V/ns, which is 0.915 times the prediction.

So the fault row that the design review planned (R5, a minimum of 0.9 times the study's prediction at this point) would **not** catch a half-width P1b with these legs: the base leg carries 83 % of the width there, and halving P1b takes only 8.5 % off the slew. A minimum of 0.95 times the prediction would catch it with 3.4 % to spare, provided that the slew bench reproduces the code sweep's slew at that point within about 3 %. We did not take either row, because 0.95 times leaves the good design only 5 % for extraction and the point is unsure in its VT class. The fault is held instead by our row `p1b_share` on the code sweep, the rise slew of code 2 over code 0 at tt, 27 C and 3.3 V, which is 1.200 with the drawn legs and 1.098 with P1b at half width, against a minimum of 1.15 (`doc/output_stage.md`, "P1b's share"). The design review's row R5 records this. The study keeps its own half-width stage for the figures above.

## Checks

- `tests/test_code_study.py` runs the code sweep bench at tt, ss and ff at 27 C and 3.3 V, ss at 125 C and 2.97 V and ff at -40 C and 3.63 V, and holds each point's own-code rise and fall to the study's prediction in `doc/code_study.csv` within 3 %. It also holds the stage's legs to the ones that the table was made for, every grid point's codes to the table's, and the drift figures to the hand estimate.
- The interpolation between the grid points was checked against a simulation at three of its points, the extremes of the table's own-code edges there (ss at 80 C and 3.21 V, tt with resistors low at -40 C and 3.54 V, ff at 100 C and 3.63 V). The sense study's operating-point bench and the code sweep were run at each, and the interpolated readings lie within 1.4 mV of the simulated ones (the PTAT voltage, 0.4 mV or less for the chains), every class is the same, and every code's slew lies within 0.46 % (`doc/code_study_tables.md`, "Between the grid points against a simulation").
- `tests/test_code_study_units.py` tests the study's functions on small made-up inputs, including garbled and missing ones.
- The table's `distinct_class_codes` row is signoff's (`codes` bench).

## Not done

- The classes come from the sense study's schematic readings with its sensing budget. The comparators are not built, so their offset is the 8 mV design target.
- The slews are the code sweep's, with the codes forced. The slew bench, with the decider's RTL and a whole calibration, will hold the same slews at the 45 points when the top exists, and its figures are to be compared with `doc/code_study.csv`.
- Between the grid points the readings and slews are interpolated, not simulated, apart from the three points of the check above.
- The legs were chosen for slew alone. The code sweep's longest delay, 7.5 to 9.4 ns at the five corners (`doc/output_stage.md`), stays over the 5 ns of the specification's delay row, a stretch row that the slew bench will hold.
- No layout: the legs' wiring and the pad's own capacitance come with the output stage's layout.
