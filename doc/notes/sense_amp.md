# Sense amplifier

The sense amplifier is a StrongARM latch with an NMOS input pair on BL and BLB. While SAE is low, four PMOS devices hold both outputs and both internal nodes at VDD. When SAE rises the tail turns on, the internal nodes discharge at a rate set by the bitlines, and the cross-coupled pair pulls sa_q_n low when BL is the higher line.

| Device | W/L (um) | Reason |
|---|---|---|
| input pair | 4 / 0.5 | offset (2 um2 a device) |
| tail | 3 / 0.15 | decision time at ss_hot, SAE load |
| latch NMOS | 3 / 0.3 | offset, see below |
| latch PMOS | 2 / 0.15 | regeneration speed, 0.06 mV/mV to the input |
| reset PMOS (4) | 0.42 / 0.15 | SAE load |

## Results

All figures come from the offset testbench (benches/offset.sp), 30 samples a corner. After the search each run reads 0 with a 110 mV split while the latch holds 1, so Q and QB both move. The decision time runs from SAE to the falling amplifier output at 50%, the latch time from there to the later of Q and QB at 50%, and the energy covers that read and the reset after it, outputs included. Those three are sample means.

| Corner | Offset sigma (mV) | Offset mean (mV) | Decision (ps) | Latch (ps) | Energy (fJ) |
|---|---|---|---|---|---|
| tt | 7.55 | -0.3 | 154 | 240 | 197 |
| ss_hot | 7.48 | 0.4 | 256 | 341 | 163 |
| ff_cold | 7.24 | -1.0 | 95 | 167 | 233 |
| fastn_hot | 7.94 | 0.1 | 190 | 304 | 156 |
| slown_cold | 6.82 | -0.4 | 211 | 274 | 155 |

A read that leaves Q unchanged takes 147 fJ at tt (nominal run). SAE sees 6.2 fF per amplifier (charge over a full swing at tt), so about 100 fF for the 16 columns. The energy is above the architecture's share of 1.5 pJ for 16 columns (94 fJ a column). Most of it is the channel and junction charge of the input pair and the internal nodes, which scale with the area that the offset needs.

## Offset testbench

Each run is one mismatch sample. The control block bisects v(bl)-v(blb) over +-80 mV in 12 steps after checking that the two ends read opposite values, and prints the midpoint as offset_mv (positive when BL must sit above BLB to read 1). The output latch starts holding 1. Both lines sit around vdd-55mV, the common mode of a read with a 110 mV split. They are driven through 100 kOhm onto 30 fF, so the line is nearly floating during the decision as it is behind the cell, and kickback stays on it. SAE comes from a clkbuf_4 loaded with 93 fF for the other 15 amplifiers. A run takes about 3.6 s on one thread.

The search starts every decision from the operating point. After a real read the tail recharges only to about 1.2 V instead of 1.4 V within 6 ns. A two-read version of the search at tt, run with the latch NMOS at 2/0.3, moved single samples by less than 1.3 mV and the sigma by 0.1 mV, so the shorter run is kept.

## Design failures

**Latch pair mismatch.** The first cut (input pair 2/0.5, latch NMOS 1/0.3) gave an offset sigma of 14.8 mV at tt. A 10 mV source in series with one gate showed that the latch NMOS adds its threshold error to the input almost one to one (0.99 mV/mV). With the gates near VDD the input pair has a large overdrive and drops into triode as soon as the latch NMOS turn on, so it gives little gain ahead of the latch. The kit's voff mismatch (7 mV um for nfet_01v8) also counts, because the latch NMOS turn on in weak inversion. The input pair went to 4/0.5 and the latch NMOS to 3/0.3, which brings the latch weight down to 0.81 mV/mV. A latch NMOS of 2/0.5 was worse than 2/0.3, and a current-limited tail raised the gain but pushed the decision past 0.3 ns at ss_hot.

**Internal reset removed.** Without the two PMOS on the internal nodes the amplifier was faster and used less energy, but those nodes then recharge only through the latch NMOS in subthreshold. After a read they were 0.3 V short of their operating point after 6 ns, so the reset state depended on the cycle time. The reset devices stay.

**Testbench.** The first search had two faults. A vector made with let while a transient plot was current vanished once the search switched back to the const plot, so every run stopped on a missing vector. The read is now kept in a shell variable, and the search vectors are only changed in the const plot. A meas at the stop time of the transient failed and silently kept the previous value. The outputs are now read 50 ps before the stop time, and each measured vector is preset to a value that the check rejects.
