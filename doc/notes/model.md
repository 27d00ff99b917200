# Real-number model and its bench

rtl/batram_model.sv is a read model of the macro in SystemVerilog reals. It
takes five block figures as plusargs and computes, once:

    access_ns = clk_to_wl_ns + wl_to_sae_ns + sae_to_q_ns
    split_mv  = bitline_slew_mv_per_ns * wl_to_sae_ns
    margin_mv = split_mv - 6 * offset_sigma_mv

Writes land at the CLK rise. A read puts the addressed word on Q, and its
complement on QB, access_ns after the rise, or X on both where the margin is
below zero. A missing plusarg stops the simulation with $fatal.

## Block runs

benches/model/blocks.py makes the five figures at the corner that signoff
gives, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in the run's own
folder. Each block is instantiated as the top level of cells/batram.spice
instantiates it, so the nets, wire loads and instance names are the macro's.
Nothing is cached: every run of the model bench and of bist_rtl makes its
own block runs.

| Figure | Deck | What runs |
|---|---|---|
| clk_to_wl_ns | clock_to_word_line.sp | the macro without its output latches; CLK at 50% to the far-end dummy word line at 50% |
| wl_to_sae_ns, sae_rise_ps | word_line_to_sae.sp | control, timer and decoder with the 16 sense amplifiers on SAE; far-end word line at 50% to SAE at 50%, and SAE's 10% to 90% time |
| bitline_slew_mv_per_ns | bitline_slew.sp | the extracted core with the write driver and sense amplifier of column 0; row 15's word line rises and the split is fitted between 10% and 30% of VDD |
| sae_to_q_ns, sae_feed_rise_ps | sae_to_q.sp | the extracted core and all 16 columns, each pair started at the predicted split, with SAE made by the macro's control and sense timer from kit-buffered CLK and far-end word line; SAE at 50% to the last of the 32 Q and QB crossings |
| offset_sigma_mv | none | Pelgrom estimate, below |

The bitline slew comes from the extracted column with its devices attached,
not from the extracted capacitors, because those hold only the wiring (4.5 fF
on a bitline); the junctions sit in the extracted devices (design review,
finding 9).

The first SAE-to-Q deck drove SAE through a kit clkbuf_16. Its edge did not
follow the macro's SAE driver, so a slow driver moved the word-line-to-SAE
figure and left SAE to Q as it was. SAE now comes from the macro's own
control and sense timer, whose latch, precharge and write-enable outputs go
to nets of their own, so that the columns stay as they are at SAE. The
word-line-to-SAE, SAE-to-Q and macro-read windows were widened at the same
time (to 6, 5 and 6.9 ns), so that a slow block is timed rather than voiding
the run.

## Offset sigma

The estimate sums the threshold mismatch of the sense amplifier's input pair
(4/0.5 um) and its latch NMOS pair (3/0.3 um), read from the netlist. The
latch pair counts one to one at the input, because the input pair leaves
saturation while the latch regenerates. The kit's coefficient is
sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356 mV um in models_global.spice,
scaled by the size factor of delvto in the kit's nfet_01v8 subcircuit,
(0.090 * 2.2 / l + 0.91) * (0.0005 * 44 / (w * l) + 0.9995).

| Pair | Device sigma (mV) |
|---|---|
| Input, 4/0.5 um | 2.80 |
| Latch, 3/0.3 um | 4.74 |
| Offset, both pairs: sqrt(2 * 2.80^2 + 2 * 4.74^2) | 7.78 |

The estimate has no temperature or supply term, so it is the same at every
corner. The check against the offset row (30 mismatch samples a corner, the
CI run of 2026-12-25 recorded in the datasheet), made once:

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| Offset row (mV) | 7.54 | 7.47 | 7.22 | 7.92 | 6.81 |
| Estimate / row | 1.03 | 1.04 | 1.08 | 0.98 | 1.14 |

The input pair alone gives 3.96 mV, about half the row, as the design review
found (finding 9).

## Model bench

benches/model/model_bench.py (bench model, signoff/batram/model.toml) runs the
block runs, the model in Icarus (benches/model/model_tb.sv writes word 15 and
word 0 with complementary data, reads word 0 then word 15, and times the
second read), and one transistor read of the whole macro at the same corner:
row 15 read after the precharge, every other row and every output latch
holding the complement, so all 32 outputs move. It prints both access times,
access_error_pct = |model - transistor| / transistor x 100 (row
model_agreement, at most 15 at every corner) and the model's own access_ns
(row model_access, at most 2.05 ns at ss_hot). A failed block run, a missing
or garbled block figure, a wrong model readback or an unfinished transistor
read makes it exit non-zero. tests/test_model_bench.py holds the arithmetic's
tests: a model too fast and one too slow both fail the 15%, and a missing,
garbled, truncated or absent block result fails with a message that names it.

The figures at every corner are those of the CI run, in the datasheet's
section on the model. The runs by hand below, made while the bench was built
(2026-12-25), gave the same picture at every corner: the model 0.7 to 2.9%
slow, and its split 19 to 34% above the transistors'.

The model is 1 to 3% slow at every corner, because the sum takes each block's
own 50% crossing and the next block starts to move before its input reaches
50%.

The model's split at SAE is 19 to 34% above the transistors' split. The slew
is fitted while the split is small, and the split at SAE is more than 1 V,
where the access device has left saturation and the bitline slows. The
equation is the architecture's and is kept: it is close where a split is
small, which is where the margin matters, and the margin here is more than
1.3 V at every corner.

## Model fault

tests/faults/sae_driver_long_channel.patch draws the SAE driver PMOS of
cells/control.spice with a length of 1.5 um instead of 0.15 um. The fault
entry in signoff/batram/model.toml aims it at model_access, which
`signoff run` simulates at ss_hot alone.

By hand on a copy with the slip, `signoff sim signoff/batram.toml model
--corner ss_hot --out build/mf2`, against the clean `signoff sim
signoff/batram.toml model --corner ss_hot --out build/model/ss3`, both on
2026-12-25:

| Figure at ss_hot | Clean | With the slip | Moved by |
|---|---|---|---|
| wl_to_sae_ns | 0.267 | 1.400 | +1.133 |
| sae_rise_ps, SAE 10% to 90% | 138 | 1748 | +1610 |
| sae_to_q_ns | 0.500 | 0.644 | +0.144 |
| model access_ns (row at most 2.05) | 1.387 | 2.664 | +1.277 |
| transistor access in the model bench (ns) | 1.357 | 2.593 | +1.236 |
| access_error_pct (row at most 15) | 2.23 | 2.74 | +0.51 |

The slip moves the word-line-to-SAE figure most, and model_access goes past
its row, while access_error_pct hardly moves, as the design review expected
(finding 10). The transistor read of the model bench read all 32 outputs
right. The read bench on the same copy at ss_hot (`signoff sim
signoff/batram.toml read --corner ss_hot --out build/read`) met every one of
its rows: read access 2.596 ns against 4.0 ns, readback errors 0, split
1518 mV, and the BIST on the whole macro on the same copy (`signoff sim
signoff/batram.toml bist --corner ss_hot --out build/bist`) ended with
bit_errors 0 at ss_hot and at 1.5 V. No locked row catches the slip, and
model_access does.

The plan's example, the driver at a tenth of its width (1.4 um), was tried
first in the same way and was not caught: word line to SAE rose to 0.718 ns
and the model's access to 1.960 ns, under the 2.05 ns row, with the
transistors at 1.906 ns (build/mf2 on a copy with that slip). This driver is
14 um wide, more than twice the plan's 6 um, so a tenth of it is still strong
enough. A driver of 0.6 um, the design review's case, gave a model access of
2.799 ns with the first SAE-to-Q deck.
