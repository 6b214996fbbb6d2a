# tumbleslew

A library of analog layout primitives for the SKY130 PDK, and the slew-compensated 3.3 V output driver built from it. Each primitive is drawn from one parameter set into two views, an Hdl21 schematic and a Magic layout, and signed off on its own.

## Commands

On a fresh machine, from the repository's root:

    make signoff    # sets up .venv, builds every netlist and layout into build/, and signs off the library
    make test       # sets up .venv, builds every view, and runs the tests

`make signoff` runs `signoff run signoff/primitives.toml`. The project needs these tools on PATH, as the `chip` machine has them: `signoff` (the sign-off command), `magic` 8.3, `netgen`, `ngspice` 45, and `python3` 3.11 with `venv`. `PDK_ROOT` must hold sky130A. A library is signed off only when the last line that `signoff` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that what failed is all listed in `signoff/pending`, with the reason for each row.

Netlists are written through Hdl21 and sky130-hdl21. Where Hdl21 can't be installed, `python -m tumbleslew.netlist pair OUT --backend jinja2` writes the same SPICE from jinja2 templates (the test `tests/test_netlist.py` holds the two to each other device by device).

## Layout

| Folder | Contents |
|---|---|
| `tumbleslew/layout` | Magic Tcl writing, device rows from Magic's own generators, the primitives' layouts |
| `tumbleslew/netlist` | Hdl21 generators and the jinja2 fallback |
| `tumbleslew/sim` | ngspice runner, log reading, offset statistics |
| `benches` | ngspice decks |
| `signoff` | primitives.toml, the locked limits, and the open items in `pending` |
| `tests` | pytest; own inputs in `tests/cases`, outside files in `tests/fixtures`, fault patches in `tests/faults` |
| `doc` | sizing notes, the design review table, CI times |

GDS, extraction output and waveforms are written to `build/` and never committed.

## Primitives

| Cell | Primitive | Parameters |
|---|---|---|
| `pair_cmp` | common-centroid differential pair of nfet_g5v0d10v5 with dummies, for the comparators | W 5 um, L 2 um, 8 fingers a side on 2 rows, 1 dummy at each row end |

`doc/pair_sizing.md` sizes the pair from the kit's mismatch parameters.

The pair is drawn from `PairParams` in `tumbleslew/params.py` (device nfet_g5v0d10v5 or pfet_g5v0d10v5, finger W of 0.42 um or more, L of 0.5 um or more, both on the 10 nm grid, fingers a side, rows and dummy fingers at each row end). Two fingers of one side share a drain between two tail diffusions, the units run A B B A along a row, and every other row is swapped, so both sides have one centroid. Each row is one multi-finger device from Magic's own generator. Gate stubs on metal1 rise to metal2 buses above the row, source and drain stubs drop to buses below it, and the buses end on metal1 columns that carry the port labels (INP, INN, DP, DN, TAIL and BULK). Tap strips between the rows tie the substrate, or for a PMOS pair the n-well, to BULK.

    python -m tumbleslew.layout pair_cmp build/gds/pair_cmp.gds
    python -m tumbleslew.netlist pair build/netlist/pair_cmp.spice

`make pair-offset` runs the pair's offset bench over 40 seeds at tt on the schematic and holds mean +/- 3 sigma to the comparators' 8 mV design target, tighter than the 15 mV that sign-off holds it to.

## History

No release has been cut yet.
