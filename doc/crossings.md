# Crossing runs

The lock's corners pair each process with one temperature and supply (ss hot at 2.97 V, ff cold at 3.63 V, the rest at 27 C and 3.3 V). A block can fail where a process meets the other extreme, so each bench also runs once, outside CI, at the crossings: ss at -40 C and 2.97 V, ff at 125 C and 2.97 V, and sf and fs at -40 C and at 125 C, both at 3.3 V (*Slew-compensated output driver and layout primitives*, section "Verification"). The runs use `signoff sim` on the extracted cells, so the ss and ff points keep the high and low parasitics of the lock's ss_hot and ff_cold corners. The statuses below are signoff's own.

    make crossings

runs every bench of `signoff/primitives.toml` at the six points with `python -m tumbleslew.sim.crossings` and writes `doc/crossings.csv` (generated, with every figure that each bench printed). The run below was made on 2026-12-21, in 72 s on 4 cores, on the layouts and benches of release 1.

## Primitives

| Crossing | pair offset, mean +/- 3 sigma (mV) | mirror error (%) | legs error (%) | follower out (V) | follower headroom (V) |
|---|---|---|---|---|---|
| ss, -40 C, 2.97 V | -4.05 | 0.0150 | 0.236 | 2.563 | 0.407 |
| ff, 125 C, 2.97 V | -4.09 | 0.0108 | 0.245 | 1.890 | 1.081 |
| sf, -40 C, 3.3 V | -4.05 | 0.0226 | 0.290 | 2.657 | 0.643 |
| sf, 125 C, 3.3 V | -4.09 | 0.0111 | 0.235 | 2.149 | 1.151 |
| fs, -40 C, 3.3 V | -4.05 | 0.0228 | 0.361 | 2.317 | 0.983 |
| fs, 125 C, 3.3 V | -4.09 | 0.0118 | 0.272 | 1.808 | 1.492 |

Every row was met at every crossing (the pair's 15 mV, the mirror's 2 % and the legs' 1 %), and the follower's output has no limit. No case was mended, and none was added to `signoff/pending`.

The pair's offset hardly moves with the crossing, because each of its 40 samples draws the same mismatch at every corner and the offset is set by the threshold mismatch, which the process corner shifts in common. Its 3 sigma is 3.8 mV (1.27 mV a sigma).

The mirror's worst crossing is the cold one at 3.3 V (0.023 %), still under the ff_cold corner's 0.033 % at 3.63 V.

The legs' error is set by the voltage drops along the buses, which grow with the current, so the cold crossings are the worst (0.36 % at fs, -40 C). The lock's ff_cold corner (0.40 %) is worse still.

The follower chain is closest to VDDIO at ss, -40 C and 2.97 V, with 0.41 V of headroom. There the second current source has left saturation and runs 6.5 % below the 1 uA bias (an operating-point run of the schematic), but the output settles. The sensor chains of the driver will need 0.3 V from both rails at every crossing, so the P sensor's sizing in the sense study starts from this margin. The output spans 1.81 V (fs, 125 C) to 2.66 V (sf, -40 C), which is the temperature and process spread that the driver's temperature reading has to take apart.

## Driver blocks: resistor crossings

The driver's lock runs the bias generator, the reference ladder and the sensor chains at every temperature (-40, 27, 125 C) and VDDIO (2.97, 3.3, 3.63 V) of the grid at each of its five corners, so ss at -40 C and 2.97 V, ff at 125 C and 2.97 V and sf and fs at both temperature extremes are already in `signoff run signoff/driver.toml`. The lock pairs ss with high resistance and ff with low and leaves tt, sf and fs at the nominal resistor. A resistor corner moves the bias current and the switch's share of the ladder by itself, so the three benches also ran with tt, sf and fs at both resistor corners, ss with low and ff with high resistance, at the same 9 points each:

    python -m tumbleslew.sim.crossings signoff/driver.toml bias_sensors ladder --resistors --supply vddio --csv doc/crossings_driver.csv -j 2

(the second line of `make crossings`). The tool writes a configuration under `build/crossings/` that includes `signoff/driver.toml` and adds each pairing as a corner named like tt_rhigh, copied from its process's corner of the lock with res and cap changed, and runs `signoff sim` on the schematics. `doc/crossings_driver.csv` (generated) holds every figure. The run below was made on 2026-12-21, with the bias generator's new start-up and the sense study's taps, in 11.6 minutes on 2 cores. It ran the bias and sensors benches as two decks, before they became `bias_sensors`; the one deck gives the same figures at the lock's 45 points (`tests/test_bias_sensors.py`), and the crossings were not run again with it.

| Pairing | start_ratio, least | PTAT voltage (V) | BIASN1 (uA) | After an enable, 1 us | Ladder tap error (mV) | Powered-down current (nA) |
|---|---|---|---|---|---|---|
| tt, resistors high | 1.0000 | 0.7035 to 1.2066 | 2.75 to 4.32 | 0.9995 to 0.9997 | -0.170 to +0.276 | 0.152 to 6.273 |
| tt, resistors low | 1.0000 | 0.7018 to 1.2097 | 3.66 to 5.77 | 0.9997 to 0.9998 | -0.444 to +0.075 | 0.152 to 6.273 |
| sf, resistors high | 1.0000 | 0.7034 to 1.2063 | 2.75 to 4.32 | 0.9995 to 0.9997 | -0.212 to +0.251 | 0.155 to 13.661 |
| sf, resistors low | 1.0000 | 0.7017 to 1.2087 | 3.66 to 5.77 | 0.9997 to 0.9998 | -0.499 to -0.071 | 0.155 to 13.661 |
| fs, resistors high | 1.0000 | 0.7036 to 1.2075 | 2.75 to 4.32 | 0.9995 to 0.9997 | -0.133 to +0.299 | 0.150 to 5.044 |
| fs, resistors low | 1.0000 | 0.7019 to 1.2111 | 3.66 to 5.78 | 0.9998 to 0.9998 | -0.393 to +0.099 | 0.150 to 5.044 |
| ss, resistors low | 1.0000 | 0.7013 to 1.2093 | 3.71 to 5.86 | 0.9997 to 0.9998 | -0.516 to -0.076 | 0.151 to 5.386 |
| ff, resistors high | 1.0000 | 0.7043 to 1.2078 | 2.71 to 4.25 | 0.9995 to 0.9996 | -0.119 to +0.310 | 0.154 to 8.160 |

| Pairing | margin_v, least (V) | settle_mv, largest | Chains powered down (nA) |
|---|---|---|---|
| tt, resistors high | 0.445 (-40 C, 2.97 V) | 1.233 (125 C, 2.97 V) | 0.95 to 5.07 |
| tt, resistors low | 0.430 (-40 C, 2.97 V) | 0.445 (125 C, 2.97 V) | 0.95 to 5.07 |
| sf, resistors high | 0.326 (-40 C, 2.97 V) | 1.244 (125 C, 2.97 V) | 0.95 to 14.21 |
| sf, resistors low | 0.312 (-40 C, 2.97 V) | 0.481 (125 C, 2.97 V) | 0.95 to 14.21 |
| fs, resistors high | 0.564 (-40 C, 2.97 V) | 1.207 (125 C, 2.97 V) | 0.95 to 3.44 |
| fs, resistors low | 0.550 (-40 C, 2.97 V) | 0.411 (125 C, 2.97 V) | 0.95 to 3.44 |
| ss, resistors low | 0.370 (-40 C, 2.97 V) | 0.619 (125 C, 2.97 V) | 0.94 to 3.59 |
| ff, resistors high | 0.505 (-40 C, 2.97 V) | 1.075 (125 C, 2.97 V) | 0.97 to 8.48 |

Every row of ours was met at every one of the 216 points (`bias_start` 0.95, `ptat_low` 0.55 V, `ptat_high` 1.30 V, `ladder_tap_error` 2 mV, `sensor_headroom` 0.3 V, `sensor_settling` 2 mV), and the powered-down currents, which the rows hold at tt and 27 C only, stayed under their 20 nA at every point too. No case was mended or added to `signoff/pending` in this run. An earlier run of the bias generator without the feet under R1 and R2 had drawn up to 30.9 nA powered down at 125 C, which is why they were added (`doc/bias_ladder.md`).

The PTAT voltage of one process moves by at most 3.6 mV between its two resistor corners (fs, 125 C), since it depends on the ratio R2/R1 and not on the sheet resistance. The bias currents move with 1/R1, from 2.71 uA (ff, resistors high, -40 C) to 5.86 uA (ss, resistors low, 125 C) on BIASN1. With the start-up's pull-down on the mirror gate the current is within 2.2 % of its final value 0.5 us after an enable and within 0.05 % after 1 us at every pairing (the earlier run was up to 3 % off after 1 us, ff with resistors high). The ladder's tap error grows toward the low resistor corner, where the switch's resistance is a larger share of the string, and stays under 0.52 mV. The sensor chains' tightest headroom is TVout at -40 C and 2.97 V, 0.312 V with sf and resistors low, and their slowest settling is the PTAT voltage at 125 C and 2.97 V with resistors high, 1.24 mV.

## Output stage and pre-driver

The code sweep and the power-up bench ran once at the six crossings on the schematics (the third line of `make crossings`):

    python -m tumbleslew.sim.crossings signoff/driver.toml code_sweep power_up --supply vddio --csv doc/crossings_output.csv -j 2

In the driver's configuration the lock's slow and fast corners are named ss and ff, with the same resistor and parasitic pairing as the primitives' ss_hot and ff_cold. `doc/crossings_output.csv` (generated) holds the rows, and the slews and stress below come from each run's own log in `build/crossings/`. The run was made on 2026-12-21 at the code study's legs, in 40 s on 6 cores.

| Crossing | Slowest and fastest slew (V/ns) | Longest delay | Least gap | 1.8 V stress | Power-up current |
|---|---|---|---|---|---|
| ss, -40 C, 2.97 V | 0.404 to 0.792 | 9.23 ns | 2.57 ns | 1.91 V | 0.00093 uA |
| ff, 125 C, 2.97 V | 0.360 to 0.646 | 9.18 ns | 2.07 ns | 1.89 V | 0.029 uA |
| sf, -40 C, 3.3 V | 0.511 to 1.073 | 7.59 ns | 2.02 ns | 1.93 V | 0.0013 uA |
| sf, 125 C, 3.3 V | 0.387 to 0.765 | 9.32 ns | 2.16 ns | 1.91 V | 0.059 uA |
| fs, -40 C, 3.3 V | 0.561 to 0.987 | 7.77 ns | 2.04 ns | 1.91 V | 0.00099 uA |
| fs, 125 C, 3.3 V | 0.397 to 0.739 | 9.95 ns | 2.30 ns | 1.89 V | 0.0086 uA |

Both rows of the code sweep (bbm_gap, at least 0.1 ns, and code_order) and the power-up row (1 uA) were met at every crossing. The slew spread over the codes is the code study's input, not a row here. The 1.8 V stress stays at 1.93 V or under, against the 1.98 V of the locked stress_1v8 row, which the slew bench will hold (`doc/output_stage.md` gives how the pre-driver was mended for it).

## Comparators

The comparator bench runs at the 45 points in CI, so its crossings are the resistor pairings that the lock leaves out (the fourth line of `make crossings`):

    python -m tumbleslew.sim.crossings signoff/driver.toml comparator --resistors --supply vddio --csv doc/crossings_comparators.csv -j 2

The run was made on 2026-12-21 on the schematics of b869f6c, in 20.7 minutes on 2 cores, over each process's other resistor corners at the nine temperatures and supplies (72 runs, `doc/crossings_comparators.csv`, generated). In that version of the bench the disturbance was read as the second compare's clock crossed VDDIO/2, which takes in the start of that compare's own kick, and the bench now reads it as the clock starts to rise. The slowest decision at 2 mV is 6.08 ns (ss, resistors low, 125 C, 2.97 V), against the 20 ns of row comparator_resolve, and the comparators' idle current is 0.63 nA or less at 27 C (13.7 nA at sf, resistors high, 125 C, 3.63 V, where no row holds it). The disturbance at the next compare misses its 2 mV at every pairing, up to 29.5 mV at ff with resistors high, 125 C, 3.63 V. It is the temperature comparator's PTAT node each time, as in the 45-point run (`doc/comparators.md`, "Kickback and the select step"), and no case was mended.
