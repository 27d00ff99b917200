# Batram datasheet

Batram is a 16-word by 16-bit single-port 6T SRAM macro in SKY130. It samples
the address, data and WRITE at the rising edge of CLK, precharges while CLK is
low, and holds the last read word on Q and QB until the next read.

The bitcell array with its precharge and equalize row is drawn, and the macro
benches simulate its C-only extraction. The decoder, control, timer, write
drivers, sense amplifiers and output latches are transistor schematics with
estimated wire loads (0.2 fF/um of column-wide control line, and the
extracted 31.6 fF of a word line on the dummy word line). Figures are from the
CI run of 2026-12-25 (`signoff run signoff/batram.toml` and `signoff run
signoff/core.toml`) unless a line says otherwise, and each table says whether
it comes from the extracted core or from a schematic.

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
CLK rise. Q and QB change only on reads.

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

## Read timing and energy

Read bench (`benches/read.sp`) on the extracted core, timed reads of the
farthest word after a read of the nearest, with every Q and QB moving. Access
is from the CLK pin at 50% to the latest of the 32 Q and QB crossings. The
split is the smallest column at its SAE crossing. The gap is between the
far-end word line at 10% and the precharge gates at 10% of their swing, at
both edges. Kickback is the largest fall of a column's high bitline between
SAE and the CLK fall.

| Corner | Process, VDD, T | Access (ns) | CLK to word line (ns) | CLK to SAE (ns) | Split (mV) | Kickback (mV) | Energy per read (pJ) | Gap (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 0.940 | 0.436 | 0.628 | 1413 | 641 | 5.77 | 164 |
| ss_hot | ss, 1.62 V, 125 C | 1.361 | 0.617 | 0.887 | 1121 | 559 | 4.79 | 251 |
| ff_cold | ff, 1.98 V, -40 C | 0.671 | 0.317 | 0.457 | 1670 | 734 | 6.69 | 109 |
| fastn_hot | sf, 1.62 V, 125 C | 1.162 | 0.535 | 0.763 | 1291 | 592 | 4.63 | 200 |
| slown_cold | fs, 1.62 V, -40 C | 1.124 | 0.515 | 0.751 | 1238 | 508 | 4.61 | 210 |

The limits are 4.0 ns of access at ss_hot and 8 pJ at tt. The split at SAE is
more than 1.1 V at every corner, far above the 40 mV that the sense margin
needs (doc/notes/macro.md). CLK to word line runs to the far-end dummy word
line at 50%, and CLK to SAE to SAE at 50%.

Inputs have a setup of 0.5 ns and a hold of 0.3 ns to the CLK rise. The read
bench moves A, D and WRITE at those times and 0, 0.35 and 0.7 ns after the
CLK fall, and every word reads back at every corner (read_readback).

## Core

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

## Sense amplifier offset

Offset bench (`benches/offset.sp`), 30 mismatch samples a corner, input
common mode about VDD - 55 mV.

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| Offset sigma (mV) | 7.54 | 7.47 | 7.22 | 7.92 | 6.81 |

## Bitcell margins

Mean less four sigma over mismatch samples. The 200-sample lines are from one
`make bitcell200` run outside CI on the same cell.

| Figure | Condition | Samples | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| Read SNM | sf, 1.62 V, 125 C | 50 | 263.4 | 12.1 | 215.0 | 80 |
| Read SNM | sf, 1.62 V, 125 C | 200 | 261.7 | 13.0 | 209.8 | 80 |
| Write trip on BL | ss, 1.62 V, -40 C | 50 | 565.2 | 28.4 | 451.6 | 250 |
| Write trip on BL | ss, 1.62 V, -40 C | 200 | 571.7 | 28.8 | 456.5 | 250 |
| Hold SNM | fs, 1.0 V, 125 C (worst) | 30 | 328.5 | 11.1 | 284.1 | 100 |
| Hold SNM | fs, 1.0 V, 125 C (worst) | 200 | 329.5 | 11.4 | 284.0 | 100 |

Hold SNM at 1.0 V and 125 C, 30 samples, at each process corner:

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

## Not yet characterised

- The real-number model and its agreement with the transistors.
- Plots of the main curves are not made yet.
- Retention at 1.0 V has only the hold SNM above; no bench lowers the supply
  of the whole macro yet.
