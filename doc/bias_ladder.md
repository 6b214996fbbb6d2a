# Bias generator and reference ladder

The first two blocks of the driver supply what every sensor reading depends on. The bias generator `bias_gen` makes the chains' bias currents and the PTAT voltage that the temperature comparator reads, and the reference ladder `ref_ladder` makes the taps that the comparators hold the readings against (*Slew-compensated output driver and layout primitives*, sections "Sensing" and "References and comparators"). Both exist as schematics only for now. Their layouts come with the sensor chains' layouts, so signoff holds every row of theirs on the schematic, and the layout half of each row stays in `signoff/pending`.

    python -m tumbleslew.netlist bias_gen build/netlist/bias_gen.spice
    python -m tumbleslew.netlist ref_ladder build/netlist/ref_ladder.spice

Both are drawn from one parameter set each, `BiasParams` in `tumbleslew/driver/bias.py` and `LadderParams` in `tumbleslew/driver/ladder.py`, and `--name NEW --set NAME=VALUE` writes a variant as for the primitives. Every finger and every resistor unit is its own instance.

## Bias generator

### The loop

The core is a beta multiplier on 5 V devices. M1 is a diode-connected nfet_g5v0d10v5 on NG, and M2 has K = 8 times as many fingers, with its source on NR and R1 from NR to VSS. A cascoded PMOS mirror forces the same current through both. Both NMOS run in weak inversion, so the loop settles where R1 carries

    I = n (kT/q) ln(K) / R1

M2 sits in its own p-well over deep n-well with its bulk on its source, which is why n appears here. With M2's bulk on VSS the body effect would cancel n and leave (kT/q) ln(K), which is 2.1 times smaller and needs a 2.1 times larger R2 for the same PTAT voltage. A second copy of the loop current runs through R2, a string of the same res_high_po unit as R1, so the PTAT voltage

    V(PTAT) = n (kT/q) ln(K) (R2 / R1) (copy ratio)

depends on the resistor ratio and not on the sheet resistance. R1 is two units in parallel and R2 four in series, so R2/R1 is 8 and the copy ratio is 1. At 27 C the loop current is about 8 uA and the PTAT voltage 0.906 V. It rises by about 3.0 mV/K, from 0.705 V at -40 C to 1.205 V at 125 C at tt and 3.3 V.

The PMOS side is the cascoded mirror primitive (`MirrorParams`) at 4/7.5 fingers, 8 a side, with 2/0.8 cascodes and its own 1/6 cascode bias device, whose current a copy of M1 sinks. It is shorter than the sensor mirror `mirror_bias` (2/14), because the loop's gate node carries every copy and must settle within about 1 us of an enable. It is wide, because the PMOS copies set most of the PTAT voltage's mismatch. We came to this size from an earlier one at half the current (2/8 mirror fingers, 4 a side, 4 uA, M1 of 10/1.5), with variants written by `--set` and run over seeds 1 to 40 at tt, 27 C and 3.3 V on `tests/cases/bias_ptat.sp` through `tumbleslew.sim.ngspice` (2026-12-21). That size gave a 3 sigma of 42.7 mV on the PTAT voltage. Mirror fingers of 2/16 brought it to 31.3 mV but left the current up to 3.4 % off 1 us after an enable, and M1 at L = 3 um gave 41.9 mV. Doubling the mirror's width together with the loop current, which keeps its overdrive and so its speed, gave 35.0 mV, and the design took that (36.8 mV with the cascodes below).

The cascodes were 2/2 at first. The output cascodes carry up to 2.5 V, and in the kit's 1 to 4 um bins the 5 V PMOS draws an impact ionisation current that grows with that voltage (the same reason that `mirror_bias` keeps its lengths out of those bins). The PTAT voltage at tt and -40 C then rose by 42 mV from 2.97 to 3.63 V of VDDIO, while the voltage on R1 moved by 1.5 mV. With 0.8 um cascodes it rises by 4.2 mV (the same runs on `tests/cases/bias_ptat.sp`). The mirror's own length is 7.5 um rather than the bin edge at 8 um.

### Outputs

Each output is a cascoded copy of the loop mirror's input side, or an NMOS mirror fed by one:

| Port | Direction | Function |
|---|---|---|
| VDDIO | supply | 3.3 V I/O supply |
| VSS | supply | ground, every NMOS bulk except M2's, every resistor's substrate |
| PD | input, VDDIO domain | at VDDIO powers the cell down, at VSS runs it |
| PTAT | output | the PTAT voltage, for the PMOS-input temperature comparator |
| BIASP1, BIASP2 | output, sinks | bias currents sunk from the PMOS-side chains' references (P and VT), 1 uA at tt, 27 C |
| BIASP3, BIASP4 | output, sinks | tail bias of the PMOS-input comparators (N and temperature), sunk from each one's tail diode, 1 uA at tt, 27 C |
| BIASN1 | output, sources | bias current sourced into the NMOS-side chain's reference (N), 4 uA at tt, 27 C |
| BIASN2, BIASN3 | output, sources | tail bias of the NMOS-input comparators (P and VT), sourced into each one's tail diode, 1 uA at tt, 27 C |

The counts of BIASP and BIASN outputs and their ratios are parameters (`sinks` and `sources`). The PMOS-side outputs come from an NMOS mirror of 4/16 fingers, fed by a copy of a quarter of the loop current. The N chain's reference multiplies BIASN1 up to the chain's current, and each comparator's tail mirror multiplies its 1 uA by twenty (`doc/comparators.md`). Every copy finger on the loop's gate PG slows the loop after an enable. The sensors bench carries the comparators' inputs and tail mirrors since they were built, and with their copies on PG its row sensor_settling (2 mV) is missed at one point, ss, 125 C and 2.97 V, where the PTAT voltage moves most between the compare instant and 3 us. The attempts, each a `signoff sim signoff/driver.toml bias_sensors` run on 2026-12-21:

| Comparators' bias outputs | PTAT move at ss, 125 C, 2.97 V | Other readings there |
|---|---|---|
| none (the bias generator before the comparators, `doc/crossings.md`) | 1.43 mV | |
| two copy fingers for each comparator, 2 uA into a 1:10 tail mirror (CI run of f1768b8) | 2.751 mV | pout 1.07 mV |
| one copy finger for each, 1 uA into a 1:20 tail mirror (this change) | 2.002 mV | pout 1.13, TVout 1.11 mV |
| the same with tail devices of L = 0.5 um, a quarter of the gate area on the bias outputs | 2.001 mV | |
| the same with the sink mirror fed and referenced by one finger instead of two, one finger less on PG | 1.687 mV | TVout 21.8 mV, pout 4.9 mV, because the sink mirror's node then settles at half the speed |

The gates of the tails make no difference, so what slows the loop is the two copy fingers that it drives for the NMOS-input comparators (the PMOS-input ones take theirs from the sink mirror). The row stays in `signoff/pending` at 2.002 mV. The loop's speed after an enable (its start-up pull on PG, or smaller copies for the comparators' bias) comes with the bias generator's layout. All outputs follow the loop current, so they are proportional to absolute temperature and to 1/R1.

### Start-up and power-down

A beta multiplier also rests with no current at all, so a start-up circuit must release it after every supply ramp and after every power-down. The plan notes that a beta multiplier's gate node NG sits as low as 0.35 V when hot, too low to turn on a detector gated by it, so the detector reads current instead. A cascoded copy of the loop (a quarter of the loop current) pulls the detector node Y up. An NMOS copy of M1 at 1/32 of its width, in series with a device gated by the latch node X, pulls it down. X is Y inverted. While Y is low, a PMOS (2/1.5) injects current into NG from VDDIO. The injected current flows through M1, and so through its copy. The detector copy carries a quarter of the loop current and the NMOS copy 1/32 of M1's, so Y can only rise once the loop current exceeds about a seventh of the injected current, that is, once the loop itself runs. Y then turns the injector off, and X turns the pull-down off, so nothing of the start-up draws current beyond leakage while the loop runs.

Two 10/5 NMOS gate capacitors hold Y low while VDDIO ramps. In the earlier size without them, Y followed the ramp through the detector copy's overlap capacitance and stopped the start-up before it began, and the loop stayed off after a 100 ns ramp at every corner that was tried.

The injector alone started the loop too slowly for the sensors. M2, held back by R1, is the only device that pulls PG down, and PG carries the gates of every PMOS copy (about 2.5 pF), so after an enable PG took some 300 ns to fall, and the current then overshot by up to 90 % before it settled about 1 us later. The sensors' compare instant is 800 ns after the enable, and in the first `sensors` runs (tumbleslew's driver configuration, `signoff sim signoff/driver.toml sensors`, 2026-12-21) the PTAT voltage was still up to 103 mV from its final value there (ff, -40 C, 3.63 V), and pout up to 24 mV. Two devices were added. A 1/8 NMOS in series with a 1/0.5 foot on PDB sinks some 20 uA from PG while X is high, so PG comes down in about 150 ns, and its long channel limits the overshoot. A 0.42/4 diode-connected NMOS holds NR near a threshold while the feet are off. Without it NR rose to within 60 mV of VDDIO, and on an enable its fall pulled NG 0.45 V below VSS through M2's gate, which delayed the start by another 100 ns. At the running NR of 0.1 to 0.2 V the diode is off, and the settled PTAT voltage moved by less than 0.01 mV when it was added. With both, the largest move of the PTAT voltage between 800 ns and 3 us in the `sensors` bench is 1.43 mV (ss, 125 C, 2.97 V), and bias_start still reads 1.00 at every point.

PD at VDDIO pulls the mirror's gate PG and cascode gate PC to VDDIO and NG and the sink mirror's gate to VSS, which switches off only current sources, and resets Y low through its own NMOS. A PMOS gated by PD in series with the injector keeps it off while powered down. When PD falls the loop starts from Y low, exactly as after a supply ramp.

R1 and R2 each stand on an NMOS foot to VSS that PD turns off. With PG at VDDIO, M2's 640 um of width drew its subthreshold current through R1, 26.7 of the 30.9 nA that the cell drew powered down at sf, 125 C and 3.63 V before the feet were added. With the feet off, NR rises until M2 cuts itself off. R1's foot has eight 4/0.5 fingers and R2's one, in the ratio of the strings, so each adds the same share to its string (the loop current fell by 0.5 % when they were added) and R2/R1 keeps its ratio at every corner.

### Parameters

| Parameter | Meaning | Value | Legal values |
|---|---|---|---|
| `device` | core NMOS | nfet_g5v0d10v5 | an NMOS of the kit that the library draws |
| `core_w`, `core_l` | M1 and M2 finger | 20 um, 1.5 um | W at least 0.42 um, L at least 0.5 um, both on the 10 nm grid |
| `core_fingers` | M1 fingers | 4 | 1 or more |
| `ratio` | K, M2 fingers over M1 fingers | 8 | a whole number of 2 or more |
| `mirror` | the loop's mirror primitive | 4/7.5, 4 units a side, cascodes 2/0.8, bias 1/6 | any `MirrorParams` |
| `resistor`, `res_w`, `res_l` | the resistor unit | res_high_po, 0.69 um, 60 um (28.8 kOhm) | a kit width (0.35, 0.69, 1.41, 2.85, 5.73 um), L at least 0.5 um on the 10 nm grid |
| `r1_units`, `r1_parallel` | R1, units in series and strings in parallel | 1, 2 | 1 or more |
| `r2_units` | R2, units in series | 4 | 1 or more |
| `ptat_fingers` | fingers of the copy into R2 | 8 (copy ratio 1) | 1 or more |
| `sources` | fingers of each BIASN copy | (4, 1, 1) | a tuple of counts of 1 or more |
| `sinks` | fingers of each BIASP output | (1, 1, 1, 1) | a tuple of counts of 1 or more |
| `sink_w`, `sink_l` | sink mirror finger | 4 um, 16 um | as `core_w`, `core_l` |
| `sink_feed`, `sink_reference` | fingers of the copy into the sink mirror, and of its reference | 2, 2 | 1 or more |
| `detector_fingers` | fingers of the detector copy | 2 | 1 or more |
| `injector_w`, `injector_l` | start-up injector | 2 um, 1.5 um | as `core_w`, `core_l` |
| `pull_w`, `pull_l` | start-up pull-down on PG | 1 um, 8 um | as `core_w`, `core_l` |
| `clamp_w`, `clamp_l` | diode holding NR while powered down | 0.42 um, 4 um | as `core_w`, `core_l` |
| `hold_w`, `hold_l`, `hold_fingers` | capacitors on Y | 10 um, 5 um, 2 | as `core_w`, `core_l`; 1 or more |
| `switch_w`, `switch_l` | power-down switches and logic | 1 um, 0.5 um | as `core_w`, `core_l` |
| `foot_w`, `foot_l`, `foot_fingers` | the feet under R1 and R2; R2's has `foot_fingers`, R1's R2/R1 times as many | 4 um, 0.5 um, 1 | as `core_w`, `core_l`; 1 or more, and R2/R1 a whole number |

A bad value stops the netlister with a line that names the parameter (`ratio: 1 is below the least legal value, 2`, `device: 'nokit' is not a device of sky130A ...`), and `tests/test_bias.py` holds each case.

## Reference ladder

The ladder is a string of res_high_po from VDDIO through a series PMOS power-down switch to VSS, 50 kOhm in all, with eight taps at fixed fractions of VDDIO. It draws 66 uA at 3.3 V while it is on. The sense study chose the taps (`doc/sense_study.md`):

| Tap (port) | Fraction of VDDIO | Segment above it: units in series x parallel | Unit length | Resistance | Resistor area | Area at 200 kOhm |
|---|---|---|---|---|---|---|
| VT_UPPER | 0.7670 | 3 x 1 | 32.81 um | 11.64 kOhm | 281 um2 | 276 um2 |
| VT_LOWER | 0.7257 | 2 x 3 | 25.95 um | 2.07 kOhm | 444 um2 | 445 um2 |
| P_UPPER | 0.5898 | 3 x 2 | 38.51 um | 6.79 kOhm | 659 um2 | 645 um2 |
| P_LOWER | 0.5677 | 1 x 3 | 27.84 um | 1.10 kOhm | 238 um2 | 238 um2 |
| N_UPPER | 0.4868 | 2 x 2 | 34.26 um | 4.05 kOhm | 391 um2 | 383 um2 |
| N_LOWER | 0.4707 | 1 x 4 | 27.02 um | 0.81 kOhm | 308 um2 | 309 um2 |
| T_UPPER | 0.3198 | 4 x 2 | 31.86 um | 7.54 kOhm | 726 um2 | 719 um2 |
| T_LOWER | 0.2440 | 2 x 2 | 32.01 um | 3.79 kOhm | 365 um2 | 358 um2 |
| (VSS) | 0 | 3 x 1 | 34.45 um | 12.20 kOhm | 295 um2 | 290 um2 |

Every unit is 2.85 um wide, because a second width would move against the first with the kit's poly width corners. The first string was 200 kOhm of 1.41 um units. It became 50 kOhm so that a tap recovers within one cycle after a comparator's select step (`doc/design_review.rst`, row C3, and the tap step below). At twice the width each segment keeps the area of the first string's segment within 2.1 %, which keeps its mismatch, and every segment has at least the 220 um2 that the plan's ladder mismatch term assumes. The string has 3705 um2 in all (3663 um2 at 200 kOhm). The unit lengths are worked out from the kit model's own equation, bottom segment first, each segment making up the rounding of those below it.

The resistor heads have no temperature coefficient in the kit's model, so the tap ratios hold over temperature only if the heads are the same share of every segment. A head is 115 Ohm at 2.85 um against 221 Ohm at 1.41 um, while the units carry a quarter of the resistance, so the heads' share is about twice what it was. With each segment's parallel count kept, which keeps its area, we chose the series counts again as the set whose tap ratios move least from -40 to 125 C. That gives units of 3.1 to 4.5 kOhm, 41 units in all, and moves a tap's share of the string by at most 2.3e-5 (at 125 C, 0.08 mV at 3.63 V). The first string's counts at the new width would need 63 units and move the ratios by 2.7e-5, and one unit a branch would move them by 4.2e-5. No set that we tried reaches the first string's 1.5e-5 (we tried a common unit resistance from 0.8 to 4 kOhm, with each segment's series count rounded to it), so that case of `tests/test_ladder.py` is a listed miss, and a second case holds the drawn counts under 2.5e-5.

The switch is 16 fingers of 50/0.5 pfet_g5v0d10v5, with its bulk on VDDIO. Its on-resistance at tt, 27 C and 3.3 V (8.89 Ohm simulated, of which about 1.1 Ohm is source and drain diffusion from each finger's nrd and nrs) is taken out of the top segment as `switch_resistance` = 8.9 Ohm, so at that point each tap sits at its fraction. A tap then moves only where the switch's on-resistance differs from that value. A tap at fraction f moves by about f VDDIO dR / 50 kOhm, so at 3.63 V the top tap moves by 0.2 mV for 3.6 Ohm. The ladder bench prints that shift of the top tap as `switch_mv`, and row `ladder_switch` holds it within +/- 0.2 mV. Over the 45 points the switch runs from 6.57 Ohm (ff, -40 C, 3.63 V) to 12.61 Ohm (ss, 125 C, 2.97 V). PD at VDDIO turns it off. Ports are VDDIO, VSS, PD and the eight taps. A tap fraction outside 0 to 1, taps out of order down the string, an upper tap under its own lower, a width that is not a kit width, a segment under its least area and the device nokit each stop the netlister with a line naming the parameter (`tests/test_ladder.py`).

### Switch size

Every kit instance costs simulation time in every deck that holds the ladder, so the switch has as few fingers as hold the row, each 50 um wide. We netlisted each size with `python -m tumbleslew.netlist ref_ladder build/netlist/ref_ladder.spice --set switch_fingers=N --set switch_w=W --set switch_resistance=R`, with R the size's own on-resistance at tt, 27 C and 3.3 V and the bench's `switch_ohm` set to the same R, and ran `signoff sim signoff/driver.toml ladder --out /tmp/ladder_run -j 2` at the 45 points (2026-12-21). The last column is `python -m tumbleslew.sim.crossings signoff/driver.toml ladder --resistors --supply vddio --csv CSV -j 2` on the same netlist, which adds the resistor pairings that the lock does not make.

| Switch (fingers x W/L) | On-resistance at tt, 27 C, 3.3 V | Over the 45 points | switch_mv over the 45 points | Worst switch_mv at the crossings |
|---|---|---|---|---|
| 10 x 10/0.5, on the 200 kOhm string | 72.32 Ohm | 53.27 to 102.93 Ohm | -0.325 to +0.312 mV | |
| 40 x 10/0.5, with the 200 kOhm string's counts | 18.08 Ohm | 13.32 to 25.73 Ohm | -0.326 to +0.313 mV | |
| 12 x 50/0.5 | 11.86 Ohm | 8.76 to 16.81 Ohm | -0.207 to +0.210 mV | |
| 14 x 50/0.5 | 10.16 Ohm | 7.51 to 14.41 Ohm | -0.177 to +0.180 mV | |
| 15 x 50/0.5 | 9.49 Ohm | 7.01 to 13.45 Ohm | -0.166 to +0.167 mV | -0.1997 mV |
| 30 x 25/0.5 | 9.49 Ohm | 7.01 to 13.46 Ohm | -0.167 to +0.167 mV | |
| 16 x 50/0.5 (drawn) | 8.89 Ohm | 6.57 to 12.61 Ohm | -0.156 to +0.156 mV | -0.188 mV |
| 18 x 50/0.5 | 7.90 Ohm | 5.84 to 11.21 Ohm | -0.139 to +0.138 mV | |

The first proposal, 40 fingers of 10 um at 50 kOhm, moves the taps as much as the 200 kOhm string's switch did, since the switch and the string scale together. Twelve fingers miss the row. Fifteen meet it at the lock's points with 17 % to spare, but at ss with low resistors, 125 C and 2.97 V (a pairing that the lock does not make) they meet it by only 0.3 uV, because the string is lower there and the switch a larger share of it. Sixteen leave 6 % at that point, so the switch has 16. Thirty fingers of 25 um give the same resistance as fifteen of 50 um with twice the instances. The extreme shifts are at ff, -40 C, 3.63 V (the switch at its lowest, taps high) and sf, 125 C, 2.97 V (taps low). The layout's wiring will add to the switch, so `switch_resistance` should be set again from the extracted cell.

### Tap step

In `tests/cases/tap_step.sp` (tt, 27 C, 3.3 V, run by `tests/test_tap_step.py`) the select steps from P_UPPER to P_LOWER through a 2/0.5 tap gate, and the comparator pair's input lifts P_LOWER by 61.8 mV. The ladder leaves 0.53 mV of that 25 ns after the step, which the test holds under 1 mV, then 0.013 mV after 50 ns and 0.005 mV after 150 ns. The 200 kOhm string left 9.1, 2.7 and 0.02 mV in the same case. The case holds the pair alone. With a comparator attached the 200 kOhm case was 4.7 times worse (*Design review of the architecture plan*, row B3), so the sequencer still gives every comparator one settle cycle after a select step.

### Mismatch

A tap's mismatch comes from the kit's own terms for the body, which scale with a unit's area, and for the head, which scale with its width alone. `signoff sim signoff/driver.toml ladder --corner tt --samples 1000 --out /tmp/ladder_mc_new1000 -j 2` (2026-12-21) gave a 3 sigma of 2.47 mV on the worse P tap and 2.39 mV on the worse N tap at 3.3 V (2.39 to 2.53 mV over the eight taps). The 200 kOhm string on the same bench and seeds gave 2.41 and 2.35 mV (2.33 to 2.52 mV), so the new width leaves the term within about 3 %, close to the uncertainty of a sigma from 1000 samples (about 2 %). The sense study's budget carries this term (`doc/sense_study.md`, "Budget").

## Benches and rows

`signoff/driver.toml` holds both cells with their schematics and no layout, and two benches of ours, each run by signoff at the five corners and at the 45 points of temperature and VDDIO.

- `benches/bias_sensors.sp` runs the bias generator with the three sensor chains on its outputs, as the calibration uses them (the chains' side is described in `doc/sense_study.md`). ngspice reads the cells once and runs three transients, each from its own operating point. The first starts from the idle state, with VDDIO up, PD high and the resets released, enables the bias at 1 ns and reads the chains. The second starts from VDDIO at 0, ramps it up in 100 us with PD low, powers the bias down from 105 to 110 us and enables it again. The third ramps VDDIO up from 0 in 100 ns. The slow ramp's start and the enable's are read 2 us after them against the value at 130 us, and the fast ramp's against the value at 20 us. `start_ratio` is the least of the three. The bench prints `ptat_v`, `bias_ua` (BIASN1) and `biasp_ua` at 130 us, `bias_idle_na` (the cell's VDDIO current from the idle operating point) and the ratios 0.5 and 1 us after the enable.
- `benches/ladder.sp` prints each tap's error against its fraction of VDDIO with the switch on, `tap_error_mv` (the largest magnitude, with its sign), and `idle_na` with the switch off. It also prints the switch's on-resistance `switch_ohms`, from its drop (VDDIO less the inner node `top`) and the supply current, and `switch_mv`, the top tap's shift if the switch were replaced by its nominal `switch_ohm` (the cell's `switch_resistance`) with the string as it is. The shift is the same fraction of every tap, so the top tap moves most.

The bias bench and the sensors bench used to be two decks, which read the bias generator twice at every point, and the bias deck held two instances so that both ramps could start from 0 V. The one deck changes its sources between the transients with ngspice's `alter`, so each start still has its own operating point. The second and third transients run at reltol 1e-3, in about half the time that they took at 1e-4, and every start's ratio reads within 2e-5 of a run with 25 ns and 5 ns steps (ss, 125 C, 2.97 V, on `chip`, 2026-12-21). The first transient keeps reltol 1e-4 and steps of at most 5 ns, because with 250 ns steps it reads the PTAT voltage's settling ten times too small (0.14 against 1.43 mV at the same point).

At the lock's 45 points and the idle points the one deck reproduces the two decks' figures: every start ratio within 7e-7, every reading within 1 uV, the settling moves within 1 uV, the chains' idle current within 0.001 % and the bias generator's within 1.5 % (0.198 against 0.196 nA at tt), which now comes through the chains' references and the 2 kOhm PD source rather than held nodes. `tests/test_bias_sensors.py` holds both runs' `values.csv` (`tests/cases/bias_sensors/`) to 1 mV, 0.05 % and 10 % at tt and at the two points where each row is tightest. The run times are in `doc/ci_times.md`.

| Row | Figure | Limit | Where |
|---|---|---|---|
| `bias_start` | bias_sensors.start_ratio | at least 0.95 | 45 points |
| `ptat_low` | bias_sensors.ptat_v | at least 0.55 V | 45 points |
| `ptat_high` | bias_sensors.ptat_v | at most 1.30 V, the PMOS-input comparator's upper input limit at sf, -40 C and 2.97 V | 45 points |
| `ladder_tap_error` | ladder.tap_error_mv | within +/- 2 mV | 45 points |
| `ladder_switch` | ladder.switch_mv | within +/- 0.2 mV | 45 points |
| `sensing_idle_bias` | bias_sensors.bias_idle_na | at most 20 nA | tt, 27 C |
| `sensing_idle_ladder` | ladder.idle_na | at most 20 nA | tt, 27 C |

## Figures

The figures below are from `signoff run signoff/driver.toml --only spec` on 2026-12-21, on the schematics, after the start-up's pull-down on PG and the diode on NR were added. The ladder's rows are from the same command run again with the 50 kOhm ladder (`-j 2`, 2026-12-21). Every row of ours was met on the schematic.

| Row | Worst | Where | Range over the 45 points |
|---|---|---|---|
| `bias_start` | 1.000000 | every point | 1.000000 to 1.000000 |
| `ptat_low`, `ptat_high` | 0.7024 V and 1.2103 V | ff, -40 C, 2.97 V and ff, 125 C, 3.63 V | 0.7024 to 1.2103 V |
| `ladder_tap_error` | -0.161 mV | ff, 125 C, 2.97 V | -0.161 to +0.156 mV |
| `ladder_switch` | -0.156 mV | sf, 125 C, 2.97 V | -0.156 to +0.156 mV (+0.156 mV at ff, -40 C, 3.63 V) |
| `sensing_idle_bias` | 0.196 nA | tt, 27 C | |
| `sensing_idle_ladder` | 0.054 nA | tt, 27 C | |

The same run printed, at 27 C and 3.3 V:

| Corner | PTAT voltage | BIASN1 | BIASP1 | After an enable, 0.5 us | 1 us |
|---|---|---|---|---|---|
| tt | 0.9059 V | 3.914 uA | 0.982 uA | 1.010 | 0.9996 |
| ss (resistors high) | 0.9058 V | 3.495 uA | 0.877 uA | 1.015 | 0.9996 |
| ff (resistors low) | 0.9064 V | 4.518 uA | 1.134 uA | 1.005 | 0.9998 |
| sf | 0.9060 V | 3.916 uA | 0.983 uA | 1.010 | 0.9996 |
| fs | 0.9058 V | 3.913 uA | 0.982 uA | 1.010 | 0.9997 |

Over the 45 points BIASN1 runs from 2.79 uA (ss, -40 C, 2.97 V) to 5.68 uA (ff, 125 C, 3.63 V). 0.5 us after an enable the current is within 2.4 % of its settled value at every point, and 1 us after it within 0.05 %. Before the start-up's pull-down on PG was added it overshot by up to 90 % at 0.5 us at the cold corners.

![PTAT voltage against temperature](img/ptat_temperature.png)

The plot was made by `python -m tumbleslew.driver.ptat_plot --csv doc/ptat_temperature.csv --png doc/img/ptat_temperature.png` (generated, through `signoff sim` of the bias bench at 3.3 V, before it became part of `bias_sensors`, every 15 C from -40 to 125 C). The five corners and tt at both resistor corners lie within 5 mV of each other at every temperature, because the PTAT voltage depends on n, kT/q and ratios only.

### Mismatch

`signoff sim signoff/driver.toml bias --schematic --samples 40 --corner tt` (2026-12-21, the bias bench before it became part of `bias_sensors`) gave, at tt, 27 C and 3.3 V:

| Figure | Mean | Sigma | 3 sigma |
|---|---|---|---|
| PTAT voltage | 0.9064 V | 12.3 mV | 36.8 mV |
| BIASN1 | 3.916 uA | 46.7 nA (1.19 %) | 3.6 % |
| BIASP1 | 0.986 uA | 17.6 nA (1.78 %) | 5.3 % |

The plan asks for a PTAT error under 40 mV at 3 sigma, which 36.8 mV meets. The sense study adds the ladder's and the chains' terms to these.

### Hand calculations

`tests/test_bias.py` sweeps one core finger at tt and 27 C, takes n where it carries M1's share of the loop current (n = 2.11), and holds the PTAT voltage to n (kT/q) ln(K) (R2/R1) (copy ratio) = 0.908 V. The schematic gives 0.906 V, 0.3 % apart, against a 10 % bound that a swapped resistor, a wrong K or a copy off by 2 would all miss. The voltage on R1 is held to the same estimate over 8.

`tests/test_ladder.py` works out the switch's on-resistance from the kit's card (9.00 Ohm by hand, 8.89 Ohm simulated) and holds each tap at tt, 27 C and 3.3 V to its fraction of VDDIO less the switch's drop. They agree to about 2e-6, and the test's bound is 1 %, which a swap of any two segments would miss (the closest, 1.10 and 0.81 kOhm, move a tap by 1.2 %). The same test holds `switch_mv` at that point under 0.01 mV, which holds `switch_resistance` to the switch's own value within 0.2 Ohm.

The bench's arithmetic of `switch_mv` is held on its stand-in (`tests/cases/ladder_fake.sp`), whose switch is a resistor from VDDIO to `top` over the rest of the 50 kOhm. With the switch 4 Ohm over its nominal value the top tap should move by -0.767 x 3.3 V x 4 Ohm / 50 kOhm = -0.20 mV, and with it 4 Ohm under by +0.20 mV. The bench prints both within 10 %, and 0 with the nominal switch. A cell without the node `top` fails the bench.

## Crossings

The lock already runs both benches at every temperature and VDDIO of the grid, at each of the five corners with their resistor pairing. `make crossings` adds each process against the resistor corners that the lock does not pair with it (tt, sf and fs with resistors high and low, ss with low and ff with high) at the same 9 points, through `python -m tumbleslew.sim.crossings signoff/driver.toml bias ladder --resistors --supply vddio`. The results are in `doc/crossings.md`. Its ladder figures are of the 200 kOhm string. The 50 kOhm ladder alone was run again the same way (`python -m tumbleslew.sim.crossings signoff/driver.toml ladder --resistors --supply vddio --csv /tmp/ladder_sweep/crossings_ladder16.csv -j 2`, 2026-12-21, not committed). Every row was met at all 72 points, with the tap error at -0.225 to +0.178 mV, `switch_mv` at -0.188 mV (ss with resistors low, 125 C, 2.97 V) to +0.153 mV (fs with resistors low, -40 C, 3.63 V), and the switched-off current at most 10.9 nA (fs with resistors high, 125 C, 3.63 V).

## Seen and left open

- `sensing_idle_bias` holds the powered-down current at tt and 27 C only. At 125 C it reaches 11.8 nA (sf, 3.63 V). The rest of M2's and the large copies' leakage was not traced device by device.
- The PTAT voltage rises by 4.2 mV at -40 C and 4.7 mV at 27 C from 2.97 to 3.63 V of VDDIO at tt (0.7025 to 0.7067 V and 0.9034 to 0.9081 V). The temperature comparator's taps move with VDDIO by far more, which is the sense the table wants.
- With the diode, NR sits at 0.57 V while powered down and NG dips by only 3 mV at an enable (ss, 125 C, 2.97 V). What is left of the settling at 800 ns there is a tail that decays by about 3.3 times every 100 ns. Both the mirror's gate node PG (2.5 pF on the diode's gm) and the PTAT node (R2 against its capacitance with the comparator's input) have time constants near that, and the two were not separated. This is the worst point of the `sensors` bench's settling row (`doc/sense_study.md`).
- The bias generator has about 2600 um2 of gate and 250 um2 of resistor, and the ladder 3705 um2 of resistor, before any layout. The driver's area row (20000 um2, stretch) will feel both.
- The kit's model has no voltage coefficient for the resistor body, so no schematic run shows it.
- The ladder's switch is 800 um wide, so its switched-off current at 125 C reaches 10.9 nA (fs, 3.63 V), against 1.7 nA with the 200 kOhm string's 100 um switch. `sensing_idle_ladder` holds it at tt and 27 C only (0.054 nA).
- The 200 kOhm string was netlisted for the comparisons above by a short script that replaced the width, total, counts and switch of `REF_LADDER` and wrote it with `write_cell`. It is not committed.
