# Cascoded mirror sizing

The sensor chains are biased by a mirrored current of about 1 uA, and the mirror that copies it is `MIRROR_BIAS` in `tumbleslew/params.py`, signed off as the cell `mirror_bias`. It is a wide-swing cascode mirror in pfet_g5v0d10v5 with every bulk on VDD. A current sunk from IN sets the mirror gate, a second current sunk from CAS sets the cascode gate, and OUT sources the copy.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | sources of M1, M2 and MB, every bulk, n-well and tap, every dummy |
| IN | input | mirror gate and input cascode drain, where the reference current is sunk |
| CAS | input | cascode gate and MB's gate and drain, where the bias current is sunk |
| OUT | output | output cascode drain, sources the copy |

## Topology

| Device | Source | Gate | Drain | Role |
|---|---|---|---|---|
| M1 | VDD | IN | n1 | input mirror device |
| M3 | n1 | CAS | IN | input cascode |
| M2 | VDD | IN | n2 | output mirror device |
| M4 | n2 | CAS | OUT | output cascode |
| MB | VDD | CAS | CAS | cascode bias, diode-connected |

The cascodes hold n1 and n2 at V(CAS) + Vsg of M3 and M4, so M1 and M2 see the same source-drain voltage whatever OUT does, and the output copies the input exactly when OUT sits at V(IN). MB is the long, narrow device of the usual wide-swing mirror. Its Vsg is larger than the cascodes' by the source-drain voltage that M1 and M2 get, which is chosen to keep them just in saturation, so the output can rise close to VDD.

Each device is made of units of two fingers that share a drain. The mirror row interleaves M1 and M2 units as a palindrome (M1 M2 M2 M1 for 1:1), so both sides share one centroid. The cascode row holds M3's units and then M4's, split by one dummy because their sources differ, and the bias row holds one unit of MB. Every row ends in a dummy finger at each side with its gate on VDD. The netlist writes every finger as its own instance, dummies included, exactly as the layout draws them (25 devices), so LVS compares device by device and every finger gets its own mismatch draw.

## Sizes

| Device | Fingers | W, L a finger | W/L of the device | Gate area |
|---|---|---|---|---|
| M1, M2 | 4 each (2 units) | 2 um, 14 um | 0.57 | 112 um2 each |
| M3, M4 | 4 each (2 units) | 4 um, 6 um | 2.7 | 96 um2 each |
| MB | 2 (1 unit) | 0.7 um, 12 um | 0.12 | 17 um2 |
| dummies | 2 + 3 + 2 | as their row | | |

The mirror devices set the mismatch. In strong inversion the current mismatch goes as 1/(Vov sqrt(W L)), and since Vov goes as sqrt(I L/W) at a fixed current, it comes down to the length alone. At 1 uA that means L of about 13 um for 1 % at 1 sigma, whatever the width, and we took 14 um. The width then trades headroom against area. At W/L = 0.57 the mirror devices run at gm/Id = 5.7 /V with a saturation voltage of 0.28 V at tt.

The cascodes only need a small saturation voltage (0.15 V at tt) and enough output resistance, so they are wider and 6 um long. Their length must stay out of the model's bins from 1 to 4 um. There the kit's 5 V PMOS draws an impact ionisation current comparable to its drain current once 3 V stand across it (the ratio reached 1.07 at L = 1.9 um, Vsd = 3.2 V, tt and 27 C in a single-device check), and M4 sees up to 3.2 V at the bottom of the range. A first try with 4/2 cascodes copied with 17 % error at ff_cold for that reason alone. Every length and width also keeps off the bin edges, such as L of 1, 2, 4 and 8 um and W of 0.75, 1, 3 and 7 um.

MB was sized by sweeping its width at L = 12 um until M1 and M2 kept about 0.15 V above their saturation voltage at tt. A narrower MB raises that margin but takes it from M4 at the top of the range, and the hot corner, where every saturation voltage is largest, is the tight one.

The layout is three rows in one n-well, mirror row at the bottom, with n-tap strips on VDD between the rows. It measures about 151 um by 33 um (4929 um2 in signoff's figure), set by the 14 um mirror fingers, and carries 824 fF of wiring capacitance.

## Headroom at the top of the range

The output range runs from VSS + 0.4 V to VDDIO - 0.8 V. At the top, M2 and M4 share the 0.8 V. The table gives, with OUT at VDD - 0.8 V, the source-drain voltage of each against the model's saturation voltage (`vdsat`), and where the copy error reaches 0.1 % as OUT rises further.

| Corner | M2 Vsd | M2 vdsat | M4 Vsd | M4 vdsat | Error reaches 0.1 % at |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 0.426 V | 0.281 V | 0.374 V | 0.145 V | VDD - 0.51 V |
| ss, 2.97 V, 125 C | 0.542 V | 0.345 V | 0.258 V | 0.181 V | VDD - 0.62 V |
| ff, 3.63 V, -40 C | 0.339 V | 0.232 V | 0.461 V | 0.119 V | VDD - 0.43 V |
| sf, 3.3 V, 27 C | 0.425 V | 0.284 V | 0.376 V | 0.147 V | VDD - 0.51 V |
| fs, 3.3 V, 27 C | 0.428 V | 0.278 V | 0.372 V | 0.144 V | VDD - 0.51 V |

MB's overdrive grows faster with temperature than the cascodes', so M2's share rises at ss, 125 C and M4's shrinks. That corner keeps the least margin, 0.18 V of range above the top end before the error reaches 0.1 %.

## Mismatch

The kit's mismatch sections (`tt_mm`) give pfet_g5v0d10v5 a threshold shift of sigma sw_mm_vth0 / sqrt(W L mult), with sw_mm_vth0 = 12 mV um (marked as estimated in `models_global.spice`). No other term acts on this device. The copy error of the mirror is then

    sigma(Iout/Iin) = gm/Id x sqrt(2) x A_vt / sqrt(W L of one side)

which at gm/Id = 5.71 /V (M1 at tt) and 112 um2 a side gives 0.92 %. The cascodes and MB add almost nothing, because their threshold shifts reach the output current only through the mirror devices' output conductance.

| Quantity | Value |
|---|---|
| Pelgrom estimate at tt | 0.92 % |
| Monte Carlo, `tt_mm`, seeds 1 to 200: sigma, mean | 0.93 %, -0.03 % |
| Monte Carlo, `tt_mm`, seeds 1 to 40: sigma, mean | 1.06 %, -0.08 % |

Both Monte Carlo runs put OUT at V(IN) with `tests/cases/mirror_mc.sp` on the schematic netlist through `tumbleslew.sim.ngspice`. The 40-seed run is `test_mismatch_matches_pelgrom` in `tests/test_mirror.py`, which holds the sigma to 0.67 to 1.5 times the estimate and the mean to within 4 standard errors of zero. gm/Id is 4.9 /V at ss, 125 C and 6.7 /V at ff, -40 C, so the estimate moves between about 0.8 and 1.1 % over the corners.

## Testbench and results

`benches/mirror.sp` supplies VDD from {vdd}, sinks 1 uA at IN and 1 uA at CAS with ideal sources, and sweeps OUT from 0.4 V to vdd - 0.8 V in 10 mV steps. It prints `error_pct`, the largest |Iout/Iin - 1| x 100 over the sweep. The error is a few 1e-4 of the current, so the deck sets reltol = 1e-6, abstol = 1e-15 A and vntol = 1e-9 V, and sets gmin to 1e-15 S because the default 1e-12 S across the output junctions was 4 % of the output conductance. It also prints the output current and the signed error at each end, M4's source-drain voltage at the top, and V(IN), V(CAS) and M2's source-drain voltage with OUT at 0.4 V.

| Corner | error_pct, schematic | error_pct, extracted | Error at 0.4 V | Error at VDD - 0.8 V | V(IN) | V(CAS) |
|---|---|---|---|---|---|---|
| tt | 0.0153 % | 0.0153 % | +0.0153 % | -0.0062 % | 1.990 V | 1.604 V |
| ss_hot | 0.0080 % | 0.0080 % | +0.0080 % | -0.0057 % | 1.726 V | 1.226 V |
| ff_cold | 0.0333 % | 0.0334 % | +0.0333 % | -0.0105 % | 2.290 V | 1.990 V |
| sf | 0.0150 % | 0.0150 % | +0.0150 % | -0.0073 % | 1.909 V | 1.524 V |
| fs | 0.0156 % | 0.0156 % | +0.0156 % | -0.0051 % | 2.072 V | 1.684 V |

The schematic column is `signoff sim signoff/primitives.toml mirror --schematic --corner NAME`, and the extracted column the same without `--schematic`, after `signoff run signoff/primitives.toml --only drc,lvs,pex` (2026-12-21). The signed end errors are from the schematic. `signoff run signoff/primitives.toml` on the same day gave 0.0080 to 0.0334 % for the row mirror_error, against its limit of 2 %. ngspice takes about 0.5 to 0.65 s a corner on the extracted netlist.

The error is largest at ff, -40 C because M2 runs closest to its saturation voltage there and the range reaches 1.9 V below V(IN). Impact ionisation in M4 makes up 0.002 % of it, and junction leakage at ss, 125 C is under 0.001 %.

## Hand calculation

At tt, 27 C, 3.3 V, with OUT held at V(IN) = 1.990 V, the kit's small-signal parameters summed over each device's four fingers are:

| Quantity | M2 | M4 |
|---|---|---|
| gm | 5.71 uS | 12.02 uS |
| gmbs | | 3.39 uS |
| gds | 52.9 nS | 30.8 nS |
| ro = 1/gds | 18.9 MOhm | 32.4 MOhm |

    rout = ro2 + ro4 + (gm4 + gmb4) ro4 ro2 = 9.51 GOhm

M4's intrinsic gain (gm4 + gmb4) ro4 is 500. Since the copy is exact at V(IN), the error at an end of the range is |Vout - V(IN)| / (rout x Iin):

| End | Vout - V(IN) | Hand estimate | Bench | Bench / estimate |
|---|---|---|---|---|
| 0.4 V | -1.590 V | 0.0167 % | 0.0153 % | 0.91 |
| 2.5 V | +0.510 V | 0.0054 % | 0.0062 % | 1.15 |

The larger end is the bottom, and the bench's error_pct lies within 10 % of the estimate there. The residue is physical and goes the expected way at each end. Toward the bottom M4's source-drain voltage grows and channel-length modulation raises its ro, so rout climbs to 11.1 GOhm at 0.4 V. Toward the top M4 nears the edge of saturation and rout falls to 5.9 GOhm at 2.5 V. `test_hand_calculation_matches_bench` in `tests/test_mirror.py` repeats the calculation from an operating point (`tests/cases/mirror_op.sp`) and a bench run at tt, and requires the bench to lie within 0.67 to 1.5 times the larger estimate.
