# Batram datasheet

Batram is a 16-word by 16-bit single-port 6T SRAM macro in SKY130. It samples
the address, data and WRITE at the rising edge of CLK, precharges while CLK is
low, and holds the last read word on Q and QB until the next read.

Every figure here is from the transistor schematic with estimated wire loads
(0.2 fF/um of word line, bitline and column-wide control line), from
`signoff run signoff/batram.toml` of 2026-12-25 unless a line says otherwise.
No layout has been drawn yet, so nothing here is from an extracted netlist.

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
  far-end dummy word line, fires SAE through two stages whose falling edges
  flow through an access-sized and a pull-down-sized NMOS in series. The
  StrongARM amplifier decides and sets the NAND output latch.
- CLK falls: the word line, WEN and the timer output fall. Precharge and the
  latches wait until all three are low.

## Read timing and energy

Read bench (`benches/read.sp`), timed reads of the farthest word after a read
of the nearest, with every Q and QB moving. Access is from the CLK pin at 50%
to the latest of the 32 Q and QB crossings. The split is the smallest column
at its SAE crossing. The gap is between the far-end word line at 10% and the
precharge gates at 10% of their swing, at both edges.

| Corner | Process, VDD, T | Access (ns) | Split (mV) | Energy per read (pJ) | Gap (ps) |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 1.15 | 1679 | 5.37 | 150 |
| ss_hot | ss, 1.62 V, 125 C | 1.67 | 1449 | 4.55 | 229 |
| ff_cold | ff, 1.98 V, -40 C | 0.82 | 1842 | 6.32 | 100 |
| fastn_hot | sf, 1.62 V, 125 C | 1.42 | 1510 | 4.34 | 182 |
| slown_cold | fs, 1.62 V, -40 C | 1.37 | 1531 | 4.37 | 197 |

The limits are 4.0 ns of access at ss_hot and 8 pJ at tt. The bitline falls
nearly to ground before SAE at every corner, so the split is far above the
40 mV the sense margin needs (see doc/notes/macro.md).

## Sense amplifier offset

Offset bench (`benches/offset.sp`), 30 mismatch samples a corner, input
common mode about VDD - 55 mV.

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| Offset sigma (mV) | 7.55 | 7.48 | 7.24 | 7.94 | 6.82 |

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
| Array leakage, core idle with precharge on | ff, 1.98 V, 85 C | 0.96 uA | 2 uA (stretch) |
| BIST bit errors | ss, 1.5 V, 125 C | 0 | 0 (stretch) |

## Not yet characterised

- Area: the core is not drawn yet.
- Extracted figures: read access and the split are required on the extracted
  core, and are held on the schematic until it exists.
- The real-number model and its agreement with the transistors.
- Plots of the main curves are not made yet.
