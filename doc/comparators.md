# Comparators

Four clocked comparators hold the sensor readings against the ladder's taps (*Slew-compensated output driver and layout primitives*, section "References and comparators"). `cmp_n` has an NMOS input pair and reads pout (P comparator) and TVout (VT comparator). `cmp_p` has a PMOS input pair and reads nout (N comparator) and the PTAT voltage (temperature comparator). Every control that reaches a gate on VDDIO comes from the core on VDD through a control up-shifter, and each comparator's tap comes through a tap gate. All four cells exist as schematics only.

    python -m tumbleslew.netlist cmp_n build/netlist/cmp_n.spice
    python -m tumbleslew.netlist cmp_p build/netlist/cmp_p.spice
    python -m tumbleslew.netlist ctrl_shift build/netlist/ctrl_shift.spice
    python -m tumbleslew.netlist tap_gate build/netlist/tap_gate.spice

## Comparator

`ComparatorParams` in `tumbleslew/driver/comparators.py` builds both polarities. A continuous-time preamplifier on the pair primitive drives a clocked StrongARM latch, both on VDDIO, and an inverter on VDD shifts the decision down for the logic.

The preamplifier's loads are res_high_po units of 0.69/57 um (27.4 kOhm each at tt), two in series on each drain of `cmp_n` and four on each drain of `cmp_p`. Its tail is a current mirror that takes 1 uA at BIAS from the bias generator (BIASN2 and BIASN3 for the NMOS-input comparators, BIASP3 and BIASP4 for the PMOS-input ones) and runs at twenty times that, in two tail fingers. At tt, 27 C and 3.3 V the tail carries 21.0 uA in `cmp_n` and 15.9 uA in `cmp_p`, whose tail runs near the edge of saturation at the N taps (an operating-point run of both cells on 2026-12-21). Before that each tail took 2 uA into one tail finger (20.9 and 16.9 uA in the same run), and the attempts under Kickback were made with that and with earlier sizes, as their table says. The bias generator gives each comparator a single copy finger, because every copy on its loop's gate slows the loop after an enable (`doc/bias_ladder.md`). With the bias powered down BIAS carries no current, so the preamplifier is off with it. At tt each side drops about 0.57 V across its load in `cmp_n` and 0.87 V in `cmp_p`, and the gain is 7.2 and 10.3. The NMOS comparator's loads are limited by headroom. The VT taps sit at 0.77 of VDDIO, and the pair's drains must stay above its gate voltage less a threshold to keep it in saturation, while the PTAT tail current grows by about a third from 27 C to 125 C.

The latch evaluates while CLK is high and resets while it is low. In `cmp_n` its outputs OA and OB reset to VDDIO and OB falls when INP is above INN. `cmp_p` is the mirror image, with an inverter on VDDIO that makes its active-low clock, outputs that reset to VSS, and its pair's bulk on its tail. In both, OUT is high while CLK is high when INP is above INN, and low while CLK is low.

Three things set the sizes beyond the offset:

- When the clock rises, the latch's tail node falls by about 2 V and pulls the preamplifier's outputs down through the latch's input gates. Through the pair's drain overlap that kicks the tap side, whose capacitance is far lower than the sensor side's, and without more capacitance on the preamplifier's outputs the VT comparator's offset at tt moved by 4.0 mV (and the N comparator's by 3.6 mV) with no mismatch at all. A 5 V gate capacitor on each output (10/3 in `cmp_n`, 10/1.5 in `cmp_p`) brings every comparator's offset without mismatch to 0.1 mV, the bisection's half step.
- The preamplifier's outputs must recover from the upper compare before the lower one. The temperature comparator's taps are 250 mV apart, so its preamplifier saturates, and with a 10 uA tail and 0.35 um loads it was still 34 mV (about 4 mV at its input) from its final value at the second compare and decided wrong at 2 mV of overdrive. The 20 uA tail with loads of half the resistance keeps the gain and halves the outputs' time constant.
- A select step moves the pair's tail, and the tail reaches the sensor through the pair's gate. The pairs are therefore as small as the offset allows: 40 um2 a side in `cmp_n` and 96 um2 in `cmp_p`. At 80 and 160 um2 the P, VT and temperature readings were 4.7, 7.2 and 18 mV off at the next compare (see "Kickback and the select step").

The inverter on VDD is the node where a 1.8 V device is most stressed. A fast rise at its input couples its output above VDD through the gate-drain overlap, to 2.10 V at tt when a 2/0.5 PMOS on VDDIO drove it. Every rise there is therefore slow: the NMOS latch's outputs, which drive their inverters directly because they resolve before they fall to those inverters' threshold, rise through 0.42/8 reset devices, and the PMOS latch's outputs, which rise together through that threshold before they resolve, first drive inverters on VDDIO with 0.42/16 PMOS devices. Each latch output drives the same load, because with OUT's load on one side only the PMOS comparator's offset moved by 2 mV.

| Port | Function |
|---|---|
| VDD, VDDIO, VSS | supplies |
| INP | the reading: pout, TVout, nout or the PTAT voltage |
| INN | the tap, from the tap gate |
| CLK | high to evaluate, low to reset, VDDIO levels from a control up-shifter |
| BIAS | the tail's 1 uA from the bias generator, into the comparator |
| OUT | the decision at VDD levels, high when INP is above INN, valid while CLK is high |

| Parameter | Meaning | cmp_n | cmp_p |
|---|---|---|---|
| `pair` | the input pair, `PairParams` | nfet 4 x 5/2 a side, 2 rows, 1 dummy | pfet 4 x 12/2 a side, 2 rows, 1 dummy |
| `load_w`, `load_l`, `load_units` | each drain's res_high_po units | 0.69/57, 2 | 0.69/57, 4 |
| `filter_w`, `filter_l`, `filter_fingers` | the gate capacitor on each drain | 10/3, 1 | 10/1.5, 1 |
| `tail_w`, `tail_l`, `tail_fingers` | the tail | 40/4, 2 | 40/2, 2 |
| `reference_w`, `reference_fingers` | the tail's diode on BIAS, at `tail_l` | 4, 1 | 4, 1 |
| `input_w`, `input_l` | the latch's input pair | 4/1 | 4/1 |
| `cross_w`, `cross_l` | the latch's cross-coupled pairs | 2/1 | 2/1 |
| `reset_w`, `reset_l` | the latch's four reset devices | 0.42/8 | 0.42/8 |
| `clock_w`, `clock_l` | the latch's clocked tail, and the PMOS of the clock inverter of `cmp_p` | 2/0.5 | 2/0.5 |
| `inverter_wn` | the NMOS of the clock inverter of `cmp_p`, at `clock_l` | unused | 1 |
| `buffer_wp`, `buffer_lp`, `buffer_wn`, `buffer_ln` | the inverters on VDDIO of `cmp_p` | unused | 0.42/16, 0.42/1 |
| `down_wn`, `down_wp`, `down_l` | the inverters on VDD | 0.42 and 0.84/0.5 | 0.42 and 0.84/0.5 |

`cmp_n` has 36 devices and `cmp_p` 46, every finger and resistor unit its own instance. The gate area of the four comparators' pairs is 272 um2 a side.

## Offset

The offset benches drive each comparator through stand-ins for the source impedances that it sees in use, with its tap gate and with the clock through its up-shifter (*Slew-compensated output driver and layout primitives*, section "References and comparators"). `benches/offset.sp` holds the P, VT and temperature comparators and `benches/offset_n.sp` the N comparator. Each decision is one 20 MHz cycle: the operating point is the reset phase, the clock rises at 1 ns and the latch outputs are read at 25 ns. The first two decisions are the bracket's ends at -50 and +50 mV, and unless both resolve (OA and OB more than VDDIO/2 apart) and in the expected sense the deck prints an error and stops with no figure. Nine steps of bisection follow, so the offset is read to 0.2 mV. Each comparator is bisected at the common mode of its own taps, and offset_mv is the value of largest magnitude with its sign.

The stand-ins come from small-signal runs at tt, 27 C and 3.3 V (`tests/cases/standin_zout.sp` on the bias generator and the chains, 2026-12-21). The sensor side is a resistor and a capacitor to VSS, the tap side the ladder's resistance at the tap, from `REF_LADDER`, into the tap gate. `tests/test_standins.py` holds every value to its run within 2 % (1 % for the taps).

| Input | Resistance | Capacitance |
|---|---|---|
| pout | 54.0 kOhm | 69.7 fF |
| TVout | 35.1 kOhm | 481 fF |
| nout | 1.0 kOhm | 138 fF |
| PTAT voltage | 115.7 kOhm | 15.9 fF |
| VT taps, upper and lower | 8.94 and 9.95 kOhm | |
| P taps | 12.10 and 12.27 kOhm | |
| N taps | 12.49 and 12.46 kOhm | |
| temperature taps | 10.88 and 9.22 kOhm | |

Each tail takes an ideal 1 uA, the bias generator's output at tt. The bias generator itself is left out to keep the deck at 140 instances. Its current moves the preamplifier's gain, and with it only the latch's share of the offset.

The offsets below are from `signoff sim signoff/driver.toml offset` and `signoff sim signoff/driver.toml offset_n` at the five corners, 40 samples each, on the schematics of 6825535 (2026-12-21). Each comparator's own figures are from the values that the bench prints beside offset_mv. The locked rows hold offset_mv to +/- 15 mV at 3 sigma about the mean, and our design target holds each comparator to +/- 8 mV.

| Corner | P: mean, sigma | VT: mean, sigma | temperature: mean, sigma | N: mean, sigma | offset_mv, mean -/+ 3 sigma | offset_n, mean -/+ 3 sigma |
|---|---|---|---|---|---|---|
| tt | 0.13, 2.07 mV | -0.25, 2.41 mV | 0.27, 2.36 mV | -0.53, 1.85 mV | -9.62 to 9.70 mV | -6.08 to 5.02 mV |
| ss | 0.10, 2.01 mV | -0.24, 2.39 mV | 0.21, 2.28 mV | -0.40, 1.84 mV | -9.41 to 9.44 mV | -5.93 to 5.14 mV |
| ff | 0.15, 2.16 mV | -0.23, 2.47 mV | 0.36, 2.54 mV | -0.67, 1.95 mV | -10.01 to 10.23 mV | -6.52 to 5.18 mV |
| sf | 0.13, 2.09 mV | -0.24, 2.43 mV | 0.26, 2.38 mV | -0.48, 1.86 mV | -9.67 to 9.76 mV | -6.05 to 5.09 mV |
| fs | 0.13, 2.05 mV | -0.25, 2.42 mV | 0.28, 2.38 mV | -0.55, 1.88 mV | -9.65 to 9.73 mV | -6.18 to 5.08 mV |

Every comparator's mean +/- 3 sigma lies inside the 8 mV design target at every corner, the temperature comparator at ff (-7.27 to 7.98 mV) and the VT comparator at ff (-7.63 to 7.16 mV) by the least. offset_mv, the largest of three with its sign, spreads wider than any one comparator, and its worst row figure is 10.23 mV at ff against the locked 15 mV. Every sample draws the same mismatch at every corner, so the corners move the figures only through the devices' operating points. Each pair alone is held to Pelgrom below ("Hand checks"): it gives about 1.9 mV of each comparator's 1.8 to 2.5 mV sigma, and the loads, the tail mirror and the latch the rest. With each tail fed 2 uA into one finger (b869f6c) the sigmas were 1.97 to 2.34 mV and the worst row figure 9.37 mV.

## Kickback and the select step

`benches/comparator.sp` runs the four comparators as they are used, on the bias generator, the three chains, the ladder and the tap gates, with the clock and the selects through their up-shifters. Each input carries a zero-volt source in series, set before each transient so that the comparator's input sits 2 mV above a tap while the sensor node keeps its own value and impedance. The deck runs twice from its operating point:

1. With every input 2 mV above its upper tap, one compare. The decision time (resolve_ns) runs from the clock's rise at VDDIO/2 to OUT at VDD/2, the slowest of the four.
2. With every input 2 mV above its lower tap, a compare against the upper taps from 5 ns, all four selects stepping to the lower taps as that clock falls at 30 ns, one settle cycle, and the compare against the lower taps from 105 ns. kickback_mv is the largest distance of any sensor node or tap node (the tap gate's output) from its settled value as the clock starts its second rise (at a tenth of VDDIO), before that compare's own kick.

The bench also reads the comparators' VDDIO current with the clock stopped and the bias and ladder off (idle_na), and the highest voltage on any OUT over both transients (out_peak_v), where each OUT drives a 1.8 V inverter.

`signoff sim signoff/driver.toml comparator` at the 45 points on the schematics of 6825535 (2026-12-21, on 4 cores) gave:

| Figure | Row | At tt, 27 C, 3.3 V | Over the 45 points |
|---|---|---|---|
| resolve_ns | comparator_resolve, at most 20 ns | 3.39 ns | 2.30 to 5.74 ns (ss, 125 C, 2.97 V) |
| kickback_mv | comparator_kickback, at most 2 mV | 4.56 mV | 1.68 to 22.1 mV (ss, 125 C, 3.63 V), missed at 42 points |
| the same for the P, VT and N readings alone | | 0.24, 0.74 and 0.02 mV | at most 0.37, 1.29 and 0.02 mV |
| the same for the tap nodes alone | | 0.48 mV at most | at most 1.63 mV (temperature taps, ss, 125 C, 3.63 V) |
| idle_na | sensing_idle_comparators, at most 20 nA at tt | 0.45 nA | 14.2 nA at sf, 125 C, 3.63 V |
| out_peak_v, the highest voltage on OUT | none | 1.806 V | 1.857 V at most (fs, -40 C, 3.3 V) |

Only the ff points at -40 C meet the 2 mV.

The temperature comparator misses. Its input, the PTAT node, is the bias generator's R2 (115.7 kOhm) with 15.9 fF of its own, and the select step moves the T taps by 250 mV. The step moves the pair's tail, which pulls the PTAT node through the pair's gate, and that node needs far longer than one settle cycle to recover. The attempts, each at tt, 27 C, 3.3 V in runs of the bench and its variants on 2026-12-21 (each figure the node's distance from its settled value at the second compare):

| Attempt | P | VT | temperature | taps | What else it moved |
|---|---|---|---|---|---|
| pairs of 80 and 160 um2 a side, 10 uA tails, select at the clock's next rise (55 ns), 200 kOhm ladder | -5.2 mV | -6.7 mV | -18.6 mV | 22 mV | |
| the same on the 50 kOhm ladder | -4.7 mV | -7.2 mV | -17.9 mV | 3.2 mV | |
| pairs of 40 and 80 um2 a side | -0.9 mV | -3.0 mV | -7.9 mV | 1.1 mV | |
| and the select as the compare's clock falls (30 ns) | -0.3 mV | -1.1 mV | -3.2 mV | 0.3 mV | |
| and the PTAT node at a quarter of its resistance (R2 two strings of two units, four times the loop current) | -0.4 mV | -1.2 mV | -0.4 mV | 0.4 mV | the bias generator's loop settles slower under the added copies: 11.3 mV of PTAT movement after 800 ns (row sensor_settling, 2 mV) |
| the PTAT node at half its resistance instead | -0.2 mV | -0.8 mV | -0.8 mV | 0.5 mV | 2.6 mV of PTAT movement after 800 ns; the temperature comparator decided wrong at 2 mV |
| 20 uA tails, 96 um2 PMOS pairs, with their bulk on VDDIO | -0.3 mV | -0.9 mV | -4.4 mV | 0.7 mV | |
| two settle cycles (select at 55 ns, compare at 155 ns), with the first row's comparators | -0.8 mV | -1.3 mV | -6.1 mV | 0.7 mV | |
| three settle cycles, with the first row's comparators | -0.5 mV | 0.0 mV | -2.0 mV | 0.5 mV | |

With the comparators of b869f6c and two settle cycles (the select at 30 ns and the compare at 155 ns), in runs through our own runner at tt, 27 C, 3.3 V and with the ss models (without their resistor corner) at 125 C, 3.63 V, the PTAT node was 0.8 and 2.4 mV from its settled value, so the temperature comparator would need three.

The committed design keeps the PTAT node as it was, because the one change that meets the row at tt breaks the sensor_settling row, and takes the select step as the compare's clock falls, which the decider's sequencer must do as well. The row comparator_kickback stays in `signoff/pending` with its best figure. What would close it is a PTAT node about four times quicker together with a bias loop that still settles by the compare instant with the added copies, or more settle cycles for the temperature comparator, which is a change to the sequencer of the plan.

The inverters on VDD keep the highest voltage on every OUT under 1.98 V, the specification's stress limit, but not under VDD: out_peak_v is 1.806 V at tt and 1.857 V at most. The overshoot comes from the gate-drain overlap of the inverter on VDD as its input rises at a reset, and it fell from 2.10 V at tt with fast rises to these figures with the slow ones described under "Comparator". As a PMOS-input comparator's OUT rises, it first dips below VSS, because the fast fall of the VDDIO inverter ahead of it couples through the inverter's gate-drain overlap. The 1.8 V inverter on OUT then sees more than 1.98 V, which fails the specification's stress_1v8 row.

## Comparators as used

`tests/test_standin.py` runs the stand-in decks and an as-used deck (`tests/cases/offset_as_used.sp`, the circuit of `benches/comparator.sp`, held to it card for card) in the same five samples at tt, 27 C and 3.3 V (seeds 1 to 5), and holds each comparator's own offset to within 1 mV between the two (*Slew-compensated output driver and layout primitives*, section "References and comparators"). The comparison is made where the as-used deck decides, at the compare against the lower tap one settle cycle after the select step, so the test rewrites the stand-in decks to select the lower tap and bisect about it, with the taps at the as-used deck's values. The as-used deck decides all four comparators at once at s - 1 mV and s + 1 mV, where s is each comparator's stand-in offset in that sample, and twice more to narrow its own bracket.

ngspice draws mismatch in netlist order. Both decks therefore list the comparators and tap gates first and in the same order (P, VT and temperature, then N), and the N comparator's stand-in deck puts the other three comparators and their gates ahead of its own, idle. The test first shows that each preamplifier's offset at its operating point agrees between the decks within 0.01 mV, and only then compares the decisions. The worst difference is 0.006 mV (P, seed 2), and it comes from the tail current: in the test's first runs, with 2 uA bias, the bias generator gave about 1.92 uA there against the stand-in's 2 uA. The N bench as it stands, with its comparator first, draws other values (0.45 mV apart at seed 1), and a test holds that apart as well.

The run below is the test in the CI run of 6825535 (2026-12-21, table written by the test). Offsets are in mV. The as-used bracket is (highest offset decided low, lowest decided high], and the last two columns are each comparator's input and its preamplifier's outputs, referred to its input, as the second compare starts.

| Comparator | Stand-in offsets, seeds 1 to 5 | As used | Input at the compare | Preamplifier at the compare | Held |
|---|---|---|---|---|---|
| P | -1.86, -0.29, +0.88, +2.44, -0.10 | within 0.5 mV above the stand-in's in every sample | +0.38 to +0.47 | -0.28 to -0.35 | yes |
| VT | -0.68, -4.00, -0.49, -1.46, -1.86 | 1 to 3 mV above | -0.02 to +0.05 | -1.36 to -1.49 | no, listed miss |
| temperature | -1.27, +3.03, -4.39, +2.05, -0.10 | 5 to 13 mV above | -4.51 to -5.65 | -7.2 to -8.8 | no, listed miss |
| N | -2.44, -0.68, -2.64, -0.88, -0.68 | 0.5 to 1.0 mV above | -0.19 to -0.25 | -0.50 to -0.58 | yes |

The temperature comparator misses for the reason of the last section: its input is still about 5 mV low at the compare. The VT comparator misses although its input has settled within 0.1 mV, because its preamplifier's outputs have not. They are still recovering from the upper compare and the select step, and they hold the equivalent of 1.4 to 1.5 mV at the input. The comparator bench's kickback_mv reads the input nodes only, so it does not see this, and the VT comparator's 0.74 mV there at tt understates what is left at its decision. The N comparator holds, but with its as-used offset 0.5 to 1.0 mV above the stand-in's in every sample, so its margin is thin.

The test cost 266 CPU-seconds for the five samples in that run: 11 to 16 s to load the as-used deck and its operating points, 5 to 9 s for each stand-in deck, and 22 to 37 s for the as-used transients.

## Hand checks

Two figures of the comparators are compared once with a hand calculation, in `tests/test_comparator_handcalc.py`. The tests read every size from `CMP_N` and `CMP_P`, and each polarity reads at the middle of the taps that it compares against in use (the P taps for cmp_n, the N taps for cmp_p, from `REF_LADDER`). Its five tests passed on 2026-12-21 with `.venv/bin/python -m pytest -q -n 2 tests/test_comparator_handcalc.py` (26 s on two cores).

### Offset of the input pairs

Each comparator's pair is netlisted on its own from its `PairParams` and run in `tests/cases/comparator_pair_n.sp` or `comparator_pair_p.sp`, which work like `benches/pair_mc.sp`. The tail is an ideal 20 uA (the comparator's tail ratio times the bias generator's 1 uA), the loads are equal 100 kOhm resistors, and a gain of 1e4 drives INP until DP equals DN. The PMOS pair has its bulk on its tail, as in cmp_p. Seeds 1 to 40 run at tt with the `tt_mm` section, 27 C and VDDIO = 3.3 V. The estimate is sqrt(2) A_vt / sqrt(W L n) with the kit's A_vt for the device (`offset.kit_avt`), and the test holds it within 30 % of the sample sigma.

| Pair | Common mode | A_vt | Gate area a side | Pelgrom | Monte Carlo mean | Monte Carlo sigma | Pelgrom / sigma |
|---|---|---|---|---|---|---|---|
| cmp_n, NMOS, 4 x 5/2 um | 0.579 VDDIO | 8.2 mV um | 40 um2 | 1.834 mV | 0.09 mV | 1.892 mV | 0.97 |
| cmp_p, PMOS, 4 x 12/2 um | 0.479 VDDIO | 12 mV um | 96 um2 | 1.732 mV | -0.44 mV | 1.850 mV | 0.94 |

The same check applied to a pair with half the fingers must miss, and it does, with estimates of 2.593 and 2.449 mV, 1.37 and 1.32 times the simulated sigmas. Note that `PairParams` cannot put 2 fingers a side in a common centroid, so the half pair enters the estimate by its sizes alone and is not simulated. A factor of sqrt(2) is caught only while the simulated sigma lies below 1.09 times the estimate. The PMOS pair is at 1.07, so its margin is small.

### Resolve time

`tests/cases/comparator_resolve.sp` runs one decision of the comparator at tt, 27 C and 3.3 V, with an ideal clock (0.1 ns edges), the bias generator's 1 uA from an ideal source, INN at the common mode and INP 2 mV above it. The resolve time runs from CLK crossing VDDIO/2 to OA and OB being VDDIO/2 apart.

The estimate is the delay before regeneration plus tau ln((VDDIO/2) / dV0), with tau = C / (gm_n + gm_p). gm and C come from an operating point with the clock high and the inputs equal, where the latch sits in its balanced, unstable state (OA = OB, at 1.457 V in cmp_n and 1.232 V in cmp_p). gm is the sum of the cross-coupled NMOS and PMOS on OA. C is every capacitance on OA (the gate capacitance with both overlaps of the devices driven by OA, and the drain, junction and overlap capacitance of the devices that drive it), with the overlaps between OA and OB counted twice, because the outputs move apart. dV0 is the preamplifier's output difference at 2 mV, from the reset operating point. The delay is read from the run. We take regeneration to start when the outputs have moved off their reset rail by the threshold of the cross-coupled device of the other type (0.943 V in cmp_n and 0.819 V in cmp_p). In cmp_p that delay includes the latch's own clock inverter. The test holds the simulated time within a factor of 1.5 of the estimate.

| Figure | cmp_n | cmp_p |
|---|---|---|
| gm_n + gm_p | 99.9 + 55.0 = 154.8 uS | 86.2 + 48.4 = 134.5 uS |
| C on OA | 16.1 fF | 30.2 fF |
| tau | 0.104 ns | 0.225 ns |
| dV0, preamplifier output at 2 mV | 14.5 mV (gain 7.2) | 20.6 mV (gain 10.3) |
| tau ln((VDDIO/2) / dV0) | 0.493 ns | 0.984 ns |
| delay before regeneration, from the run | 0.047 ns | 1.396 ns |
| estimate | 0.539 ns | 2.380 ns |
| simulated resolve time | 0.796 ns | 2.527 ns |
| simulated / estimate | 1.48 | 1.06 |

These figures are from the comparators of 6825535, printed by the test's own functions on 2026-12-21. In `cmp_p` the 0.42/16 PMOS of the inverter on VDDIO adds its gate to OA, which doubles C and lengthens both the delay and the regeneration against the first sizing (0.963 and 1.542 ns then). The run's own growth time constant between 30 and 300 mV apart is 0.144 ns in `cmp_n` and 0.398 ns in `cmp_p`, 1.4 and 1.8 times the hand tau. The estimate leaves out the cross-coupled devices' drain charge in saturation, which follows their gate, and the common mode, which is still moving while the latch regenerates, away from the balanced point. `cmp_n` is at 1.48 against the bound of 1.5, so a further slowing of its latch would fail the check. Regeneration alone, as if it began at the clock's rise, would be 0.493 and 0.984 ns. The check tells that apart, because the simulated times are more than 1.5 times as long.

## Control up-shifter

`ControlShifterParams` in `tumbleslew/driver/control.py` is the leg shifter (`doc/output_stage.md`, "Level shifter") with two additions. A 1.8 V inverter on VDD makes INB from IN, so the core sends one signal, and a second 5 V inverter on VDDIO drives OUTB from node B, as the leg shifter's own inverter drives OUT from node A. Both sides of the cross-coupled pair then carry the same load. IN high pulls A low, so OUT rises to VDDIO and OUTB falls to VSS. While ENABLE_H is low the hold device keeps B low, so OUT is low and OUTB is at VDDIO whatever IN and VDD do (*Slew-compensated output driver and layout primitives*, section "Operation"). The inner shifter must idle low, and any other `shifter.idle` is refused.

One cell serves every control, and the block that it drives takes whichever output is off at idle.

| Control | Output used | At idle |
|---|---|---|
| comparator clock | OUT | low, clock stopped |
| tap select | OUT to SEL, OUTB to SELB | SEL low, lower tap |
| bias and ladder power-down | OUTB of the enable | high, powered down |
| P and VT chains' RSTB | OUTB of the reset | high, released |
| N chain's RST | OUT of the reset | low, released |

| Port | Function |
|---|---|
| VDD, VDDIO, VSS | supplies |
| IN | control from the core, VDD levels |
| ENABLE_H | VDDIO level, low while VDD is not valid |
| OUT | IN shifted to VDDIO levels |
| OUTB | complement of OUT |

| Parameter | Meaning | Default |
|---|---|---|
| `shifter` | the leg shifter inside, whose `out_wn`, `out_wp` and `out_l` also size the OUTB inverter | `ShifterParams(cross_w=0.8)` |
| `input_wn`, `input_wp`, `input_l` | the input inverter on VDD, 1.8 V devices | 0.42 and 0.84/0.15 |

| Devices | Size | Count |
|---|---|---|
| input inverter (nfet_01v8, pfet_01v8) | 0.42 and 0.84/0.15 | 2 |
| cross-coupled PMOS | 0.8/1 | 2 |
| pull-downs on IN and INB | 4/0.5 | 2 |
| ENABLE_H series devices | 4/0.5 | 2 |
| hold device and ENABLE_H inverter | 1/0.5 | 3 |
| OUT and OUTB inverters | 2 and 4/0.5 | 4 |

The cell is sized for the comparator clock at 20 MHz. One shifter drives the clock inputs of all four comparators (about 16 fF, a 2/0.5 NMOS in each NMOS-input comparator and a 5 V inverter in each PMOS-input one) and their wiring, taken together as 100 fF. The design target is a delay and a 10-90 % edge under 2 ns at ss, 125 C and 2.97 V. With the leg shifter's 0.5/1 cross-coupled PMOS, node A rose too slowly behind the larger output inverter's gate and OUT fell 2.23 ns after IN there. At 0.8 um it falls after 1.77 ns, and the pull-down ratio at fs, -40 C and 3.63 V drops from 5.3 to 3.5 against the least of 2. At 1.5 um the ratio would be 1.89. The leg shifter's 2 and 4/0.5 output inverter already drives 100 fF with edges under 1 ns, and doubling the input inverter gained only 0.04 ns, so both keep their sizes.

The figures below are `tests/cases/ctrl_shift_edges.sp` runs on the netlist of `make netlists` at each point on 2026-12-21. IN is a 20 MHz clock with 0.2 ns edges at VDD = 1.8 V, OUT and OUTB each carry 100 fF, and the third cycle is measured. The ratio comes from a second instance in the same deck, with node A held half-way up, B at VSS and IN at VDD, so the cross-coupled PMOS on A has its whole gate drive against the pull-down. `tests/test_control.py` holds the fs, -40 C, 3.63 V run (ratio at least 2, every delay and edge under 2 ns) and the ss, 125 C, 2.97 V run (every delay and edge under 2 ns).

| Corner | Temperature | VDDIO | Pull-down / PMOS | OUT rise | OUT fall | OUTB rise | OUTB fall | Slowest edge |
|---|---|---|---|---|---|---|---|---|
| fs | -40 C | 3.63 V | 283 / 80.6 uA = 3.51 | 0.47 ns | 1.11 ns | 0.58 ns | 1.02 ns | 0.54 ns |
| sf | -40 C | 3.63 V | 5.54 | 0.43 ns | 1.05 ns | 0.57 ns | 0.93 ns | 0.56 ns |
| ff | -40 C | 3.63 V | 4.52 | 0.41 ns | 0.99 ns | 0.51 ns | 0.91 ns | 0.50 ns |
| tt | 27 C | 3.3 V | 5.56 | 0.51 ns | 1.30 ns | 0.62 ns | 1.22 ns | 0.67 ns |
| ss | -40 C | 2.97 V | 6.67 | 0.54 ns | 1.34 ns | 0.68 ns | 1.23 ns | 0.70 ns |
| fs | 125 C | 2.97 V | 5.29 | 0.62 ns | 1.71 ns | 0.70 ns | 1.67 ns | 0.96 ns |
| ss | 125 C | 2.97 V | 6.65 | 0.67 ns | 1.77 ns | 0.78 ns | 1.71 ns | 1.00 ns |

Delays run from IN crossing VDD/2 to the output crossing VDDIO/2, and the edges are 10-90 % of VDDIO. Each output's fall is its slower delay, because the node that drives it has to be lifted by a cross-coupled PMOS once the other side is pulled down, as in the leg shifter. The clock's high time at VDDIO is therefore 1.1 ns longer than at VDD at ss and 125 C, out of 25 ns. The deck drops ENABLE_H at 162 ns while the clock runs on, and from 170 ns OUT stays under 1.7 mV and OUTB within 5 mV of VDDIO at every point.

With ENABLE_H low at tt, 27 C and VDDIO = 3.3 V, the cell draws 0.026 to 0.031 nA from VDDIO for each of VDD at 0 and 1.8 V with IN at 0 and 1.8 V (`tests/cases/ctrl_shift_op.sp`, held under 1 nA by the test). The case with IN at 1.8 V and VDD at 0 V stands for a core input that outlives its supply. VDD supplies 0.24 nA at most, in the input inverter. Scratch runs of the same deck at 125 C gave 2.8 to 3.4 nA from VDDIO at ff and 5.6 to 6.9 nA at sf. Enabled with VDD at 0 V and IN low, neither pull-down is on, and the operating point at tt left node A between the rails with 2 uA through the OUT inverter. That state lies outside operation, because ENABLE_H is low whenever VDD is not valid.

Our stress scan on each run's raw file (`python -m tumbleslew.sim.stress deck.sp build/netlist/ctrl_shift.spice ctrl_shift_edges.raw` in the run's folder) found at most 1.87 V on a 1.8 V device and 3.99 V on a 5 V device, both at ff, -40 C and 3.63 V. The 1.8 V figure is the input inverter's PMOS, gate to drain, as ENABLE_H falls with IN high. The hold device then pulls B down by the whole VDDIO, which couples INB below VSS through the pull-down's gate-drain capacitance. It stays under the 1.98 V of the specification's stress_1v8 row, which the slew bench will hold.

## Tap gate

`TapGateParams` in `tumbleslew/driver/control.py` is two transmission gates of 5 V devices onto OUT. With SEL high (SELB low) the gate on UPPER conducts, and with SEL low the gate on LOWER conducts. SEL and SELB come from the OUT and OUTB of one control up-shifter. Each NMOS has its bulk on VSS and each PMOS its bulk on VDDIO.

| Port | Function |
|---|---|
| VDDIO, VSS | supplies, and the bulks |
| SEL, SELB | select and its complement, VDDIO levels |
| UPPER, LOWER | the comparator's two taps |
| OUT | to the comparator's tap input |

| Parameter | Meaning | Default |
|---|---|---|
| `nmos_w`, `nmos_l` | each NMOS finger | 2/0.5 |
| `pmos_w`, `pmos_l` | each PMOS finger | 2/0.5 |
| `fingers` | fingers of each device | 1 |

`tests/cases/tap_gate_sweep.sp` sweeps the selected tap from 0.2 to 0.8 of VDDIO in steps of 0.005 of VDDIO, holds OUT 10 mV above it and takes the on-resistance as 10 mV over the current. One instance passes UPPER with its LOWER at 0.2 of VDDIO, and another passes LOWER with its UPPER at 0.8 of VDDIO. The current from each off tap's source is the off side's leakage. The largest on-resistance over the sweep is below, from runs of the deck on 2026-12-21. The two sides are the same devices and give the same figures.

| Corner | Temperature | VDDIO | Largest on-resistance | At (of VDDIO) | Off-side leakage |
|---|---|---|---|---|---|
| ss | -40 C | 2.97 V | 13.6 kOhm | 0.575 | 0.002 nA |
| sf | -40 C | 2.97 V | 9.76 kOhm | 0.635 | 0.002 nA |
| fs | -40 C | 2.97 V | 10.0 kOhm | 0.56 | 0.002 nA |
| tt | 27 C | 3.3 V | 7.18 kOhm | | 0.002 nA |
| ss | 125 C | 2.97 V | 10.8 kOhm | | 0.013 nA |
| ff | 125 C | 3.63 V | 5.80 kOhm | | 0.014 nA |

The gate has no dead zone. At ss, -40 C and 2.97 V it reads 1.36 kOhm at 0.2 of VDDIO, where the NMOS carries it, and 5.42 kOhm at 0.8, where the PMOS does, and it peaks at 13.6 kOhm near the P taps, where both are weakest. The design target is 15 kOhm, the worst that the design review found for this size (*Design review of the architecture plan*, the paragraph after row C2). `tests/test_control.py` holds both sides under it at ss, sf and fs, -40 C and 2.97 V, and holds that a gate of 1.8 um devices, at 15.1 kOhm, misses it. At -40 C and 27 C the leakage is the simulator's gmin (1 pS across the 1.78 V or 1.98 V on the off side), not the devices. The test holds it under 1 nA at ff, 125 C and 3.63 V, where through the ladder's source resistance and the gate, under 30 kOhm together, it would move a tap by under 30 uV.

The two select edges of a shifter are not simultaneous. At each step the output that rises leads the one that falls by 0.5 to 1.0 ns, and in that time both NMOS conduct, so UPPER and LOWER are joined through two gates. The comparator's settle cycle after a select step covers it.
