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

When SAE rises, the tail of every sense amplifier pulls its input pair's sources to ground, and the gate charge of the 4/0.5 um input devices is taken from the bitlines. The high bitline of a column then falls by 0.51 to 0.73 V before the CLK fall, more than the 0.45 V that the plan expected, because the extracted bitline carries only 4.5 fF of wire. The kick comes after the decision has started with a split of more than 1 V, and it is mostly common mode. It also lowers the bitline on the selected cell's high side, much like a weak write, but the lowest high bitline (1.25 V at ff_cold) stays far above the write trip (0.57 to 0.86 V at the corners and crossings), and every word read back.
