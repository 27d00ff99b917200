# Output latch

The output latch is a NAND SR latch. set_n (sa_q_n) sets it and reset_n (sa_qb_n) resets it, and both high hold it, so Q and QB keep their value through writes and precharge. Q is an inverter on the reset node and QB an inverter on the set node. Each output drives one sky130_fd_sc_hd__inv_1 and 5 fF of wire, and the devices are sized for the least energy a read that does not slow the macro's read access at ss_hot.

| Device | W/L (um) | Reason |
|---|---|---|
| NAND input PMOS | 1.0 / 0.15 | switching threshold on the amplifier's slow fall, read access |
| NAND feedback PMOS | 0.42 / 0.15 | holds only |
| NAND feedback NMOS | 0.42 / 0.15 | its gate loads the other latch node |
| NAND input NMOS | 0.63 / 0.15 | at the ground end, in the pull-down when the other input reads |
| Q, QB inverters | 0.84 / 0.42 PMOS / NMOS | the rising output is the later one |

A set raises set_node through the input PMOS, then pulls rst_node down through the feedback and input NMOS in series, then raises Q. QB falls a stage earlier, after set_node alone, and a reset is the mirror image. The output that rises is therefore always the later one, so the output NMOS is minimum and only the output PMOS is sized for the load.

## Load

Each output carries the following, about 8.3 fF in all against 8.9 fF with the former 1.68/0.84 um inverter:

- the inv_1 input, 2.30 fF (pin A in the kit's Liberty file sky130_fd_sc_hd__tt_025C_1v80), an nfet_01v8 of 0.65/0.15 um and a pfet_01v8_hvt of 1.0/0.15 um,
- 5 fF of wire,
- the output inverter's own drains, 0.57 fF averaged over a full swing (0.78 fF at zero bias), from the extracted areas and perimeters (PMOS 0.2226 um2 and 2.21 um, NMOS 0.1113 um2 and 1.37 um) and the cj, cjsw and cjswg of the kit's tt models (1.09 fF with the former inverter),
- 0.43 fF of the cell's own wiring on q and qb (`signoff extract signoff/column.toml output_latch`), 0.55 fF before.

## Sizing

The sizes were explored on the schematic with a scratch configuration that includes signoff/column.limits.toml, lists the extracted sense amplifier and a latch schematic of each size, and holds three benches: output_latch_delay, output_latch_energy (benches/column/output_latch_energy.sp, below) and offset (`signoff sim <scratch> output_latch_delay output_latch_energy offset`, kit cells extracted). "Offset bench, ss_hot" is the sense time plus the latch time of its nominal read at ss_hot (110 mV split), the part of read access that the latch changes.

| Sizes (input P, input N, feedback N, output P/N) | Latch time ss_hot (ns) | Offset bench, ss_hot (ps) | Latch energy, toggling read at tt (fJ) |
|---|---|---|---|
| 0.84, 0.84, 0.84, 1.68/0.84 (before) | 0.314 | 694.3 | 62.0 |
| 0.84, 0.84, 0.84, 0.84/0.42 | 0.303 | 682.6 | 53.9 |
| 0.84, 0.63, 0.42, 0.84/0.42 | 0.308 | 686.2 | 48.4 |
| 0.84, 0.42, 0.42, 0.84/0.42 | 0.322 | 702.6 | 47.1 |
| 0.55, 0.63, 0.42, 0.84/0.42 | 0.351 | 728.0 | 46.7 |
| 0.84, 0.63, 0.42, 0.84/0.50 | 0.313 | 691.9 | 49.0 |
| 1.0, 0.63, 0.42, 0.84/0.42 | 0.296 | 676.0 | 49.2 |

The former output inverter was too large for its load. Halving it cut the energy and made the latch faster, because rst_node and set_node drive the output gates through the two-NMOS stack. A wider output NMOS only loads that stack. The feedback NMOS at minimum width was no slower than at 0.84 um in the sweep, since its gate is part of the other node's load. The input NMOS is the series device of the other node's pull-down, and at 0.42 um it saves 1.3 fJ but costs 16 ps in the offset bench's read at ss_hot. The input PMOS sets the threshold at which the NAND answers the amplifier's slow falling output, and narrower devices are slow (0.55 um costs 42 ps). The sense time moved by at most 2.4 ps at tt and 3.4 ps at ss_hot over the whole table, so the amplifier gains little from smaller input gates, because its outputs carry 6.5 fF of their own wiring.

Five layouts were then drawn and extracted, and the same benches were run on each with the extracted latch (`signoff sim <scratch> output_latch_delay output_latch_energy offset --samples 0`, the scratch configuration now listing the latch's layout):

| Sizes (input P, input N, output P) | Height (um) | Latch time ss_hot (ns) | Offset bench, ss_hot (ps) | Latch energy at tt (fJ) |
|---|---|---|---|---|
| before (0.84, 0.84, 1.68) | 4.275 | 0.363 | 748.0 | 71.2 |
| 0.84, 0.63, 0.84 | 3.215 | 0.370 | 753.0 | 56.5 |
| 1.0, 0.63, 0.84 (chosen) | 3.375 | 0.358 | 741.8 | 57.6 |
| 1.0, 0.63, 1.0 | 3.375 | 0.352 | 736.3 | 58.5 |
| 0.84, 0.84, 0.84 | 3.425 | 0.366 | 749.2 | 58.3 |
| 0.84, 0.84, 1.0 | 3.585 | 0.363 | 746.2 | 59.5 |

The chosen sizes take the least energy of those that do not slow the offset bench's read at ss_hot. The 1.0 um output PMOS would cost nothing in height, but it adds 0.9 fJ for 5.5 ps that read access does not need.

## Results

Before is commit 2deb2a7, after is this change. The latch times are `signoff sim signoff/column.toml output_latch_delay --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 2` on the extracted latch. The latch energy is benches/column/output_latch_energy.sp run on the extracted latch with the scratch configuration above. The offset bench figures are `signoff sim signoff/batram.toml offset --corner tt --samples 0` and, with 30 samples, `signoff sim signoff/batram.toml offset --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 2`. The macro figures are `signoff sim signoff/batram.toml read --corner ss_hot` and `--corner tt`. The before figures of the offset and read benches came from a copy of signoff/batram.toml whose output_latch entry names the GDS and schematic of commit 2deb2a7.

| Figure | Before | After |
|---|---|---|
| Latch time, tt (ns) | 0.254 | 0.246 |
| Latch time, ss_hot (ns), limit 0.40 | 0.363 | 0.358 |
| Latch time, ff_cold (ns) | 0.184 | 0.180 |
| Latch time, fastn_hot (ns) | 0.304 | 0.287 |
| Latch time, slown_cold (ns) | 0.309 | 0.308 |
| Latch and loads, read that toggles, tt (fJ) | 71.2 | 57.6 |
| of which the charge on the latch's inputs (fJ) | 8.5 | 8.2 |
| Latch, read that repeats the held bit, tt (fJ) | 8.3 | 7.9 |
| Amplifier, latch and loads, offset bench at tt (fJ) | 264.8 | 251.0 |
| Amplifier decision, offset bench at tt (ps) | 216.1 | 215.7 |
| Offset sigma, 30 samples, worst corner (fastn_hot, mV), limit 10 | 8.93 | 9.15 |
| Cell height (um) | 4.275 | 3.375 |
| Cell area (um2) | 25.65 | 20.25 |
| Read access at ss_hot (ns) | 1.698 | 1.688 |
| Read energy at tt (pJ) | 7.10 | 6.86 |

The read energy at tt fell by 0.24 pJ, about 15 fJ for each of the 16 columns, close to the 13.6 fJ that the latch bench gives for a toggling read. On its schematic the latch takes 0.288 ns at ss_hot (0.311 ns before, `signoff sim signoff/column.toml output_latch_delay --corner ss_hot --schematic`), so the extracted latch is 24% slower than its schematic. Its wiring (5.54 fF in all, 1.35 fF on set_node and 1.42 fF on rst_node) is nearly as large as before, while the gates that it adds to have shrunk.

## Hysteresis and offset

The input PMOS loads the amplifier's outputs more on the side whose NAND output is high, so the latch pulls the amplifier's decision toward the bit it holds. The 1.0 um input PMOS makes that pull larger. The nominal offset bench on the scratch configuration, run once as it is and once from a copy with the latch's initial state reversed, now gives offsets 4.3 mV apart at tt and 7.0 mV apart at ff_cold, against 3.0 and 5.2 mV before. The layout offset bench, which searches both ways, gives the same spread (4.3 and 7.1 mV, `signoff sim signoff/column.toml layout_offset --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 2`). Its row sense_amp_layout_offset takes the mean of both searches and reads 0.098 mV at worst (ss_hot), against its 1 mV limit.

The offset sigma rose by 0.1 to 0.2 mV at every corner (tt 8.77 to 8.96 mV, fastn_hot 8.93 to 9.15 mV) and its mean moved by -0.5 to -0.8 mV. The two layouts with the 0.84 um input PMOS raised the sigma at fastn_hot by 0.09 to 0.14 mV too (scratch configuration, 30 samples), so part of the rise comes from the smaller latch as a whole. A pull of 3.5 mV is small against a split of more than 1 V. If the split is cut toward 100 mV, the input PMOS can return to 0.84 um with a 1.0 um output PMOS and a 0.84 um input NMOS (the last row of the table above), for 1.9 fJ more a column, 4 ps more in the offset bench's read at ss_hot and a cell 0.21 um taller.

## Testbench

benches/column/output_latch_energy.sp drives the latch as output_latch_delay.sp does, each input from an inv_1 with 30 fF, each output loaded by an inv_1 and 5 fF. The latch has its own supply meter, and a 0 V source in each input carries the charge that the amplifier's reset puts back on the latch's gates. A reset clears the latch, a set toggles it and a reset toggles it back. A third reset finds the latch already reset, as a read that repeats the held bit does. Each read is counted from the input's fall to 2.7 ns after its rise, and the input charge over the rise alone. The figure toggle_total_fj covers the latch's supply and its inputs in a toggling read, which includes charging the loads, and hold_total_fj the same for a read that repeats the bit. No configuration lists it yet, and it has no row.

## Design failures

**Held state skewed the amplifier.** In the first cut the NAND input NMOS sat at the output end of the stack. Its gate load then depended on the held state: with the node below it held low the channel was fully inverted, otherwise the node floated near VDD - Vt. The Miller charge of the gate that had to switch added to that. A read of 5 mV that had to toggle the latch was misread at tt. With the input NMOS at the ground end, its drain is always pulled to ground while the input is high, and the decision times with and without a toggle agree within 1 ps at 110 mV.

**Switching threshold.** With a minimum input PMOS the NAND switched late on the slow tail of the amplifier's falling output, and Q took 377 ps after the decision at ss_hot against a 400 ps share. An input PMOS of 0.84 um cut that to 279 ps, but the latch then loaded the side that had to toggle while both outputs dipped, which gave a hysteresis of up to 2.3 mV toward the held value (nominal, ff_cold). At 0.55 um Q takes 339 ps at ss_hot and the hysteresis is at most 1.2 mV (ff_cold), 0.5 mV at tt.

**Input PMOS widened for read access.** Once the core was drawn, read access at ss_hot was worked toward 1.4 ns (Read access on the extracted core). The input PMOS went back to 0.84 um and the output inverters to 1.68/0.84 um, which cut the macro's access at ss_hot by about 45 ps. The hysteresis of up to 2.3 mV that 0.84 um gave is small against the split of more than 1 V that the macro reads, and the offset sigma with 30 samples did not move (7.92 mV at fastn_hot). The offset bench's latch time at ss_hot was then 0.28 to 0.31 ns.

**Sized on the schematic without its wiring.** The first resizing kept the 0.84 um input PMOS (input NMOS 0.63 um, feedback NMOS 0.42 um, output inverters 0.84/0.42 um). On the schematic it was 6 ps faster than the former latch at ss_hot, but drawn and extracted it was 7 ps slower in the row (0.370 against 0.363 ns) and 5 ps slower in the offset bench's read at ss_hot. The cause was the wiring of about 1.3 fF on each latch node and 0.57 fF on each input, which weighs more once the gates on those nodes are smaller. Lumped capacitors of those values on a scratch copy of the schematic reproduced the extracted figures within 6 ps, and the search was continued with them. The input PMOS went to 1.0 um, which makes the read 6 ps faster than before.
