# Guard ring cases

Each JSON file here describes one test layout for the guard ring check. At test time `tests/ringgds.py` draws it into a GDS and a rings sidecar, and the test expects the check to return exactly the lines listed under `faults`. An empty list means the layout must pass.

A ring is drawn as four tap rectangles, the top and bottom ones running the full width of the box, with its implant (and an n-well for an n tap) around them. Licon and mcon squares of 0.17 um are centred on the centreline, and li1 and met1 cover the whole ring. A piece of device diffusion sits inside the innermost ring.

| Key | Meaning |
|---|---|
| `name`, `tap`, `net`, `box`, `width` | Copied into the sidecar. |
| `licon`, `mcon` | `pitch` in um for evenly spaced contacts, and optional `gaps`, a list of `[position, length]` in um that are left without contacts; or `at`, a list of the positions in um of the only contacts drawn. |
| `label` | Text of the met1 label at the middle of the bottom side. It defaults to `net`, and `null` leaves it out. |
| `open_side` | `left`, `right`, `top` or `bottom`, or a list of them. Those tap rectangles are not drawn. |
| `corner_gap` | Length in um by which the left side stops short of the top side. |

Positions are measured anticlockwise along the centreline from its lower left corner.
