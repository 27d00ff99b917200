# Batram

Batram is a 16-word by 16-bit single-port 6T SRAM hard macro in SKY130
(sky130_fd_pr nfet_01v8 and pfet_01v8), for the register file and scratch
store of a microcontroller. It runs from one supply of 1.62 to 1.98 V over
-40 to 125 C, with a rising-edge interface at 100 MHz, and it retains data at
1.0 V with the clock stopped. Every column has its own precharge, write
driver, StrongARM sense amplifier and output latch. A march self-test (BIST)
in SystemVerilog writes and reads back an address pattern and its complement.

The sense-enable timer tracks the bitcell: its falling edge discharges a
replica bitline of 16 access-device drains through a series NMOS pair sized
like the cell's access and pull-down devices, so the stage's delay follows
the cell read current over process, supply and temperature (within 2 to 8%
of the cell's bitline over the corners; the SAE driver after it follows
logic delay). The pull-down-sized device takes the read flag on its gate, so
the timer fires on reads only.

The bitcell array with its precharge and equalize row (sram_core) and the
three column circuits under it (write_driver, sense_amp, output_latch) are
drawn by two gdstk scripts under the kit's ordinary logic rules, and every
macro bench simulates their extractions. The sense amplifier's input pair and
latch NMOS pair are two-row common centroids with dummies on strips that run
down the cell, drawn as a mirror image about the column's middle. The decoder, control and timer are still
transistor schematics with estimated wire loads. A real-number SystemVerilog
model (rtl/batram_model.sv) takes its timing and sense margin from block runs
at each corner and agrees with the transistors to within 3% on access and 4%
on the bitline split. The BIST is hardened in sky130_fd_sc_hd by the kit's
stock OpenROAD flow. The datasheet is doc/datasheet.md.

## Block diagram

```
                 +-------------+   wl[15:0]   +-------------------------+
 A[3:0] -------->| row_decoder |------------->|        sram_core        |
                 | dummy line  |              | 16 x 16 sram_cell       |
                 +--+-------+--+              | precharge, equalize row |
               wlen ^       | wl_far          +---+--------------+------+
                    |       v                     ^ pre_n        | bl, blb (x16)
 CLK, WRITE --->+---+-----------+                 |              v
                |    control    |-----------------+   +--------------------+
                | latches, pre- |--- wen ----------->| write_driver  x16  |<--- D[15:0]
                | charge lock   |--- sae ----------->| sense_amp     x16  |
                +-------^-------+                    | output_latch  x16  |---> Q, QB[15:0]
                        | tmr                        +--------------------+
                +-------+-------+
                |  sense_timer  |<--- wl_far, rd
                +---------------+
```

## Results

Figures from the CI run of 2026-12-26 on a fresh clone of commit f6d918e
(`signoff run signoff/batram.toml`, `signoff run signoff/column.toml` and
`signoff run signoff/core.toml`, each with verdict SIGNOFF PASS). The one row
left in signoff/pending, array leakage at 125 C, is a record outside CI and
outside the specification's condition of 85 C. "Extracted core and columns"
means the C-only extractions of the drawn core and of the three drawn column
circuits, with the decoder, control and timer on their schematics (signoff's
table says "on the schematic" for such rows, because those blocks are not
drawn). The bitcell margins with 200 samples are from one `make bitcell200`
run outside CI on a fresh clone of commit e334e76 (2026-12-26).

| Figure | Condition | Limit | Result | From | Status |
|---|---|---|---|---|---|
| BIST bit errors, whole macro | tt | 0 | 0 | extracted core and columns | met |
| BIST bit errors, whole macro | every corner | 0 | 0 at all five | extracted core and columns | met |
| Read access, CLK to Q and QB | ss_hot (1.62 V, 125 C) | at most 4.0 ns | 1.642 ns | extracted core and columns | met |
| Read energy per access | tt (1.8 V, 27 C) | at most 8 pJ | 6.69 pJ | extracted core and columns | met |
| Bitline split at SAE, lowest column | every corner | at least 40 mV | 1391 mV (ss_hot) | extracted core and columns | met |
| Sense-amplifier offset sigma, 30 samples | every corner | at most 10 mV | 6.66 mV (fastn_hot); 7.77 mV with 100 samples outside CI | extracted amplifier and latch | met |
| Sense margin, split less 6 sigma | every corner | at least 40 mV | 1351.3 mV | extracted | met |
| Read SNM, mean less 4 sigma, 50 samples | fastn_hot | at least 80 mV | 215 mV (263 mean, 12.1 sigma) | schematic | met |
| Write trip on BL, mean less 4 sigma, 50 samples | ss, 1.62 V, -40 C | at least 250 mV | 452 mV (565 mean, 28.4 sigma) | schematic | met |
| Hold SNM, mean less 4 sigma, 30 samples | 1.0 V, 125 C, worst corner | at least 100 mV | 284 mV (slown_cold) | schematic | met |
| Read SNM, write trip, hold SNM with 200 samples | as above | as above | 210, 457 and 284 mV | schematic | met (`make bitcell200`) |
| Array leakage (stretch) | ff, 1.98 V, 85 C | at most 2 uA | 0.96 uA | extracted core and columns | met |
| Array leakage at 125 C (crossing, outside CI) | ff, 1.62 V and 1.98 V, 125 C | 2 uA at 85 C only | 3.07 and 4.04 uA | schematic core | over the stretch figure, in signoff/pending |
| BIST at 1.5 V (stretch) | ss_hot | 0 | 0 | extracted core and columns | met |
| Core area (stretch) | | | 1954.8 um2 | layout | reported |
| Readback with inputs moving near both CLK edges | every corner | 0 errors | 0 | extracted core and columns | met (project row) |
| Gap between word line and precharge, smaller of wl15 and the dummy | every corner | at least 50 ps | 110 ps (ff_cold) | extracted core and columns | met (project row) |
| Lowest high bitline after the kick (level L) | every corner | at least 950 mV | 1073 mV (fastn_hot) | extracted core and columns | met (project row) |
| Write trip on BL, mean plus 4 sigma, 50 samples | fastn_hot | at most 850 mV (L less 100 mV) | 794 mV (689 mean, 26.3 sigma) | schematic | met (project rows and goal) |
| Word line to a 100 mV split, core alone | every corner | at most 0.1 ns | 0.066 ns (slown_cold) | extracted core | met (project row, signoff/core.toml) |
| Sense amplifier's own layout offset, extracted less schematic | every corner | at most 1 mV | 0.566 mV (fastn_hot) | extracted amplifier | met (project row, signoff/column.toml) |
| Write driver, WEN to the written cell flipping | every corner | at most 1.0 ns | 0.567 ns (ss_hot) | extracted driver | met (project row, signoff/column.toml) |
| Output latch, input to Q and QB | every corner | at most 0.40 ns | 0.381 ns (ss_hot) | extracted latch | met (project row, signoff/column.toml) |
| Read energy by block, \|sum of the seven block meters - unmetered macro\| / unmetered | tt | at most 0.5% | 0.002% | extracted core and columns | met (project row) |
| Model access against one transistor read, \|model - transistor\| / transistor | every corner | at most 15% | 2.13% (ss_hot) | model, extracted core and columns | met |
| Model split at SAE against the transistors' | every corner | at most 15% | 3.90% (ff_cold) | model, extracted core and columns | met (project row) |
| Model's own read access | ss_hot | at most 2.05 ns | 1.669 ns | model | met (project row) |
| BIST around the model: clean, stuck bit, stuck address bit, doubled row, stuck QB bit | tt | 0 cases amiss | 0 | model | met |
| BIST outputs unknown after reset | Icarus | 0 | 0 | RTL | met |
| BIST routed in sky130_fd_sc_hd at 10 ns: violations, slow and fast slack | ss_100C_1v60, ff_n40C_1v95, 5% derate | 0, at least 0, at least 0 | 0, 0.592 and 0.160 ns | routed layout | met |

In the CI run the core passes DRC in KLayout (the kit's sky130A_mr.drc) and
in Magic's full rules with no marker, and LVS in netgen matches all 1,584
devices and 51 ports. Its cell is 6.00 by 0.91 um (5.46 um2), and the core 100.4 by 19.5 um
with two tap rows and the precharge row (doc/notes/layout.md). bl and blb now
have 9 and 10 contacts in every column, where they had 8 and 11 (counted in
the GDS that `make layout` writes).

![sram_core layout](doc/sram_core.png)

The column circuits are each 6.00 um wide with bl and blb on met1 at the
core's positions, and stack under the core's precharge row by abutment. Each
passes DRC in KLayout and Magic and LVS in netgen (`signoff run
signoff/column.toml` in the CI run, which also gives the sizes below). The
core with 16 column stacks under its foot, the cell that
layout/plot_column.py writes, flattened, passed the kit's KLayout deck with
no violation, run by hand outside CI on commit 76d7a6d (`klayout -b` with
sky130A_mr.drc, doc/notes/sense_amp_layout.md).

| Cell | Size (um) | Area (um2) | Height aim (um) |
|---|---|---|---|
| write_driver | 6.00 x 4.65 | 27.90 | 4 |
| sense_amp | 6.00 x 9.02 | 54.12 | 8 |
| output_latch | 6.00 x 3.375 | 20.25 | 4 |
| 16 column stacks | 96.0 x 17.045 | 1636.3 | 1,450 in all |
| core, for comparison | 100.4 x 19.47 | 1954.8 | 2,500 |

The sense amplifier was redrawn on diffusion strips that run down the cell,
with the gates across them, so that the two common centroids share one
column of gate contacts and the bitlines cross once, at the top. It is 9.02
um high against 13.3 um before and an aim of 8 um. bl and blb couple 0.40 fF
to each other in its extraction, against 2.38 fF before and an aim of at most
0.5 fF. The outputs carry 4.8 fF of wire each (6.5 fF before), the tail 3.2
fF (3.8 fF) and the internal nodes 4.3 fF, as before
(doc/notes/sense_amp_layout.md, `signoff extract signoff/column.toml
sense_amp`). The output latch was resized for its load of one inv_1 and 5 fF
(doc/notes/output_latch.md).

![Two column stacks under the core's foot](doc/column_stack.png)

Read access at ss_hot was 1.36 ns in the CI run of commit 42f99d9, on the
extracted core with schematic column circuits, 1.48 ns with the dummy word
line's 32 gates and the replica bitline on the timer (`signoff sim`, outside
CI), and 1.70 ns in the CI run of commit 063f5b3 with the column circuits
first drawn. It is 1.64 ns in this CI run. Read energy at tt went from 5.77
pJ (commit 42f99d9) to 7.10 pJ (commit 063f5b3), and is 6.69 pJ in this CI
run. All of these are on the extracted core (and, from commit 063f5b3, the
extracted column circuits) with the decoder, control and timer on their
schematics. The energy bench splits the read at tt by block instance, each
block's supply through its own meter in a bench-side copy of the macro
(doc/notes/energy.md); in this CI run, extracted core and columns:

| Block | Energy (pJ) | Share (%) |
|---|---|---|
| core, with precharge | 1.040 | 15.5 |
| row decoder, with the address latches | 0.778 | 11.6 |
| control, with the WRITE latch and the SAE driver | 1.768 | 26.4 |
| sense timer | 0.072 | 1.1 |
| 16 write drivers | 0.133 | 2.0 |
| 16 sense amplifiers | 2.130 | 31.8 |
| 16 output latches, with the Q and QB loads | 0.773 | 11.5 |
| sum, against 6.694 pJ for the unmetered macro | 6.694 | |

Of the 0.41 pJ saved, the resized latch gave 0.23 pJ in the latches and the
redrawn amplifier 0.16 pJ, nearly all of it in the core's precharge, because
the bitlines carry less wire. The amplifiers' own figure fell by only 2%,
since their internal nodes kept their wire and their devices kept their
sizes (doc/notes/energy.md, Steps of the leaner column).

Model access against the transistors, model bench in the CI run (the
transistor read is the model bench's own read of the farthest word):

| Corner | Model (ns) | Transistors, model bench (ns) | Transistors, read bench (ns) | Access error (%) | Model split (mV) | Transistor split (mV) | Split error (%) |
|---|---|---|---|---|---|---|---|
| tt | 1.134 | 1.117 | 1.116 | 1.56 | 1651 | 1614 | 2.32 |
| ss_hot | 1.669 | 1.634 | 1.642 | 2.13 | 1399 | 1390 | 0.71 |
| ff_cold | 0.800 | 0.791 | 0.788 | 1.15 | 1864 | 1794 | 3.90 |
| fastn_hot | 1.380 | 1.355 | 1.360 | 1.87 | 1463 | 1435 | 1.95 |
| slown_cold | 1.388 | 1.365 | 1.369 | 1.65 | 1501 | 1494 | 0.52 |

The planted faults are all caught in that run: a write driver that pulls down
the wrong bitline, in its schematic and its layout together (read_energy at tt
gives no figure), sense amplifiers clocked by CLK instead of SAE (read_access
at ss_hot gives no figure), the SAE driver drawn at ten times its length
(model_access at ss_hot reads 3.135 ns), a bitline contact left out of the
core's layout (lvs fails), one input drain of the sense amplifier taken the
long way round on met1 (its layout offset reads 2.0 to 3.0 mV, LVS still
matching), and a BIST whose compare ignores QB (bist_bench at tt is missed).

Data retention at 1.0 V with CLK held low, `make retention` outside CI at
ss_hot and ff_cold on a fresh clone of commit e334e76, read back all 512 Q and
QB levels right at both, on the extracted core and column circuits
(doc/datasheet.md). Each README command was run on its own fresh clone of
that commit with an empty HOME and no `make all` before it: `make bist` (0
bit errors at tt and at 1.5 V, 12 min 53 s), `make retention` (8 min 44 s),
`make bitcell200` (10 min 12 s), `make test`, `make layout`, `make all` and
`make layout-png` (the committed pictures came out byte for byte the same),
and `make plots`, which stops with "no such file" when no run of
signoff/batram.toml is in build/, as it should.

## Using it

These commands do all the set-up and the main work, from the project's root:

| Command | What it does |
|---|---|
| `make bist` | draws the layouts, builds the BIST for d_cosim and runs the BIST on the whole macro at tt and at tt with 1.5 V (about 13 minutes, two runs on two cores) |
| `make layout` | installs gdstk in build/venv and draws build/layout/sram_core.gds, write_driver.gds, sense_amp.gds and output_latch.gds |
| `make test` | installs pytest in build/venv and runs the tests of the Python extractors and of the model bench's arithmetic |
| `make all` | builds the BIST library and every drawn block's GDS |
| `make layout-png` | renders doc/sram_core.png and doc/column_stack.png from the GDS with KLayout's Python module |
| `make retention` | draws the layouts, writes every word at 1.62 V, lowers VDD to 1.0 V with CLK held low and reads back, at ss_hot and ff_cold (about 9 minutes on two cores) |
| `make plots RUN_LABEL="..."` | after a `signoff run signoff/batram.toml`, installs matplotlib in build/plotvenv and draws doc/plots/ from that run's folder, build/signoff/batram (it stops with an error when there is no run) |
| `make bitcell200` | draws the layouts and runs the bitcell margins with 200 mismatch samples |

The project needs these tools on the machine: the SKY130 PDK under
`$PDK_ROOT` (sky130A), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, OpenROAD with Yosys (read_slang built in) and OpenROAD-flow-scripts
under `$FLOW_HOME`, GNU make, Python 3.11 with gdstk, pytest and matplotlib
from PyPI, KLayout's Python module in `$PYTHON_EXE`, and `signoff`, the
sign-off command, which runs KLayout, Magic and netgen for the drawn blocks.
`signoff run signoff/batram.toml` (the macro), `signoff run
signoff/column.toml` (the drawn column circuits) and `signoff run
signoff/core.toml` (the drawn core) are the project's sign-off. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items in `signoff/pending`.

CI (`.ci/run`) checks the generated netlists against their scripts, builds
the BIST library and every drawn block's GDS, runs the tests, runs `signoff
run` on every configuration in signoff/ and prints signoff/pending. It fails
on SIGNOFF FAIL or ERROR. Every make target that calls signoff draws the
layouts that its configuration names first, and a test runs `make -n` of each
on a copy of the tree with no build/ (tests/test_make_targets.py). On a fresh
clone of commit 2deb2a7 with an empty HOME, `make bist` read 0 bit errors at
tt and at 1.5 V in 12 min 47 s.

A whole CI run on a fresh clone with an empty HOME took 34 min 10 s of wall
time on 8 cores (2026-12-26, commit f6d918e), against the 30 minutes that CI
aims at (42 min 1 s in the CI run of commit 063f5b3). The macro
configuration's spec stage takes 27 minutes of it, the faults 4.5 and the
column and core configurations about 3. The longest runs are the six BIST
runs of 670 ns on the extracted core and columns, 12 to 14 minutes each at
tt, ss_hot, fastn_hot, slown_cold and ss_hot at 1.5 V and 17.6 minutes at
ff_cold (15 to 22 minutes in the CI run of commit 063f5b3, whose extracted
amplifier had more wiring), then the energy bench's two reads at tt in
sequence (8.6 minutes) and the read at ff_cold (7.4 minutes).

Memory bounds how many macro runs can share the machine. One ngspice run of
the whole macro holds 2.36 GB (2,364,656 kB, the largest resident set of the
CI run above under `/usr/bin/time -v`, and 2,363,844 kB for `make bist`).
signoff starts one run a core, so on 8 cores it ran eight at once, and the
machine's used memory peaked at 18.6 GB of its 24 GB during the macro's spec
stage (sampled every 5 s with `free` beside the same CI run). A ninth macro
run, or another job of a few GB beside CI, is killed by the kernel, and
signoff then reports a row with no value.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; sram_core.spice and batram.spice are typed out by scripts/gen_core.py and scripts/gen_batram.py |
| benches/ | ngspice testbenches; read.vec, read_schedule.inc, array_start.inc and core_start.inc are typed out by the scripts beside them; crossings/ holds the configuration of the crossing runs made outside CI; model/ the model bench and its block decks; column/ the write driver's and output latch's own decks; layout_offset/ the sense amplifier's layout-offset bench; energy/ the energy bench and the metered copy of the macro that scripts/gen_batram.py types out for it; bist_rtl/ and bist_reset/ the BIST's Icarus benches; retention/ the retention record |
| rtl/ | the BIST, its d_cosim wrapper and the real-number model of the macro |
| flow/ | the script and settings that harden the BIST through the stock OpenROAD flow |
| scripts/ | netlist generators, the butterfly and write-trip extractors, and the datasheet's plots |
| layout/ | the gdstk scripts of the core (sram_core.py) and of the column circuits (column.py), their shared layers and helpers (drawing.py), and the scripts that render the pictures |
| tests/ | pytest tests of the extractors, of the model bench's arithmetic, of the layout-offset and energy benches and of the make targets, their cases, and the planted faults |
| signoff/ | the sign-off configurations of the macro, the column circuits and the core, the locked limits, the open items, and batram/ with the macro's model, logic and flow benches |
| doc/ | the datasheet and its plots, the design review, the corner crossings and notes on design failures |
