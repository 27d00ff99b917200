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
the cell read current over process, supply and temperature (within 1 to 9%
of the cell's bitline over the corners; the SAE driver after it follows
logic delay). The pull-down-sized device takes the read flag on its gate, so
the timer fires on reads only.

The bitcell array with its precharge and equalize row (sram_core) and the
three column circuits under it (write_driver, sense_amp, output_latch) are
drawn by two gdstk scripts under the kit's ordinary logic rules, and every
macro bench simulates their extractions. The sense amplifier's input pair and
latch NMOS pair are two-row common centroids with dummies, drawn as a mirror
image about the column's middle. The decoder, control and timer are still
transistor schematics with estimated wire loads. A real-number SystemVerilog
model (rtl/batram_model.sv) takes its timing and sense margin from block runs
at each corner and agrees with the transistors to within 1% on access and 3%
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

Figures from the CI run of 2026-12-25 on a fresh clone of commit 063f5b3
(`signoff run signoff/batram.toml`, `signoff run signoff/column.toml` and
`signoff run signoff/core.toml`, each with verdict SIGNOFF PASS). The one row
left in signoff/pending, array leakage at 125 C, is a record outside CI and
outside the specification's condition of 85 C. "Extracted core and columns"
means the C-only extractions of the drawn core and of the three drawn column
circuits, with the decoder, control and timer on their schematics (signoff's
table says "on the schematic" for such rows, because those blocks are not
drawn). The bitcell margins with 200 samples are from one `make bitcell200`
run outside CI on the same cell, which has not changed since.

| Figure | Condition | Limit | Result | From | Status |
|---|---|---|---|---|---|
| BIST bit errors, whole macro | tt | 0 | 0 | extracted core and columns | met |
| BIST bit errors, whole macro | every corner | 0 | 0 at all five | extracted core and columns | met |
| Read access, CLK to Q and QB | ss_hot (1.62 V, 125 C) | at most 4.0 ns | 1.698 ns | extracted core and columns | met |
| Read energy per access | tt (1.8 V, 27 C) | at most 8 pJ | 7.10 pJ | extracted core and columns | met |
| Bitline split at SAE, lowest column | every corner | at least 40 mV | 1187 mV (ss_hot) | extracted core and columns | met |
| Sense-amplifier offset sigma, 30 samples | every corner | at most 10 mV | 8.93 mV (fastn_hot) | extracted amplifier and latch | met |
| Sense margin, split less 6 sigma | every corner | at least 40 mV | 1133.8 mV | extracted | met |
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
| Lowest high bitline after the kick (level L) | every corner | at least 950 mV | 1023 mV (fastn_hot) | extracted core and columns | met (project row) |
| Write trip on BL, mean plus 4 sigma, 50 samples | fastn_hot | at most 850 mV (L less 100 mV) | 794 mV (689 mean, 26.3 sigma) | schematic | met (project rows and goal) |
| Word line to a 100 mV split, core alone | every corner | at most 0.1 ns | 0.066 ns (slown_cold) | extracted core | met (project row, signoff/core.toml) |
| Sense amplifier's own layout offset, extracted less schematic | every corner | at most 1 mV | 0.137 mV (ff_cold) | extracted amplifier | met (project row, signoff/column.toml) |
| Write driver, WEN to the written cell flipping | every corner | at most 1.0 ns | 0.567 ns (ss_hot) | extracted driver | met (project row, signoff/column.toml) |
| Output latch, input to Q and QB | every corner | at most 0.40 ns | 0.363 ns (ss_hot) | extracted latch | met (project row, signoff/column.toml) |
| Model access against one transistor read, \|model - transistor\| / transistor | every corner | at most 15% | 0.98% (slown_cold) | model, extracted core and columns | met |
| Model split at SAE against the transistors' | every corner | at most 15% | 2.39% (ff_cold) | model, extracted core and columns | met (project row) |
| Model's own read access | ss_hot | at most 2.05 ns | 1.687 ns | model | met (project row) |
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
signoff/column.toml` in the CI run, which also gives the sizes below), and 16
columns under the core passed the kit's KLayout deck as one scratch cell, run
by hand outside CI (`klayout -b` with sky130A_mr.drc on the cell that
layout/plot_column.py writes, doc/notes/column_layout.md).

| Cell | Size (um) | Area (um2) | Height aim (um) |
|---|---|---|---|
| write_driver | 6.00 x 4.65 | 27.90 | 4 |
| sense_amp | 6.00 x 13.315 | 79.89 | 7 |
| output_latch | 6.00 x 4.275 | 25.65 | 4 |
| 16 column stacks | 96.0 x 22.24 | 2135 | 1,450 in all |
| core, for comparison | 100.4 x 19.47 | 1954.8 | 2,500 |

The sense amplifier is nearly twice its height aim, because its two
common-centroid pairs take four diffusion rows and three crossing bands
(doc/notes/sense_amp_layout.md).

![Two column stacks under the core's foot](doc/column_stack.png)

Read access at ss_hot was 1.36 ns in the CI run of commit 42f99d9, on the
extracted core with schematic column circuits. It was 1.48 ns with the
dummy word line's 32 gates and the replica bitline on the timer, still on
schematic column circuits (`signoff sim signoff/batram.toml read --corner
tt,ss_hot`, doc/notes/sense_timer.md), and is 1.70 ns in this CI run with the
column circuits drawn. The drawn amplifier decides about 40% later than its
schematic and draws about 35% more energy, from the wiring on its outputs and
internal nodes, and the bitlines couple 2.4 fF to each other in its crossing
band (offset bench with 30 samples, `signoff sim signoff/batram.toml offset`,
against the schematic figures of doc/notes/sense_amp.md; extracted netlist
from `signoff extract signoff/column.toml sense_amp`; doc/notes/sense_amp_layout.md).
Read energy at tt rose from 5.77 pJ (CI run of commit 42f99d9) to 7.10 pJ in
this CI run, against the 8 pJ limit.

Model access against the transistors, model bench in the CI run (the
transistor read is the model bench's own read of the farthest word):

| Corner | Model (ns) | Transistors, model bench (ns) | Transistors, read bench (ns) | Access error (%) | Model split (mV) | Transistor split (mV) | Split error (%) |
|---|---|---|---|---|---|---|---|
| tt | 1.149 | 1.155 | 1.155 | 0.56 | 1414 | 1406 | 0.52 |
| ss_hot | 1.687 | 1.688 | 1.698 | 0.09 | 1175 | 1185 | 0.88 |
| ff_cold | 0.807 | 0.813 | 0.810 | 0.71 | 1625 | 1587 | 2.39 |
| fastn_hot | 1.408 | 1.414 | 1.421 | 0.43 | 1251 | 1244 | 0.55 |
| slown_cold | 1.400 | 1.414 | 1.417 | 0.98 | 1293 | 1302 | 0.63 |

The planted faults are all caught in that run: a write driver that pulls down
the wrong bitline, in its schematic and its layout together (read_energy at tt
gives no figure), sense amplifiers clocked by CLK instead of SAE (read_access
at ss_hot gives no figure), the SAE driver drawn at ten times its length
(model_access at ss_hot reads 3.145 ns), a bitline contact left out of the
core's layout (lvs fails), one input drain of the sense amplifier taken the
long way round on met1 (its layout offset reads 6.6 to 9.7 mV, LVS still
matching), and a BIST whose compare ignores QB (bist_bench at tt is missed).

Data retention at 1.0 V with CLK held low, `make retention` outside CI at
ss_hot and ff_cold, read back all 512 Q and QB levels right at both
(doc/datasheet.md). That record was made on the extracted core with schematic
column circuits and has not been repeated since they were drawn.

## Using it

These commands do all the set-up and the main work, from the project's root:

| Command | What it does |
|---|---|
| `make bist` | builds the BIST for d_cosim and runs the BIST on the whole macro at tt |
| `make layout` | installs gdstk in build/venv and draws build/layout/sram_core.gds, write_driver.gds, sense_amp.gds and output_latch.gds |
| `make test` | installs pytest in build/venv and runs the tests of the Python extractors and of the model bench's arithmetic |
| `make all` | builds the BIST library and every drawn block's GDS |
| `make layout-png` | renders doc/sram_core.png and doc/column_stack.png from the GDS with KLayout's Python module |
| `make retention` | writes every word at 1.62 V, lowers VDD to 1.0 V with CLK held low and reads back, at ss_hot and ff_cold (about 13 minutes) |
| `make plots RUN_LABEL="..."` | installs matplotlib in build/plotvenv and draws doc/plots/ from the run in build/signoff/batram |
| `make bitcell200` | the bitcell margins with 200 mismatch samples |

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
on SIGNOFF FAIL or ERROR. A whole CI run on a fresh clone with an empty HOME
took 42 min 1 s of wall time on 8 cores (2026-12-25, commit 063f5b3), against
the 30 minutes that CI aims at (31 min 28 s before the column circuits were
drawn). Most of it is the macro configuration's spec stage (32 min), which
holds six BIST runs of 670 ns on the extracted core and columns: 15 to 19
minutes each at the other four corners and at 1.5 V, where they took about
11 before, and 22 minutes at ff_cold, about 6 of them for the initial
operating point. The extracted column circuits add 2,448 capacitors and 224
devices to the netlist, and at ff_cold, where the edges are fastest, the read
bench also takes nearly twice as long as at the other corners. The faults
then take 6 minutes and the column and core configurations about 3.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; sram_core.spice and batram.spice are typed out by scripts/gen_core.py and scripts/gen_batram.py |
| benches/ | ngspice testbenches; read.vec, read_schedule.inc, array_start.inc and core_start.inc are typed out by the scripts beside them; crossings/ holds the configuration of the crossing runs made outside CI; model/ the model bench and its block decks; column/ the write driver's and output latch's own decks; layout_offset/ the sense amplifier's layout-offset bench; bist_rtl/ and bist_reset/ the BIST's Icarus benches; retention/ the retention record |
| rtl/ | the BIST, its d_cosim wrapper and the real-number model of the macro |
| flow/ | the script and settings that harden the BIST through the stock OpenROAD flow |
| scripts/ | netlist generators, the butterfly and write-trip extractors, and the datasheet's plots |
| layout/ | the gdstk scripts of the core (sram_core.py) and of the column circuits (column.py), their shared layers and helpers (drawing.py), and the scripts that render the pictures |
| tests/ | pytest tests of the extractors, of the model bench's arithmetic and of the layout-offset bench, their cases, and the planted faults |
| signoff/ | the sign-off configurations of the macro, the column circuits and the core, the locked limits, the open items, and batram/ with the macro's model, logic and flow benches |
| doc/ | the datasheet and its plots, the design review, the corner crossings and notes on design failures |
