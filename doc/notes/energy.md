# Read energy by block

The read bench's energy per read, 7.10 pJ at tt, is the charge that the macro's one supply delivers in the 10 ns after the CLK rise of the costlier of its two timed reads, times VDD. To see where it goes, we split that supply by block in a copy of the macro that stays on the bench side. scripts/gen_batram.py types out benches/energy/batram_metered.spice beside cells/batram.spice. It holds the macro's top level again, as the subcircuit batram_metered with the same ports, in which each of seven block groups takes its supply from its own 0 V source off the copy's vdd:

| Meter | Instances |
|---|---|
| core | xcore, the array with its precharge and equalize row |
| decoder | xdecoder, with the address latches |
| control | xcontrol, with the WRITE latch and the SAE driver |
| timer | xtimer |
| write | xwrite0 to xwrite15 |
| sense | xsense0 to xsense15 |
| output | xout0 to xout15, which also charge the Q and QB loads (one inv_1 and 5 fF each) |

Ideal sources would fail LVS, so the copy never goes into cells/. The script stops if any instance of the macro would stay on the copy's vdd. The product top is typed out as before and stays byte-identical, and `make check-generated` compares both files with what the script types out.

## Bench

The energy bench (benches/energy/energy_bench.py, bench `energy`) plays benches/read.sp itself twice at tt, with its stimulus, schedule, start state, drivers and loads. The first run puts the macro under test exactly as the read bench does, and the second points the same instance at the copy. Both decks take the cells from $SIGNOFF_NETLIST. In the run folder, cells.spice holds sram_core, write_driver, sense_amp and output_latch as extracted by Magic, and the row decoder, control and sense timer as schematics, the same cells as in the read bench's own run. The macro top of the first run is the read bench's line for line, and its energy_pj is the read bench's to the last printed digit (7.10145 pJ in both).

The measures are added after the read bench's own. The bench takes the timed read whose cycle gives energy_pj and integrates every meter over that same cycle, from the CLK rise at 50% for 10 ns. It exits non-zero and prints no figure when either run fails, a measure fails or a figure is missing. Its printed figures:

| Figure | Meaning |
|---|---|
| energy_pj | the unmetered macro, as the read bench computes it |
| energy_core_pj to energy_output_pj | each meter over the same cycle |
| energy_sum_pj | the sum of the seven |
| energy_difference_pct | \|sum - energy_pj\| / energy_pj |
| energy_metered_pj | the copy's own source over the same cycle |
| share_core_pct to share_output_pct | each block's part of the sum |
| core_precharge_pj, core_access_pj | the core while pre_n is below and above 50% |
| control_sae_pj | control from the timer output rising through 50% to the CLK fall |
| sense_sae_rise_pj | the sense amplifiers while SAE rises from 10% to 90% |
| kick_mv, restored_mv | each column's high bitline, its fall after SAE and how much of it comes back before precharge, the mean of the 16 columns |
| worst_timed_read | 0 or 1, the timed read that the figures cover |

The row energy_breakdown in signoff/batram.toml holds the difference to at most 0.5%, at tt only, because it follows the read energy row, which the specification sets at the typical corner. The meters are ideal and change nothing in the circuit, so the difference is only the two runs' own time steps. 0.5% is five times the difference seen and half the smallest block's share (the sense timer, 1.0%), so a block group left on the copy's vdd fails the row. signoff reports the row as met on the schematic, because the decoder, control and timer are not drawn yet.

## Breakdown at tt

Energy bench at tt (`signoff sim signoff/batram.toml energy --corner tt`). The costlier cycle is the second timed read, of row 15 holding 0x5C3A after a read of row 0 holding the complement, and every figure is over that cycle.

| Block | Energy (pJ) | Share of the sum (%) |
|---|---|---|
| core, with precharge | 1.189 | 16.8 |
| row decoder, with address latches | 0.777 | 11.0 |
| control, with WRITE latch and SAE driver | 1.757 | 24.8 |
| sense timer | 0.072 | 1.0 |
| 16 write drivers | 0.133 | 1.9 |
| 16 sense amplifiers | 2.171 | 30.6 |
| 16 output latches, with Q and QB loads | 0.996 | 14.0 |
| Sum of the blocks | 7.095 | 100 |
| Unmetered macro (energy_pj) | 7.101 | |
| \|Sum - unmetered\| / unmetered | 0.094% | |

The copy's own source delivers 7.0948 pJ over the cycle, the sum of its meters to the last printed digit, so no supply current reaches a block round the meters. The sum is 0.0066 pJ below the unmetered run. The meters add seven branches to the circuit, so ngspice takes slightly different time steps, and while the macro idles at the 0.5 ns step limit the block currents ring by some tens of uA from one step to the next (energy_wave.txt in the run folder).

The sense amplifiers and control take more than half of the read. In energy_wave.txt the amplifiers draw most of their current when SAE falls and they reset, after the CLK fall.

## SAE line

The statement was that the SAE line's charge is counted in control, whose SAE driver charges the line and the 16 amplifiers' SAE gates. The figures bear it out:

- From the timer output rising through 50% to the CLK fall, only the SAE driver stage switches in control, and control draws 0.542 pJ then (control_sae_pj), 31% of its 1.757 pJ. That is 0.301 pC, or 167 fF charged to 1.8 V.
- While SAE rises from 10% to 90%, the amplifiers' own supply gives back 0.042 pJ (sense_sae_rise_pj is -0.042 pJ). This is the SAE gates' coupling into the amplifiers' supply nodes, which returns the same charge when SAE falls, so over the cycle the line's charge stays in control's figure.

The 167 fF is more than the load of about 110 fF that the control schematic gives for the SAE driver. The figure also holds the driver's own drains and the current through both of its devices while its input moves, which this bench does not separate.

## Kick on the high bitlines

The statement was that the charge which the amplifiers' input gates take from the high bitlines when SAE rises is put back by the precharge devices in the core during the next precharge, so that it shows in the core's figure. It holds for about 98% of the kick:

- The high bitlines fall by 533 mV on average from SAE at 10% to their lowest level before precharge (kick_mv).
- Of that, 12 mV on average comes back before pre_n falls through 90% (restored_mv), so about 2% is put back through the amplifiers' supply and counts in the sense figure.

Column 0 in energy_wave.txt shows the course. BLB0 is at 1.679 V at SAE's 10% and falls to 1.167 V by 77 ns. It stays there until the CLK fall at 80 ns, so the selected cell puts nothing back while the word line is high. It dips to 1.144 V at 81.01 ns as the word line and SAE fall (at 80.55 and 81.00 ns at 50%), climbs to 1.157 V by the time pre_n passes 90% (81.06 ns) while the amplifiers reset, and the precharge then brings it to 1.80 V by 81.5 ns.

## Core: precharge and the rest

The core has one meter, so its figure is split by time at pre_n's 50% crossings, not by device:

| Part of the core's figure | Energy (pJ) | Share of the core (%) |
|---|---|---|
| pre_n below 50% (end of the previous precharge, and the next precharge) | 0.995 | 83.7 |
| pre_n above 50% (access) | 0.194 | 16.3 |

The first part is the bitline precharge and equalize. It also holds the array's leakage over those 4.15 ns, under 0.01 pJ even at ff, 1.98 V and 85 C (0.96 uA in Batram datasheet, Leakage and low supply). The second part holds the selected row's cells and the coupling of the word line into the core's supply. The charge that the edges of pre_n couple through the precharge devices into the supply falls on both sides of the 50% crossing, and the bench does not split it further. The bitlines' swing times their capacitance is not measured, so no figure rests on it.

The low bitline of every column falls to ground in every read (BL0 is below 1 mV from 75.94 ns until the precharge), because the word line stays up until the CLK fall. The precharge therefore refills a full 1.8 V swing on one line of every column, besides the kick on the other.

## Steps of the leaner column

The bench was run on each landed step of the leaner column, each step in its own clone built with `make all` (`signoff sim signoff/batram.toml energy --corner tt`). A is the macro before any circuit change, B adds the resized output latch alone, C the redrawn sense amplifier alone, and D both, as merged (commit 76d7a6d). Figures in pJ at tt:

| Block | A, before | B, latch | C, amplifier | D, both |
|---|---|---|---|---|
| core, with precharge | 1.189 | 1.190 | 1.033 | 1.040 |
| row decoder, with address latches | 0.777 | 0.778 | 0.777 | 0.778 |
| control, with WRITE latch and SAE driver | 1.757 | 1.757 | 1.764 | 1.768 |
| sense timer | 0.072 | 0.072 | 0.071 | 0.072 |
| 16 write drivers | 0.133 | 0.133 | 0.132 | 0.133 |
| 16 sense amplifiers | 2.171 | 2.167 | 2.162 | 2.131 |
| 16 output latches, with the Q and QB loads | 0.996 | 0.763 | 0.989 | 0.773 |
| Sum of the blocks | 7.095 | 6.860 | 6.927 | 6.694 |
| Unmetered macro (energy_pj) | 7.101 | 6.860 | 6.927 | 6.694 |
| \|Sum - unmetered\| / unmetered (%) | 0.094 | 0.009 | 0.0002 | 0.002 |

The latch's resizing saves 0.23 pJ in the latches themselves. The redrawn amplifier saves 0.16 pJ, nearly all of it in the core's figure: its bitlines carry about 4 fF less wire each and couple 2 fF less to each other, so the precharge refills less charge (core_precharge_pj 0.995 in A, 0.853 in D), and the kick on the high bitline is larger (575 against 533 mV on average, kick_mv), because the input gates' charge now lands on a bitline with less wire. The amplifiers' own figure moved by 2%, because the internal nodes kept their wiring and most of the rest is the charge of the devices themselves, whose sizes did not change (Sense amplifier layout, Results).

## Runs

| Run | Command | Wall time | Peak memory |
|---|---|---|---|
| Energy bench, both runs in sequence | `/usr/bin/time -v signoff sim signoff/batram.toml energy --corner tt` | 7 min 31 s (3 min 34 s unmetered, 3 min 53 s metered) | 2.36 GB |
| Read bench, for comparison | `/usr/bin/time -v signoff sim signoff/batram.toml read --corner tt` | 3 min 55 s | 2.36 GB |

Each ran with its own --out folder, with other workers' simulations running beside it. The peak is the larger of the energy bench's two ngspice runs, which never overlap. The bench's time limit is 30 minutes.
