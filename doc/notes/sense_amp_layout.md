# Sense amplifier layout

The sense amplifier is drawn by draw_sense_amp() in layout/column.py. The cell is 6000 nm wide and 13315 nm high (79.89 um2) with its top edge at y = 0, in the column frame shared with the write driver and the output latch. The circuit is the StrongARM latch described in the Sense amplifier notes, with the same electrical sizes.

The left half holds the bl side and is drawn once, then mirrored about x = 3000, so every net of the bl side has exactly the shapes of its blb twin. Nets that belong to neither side (tail, sae, vdd, vss) are drawn once and are symmetric in themselves.

## Floor plan

From the top edge down:

| Row | y (um) | Contents |
|---|---|---|
| upper input row | -0.825 to -2.825 | dummy, bl, blb, dummy (2/0.5 each) |
| upper latch row | -3.425 to -4.925 | dummy and sa_q_n device, mirrored (1.5/0.3 each) |
| lower latch row | -6.015 to -7.515 | dummy and sa_qb_n device, mirrored |
| lower input row | -8.215 to -10.215 | dummy, blb, bl, dummy, with a 1.5/0.15 tail finger at each side |
| PMOS row | -11.495 to -12.495 | latch PMOS, two 1.0/0.15 fingers a side sharing the drain, reset PMOS (0.42/0.15) nearer the edges |

The input pair and the latch NMOS pair are each a two-row common centroid. Each side is two fingers, one in each row, placed diagonally, and a dummy stands at the outer end of every finger. In an input row the two devices share the tail S/D at x = 3000, and each drain lies between its device and the dummy, so both drains have the same diffusion and the same neighbours. In the upper latch row the S/D next to the middle is the source (bl_drain or blb_drain), and in the lower one it is the drain. The cross-coupling then steps one contact column on li between the two rows and never crosses the middle.

Every dummy has its gate and outer S/D on vss, and its inner S/D on the net of its neighbour. The schematic lists the fingers and the eight dummies (xdin_*, xdnl_*) with the junction areas and perimeters that Magic extracts, because a dummy with a terminal on a net is a real device to LVS.

P-taps sit at both side edges beside each NMOS row, and an n-tap lies above each pair of reset PMOS. The n-well spans the whole width under the PMOS row. Every diffusion lies within 2.5 um of a tap contact of its own well.

## Crossings

Three twin pairs must pass from one half to the other: bl and blb (over the upper input row), bl_drain and blb_drain (over the upper latch row) and sa_q_n and sa_qb_n (over the lower input row). Each pair runs in a band of four met2 tracks. The tracks swap at x = 3000, so each track carries one net on one side and its twin on the other. A crossover is a met2 step for one net and a met1 path under it for the other. Each band holds two crossovers that are mirror images, so each net steps once and passes under once.

The vertical lines that join a net to its tracks run the full height of the band, so both crossovers are screened alike from the rows below. The vss rail runs through the middle of the output band, between its two crossovers.

## Ports

| Port | Layer | Where |
|---|---|---|
| bl, blb | met1, 170 nm | x = 945 and 5055, from the top edge to the gate pad above the upper input row |
| sae | met2 rail | y = -11.755 um, over the PMOS row, whole width |
| sa_q_n, sa_qb_n | met1, 170 nm | x = 2400 and 3600, across the bottom edge |
| vdd | met2 rail | y = -12.685 um, under the PMOS row, whole width |
| vss | met2 rail | y = -9.215 um, whole width |

The tail node has its own met2 track over the lower latch row. It stops 280 nm inside the side edges, so it does not join the neighbouring amplifier.

## Layout offset testbench

The row sense_amp_layout_offset holds the offset that the drawing adds to the circuit. The command bench benches/layout_offset/layout_offset.py writes four decks from benches/layout_offset/search.sp, which is the offset search of benches/offset.sp (bisection of v(bl)-v(blb) over +-80 mV in 12 steps, the same bitline sources, SAE buffer and loads) with no mismatch. It searches the extracted amplifier from the sign-off netlist and the schematic one, read from cells/sense_amp.spice under the name sense_amp_schematic. Each view is searched once with the output latch holding 1 and once holding 0, because the latch's input loading alone pulls the result about 1.5 mV (up to 2.8 mV at ff_cold) toward the value it holds. The mean of the two searches cancels that pull, and the figure is

    layout_offset_mv = |mean extracted - mean schematic|

The bench exits non-zero when a search fails, prints no offset or reaches the end of its range. One search step is 0.039 mV, so the figure comes in steps of 0.0195 mV. The limit is 1 mV, a tenth of the 10 mV offset sigma that the read path allows, which is kept for device mismatch.

## Results

DRC, LVS and extraction were run with a scratch configuration that includes the column limits and lists sense_amp with its layout and output_latch without one (`signoff run <scratch> --only drc,lvs,pex`). KLayout and Magic DRC pass, LVS matches and the extraction passes.

Three copies side by side at the 6000 nm pitch, as one scratch top cell, pass KLayout DRC (`signoff run <scratch> --only drc`).

Layout offset at every corner, from `signoff run <scratch> --only spec,faults -j 2` (all figures in mV):

| Corner | Extracted, holding 1 / 0 | Schematic, holding 1 / 0 | layout_offset_mv | With drain detour |
|---|---|---|---|---|
| tt | -1.5430 / 1.5039 | -1.5430 / 1.5430 | 0.0195 | 9.1797 |
| ss_hot | -0.4883 / 0.2930 | -0.4883 / 0.4883 | 0.0977 | 8.1445 |
| ff_cold | -2.5977 / 2.7930 | -2.7539 / 2.7539 | 0.0977 | 9.6875 |
| fastn_hot | -1.1914 / 1.0742 | -1.2305 / 1.2305 | 0.0586 | 9.2187 |
| slown_cold | -0.8398 / 0.9180 | -0.8008 / 0.8008 | 0.0391 | 6.6602 |

The output latch had no layout yet when these figures were taken, so the latch in them is its schematic. The amplifier is the extracted one in every figure above. signoff/column.toml now holds the row with all three column circuits drawn.

The planted fault sense_amp_drain_detour takes the upper bl input drain the long way round on met1 (up, across and down beside the dummy) instead of straight down on li. It changes no connection. With the patch applied, `signoff run <scratch> --only drc,lvs` passes, and the row reads 6.7 to 9.7 mV (last column), so the fault is caught at every corner.

## Drawn against schematic

The offset bench of the macro configuration now samples the extracted amplifier (`signoff sim signoff/batram.toml offset --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 4`, 30 samples a corner). The schematic figures are those of the Sense amplifier note.

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| Offset sigma, drawn (mV) | 8.77 | 8.03 | 8.58 | 8.93 | 7.81 |
| Offset sigma, schematic (mV) | 7.55 | 7.48 | 7.24 | 7.94 | 6.82 |
| Decision, drawn (ps, mean) | 217 | 364 | 136 | 268 | 292 |
| Decision, schematic (ps) | 154 | 256 | 95 | 190 | 211 |
| Energy a read with latch and outputs, drawn (fJ, mean) | 265 | 213 | 315 | 210 | 209 |

The sigma is 8 to 18% higher. Each side is now two fingers, and the kit scales a device's threshold mismatch by a factor of its own width, so a 2 um finger draws more than half of a 4 um device would (about 13% more for the whole amplifier, Real-number model and its bench, Drawn amplifier). The row holds with 1.07 mV to spare at fastn_hot.

The drawn amplifier decides about 40% later and takes about 35% more energy. Its extraction puts 6.5 fF of wiring on each output (sa_q_n, sa_qb_n), 4.3 fF on each internal node and 3.8 fF on the tail, all of which swing rail to rail on every read, against a few fF of junction on the schematic. The crossing bands and the lines that run the full height of each band are most of it.

## Coupling between the bitlines

bl and blb pass each other in the upper crossing band, and the extraction has 2.38 fF directly between them. On a read, BLB then follows BL down: in the model bench's column run at ff_cold the high bitline fell from 2.04 to 1.78 V while the low one went to ground (`signoff sim signoff/batram.toml model --corner ff_cold`, its bitline_slew deck rerun with both bitlines written out). That takes about 13% off the split and its slew, and with the amplifier's own bitline wiring the column's slew fell by about a third (6461 against 9570 mV/ns at tt). No row is near its limit because of it, since the split at SAE is still over 1.1 V. When the amplifier is sized down to the offset row for a smaller split, the bitline crossing should be drawn with less coupling, for example with the tracks apart or a shield that both nets see alike.

## Height

The cell is 13.3 um high against the 7 um that the floor plan aimed at. The diffusion alone takes 7 um (two 2 um input rows, two 1.5 um latch rows), before the PMOS row, the spacing between rows and the three crossing bands. We kept the common centroid of both pairs, because the latch NMOS pair adds its threshold mismatch to the input nearly one to one.

## Sensitivity

The figure is very sensitive to capacitance on the internal nodes. With a capacitor added to the extracted netlist in a scratch copy of the bench, 0.1 fF more on bl_drain moved the offset by about 4 mV at tt, and an unequal coupling from bl or blb to the tail or sae gave 20 to 30 mV/fF. A twin pair must therefore match to a few aF.

## Design failures

**Bitlines beside the tail track.** The first layout read 2.75 mV at tt (`signoff sim <scratch> layout_offset --corner tt`). The extracted netlist (`signoff extract`) had 175 aF more between bl and tail than between blb and tail, from bitline tracks that ran next to the tail track. The bitline crossing was moved to a band of its own over the upper input row, far from the tail track.

**One crossover per pair.** With a single crossover the net that passes under it on met1 couples about 120 aF more to the devices below than its twin, which steps over in met2. The offset was 1.46 mV at tt. Two crossovers per band, mirror images of each other, let each net pass under once, which gave 1.29 mV.

**Unscreened crossover.** The vertical lines that feed a band stopped at the track that they served, so one of the two crossovers was open to the latch gates below and the other was not. The offset was 1.11 mV at tt. Running every line the full height of its band brought it to 0.90 mV, but ff_cold still read 0.996 mV.

**vss rail beside one crossover.** The vss rail ran 465 nm above the output band's upper crossover, which added 24 aF between sa_q_n and vss and none to sa_qb_n. The rail now runs between the two crossovers of the output band, and every corner reads 0.1 mV or less.

**vss shields between bands.** Extra vss lines between the bands, meant as shields, made the offset worse (1.68 mV at tt), because they added more unequal coupling than they removed. They were taken out.

**Drop in the latch cross-coupling.** An earlier cross-coupling needed an 800 nm jog between the latch rows. Swapping source and drain in the upper latch row made it a single li step, and the cell became 0.8 um shorter.

**DRC.** The first DRC runs found li notches where the dummies' vss bars met, contacts without enough li enclosure (li.5), gaps between neighbouring pads narrower than the spacing rule, and crossover met1 paths below the minimum area. The li was squared off, the gaps were filled and the met1 paths lengthened, and one tail contact was moved.
