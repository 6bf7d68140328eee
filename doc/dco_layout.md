# DCO core layout

The drawn core `dco_core` holds the cross-coupled pair, the PMOS tail with its gate filter, the fixed capacitor and both capacitor banks of the LC oscillator. The coil stays outside as a model. `layout/dco_core.py` draws the top cell with gdstk from kit devices made by Magic's generators, and places the bank cells from `layout/banks.py`. It reads every device count and size from `circuits/dco_core.sp` when it runs, so a trim of the schematic needs no edit of the script.

![DCO core layout](img/dco_core_layout.png)

The picture shows the drawn GDS of the layout written by `make layout` (`make layout-png`), tail at the top and fine bank at the bottom.

## Floorplan

The core is 94.2 um wide and 259.6 um tall (24,460 um² by LVS). The axis of symmetry is x = 0, with everything on `tankp` left of it and its mirror image on `tankn` right of it. Two vertical met4 rails, 8 um wide at |x| = 36 to 44 um, carry the tank over the full height, and every block joins them. The blocks are stacked as follows, from the top.

| Block | y (um) | Contents |
|---|---|---|
| Tail and filter | 148.5 to 259.5 | filter resistor in 3 segments, 4 tail rows of 40 fingers, 7 filter capacitor rows of 13 fingers, in one n-well |
| Pair | 131.5 to 149.1 | 8 pieces of 4 fingers in the order A B B A B A A B, a dummy at each end |
| Fixed capacitor | 110.1 to 132.1 | 3 rows a side of 50, 49 and 49 fingers, a dummy at each end of a row |
| Coarse bank | 50.7 to 109.1 | cell `coarse_bank` |
| Fine bank | 4.4 to 49.7 | cell `fine_bank` |
| Line strip | 0 to 4.4 | control lines to the bottom edge |

Each block of the top cell sits in its own p-tap guard ring at `vss`, and stacked rings share a side. A met2 spine outside the rings at x = -47.7 to -46.9 um ties every ring and both banks' `vss` pins together, which makes `vss` the one ground. The tail and filter sit in an n-well whose n-tap ring ends at |x| = 36 um, so that no supply wire lies under a rail, and n-tap strips between the PMOS rows keep every p-diffusion within 15 um of a tap. `vdd` reaches the coarse bank's inverters by a met4 column from the filter's supply strap.

## Symmetry and tank wires

The fixed capacitor and the guard rings are drawn once and mirrored. The pair is common-centroid: A (`xpairp`, drain on `tankp`) and B (`xpairn`) have the same centroid, and the row maps onto itself when it is mirrored and the two nets are swapped. Each net's tank wires in the pair are the mirror images of the other net's, so both sides have the same length and width. Each gate strap reaches one near and one far met3 track, so both gates see the same wire.

| Wire | Layer | Width (um) | Length a side (um) |
|---|---|---|---|
| Rail | met4 | 8 | 255 |
| Pair drain track | met2 | 1.2 | 51.5 |
| Pair gate tracks, near and far | met3 | 0.8 | 53.7 each |
| Pair gate stubs, 4 pieces | met2 | 1.0 | one near and one far a piece |
| Fixed capacitor gate straps, 6 a side | met1 under met2 | 0.65 | 30.7 (met1), 35.4 (met2) |

## Devices

| Part | Drawn as | Reason |
|---|---|---|
| Pair | nfet_01v8_lvt W = 5 um, L = 0.18 um, 8 pieces of `m` / 4 fingers | common-centroid and mirror-symmetric; both gate ends strapped |
| Tail | pfet_01v8 W = 5 um, L = 1 um, rows of 40 fingers on the axis | 160 units as the schematic gives; dummies at the row ends |
| Filter resistor | res_xhigh_po_0p35, l = 134 um in 3 segments in series | LVS merges the segments; 3 segments fit inside the well's width |
| Filter capacitor | pfet_01v8 W = L = 5 um, rows of 13 fingers | gate on `vbpf`, the rest on `vdd`; the script takes the terminals from the schematic |
| Fixed capacitor | nfet_01v8_lvt W = 4 um, L = 0.25 um, `m` fingers a side | gate on the tank; every finger contacted at both ends for a low gate resistance |

Every transistor comes from `kit_device` in `layout/kitdev.py`. The script adds poly, li and met1 straps across both gate ends of each device, with a contact on every finger. The dummies short gate, source and drain to the rail of their well, so LVS drops them.

## Ports

| Port | Layer | Place |
|---|---|---|
| `tankp`, `tankn` | met4 | rails, top end |
| `ct`, `vdd`, `vbp` | met3 | top edge |
| `vss` | met1 | top guard ring |
| `coarse4..0`, `fcell14..0`, `fine3..0` | met2 | bottom edge |

The coarse lines run down the fine bank's met3 channel (|x| up to 4 um) and turn outwards in the line strip, so that they leave the bottom edge beside the fine lines.

## Building and checking

| Command | Does |
|---|---|
| `make layout` | writes `build/gds/dco_core.gds` |
| `make layout-png` | writes the picture above with KLayout |
| `make layout-check` | `signoff run signoff/dco_core.toml --only drc,lvs`, then `make extract` |
| `make extract` | Magic's flat extraction into `build/extracted/dco_core.spice` and the merged netlist `dco_core_merged.spice` that the benches simulate |

The script needs `layout/banks.py`; `python3 layout/dco_core.py --no-banks` draws the core without them. If the bank cells change, the script searches the coarse bank for a free column to its `vdd` pin and stops with an error if it finds none.

## Results

`signoff run signoff/dco_core.toml` passes DRC (no error in Magic's full rules or in the kit's KLayout deck), LVS (sizes within 1%), the extraction and the row `drawn_coverage`, and both its planted faults are caught (Planted faults, below). It did so in the clean-clone `.ci/run` of commit ef1087b on 23 December 2026, where `dco_core.area_um2` is 24,462 um².

The table compares the extracted layout with 148 fixed-capacitor fingers a side (`make extract`, Magic's capacitance to `vss` and to every other net, summed per node) with the wire estimates that the schematic runs carry. The block figures for the tank come from each block extracted alone with its piece of the rails.

| Node | Estimate (fF) | Extracted layout (fF) |
|---|---|---|
| `tankp`, whole core | 115 to `vss`, 4 to `tankn` | 302.2 (200.9 to `vss`, 11.7 to `tankn`) |
| `tankn`, whole core | 115 to `vss`, 4 to `tankp` | 300.5 (199.5 to `vss`) |
| Tank, fixed capacitor block, a side | 48 | 115.1, drawn with 172 fingers |
| Tank, pair block, a side | 11, with 4 across | 53.9, with 11.7 across |
| Tank, rails over the tail block, a side | part of the rail's 24 | 21.3 |
| Tank, coarse bank, a side | 12 | 76.0 |
| Tank, fine bank, a side | 16 | 50.2 |
| `ct` | 40 | 219.2, all to `vdd` and `vbpf` |
| `vbpf` | 30 | 751, nearly all to `vdd` |
| `fcell0` to `fcell14` | 17 each | 20.3 to 24.2 |
| `fine0` to `fine3` | 17 each | 19.2 to 20.1 |
| `coarse0` to `coarse4` | none | 14.0 to 22.5 |
| Coarse switch nodes a and b, bits 0 to 4 | 1.2 a unit (1.2 to 19.2) | 6.7 to 7.0, 10.6 to 10.9, 19.5 to 19.8, 33.6 to 33.8 and 60.9 to 61.5 |

The first extraction, with 172 fingers a side, carried about 200 fF a side more on the tank than the estimates, most of it in the fixed capacitor's gate straps (poly, li and met1) and the banks' wiring. At ff that put coarse 0 at fine 128 near 3.23 GHz, below the band search's 3.2833 GHz, so the fixed capacitor was trimmed to 148 fingers a side on the extracted core. `circuits/dco_core.sp` gives the count and the script reads it, so the trim needed no edit of the layout. The coarse switch nodes carry about 3.8 fF a unit against the 1.2 estimated, because the generator's MIM and the switch's fingers couple the two plates; this and the smaller fixed capacitor raise the largest coarse step at ss from 0.46 % on the schematic to 0.57 %, against the limit of 0.6 % (`doc/dco.md`).

## Planted faults

`tests/faults/layout_tank_shield.patch` is a deliberate test bug that the sign-off applies to a copy of the project. It draws a met3 shield beneath the `tankp` rail and straps it across the fixed capacitor to the `tankn` rail. LVS still matches, because the shield is wiring of `tankn`, but about 170 fF then couple the two sides of the tank, and the row `drawn_coverage` misses at every corner (-183, -194 and -209 MHz at tt, ss and ff in a trial of `signoff sim signoff/dco_core.toml dco_drawn` on the patched copy).

`tests/faults/fixed_cap_untrimmed.patch` is a slip in the schematic: it leaves the fixed capacitor at the 172 fingers a side that it had before the trim on the extracted core, while the comment beside it still says 148. The layout script reads the count from the schematic, so the drawn core follows and LVS still matches. The row `drawn_coverage` then misses at every corner: -18.1, -25.3 and -51.7 MHz at tt, ss and ff (`signoff run signoff/dco_core.toml --only faults -v`, extracted layout of the patched copy). The fault adds about 1.2 CPU-minutes to a sign-off run.

