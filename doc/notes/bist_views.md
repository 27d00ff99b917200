# BIST logic views

The march BIST (rtl/bist.sv) writes P(a) for a rising, reads P(a) and writes ~P(a) for a rising, then reads ~P(a) for a falling. Besides the transistor run of the whole macro (benches/bist.sp), it is checked in Icarus by two command benches: one around the real-number model of the macro (bist_rtl) and one on reset alone (bist_reset).

## Pattern

The pattern is P(a) = {a, ~a, a, 4'b0101}. The low nibble of every complement is 1010, so no word's complement is another word's pattern. The first cut used {a, ~a, a, ~a}, where ~P(a) equals P(~a). A write to word 2 that also lands on word 13 then puts ~P(2) = P(13) into word 13 just before word 13 is read as P(13), and the march passes (design review, finding 11).

## Bench around the model

benches/bist_rtl/run.sh first calls benches/model/blocks.py, which makes its own block runs at the row's corner (tt) and writes the model's five plusargs to model.args. The script then compiles rtl/bist.sv, rtl/batram_model.sv and the testbench with `iverilog -g2012` and runs them with those plusargs. It exits non-zero if the block runs, the compile or the simulation fail, or if no `failures` line is printed.

The testbench runs five cases side by side, each with its own BIST and model. CLK is 100 MHz with rises at 5 ns and every 10 ns after, and rst_n rises at 7.5 ns, between the first rise and fall, as in benches/bist.sp. Q and QB of the model feed both bridge inputs of the BIST (q_hi and q_lo, qb_hi and qb_lo). The verdict is taken 100 CLK rises after reset, which counts cycles rather than time. A clean march raises done 66 rises after reset: the wrong bits of each compare are registered at its rise and counted at the next (doc/notes/bist_flow.md).

Every fault is put in by the testbench around the model, either on its pins or by a hierarchical write into its `memory` 1 ps after the CLK rise, where the next read finds it.

| Case | Fault in the model | Expected |
|---|---|---|
| clean | none | done, bit_errors === 0 |
| stuck_bit | bit 9 of word 6 held at 1 in `memory` | done, bit_errors known and not 0 |
| address_bit | A2 held at 0 at the model's input, so words 4 to 7 and 12 to 15 land on 0 to 3 and 8 to 11 | done, bit_errors known and not 0 |
| doubled_row | a write to word 2 is also written into word 13, and reads see the addressed row alone | done, bit_errors known and not 0 |
| qb_bit | QB3 held at 1 at the model's output, Q unchanged | done, bit_errors known and not 0 |

A case that does not raise done within the 100 rises, or ends with another count, did not behave. The bench prints one line per case and `failures`, the number of cases that did not behave. The doubled row is written in one direction only because a doubling in both directions is also caught by the old pattern. The qb_bit case is there for the logic fault below, because the other faults move Q and QB together.

## Reset test

benches/bist_reset holds rst_n low with CLK stopped low, then running for 8 cycles, then stopped high, while Q and QB are unknown. It then runs 20 cycles of the march, asserts rst_n again with CLK stopped and runs 4 more cycles in reset. At each check every bit of done, write, a, d and bit_errors is compared with 0 and 1 by `!==`. The bench prints `unknown_outputs`, the number of output bits found X or Z at any check. rst_n falls 1 ns into the simulation, because a fall at time 0 can be missed by the BIST's processes. On a copy whose reset leaves d out, the bench printed 16.

## Logic fault

tests/faults/bist_ignores_qb.patch drops the QB compares from the error count, so the BIST counts only wrong Q bits. The clean case and the three cell and address faults still behave, because those faults move Q and QB together. The qb_bit case ends with bit_errors 0 and the bench prints failures = 1, which fails the bist_bench row. The fault is listed in signoff/batram/logic.toml with fails = "spec:bist_bench". The bench compiles rtl/bist.sv itself, so the patch needs no build step.

## Runs

All on 2026-12-25, on the RTL with the registered error count.

| Run | Command | Result |
|---|---|---|
| build/lead/bist_pipe | `signoff sim signoff/batram.toml bist --corner tt -j 2` | bit_errors = 0 at tt and at tt with 1.5 V, both printed after done |
| build/logic/rtl | `signoff sim signoff/batram.toml bist_rtl --corner tt` | failures = 0, including its own block runs |
| build/logic/reset | `signoff sim signoff/batram.toml bist_reset` | unknown_outputs = 0 over 29 checks |
| build/logic/copy_fault | the bist_rtl testbench in Icarus on a copy of rtl/bist.sv with the logic fault applied, with the model.args of build/logic/rtl | failures = 1 (qb_bit) |
| build/logic/copy_oldpat | the same on a copy with the old pattern {a, ~a, a, ~a} | failures = 1 (doubled_row) |

The block figures of build/logic/rtl were clk_to_wl_ns = 0.440, wl_to_sae_ns = 0.191, sae_to_q_ns = 0.331, bitline_slew_mv_per_ns = 9115 and offset_sigma_mv = 7.78 (sae_to_q_ns was taken before SAE in its block run became a ramp of the macro's own rise time, doc/notes/model.md). With them the cases ended with these counts, done rising 66 rises after reset in every case:

| Case | build/logic/rtl | With the logic fault | With the old pattern |
|---|---|---|---|
| clean | 0 | 0 | 0 |
| stuck_bit | 4 | 2 | 4 |
| address_bit | 560 | 280 | 576 |
| doubled_row | 16 | 8 | 0 |
| qb_bit | 16 | 0 | 24 |

The CI run repeats bist_rtl, bist_reset and the logic fault in `signoff run signoff/batram.toml`.
