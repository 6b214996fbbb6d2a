# tumbleslew

A library of analog layout primitives for the SKY130 PDK, and the slew-compensated 3.3 V output driver built from it. Each primitive is drawn from one parameter set into two views, an Hdl21 schematic and a Magic layout, and signed off on its own.

## Commands

On a fresh machine, from the repository's root:

    make signoff    # sets up .venv, builds every netlist and layout into build/, and signs off the library and the driver's blocks
    make test       # sets up .venv, builds every view, and runs the tests, one pytest-xdist worker a core

`make signoff` runs our guard ring check (`make ring-check`), then `signoff run signoff/primitives.toml` and `signoff run signoff/driver.toml`. The project needs these tools on PATH, as the `chip` machine has them: `signoff` (the sign-off command), `magic` 8.3, `netgen`, `ngspice` 45, and `python3` 3.11 with `venv`. `PDK_ROOT` must hold sky130A. A configuration is signed off only when the last line that `signoff` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that what failed is all listed in `signoff/pending`, with the reason for each row. The driver's configuration stays open until the driver is built, and CI fails only on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Netlists are written through Hdl21 and sky130-hdl21. Where Hdl21 can't be installed, `python -m tumbleslew.netlist CELL OUT --backend jinja2` writes the same SPICE from jinja2 templates (the test `tests/test_netlist.py` holds the two to each other device by device).

## Layout

| Folder | Contents |
|---|---|
| `tumbleslew/layout` | Magic Tcl writing, rows of fingers from Magic's own generators, guard rings, the ring check, the primitives' layouts |
| `tumbleslew/netlist` | Hdl21 generators and the jinja2 fallback |
| `tumbleslew/sim` | ngspice runner, log reading, offset statistics, hand calculations from the kit's model cards, the crossing runs, the slew fit and the stress scan |
| `tumbleslew/driver` | the driver's blocks (bias generator, reference ladder, sensor chains, comparators, control up-shifter and tap gate, level shifter, output stage) and their studies |
| `tumbleslew/cells.py` | the cells, each with its parameter set and layout builder (none yet for the driver's blocks) |
| `benches` | ngspice decks |
| `signoff` | primitives.toml, driver.toml, the locked limits, and the open items in `pending` |
| `tests` | pytest; own inputs in `tests/cases`, outside files in `tests/fixtures`, fault patches in `tests/faults` |
| `doc` | the library's datasheet, sizing notes, the driver's block notes, crossing runs, the design review table, CI times, the reference papers' figures recomputed |

GDS, extraction output and waveforms are written to `build/` and never committed.

## Primitives

| Cell | Primitive | Parameters |
|---|---|---|
| `pair_cmp` | common-centroid differential pair of nfet_g5v0d10v5 with dummies, for the comparators | W 5 um, L 2 um, 8 fingers a side on 2 rows, 1 dummy at each row end |
| `ring_nfet` | single guard ring (p+ tap to VSS) around an nfet_g5v0d10v5 | device W 5 um, L 1 um, 2 fingers; ring 0.53 um wide, 1 um clear of the device, contacts at most 1 um apart |
| `mirror_bias` | wide-swing cascoded mirror of pfet_g5v0d10v5 with its own cascode bias device, for the sensor bias | 1:1 at 1 uA; mirror 4 fingers a side of W 2 um, L 14 um, interleaved M1 M2 M2 M1; cascodes 4 fingers of W 4 um, L 6 um; bias device 2 fingers of W 0.7 um, L 12 um; 1 dummy at each row end |
| `ring2_pfet` | double guard ring (p+ tap to VSS inside an n+ tap in n-well to VDDIO) around a pfet_g5v0d10v5 in its own n-well | as `ring_nfet`, with the n-well tapped to B |
| `legs_pfet` | interdigitated finger array of pfet_g5v0d10v5 with three ratioed legs, a placeholder for the output stage | fingers of W 4 um, L 0.5 um; weights 2:3:4 (4, 6 and 8 fingers); 1 dummy at each end |
| `follower_p` | two-stage P source-follower chain with its current sources, the P sensor's shape | followers W 4 um, L 2 um, bulks to their sources in their own n-wells; current sources and reference W 2 um, L 14 um; 1 uA a stage |

Every cell is drawn and netlisted by name, and a variant of it by a new name with some parameters changed:

    python -m tumbleslew.layout CELL build/gds/CELL.gds
    python -m tumbleslew.netlist CELL build/netlist/CELL.spice
    python -m tumbleslew.layout legs_pfet build/gds/legs_x.gds --name legs_x --set w=5 --set weights=2,4,4

Both commands check the parameter set the same way before they write anything: a size out of range or off the library's 10 nm grid, an unknown parameter or a bad name stops either one with exit 2 and one line on stderr that starts with the parameter's name (`ring.pitch` for a ring's own field). `tests/test_grid.py` tries every length of every cell through both.

`doc/primitives.md` is the library's datasheet: every primitive's parameters with their units and legal values, its ports, a picture of each signed-off cell (`make pictures` draws them with `klayout -zz`), and the figures of the release run. `make crossings` runs every bench at the crossings outside CI, and `doc/crossings.md` gives the results.

### Guard rings

`tumbleslew/layout/ring.py` draws a single or double guard ring around the extent of any block that the library draws (`ring.surround(script, script.extent, RingParams(...), first_port)`). `RingParams` in `tumbleslew/params.py` sets the kind (single or double), the tap width (0.53 um or more), the largest distance between contacts along the ring (0.8 to 2 um), the clearance to the enclosed block (0.5 um or more) and the nets (`net` for the p+ ring, `supply` for the n+ ring). The p+ ring is mvpsd, and the n+ ring is mvnsd in its own ring of n-well, 1 um outside the p+ ring. Each side carries li1 and metal1 along its whole length, with a licon and an mcon at every contact place, and the ring's net is labelled as a port on its metal1. The ringed device cells (`RingedDevice`) put one multi-finger device inside: an NMOS on the substrate, whose bulk is the ring's net, or a PMOS in its own n-well with tap strips tied to port B.

Every built ring is written beside its GDS in `build/gds/CELL.rings.json` (name, tap kind, net, outer box and width in um). Our ring check reads both and fails with a line naming the cell, the ring and the place of each fault:

    make ring-check
    python -m tumbleslew.layout.ringcheck build/gds/ring_nfet.gds build/gds/ring2_pfet.gds

It holds each ring to three things: the tap diffusion of its kind covers the whole centreline and encloses the ring's box (one closed loop), the licons on the tap and the mcons on its li1 are no further than 2 um apart along the centreline, and the tap's net (tap, licon, li1, mcon, metal1, via1, metal2, with their labels) carries the ring's net name and no other. The planted fault `ring_gap` (`tests/faults/ring_gap.patch`) leaves one tap segment out of every ring, and signoff's faults check requires `make ring-check` to fail on it with `tap diffusion open`.

### Finger array

`FingerArray` sets the device, the finger's W and L, the whole-number weight of each leg and the dummies at each end. A leg of weight k holds k units of two fingers around the leg's own drain, and the units run as a palindrome (3 1 2 3 2 3 2 1 3 for 2:3:4), so every leg's centroid is the middle of the row. At most one weight may be odd, because only one leg can take the middle. Ports are S, D1 to Dn, G1 to Gn and B. The `legs` bench (`benches/legs.sp`) holds every gate and drain at VDDIO / 2 with S and B at VDDIO, and prints `ratio_error_pct`, the largest error of any leg's current a unit of weight against the mean. signoff extracts this cell with wire resistance, since the error comes from the voltage drops along the buses.

### Follower chain

`FollowerChain` sets the polarity (p or n), the stage count, the followers' W, L and fingers, their bulks (to their own sources, or to the rail), and the size and fingers of the current sources and of the diode-connected reference that they mirror. With bulks to their sources, P followers sit in their own n-wells and N followers in their own p-wells over deep n-well. Sink the bias current from BIAS (source it for an N chain). Ports are IN, OUT, BIAS, VDDIO and VSS. The `follower` bench (`benches/follower.sp`) starts the chain from VDDIO, drops IN to VSS and prints the settled output `out_v`, and `tests/test_follower.py` compares it at tt with 2 x (abs(Vthp) + Vov) from the kit's model card.

### Cascoded mirror

`MirrorParams` sets the device (a PMOS), the mirror unit's W and L, the ratio as whole input and output units, the cascodes' W and L, the bias device's W and L and the dummies at each row end. A unit is two fingers around a shared drain. The mirror row interleaves input and output units as a palindrome, the cascode row holds the input cascode's units, one dummy and the output cascode's units, and the bias row holds the diode-connected bias device, all in one n-well tapped to VDD. Sink the reference current from IN and the cascode bias current from CAS; OUT sources the copy. The `mirror` bench (`benches/mirror.sp`) prints `error_pct`, the largest copy error with OUT swept from 0.4 V to VDDIO - 0.8 V, and `doc/mirror_sizing.md` gives the sizing, the headroom, the mismatch and the hand calculation of the output resistance.

### Differential pair

The pair is drawn from `PairParams` in `tumbleslew/params.py` (device nfet_g5v0d10v5 or pfet_g5v0d10v5, finger W of 0.42 um or more, L of 0.5 um or more, both on the 10 nm grid, fingers a side, rows and dummy fingers at each row end). Two fingers of one side share a drain between two tail diffusions, the units run A B B A along a row, and every other row is swapped, so both sides have one centroid. Each row is one multi-finger device from Magic's own generator. Gate stubs on metal1 rise to metal2 buses above the row, source and drain stubs drop to buses below it, and the buses end on metal1 columns that carry the port labels (INP, INN, DP, DN, TAIL and BULK). Tap strips between the rows tie the substrate, or for a PMOS pair the n-well, to BULK.

    python -m tumbleslew.layout pair_cmp build/gds/pair_cmp.gds
    python -m tumbleslew.netlist pair_cmp build/netlist/pair_cmp.spice

`doc/pair_sizing.md` sizes the pair from the kit's mismatch parameters. `make pair-offset` runs the pair's offset bench over 40 seeds at tt on the schematic and holds mean +/- 3 sigma to the comparators' 8 mV design target, and to nothing else. The specification's 15 mV for the pair is held by signoff alone, on the extracted layout.

## Driver blocks

We take our load and slew window from the reference papers, and `doc/reference_figures.md` recomputes every figure of theirs that we use or compare against from their own printed numbers (`make reference-figures` writes its tables). Two of the buffer paper's four slew improvements do not follow from its own slews, and its claim to meet the ATA window at 1.8 and 2.5 V does not hold against its own Table 1, so our documents quote only the recomputed values.

The driver's blocks are built in the order of the plan (*Slew-compensated output driver and layout primitives*, section "Releases"), on schematics first, and signed off in `signoff/driver.toml`. Every locked row of the driver that has no bench or layout yet is listed in `signoff/pending` with its reason.

| Cell | Block | Views | Rows of our own |
|---|---|---|---|
| `bias_gen` | self-biased PTAT current reference with start-up and power-down: the chains' bias currents and the PTAT voltage (0.906 V at 27 C) | schematic | `bias_start`, `ptat_low`, `ptat_high`, `sensing_idle_bias` (bench `bias_sensors`) |
| `ref_ladder` | 50 kOhm res_high_po string with a PMOS power-down switch and eight taps at fractions of VDDIO | schematic | `ladder_tap_error`, `ladder_switch`, `sensing_idle_ladder` (bench `ladder`) |
| `sensor_p` | P sensor: two PMOS followers of 16 x 4/2 in their own n-wells, 1 uA a stage from BIASP1, reset to VDDIO by RSTB | schematic | `sensor_headroom`, `sensor_settling`, `sensing_idle_chains` (bench `bias_sensors`, with the bias generator and all three chains) |
| `sensor_vt` | VT sensor: two PMOS followers of 60 x 10/2 with bulks at VDDIO, 1 uA a stage from BIASP2, reset to VDDIO by RSTB | schematic | as `sensor_p` |
| `sensor_n` | N sensor: two NMOS followers of 16 x 8/1 in p-wells over deep n-well, 16 times BIASN1 a stage, reset to VSS by RST | schematic | as `sensor_p` |
| `pre_driver` | leg enables from DOUT and the codes on 1.8 V logic, break-before-make read back from the leg gates, a level shifter held by ENABLE_H and a VDDIO inverter on every leg gate | schematic | `bbm_gap` (bench `code_sweep`), `power_up_current` (bench `power_up`) |
| `out_stage` | pull-up legs P1a to P1c and a base leg of 5 V PMOS, pull-down legs N1a to N1c and a base leg of 5 V NMOS, at L = 0.5 um, each side one finger array, at the code study's widths | schematic | `code_order` (bench `code_sweep`, with `pre_driver`), `distinct_class_codes` (bench `codes`, the code table against the stage's legs) |
| `level_shift` | the level shifter alone, VDD to VDDIO, held at its idle output while ENABLE_H is low | schematic | none; run inside `pre_driver` |
| `cmp_n` | P and VT comparators: a preamplifier on an NMOS pair of 4 x 5/2 a side with resistor loads and a 20 uA tail from the bias generator, a StrongARM latch on VDDIO and an inverter on VDD | schematic | locked comparator_offset (bench `offset`), `comparator_resolve`, `comparator_kickback`, `sensing_idle_comparators` (bench `comparator`, with every sensing block) |
| `cmp_p` | N and temperature comparators, the mirror image of `cmp_n` on a PMOS pair of 4 x 12/2 a side | schematic | locked comparator_offset and comparator_offset_n (benches `offset`, `offset_n`), and as `cmp_n` |
| `ctrl_shift` | control up-shifter, VDD to VDDIO with both outputs, forced to its idle output while ENABLE_H is low | schematic | none; drives the clock and the selects in the comparator benches |
| `tap_gate` | two 5 V transmission gates that give a comparator its upper or lower tap | schematic | none; in the comparator benches |

`doc/bias_ladder.md` describes the bias generator and the ladder, with their parameters, the figures of the sign-off run and the PTAT voltage against temperature (`python -m tumbleslew.driver.ptat_plot`). `doc/sense_study.md` describes the sensor chains and the sense study (`python -m tumbleslew.driver.sense_study`, outside CI), which measures every reading over the grid and with mismatch, chooses the ladder's taps and writes the class table `doc/sense_classes.csv` that the code study reads. `doc/output_stage.md` describes the output stage, the pre-driver and the level shifter, the code sweep that signoff runs at the five corners (`make code-plot` plots every code's slews) and the power-up bench. `doc/comparators.md` describes the comparators, the control up-shifter and the tap gate, with the offset benches, their stand-ins and the comparators as used. `doc/code_study.md` describes the code study (`make code-study`, outside CI), which sweeps every code over the grid, chooses the legs and writes the code table `doc/code_table.csv` that the decider will read, with the slew ratio that it reaches and the drift that it allows.

## History

| Release | Commit | Date | Contents | Verdict |
|---|---|---|---|---|
| 1 | 9bc6121 | 2026-12-21 | the primitive library: pair_cmp, ring_nfet, ring2_pfet, mirror_bias, legs_pfet and follower_p, with the ring check and the ring_gap fault | `SIGNOFF PASS primitives` from `signoff run signoff/primitives.toml --release`, on a clean clone of the commit (lock, drc, lvs, pex, spec and faults passed; lef, rebuilt and goals not applicable) |
