# Output latch

The output latch is a NAND SR latch. set_n (sa_q_n) sets it and reset_n (sa_qb_n) resets it, and both high hold it, so Q and QB keep their value through writes and precharge. Q is an inverter on the reset node and QB an inverter on the set node, each sized for one sky130_fd_sc_hd__inv_1 and 5 fF of wire.

| Device | W/L (um) | Reason |
|---|---|---|
| NAND input PMOS | 0.84 / 0.15 | switching threshold, see below |
| NAND feedback PMOS | 0.42 / 0.15 | holds only |
| NAND NMOS stack | 0.84 / 0.15, two in series | input device at the ground end |
| Q, QB inverters | 1.68 / 0.84 PMOS / NMOS | inv_1 and 5 fF of wire, read access |

## Design failures

**Held state skewed the amplifier.** In the first cut the NAND input NMOS sat at the output end of the stack. Its gate load then depended on the held state: with the node below it held low the channel was fully inverted, otherwise the node floated near VDD - Vt. The Miller charge of the gate that had to switch added to that. A read of 5 mV that had to toggle the latch was misread at tt. With the input NMOS at the ground end, its drain is always pulled to ground while the input is high, and the decision times with and without a toggle agree within 1 ps at 110 mV.

**Switching threshold.** With a minimum input PMOS the NAND switched late on the slow tail of the amplifier's falling output, and Q took 377 ps after the decision at ss_hot against a 400 ps share. An input PMOS of 0.84 um cut that to 279 ps, but the latch then loaded the side that had to toggle while both outputs dipped, which gave a hysteresis of up to 2.3 mV toward the held value (nominal, ff_cold). At 0.55 um Q takes 339 ps at ss_hot and the hysteresis is at most 1.2 mV (ff_cold), 0.5 mV at tt.

**Input PMOS widened for read access.** Once the core was drawn, read access at ss_hot was worked toward 1.4 ns (read_access.md). The input PMOS went back to 0.84 um and the output inverters to 1.68/0.84 um, which cut the macro's access at ss_hot by about 45 ps. The hysteresis of up to 2.3 mV that 0.84 um gave is small against the split of more than 1 V that the macro reads, and the offset sigma with 30 samples did not move (7.92 mV at fastn_hot). The offset bench's latch time at ss_hot is now 0.28 to 0.31 ns.

