# Batram datasheet

Batram is a 16-word by 16-bit single-port 6T SRAM macro in SKY130. It samples
the address, data and WRITE at the rising edge of CLK, precharges while CLK is
low, and holds the last read word on Q and QB until the next read.

The bitcell array with its precharge and equalize row is drawn, and so are
the three column circuits under it (write driver, sense amplifier, output
latch). The macro benches simulate their C-only extractions. The decoder,
control and timer are transistor schematics with estimated wire loads (wlen,
the predecoder lines, and the extracted 31.6 fF of a word line on the dummy
word line). The BIST is SystemVerilog, hardened in sky130_fd_sc_hd by the
kit's stock OpenROAD flow. Every table says where its figures come from: the
extracted core and columns (with the decoder, control and timer on their
schematics), an extracted block alone, a schematic, the real-number model,
or the BIST's routed layout.

Figures are from the CI run of 2026-12-26 on a fresh clone of commit f6d918e
with an empty HOME (`.ci/run`: `signoff run signoff/batram.toml`, `signoff
run signoff/column.toml` and `signoff run signoff/core.toml`, each with
verdict SIGNOFF PASS), called "the CI run" below, unless a line names another
run. The plots are drawn from that run's folder (build/signoff/batram) by
scripts/plot_datasheet.py (`make plots`), and each names the run.

## Ports

| Pin | Direction | Function |
|---|---|---|
| CLK | input | precharge while low, access while high; 100 MHz, 50% duty |
| WRITE | input | 1 writes, 0 reads; sampled at the CLK rise |
| A[3:0] | input | word address; sampled at the CLK rise |
| D[15:0] | input | write data; sampled at the CLK rise |
| Q[15:0], QB[15:0] | output | last read word and its complement; each drives one sky130_fd_sc_hd__inv_1 |
| VDD, VSS | supply | 1.62 to 1.98 V; data retained at 1.0 V with CLK held low |

Inputs may move at any time except from 0.5 ns before to 0.3 ns after the
CLK rise. Q and QB change only on reads, within the access time below.

## Operation

- CLK low: the bitlines are precharged and equalized to VDD, the sense
  amplifiers are reset and the input latches are transparent.
- CLK rises: the latches close within three gate stages of the CLK pin, the
  precharge gates turn off, and only then does the selected word line rise.
- Write: each column's driver pulls BL (to write 0) or BLB (to write 1) to
  ground through two series NMOS devices while WEN is high.
- Read: the cell discharges one bitline. The sense timer, started by the
  far-end dummy word line, fires SAE through one stage that discharges a
  replica bitline of 16 access-device drains through an access-sized and a
  pull-down-sized NMOS in series, the second gated by the read flag. The
  StrongARM amplifier decides and sets the NAND output latch.
- CLK falls: the word line, WEN and the timer output fall. Precharge and the
  latches wait until all three are low.

## Timing

Read bench (`benches/read.sp`) on the extracted core and columns, CI run.
CLK is 100 MHz with 50% duty, fed through a sky130_fd_sc_hd__clkbuf_4, and
each Q and QB drives one sky130_fd_sc_hd__inv_1 and 5 fF. Access is from the
CLK pin at 50% to the latest of the 32 Q and QB crossings of a read of the
farthest word after a read of the nearest, with every output moving.

| Corner | Process, VDD, T | Access (ns) | Setup (ns) | Hold (ns) | Readback errors |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 1.116 | 0.5 | 0.3 | 0 |
| ss_hot | ss, 1.62 V, 125 C | 1.642 | 0.5 | 0.3 | 0 |
| ff_cold | ff, 1.98 V, -40 C | 0.788 | 0.5 | 0.3 | 0 |
| fastn_hot | sf, 1.62 V, 125 C | 1.360 | 0.5 | 0.3 | 0 |
| slown_cold | fs, 1.62 V, -40 C | 1.369 | 0.5 | 0.3 | 0 |

The limit on access is 4.0 ns at ss_hot. Setup and hold are the times that
the bench tests, not a search for the least that works: it moves A, D and
WRITE 0.5 ns before and 0.3 ns after the CLK rise, and 0, 0.35 and 0.7 ns
after the CLK fall, and every word of the pattern reads back at every corner
(row read_readback). The least setup and hold have not been searched for.

## Read detail and energy

Same runs. The split is the smallest column at its SAE crossing. The gap is
between the word line at 10% and the precharge gates at 10% of their swing,
at both edges, taken on the far end of wl15 and on the dummy word line, and
the smaller is given. Kickback is the largest fall of a column's high bitline
between SAE and the CLK fall, and the lowest high bitline the lowest level
that any column's high bitline reaches there.

| Corner | CLK to wl15 (ns) | CLK to dummy (ns) | CLK to SAE (ns) | Split (mV) | Kickback (mV) | Lowest high bitline (mV) | Energy per read (pJ) | Gap (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.440 | 0.446 | 0.713 | 1619 | 575 | 1215 | 6.69 | 166 |
| ss_hot | 0.622 | 0.629 | 1.020 | 1391 | 501 | 1117 | 5.59 | 252 |
| ff_cold | 0.320 | 0.324 | 0.513 | 1810 | 658 | 1302 | 7.97 | 110 |
| fastn_hot | 0.539 | 0.547 | 0.859 | 1432 | 532 | 1073 | 5.45 | 202 |
| slown_cold | 0.520 | 0.526 | 0.864 | 1494 | 454 | 1160 | 5.41 | 211 |

The limit on read energy is 8 pJ at tt. The split at SAE is more than 1.3 V
at every corner, far above the 40 mV that the sense margin needs
(doc/notes/macro.md). CLK to word line and to SAE run to each line at 50%.
The dummy word line carries 32 access gates like a real one and reaches 50%
5 to 8 ps after wl15.

With the word line still high after SAE, the selected cell's high node faces
the kicked bitline like a weak write. Two project rows share the level
L = 950 mV: the lowest high bitline, at least L at every corner (1073 mV at
fastn_hot, the least), and the write trip at fastn_hot, where the cell
writes most easily, at most L less 100 mV as mean plus four sigma over 50
samples (794 mV, below under Bitcell margins).

The energy bench (benches/energy/energy_bench.py) plays the read bench's
sequence at tt twice, once on the macro and once on a copy of its top level
in which each block's supply passes through its own 0 V source. The copy is
typed out by scripts/gen_batram.py beside the macro's netlist and is never
part of the macro, and the drawn blocks keep their extractions in it. Each
block's figure is taken over the same cycle as the read energy above. CI
run, extracted core and columns with the decoder, control and timer on their
schematics (doc/notes/energy.md):

| Block | Energy per read (pJ) | Share (%) |
|---|---|---|
| Core, with its precharge and equalize row | 1.040 | 15.5 |
| Row decoder, with the address latches | 0.778 | 11.6 |
| Control, with the WRITE latch and the SAE driver | 1.768 | 26.4 |
| Sense timer | 0.072 | 1.1 |
| 16 write drivers | 0.133 | 2.0 |
| 16 sense amplifiers | 2.130 | 31.8 |
| 16 output latches, with the Q and QB loads | 0.773 | 11.5 |
| Sum of the blocks | 6.694 | |
| Macro without meters | 6.694 | |

The sum differs from the unmetered read by 0.002% (project row
energy_breakdown, at most 0.5%). The SAE line's charge is counted in control,
whose SAE driver charges the line and the 16 amplifiers' SAE gates (0.55 pJ
from the timer output to the CLK fall). The charge that the amplifiers' input
gates take from the high bitlines when SAE rises is put back by the core's
precharge (0.85 pJ of the core's 1.04 pJ falls while precharge is on), with
about 2% of it returned through the amplifiers' supply while they reset. The
low bitline of every column falls to ground on every read, because the word
line stays high until the CLK fall.

![Read of row 15 at ss_hot](plots/read_ss_hot.png)

The read waveform above is from the same CI run (`read_wave.txt` of the read
bench at ss_hot): CLK, the precharge gates, the far-end word line and SAE,
column 0's bitlines, and Q0 and QB0, around the timed read of row 15.

![Read access against corner](plots/access_corners.png)

## Sense timing

The timer's tracking stage discharges a replica bitline, so its delay should
follow the time the cell takes to move a bitline by a fixed fraction of VDD.
Model bench, CI run, on the extracted core and columns with the decoder,
control and timer on their schematics: the stage from the dummy word line at
50% to the timer output at 50% (timer_stage_ns), the word line to SAE, and
the bitline slew of one extracted column, each normalised to tt.

| Corner | Stage (ns) | Stage / tt | Word line to SAE (ns) | Word line to SAE / tt | Bitline slew (mV/ns) | 1 / slew, / tt | VDD / slew, / tt |
|---|---|---|---|---|---|---|---|
| tt | 0.161 | 1.000 | 0.266 | 1.000 | 8195 | 1.000 | 1.000 |
| ss_hot | 0.246 | 1.527 | 0.389 | 1.459 | 4578 | 1.790 | 1.611 |
| ff_cold | 0.107 | 0.667 | 0.188 | 0.705 | 13242 | 0.619 | 0.681 |
| fastn_hot | 0.182 | 1.131 | 0.310 | 1.163 | 6274 | 1.306 | 1.176 |
| slown_cold | 0.214 | 1.333 | 0.337 | 1.266 | 6002 | 1.366 | 1.229 |

The stage follows VDD / slew within 2% at ff_cold and within 4 to 8%
elsewhere. The word line to SAE also holds the SAE gate and driver, which
follow logic delay, so it tracks less closely, and the split at SAE still
spreads from 1391 mV at ss_hot to 1810 mV at ff_cold
(doc/notes/sense_timer.md).

## Core and area

| Figure | Result |
|---|---|
| Cell | 6.00 x 0.91 um (5.46 um2) |
| Core, with two tap rows and the precharge row | 100.4 x 19.5 um, 1954.8 um2 (sram_core.area_um2) |
| Bitline wiring, extracted, bl0 and blb0 | 4.54 and 4.53 fF |
| Word line wiring, extracted | 31.6 fF |
| DRC, KLayout sky130A_mr.drc and Magic full rules | no marker |
| LVS, netgen | 1,584 devices and 51 ports match |
| Bitline contacts, each column | 9 on bl, 10 on blb |
| Word line at 50% to a 100 mV split, core alone, slowest column | 0.030 (tt), 0.062 (ss_hot), 0.009 (ff_cold), 0.032 (fastn_hot), 0.066 ns (slown_cold), limit 0.1 ns |

DRC, LVS, the area and the split time are from `signoff run
signoff/core.toml` in the CI run. The wiring figures are sums of the
capacitors on one net in `signoff extract signoff/core.toml sram_core`, run
by hand on the same layout, and the contacts were counted in the GDS that
`make layout` writes. The core bench (`benches/core_read.sp`) drives the word lines and pre_n from kit buffers and loads every bitline pair
with its sense amplifier and write driver. It reads row 15 and row 0 with BL
falling in half of the columns and BLB in the others. The wiring figures
leave out the junctions, which the extracted devices carry
(doc/notes/layout.md).

![sram_core layout](sram_core.png)

## Column circuits

The write driver, sense amplifier and output latch are drawn by
layout/column.py, each 6.00 um wide with bl and blb on met1 at the core's
positions, so that they stack under the core's precharge row by abutment in
that order. The column-wide lines (wen, le, le_n, sae) and the supplies run
across each cell on met2, so 16 abutted cells make the line. The sense
amplifier's input pair and latch NMOS pair are each a two-row common centroid
with dummies on diffusion strips that run down the cell (dummy-A-B-dummy
beside dummy-B-A-dummy), and the whole amplifier is drawn as a mirror image
about the column's middle. bl and blb couple 0.40 fF to each other in its
extraction (doc/notes/sense_amp_layout.md).

Sizes, device counts and extracted wiring from `signoff run
signoff/column.toml` in the CI run:

| Cell | Size (um) | Area (um2) | Devices | Wiring, extracted (fF) |
|---|---|---|---|---|
| write_driver | 6.00 x 4.65 | 27.90 | 14 | 10.4 |
| sense_amp | 6.00 x 9.02 | 54.12 | 18 and 8 dummies | 21.1 |
| output_latch | 6.00 x 3.375 | 20.25 | 12 | 5.5 |
| one column stack | 6.00 x 17.045 | 102.27 | | |

Each cell passes DRC in KLayout (sky130A_mr.drc) and Magic's full rules and
LVS in netgen, on its own (`signoff run signoff/column.toml`, CI run). The
core with 16 column stacks under its foot passed the kit's KLayout deck as
one flattened scratch cell, run by hand outside CI on commit 76d7a6d
(doc/notes/sense_amp_layout.md). Each cell holds one project
row alone at every corner, on its extraction:

| Row | Limit | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|---|
| Sense amplifier's own layout offset, \|extracted - schematic\|, each the mean of the latch holding 1 and 0, no mismatch (mV) | at most 1 | 0.469 | 0.371 | 0.547 | 0.566 | 0.176 |
| Write driver, WEN at 50% to the written cell flipping, 16-cell bitline (ns) | at most 1.0 | 0.352 | 0.567 | 0.227 | 0.421 | 0.443 |
| Output latch, input at 50% to the later of Q and QB at 50%, inv_1 and 5 fF (ns) | at most 0.40 | 0.265 | 0.381 | 0.192 | 0.308 | 0.336 |

The 1 mV limit is a tenth of the offset budget, which is kept for mismatch.
The write driver's limit leaves more than 3 ns of the word line's 4.4 ns at
ss_hot, and the output latch's is the read budget's step from the
amplifier's decision to Q and QB. The latch bench drives each input from an
inv_1 loaded with 45 fF, which gives at least the mean latch time behind the
extracted amplifier in the offset bench at every corner (doc/notes/column_layout.md).

![Two column stacks under the core's foot](column_stack.png)

## Area

From the layouts' bounding boxes in the CI run (sram_core.area_um2 and the
three column cells' area_um2):

| Block | Area (um2) |
|---|---|
| Core, with its tap rows and precharge row | 1954.8 |
| 16 column stacks (96.0 x 17.045 um) | 1636.3 |
| Drawn so far | 3591.1 |

The column stacks are 17.045 um high against the 15 um planned (22.24 um
before the sense amplifier was redrawn and the output latch resized). The
sense amplifier is 9.02 um high against an aim of 8 um, because its two
common-centroid pairs with their dummies take 7.1 um of strip before the
PMOS row. The decoder, control
and timer are not drawn, so the macro's whole area is not known yet. The
BIST, hardened apart from the macro, takes a die of 123.2 x 123.2 um (15,170
um2) with 757 cells (below).

## Sense amplifier offset

Offset bench (`benches/offset.sp`) on the extracted sense amplifier and
output latch, CI run, 30 mismatch samples a corner, input common mode about
VDD - 55 mV. The former drawing's line is the CI run of commit 063f5b3, and
the schematic line the CI run of commit 42f99d9, before the amplifier was
drawn.

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| Offset sigma, drawn (mV) | 6.53 | 6.15 | 6.35 | 6.66 | 5.87 |
| Offset sigma, former drawing (mV) | 8.77 | 8.03 | 8.58 | 8.93 | 7.81 |
| Offset sigma, schematic (mV) | 7.54 | 7.47 | 7.22 | 7.92 | 6.81 |

Thirty samples estimate a sigma to about 13%, and these 30 sit low. With 100
samples at fastn_hot, the worst corner, the drawn amplifier reads 7.77 mV,
its schematic 7.03 mV and the former drawing 9.37 mV (`signoff sim
signoff/batram.toml offset --samples 100 --corner fastn_hot`, outside CI,
doc/notes/sense_amp_layout.md). The mean of the 30 samples is -0.9 to 1.6 mV
with the same seeds at every corner. The output latch pulls each search
toward the value that it holds, 1 at the start of every search, and a run
with no mismatch read -1.6 mV at tt (`signoff sim signoff/batram.toml offset
--corner tt --samples 0`, outside CI).

## Bitcell margins

Mean less four sigma over mismatch samples, on the schematic cell. The
50- and 30-sample lines are from the CI run. The 200-sample lines are from one
`make bitcell200` run outside CI (`signoff sim signoff/batram.toml read_snm
write_trip hold_snm -j 2 --samples 200`) on a fresh clone of commit e334e76 on
2026-12-26, which gave the same figures as the first cut's run
(doc/notes/bitcell.md) on the same cell.

| Figure | Condition | Samples | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| Read SNM | sf, 1.62 V, 125 C | 50 | 263.4 | 12.1 | 215.0 | 80 |
| Read SNM | sf, 1.62 V, 125 C | 200 | 261.7 | 13.0 | 209.8 | 80 |
| Write trip on BL | ss, 1.62 V, -40 C | 50 | 565.2 | 28.4 | 451.6 | 250 |
| Write trip on BL | ss, 1.62 V, -40 C | 200 | 571.7 | 28.8 | 456.5 | 250 |
| Hold SNM | fs, 1.0 V, 125 C (worst) | 30 | 328.5 | 11.1 | 284.1 | 100 |
| Hold SNM | fs, 1.0 V, 125 C (worst) | 200 | 329.5 | 11.4 | 284.0 | 100 |

The write trip is also held where the cell writes most easily, against the
kicked bitline (Read detail and energy), this time as mean plus four sigma:

| Figure | Condition | Samples | Mean (mV) | Sigma (mV) | Mean + 4 sigma (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| Write trip on BL | sf, 1.62 V, 125 C | 50 | 689.2 | 26.3 | 794.3 | at most 850 (L less 100 mV) |

![Read butterfly at fastn_hot](plots/butterfly_fastn_hot.png)

The butterfly above holds the read butterflies of the 50 mismatch samples of
the read SNM bench at fastn_hot in the CI run, on the schematic cell.

Hold SNM at 1.0 V and 125 C, 30 samples, at each process corner, schematic cell, CI run:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Mean (mV) | 396.8 | 411.5 | 377.1 | 389.6 | 328.5 |
| Sigma (mV) | 7.2 | 6.6 | 7.9 | 9.0 | 11.1 |

## Leakage and low supply

| Figure | Condition | Result | Limit |
|---|---|---|---|
| Array leakage, core idle with precharge on, extracted core and columns | ff, 1.98 V, 85 C | 0.96 uA | 2 uA (stretch) |
| BIST bit errors, extracted core and columns | ss, 1.5 V, 125 C | 0 | 0 (stretch) |

At 125 C the fast process leaks more than the stretch limit: 3.07 uA at
1.62 V and 4.04 uA at 1.98 V on the schematic core (doc/crossings.md, run
outside CI). The specification sets the limit at 85 C only, and the case is
listed in signoff/pending.

## Data retention

Retention bench (`benches/retention/retention.sp`, `make retention`, run
outside CI on the extracted core and column circuits, with the decoder,
control and timer on their schematics). Every word is written with its own
pattern at 1.62 V. CLK is then held low and every input is taken low, VDD
falls to 1.0 V in 20 ns, stays there for 100 ns and rises again in 20 ns,
and every word is read back at 1.62 V. The bench cells share the macro's
supply, so no input rises above its rail.

| Corner | Process, T | Lowest VDD | Far-end word line during the dip | Wrong Q and QB levels |
|---|---|---|---|---|
| ss_hot | ss, 125 C | 1.0 V | 12.5 uV | 0 of 512 |
| ff_cold | ff, -40 C | 1.0 V | 0.92 uV | 0 of 512 |

Run: `make retention` (`signoff sim benches/retention/retention.toml
retention --corner ss_hot,ff_cold --at vdd=1.62`) on a fresh clone of commit
e334e76 on 2026-12-26, 8 min 44 s on two cores. The record of 2026-12-25, with
the column circuits still schematics, also read 0 of 512 at both corners. The
hold SNM above gives the cell's own margin at 1.0 V.

## Real-number model

rtl/batram_model.sv is a SystemVerilog model of the macro's read, with real
numbers for its timing and sense margin (doc/notes/model.md):

    access = CLK to word line + word line to SAE + SAE to Q
    split line = bitline slew x (word line to SAE - onset)
    split at SAE = split line / (1 + (split line / full split) ^ knee) ^ (1 / knee)
    sense margin = split - 6 x offset sigma; Q and QB go to X below zero

The split follows the straight line of the bitline's slew from the line's
own onset and bends onto the full split that the low bitline reaches at
ground. Its parameters come from short block runs that the model bench makes
at each corner on the extracted core and columns and the schematics: the
slew is fitted between 30% and 60% of VDD on one extracted column with the
row decoder's own word-line driver, the onset is where that line crosses
zero, and the knee puts the split through the column's own time to 85% of its
full split. The offset sigma is a Pelgrom estimate over the sense amplifier's
input and latch pairs (7.78 mV at every corner, the fingers of each side
summed, against 5.87 to 6.66 mV in the offset bench's 30 samples on the drawn
amplifier and 7.77 mV with 100 samples at fastn_hot). The model bench also makes one read of the farthest word on the
whole macro in transistors at the same corner. Model bench, CI run:

| Corner | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | Slew (mV/ns) | Onset (ns) | Full split (mV) | Knee | Model access (ns) | Transistor read, model bench (ns) | Read bench access (ns) | Access error (%) | Model split (mV) | Transistor split (mV) | Split error (%) | Model margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.450 | 0.266 | 0.418 | 8195 | 0.027 | 1776 | 6.04 | 1.134 | 1.117 | 1.116 | 1.56 | 1651 | 1614 | 2.32 | 1605 |
| ss_hot | 0.632 | 0.389 | 0.649 | 4578 | 0.042 | 1601 | 5.36 | 1.669 | 1.634 | 1.642 | 2.13 | 1399 | 1390 | 0.71 | 1353 |
| ff_cold | 0.329 | 0.188 | 0.283 | 13242 | 0.014 | 1943 | 6.77 | 0.800 | 0.791 | 0.788 | 1.15 | 1864 | 1794 | 3.90 | 1818 |
| fastn_hot | 0.548 | 0.310 | 0.522 | 6274 | 0.030 | 1589 | 5.50 | 1.380 | 1.355 | 1.360 | 1.87 | 1463 | 1435 | 1.95 | 1416 |
| slown_cold | 0.529 | 0.337 | 0.523 | 6002 | 0.045 | 1599 | 6.76 | 1.388 | 1.365 | 1.369 | 1.65 | 1501 | 1494 | 0.52 | 1455 |

The rows are model_agreement, |model - transistor| / transistor at most 15%
at every corner, model_split, the same for the split, and model_access, the
model's own access at most 2.05 ns at ss_hot. The model bench's transistor
read starts from set node voltages, so it differs a little from the read
bench's access, which follows a read of the nearest word. The full split is
a little below VDD because BLB follows BL down through what coupling is left
between them (0.40 fF in the drawn sense amplifier, 2.38 fF before it was
redrawn, when the full split was 1471 mV at ss_hot; doc/notes/sense_amp_layout.md).

![Model against transistors](plots/model_agreement.png)

## Built-in self-test

The march BIST (rtl/bist.sv) writes P(a) = {a, ~a, a, 4'b0101} to every word
with the address rising, reads P(a) and writes ~P(a) with the address rising,
then reads ~P(a) with the address falling, and counts every wrong or missing
Q and QB bit in bit_errors. A clean march raises done 66 CLK rises after
rst_n rises. Its ports:

| Pin | Direction | Function |
|---|---|---|
| clk, rst_n | input | the macro's CLK; reset, asynchronous, rising away from both CLK edges |
| q_hi, q_lo, qb_hi, qb_lo [15:0] | input | Q and QB above 90% and above 10% of VDD |
| write, a[3:0], d[15:0] | output | to the macro, launched at the CLK fall |
| done, bit_errors[9:0] | output | end of the march and the count of wrong bits, saturating at 1023 |

| Figure | Condition | From | Result | Limit |
|---|---|---|---|---|
| BIST bit errors, whole macro with the BIST in d_cosim | every corner, and ss at 1.5 V, 125 C | extracted core and columns | 0 at all five corners and at 1.5 V | 0 |
| Cases that did not behave around the model (clean, stuck bit, stuck address bit, doubled row 2 on 13, stuck QB bit) | tt | model | 0 | 0 |
| Unknown outputs after reset, 29 checks | Icarus | RTL | 0 | 0 |
| Route violations | stock OpenROAD flow, sky130_fd_sc_hd, 10 ns | routed layout | 0 | 0 |
| Worst slack, setup and hold | ss_100C_1v60, 5% derate | routed layout | 0.592 ns | at least 0 |
| Worst slack, setup and hold | ff_n40C_1v95, 5% derate | routed layout | 0.160 ns | at least 0 |
| Die | | routed layout | 123.2 x 123.2 um (15,170 um2) with 757 cells | reported |

The flow's settings and constraints are in doc/notes/bist_flow.md, and the
cases of the bench around the model in doc/notes/bist_views.md.

## Stability and start-up

The macro has no feedback amplifier and no self-biased block: the sense
amplifier is a clocked latch reset on every cycle, and nothing draws a bias
current. It therefore has no stability or start-up figure. Power-up state of
the cells is not defined; the BIST writes every word before it reads.

## Planted faults

Each is a patch in tests/faults/ that `signoff run` applies to a copy, CI run.
The two on drawn blocks patch the layout script, the write driver's together
with its schematic, and rebuild the GDS with `make layout`, so that the
extraction carries the slip.

| Fault | Slip | Row that catches it | Result |
|---|---|---|---|
| write_driver_wrong_bitline | the write driver pulls down the wrong bitline, in its schematic and its layout | read_energy at tt | caught: the read bench at tt printed no energy |
| sense_clocked_by_clk | the sense amplifiers clocked by CLK instead of SAE | read_access at ss_hot | caught: the read bench at ss_hot found no Q or QB edge |
| sae_driver_long_channel | the SAE driver PMOS drawn at 1.5 um length instead of 0.15 um | model_access at ss_hot | caught: model access 3.135 ns |
| core_bitline_contact_missing | a bitline contact left out of the core's layout | lvs | caught: in signoff run signoff/core.toml, LVS finds bl5 missing two device terminals |
| sense_amp_drain_detour | one input drain of the sense amplifier taken the long way round on met1, no connection changed | sense_amp_layout_offset | caught: in signoff run signoff/column.toml, 2.0 to 3.0 mV against 1 mV, with LVS matching |
| bist_ignores_qb | the BIST's compare ignores QB | bist_bench at tt | caught: failures = 1 (the stuck QB bit) |
