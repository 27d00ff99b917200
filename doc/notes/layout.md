# Core layout

The core is drawn by one gdstk script, layout/sram_core.py, under the kit's ordinary logic rules. `make layout` writes build/layout/sram_core.gds, and `$PYTHON_EXE layout/plot_core.py` renders doc/sram_core.png from it.

## Bitcell

We use a thin 6T cell, 6.00 um along the word line by 0.91 um along the bitline (5.46 um2, against the 8 um2 that we aimed at). sram_half is drawn once. Its access and pull-down NMOS share one vertical n-diffusion (0.63 and 1.0 um wide), and its pull-up PMOS sits beside them in the column's n-well. sram_cell places the half a second time turned by 180 degrees about the cell centre, so the two halves are mirror images in both axes and every device of one has its twin in the other.

Poly runs in two horizontal tracks. Each track carries the access gate of one half and the inverter gate of the other. An inverter gate crosses the middle of the cell and is contacted beside the far storage node, so both storage nodes stay on li and never cross each other. The access gates of neighbouring columns meet in a poly bar on the column edge, where one contact takes both to the word line.

| Net | Layer | Where |
|---|---|---|
| bl, blb | met1, vertical | over the access diffusion, one contact for each pair of rows |
| wl | met2, horizontal, 0.26 um | mid-cell, contacted on every column edge |
| vss | met2, horizontal, 0.26 um | on every row edge, joined by met1 straps at both ends of the array |
| vdd | met1, 1.82 um | down the middle of each column, joined by a met2 rail in the precharge row |
| q, qb | li | inside the cell |

Alternate rows are mirrored, so neighbouring rows share the vss, vdd and bitline contacts on their common edge. The bitline contacts are placed with the array (cell bitline_contact), once for each pair of rows, rather than in the cell.

An unmirrored row has its bl contact on its top edge and its blb contact on its bottom edge. A group of n rows between tap rows has n + 1 edges, an odd number, so one bitline gets one contact more than the other in every group. With all three groups alike, bl had 8 contacts and blb 11, and blb carried three more drain junctions. The middle group of 8 rows now starts with a mirrored row, which turns its surplus to bl: bl has 9 contacts and blb 10 in every column (counted in the GDS from `make layout`). The one left over follows from the 19 edges and cannot be balanced without a row more or less. `signoff run signoff/core.toml` passed after the change, with word line to a 100 mV split at 0.009 to 0.065 ns as before.

The wide cell makes the bitlines short and the word lines long. A bitline crosses 16.8 um of array and a word line 96.0 um.

## Floor plan

From the foot up the core holds the precharge row (2.34 um), rows 0 to 3, a tap row (1.12 um), rows 4 to 11, a second tap row and rows 12 to 15. Row 15 is the farthest from the precharge row. The array is 96.0 by 16.80 um and the core's bounding box 100.4 by 19.47 um.

Each column's precharge devices (two PMOS of 0.84/0.15 um and the 0.42/0.15 um equalizer) share one p-diffusion. The equalizer is a horizontal strip that joins the two drains above the pre_n gate and has a vertical gate of its own, so bl and blb cross nothing. pre_n is poly within the row and is strapped to a met2 line on every column edge. The bitlines go on through the row on met1 to the foot of the core, where the sense amplifiers and write drivers join them.

Each tap row holds a p-tap across every column edge and an n-tap in every column's n-well, and a strip of n-taps lies under the precharge devices. The kit's Magic rules (libs.tech/magic/sky130A.tech, LU.2 and LU.3) require every diffusion to lie within 15 um of a contacted tap in its own well. The same file's note on layer LOWTAPDENSITY gives 6 um in the 250 um band along the die edge, next to the pads. We hold 6 um so that the macro can be placed anywhere. The farthest diffusion lies four row pitches and half a tap row from a tap contact, under 4.5 um.

## Ports

| Port | Layer | Label |
|---|---|---|
| wl0 to wl15 | met2 | left end of each word line |
| bl0 to bl15, blb0 to blb15 | met1 | foot of each bitline |
| pre_n | met2 | left end |
| vdd | met2 | left end of the rail in the precharge row |
| vss | met1 | top of the left strap |

## Results

Run: `signoff run signoff/core.toml --only drc,lvs,pex --out build/layout_work/run -j 2`.

| Check | Result |
|---|---|
| drc, KLayout sky130A_mr.drc and Magic full rules | no violation |
| lvs, Magic and netgen | 1584 devices and 51 ports match |
| pex | 1083 fF of wiring (sram_core.wiring_fF) |
| area | 1954.8 um2 (sram_core.area_um2), against an aim of 2,500 um2 |

The wiring capacitance of single nets is the sum of the capacitors on the net in the netlist written by `signoff extract signoff/core.toml sram_core`. Junction capacitance is not in it, because Magic gives the devices as, ad, ps and pd instead.

| Net | Wire | Wiring capacitance (fF) |
|---|---|---|
| bl0 | met1, 19.3 um from the foot to the top of the array | 4.50 |
| blb0 | met1, 19.3 um | 4.55 |
| wl0 | met2, 97.8 um including the port end | 31.6 |
| pre_n | poly with a met2 strap | 32.7 |
| xr0c0_q | li | 0.83 |

In the extracted netlist the storage nodes of the cell in row R and column C are named `xrRcC_q` and `xrRcC_qb`. A bench that starts a cell with `.ic v(xdut.xcore.xr0c0.q)=0` on the schematic therefore needs `v(xdut.xcore.xr0c0_q)` on the extraction. We checked that this holds for all 256 cells, each q reaching its bl through the access device of its own word line.

## Layout fault

tests/faults/core_bitline_contact_missing.patch leaves out the bl contact that rows 7 and 8 of column 5 share (rows 8 and 9 before the middle group was mirrored, when that edge held bl). In a copy of the project, after `make layout`, `signoff run signoff/core.toml --only lvs` failed with "port bl5 lacks 2 nfet_01v8 source/drain", and the unpatched script passed. The patch was rewritten for the mirrored middle group, and `signoff run signoff/core.toml` catches it again (faults 1 of 1).

## Design failures

- li.5 on the n-tap contacts of the tap row. The li strip ended 0.06 um past the outer contacts, and li must pass a contact by 0.08 um on two opposite sides. The strip was lengthened.
- met2 enclosure of via1 (m2.4_a, met2.5) at the right end of the array. Each cell draws its word line, and the precharge cell its pre_n line, up to its own edge, but the via of the contact shared with the next column is centred on that edge. The vias of the last column therefore hung 0.075 um past the end of met2. Each line now ends in a 0.3 um stub past the last column.
- Latch-up distance. The first floor plan had one tap row in the middle of the array, which left the precharge diffusion 9.7 um from a well tap. That met LU.3's 15 um but not the 6 um near the pads. Two tap rows (groups of 4, 8 and 4 rows) brought the array within 4.5 um but left the ends of the precharge devices at 6.2 um, so a strip of n-taps was added under them.
