# Output stage and level shifter

The pad is driven by three switched pull-up legs (P1a to P1c) and three switched pull-down legs (N1a to N1c), beside an always-on base leg of each polarity, all of 5 V devices at L = 0.5 um (*Slew-compensated output driver and layout primitives*, section "Output stage, pre-driver and level shifters"). Each leg's gate is driven to the full VDDIO by a level shifter from the VDD domain and a VDDIO inverter. The stage and the shifter exist as schematics. The pre-driver with its break-before-make, the code sweep and the power-up bench are not built yet, so nothing here is held by signoff.

    python -m tumbleslew.netlist out_stage build/netlist/out_stage.spice
    python -m tumbleslew.netlist level_shift build/netlist/level_shift.spice

## Output stage (`out_stage`)

`OutputStageParams` in `tumbleslew/driver/output.py` holds two finger arrays of the library, one for each side, so the legs of a side share one centroid (the NMOS finger array is the same primitive on nfet_g5v0d10v5). Every finger is its own instance. The leg sizes are a starting point for the code study, which will set them: the base leg alone gives about the plan's least enabled width and all legs together its largest.

| Parameter | Meaning | Default | Legal values |
|---|---|---|---|
| `pull_up` | finger array of the pull-up legs: a, b, c, then the base | pfet_g5v0d10v5, 4/0.5 fingers, weights 2, 4, 6, 8 | a PMOS `FingerArray` with one leg a gate |
| `pull_down` | the same for the pull-down legs | nfet_g5v0d10v5, 1.75/0.5 fingers, weights 2, 4, 6, 8 | an NMOS `FingerArray` with one leg a gate |
| `base` | whether the arrays' last leg is an always-on base leg | true | true or false |

| Leg | Pull-up width | Pull-down width |
|---|---|---|
| a | 16 um | 7 um |
| b | 32 um | 14 um |
| c | 48 um | 21 um |
| base | 64 um | 28 um |
| all | 160 um | 70 um |

| Port | Function |
|---|---|
| VDDIO, VSS | supplies, and the bulks of each side |
| PAD | every leg's drain |
| PGa, PGb, PGc, PG0 | pull-up leg gates (PG0 for the base leg) |
| NGa, NGb, NGc, NG0 | pull-down leg gates (NG0 for the base leg) |

## Level shifter (`level_shift`)

`ShifterParams` in `tumbleslew/driver/shifters.py` is a cross-coupled pair of 5 V PMOS on VDDIO with a 5 V NMOS pull-down on each side, driven by IN and INB from the VDD domain, and an inverter on VDDIO that drives OUT. IN high pulls node A low, and OUT rises to VDDIO. Each pull-down reaches VSS through a second NMOS whose gate is ENABLE_H. With ENABLE_H low, both are off and a small NMOS on the inverse of ENABLE_H pulls one side of the pair down, so OUT sits at the cell's idle level (`idle`) whatever IN, INB and VDD do. The idle level is chosen for what the cell drives, so that its leg is off through the gate buffer after it (behind one inverting buffer, low for a P leg and high for an N leg), and the same cell serves the controls of the sensing.

| Parameter | Meaning | Default |
|---|---|---|
| `idle` | OUT while ENABLE_H is low | low |
| `pull_w`, `pull_l`, `pull_fingers` | each pull-down, gate on IN or INB | 4/0.5, 1 finger |
| `enable_w`, `enable_l`, `enable_fingers` | the ENABLE_H device under each pull-down | 4/0.5, 1 finger |
| `cross_w`, `cross_l` | each cross-coupled PMOS | 0.5/1 |
| `hold_w`, `hold_l` | the hold device and the ENABLE_H inverter | 1/0.5 |
| `out_wn`, `out_wp`, `out_l` | the output inverter | 2 and 4/0.5 |

| Port | Function |
|---|---|
| VDDIO, VSS | supplies |
| IN, INB | input and its inverse, on VDD levels |
| ENABLE_H | VDDIO level, low while VDD is not valid |
| OUT | shifted output, VDDIO levels |

The pull-down has least overdrive at fs, -40 C and VDDIO = 3.63 V, where the fast PMOS sees the whole supply and the slow NMOS only VDD. There, with node A held half-way up and B at VSS, the pull-down sinks 283 uA against 53 uA in the PMOS, a ratio of 5.3 against the 2 that the plan asks for (`tests/test_shifters.py`, 2026-12-21). At tt, 27 C and 3.3 V a shifter draws about 0.02 nA from VDDIO with ENABLE_H low, with IN and INB at any levels (`tests/cases/shifter_op.sp`).

Into 20 fF, OUT rises 0.22 to 0.32 ns after IN and falls 0.74 to 1.58 ns after it at the seven points below. The fall is the slower edge because the weak PMOS has to lift node A once the other side is pulled down. These are `tests/cases/shifter_edges.sp` runs at each point on 2026-12-21 (the test holds the fs, -40 C, 3.63 V one).

| Corner | Temperature | VDDIO | Rise | Fall |
|---|---|---|---|---|
| fs | -40 C | 3.63 V | 0.26 ns | 0.84 ns |
| sf | -40 C | 3.63 V | 0.22 ns | 0.80 ns |
| ff | -40 C | 3.63 V | 0.22 ns | 0.74 ns |
| tt | 27 C | 3.3 V | 0.26 ns | 1.05 ns |
| ss | -40 C | 2.97 V | 0.26 ns | 1.15 ns |
| fs | 125 C | 2.97 V | 0.31 ns | 1.44 ns |
| ss | 125 C | 2.97 V | 0.32 ns | 1.58 ns |

Not done yet: the hand calculation of the pull-down to PMOS ratio from the kit's card, the shifter's crossings through `make crossings`, and a bench of the shifter in signoff.

## Measurements for the code sweep

Two tools of ours will read the code sweep's raw waveforms. `tumbleslew/sim/slewfit.py` fits a least-squares line to the 20-80 % band of one edge of a node and fails on a window that holds no edge, two edges, an edge of the other direction, too few samples in the band, or a missing or garbled raw file (`python -m tumbleslew.sim.slewfit RAW pad rise --high 3.3 --start 10e-9 --stop 40e-9`). Its check against a bench's printed slews comes with the code sweep. `tumbleslew/sim/stress.py` finds every kit MOS device in a deck and its cell netlists, reads each device's four terminal nodes in the raw file, and prints the largest voltage across any pair, as `stress_1v8_v` for 1.8 V devices and `stress_5v_v` for 5 V devices, with the device, the pair and the time (`python -m tumbleslew.sim.stress DECK CELLS... RAW`). It reads only the time points that the raw file holds, and follows no `.include`, so every cell netlist must be listed.
