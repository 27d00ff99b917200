# Bitcell

The 6T cell is two sram_half instances cross-coupled in sram_cell. Each half holds one inverter and the NMOS access device between its bitline and its storage node. Stored 1 means q high on the BL side.

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| xpd, pull-down | nfet_01v8 | 1.0/0.15 | cell ratio 1.6 over the access device, for read SNM at the fast NMOS corner |
| xpg, access | nfet_01v8 | 0.63/0.15 | threshold sigma about 36 mV against 59 mV at 0.42 um, read current well above 66 uA at ss_hot |
| xpu, pull-up | pfet_01v8 | 0.42/0.15 | minimum, so the access device overpowers it in a write at ss, -40 C |

Every end is contacted (0.29 um). The widths stay inside the 3.7 x 1.6 um cell that the layout aims at.

## Results

Schematic, mismatch with the kit's default seeds. Read current is the BL current of one half with its input at vdd, printed as read_snm.read_ua.

| Figure | Condition | Samples | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| read SNM | fastn_hot, 1.62 V, 125 C | 50 | 263.4 | 12.1 | 215.0 | 80 |
| read SNM | fastn_hot, 1.62 V, 125 C | 200 | 261.7 | 13.0 | 209.8 | 80 |
| write trip on BL | ss, 1.62 V, -40 C | 50 | 565.2 | 28.4 | 451.6 | 250 |
| write trip on BL | ss, 1.62 V, -40 C | 200 | 571.7 | 28.8 | 456.5 | 250 |
| hold SNM, worst corner | slown_cold, 1.0 V, 125 C | 30 | 328.5 | 11.1 | 284.1 | 100 |
| hold SNM, worst corner | slown_cold, 1.0 V, 125 C | 200 | 329.5 | 11.4 | 284.0 | 100 |

Hold SNM at 1.0 V and 125 C, 30 samples:

| Corner | Mean (mV) | Sigma (mV) |
|---|---|---|
| tt | 396.8 | 7.2 |
| ss_hot | 411.5 | 6.6 |
| ff_cold | 377.1 | 7.9 |
| fastn_hot | 389.6 | 9.0 |
| slown_cold | 328.5 | 11.1 |

Read current, 50 samples: 114 uA mean and 100 uA lowest at ss_hot, 208 uA mean at tt. The sigmas are about half the sigma budgets, which were taken from near-minimum devices.

The 200-sample confirmation is run outside CI:

    signoff sim signoff/batram.toml read_snm write_trip hold_snm -j 2 --samples 200 --out build/signoff/bitcell200

It takes about 10 min on two cores.

## Benches

- read_snm and hold_snm sweep one input into both open-loop halves (DC, 2 mV steps) and write both outputs to snm.dat. scripts/butterfly.py turns the butterfly by 45 degrees, so that the largest square in each lobe is the widest vertical gap between the curves divided by the square root of 2, and prints the smaller lobe's square as snm_mv. A lobe that has closed gives 0.
- write_trip starts sram_cell at stored 1, raises WL through a buf_2 and pulls BL down with a 400 ns ramp through a write-driver NMOS (1.0/0.15 um, gate at vdd) into 30 fF. scripts/write_trip.py prints BL where q first falls through qb as trip_mv, and fails when the cell does not flip.
- Run times on two cores: read_snm 20 s (50 samples), write_trip 40 s (50 samples), hold_snm 51 s (5 corners of 30 samples).

The flip is read where q crosses qb, so the figure lies about 17 mV below the static trip found by a DC continuation of the same netlist (577 against 594 mV for the first sample at ss, -40 C). The error is on the safe side.

## Design failures

- A write-driver NMOS with its gate ramped over 40 ns read the write trip 44 mV low (549.5 against 593.7 mV static, first sample at ss, -40 C). The driver is a current source there, so BL fell quickly near the trip and ran on through the slow regeneration at the fold. BL now follows a 400 ns source ramp through the driver, which reads 17 mV low.
- DC checks run outside signoff gave other figures for the same seed, because the start-up file differs and the mismatch draws change with it. Scratch decks now take signoff's start-up lines (num_threads, ng_nomodcheck, norefvalue, numdgt, ngbehavior=hsa) through SPICE_USERINIT_DIR before they are compared with a bench.
- A step of 100 ps in the write trip transient read 3 mV below the 20 ps and 5 ps results, so the bench uses 20 ps.
