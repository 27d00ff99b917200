# Batram datasheet

Batram is a 16-word by 16-bit single-port 6T SRAM macro in SKY130. It samples
the address, data and WRITE at the rising edge of CLK, precharges while CLK is
low, and holds the last read word on Q and QB until the next read.

The bitcell array with its precharge and equalize row is drawn, and the macro
benches simulate its C-only extraction. The decoder, control, timer, write
drivers, sense amplifiers and output latches are transistor schematics with
estimated wire loads (0.2 fF/um of column-wide control line, and the
extracted 31.6 fF of a word line on the dummy word line). The BIST is
SystemVerilog, hardened in sky130_fd_sc_hd by the kit's stock OpenROAD flow.
Every table says where its figures come from: the extracted core (with the
rest of the macro on its schematic), a schematic, the real-number model, or
the BIST's routed layout.

Figures are from the CI run of 2026-12-25 on a fresh clone of commit 42f99d9
with an empty HOME (`.ci/run`: `signoff run signoff/batram.toml`, verdict
SIGNOFF PASS, and `signoff run signoff/core.toml`, verdict SIGNOFF PASS),
called "the CI run" below, unless a line names another run. The plots are
drawn from that run's folder (build/signoff/batram) by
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
  far-end dummy word line, fires SAE through one stage whose falling edge
  flows through an access-sized and a pull-down-sized NMOS in series, the
  second gated by the read flag. The StrongARM amplifier decides and sets the
  NAND output latch.
- CLK falls: the word line, WEN and the timer output fall. Precharge and the
  latches wait until all three are low.

## Timing

Read bench (`benches/read.sp`) on the extracted core, CI run. CLK is 100 MHz
with 50% duty, fed through a sky130_fd_sc_hd__clkbuf_4, and each Q and QB
drives one sky130_fd_sc_hd__inv_1 and 5 fF. Access is from the CLK pin at 50%
to the latest of the 32 Q and QB crossings of a read of the farthest word
after a read of the nearest, with every output moving.

| Corner | Process, VDD, T | Access (ns) | Setup (ns) | Hold (ns) | Readback errors |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 0.940 | 0.5 | 0.3 | 0 |
| ss_hot | ss, 1.62 V, 125 C | 1.361 | 0.5 | 0.3 | 0 |
| ff_cold | ff, 1.98 V, -40 C | 0.671 | 0.5 | 0.3 | 0 |
| fastn_hot | sf, 1.62 V, 125 C | 1.162 | 0.5 | 0.3 | 0 |
| slown_cold | fs, 1.62 V, -40 C | 1.124 | 0.5 | 0.3 | 0 |

The limit on access is 4.0 ns at ss_hot. Setup and hold are the times that
the bench tests, not a search for the least that works: it moves A, D and
WRITE 0.5 ns before and 0.3 ns after the CLK rise, and 0, 0.35 and 0.7 ns
after the CLK fall, and every word of the pattern reads back at every corner
(row read_readback). The least setup and hold have not been searched for.

## Read detail and energy

Same runs. The split is the smallest column at its SAE crossing. The gap is
between the far-end word line at 10% and the precharge gates at 10% of their
swing, at both edges. Kickback is the largest fall of a column's high bitline
between SAE and the CLK fall.

| Corner | CLK to word line (ns) | CLK to SAE (ns) | Split (mV) | Kickback (mV) | Energy per read (pJ) | Gap (ps) |
|---|---|---|---|---|---|---|
| tt | 0.436 | 0.628 | 1413 | 641 | 5.77 | 164 |
| ss_hot | 0.617 | 0.887 | 1121 | 559 | 4.79 | 251 |
| ff_cold | 0.317 | 0.457 | 1670 | 734 | 6.69 | 109 |
| fastn_hot | 0.535 | 0.763 | 1291 | 592 | 4.63 | 200 |
| slown_cold | 0.515 | 0.751 | 1238 | 508 | 4.61 | 210 |

The limit on read energy is 8 pJ at tt. The split at SAE is more than 1.1 V
at every corner, far above the 40 mV that the sense margin needs
(doc/notes/macro.md). CLK to word line runs to the far-end dummy word line at
50%, and CLK to SAE to SAE at 50%.

![Read of row 15 at ss_hot](plots/read_ss_hot.png)

The read waveform above is from the same CI run (`read_wave.txt` of the read
bench at ss_hot): CLK, the precharge gates, the far-end word line and SAE,
column 0's bitlines, and Q0 and QB0, around the timed read of row 15.

![Read access against corner](plots/access_corners.png)

## Core and area

| Figure | Result |
|---|---|
| Cell | 6.00 x 0.91 um (5.46 um2) |
| Core, with two tap rows and the precharge row | 100.4 x 19.5 um, 1954.8 um2 (sram_core.area_um2) |
| Bitline wiring, extracted | 4.5 fF |
| Word line wiring, extracted | 31.6 fF |
| DRC, KLayout sky130A_mr.drc and Magic full rules | no marker |
| LVS, netgen | 1,584 devices and 51 ports match |
| Word line at 50% to a 100 mV split, core alone, slowest column | 0.030 (tt), 0.062 (ss_hot), 0.009 (ff_cold), 0.031 (fastn_hot), 0.065 ns (slown_cold), limit 0.1 ns |

The core bench (`benches/core_read.sp`, `signoff run signoff/core.toml`)
drives the word lines and pre_n from kit buffers and loads every bitline pair
with its sense amplifier and write driver. It reads row 15 and row 0 with BL
falling in half of the columns and BLB in the others. The wiring figures are
sums of the extracted capacitors on one net (doc/notes/layout.md), and leave
out the junctions, which the extracted devices carry.

![sram_core layout](sram_core.png)

Area: the drawn core is 1954.8 um2. The decoder, control, timer and column
circuits are not drawn, so the macro's whole area is not known; the BIST,
hardened apart from the macro, takes a die of 123.2 x 123.2 um (15,170 um2) with 757 cells (below).

## Sense amplifier offset

Offset bench (`benches/offset.sp`) on the schematic sense amplifier, CI run,
30 mismatch samples a corner, input common mode about VDD - 55 mV.

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| Offset sigma (mV) | 7.54 | 7.47 | 7.22 | 7.92 | 6.81 |

## Bitcell margins

Mean less four sigma over mismatch samples, on the schematic cell. The
50- and 30-sample lines are from the CI run. The 200-sample lines are from one
`make bitcell200` run outside CI (`signoff sim signoff/batram.toml read_snm
write_trip hold_snm -j 2 --samples 200`, made with the first cut,
doc/notes/bitcell.md) on the same cell, which has not changed since.

| Figure | Condition | Samples | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| Read SNM | sf, 1.62 V, 125 C | 50 | 263.4 | 12.1 | 215.0 | 80 |
| Read SNM | sf, 1.62 V, 125 C | 200 | 261.7 | 13.0 | 209.8 | 80 |
| Write trip on BL | ss, 1.62 V, -40 C | 50 | 565.2 | 28.4 | 451.6 | 250 |
| Write trip on BL | ss, 1.62 V, -40 C | 200 | 571.7 | 28.8 | 456.5 | 250 |
| Hold SNM | fs, 1.0 V, 125 C (worst) | 30 | 328.5 | 11.1 | 284.1 | 100 |
| Hold SNM | fs, 1.0 V, 125 C (worst) | 200 | 329.5 | 11.4 | 284.0 | 100 |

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
| Array leakage, core idle with precharge on, extracted core | ff, 1.98 V, 85 C | 0.96 uA | 2 uA (stretch) |
| BIST bit errors, extracted core | ss, 1.5 V, 125 C | 0 | 0 (stretch) |

At 125 C the fast process leaks more than the stretch limit: 3.07 uA at
1.62 V and 4.04 uA at 1.98 V on the schematic core (doc/crossings.md, run
outside CI). The specification sets the limit at 85 C only, and the case is
listed in signoff/pending.

## Data retention

Retention bench (`benches/retention/retention.sp`, `make retention`, run
outside CI on the extracted core). Every word is written with its own
pattern at 1.62 V. CLK is then held low and every input is taken low, VDD
falls to 1.0 V in 20 ns, stays there for 100 ns and rises again in 20 ns,
and every word is read back at 1.62 V. The bench cells share the macro's
supply, so no input rises above its rail.

| Corner | Process, T | Lowest VDD | Far-end word line during the dip | Wrong Q and QB levels |
|---|---|---|---|---|
| ss_hot | ss, 125 C | 1.0 V | 8.4 uV | 0 of 512 |
| ff_cold | ff, -40 C | 1.0 V | 23 nV | 0 of 512 |

Run: `make retention` (`signoff sim benches/retention/retention.toml
retention --corner ss_hot,ff_cold --at vdd=1.62`) on 2026-12-25. The hold
SNM above gives the cell's own margin at 1.0 V.

## Real-number model

rtl/batram_model.sv is a SystemVerilog model of the macro's read, with real
numbers for its timing and sense margin (doc/notes/model.md):

    access = CLK to word line + word line to SAE + SAE to Q
    split at SAE = bitline slew x (word line to SAE)
    sense margin = split - 6 x offset sigma; Q and QB go to X below zero

Its five parameters come from short block runs that the model bench makes at
each corner on the extracted core and the schematics; the offset sigma is a
Pelgrom estimate over the sense amplifier's input and latch pairs (7.78 mV at
every corner, against 6.81 to 7.92 mV in the offset bench's 30 samples). The
model bench also makes one read of the farthest word on the whole macro in
transistors at the same corner. Model bench, CI run:

| Corner | CLK to WL (ns) | WL to SAE (ns) | SAE to Q (ns) | Bitline slew (mV/ns) | Model access (ns) | Transistor read, model bench (ns) | Read bench access (ns) | Error (%) | Model split (mV) | Transistor split (mV) | Model margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.440 | 0.191 | 0.328 | 9115 | 0.959 | 0.943 | 0.940 | 1.69 | 1740 | 1394 | 1693 |
| ss_hot | 0.619 | 0.267 | 0.500 | 5263 | 1.387 | 1.357 | 1.361 | 2.23 | 1406 | 1108 | 1359 |
| ff_cold | 0.321 | 0.141 | 0.223 | 13810 | 0.685 | 0.679 | 0.671 | 0.85 | 1943 | 1640 | 1896 |
| fastn_hot | 0.537 | 0.227 | 0.420 | 6812 | 1.183 | 1.161 | 1.162 | 1.92 | 1548 | 1275 | 1502 |
| slown_cold | 0.518 | 0.233 | 0.395 | 7004 | 1.146 | 1.125 | 1.124 | 1.88 | 1634 | 1224 | 1587 |

The rows are model_agreement, |model - transistor| / transistor at most 15%
at every corner, and model_access, the model's own access at most 2.05 ns at
ss_hot. The model bench's transistor read starts from set node voltages, so
it differs a little from the read bench's access, which follows a read of
the nearest word. The model's split is taken from the bitline's slew while
the split is small and runs 19 to 34% above the transistors' at SAE, where
the split is more than 1 V; its margin is more than 1.3 V at every corner.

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
| BIST bit errors, whole macro with the BIST in d_cosim | every corner, and ss at 1.5 V, 125 C | extracted core | 0 at all five corners and at 1.5 V | 0 |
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

Each is a patch in tests/faults/ that `signoff run` applies to a copy, CI run:

| Fault | Slip | Row that catches it | Result |
|---|---|---|---|
| write_driver_wrong_bitline | the write driver pulls down the wrong bitline | read_energy at tt | caught: the read bench at tt printed no energy |
| sense_clocked_by_clk | the sense amplifiers clocked by CLK instead of SAE | read_access at ss_hot | caught: the read bench at ss_hot found no Q or QB edge |
| sae_driver_long_channel | the SAE driver PMOS drawn at 1.5 um length instead of 0.15 um | model_access at ss_hot | caught: model access 2.664 ns |
| core_bitline_contact_missing | a bitline contact left out of the core's layout | lvs | caught: in signoff run signoff/core.toml, LVS finds bl5 missing two device terminals |
| bist_ignores_qb | the BIST's compare ignores QB | bist_bench at tt | caught: failures = 1 (the stuck QB bit) |
