# Sensor chains and the sense study

The driver reads its process from three follower chains and its temperature from the bias generator's PTAT voltage (*Slew-compensated output driver and layout primitives*, section "Sensing"). Each chain turns a threshold into a larger voltage, and four comparators hold the readings against taps of the reference ladder. This note describes the chains, the `sensors` bench that signoff runs on them, and the sense study, which measures every reading over the grid and with mismatch, sets the ladder's taps and writes the class table that the code study reads.

## The chains

Each chain is the follower primitive (`FollowerChain`) with its first gate on the followers' drain rail, and a reset switch on every stage's output (`SensorParams` in `tumbleslew/driver/sensors.py`). Every finger is its own instance, so the kit draws one threshold for each.

| Cell | Followers | Bulks | Current a stage | Current sources and reference | Reset |
|---|---|---|---|---|---|
| `sensor_p` | pfet_g5v0d10v5, 16 fingers of 4/2 | own source, each follower in its own n-well | 1 uA from BIASP1 | 4/8, 1 finger each | 2/0.5 PMOS to VDDIO, on while RSTB is low |
| `sensor_vt` | pfet_g5v0d10v5, 60 fingers of 10/2 (600/2) | VDDIO | 1 uA from BIASP2 | 8/8, 1 finger each | 2 fingers of 2/0.5 PMOS to VDDIO |
| `sensor_n` | nfet_g5v0d10v5, 16 fingers of 8/1 | own source, each follower in its own p-well over deep n-well | 16 x 4 uA from BIASN1 | 4/4, 16 fingers a source, 1 for the reference | 2 fingers of 2/0.5 NMOS to VSS, on while RST is high |

| Port | Direction | Function |
|---|---|---|
| VDDIO, VSS | supply | I/O supply and ground |
| BIAS | input current | the chain's reference: sink 1 uA from a P or VT chain, source 4 uA into the N chain |
| RSTB (P, VT) or RST (N) | input, VDDIO domain | reset, pulsed once at the start of a calibration |
| OUT | output | pout, TVout or nout |

The P chain settles near 2 (abs(Vthp) + Vov) above VSS and the N chain near 2 (Vthn + Vov) below VDDIO. The P followers are wide for matching, 128 um2 a device, and stay at L = 2 um, where the corner spread of the 5 V PMOS threshold is kept. At 62 nA a finger they run in weak inversion, which also makes a reading follow the bias current only logarithmically. The N followers are short and wide at 64 uA a stage, as the sensing review found (S1 in `doc/design_review.rst`), because the spread of the 5 V NMOS threshold between corners shrinks at long channels. The VT chain's bulks sit at VDDIO, so its output rises with VDDIO through the body effect, and it runs in weak inversion at 600/2 to stay 0.3 V below VDDIO at sf, -40 C and 2.97 V.

The resets pull every stage to the rail that the follower pulls away from, so that each chain settles in the direction in which its follower is strong. A reset held while the chain's current sources are off would draw current through the first follower from VDDIO, so the reset is a pulse, and the chains are powered down by their current sources alone, which stop when the bias generator is powered down.

    python -m tumbleslew.netlist sensor_p build/netlist/sensor_p.spice

## The sensors bench

The chains are read by the first transient of `benches/bias_sensors.sp`, which runs the bias generator with all three chains, as the calibration uses them (its other two transients are the bias generator's start-ups, `doc/bias_ladder.md`). The sources of the bench play the control up-shifters, which are not built yet: each control is a VDDIO-level source behind 2 kOhm with 1 ns edges. The operating point is the idle state, with the bias powered down and the resets released, and the chains' own VDDIO current there is `chains_idle_na`. The transient enables the bias in the first ns, pulses the resets from 1 to 50 ns and reads the outputs at the compare instant, 800 ns, and at 3 us. Each output, and the PTAT node, carries 150 fF for the comparator that reads it. Until the bias and the chains became one deck this was `benches/sensors.sp`, and the figures below are from that deck. The one deck reproduces them (`tests/test_bias_sensors.py`).

| Figure | Meaning | Row of our own | Limit |
|---|---|---|---|
| `pout_v`, `nout_v`, `tvout_v`, `ptat_compare` | readings at 800 ns | | |
| `margin_v` | least distance of pout, nout or TVout to either rail at 800 ns | `sensor_headroom` | at least 0.3 V at the 45 points |
| `settle_mv` | largest move of pout, nout, TVout or the PTAT voltage from 800 ns to 3 us | `sensor_settling` | at most 2 mV at the 45 points |
| `chains_idle_na` | the chains' VDDIO current, bias powered down, resets released | `sensing_idle_chains` | at most 20 nA at tt, 27 C |

`signoff run signoff/driver.toml --only spec` on the schematics (2026-12-21, with the bench's 5 ns steps) met all three rows:

| Row | Worst | Where | Range over the 45 points |
|---|---|---|---|
| `sensor_headroom` | 0.320 V (VDDIO - TVout) | sf, -40 C, 2.97 V | 0.320 to 1.405 V |
| `sensor_settling` | 1.432 mV (the PTAT voltage) | ss, 125 C, 2.97 V | 0.055 to 1.432 mV |
| `sensing_idle_chains` | 1.17 nA | tt, 27 C | |

The least headroom of pout is 0.657 V and of nout 0.972 V (both at -40 C and 2.97 V, sf and fs). The chains' own outputs move by at most 0.52 mV after 800 ns. Powered down, the chains draw up to 14.2 nA at 125 C (sf, 3.63 V), which no row holds.

The settling row first failed badly. The bias generator took about 1 us to start after an enable, with its current overshooting, and the PTAT voltage was up to 103 mV and pout up to 24 mV from their final values at 800 ns (ff, -40 C, 3.63 V). A pull-down on the bias generator's mirror gate during start-up and a diode that holds its node NR while powered down fixed this. The bias current is now within 2.4 % of its final value 0.5 us after the enable and within 0.05 % after 1 us at every point (`doc/bias_ladder.md`, "Start-up and power-down").

Note that with the bias enabled at 0, the resets end before the bias current flows. At tt, 50 ns after the enable, BIASN1 is at 0.21 V against its running 1.07 V, the PTAT voltage passes 0.8 V only at 91 ns and BIASN1 reaches 0.96 V at 135 ns (one run of the bench at tt with these two crossing times added). The resets then do nothing useful: the followers pull each node below its final value while no current source runs, and the nodes settle from below once the bias starts, in the slow direction. They still settle well within 800 ns at every point. The decider should pulse the reset in a later CLK cycle, once the bias runs, and its bench should show that this settles at least as fast.

## The sense study

    make sense-study        # python -m tumbleslew.driver.sense_study -j 2

The study runs outside CI. Every simulation is `signoff sim` of `benches/sense_op.sp` on the schematics, one thread a run, so the models, corners and mismatch draws are signoff's own. The deck holds the bias generator, the three chains and the ladder at their operating point, with the bias on and the resets released, and prints the four readings, the chains' bias currents and every tap. The study runs

- the grid: the five locked corners, tt, sf and fs with resistors high and low, ss with low and ff with high resistance, each at -40, 27 and 125 C and 2.97, 3.3 and 3.63 V (117 runs);
- mismatch: 40 samples (seeds 1 to 40) at each of the five locked corners and at tt with each resistor corner, at 27 C and 3.3 V (280 runs).

It writes `doc/sense_study_tables.md` (generated, every table below comes from it), the class table `doc/sense_classes.csv` (generated) and `doc/img/sense_readings.png`. The run on 2026-12-21 that made every figure below took 5.1 minutes with 6 workers (27.6 CPU-minutes), with one thread to each ngspice run. An earlier run of the same study, whose ngspice runs were not held to one thread, gave the same tables.

### Readings

![pout, nout, TVout and the PTAT voltage against temperature](img/sense_readings.png)

The plot shows each reading against temperature at every corner, at 3.3 V (solid), 2.97 V (dotted) and 3.63 V (dashed), with the resistor pairings that the lock does not make as thin lines and the taps at each supply in black.

At 27 C and 3.3 V, with the sigma of each reading over the 40 samples (bias generator, chains and ladder together):

| Corner | pout | nout | TVout | PTAT | sigma pout | sigma nout | sigma TVout | sigma PTAT |
|---|---|---|---|---|---|---|---|---|
| fs | 1.7421 V | 1.4297 V | 2.3345 V | 0.9058 V | 2.95 mV | 2.44 mV | 1.31 mV | 12.4 mV |
| ff | 1.8371 V | 1.6319 V | 2.4043 V | 0.9064 V | 2.83 mV | 2.40 mV | 1.24 mV | 11.9 mV |
| tt | 1.9101 V | 1.5809 V | 2.4573 V | 0.9059 V | 2.94 mV | 2.43 mV | 1.29 mV | 12.3 mV |
| ss | 1.9833 V | 1.5258 V | 2.5120 V | 0.9058 V | 3.01 mV | 2.46 mV | 1.33 mV | 12.6 mV |
| sf | 2.0780 V | 1.7320 V | 2.5793 V | 0.9060 V | 2.93 mV | 2.42 mV | 1.28 mV | 12.2 mV |
| tt, resistors high | 1.8968 V | 1.5968 V | 2.4495 V | 0.9066 V | 3.03 mV | 2.47 mV | 1.35 mV | 12.7 mV |
| tt, resistors low | 1.9268 V | 1.5606 V | 2.4671 V | 0.9059 V | 2.83 mV | 2.39 mV | 1.23 mV | 11.8 mV |

The P readings order the corners by P speed (fs, ff, tt, ss, sf) and the N readings by N speed (fs, ss, tt, ff, sf), as the lock's classes say. `doc/sense_study_tables.md` gives the readings at the other resistor pairings as well.

### Temperature, supply and the resistor corner

At tt the readings move with temperature and supply as below (the grid's runs at 3.3 V and at 27 C):

| Reading | From -40 to 125 C | From 2.97 to 3.63 V | Process spread at 27 C, 3.3 V | tt with resistors high, low |
|---|---|---|---|---|
| pout | -574 mV (-3.5 mV/K) | +2 mV | 336 mV | -13, +17 mV |
| nout | +313 mV (+1.9 mV/K) | +659 mV | 302 mV | +16, -20 mV |
| TVout | -464 mV (-2.8 mV/K) | +221 mV | 245 mV | -8, +10 mV |
| PTAT | +500 mV (+3.0 mV/K) | +5 mV | 0.6 mV | +0.7, 0 mV |

Temperature moves pout and nout by more than their whole process spread, so the P and N classes are only meaningful together with the temperature class, as the plan expects. The taps are fractions of VDDIO, so supply moves the classes as well. A low supply lowers every tap, and pout, which does not follow VDDIO, then reads slower. nout follows VDDIO one for one and its taps at half that rate, so it also reads slower at low supply. Both are the sense that the table wants, since a low supply weakens the driver.

The resistor corner moves a tt die's readings by up to 17 mV on pout and 20 mV on nout. The chains run in weak inversion (P) and moderate inversion (N), where a reading moves with the logarithm of the bias current, which is why this is smaller than the half gaps. The PTAT voltage moves by under 1 mV, because it depends on R2/R1.

### Taps

A comparator reads low below its lower tap, high above its upper tap and middle between them. The P and N taps are placed at 27 C and 3.3 V between the nearest corners of neighbouring classes, where each is the same number of its own sigmas away. A corner's sigma is the comparator's 8 mV design target at 3 sigma and the spread of the reading less its tap over the corner's 40 samples, which holds the chain, the bias current and the ladder together. The class of each corner comes from the lock (`pspeed`, `nspeed`), which was measured as drive current. A P reading rises as the P devices slow down, and an N reading as the N devices speed up. The temperature taps lie halfway between the PTAT voltages at -40 and 27 C and at 27 and 125 C, and the VT taps halfway between TVout / VDDIO at 2.97 and 3.3 V and at 3.3 and 3.63 V, both at tt.

| Tap | Fraction of VDDIO | At 3.3 V | Placed between |
|---|---|---|---|
| VT_UPPER | 0.7670 | 2.531 V | TVout / VDDIO at 2.97 and 3.3 V, tt, 27 C |
| VT_LOWER | 0.7257 | 2.395 V | TVout / VDDIO at 3.3 and 3.63 V, tt, 27 C |
| P_UPPER | 0.5898 | 1.946 V | tt and ss |
| P_LOWER | 0.5677 | 1.873 V | ff and tt |
| N_UPPER | 0.4868 | 1.606 V | tt and ff |
| N_LOWER | 0.4707 | 1.553 V | ss and tt |
| T_UPPER | 0.3198 | 1.055 V | the PTAT voltage at 27 and 125 C, tt, 3.3 V |
| T_LOWER | 0.2440 | 0.805 V | the PTAT voltage at -40 and 27 C, tt, 3.3 V |

A second pass of the study with these taps in the ladder chose the same fractions.

These fractions are now the ladder's (`REF_LADDER` in `tumbleslew/driver/ladder.py` and `benches/ladder.sp`), with the segments chosen again so that every segment keeps at least 220 um2. The ladder's resistor area grew from 3143 to 3663 um2 (3705 um2 since it became 50 kOhm, `doc/bias_ladder.md`).

### Budget

The plan's budget, with every term measured at the drawn sizes at tt, 27 C and 3.3 V, at 3 sigma and for the worse of each reading's two taps:

| Term (3 sigma) | P reading | N reading |
|---|---|---|
| Comparator offset, design target | 8.0 mV | 8.0 mV |
| Chain mismatch | 6.8 mV | 5.7 mV |
| Bias current mismatch | 5.6 mV | 4.6 mV |
| Ladder mismatch | 2.5 mV | 2.4 mV |
| Root sum of squares | 12.2 mV | 11.1 mV |
| Half gap to fit in, the lesser of two | 36.5 mV | 25.5 mV |
| Resistor corner of a tt die, systematic | 16.7 mV | 20.3 mV |

The bias term is the part of a reading's spread that follows the logarithm of its chain's own bias current over the samples, and the chain term is what is left. The ladder term is the spread of the tap. The same terms at the other six corners with samples differ from these by under 0.4 mV (`doc/sense_study_tables.md`). Against the plan's starting budget the chain and bias terms are larger (6.8 and 5.6 mV on pout, where the plan had 4.5 mV for the chain and no bias term), and the ladder's is smaller (2.5 mV against 6.8 mV), and the half gaps are wider (36.5 and 25.5 mV against 31 and 17 mV), because the wide P followers run in weak inversion, where the bias current's resistor spread moves a reading less. The whole budget fits inside the half gaps with room for the resistor term of a tt die.

The ladder's row is not from the study's own run. The study measured 1.9 and 2.1 mV over its 40 samples on the 200 kOhm ladder. After the ladder became 50 kOhm of 2.85 um units we ran the ladder alone with `signoff sim signoff/driver.toml ladder --corner tt --samples 1000 -j 2` (2026-12-21), which gave 2.5 and 2.4 mV, against 2.4 and 2.3 mV for the 200 kOhm ladder on the same bench and seeds (`doc/bias_ladder.md`, "Mismatch"). So the 40 samples had read the term low, and the new width moves it by about 3 %. The root sums above use the new term. The generated tables in `doc/sense_study_tables.md` and the code study's budget still hold the study's own run.

The split was checked with a second simulation: 40 samples at tt with ideal bias currents (`benches/sense_op_ideal.sp`, run by the study) leave only the chains' own devices to move the readings.

| Reading | Chain term from the split | Sigma with ideal bias, x 3 | Ratio |
|---|---|---|---|
| pout | 6.8 mV | 5.6 mV | 1.2 |
| nout | 5.7 mV | 6.5 mV | 0.9 |
| TVout | 2.6 mV | 3.3 mV | 0.8 |

With 40 samples a sigma is uncertain by about 11 %, so the two agree about as well as they can, and a term swapped with its neighbour or off by 2 would show.

### Margins at the five corners

Every P and N reading of the five corners at 27 C and 3.3 V lies on the right side of both its taps, at least 7.0 of its own sigma away, against the pass bar of 3. A corner's sigma holds the comparator's 8 mV design target and the spread of the reading less the tap (3.6 to 4.0 mV at 1 sigma).

| Corner | P margin to P_UPPER, P_LOWER | N margin to N_UPPER, N_LOWER |
|---|---|---|
| fs | 204.2 mV (51.1 sigma), 131.3 mV (32.9) | 176.7 mV (48.3), 123.6 mV (33.7) |
| ff | 109.3 mV (27.9), 36.3 mV (9.3) | 25.5 mV (7.0), 78.6 mV (21.6) |
| tt | 36.2 mV (9.1), 36.7 mV (9.2) | 25.5 mV (7.0), 27.6 mV (7.5) |
| ss | 36.9 mV (9.2), 109.9 mV (27.3) | 80.7 mV (22.0), 27.5 mV (7.5) |
| sf | 131.7 mV (33.1), 204.6 mV (51.5) | 125.5 mV (34.4), 178.7 mV (48.9) |

So the P and N classes can be told at the five corners with the locked resistor pairing, with more than twice the margin that the pass bar asks for.

The resistor pairings that the lock does not make all read their own process classes at 27 C and 3.3 V. The nearest to a boundary are tt with resistors low, whose nout lies 7.3 mV above N_LOWER, and tt with resistors high, 9.7 mV below N_UPPER. Both are inside the typical class, but by less than the whole budget of 11 mV, so with mismatch a tt die at a resistor extreme can read slow or fast N (2.0 and 2.6 of tt's 3.7 mV sigma, about 2 % and 0.5 % of dies). The P readings there keep 19.5 and 23.4 mV. sf, fs, ss with low and ff with high resistance keep more than 60 mV. The code study should count a wrong N class of a tt die at a resistor extreme as one code step.

The temperature class of every grid point is right without mismatch. Its margins are least at -40 C and 2.97 V (20 to 22 mV, every process) and at 27 C and 3.63 V (22 mV), against a PTAT sigma of about 12.6 mV with the comparator's, so a die there reads the neighbouring temperature class at 1.7 sigma, about 4 % of dies by that sigma. The code study counts that as one code step (*Slew-compensated output driver and layout primitives*, section "Sensing").

### Class table

`doc/sense_classes.csv` holds every studied point (corner, process, resistor corner, temperature, VDDIO), its four readings, its process classes from the lock and the class of each comparator against the taps at that point's VDDIO. Its first lines start with `#`. The code study reads it.

Over the grid the P and N classes move with temperature and supply far more than with process (`doc/sense_study_tables.md`, "Class of every grid point against its process"): at 125 C every corner reads fast P, and at 2.97 V every corner reads slow P at 27 C. This is the temperature and supply information that the table combines with the temperature and VT classes. The VT taps separate the three supplies at tt, 27 C, and TVout's own threshold dependence spreads that class with process and temperature.

## Hand calculation

`tests/test_sensors.py` holds pout and nout at tt, 27 C and 3.3 V to 2 (abs(Vthp) + Vov) and VDDIO - 2 (Vthn + Vov), with the threshold and square-law overdrive of the follower finger's model card at the current that the bias generator delivers. pout is 1.910 V against 2.073 V by hand (0.92) and nout 1.581 V against 1.542 V (1.03), within the test's 10 %. The P followers run in weak inversion, where the square law overstates the overdrive, which is why pout sits below the estimate. A lost stage, a wrong bin or a bulk off its source would miss by far more.

The chain terms of the budget were compared once with a Pelgrom estimate from the kit's threshold constants (12 mV um for pfet_g5v0d10v5, 8.2 mV um for nfet_g5v0d10v5, one draw a finger) and hand values of each device's gm / I. The P chain's followers alone, 16 fingers of 128 um2 in all each, give 12 / sqrt(128) = 1.06 mV a stage, 4.5 mV at 3 sigma for two. The current sources and the reference (4/8, 32 um2, about 5 /V of gm / I at 1 uA) add about 0.37 mV a stage through nkT/q of the followers, and the reference's share is common to both, for about 5.2 mV at 3 sigma in all against the 6.8 mV of the split (0.77). For the N chain the single 4/4 reference finger dominates: 2.05 mV of threshold at about 6 /V of gm / I, through about 78 mV per unit of ln I of the followers, gives about 6.7 mV at 3 sigma in all against 5.7 mV (1.17). The N chain's term would fall by about a third with a reference of more fingers.

## Not done

- The comparators are not built, so their term is the 8 mV design target and not a measurement, and the PTAT voltage's margin to the PMOS-input comparator's input range is not printed yet.
- The readings are taken on schematics. The chains' wells, the deep n-well under the N chain and the wiring come with the layouts.
- The class table gives classes without mismatch. The code study counts a wrong class at a boundary as one code step.
