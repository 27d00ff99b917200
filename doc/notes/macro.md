# Macro and its benches

## Read deck too slow for CI

The first read deck took 11 minutes at tt for its 215 ns. Its `tran 20p` step also set the largest internal step to 20 ps, so quiet stretches were walked in 20 ps steps. A 45 ns stretch of the same deck took 164 s as it was, 70 s with a 0.5 ns largest step and 55 s with KLU as well. On the deck with the cells started from `.ic`, the 50% crossings of CLK, SAE, the precharge gates, both word lines, two bitline pairs and Q0 and QB0 moved by at most 2.4 ps between the two settings. The read, bist and leakage decks now set `option klu` and a 0.5 ns largest step. There is no `.noise` in them, so KLU is safe there.

## Bitcells balanced at mid-rail

A nominal bitcell is symmetric, so the operating point can leave it at mid-rail, where it draws crossbar current until it is written and can read either way. The macro decks start every cell from a stored 0 with `.ic` lines typed out by benches/array_start.py.

## Split at sense-enable far above the plan

The plan sized the sense timer for a 30 fF bitline that falls 110 mV in about 50 ps at ss_hot. With the sense amplifier's 4/0.5 input pair the bitline is close to that, but the cell reads 100 to 200 uA, so the falling line is within 0.2 V of ground by the time SAE rises, 0.5 ns after the far-end word line at ss_hot. The split is therefore 1.4 to 1.9 V at every corner and the sense margin is set by the cell, not the timer. We first kept the two tracking stages because read access at ss_hot was 1.6 ns against 4.0 ns. Once the core was drawn, one stage was taken out to shorten read access (read_access.md), and the split is still above 1.1 V.

## Fault that was not caught

A first candidate for the read_access fault took the latch enable from the precharge gate line instead of the CLK input stage, so the input latches close about 0.2 ns later. The read bench at ss_hot still read every word back, because the new inputs that move 0.3 ns after the CLK rise reach the latch store later still. It was dropped as a fault. The bench keeps that case, and the faults now used are the write driver on the wrong bitline and the sense amplifiers clocked by CLK.

## Start-up values lost on the extracted core

The `.ic` lines named each storage node as on the schematic (`xdut.xcore.xr0c0.q`). Once the core was drawn, the macro decks simulated its flat extraction, where that node is `xdut.xcore.xr0c0_q`, and ngspice ignored all 256 lines with a warning, which voids the run under signoff. The reads still came out right, because every timed row is written before it is read, so only the void runs showed it. benches/array_start.py now types out the extraction's names. A `--schematic` run of a macro bench therefore fails on the same warning.

## Fault patch without its header

When the column-wide wire estimates left scripts/gen_batram.py, the patch of the fault sense_clocked_by_clk no longer applied cleanly, and it was written out again with diff. The command read the old patch's first lines from the same file that its output was redirected to, so the shell emptied the file first and the new patch lost its opening lines. `signoff run signoff/batram.toml` then refused the fault (the patch must say in its first lines that it is a deliberate test bug), which failed CI on commit c1216f8. The header was restored from the previous commit, and the fault was caught again in the CI run of commit 063f5b3. A patch is now written to a new file and moved into place.

## BIST at ff_cold out of time

The first CI run with the drawn column circuits (commit c1216f8) stopped the BIST at ff_cold after its 35 minutes, during its initial operating point. The cause and fix are in the sense timer notes (Design failures). The bist bench's limit was then set to 40 minutes from the runs after the fix, and the CI run of commit 063f5b3 finished every BIST, ff_cold in 22 minutes.
