# Column layout: write driver and output latch

The write driver and the output latch are drawn by layout/column.py under the kit's ordinary logic rules, in the column frame that the sense amplifier shares. Each cell is 6.00 um wide with its top edge at y = 0. `make layout` writes build/layout/write_driver.gds and build/layout/output_latch.gds. Both cells are flat, with no subcells.

## Write driver

The write driver is 6.00 by 4.65 um. It has three bands from the top down.

- The two pull-down stacks sit under their bitlines, BL's on the left and BLB's on the right as its mirror image. Each stack is one vertical diffusion 1.0 um wide with two horizontal gates, WEN above and the data gate below, and its drain contact lies under the bitline. Both gates are contacted on the inner side.
- The latch's PMOS strip sits in an n-well band across the whole width.
- The latch's NMOS strip lies below it.

The two latch strips put their gates in the same columns: data, the two clocks, keeper and store. The data gate (d), the keeper gate (y) and the store gate (x) are shared by both strips. The clocks cross between the strips (le_n then le on the PMOS, le then le_n on the NMOS), so the PMOS clock gates are contacted above their strip and the NMOS ones below theirs. The PMOS clock gate for le reaches its line through a jog under the PMOS strip.

The stacks' data gates reach the latch through two short met2 tracks, one for x and one for y, and each stack's stub crosses both. BL's stack takes its via on the x track and BLB's on the y track, so the planted fault moves only those two vias.

The stacks' diffusion starts 385 nm below the top edge. The core's well-tap NSDM ends 60 nm above its foot, and the stacks' NSDM must keep 0.38 um from it.

Wells and substrate are tied left of the latch strips (an n-tap and a p-tap), and the substrate right of them too. By the drawn coordinates every diffusion lies within 4.0 um of a tap contact of its own well, the PMOS strip's right end being the farthest.

The cell is 0.65 um taller than the 4 um planned for the column cells. The stacks take 1.16 um with their gate contacts 210 nm apart, the n-well must keep 0.34 um from their n+ diffusion, and the NMOS clock contacts need a row of their own under the NMOS strip.

| Net | Layer | Where |
|---|---|---|
| bl, blb | met1, 170 nm, vertical | x = 945 and 5055 nm, top edge to bottom edge |
| wen | met2, 260 nm | y = -725 nm, whole width |
| le_n | met2, 260 nm | y = -3330 nm, between the latch strips |
| le | met2, 260 nm | y = -4330 nm, under the NMOS strip |
| vdd | met2, 260 nm | y = -2400 nm, over the PMOS strip |
| vss | met2, 260 nm | y = -3845 nm, over the NMOS strip |
| d | met1 pin | x = 1625, y = -4330 nm, on the data gate's contact |
| x, y | met2 tracks | y = -1205 and -1605 nm, x = 1.4 to 4.6 um |

## Output latch

The output latch is 6.00 by 3.375 um, 0.625 um under the plan. Its NMOS strip lies on top and its PMOS strip below it in an n-well band across the whole width. The n-well keeps 0.655 um from the bottom edge, half the well spacing, and the room above the bottom edge carries the latch's cross-coupling.

The height is the sum of its parts, from the top down:

- 0.315 um above the NMOS strip, so that its NSDM keeps half the implant spacing from the edge,
- the NMOS strip, 0.63 um for the input devices (the feedback and inverter NMOS are 0.42 um and hang from the same top line),
- 0.595 um between the strips, where the input gates are contacted (a poly contact must keep 0.19 um from n diffusion and 0.235 um from p diffusion),
- the PMOS strip, 1.0 um for the input devices (the inverter PMOS are 0.84 um and the feedback PMOS 0.42 um),
- 0.835 um under it, the n-well's 0.18 um enclosure and its 0.655 um from the bottom edge.

Before the devices were resized the strips were 0.84 and 1.68 um (Output latch, Sizing).

The six gate columns are, from the left, the Q inverter, the set NAND's feedback and input, the reset NAND's input and feedback, and the QB inverter. Every gate is shared by both strips. The NMOS strip is cut in three, because each inverter's NMOS needs a vss end beside a NAND stack that ends in its output node. The inputs run straight down from the top edge at SA_Q_X and SA_QB_X onto the two input gates, which are contacted between the strips.

Each feedback gate shares its poly with the inverter gate beside it, through a poly bar under the PMOS strip. set_node and rst_node cross under the PMOS strip, set_node on li and rst_node on met1. The NMOS of each NAND stack has its input device at the vss end, as the schematic says. The p-taps sit on the vss contact row, so their PSDM keeps 0.56 um from the PMOS strip's. Taps at both ends hold every diffusion within 2.6 um of a tap contact of its own well, by the drawn coordinates.

| Net | Layer | Where |
|---|---|---|
| set_n, reset_n | met1, 170 nm, vertical | x = 2400 and 3600 nm, from the top edge to the input gates |
| q, qb | met1, 170 nm, vertical | x = 1015 and 4985 nm, from the output contacts to the bottom edge |
| vss | met2, 260 nm | y = -525 nm, whole width |
| vdd | met2, 260 nm | y = -1750 nm, whole width |

## Edges

Both cells keep every shape at least half its layer's spacing from all four edges, except the met2 lines, the n-well bands that run to both side edges, and the vertical met1 lines of the frame (for example NSDM and PSDM 190 nm, poly 110 nm, li 90 nm). At the write driver's top edge the core's own rules apply instead (no n+ diffusion within 0.34 um, NSDM 0.38 um from the core's).

## Results

Sign-off checks on a scratch configuration that includes signoff/column.limits.toml and lists the two cells with their layouts (`signoff run CONFIG --only drc,lvs,pex`):

| Check | write_driver | output_latch |
|---|---|---|
| drc, KLayout sky130A_mr.drc and Magic full rules | no violation | no violation |
| lvs, Magic and netgen | 14 devices and 8 ports match | 12 devices and 6 ports match |
| pex, wiring | 10.43 fF | 5.54 fF |
| area | 27.90 um2 | 20.25 um2 |

The output latch's column is from `signoff run signoff/column.toml --only drc,lvs,pex` on the resized latch (6.48 fF of wiring and 25.65 um2 before).

Abutment was checked with the kit's KLayout deck on scratch top cells, flattened (`klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd feol=1 -rd beol=1 -rd offgrid=1`). Three copies of each cell side by side at the 6.00 um pitch gave no violation. The core from `make layout` with 16 write drivers under its foot (the write driver's top edge on the core's y = -2340 nm line) gave no violation either. The resized output latch was checked the same way, three copies side by side under three sense amplifiers with each amplifier's foot on the latch's top edge, and gave no violation. The same cell at a 5.80 um pitch gave 8, so the deck saw the shapes.

The project rows are in signoff/column.toml, each on one cell alone at every corner, from `signoff run signoff/column.toml --only spec` on the extracted cells. The latch times are from that run on the resized latch (before: 0.254, 0.363, 0.184, 0.304 and 0.309 ns in the order of the table):

| Corner | Write flip time (ns), limit 1.0 | Latch time (ns), limit 0.40 |
|---|---|---|
| tt | 0.352 | 0.246 |
| ss_hot | 0.567 | 0.358 |
| ff_cold | 0.227 | 0.180 |
| fastn_hot | 0.421 | 0.287 |
| slown_cold | 0.443 | 0.308 |

## Testbenches

benches/column/write_driver_write.sp writes 0 into a cell that holds 1 and then writes 1 back, and times WEN at 50% to the cell's storage nodes crossing. The figure is the slower of the two writes. The driver sees its real next stage: 16 cells from the cell schematic, the precharge and equalize PMOS of the core's precharge row, the sense amplifier's input pair and tail as kit devices (off, with the internal nodes held at VDD as during a write), and the 4.5 fF of bitline wire of the extracted core (Core layout, Results). WEN comes from a buf_4 with 65 fF for the other 15 drivers and the line, and the word line from a buf_4 with 65 fF for its wire and the other columns' access gates. The word line rises 0.2 ns before WEN, so the figure is the driver's and the cell's. The limit of 1.0 ns leaves more than 3 ns of the 4.4 ns that the word line is high at ss_hot, where CLK to word line is 0.617 ns in the CI run of `signoff run signoff/batram.toml` (Batram datasheet, Read detail and energy).

benches/column/output_latch_delay.sp clears the latch with reset_n, then sets it and resets it, and times each input at 50% to the later of Q and QB at 50%. Each output drives an inv_1 and 5 fF. Each input comes from an inv_1 that also drives camp, 30 fF, on the input node. The inverter's falling edge is cleaner than the amplifier's, whose other output dips while it decides, and that dip slows the latch. We therefore compared the bench with the same deck driven by the sense amplifier's schematic (a 110 mV split, as in the offset bench), both on the latch's schematic, each with `signoff sim` on a scratch configuration. Behind the amplifier the falling output took 153 ps from 90 to 10% at tt and the other output dipped to 1.2 V. With camp at 30 fF the latch time is at or above the one behind the amplifier at every corner:

| Corner | Behind the amplifier (ns) | camp 20 fF (ns) | camp 30 fF (ns) |
|---|---|---|---|
| tt | 0.209 | 0.203 | 0.220 |
| ss_hot | 0.297 | 0.291 | 0.314 |
| ff_cold | 0.150 | 0.148 | 0.159 |
| fastn_hot | 0.261 | 0.245 | 0.264 |
| slown_cold | 0.243 | 0.244 | 0.268 |

The table was made on the latch as first sized. We repeated the comparison on the resized latch's schematic, and camp at 30 fF still gives the longer time at every corner (0.202 against 0.195 ns at tt, 0.290 against 0.280 ns at ss_hot, 0.149 against 0.142 ns at ff_cold, 0.236 against 0.235 ns at fastn_hot, 0.252 against 0.233 ns at slown_cold, the same two benches on a scratch configuration with both cells on their schematics, `signoff sim <scratch> output_latch_delay offset --samples 0`).

**Stand-in checked against the drawn amplifier.** With both column cells drawn, the comparison was repeated on the extractions, against the mean latch time of the 30 mismatch samples of the offset bench (`signoff sim signoff/batram.toml offset --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 2`, on the redrawn amplifier and the resized latch). At 30 fF the bench was 1.5 to 5% faster than the latch behind the extracted amplifier at every corner (0.358 against 0.364 ns at ss_hot, 0.287 against 0.303 ns at fastn_hot), so camp went to 45 fF, the least of 40, 45 and 50 fF that is at or above that mean at every corner (`signoff sim signoff/column.toml output_latch_delay --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 5`):

| Corner | Behind the extracted amplifier, mean (max) of 30 samples (ns) | camp 30 fF (ns) | camp 40 fF (ns) | camp 45 fF (ns) | camp 50 fF (ns) |
|---|---|---|---|---|---|
| tt | 0.252 (0.268) | 0.246 | 0.259 | 0.265 | 0.270 |
| ss_hot | 0.364 (0.395) | 0.358 | 0.374 | 0.381 | 0.388 |
| ff_cold | 0.182 (0.190) | 0.180 | 0.188 | 0.192 | 0.196 |
| fastn_hot | 0.303 (0.321) | 0.287 | 0.301 | 0.308 | 0.314 |
| slown_cold | 0.310 (0.339) | 0.308 | 0.327 | 0.336 | 0.345 |

The slowest samples come from amplifiers with a large offset, which decide late on the offset bench's 110 mV split and let their outputs fall slowly. At the macro's split of more than 1 V they do not arise, but once the split is cut toward 100 mV the row's margin at ss_hot (0.381 against 0.40 ns) is the one to watch.

The extracted latch is 21 to 24% slower than its schematic in this bench (0.246 against 0.202 ns at tt, 0.358 against 0.290 ns at ss_hot). It was 13 to 16% slower before the resizing (0.254 against 0.220 ns at tt, 0.363 against 0.314 ns at ss_hot), because the wiring has not shrunk with the gates.

## Fault

tests/faults/write_driver_wrong_bitline.patch swaps the data gates of the two pull-down stacks in cells/write_driver.spice and in layout/column.py, where each stack's via moves to the other track. Its entry in signoff/batram.toml rebuilds the layout with `make layout`.

A patch of the schematic alone no longer serves once the macro simulates the extracted driver. In a patched copy with the layout left clean, `signoff run CONFIG --only lvs` on the scratch configuration failed with "devices wired differently" on xbld and xbbd. With the layout patched too, LVS matched and the extraction carried the swap (blm gated by y, bbm by x).

We tried the fault on the macro with a `[[cell]]` entry for write_driver's layout added to signoff/batram.toml, in a working copy only, so that the read bench simulated the extracted driver. `signoff sim signoff/batram.toml read --corner tt` gave:

| Copy | Readback errors | Energy per read |
|---|---|---|
| clean | 0 | 6.11 pJ |
| patched, after `make layout` | 384 | no figure, so read_energy fails |

## Design failures

- li spacing at the stack's drain contact (li.3). The drain's li strip ran 80 nm past its outer contacts along x and came within 110 nm of the WEN gate's contact. The strip now takes its 80 nm enclosure above and below the contacts.
- Tap contact enclosure (licon.7). The taps were 290 nm high, and a tap must pass its contact by 0.12 um in one direction. The taps are 410 nm high.
- psdm.1 between the write driver's p-taps and the PMOS strip's implant, 0.36 um apart. The p-taps were moved 45 nm down.
- met1 spacing between the vss drop from the stacks and the bitline (m1.2), 95 nm. The drop moved to x = 560 nm and its via takes the 85 nm enclosure above and below.
- A source contact 5 nm from a width step (licon.5a). The lower contact of the store PMOS's source sat in the 0.84 um part, which started 5 nm before it. The region grew from 330 to 370 nm.
- NSDM under the core's foot (nsdm.1). The core's well-tap NSDM ends 60 nm above its foot, and the tap itself 185 nm above it. With the write driver under the core, the stacks' NSDM came 0.35 um from the core's at the corner. The stacks' diffusion moved 40 nm down, and the cell grew to 4.65 um.
- The output latch's bar contacts (poly.2 and LVS). Each contact pad sat 35 nm below its poly bar instead of on it, which left both latch nodes split from their gates. The pads now overlap the bars.
- NSDM 125 nm from the output latch's top edge. The sense amplifier above is drawn on its own, so every edge keeps half the implant spacing. The latch moved 65 nm down.
- met1 notch between an input line and its gate contact (m1.2). The jog was narrower than the contact's met1, which left a 130 nm slot between the line and the pad. The jog is now as high as the pad.
- psdm.1 between the output latch's p-taps and the PMOS strip's implant, 0.305 um apart, once the resized strips moved closer together. The p-taps moved 210 nm up onto the vss contact row.
- li.3 between the input NMOS's shared source and the input gate contacts (Magic and KLayout). Two contacts in the 0.63 um source brought its li within 114 nm of the contacts' li, diagonally. The source has one contact, on the vss row.
- Poly contact to p diffusion (Magic, licon.9 and psdm.5a). With 0.55 um between the strips the input gate contacts were 0.19 um from the PMOS diffusion, where 0.235 um is needed. The gap between the strips is 0.595 um.
- Diffusion contacts outside a narrower device (licon.5a and licon.5c, Magic). With the output PMOS narrower than the input PMOS, the lower contact row followed the strip's bottom edge and fell outside the output devices. The rows now follow the narrower device.
- The first write bench combined its checks with `and` in a `let`, which ngspice does not evaluate there, so the run stopped on a missing vector. The checks moved into the `if`.
