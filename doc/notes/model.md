# Real-number model and its bench

rtl/batram_model.sv is a read model of the macro in SystemVerilog reals. It
takes eight block figures as plusargs and computes, once:

    access_ns     = clk_to_wl_ns + wl_to_sae_ns + sae_to_q_ns
    split_line_mv = bitline_slew_mv_per_ns * (wl_to_sae_ns - bitline_onset_ns)
    split_mv      = split_line_mv / (1 + (split_line_mv / bitline_full_mv) ^ bitline_knee) ^ (1 / bitline_knee)
    margin_mv     = split_mv - 6 * offset_sigma_mv

The split starts along the bitline's slew from the onset, where the slew's
straight line crosses zero, and saturates at bitline_full_mv, the split once
the low bitline has reached ground. The knee sets how sharply it bends from
one to the other. A split line at or below zero gives no split.

Writes land at the CLK rise. A read puts the addressed word on Q, and its
complement on QB, access_ns after the rise, or X on both where the margin is
below zero. A missing plusarg stops the simulation with $fatal.

## Block runs

benches/model/blocks.py makes the seven figures at the corner that signoff
gives, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in the run's own
folder. Each block is instantiated as the top level of cells/batram.spice
instantiates it, so the nets, wire loads and instance names are the macro's.
Nothing is cached: every run of the model bench and of bist_rtl makes its
own block runs.

| Figure | Deck | What runs |
|---|---|---|
| clk_to_wl_ns | clock_to_word_line.sp | the macro without its output latches; CLK at 50% to the far-end dummy word line at 50% |
| wl_to_sae_ns, sae_rise_ps, timer_stage_ns | word_line_to_sae.sp | control, timer and decoder with the 16 sense amplifiers on SAE; far-end word line (wl_far) at 50% to SAE at 50%, SAE's 10% to 90% time, and wl_far at 50% to the timer output (tmr) at its first 50% crossing |
| bitline_slew_mv_per_ns, bitline_onset_ns, bitline_full_mv, bitline_knee | bitline_slew.sp | the extracted core, the row decoder with its latches open on row 15, and the write driver and sense amplifier of column 0; the decoder's word-line enable rises, the split is fitted between 30% and 60% of VDD, the onset is where that line crosses zero (from wl_far at 50%, and it may be negative), the full split is read near the end of the run, and the knee is solved from the time from the onset to a split of 85% of the full split (bitline_deep_ns, from wl_far at 50%) |
| sae_to_q_ns, sae_feed_rise_ps | sae_to_q.sp | the extracted core and all 16 columns, each pair started at the model's split (sae_start_split_mv), with SAE made by the macro's control and sense timer from kit-buffered CLK and far-end word line; SAE at 50% to the last of the 32 Q and QB crossings |
| offset_sigma_mv | none | Pelgrom estimate, below |

The timer figure is found from the net names wl_far and tmr alone, and takes
either edge of tmr, so it does not depend on the timer's circuit.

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
(0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999).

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

### Drawn amplifier

Once the amplifier is drawn, $SIGNOFF_NETLIST holds its extraction, with the
devices renumbered, each side of a pair in fingers, and dummies at the row
ends. The pairs are therefore found by net name:

- NMOS whose gate is on a supply port (vdd, vss) are dummies and are left out.
- The rest are grouped by gate net and by the two nets of the channel, in
  either order, because Magic may call either end the drain.
- The input pair is the NMOS on bl and blb, the latch pair those on sa_q_n and
  sa_qb_n. Each side must be exactly one group of one length.
- W x L is summed over each side, and the summed area goes in the Pelgrom term
  with w = area / l, so fingers and dummies leave the estimate as it was.
- A missing side, a side whose devices join different nets, or two sides of
  different area or length stop the bench.

tests/cases/model_sense_amp_fingered.spice, the amplifier in two fingers a
side with six dummies, gives 7.78 mV, the same as the schematic, and
model_sense_amp_unequal.spice, with one finger narrowed, is refused.

Note that the kit evaluates the size factor on each device, with its own w.
A finger is narrower than the whole device, so a mismatch run on a fingered
extraction will see more than the summed estimate. For two fingers a side the
kit's factor gives 3.05 and 5.41 mV per side and 8.78 mV in all, 13% above
7.78 mV (the same expressions, evaluated by hand). The offset row, which
samples the devices as they are drawn, remains the figure to trust.

## Model bench

benches/model/model_bench.py (bench model, signoff/batram/model.toml) runs the
block runs, the model in Icarus (benches/model/model_tb.sv writes word 15 and
word 0 with complementary data, reads word 0 then word 15, and times the
second read), and one transistor read of the whole macro at the same corner:
row 15 read after the precharge, every other row and every output latch
holding the complement, so all 32 outputs move. It prints:

| Figure | Meaning | Row |
|---|---|---|
| access_error_pct | \|model access - transistor access\| / transistor access x 100 | model_agreement, at most 15 at every corner |
| access_ns | the model's own access | model_access, at most 2.05 ns at ss_hot |
| split_error_pct | \|split_mv - transistor_split_mv\| / transistor_split_mv x 100 | model_split, at most 15 at every corner |
| split_mv, transistor_split_mv | the model's split, and the lowest column's split at SAE 50% in the transistor read | |
| timer_stage_ns, wl_to_sae_ns, bitline_slew_mv_per_ns | the figures of the tracking table | |

A failed block run, a missing or garbled block figure, a wrong model
readback, an unfinished transistor read, or a model split that is not the
split the SAE-to-Q run started from makes it exit non-zero.
tests/test_model_bench.py holds the arithmetic's tests: a model too fast and
one too slow both fail the 15%, a split too large and one too small both fail
theirs, a missing, garbled, truncated or absent block result fails with a
message that names it, and the saturating split is checked at small and large
times, at its start and against its saturation level.

The model was 1 to 3% slow at every corner with the column circuits on their
schematics, because the sum takes each block's own 50% crossing and the next
block starts to move before its input reaches 50%. With the column circuits
drawn it is 0.1 to 1.0% fast or slow (CI run of commit 063f5b3).

## Bitline split

The model's split used to be bitline_slew_mv_per_ns x wl_to_sae_ns, a
straight line, and ran 21 to 27% above the transistors' split at SAE (tt,
ss_hot and fastn_hot, `signoff sim signoff/batram.toml model --corner
tt,ss_hot -j 2` and `--corner ff_cold,fastn_hot -j 2` at commit 2407030; the
ff_cold figure of that pair was lost). The straight line on the block figures
of the first attempt below is 33.5% high at slown_cold. The split at SAE is
68 to 83% of VDD, where the access device has left saturation and the low
bitline slows as it nears ground.

The first attempt made the split a saturating exponential,
slew x tau x (1 - exp(-wl_to_sae_ns / tau)), with tau solved from the time to
a split of 70% of VDD in the column run. The column run was kept as it was,
with row 15's word line driven by a kit clkbuf_8. It gave (`signoff sim signoff/batram.toml model --corner tt,ss_hot
-j 2`, `--corner ff_cold,fastn_hot -j 2` and `--corner slown_cold`):

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| split_error_pct | 13.69 | 11.07 | no figure | 14.05 | 8.92 |

At ff_cold the split reached 70% of VDD (1386 mV) 0.0993 ns after the word
line, above the straight line of its 13809.5 mV/ns slew, so no saturating
curve passes through it and the bench stopped. The other corners were within
the row, but by little.

We then wrote out the bitlines of the column run and of the model bench's
transistor read at tt and ss_hot (both decks rerun by hand with their
waveforms saved). At SAE the column run's low bitline was 110 to 125 mV below
that of the transistor read's lowest column. About a third of that came from
the word line, which the kit buffer drove harder than the row decoder's own
driver does, and about a third from the spread between columns (columns 4
and 11 are the slowest, and the column run has column 0). The rest we have
not traced. The high bitline of the transistor read also falls by about 60 mV
at tt as SAE rises, from the sense amplifier's kickback, which the column run
does not have because its amplifier stays in reset.

The second attempt gave the column run the row decoder, with its latches
held open on row 15 and its word-line enable from a kit buffer, so the word
line has the macro's own driver and edge, and took times from wl_far at 50%,
as wl_to_sae_ns is. It kept the exponential and solved its time constant from
the time to 90% of VDD, which every corner passes after its discharge has
bent. It gave (`signoff sim signoff/batram.toml model --corner
tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 2`):

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| split_error_pct | 2.46 | 2.77 | 5.33 | 0.07 | 3.91 |

Its saturation level, slew x tau, was 4.0 to 11.3 V, an effective figure of
the fit and not a voltage the array can reach. That mattered once SAE came
late. With the SAE driver fault below at ss_hot (on a copy with the slip,
`signoff sim signoff/batram.toml model --corner ss_hot`), wl_to_sae_ns
rose to 1.400 ns and the model's split to 3306 mV on a 1.62 V supply, against
1536 mV in the transistor read.

The equation kept takes its saturation from the column run itself. The
column run reads the full split near its end, once the low bitline has
reached ground (1623 to 1989 mV, 3 to 18 mV above VDD, because the precharge
devices lift both bitlines as they turn off). The curve follows the straight
line of the slew and bends onto the full split, and its knee is solved from
the time to 70% of VDD, among the splits that SAE sees. The exponential could
not be kept with a physical saturation level: with the full split as its
level, it fell 17 to 26% below the transistors, because the real discharge
stays straight for most of its swing and bends late (by hand from the saved
waveforms).

Model bench with the equation kept, `signoff sim signoff/batram.toml model
--corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 2`:

| Corner | Slew (mV/ns) | Full split (mV) | Knee | Model split (mV) | Transistor split (mV) | split_error_pct | Model access (ns) | Transistor access (ns) | access_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8521 | 1818 | 3.36 | 1392.2 | 1393.5 | 0.09 | 0.959 | 0.943 | 1.69 |
| ss_hot | 5021 | 1635 | 2.90 | 1150.1 | 1108.3 | 3.78 | 1.387 | 1.357 | 2.23 |
| ff_cold | 13321 | 1989 | 4.85 | 1670.2 | 1639.6 | 1.87 | 0.685 | 0.679 | 0.85 |
| fastn_hot | 6389 | 1623 | 3.86 | 1275.2 | 1274.6 | 0.04 | 1.184 | 1.161 | 2.01 |
| slown_cold | 6545 | 1638 | 2.50 | 1196.5 | 1223.7 | 2.22 | 1.146 | 1.125 | 1.88 |

The model's split is within 4% of the transistors' at every corner. The fit
runs through the column run's own split at 70% of VDD, close to the splits at
SAE, so the kickback and the slower columns that the column run leaves out
are still in the remainder. The SAE-to-Q run now starts from the smaller
split, and sae_to_q_ns moved by less than 1 ps. The slew itself fell by 3 to
7% with the decoder's driver (tt 9115 to 8521 mV/ns).

### Onset

Two later changes broke that fit. The dummy word line got its 32 access gates
and now reaches 50% after wl15, so the split has already started at the
time the model counts from, and the column circuits were drawn, whose
extraction couples BLB to BL and holds the full split at 81 to 90% of VDD.
On the model bench (`signoff sim signoff/batram.toml model --corner
tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 3`) the straight line from wl_far
at 50% first passed under the split at 70% of VDD at ff_cold, so no knee
fitted, and with the line's start moved to its own zero crossing it passed
under it at tt too. The column run, written out at tt, shows why: from 10%
to 30% of VDD the word line is still rising and the slew is 8.3 mV/ps, and
from 30% to 70% it is 9.4 mV/ps. A line fitted low in the discharge lies
under the rest of it.

The split is now fitted between 30% and 60% of VDD, where the word line is up
and the cell current at its peak, and the model's line starts at that line's
own zero crossing, bitline_onset_ns after wl_far at 50% (the onset that the
design review's finding 29 asks for). With the drawn column circuits the
split never reaches 90% of VDD at ff_cold and fastn_hot, so the knee is
solved at 85% of the full split, next to the splits at SAE (80 to 88% of the
full split). Same command, column circuits drawn:

| Corner | Slew (mV/ns) | Onset (ns) | Full split (mV) | Knee | Model split (mV) | Transistor split (mV) | split_error_pct | access_error_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 6461 | 0.028 | 1627 | 6.25 | 1403.3 | 1394.2 | 0.65 | 0.58 |
| ss_hot | 3578 | 0.041 | 1471 | 5.67 | 1163.2 | 1176.1 | 1.10 | 0.04 |
| ff_cold | 10532 | 0.016 | 1779 | 6.95 | 1616.1 | 1575.1 | 2.61 | 0.68 |
| fastn_hot | 4920 | 0.030 | 1456 | 5.72 | 1240.7 | 1239.5 | 0.10 | 0.44 |
| slown_cold | 4733 | 0.045 | 1470 | 7.25 | 1285.1 | 1293.3 | 0.63 | 0.99 |

The model's own access at ss_hot is 1.681 ns, against 2.05 ns.

## Timer figures

The sense timer's delay and the cell's bitline slew, for the tracking table,
before the timer got its replica bitline (Sense timer and dummy word line) and
before the column circuits were drawn. Model bench, `signoff sim
signoff/batram.toml model --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j
2`:

| Corner | timer_stage_ns | wl_to_sae_ns | bitline_slew_mv_per_ns | Timer / tt | Slew / tt |
|---|---|---|---|---|---|
| tt | 0.0951 | 0.1909 | 8521 | 1.000 | 1.000 |
| ss_hot | 0.1383 | 0.2671 | 5021 | 1.454 | 0.589 |
| ff_cold | 0.0671 | 0.1407 | 13321 | 0.706 | 1.563 |
| fastn_hot | 0.1106 | 0.2273 | 6389 | 1.163 | 0.750 |
| slown_cold | 0.1226 | 0.2333 | 6545 | 1.289 | 0.768 |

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

With the saturating split, the same slip on a copy (`signoff sim
signoff/batram.toml model --corner ss_hot`) still misses model_access, at
2.642 ns against 2.593 ns in the transistor read (access_error_pct 1.89).
Its SAE at 1.400 ns after the word line finds the bitlines close to their
full split, and the model's split of 1627 mV stays within 5.94% of the
transistors' 1536 mV, so model_split holds under the slip. In the CI run of
commit 063f5b3, with the replica bitline on the timer and the column circuits
drawn, the slip gave a model access of 3.145 ns at ss_hot and was caught.

The plan's example, the driver at a tenth of its width (1.4 um), was tried
first in the same way and was not caught: word line to SAE rose to 0.718 ns
and the model's access to 1.960 ns, under the 2.05 ns row, with the
transistors at 1.906 ns (build/mf2 on a copy with that slip). This driver is
14 um wide, more than twice the plan's 6 um, so a tenth of it is still strong
enough. A driver of 0.6 um, the design review's case, gave a model access of
2.799 ns with the first SAE-to-Q deck.
