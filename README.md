# Batram

Batram is a 16-word by 16-bit single-port 6T SRAM hard macro in SKY130
(sky130_fd_pr nfet_01v8 and pfet_01v8), for the register file and scratch
store of a microcontroller. It runs from one supply of 1.62 to 1.98 V over
-40 to 125 C, with a rising-edge interface at 100 MHz, and it retains data at
1.0 V with the clock stopped. Every column has its own precharge, write
driver, StrongARM sense amplifier and output latch. A march self-test (BIST)
in SystemVerilog writes and reads back an address pattern and its complement.

The sense-enable timer tracks the bitcell: its falling edge discharges through
a series NMOS pair sized like the cell's access and pull-down devices, so SAE
follows the cell read current over process, supply and temperature. The
pull-down-sized device takes the read flag on its gate, so the timer fires on
reads only.

The bitcell array with its precharge and equalize row (sram_core) is drawn by
one gdstk script under the kit's ordinary logic rules, and every macro bench
simulates its extraction. The rest of the macro is simulated as transistor
schematics with estimated wire loads. A real-number SystemVerilog model
(rtl/batram_model.sv) takes its timing and sense margin from block runs at
each corner and agrees with the transistors to within 3%. The BIST is
hardened in sky130_fd_sc_hd by the kit's stock OpenROAD flow. The datasheet
is doc/datasheet.md.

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

Figures from the CI run of 2026-12-25 on a fresh clone of commit 42f99d9
(`signoff run signoff/batram.toml`, verdict SIGNOFF PASS, and `signoff run
signoff/core.toml`, verdict SIGNOFF PASS). The one row left in
signoff/pending, array leakage at 125 C, is a record outside CI and outside
the specification's condition of 85 C. "Extracted core" means the drawn core's
C-only extraction with the rest of the macro on its schematic (signoff's
table says "on the schematic" for such rows, because the other blocks are). The bitcell
margins with 200 samples are from one `make bitcell200` run outside CI on the
same cell, which has not changed since.

| Figure | Condition | Limit | Result | From | Status |
|---|---|---|---|---|---|
| BIST bit errors, whole macro | tt | 0 | 0 | extracted core | met |
| BIST bit errors, whole macro | every corner | 0 | 0 at all five | extracted core | met |
| Read access, CLK to Q and QB | ss_hot (1.62 V, 125 C) | at most 4.0 ns | 1.36 ns | extracted core | met |
| Read energy per access | tt (1.8 V, 27 C) | at most 8 pJ | 5.77 pJ | extracted core | met |
| Bitline split at SAE, lowest column | every corner | at least 40 mV | 1121 mV (ss_hot) | extracted core | met |
| Sense-amplifier offset sigma, 30 samples | every corner | at most 10 mV | 7.92 mV (fastn_hot) | schematic | met |
| Sense margin, split less 6 sigma | every corner | at least 40 mV | 1073.5 mV | extracted split, schematic offset | met |
| Read SNM, mean less 4 sigma, 50 samples | fastn_hot | at least 80 mV | 215 mV (263 mean, 12.1 sigma) | schematic | met |
| Write trip on BL, mean less 4 sigma, 50 samples | ss, 1.62 V, -40 C | at least 250 mV | 452 mV (565 mean, 28.4 sigma) | schematic | met |
| Hold SNM, mean less 4 sigma, 30 samples | 1.0 V, 125 C, worst corner | at least 100 mV | 284 mV (slown_cold) | schematic | met |
| Read SNM, write trip, hold SNM with 200 samples | as above | as above | 210, 457 and 284 mV | schematic | met (`make bitcell200`) |
| Array leakage (stretch) | ff, 1.98 V, 85 C | at most 2 uA | 0.96 uA | extracted core | met |
| Array leakage at 125 C (crossing, outside CI) | ff, 1.62 V and 1.98 V, 125 C | 2 uA at 85 C only | 3.07 and 4.04 uA | schematic core | over the stretch figure, in signoff/pending |
| BIST at 1.5 V (stretch) | ss_hot | 0 | 0 | extracted core | met |
| Core area (stretch) | | | 1955 um2 | layout | reported |
| Readback with inputs moving near both CLK edges | every corner | 0 errors | 0 | extracted core | met (project row) |
| Gap between word line and precharge | every corner | at least 50 ps | 108.6 ps (ff_cold) | extracted core | met (project row) |
| Word line to a 100 mV split, core alone | every corner | at most 0.1 ns | 0.065 ns (slown_cold) | extracted core | met (project row, signoff/core.toml) |
| Model access against one transistor read, \|model - transistor\| / transistor | every corner | at most 15% | 2.23% (ss_hot) | model, extracted core | met |
| Model's own read access | ss_hot | at most 2.05 ns | 1.387 ns | model | met (project row) |
| BIST around the model: clean, stuck bit, stuck address bit, doubled row, stuck QB bit | tt | 0 cases amiss | 0 | model | met |
| BIST outputs unknown after reset | Icarus | 0 | 0 | RTL | met |
| BIST routed in sky130_fd_sc_hd at 10 ns: violations, slow and fast slack | ss_100C_1v60, ff_n40C_1v95, 5% derate | 0, at least 0, at least 0 | 0, 0.592 and 0.160 ns | routed layout | met |

The core passes DRC in KLayout (the kit's sky130A_mr.drc) and in Magic's full
rules with no marker, and LVS in netgen matches all 1,584 devices and 51
ports. Its cell is 6.00 by 0.91 um (5.46 um2), and the core 100.4 by 19.5 um
with two tap rows and the precharge row (doc/notes/layout.md).

![sram_core layout](doc/sram_core.png)

Read access at ss_hot on the extracted core was 1.78 ns with the first cut's
control, timer and output latch (`signoff sim signoff/batram.toml read
--corner ss_hot`, before the change), and is 1.36 ns in the CI run after the
sense timing was reworked, against a goal of 1.4 ns
(doc/notes/read_access.md). Slow and cold
(ss, 1.62 V, -40 C), run outside CI, is 3 ps slower still (doc/crossings.md).

Model access against the transistors, model bench in the CI run (the
transistor read is the model bench's own read of the farthest word):

| Corner | Model (ns) | Transistors, model bench (ns) | Transistors, read bench (ns) | \|model - transistor\| / transistor (%) |
|---|---|---|---|---|
| tt | 0.959 | 0.943 | 0.940 | 1.69 |
| ss_hot | 1.387 | 1.357 | 1.361 | 2.23 |
| ff_cold | 0.685 | 0.679 | 0.671 | 0.85 |
| fastn_hot | 1.183 | 1.161 | 1.162 | 1.92 |
| slown_cold | 1.146 | 1.125 | 1.124 | 1.88 |

The planted faults are all caught in that run: a write driver that pulls down
the wrong bitline (read_energy at tt gives no figure), sense amplifiers
clocked by CLK instead of SAE (read_access at ss_hot gives no figure), the
SAE driver drawn at ten times its length (model_access at ss_hot is missed;
doc/notes/model.md), a bitline contact left out of the core's layout (lvs
fails), and a BIST whose compare ignores QB (bist_bench at tt is missed).

Data retention at 1.0 V with CLK held low, `make retention` outside CI at
ss_hot and ff_cold, read back all 512 Q and QB levels right at both
(doc/datasheet.md).

## Using it

These commands do all the set-up and the main work, from the project's root:

| Command | What it does |
|---|---|
| `make bist` | builds the BIST for d_cosim and runs the BIST on the whole macro at tt |
| `make layout` | installs gdstk in build/venv and draws build/layout/sram_core.gds |
| `make test` | installs pytest in build/venv and runs the tests of the Python extractors and of the model bench's arithmetic |
| `make all` | builds the BIST library and the core's GDS |
| `make layout-png` | renders doc/sram_core.png from the GDS with KLayout's Python module |
| `make retention` | writes every word at 1.62 V, lowers VDD to 1.0 V with CLK held low and reads back, at ss_hot and ff_cold (about 13 minutes) |
| `make plots RUN_LABEL="..."` | installs matplotlib in build/plotvenv and draws doc/plots/ from the run in build/signoff/batram |
| `make bitcell200` | the bitcell margins with 200 mismatch samples |

The project needs these tools on the machine: the SKY130 PDK under
`$PDK_ROOT` (sky130A), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, OpenROAD with Yosys (read_slang built in) and OpenROAD-flow-scripts
under `$FLOW_HOME`, GNU make, Python 3.11 with gdstk, pytest and matplotlib
from PyPI, KLayout's Python module in `$PYTHON_EXE`, and `signoff`, the
sign-off command, which runs KLayout, Magic and netgen for the drawn core.
`signoff run signoff/batram.toml` (the macro) and `signoff run
signoff/core.toml` (the drawn core) are the project's sign-off. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items in
`signoff/pending`.

CI (`.ci/run`) checks the generated netlists against their scripts, builds
the BIST library and the core's GDS, runs the tests, runs `signoff run` on
every configuration in signoff/ and prints signoff/pending. It fails on
SIGNOFF FAIL or ERROR. A whole CI run on a fresh clone with an empty HOME took
31 min 28 s of wall time on 8 cores (2026-12-25, commit 42f99d9), most of it six BIST runs of
about 11 minutes each, against the 30 minutes that CI aims at.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; sram_core.spice and batram.spice are typed out by scripts/gen_core.py and scripts/gen_batram.py |
| benches/ | ngspice testbenches; read.vec, read_schedule.inc, array_start.inc and core_start.inc are typed out by the scripts beside them; crossings/ holds the configuration of the crossing runs made outside CI; model/ the model bench and its block decks; bist_rtl/ and bist_reset/ the BIST's Icarus benches; retention/ the retention record |
| rtl/ | the BIST, its d_cosim wrapper and the real-number model of the macro |
| flow/ | the script and settings that harden the BIST through the stock OpenROAD flow |
| scripts/ | netlist generators, the butterfly and write-trip extractors, and the datasheet's plots |
| layout/ | the core's gdstk script and the script that renders its picture |
| tests/ | pytest tests of the extractors and of the model bench's arithmetic, their cases, and the planted faults |
| signoff/ | the sign-off configurations of the macro and the core, the locked limits, the open items, and batram/ with the macro's model, logic and flow benches |
| doc/ | the datasheet and its plots, the design review, the corner crossings and notes on design failures |
