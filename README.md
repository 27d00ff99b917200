# Batram

Batram is a 16-word by 16-bit single-port 6T SRAM hard macro in SKY130
(sky130_fd_pr nfet_01v8 and pfet_01v8), for the register file and scratch
store of a microcontroller. It runs from one supply of 1.62 to 1.98 V over
-40 to 125 C, with a rising-edge interface at 100 MHz, and it retains data at
1.0 V with the clock stopped. Every column has its own precharge, write
driver, StrongARM sense amplifier and output latch. A march self-test (BIST)
in SystemVerilog writes and reads back an address pattern and its complement.

The sense-enable timer tracks the bitcell: its falling edges discharge through
series NMOS pairs sized like the cell's access and pull-down devices, so SAE
follows the cell read current over process, supply and temperature.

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
                |  sense_timer  |<--- wl_far
                +---------------+
```

## Results

All figures below come from the transistor schematic with estimated wire
loads. No layout has been drawn or extracted yet.

Figures from `signoff run signoff/batram.toml` of 2026-12-25 in this
repository (verdict SIGNOFF OPEN), on the schematic. The CI run on a fresh clone
below gave the same figures. The bitcell margins with 200 samples are from one `make bitcell200`
run outside CI on the same cell, also on the schematic.

| Figure | Condition | Limit | Result | Status |
|---|---|---|---|---|
| BIST bit errors, whole macro | tt | 0 | 0 | met |
| BIST bit errors, whole macro | every corner | 0 | 0 at all five | met |
| Read access, CLK to Q and QB | ss_hot (1.62 V, 125 C) | at most 4.0 ns | 1.67 ns | met on the schematic; the row asks for the extracted core |
| Read energy per access | tt (1.8 V, 27 C) | at most 8 pJ | 5.37 pJ | met |
| Bitline split at SAE, lowest column | every corner | at least 40 mV | 1449 mV (ss_hot) | met on the schematic |
| Sense-amplifier offset sigma, 30 samples | every corner | at most 10 mV | 7.94 mV (fastn_hot) | met |
| Sense margin, split less 6 sigma | every corner | at least 40 mV | 1402 mV | met on the schematic |
| Read SNM, mean less 4 sigma, 50 samples | fastn_hot | at least 80 mV | 215 mV (263 mean, 12.1 sigma) | met |
| Write trip on BL, mean less 4 sigma, 50 samples | ss, 1.62 V, -40 C | at least 250 mV | 452 mV (565 mean, 28.4 sigma) | met |
| Hold SNM, mean less 4 sigma, 30 samples | 1.0 V, 125 C, worst corner | at least 100 mV | 284 mV (slown_cold) | met |
| Read SNM, write trip, hold SNM with 200 samples | as above | as above | 210, 457 and 284 mV | met (`make bitcell200`) |
| Array leakage (stretch) | ff, 1.98 V, 85 C | at most 2 uA | 0.96 uA | met |
| BIST at 1.5 V (stretch) | ss_hot | 0 | 0 | met |
| Readback with inputs moving near both CLK edges | every corner | 0 errors | 0 | met (project row) |
| Gap between word line and precharge | every corner | at least 50 ps | 99.6 ps (ff_cold) | met (project row) |
| Model agreement, BIST logic bench, reset test and flow | | | | not built yet, in signoff/pending |
| Core layout, area, DRC, LVS, extraction | | | | not drawn yet, in signoff/pending |

Both planted circuit faults are caught in that run: a write driver that pulls
down the wrong bitline (read_energy at tt gives no figure) and sense amplifiers
clocked by CLK instead of SAE (read_access at ss_hot gives no figure).

## Using it

Two commands do all the set-up and the main work, from the project's root:

| Command | What it does |
|---|---|
| `make bist` | builds the BIST for d_cosim and runs the BIST on the whole transistor macro at tt |
| `make test` | installs pytest in build/venv and runs the tests of the Python extractors |

The project needs these tools on the machine: the SKY130 PDK under
`$PDK_ROOT` (sky130A), ngspice 45 with XSPICE and d_cosim, Verilator, GNU
make, Python 3.11 and `signoff`, the sign-off command. `signoff run
signoff/batram.toml` is the project's sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list of open items in `signoff/pending`.

CI (`.ci/run`) checks the generated netlists against their scripts, builds
the BIST library, runs the tests, runs `signoff run` on every configuration in
signoff/ and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR.
A whole CI run on a fresh clone with an empty HOME took 23 min 20 s of wall
time on 8 cores (2026-12-25, SIGNOFF OPEN), most of it six BIST runs of about
11 minutes each.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; sram_core.spice and batram.spice are typed out by scripts/gen_core.py and scripts/gen_batram.py |
| benches/ | ngspice testbenches; read.vec, read_schedule.inc, array_start.inc and core_start.inc are typed out by the scripts beside them |
| rtl/ | the BIST and its d_cosim wrapper |
| scripts/ | netlist generators and the butterfly and write-trip extractors |
| tests/ | pytest tests of the extractors, their cases, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the datasheet, the design review and notes on design failures |
