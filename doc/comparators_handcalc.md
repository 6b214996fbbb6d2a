## Hand checks

Two figures of the comparators are compared once with a hand calculation, in `tests/test_comparator_handcalc.py`. The tests read every size from `CMP_N` and `CMP_P`, and each polarity reads at the middle of the taps that it compares against in use (the P taps for cmp_n, the N taps for cmp_p, from `REF_LADDER`). Its five tests passed on 2026-12-21 with `.venv/bin/python -m pytest -q -n 2 tests/test_comparator_handcalc.py` (26 s on two cores).

### Offset of the input pairs

Each comparator's pair is netlisted on its own from its `PairParams` and run in `tests/cases/comparator_pair_n.sp` or `comparator_pair_p.sp`, which work like `benches/pair_mc.sp`. The tail is an ideal 20 uA (the comparator's tail ratio times the bias generator's 2 uA), the loads are equal 100 kOhm resistors, and a gain of 1e4 drives INP until DP equals DN. The PMOS pair has its bulk on its tail, as in cmp_p. Seeds 1 to 40 run at tt with the `tt_mm` section, 27 C and VDDIO = 3.3 V. The estimate is sqrt(2) A_vt / sqrt(W L n) with the kit's A_vt for the device (`offset.kit_avt`), and the test holds it within 30 % of the sample sigma.

| Pair | Common mode | A_vt | Gate area a side | Pelgrom | Monte Carlo mean | Monte Carlo sigma | Pelgrom / sigma |
|---|---|---|---|---|---|---|---|
| cmp_n, NMOS, 4 x 5/2 um | 0.579 VDDIO | 8.2 mV um | 40 um2 | 1.834 mV | 0.09 mV | 1.892 mV | 0.97 |
| cmp_p, PMOS, 4 x 12/2 um | 0.479 VDDIO | 12 mV um | 96 um2 | 1.732 mV | -0.44 mV | 1.850 mV | 0.94 |

The same check applied to a pair with half the fingers must miss, and it does, with estimates of 2.593 and 2.449 mV, 1.37 and 1.32 times the simulated sigmas. Note that `PairParams` cannot put 2 fingers a side in a common centroid, so the half pair enters the estimate by its sizes alone and is not simulated. A factor of sqrt(2) is caught only while the simulated sigma lies below 1.09 times the estimate. The PMOS pair is at 1.07, so its margin is small.

### Resolve time

`tests/cases/comparator_resolve.sp` runs one decision of the comparator at tt, 27 C and 3.3 V, with an ideal clock (0.1 ns edges), the bias generator's 2 uA from an ideal source, INN at the common mode and INP 2 mV above it. The resolve time runs from CLK crossing VDDIO/2 to OA and OB being VDDIO/2 apart.

The estimate is the delay before regeneration plus tau ln((VDDIO/2) / dV0), with tau = C / (gm_n + gm_p). gm and C come from an operating point with the clock high and the inputs equal, where the latch sits in its balanced, unstable state (OA = OB, at 1.457 V in cmp_n and 1.232 V in cmp_p). gm is the sum of the cross-coupled NMOS and PMOS on OA. C is every capacitance on OA (the gate capacitance with both overlaps of the devices driven by OA, and the drain, junction and overlap capacitance of the devices that drive it), with the overlaps between OA and OB counted twice, because the outputs move apart. dV0 is the preamplifier's output difference at 2 mV, from the reset operating point. The delay is read from the run. We take regeneration to start when the outputs have moved off their reset rail by the threshold of the cross-coupled device of the other type (0.943 V in cmp_n and 0.819 V in cmp_p). In cmp_p that delay includes the latch's own clock inverter. The test holds the simulated time within a factor of 1.5 of the estimate.

| Figure | cmp_n | cmp_p |
|---|---|---|
| gm_n + gm_p | 99.9 + 55.0 = 154.8 uS | 85.9 + 48.3 = 134.2 uS |
| C on OA | 18.0 fF | 18.9 fF |
| tau | 0.116 ns | 0.141 ns |
| dV0, preamplifier output at 2 mV | 14.4 mV (gain 7.2) | 21.4 mV (gain 10.7) |
| tau ln((VDDIO/2) / dV0) | 0.551 ns | 0.612 ns |
| delay before regeneration, from the run | 0.220 ns | 0.658 ns |
| estimate | 0.771 ns | 1.270 ns |
| simulated resolve time | 0.963 ns | 1.542 ns |
| simulated / estimate | 1.25 | 1.21 |

The initial difference is close to the run's. When regeneration starts the outputs are 15.2 mV apart in cmp_n and 27.4 mV in cmp_p, against dV0 of 14.4 and 21.4 mV. Between 30 and 300 mV apart, the run's difference grows with a time constant of 0.149 ns in cmp_n and 0.207 ns in cmp_p, which is 1.28 and 1.47 times the hand tau. The estimate leaves out two effects that account for part of this. The cross-coupled devices' drain charge in saturation follows their gate, which would add about 2.6 fF on OA in both comparators, and the latch regenerates while its common mode is still on the move, away from the balanced point. Regeneration alone, as if it began at the clock's rise, would be 0.551 and 0.612 ns. The check tells that apart, because the simulated times are 1.75 and 2.52 times as long, so the estimate needs the delay.
