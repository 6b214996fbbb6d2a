# Comparators

Four clocked comparators hold the sensor readings against the ladder's taps (*Slew-compensated output driver and layout primitives*, section "References and comparators"). Every control that reaches a gate on VDDIO comes from the core on VDD and passes through a control up-shifter, and each comparator's tap comes through a tap gate. Both cells exist as schematics only. `tests/test_control.py` holds the figures below, and its 32 tests passed on 2026-12-21 with `.venv/bin/python -m pytest -q -n 2 tests/test_control.py` (17 s on two cores).

    python -m tumbleslew.netlist ctrl_shift build/netlist/ctrl_shift.spice
    python -m tumbleslew.netlist tap_gate build/netlist/tap_gate.spice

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

The cell is sized for the comparator clock at 20 MHz. Each comparator has its own clock shifter, so one shifter drives one comparator's clock gates (about 50 fF) and their wiring, taken as 100 fF. The design target is a delay and a 10-90 % edge under 2 ns at ss, 125 C and 2.97 V. With the leg shifter's 0.5/1 cross-coupled PMOS, node A rose too slowly behind the larger output inverter's gate and OUT fell 2.23 ns after IN there. At 0.8 um it falls after 1.77 ns, and the pull-down ratio at fs, -40 C and 3.63 V drops from 5.3 to 3.5 against the least of 2. At 1.5 um the ratio would be 1.89. The leg shifter's 2 and 4/0.5 output inverter already drives 100 fF with edges under 1 ns, and doubling the input inverter gained only 0.04 ns, so both keep their sizes.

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
