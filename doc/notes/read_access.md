# Read access on the extracted core

Read access is timed by the read bench from the CLK pin at 50% to the latest of the 32 Q and QB crossings. We worked it at ss_hot (ss, 1.62 V, 125 C), where it is longest, with the drawn core's C-only extraction in the macro. The goal was 1.4 ns. It is not a limit and has no row.

Every figure below comes from `signoff sim signoff/batram.toml read --corner ss_hot` on the extracted core unless the line says otherwise. wl_ns and sae_ns run from the CLK pin to the far-end dummy word line and to SAE, each at 50%.

## Starting point

With the core drawn, the first-cut control, timer and output paths took 1.78 ns at ss_hot. The drawn word line carries 31.6 fF of wire against the 11.8 fF first estimated, so the dummy word line in the row decoder was given the extracted figure and the far-end word line came 0.08 ns later than on the schematic.

| Step | Extracted core (ns) | Schematic, first estimates (ns) |
|---|---|---|
| CLK pin to far-end word line | 0.793 | 0.717 |
| word line to SAE | 0.442 | 0.420 |
| SAE to last Q or QB | 0.543 | 0.531 |
| access | 1.778 | 1.668 |

On the schematic the path broke down further as CLK to precharge off (pre_n at 50%) 0.34 ns, precharge off to WLEN 0.19 ns, WLEN to the far-end word line 0.20 ns, word line to the timer output over two tracking stages 0.21 ns, and the NAND2 and driver to SAE 0.21 ns (probes added to a scratch copy of the read bench, `signoff sim signoff/batram.toml read --corner ss_hot`).

The split already passes 150 mV within 0.1 ns of the word line and reaches 1.46 V at SAE, so the timer could give back only its own stage delays, and the rest had to come from the gates around it.

## Changes

| Change | Access (ns) | wl_ns | sae_ns | Split (mV) | Kickback (mV) | Gap (ps) |
|---|---|---|---|---|---|---|
| first cut on the extracted core | 1.778 | 0.793 | 1.235 | 1456 | 550 | 222 |
| 1. one tracking stage, read flag in the stage, SAE from two inverters, CLK-rise path upsized | 1.445 | 0.643 | 0.930 | 1016 | 561 | 249 |
| 2. word-line driver PMOS 3 to 5 um, output latch input PMOS 0.55 to 0.84 um and output inverters 1.68/0.84 um | 1.361 | 0.617 | 0.887 | 1121 | 559 | 251 |

1. The timer keeps one tracking stage, the design's technique. The pull-down-sized device of that stage now takes the read flag on its gate instead of VDD, so the stage fires on reads only and SAE needs no NAND gate. SAE is driven by two inverters (2.5 um NMOS into a 14 um PMOS), sized for the rising edge. On the CLK rise the devices that end precharge were doubled (CLK input NMOS, the precharge request PMOS, the pre_n predriver NMOS) and the pre_n driver PMOS went from 6 to 10 um. Only the edge that ends precharge got faster, so the gap at the CLK fall grew. On the schematic with the first cut's wire estimates, the timer change alone took access from 1.668 to 1.577 ns.
2. The word-line driver saw 50 fF once the wire was extracted. The output latch's input PMOS sets how soon the NAND latch switches on the amplifier's falling output. At 0.84 um the old note (output_latch.md) measured a hysteresis of up to 2.3 mV toward the held value, which is negligible against a split of more than 1 V. The offset sigma with 30 samples is unchanged (6.81 to 7.92 mV over the five corners, `signoff sim signoff/batram.toml offset`).

Candidates that were tried on the same ss_hot deck in plain ngspice, first timed read only, and not kept:

| Candidate | Access (ns) |
|---|---|
| after change 1, word-line driver alone | 1.404 |
| after change 1, output latch alone | 1.402 |
| both, with the latch NMOS stacks at 1.26 um as well | 1.365 |
| word-line driver, larger output inverters, input PMOS kept at 0.55 um | 1.432 |

The larger output inverters help only once the input PMOS is larger, because they load the set and reset nodes that the input PMOS pulls up.

## Result at every corner

From `signoff sim signoff/batram.toml read --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 5` after change 2, extracted core. Every word read back at every corner.

| Corner | Access (ns) | wl_ns | sae_ns | Split (mV) | Kickback (mV) | Gap (ps) | Energy (pJ) |
|---|---|---|---|---|---|---|---|
| tt | 0.940 | 0.436 | 0.628 | 1413 | 641 | 164 | 5.77 |
| ss_hot | 1.361 | 0.617 | 0.887 | 1121 | 559 | 251 | 4.79 |
| ff_cold | 0.671 | 0.317 | 0.457 | 1670 | 734 | 109 | 6.69 |
| fastn_hot | 1.162 | 0.535 | 0.763 | 1291 | 592 | 200 | 4.63 |
| slown_cold | 1.124 | 0.515 | 0.751 | 1238 | 508 | 210 | 4.61 |

Read energy at tt rose from 5.37 to 5.77 pJ with the larger drivers, against 8 pJ.

## Kickback

When SAE rises, the tail of every sense amplifier pulls its input pair's sources to ground, and the gate charge of the 4/0.5 um input devices is taken from the bitlines. The high bitline of a column then falls by 0.51 to 0.73 V before the CLK fall (extracted core, schematic column circuits), more than the 0.45 V that the plan expected, because the extracted bitline carries only 4.5 fF of wire. The kick comes after the decision has started with a split of more than 1 V, and it is mostly common mode. With the word line still high, though, the selected cell's high node faces the kicked bitline for the rest of the CLK-high phase, like a weak write.

An earlier version of this note gave the lowest high bitline as 1.25 V at ff_cold. That was the lowest kick's level at the corner with the highest supply. The lowest level is at fastn_hot, where the supply is 1.62 V and the cell also writes most easily: 1.051 V in the read bench at fastn_hot with the schematic column circuits (`signoff sim signoff/batram.toml read --corner fastn_hot,ss_hot -j 2`, after the bench learned to print high_bitline_min_mv).

Two project rows now hold this case with one level, L = 950 mV:

| Row | Figure | Bound |
|---|---|---|
| kickback_level | lowest high bitline between SAE at 10% and the CLK fall, every column, both timed reads, every corner | at least L |
| write_trip_fast_mean, write_trip_fast_sigma, goal write_trip_fast | write trip on BL at fastn_hot (1.62 V, 125 C), mean plus four sigma over 50 samples | at most L less 100 mV (850 mV) |

The write trip at fastn_hot was 689.2 mV mean with a sigma of 26.3 mV, so mean plus four sigma is 794 mV (`signoff sim signoff/batram.toml write_trip --corner fastn_hot --samples 50 --at temp=125`). L sits between that figure plus 100 mV and the lowest high bitline. The landed amplifier meets both rows, so the input pair was not made smaller.

Lowest high bitline on the macro after the dummy word line got its 32 gates, the timer its replica bitline and the column circuits their layouts (`signoff sim signoff/batram.toml read`, each corner):

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| Lowest high bitline (mV) | 1155 | 1060 | 1241 | 1023 | 1099 |
| Kickback (mV) | 521 | 467 | 584 | 482 | 411 |

The kick is smaller on the drawn column circuits, because their wiring adds to the bitline, but the lowest level at fastn_hot fell from 1051 to 1023 mV, because BLB follows BL down through their coupling in the drawn sense amplifier before SAE (Sense amplifier layout, Coupling between the bitlines).
