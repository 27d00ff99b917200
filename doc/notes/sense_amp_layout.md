# Sense amplifier layout

The sense amplifier is drawn by draw_sense_amp() in layout/column.py. The cell is 6000 nm wide and 9020 nm high (54.12 um2) with its top edge at y = 0, in the column frame shared with the write driver and the output latch. The circuit is the StrongARM latch described in the Sense amplifier notes, with the same electrical sizes.

The left half holds the bl side and is drawn once, then mirrored about x = 3000, so every net of the bl side has exactly the shapes of its blb twin. Nets that belong to neither side (tail, sae, vdd, vss) are symmetric in themselves. Three twin pairs must pass from one half to the other, and their crossings are the only shapes that are not mirror images.

## Floor plan

Each half holds two diffusion strips that run down the cell, with the gates across them. The input strip is 2.0 um wide and sits above the latch strip, which is 1.5 um wide. The gates of both pairs are contacted in the gap between the left and right strips.

| Region | y (um) | Contents, left half from the top |
|---|---|---|
| bitline crossing | 0 to -0.90 | bl over to the right half on met2, blb under it to the left on met1 |
| input strip, x 0.30 to 2.30 | -0.33 to -3.73 | vss, dummy, bl_drain, bl gate, tail, blb gate, blb_drain, dummy, vss (gates 2/0.5) |
| internal nodes' band | -2.97 to -4.09 | four met2 tracks over the dummies and the vss row |
| latch strip, upper part, x 0.30 to 1.80 | -3.81 to -4.97 | dummy, bl_drain, sa_qb_n gate, sa_q_n (gates 1.5/0.3) |
| outputs' band | -4.70 to -5.82 | four met2 tracks over the latch gap |
| latch strip, lower part | -5.24 to -7.11 | sa_qb_n, sa_q_n gate, blb_drain, dummy, vss, tail gate (1.5/0.15), tail |
| PMOS row | -7.705 to -8.705 | blb_drain's reset, then sa_q_n's reset and its two latch PMOS fingers (1.0/0.15) sharing the drain, n-tap in the middle |

The right strips hold the twin of each net. The input pair and the latch NMOS pair are therefore each a two-row common centroid turned on its side, dummy-A-B-dummy beside dummy-B-A-dummy, and both drains of a pair see the same diffusion and the same neighbours. Every dummy has its gate and outer S/D on vss and its inner S/D on the net of its neighbour. The latch dummies now stand beside the sources (bl_drain, blb_drain), so the outputs carry no dummy junction. cells/sense_amp.spice lists the fingers and the eight dummies (xdin_*, xdnl_*) with the junction areas and perimeters that Magic extracts, because a dummy with a terminal on a net is a real device to LVS. A tail finger closes each latch strip.

A p-tap sits in the latch gap beside each lower latch dummy's gate contact, and the n-tap is butted between the two PMOS halves.

## Connections

- **Bitlines.** bl comes in at x = 0.945 um, turns along y = -0.15 um to a line at x = 1.75 um over its input strip and picks up its upper gate at x = 2.575 um on li. It crosses to the right half on met2 along y = -0.15 um, lands at x = 3.33 um, y = -0.90 um, and runs down on met1 to its lower gate at y = -2.39 um. blb comes the mirror way to x = 4.25 um and crosses to x = 2.67 um on met1 along y = -0.545 um, under bl's met2. The lower gate contacts sit high in their row, 190 nm clear of the tail's li.
- **Tail.** The two input strips' tail rows meet across the gap on li. Each joins the tail finger under it along a met1 line 120 nm inside its side edge, which keeps 240 nm from the neighbouring amplifier's line.
- **Internal nodes.** In the left half bl_drain runs on met1 at x = 2.15 um from the upper input drain to the upper latch source, and blb_drain at x = 0.92 um from the lower input drain to the lower latch source and on to its reset in the PMOS row. The band joins each net's two halves. Because bl_drain's line stands next to the gap, the band's four tracks interleave the twins only between x = 2.15 and 3.85 um.
- **Outputs.** Each output's drain and the other output's gate meet in the latch gap. The upper gate (sa_qb_n on the left) falls to the lower drain at x = 2.075 um, and the lower gate (sa_q_n) rises to the upper drain at x = 2.60 um, so no output poly reaches under the internal nodes' band. sa_q_n runs down at x = 1.76 um to its PMOS drains and leaves across the foot at x = 2.40 um. sa_qb_n runs from the band at x = 2.20 um to the latch PMOS gates at the sae rail.

Each band (_sense_band) has four met2 tracks, and every track carries one net on one side of x = 3000 and its twin on the other. In each pair of tracks one net steps across in met2 at x = 3000 while its twin passes under on met1 and turns to the other track 370 nm past the middle. The lower pair is the upper one mirrored in the band's middle line with the twins exchanged, so each net crosses once over and once under. The internal nodes' band is drawn as its own mirror image about x = 3000, with its turns at x = 2.63 um (see the design failures).

## Ports

| Port | Layer | Where |
|---|---|---|
| bl, blb | met1, 170 nm | x = 945 and 5055 nm, in at the top edge |
| vss | met2 rail | y = -1.45 um, whole width, port at the left edge |
| sae | met2 rail | y = -7.385 um, between the latch strips and the PMOS row, whole width, port at the left edge |
| vdd | met2 rail | y = -8.805 um, under the PMOS row, whole width, port at the left edge |
| sa_q_n, sa_qb_n | met1, 170 nm | x = 2400 and 3600 nm, across the bottom edge |

## Layout offset testbench

The row sense_amp_layout_offset holds the offset that the drawing adds to the circuit. The command bench benches/layout_offset/layout_offset.py writes four decks from benches/layout_offset/search.sp, which is the offset search of benches/offset.sp (bisection of v(bl)-v(blb) over +-80 mV in 12 steps, the same bitline sources, SAE buffer and loads) with no mismatch. It searches the extracted amplifier from the sign-off netlist and the schematic one, read from cells/sense_amp.spice under the name sense_amp_schematic. Each view is searched once with the output latch holding 1 and once holding 0, because the latch's input loading alone pulls the result about 2.1 mV (up to 3.5 mV at ff_cold, with the resized output latch) toward the value it holds. The mean of the two searches cancels that pull, and the figure is

    layout_offset_mv = |mean extracted - mean schematic|

The bench exits non-zero when a search fails, prints no offset or reaches the end of its range. One search step is 0.039 mV, so the figure comes in steps of 0.0195 mV. The limit is 1 mV, a tenth of the 10 mV offset sigma that the read path allows, which is kept for device mismatch.

## Results

The figures before are those of the previous drawing (13.3 um high, four horizontal diffusion rows and three crossing bands, commit 2deb2a7), taken with the same commands.

Extracted wire, the sum of every capacitor on the net in build/extracted/sense_amp.spice (`signoff extract signoff/column.toml sense_amp`), in fF:

| Net | Before | After |
|---|---|---|
| sa_q_n | 6.47 | 4.82 |
| sa_qb_n | 6.43 | 4.81 |
| bl_drain | 4.33 | 4.29 |
| blb_drain | 4.31 | 4.29 |
| tail | 3.78 | 3.18 |
| sae | 2.51 | 2.54 |
| bl | 5.89 | 2.04 |
| blb | 5.88 | 1.92 |
| bl to blb | 2.38 | 0.40 |

Of each output's 4.8 fF, 2.35 fF is to its twin. By the geometry, most of it is in the latch rows, where each output's li lies beside the other output's gate, in the two output lines that run 440 nm apart down to the PMOS, and in the band. Each internal node couples 1.28 fF to its twin and 1.5 fF to vss, mostly through its li rows beside the dummy gates and through the band.

Sign-off of the column circuits (`signoff run signoff/column.toml -j 3`) passes: KLayout and Magic DRC, LVS, extraction, write_flip_time (0.567 ns at ss_hot) and output_latch_time (0.363 ns at ss_hot), both unchanged, and the layout offset at every corner, in mV:

| Corner | Extracted, holding 1 / 0 | Schematic, holding 1 / 0 | layout_offset_mv | Before | With drain detour |
|---|---|---|---|---|---|
| tt | -1.0742 / 1.7773 | -1.8164 / 1.5820 | 0.4688 | 0.0195 | 2.8516 |
| ss_hot | -0.1367 / 0.6836 | -0.6836 / 0.4492 | 0.3906 | 0.0781 | 2.5391 |
| ff_cold | -2.0898 / 2.8711 | -3.0664 / 2.7930 | 0.5273 | 0.1367 | 3.0469 |
| fastn_hot | -0.6445 / 1.5039 | -1.4648 / 1.1914 | 0.5664 | 0.0586 | 2.8711 |
| slown_cold | -0.7227 / 0.8398 | -0.9961 / 0.8008 | 0.1563 | 0.0586 | 2.0312 |

The drawing adds up to 0.57 mV, against 0.14 mV before. The figure comes from a few tens of aF of unequal coupling where the bands' crossovers pass the bitlines' lower gates and the latch, and where the bitlines cross (see Sensitivity and the design failures).

The planted fault tests/faults/sense_amp_drain_detour.patch takes the line from bl's upper input drain to the band the long way round on met1, out over the input strip's lower gate to x = 1.3 um and back. It changes no connection. With the patch applied, `signoff run signoff/column.toml --only drc,lvs` passes and `git apply --check` takes the patch. The faults section of the sign-off run catches it at every corner (last column).

Sixteen copies side by side as one flattened scratch top cell, and the stack that layout/plot_column.py writes (the core with sixteen write drivers, sense amplifiers and output latches under its foot, flattened), give no violation with the kit's KLayout deck (`klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd feol=1 -rd beol=1 -rd offgrid=1 -rd threads=1`).

| Figure | Before | After |
|---|---|---|
| Sense amplifier | 6.00 x 13.315 um (79.89 um2) | 6.00 x 9.02 um (54.12 um2) |
| Column stack, write_driver + sense_amp + output_latch | 22.24 um high | 17.945 um high |
| 16 column stacks | 96.0 x 22.24 um (2135 um2) | 96.0 x 17.945 um (1723 um2) |
| Read access at ss_hot | 1.698 ns | 1.646 ns |
| Read energy at tt | 7.10 pJ | 6.93 pJ |
| Split at SAE, ss_hot / tt | 1187 / 1410 mV | 1391 / 1619 mV |

The read figures come from `signoff sim signoff/batram.toml read --corner tt,ss_hot -j 2`, on the whole macro with the column circuits drawn. The model bench's rows still hold (`signoff sim signoff/batram.toml model --corner tt,ss_hot -j 2`, model_agreement 2.2%, model_split 2.3%, model_access 1.676 ns at ss_hot).

With the resized output latch merged as well (commit f6d918e), the CI run of that commit gives a layout offset of 0.469, 0.371, 0.547, 0.566 and 0.176 mV at tt, ss_hot, ff_cold, fastn_hot and slown_cold, the drain detour 2.03 to 3.05 mV, read access 1.642 ns at ss_hot, read energy 6.69 pJ at tt, and a column stack 17.045 um high (16 stacks, 1636 um2).

## Drawn against schematic

The offset bench of the macro configuration samples the extracted amplifier (`signoff sim signoff/batram.toml offset --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 3`, 30 samples a corner). The schematic figures are those of the Sense amplifier note.

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| Offset sigma, drawn (mV) | 6.42 | 6.03 | 6.25 | 6.53 | 5.78 |
| Offset sigma, drawn before (mV) | 8.77 | 8.03 | 8.58 | 8.93 | 7.81 |
| Offset sigma, schematic (mV) | 7.55 | 7.48 | 7.24 | 7.94 | 6.82 |
| Decision, drawn (ps, mean) | 207 | 346 | 131 | 257 | 280 |
| Decision, drawn before (ps) | 217 | 364 | 136 | 269 | 292 |
| Decision, schematic (ps) | 154 | 256 | 95 | 190 | 211 |
| Energy a read with latch and outputs, drawn (fJ, mean) | 259 | 208 | 309 | 206 | 204 |
| Energy, drawn before (fJ) | 265 | 213 | 315 | 210 | 209 |

The sizes did not change, and the schematic's junctions and latch dummies follow the drawing. The 30-sample sigma fell by about a quarter, more than the drawing can explain on its own, so 100 samples at fastn_hot, the worst corner, were run on both drawings (`signoff sim signoff/batram.toml offset --samples 100 --corner fastn_hot -j 4`). Thirty samples estimate a sigma only to about 13%, and the 30 drawn here sit low.

| 100 samples at fastn_hot | Offset sigma (mV) |
|---|---|
| Former drawing and former output latch (commit 1c1abb6) | 9.37 |
| This drawing, former output latch | 7.73 |
| This drawing with the resized output latch (commit 76d7a6d) | 7.77 |
| Schematic amplifier and latch, resized latch (same command with --schematic) | 7.03 |

The drawing now adds about 10% to the schematic's sigma, against about 33% before, and the row holds with 2.2 mV to spare where the former drawing had 0.6 mV. With 30 samples the former drawing read 8.93 mV, so its 100-sample figure was 5% higher, and this one reads 6.66 mV with 30 samples and the resized latch, 17% under its 100-sample figure.

The drawn amplifier still decides about a third later than its schematic and takes about 30% more energy. The outputs' wire fell by a quarter and the bitlines' coupling by a factor of six, but the internal nodes kept their wire, and each output still couples half its wire to its twin.

## Coupling between the bitlines

bl and blb now pass each other only where bl crosses over blb near the top edge and where each runs down to its lower gate in the other half. The extraction has 0.40 fF directly between them, against 2.38 fF before. At SAE the split is 204 mV larger at ss_hot than before (read bench, table above).

## Height

The cell is 9.02 um high, against 13.3 um before and an aim of about 8 um. The input strips take 3.4 um (four 0.5 um gates and five contact rows), the latch strips 3.3 um with the tail fingers, the PMOS row 1.0 um, and the bitline crossing, the n-well spacing and the rails the rest. The two bands lie over the strips, so they cost no height. We kept the common centroid of both pairs, because the latch NMOS pair adds its threshold mismatch to the input nearly one to one.

## Sensitivity

The layout offset is very sensitive to unequal coupling. One 0.1 fF capacitor from a bl-side net to another net, added to the schematic in a scratch copy of the bench's decks, moves the mean offset at tt by these amounts (mV):

| Pair | mV | Pair | mV |
|---|---|---|---|
| sa_q_n to sae | +9.0 | bl to sae | -3.8 |
| bl_drain to sa_qb_n | +7.5 | sa_q_n to tail | -3.8 |
| bl_drain to sae | +5.0 | bl_drain to sa_q_n | -3.2 |
| bl to bl_drain | +3.4 | bl to blb_drain | -1.8 |
| bl_drain to vss or vdd | +3.1 | bl to sa_qb_n | -1.6 |
| sa_q_n to vss or vdd | +2.8 | bl to vss or vdd | -0.5 |
| bl to tail | +2.0 | bl to sa_q_n, bl_drain to tail | +0.9 |

A twin pair must therefore match to a few aF. Weighted by these figures, the differences between each extracted coupling and its twin's predict the tt figure of a drawing to within about 0.4 mV, which made the attempts below quick to compare.

## Design failures

Each attempt's offset is from `signoff sim signoff/column.toml layout_offset --corner tt`, and its wire from `signoff extract` on a scratch configuration that includes the column limits and lists sense_amp with that attempt's GDS. All attempts have the floor plan above unless stated.

| Attempt | Offset at tt (mV) | sa_q_n (fF) | bl_drain (fF) | tail (fF) | bl to blb (fF) |
|---|---|---|---|---|---|
| 1, li under-paths | 2.99 | 5.16 | 4.40 | 2.96 | 0.56 |
| 2, one bundle of straight tracks | 2.05 | 4.86 | 3.54 | 2.78 | 0.56 |
| 3, bands, crossovers turned half a turn | 0.98 | 4.80 | 4.37 | 3.14 | 0.60 |
| 4, bands, lower crossover mirrored in the band's middle | 1.64 | 4.96 | 4.70 | 3.14 | 0.60 |
| 5, short internal nodes' band | 0.86 | 4.81 | 4.29 | 3.18 | 0.40 |
| 6, internal nodes' band drawn as its mirror image | 0.63 | 4.81 | 4.29 | 3.18 | 0.40 |
| 7, latch gates swapped in the gap (drawn) | 0.47 | 4.82 | 4.29 | 3.18 | 0.40 |

**Under-paths on li.** In the first bands the net that passed under a crossover did so on li, right over the diffusion rows, so it coupled to the devices below far more than its twin, which stepped over in met2. The offset was 2.99 mV. The under-paths moved to met1.

**One bundle of straight tracks.** The internal nodes and the outputs ran on four straight met2 tracks, each net from its line in one half to its line in the other, passing over its twin's line on the way. The order of the tracks was that of the twins turned half a turn, which needs no crossover and gave the least wire of all attempts. The cell around the bundle is not symmetric in the same way, though. bl_drain's track, on top, faced the bitlines' lower gates and blb_drain's, at the bottom, faced the latch, and the offset was 2.05 mV. The pairs went into two bands with crossovers, each over rows that are nearly the same above and below.

**Crossovers turned half a turn.** In each band the lower crossover was the upper one turned half a turn about the band's middle. Each net then had its turn on a different side, next to different neighbours, and the offset was 0.98 mV with 0.60 fF between the bitlines. Mirroring the lower crossover in the band's middle line with the twins exchanged (attempt 4) was meant to fix that.

**Facing crossovers.** In attempt 4 the internal nodes' lower crossover and the outputs' upper one had their turns at the same x = 3.37 um, 195 nm apart. The extraction had 37 aF more between bl_drain and sa_qb_n than between their twins, worth about 2.8 mV, and the offset was 1.64 mV. The internal nodes' band was also 3.3 um long, because bl_drain's line stood at x = 1.36 um. bl_drain's line moved next to the gap (x = 2.15 um), which shortened the band's interleaved part to 1.7 um and cut 0.6 fF from each internal node's coupling to its twin, and the outputs' band moved 150 nm down. bl's line over its input strip moved from x = 2.28 to 1.75 um, blb crosses under bl on met1 instead of li, and the vss rail moved from y = -0.95 to -1.45 um, which took the bitline coupling from 0.60 to 0.40 fF. The offset was 0.86 mV.

**Owner of the crossovers.** Which net owns a crossover's under-path and turn decides which pairs get its excess coupling. In attempt 5 the internal nodes' band added 29 aF between bl_drain and sa_qb_n, which weighs 7.5 mV per 0.1 fF, and 27 aF between bl and blb_drain. Drawn as its own mirror image, with its turns at x = 2.63 um, the band puts a similar excess between blb_drain and sa_qb_n instead, which weighs 3.2 mV per 0.1 fF, and the offset fell to 0.63 mV. The other way round reads 0.98 mV on the final drawing.

**Output poly under the band.** The upper latch gate (sa_qb_n on the left) crossed the gap to x = 2.675 um, 245 nm below the internal nodes' lower crossover. The two latch gates now swap their places in the gap, which is the same cross-coupling mirrored in the latch's middle line, and the offset fell to 0.47 mV at tt and 0.57 mV at worst (fastn_hot).

**Shields that did not help.** A vss met2 spine down the middle between the bitlines' lower lines left the bitline coupling at 0.40 fF and moved the predicted offset by 0.2 mV. Dummy met2 pads on the facing tracks of the bands moved it by less than 0.3 mV in either direction. Neither was kept. Shielding a whole band would need about 0.6 um more height.

**Band positions.** Moving either band by 50 to 300 nm with the same crossovers never lowered the predicted offset by more than 0.1 mV. The figure comes from the crossovers' neighbours more than from the distance between the bands.

**DRC.** The first runs found met1 and met2 notches where a line's via, a crossover's via and a drain contact came close, bl's upper gate contact too close to bl_drain's drain contact, a lower gate contact too close to the tail's li, and the tail line's contact too close to the vss rail's via. The pads were joined or widened, bl's line moved out to x = 1.75 um, the lower gate contacts moved to y = -2.39 um, and the vss rail to y = -1.45 um.

**Fault patch after the helpers moved.** When the contact, via and tap helpers moved into layout/drawing.py, the context lines of tests/faults/sense_amp_drain_detour.patch no longer matched and `git apply --check` refused it, so the fault would have failed to apply in CI. It was written again against the moved helpers, and the patched former drawing gave the same GDS as before by an XOR of every layer in KLayout. It was rewritten once more for this drawing.

**Sigma read from 30 samples.** With 30 samples the redrawn amplifier first read 6.53 mV at fastn_hot, a quarter under the former drawing's 8.93 mV with the same sizes, which the drawing alone could not explain. 100 samples gave 7.73 mV, and the former drawing, never run with 100 before, 9.37 mV (Drawn against schematic). Each sizing or drawing change is now judged on 100 samples at the worst corner, and the 30 in CI are read as a check only.
