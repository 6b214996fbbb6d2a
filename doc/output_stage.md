# Output stage, pre-driver and level shifter

The pad is driven by three switched pull-up legs (P1a to P1c) and three switched pull-down legs (N1a to N1c), beside an always-on base leg of each polarity, all of 5 V devices at L = 0.5 um (*Slew-compensated output driver and layout primitives*, section "Output stage, pre-driver and level shifters"). The pre-driver makes each leg's enable from DOUT and its code bit on VDD, with break-before-make over all legs together, and a level shifter and a VDDIO inverter drive each leg's gate over the whole VDDIO. The stage, the pre-driver and the shifter exist as schematics. Signoff runs two benches on them, `code_sweep` at the five corners (27 C, 3.3 V) and `power_up` at the 45 points, with four rows of our own.

    python -m tumbleslew.netlist out_stage build/netlist/out_stage.spice
    python -m tumbleslew.netlist pre_driver build/netlist/pre_driver.spice
    python -m tumbleslew.netlist level_shift build/netlist/level_shift.spice

## Output stage (`out_stage`)

`OutputStageParams` in `tumbleslew/driver/output.py` holds two finger arrays of the library, one for each side, so the legs of a side share one centroid (the NMOS finger array is the same primitive on nfet_g5v0d10v5). Every finger is its own instance. The leg sizes are the code study's (`doc/code_study.md`). The switched legs are binary, so the code is also the drive order. The code study started from binary legs of 16, 32 and 64 um beside a base of 64 um up (7, 14, 28 and 28 um down).

| Parameter | Meaning | Default | Legal values |
|---|---|---|---|
| `pull_up` | finger array of the pull-up legs: a, b, c, then the base | pfet_g5v0d10v5, 4/0.5 fingers, weights 1, 2, 4, 10 | a PMOS `FingerArray` with one leg a gate |
| `pull_down` | the same for the pull-down legs | nfet_g5v0d10v5, 1.75/0.5 fingers, weights 1, 2, 4, 10 | an NMOS `FingerArray` with one leg a gate |
| `base` | whether the arrays' last leg is an always-on base leg | true | true or false |

| Leg | Pull-up width | Pull-down width |
|---|---|---|
| a | 8 um | 3.5 um |
| b | 16 um | 7 um |
| c | 32 um | 14 um |
| base | 80 um | 35 um |
| all | 136 um | 59.5 um |

| Port | Function |
|---|---|
| VDDIO, VSS | supplies, and the bulks of each side |
| PAD | every leg's drain |
| PGa, PGb, PGc, PG0 | pull-up leg gates (PG0 for the base leg) |
| NGa, NGb, NGc, NG0 | pull-down leg gates (NG0 for the base leg) |

## Pre-driver (`pre_driver`)

`PreDriverParams` in `tumbleslew/driver/predriver.py` holds the logic on VDD in 1.8 V devices (nfet_01v8, pfet_01v8) and everything on VDDIO in 5 V devices. UP lets the pull-up legs on and DN the pull-down legs, and each waits for the other side. UP is DOUT and NOFF, where NOFF says that every pull-down gate is low. DN is the inverse of DOUT and POFF, where POFF says that every pull-up gate is high. Both are read back from the leg gates themselves through a NOR (pull-down gates) or NAND (pull-up gates) of 5 V devices on VDDIO and a 5 V inverter on VDD, so the gap holds whatever the corner does to the shifters and buffers. A leg's enable is UP or DN with its code bit (UP or DN alone for the base leg). It goes through a level shifter, and a VDDIO inverter drives the leg's gate, so both sides end in one inversion. A pull-down's shifter takes its enable inverted and idles high, so its gate idles low, and a pull-up's shifter idles low, so its gate idles at VDDIO.

The inverters that shift the read-back down to VDD see the whole VDDIO swing on their gates. Through their own gate-drain capacitance that threw NANY to 2.03 V and -0.39 V at tt, and 2.2 V stood across a 1.8 V device downstream. Each of their outputs, NOFF after them, and UP and DN, whose edges reached the next gates as fast, therefore carry the gate of a 1.8 V NMOS of 4/2 as a capacitor. An edge that reaches a NAND while both its NMOS are off couples the node between them below VSS (-0.28 V as DOUT fell), so that node carries a 0.42/1 gate as well. The read-back is slower for it, and the gaps are wider.

| Parameter | Meaning | Default |
|---|---|---|
| `base` | drive a base leg (PG0, NG0) from UP and DN alone | true |
| `logic_wn`, `logic_wp`, `logic_l` | gates on VDD, 1.8 V devices | 0.42 and 0.84/0.15 |
| `feedback_wn`, `feedback_wp`, `feedback_l` | the read-back NOR, NAND and down-shifting inverters, 5 V devices | 1 and 2/0.5 |
| `buffer_wn`, `buffer_wp`, `buffer_l` | the VDDIO inverter on each leg gate | 4 and 8/0.5 |
| `cap_w`, `cap_l` | the gate capacitor on NANY, NOFF, POFF, UP and DN | 4/2 |
| `inner_w`, `inner_l` | the gate capacitor inside each NAND's NMOS stack | 0.42/1 |
| `shifter` | the level shifter of every leg | `ShifterParams()` |

| Port | Function |
|---|---|
| VDD, VDDIO, VSS | supplies |
| DOUT | data, VDD levels |
| PCODE1 to PCODE3, NCODE1 to NCODE3 | code bits of legs a, b and c, VDD levels |
| ENABLE_H | VDDIO level, low while VDD is not valid, with edges of 5 ns or slower, because a faster fall with DOUT high at VDDIO = 3.63 V puts more than 1.98 V across a 1.8 V device of the pre-driver |
| PGa to PG0, NGa to NG0 | leg gates, to `out_stage` |

## Code sweep

`benches/code_sweep.sp` drives the pre-driver and the stage into 20 pF. It sets code k (0 to 7) on both PCODE and NCODE from k x 100 ns, while the pad is low, and DOUT rises 10 ns later and falls at 60 ns, so every code gives one rise and one fall. DOUT and the code bits come from VDD-level sources behind 1 kOhm. For each code it prints the 20-80 % rise and fall slew, the 50 % delay from DOUT, and the break-before-make gap of each edge, taken from the last gate of one side off (a pull-up gate above VDDIO - 0.5 V, a pull-down gate under 0.5 V) to the first of the other side on. It then prints the slowest and fastest slew, the longest delay, the least gap (`bbm_gap_ns`, our row bbm_gap, at least 0.1 ns) and `code_order` (our row code_order, 1 when both edges get faster with every step of the code), and last `p1b_share`, described below. Its post step runs our stress scan on the run's raw file and prints `stress_1v8_v` and `stress_5v_v`. Signoff runs it at the five corners, 27 C and 3.3 V, and the code study runs the same bench over the whole grid.

| Corner | Rise, code 0 to 7 | Fall, code 0 to 7 | Longest delay | Least gap | 1.8 V stress | 5 V stress |
|---|---|---|---|---|---|---|
| tt | 0.477 to 0.809 V/ns | 0.523 to 0.887 V/ns | 8.40 ns | 2.08 ns | 1.93 V | 3.89 V |
| ss | 0.444 to 0.754 V/ns | 0.489 to 0.829 V/ns | 9.44 ns | 2.49 ns | 1.93 V | 3.90 V |
| ff | 0.511 to 0.867 V/ns | 0.559 to 0.947 V/ns | 7.53 ns | 1.80 ns | 1.90 V | 3.84 V |
| sf | 0.447 to 0.758 V/ns | 0.555 to 0.942 V/ns | 8.19 ns | 2.05 ns | 1.93 V | 4.09 V |
| fs | 0.507 to 0.860 V/ns | 0.491 to 0.833 V/ns | 8.61 ns | 2.13 ns | 1.92 V | 4.09 V |

![code sweep](img/code_sweep.png)

The plot and `doc/code_sweep.csv` (both generated) hold every code's slews, written by `make code-plot` (`python -m tumbleslew.driver.code_plot`), which runs the same `signoff sim` at the five corners. These are `signoff sim signoff/driver.toml code_sweep` on 2026-12-21 at the code study's legs, with both rows met at every corner. Every code is faster than the one below it on both edges. The slowest edge of each corner is the base leg alone, and the table of the code study (`doc/code_study.md`) places the codes over the grid. The longest delay is always a fall of a weak code, where the pad itself takes most of it, and it exceeds the 5 ns of the specification's delay row (a stretch row, held by the slew bench).

The stress scan finds at most 1.93 V on a 1.8 V device, under the 1.98 V of the specification's stress_1v8 row (held by the slew bench, not built yet). Before the gate capacitors on the read-back and on UP and DN it found 2.07 to 2.10 V, the first time on a NAND's inner node as DOUT fell. The 5 V figure, 4.1 V at most, is an inner node of the read-back NOR and stays under the 5.5 V rating. The delays grew by about 1 ns with the capacitors. Every corner's longest delay stays over the 5 ns of the stretch row, and the code study chose the legs for slew alone.

Two hand checks stand beside the bench. With every leg on at tt, 27 C and 3.3 V, 20 pF over the legs' current from the kit's cards, taken across the 20-80 % band, gives 0.792 V/ns for the rise against 0.809 V/ns simulated and 1.010 V/ns for the fall against 0.887 V/ns (`tests/test_output_stage.py`, which holds both within 25 %). The least-squares fit of our slew fit to the raw waveform agrees with the bench's printed slew within 2 % for the code 0 and code 7 edges of both directions in the same test (1.0 to 1.9 %). At the first legs of the code study, whose pull-up was wider, the rises did not (2.6 and 3.0 %), because the pull-up legs leave saturation as the pad rises and a rise bends in its band. The bench's slew is the specification's 20-80 % definition, and a line through the band can differ from it by a few percent.

## P1b's share

The specification plants a fault that halves P1b in both views. At the code study's legs no row on the slew of one grid point can see it (`doc/code_study.md`, "The P1b point"), so the code sweep also prints `p1b_share`, the rise slew of code 2 (P1b with the base leg) over that of code 0 (the base leg alone). Both codes are forced, so sensing cannot change the figure, and extraction slows both edges alike, so its slowing cancels in the ratio. Our row p1b_share holds it to at least 1.15 at tt, 27 C and 3.3 V, halfway between the drawn legs and P1b at half width.

| Pull-up legs | rise_slew_0 | rise_slew_2 | p1b_share |
|---|---|---|---|
| drawn, P1b 16 um beside the base's 80 um | 0.4767 V/ns | 0.5719 V/ns | 1.1997 |
| every P1b finger at 2 um, P1b 8 um | 0.4768 V/ns | 0.5234 V/ns | 1.0977 |

Both are `taskset -c 2-3 signoff sim signoff/driver.toml code_sweep --corner tt` on `chip`, 2026-12-21, the second on a copy of the project with `tests/faults/p1b_half_width.patch` applied and the netlists rebuilt. One run took 25 s. With P1b at half width, codes 1 and 2 drive within 0.2 % of each other, so code_order fails as well, but by a tie that extraction could turn either way.

The fault is planted as `p1b_half_width` in `signoff/driver.toml`. Its patch halves every P1b finger in the stage's generator, `make netlists` rebuilds the schematics, and signoff's faults check must see p1b_share/schematic fail. While the stage has only its schematic, the patch reaches the netlist alone. The fault that draws P1b at half width in the layout only, for lvs to catch, comes with the stage's layout.

Every pull-up finger is the same 4/0.5 device, so the share is expected to be the ratio of the widths, (16 + 80) / 80 = 1.20, or 88 / 80 = 1.10 at half width. `tests/test_output_stage.py` reads the widths of the PGb and PG0 legs from the netlist of its tt sweep and holds the simulated share within 0.02 of their ratio, a fifth of the step to the half-width value. It gives 1.1997 against 1.200. On the faulty copy the sweep gave 1.0977 against 1.100. That is a little further off, and there codes 1 and 2, each 8 um beside the base, differ by 0.2 %, so the 2 um fingers carry slightly less current for their width than the 4 um ones. The width reader fails on a netlist that lacks either leg.

## Power-up

`benches/power_up.sp` holds ENABLE_H low throughout. VDDIO rises in 1 us with VDD at 0 V and is read 0.4 us later, then VDD rises to 1.8 V and falls back to 0 V while VDDIO stays, and VDDIO is read again 0.4 us after VDD is gone. DOUT and the code bits follow VDD, so every leg is asked on as VDD falls. It prints the larger reading as `vddio_ua` (row power_up_current, at most 1 uA, at the 45 points). In `signoff sim signoff/driver.toml power_up` on 2026-12-21, at the code study's legs, the current was 0.001 to 0.064 uA, the largest at sf, 125 C, 3.63 V, and the pad never rose above 15 mV, so no leg turned on. With ENABLE_H tied high instead (a scratch run at tt), the same ramp left the shifters to chance and the pad went to VDDIO, which is what the hold is for. Both reads come after the ramps, so a current that flowed only while VDDIO or VDD moved would be missed. For that the bench also prints the stage's own supply current over the whole run, `stage_peak_ua`, which is 0.9 to 5.1 uA over the 45 points (the charging of the legs' junctions as VDDIO rises), where a P and an N leg on together would draw milliamperes. No row holds it yet. The bench's post step runs our stress scan on its raw file as well: no 1.8 V device saw more than 1.804 V and no 5 V device more than 3.70 V at any of the 45 points.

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

`tests/test_shifter_handcalc.py` works the same bias point out from the kit's fs cards, with the corner's threshold shift, temperature terms, mobility degradation, velocity saturation and series resistance: 256 uA and 53 uA, a ratio of 4.8 against the simulated 5.3, within its 25 %. The shifter has no signoff bench of its own; the code sweep and the power-up bench run it inside the pre-driver.

## Slew fit and stress scan

`tumbleslew/sim/slewfit.py` fits a least-squares line to the 20-80 % band of one edge of a node in a raw file. It fails on a window that holds no edge, two edges, an edge of the other direction or too few samples in the band, and on a missing or garbled raw file (`python -m tumbleslew.sim.slewfit RAW pad rise --high 3.3 --start 0 --stop 50e-9`). `tumbleslew/sim/stress.py` finds every kit MOS device in a deck and its cell netlists, reads each device's four terminal nodes in the raw file, and prints the largest voltage across any pair, as `stress_1v8_v` for 1.8 V devices and `stress_5v_v` for 5 V devices, with the device, the pair and the time (`python -m tumbleslew.sim.stress DECK CELLS... RAW`). It reads only the time points that the raw file holds and follows no `.include`, so every cell netlist must be listed.

## Not done yet

The code sweep over the 45 points (the code study's), a row on the stage's supply current during the ramps, a bench of the shifter on its own in signoff, and the layouts.
