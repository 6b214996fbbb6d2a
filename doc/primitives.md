# Primitive library datasheet

The library draws five analog primitives on the SKY130 PDK, each from one parameter set into a schematic (SPICE through Hdl21, or jinja2 where Hdl21 is missing) and a Magic layout. Every transistor is a 5 V device (nfet_g5v0d10v5 or pfet_g5v0d10v5) from Magic's own generator, one instance a finger, so the schematic and the extracted layout list the same devices. Six cells built from them are signed off as release 1.

## Drawing a cell

Set up the venv once with `make venv`, then draw any signed-off cell by name, or a variant of it with a new name and some parameters changed:

    python -m tumbleslew.layout legs_pfet build/gds/legs_pfet.gds
    python -m tumbleslew.netlist legs_pfet build/netlist/legs_pfet.spice

    python -m tumbleslew.layout legs_pfet build/gds/legs_x.gds --name legs_x --set w=5 --set weights=2,4,4
    python -m tumbleslew.netlist legs_pfet build/netlist/legs_x.spice --name legs_x --set w=5 --set weights=2,4,4

Give both commands the same `--name` and `--set` options, so the two views match. A value with commas is a tuple, and `ring.NAME` changes a field of a ringed cell's ring (`--set ring.kind=double`). A parameter out of its range stops the command with a line that starts with the parameter's name. Magic's own scratch files go into a folder beside the GDS. From Python, the same is

    from tumbleslew.params import FingerArray
    from tumbleslew.layout import legs
    from tumbleslew.netlist import write_cell

    params = FingerArray(w=5.0, weights=(2, 4, 4))
    legs.build(params, "legs_x", "build/gds/legs_x.magic", "build/gds/legs_x.gds")
    write_cell(params, "build/netlist/legs_x.spice", "legs_x")

Sizes are in um, and every length parameter lies on the library's 10 nm grid: each W and L, the ring's width, pitch and space, and every length of the driver's blocks (the bias generator's, the ladder switch's and the sensor chains' W and L, the resistor unit's L). Half of such a length, where a row or a ring is centred, still lies on the kit's 5 nm grid. The grid is one check on the parameter set (`grid_nm` in `tumbleslew/params.py`), so the layout and the netlist command lines refuse an off-grid length alike, with exit 2 and one line that starts with the parameter's name, as given on the command line (`ring.pitch: 1.575 um is off the 10 nm grid ...`). A resistor width takes only the kit's drawn widths (0.35, 0.69, 1.41, 2.85 and 5.73 um). Each cell is labelled on metal1 at its ports and carries its own taps, so it passes DRC and LVS on its own. A new variant should be put through `signoff run` as a cell of a configuration before it is used.

## Signed-off cells

| Cell | Primitive | Size (um) | Area (um2) | Figures |
|---|---|---|---|---|
| `pair_cmp` | differential pair | 30.38 x 28.70 | 871.8 | offset, mean +/- 3 sigma over 40 samples at tt: -4.06 to +3.60 mV |
| `ring_nfet` | single guard ring around an NMOS | 10.21 x 13.00 | 132.7 | DRC, LVS and the ring check only |
| `ring2_pfet` | double guard ring around a PMOS | 16.39 x 20.35 | 333.5 | DRC, LVS and the ring check only |
| `mirror_bias` | cascoded mirror | 150.59 x 32.73 | 4928.8 | copy error 0.0080 % (ss_hot) to 0.0334 % (ff_cold) |
| `legs_pfet` | finger array | 25.49 x 16.23 | 413.7 | largest leg ratio error 0.206 % (ss_hot) to 0.404 % (ff_cold) |
| `follower_p` | follower chain | 19.98 x 40.16 | 802.4 | settled output 2.062 V (ss_hot) to 2.449 V (sf), 2.279 V at tt |

The figures come from the release run, `signoff run signoff/primitives.toml --release` of 2026-12-21 (the commit is named under History in the README), on the extracted netlists at the five corners of `signoff/primitives.limits.toml`. `legs_pfet` is extracted with wire resistance (`parasitics = "rc"`), since its error comes from the voltage drops along its buses, and the others with capacitance only. The figures of every bench at the crossings are in `doc/crossings.md`.

| Corner | pair offset (mV) | mirror error (%) | legs error (%) | follower out (V) |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | -4.06 to +3.60 | 0.0153 | 0.290 | 2.279 |
| ss_hot, 125 C, 2.97 V | | 0.0080 | 0.206 | 2.062 |
| ff_cold, -40 C, 3.63 V | | 0.0334 | 0.404 | 2.401 |
| sf, 27 C, 3.3 V | | 0.0150 | 0.262 | 2.449 |
| fs, 27 C, 3.3 V | | 0.0156 | 0.315 | 2.109 |

The pair's Monte Carlo runs at tt only, as the specification asks.

## Differential pair (`PairParams`)

![pair_cmp](img/pair_cmp.png)

Each side has `fingers` fingers of W x L, split evenly over `rows`. Two fingers of one side share a drain between two tail diffusions, the units run A B B A along a row, and every other row is swapped, so both sides share one centroid. Dummy fingers close each row end with their gates on BULK and diffusions on TAIL. Tap strips between the rows tie the substrate (or, for a PMOS pair, the n-well) to BULK. A pair may be drawn under any cell name.

| Parameter | Unit | Legal values | `pair_cmp` |
|---|---|---|---|
| device | | nfet_g5v0d10v5, pfet_g5v0d10v5 | nfet_g5v0d10v5 |
| w | um | 0.42 or more, on the 10 nm grid | 5 |
| l | um | 0.5 or more, on the 10 nm grid | 2 |
| fingers | | a side, a multiple of 2 x rows | 8 |
| rows | | 1 or more; even where a row holds an odd count of units a side | 2 |
| dummies | | 0 or more at each row end | 1 |

| Port | Function |
|---|---|
| INP, INN | gates of the two sides |
| DP, DN | drains |
| TAIL | common source |
| BULK | substrate or well taps, and the dummies' gates |

`doc/pair_sizing.md` sizes the pair for the comparators.

## Guard rings (`RingParams`, `RingedDevice`)

![ring2_pfet](img/ring2_pfet.png)

A single ring is a p+ tap ring on `net`. A double ring adds an n+ tap ring in its own n-well ring on `supply`, outside the p+ ring. Each side carries li1 and metal1 along its whole length, with a contact at least every `pitch`. `ring.surround(script, script.extent, RingParams(...), first_port)` draws rings around any block that the library draws. The cells `ring_nfet` and `ring2_pfet` hold one multi-finger device of alternating source and drain strips: an NMOS on the substrate with its bulk on the ring's net, or a PMOS in its own n-well tapped to B. Every ringed GDS gets a `CELL.rings.json` beside it, which our ring check (`python -m tumbleslew.layout.ringcheck GDS ...`) reads.

| Parameter | Unit | Legal values | `ring_nfet` | `ring2_pfet` |
|---|---|---|---|---|
| device | | nfet_g5v0d10v5, pfet_g5v0d10v5 | nfet_g5v0d10v5 | pfet_g5v0d10v5 |
| w, l | um | 0.42 or more, 0.5 or more, on the 10 nm grid | 5, 1 | 5, 1 |
| fingers | | 1 or more | 2 | 2 |
| ring.kind | | single, double | single | double |
| ring.width | um | 0.53 or more (only 0.53 is signed off), on the 10 nm grid | 0.53 | 0.53 |
| ring.pitch | um | 0.8 to 2, on the 10 nm grid | 1 | 1 |
| ring.space | um | 0.5 or more, from the block to the inner ring, on the 10 nm grid | 1 | 1 |
| ring.net, ring.supply | | net names, different for a double ring | VSS, VDDIO | VSS, VDDIO |

Ports are D, G and S, then B for a PMOS, then the ring nets (VSS, and VDDIO for a double ring).

## Cascoded mirror (`MirrorParams`)

![mirror_bias](img/mirror_bias.png)

A wide-swing PMOS cascode mirror with its own diode-connected cascode bias device MB, in three rows in one n-well tapped to VDD. The mirror row interleaves the input (M1) and output (M2) units as a palindrome, the cascode row holds M3 and M4 split by one dummy, and the bias row holds MB. Sink the reference current from IN and the cascode bias current from CAS, and OUT sources the copy.

| Parameter | Unit | Legal values | `mirror_bias` |
|---|---|---|---|
| device | | pfet_g5v0d10v5 | pfet_g5v0d10v5 |
| w, l | um | mirror unit, 0.42 or more, 0.5 or more, on the 10 nm grid | 2, 14 |
| input_units, output_units | | 1 or more, not both odd; the ratio is output over input | 2, 2 |
| cascode_w, cascode_l | um | as w, l, on the 10 nm grid | 4, 6 |
| bias_w, bias_l | um | as w, l, on the 10 nm grid | 0.7, 12 |
| dummies | | 0 or more at each row end | 1 |

| Port | Function |
|---|---|
| VDD | sources and n-well |
| IN | reference current in (sunk from the cell) |
| CAS | cascode bias current in (sunk from the cell) |
| OUT | copy out |

Keep the lengths out of the kit's 5 V PMOS bins from 1 to 4 um where about 3 V stands across a device, because the model's impact ionisation current there is comparable to the drain current. `doc/mirror_sizing.md` gives the sizing and the headroom.

## Finger array (`FingerArray`)

![legs_pfet](img/legs_pfet.png)

Ratioed legs of one finger size in one row, for the driver's output stage. A unit is two fingers that share their leg's drain between two source strips, and a leg of weight k holds k units. The units run as a palindrome, so every leg's centroid is the middle of the row, with the one leg of odd weight (if any) in the middle. For the weights 2:3:4 the units run 3 1 2 3 2 3 2 1 3. Dummy fingers close each end with their gates on B. Every leg has its own drain bus and gate bus, and all legs share the source S.

| Parameter | Unit | Legal values | `legs_pfet` |
|---|---|---|---|
| device | | nfet_g5v0d10v5, pfet_g5v0d10v5 | pfet_g5v0d10v5 |
| w | um | finger width, 0.42 or more, on the 10 nm grid | 4 |
| l | um | 0.5 or more, on the 10 nm grid | 0.5 |
| weights | | a tuple of two or more whole numbers, at most one of them odd | (2, 3, 4) |
| dummies | | 0 or more at each end | 1 |

| Port | Function |
|---|---|
| S | common source |
| D1 to Dn | drain of each leg, in the order of `weights` |
| G1 to Gn | gate of each leg |
| B | n-well (or substrate) taps and the dummies' gates |

The weights 2:3:4 are a placeholder until the code study chooses the legs. The `legs` bench (`benches/legs.sp`) ties S and B to VDDIO, holds every gate and drain at VDDIO / 2, and prints each leg's current a unit of weight against the mean of all legs (`leg1_error_pct` and so on) and the largest magnitude among them (`ratio_error_pct`).

## Source-follower chain (`FollowerChain`)

![follower_p](img/follower_p.png)

A chain of source followers, each biased by a current source that mirrors the current sunk at BIAS through a diode-connected reference in the same cell. A P chain's followers have their drains on VSS and their current sources on VDDIO, so with IN at VSS it settles near stages x (abs(Vthp) + Vov). An N chain is its mirror image, below IN. With `bulk = "source"` each P follower sits in its own n-well, and each N follower in its own p-well over deep n-well inside an n-well ring on VDDIO. With `bulk = "rail"` the P followers share the current sources' n-well on VDDIO, and the N followers sit on the substrate. The followers are drawn in a row above the current sources, and the nets between them run on metal2 in a channel.

| Parameter | Unit | Legal values | `follower_p` |
|---|---|---|---|
| polarity | | p, n | p |
| stages | | 1 or more | 2 |
| w, l | um | follower finger, 0.42 or more, 0.5 or more, on the 10 nm grid | 4, 2 |
| fingers | | a follower, 1 or more | 1 |
| bulk | | source, rail | source |
| source_w, source_l | um | current source and reference finger, 0.42 or more, 0.5 or more, on the 10 nm grid | 2, 14 |
| source_fingers | | a current source, 1 or more | 1 |
| reference_fingers | | the reference, 1 or more | 1 |

| Port | Function |
|---|---|
| IN | first follower's gate |
| OUT | last follower's source |
| BIAS | the reference's gate and drain; sink the bias current here for a P chain, source it for an N chain |
| VDDIO, VSS | rails |

Each stage runs at `source_fingers / reference_fingers` times the BIAS current. The `follower` bench (`benches/follower.sp`) sinks 1 uA from BIAS, holds IN at VDDIO for the initial solution (so the chain starts from its reset at the rail) and then drops it to VSS, and prints the output after 5 us (`out_v`), its distance from the operating point (`settle_mv`) and the headroom to VDDIO. The test `tests/test_follower.py` compares `out_v` at tt with 2 x (abs(Vthp) + Vov) from the kit's model card of the followers' bin (|Vthp| 1.006 V, Vov 0.122 V at 1 uA by the square law): 2.257 V against 2.279 V simulated. At ss, -40 C and 2.97 V the second current source has only 0.40 V across it and runs 6.5 % low (the chain still settles, at 2.563 V).

The followers' L of 2 um lies in the PMOS bins where the model's impact ionisation current can be large (see the mirror above). In an operating-point run of the schematic at sf, -40 C and 3.3 V, with 2.66 V across the second follower, its drain current equalled its current source's to 0.01 %, so the effect does not show at that size and current. At ff, 125 C and 2.97 V the second follower carried 4.6 % less than its current source. That current leaves the output node some other way, which we have not traced. By the subthreshold slope it moves the output by about 2 mV (an estimate, not simulated).
