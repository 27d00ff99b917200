# BIST through the stock flow

The march BIST (rtl/bist.sv) is hardened in sky130_fd_sc_hd by the stock OpenROAD-flow-scripts flow, at a 10 ns clock. flow/harden.sh runs the flow from RTL to the final database in build/flow/orfs, starting from an empty folder every time, and then judges timing in two OpenROAD sessions of its own, one for each Liberty corner. It prints route_violations, slack_slow_ns and slack_fast_ns, and is the command of the bench bist_flow (signoff/batram/flow.toml).

## Flow settings

flow/config.mk holds the settings below. Everything else is the sky130hd platform's default.

| Setting | Value |
|---|---|
| Front end | read_slang (SYNTH_HDL_FRONTEND = slang) |
| CORNERS | slow fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| ADDER_MAP_FILE | empty |
| CORE_UTILIZATION | 40% |
| PLACE_DENSITY | 0.60 |
| HOLD_SLACK_MARGIN | 0.1 ns |
| TNS_END_PERCENT | 100 |
| Cores | 3 |

The two Liberty files are the kit's nearest to the macro's slow and fast corners (1.62 V at 125 C, 1.98 V at -40 C). The flow repairs both corners in one session. The kit's adder cells gave ripple chains of full adders in the error count that were about 4 ns slower at the slow corner than ABC's own logic, so the adder map is left empty.

## Constraints

flow/bist.sdc is read by the flow and again by each timing session.

| Item | Value |
|---|---|
| CLK period | 10 ns, 0.1 ns uncertainty |
| Derate | 0.95 early, 1.05 late, cells and nets |
| q_hi, q_lo, qb_hi, qb_lo | 4.0 ns max, 0.5 ns min after the CLK rise |
| rst_n | 3.0 ns max, 2.0 ns min after the CLK rise |
| a, d, write, done, bit_errors | 2.0 ns max, 0 ns min before the CLK rise |
| Input driver | sky130_fd_sc_hd__buf_2 |
| Output load | 0.02 pF |

The Q inputs are given the macro's 4 ns read access, because the BIST compares them at the rise after the one that captured the read. rst_n must rise away from both CLK edges, so it is timed from the middle of the high phase.

## Judging

Each corner gets its own OpenROAD session, which reads 6_final.odb, one Liberty file, flow/bist.sdc and the flow's final SPEF, and propagates the clock. The figure is the worse of the setup and hold slack, recovery and removal included. route_violations is the larger of the detailed router's count in 5_2_route.json and the entries of 5_route_drc.rpt. A failed step, a missing file, an unclean check_setup or an unparsed number makes the script exit non-zero.

Seven drivers have no parasitics in the SPEF. They are unused outputs of adder cells and the clock tree's dummy loads, which drive no net.

## Results

Run build/flow/sim2 (`signoff sim signoff/batram.toml bist_flow --out build/flow/sim2`, 2026-12-25), on the RTL with the registered error count below. The flow took 115 s.

| Figure | Value | Row | Status |
|---|---|---|---|
| route_violations | 0 | bist_routed | met |
| slack_slow_ns | 0.592 | bist_slack_slow | met |
| slack_fast_ns | 0.160 | bist_slack_fast | met |

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 0.592 | 0.660 |
| fast | 1.935 | 0.160 |

The die is 123.2 um x 123.2 um with 757 cells, not counting fill and taps.

## Slow corner, first run

The first run (build/flow/sim, 2026-12-25, on the first cut's RTL) missed setup at the slow corner by 4.112 ns, with 916 cells on a 114.5 um die. The path ran from the Q inputs through the count of wrong bits and the error sum into bit_errors. After the 4 ns input delay the logic took about 10 ns at ss_100C_1v60, so it would have missed even with no input delay, and the flow could not repair that much. The clock, the derate and the input budget stayed as they were.

Fix, in rtl/bist.sv: the 32 wrong bits are registered at the compare rise and counted at the next rise by an adder tree, and finish is registered before it ends the count, which removes a half-cycle path from the step counter (launched on the CLK fall) into bit_errors. done rises one rise later than before, 66 rises after reset. The transistor BIST at tt on the new RTL (`signoff sim signoff/batram.toml bist --corner tt -j 2`, 2026-12-25) ended with bit_errors 0 at tt and at tt with 1.5 V.
