# Comparator pair sizing

The comparators that read pout, TVout and the PTAT voltage are built on one NMOS differential pair, `COMPARATOR_PAIR` in `tumbleslew/params.py`. It has nfet_g5v0d10v5 fingers of W = 5 um and L = 2 um, 8 fingers a side on 2 rows in common centroid, and one dummy finger at each row end. Its offset has to fit inside the comparators' design target of 8 mV at 3 sigma. That target is tighter than the specification's 15 mV for the pair, because the N reading's half gap of 17 mV cannot hold a 15 mV comparator (Slew-compensated output driver and layout primitives, section Sensing).

## Mismatch in the kit

In the kit's mismatch sections (`tt_mm` and the other `_mm` sections of `sky130.lib.spice`), every instance of nfet_g5v0d10v5 adds its own Gaussian threshold shift to `delvto`, with a sigma of sw_mm_vth0 / sqrt(l w mult). The kit's `models_global.spice` sets sw_mm_vth0 for this device to 8.2e-3 with l and w in um, so A_vt is 8.2 mV um for one device. The kit's comment on that line gives the measured 11.6 mV um for the difference of two devices, divided by sqrt(2).

No other mismatch term acts on this device. The oxide thickness term is commented out in the subcircuit, and there is none on mobility. The pair's offset is therefore threshold mismatch alone, and with ideal loads in the testbench the Pelgrom estimate should hold to within sampling error.

## Hand estimate

With n fingers a side, each drawn on its own, the input offset of the pair has

    sigma(Vos) = sqrt(2) * A_vt / sqrt(W * L * n)

| Quantity | Value |
|---|---|
| A_vt of one device (kit) | 8.2 mV um |
| W, L, fingers a side | 5 um, 2 um, 8 |
| Gate area a side | 80 um2 |
| sigma, Pelgrom | 1.30 mV |
| 3 sigma, Pelgrom | 3.89 mV |
| 3 sigma, comparators' design target | 8 mV |
| mean +/- 3 sigma, specification (held by signoff) | within +/- 15 mV |
| Monte Carlo at tt, 40 seeds: mean and sigma | -0.20 mV, 1.27 mV |
| Monte Carlo mean - 3 sigma and mean + 3 sigma | -4.01 mV, 3.61 mV |

The 8 mV target alone would need only 19 um2 a side. We use four times that, so the pair takes 3.9 mV of the target and leaves about 7 mV, as a root sum of squares, for the comparator's load and latch devices. Those are 5 V PMOS devices, whose A_vt in the kit is 12 mV um, so they need area as well.

## Why every finger is its own instance

The kit divides a device's threshold draw by sqrt(mult), and mult is a parameter of its own that the instance multiplier m does not set. A side written as one instance with m = 8 therefore gets a single draw for all eight fingers, at the sigma of one finger, and its offset comes out sqrt(8) = 2.8 times too large. It is only right if mult is set equal to m. `write_pair` writes every finger as its own instance with mult and m of 1, which also matches the extracted layout device for device.

We checked this with the same testbench and seeds 1 to 40. One instance of m = 8 a side gave a sigma of 4.36 mV, and the same with mult = 8 gave 1.54 mV. The mismatch figure of the device spread study (about 19 mV um, from a pair with m = 2 a side) carries the same error. In our testbench the study's pair (W = 4 um, L = 1 um) gave 6.9 mV with m = 2 a side and 4.6 mV with two instances a side, against 4.1 mV from the kit's constant. The kit's 11.6 mV um for a pair is the figure to size with.

## Testbench and Monte Carlo check

`benches/pair_mc.sp` runs the pair at a 10 uA ideal tail with 100 kOhm loads from vdd. INN sits at 0.64 vdd (2.11 V at 3.3 V), inside the range where the comparators read their taps, and a voltage-controlled source with a gain of 1e4 drives INP until DP equals DN. The offset is v(INP) - v(INN), printed as offset_mv. The tail node is printed beside it as tail_v (0.97 V at tt), which shows the headroom left for the comparator's tail device.

`tests/test_pelgrom.py` runs the testbench at tt for seeds 1 to 40 on the schematic netlist from `write_pair`. It requires the Monte Carlo sigma to lie between 0.67 and 1.5 times the Pelgrom estimate and the mean to lie within 4 standard errors of zero. With 40 samples the sigma is uncertain by about 11 %, and these bounds still catch a factor of 2.

The run of `python -m pytest tests/test_pelgrom.py` on 2026-12-20 gave a sigma of 1.27 mV, 0.98 times the estimate, and a mean of -0.20 mV. With the model library's `tt_mm` section written out as includes (ngspice reads a `.lib` card far more slowly), a sample takes about 0.4 s and the test about 9 s with 2 workers.

## Who holds which limit

`make pair-offset` runs `python -m tumbleslew.sim.offset` on the schematic netlist at tt over seeds 1 to 40 and holds mean - 3 sigma and mean + 3 sigma to the comparators' design target of +/- 8 mV. It has no other limit. It exits with 1 when the target is missed and fails outright when a sample's ngspice output is missing or cannot be read.

The specification's 15 mV is held by signoff alone, which runs the same bench on the extracted pair. Its run of `signoff run signoff/primitives.toml` on 2026-12-20 gave mean - 3 sigma = -4.06 mV and mean + 3 sigma = 3.60 mV over its 40 samples.
