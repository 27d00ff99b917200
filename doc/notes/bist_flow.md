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

Run build/flow/sim (`signoff sim signoff/batram.toml bist_flow --out build/flow/sim`) took 2.8 min, of which the flow took 167 s.

| Figure | Value | Row | Status |
|---|---|---|---|
| route_violations | 0 | bist_routed | met |
| slack_slow_ns | -4.112 | bist_slack_slow | missed |
| slack_fast_ns | 0.153 | bist_slack_fast | met |

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | -4.112 | 0.721 |
| fast | 1.883 | 0.153 |

The die is 114.5 um x 114.5 um with 916 cells, not counting fill and taps (53 registers, 308 repair buffers). A copy of the project run with an empty HOME gave the same figures.

## Slow corner

The slow corner misses setup on the path from the Q inputs through the count of wrong bits and the error sum into bit_errors. After the 4 ns input delay the logic takes about 10 ns at ss_100C_1v60, so the path misses even with no input delay. The flow cannot repair that much, and the clock, the derate and the input budget stay as they are.

In a trial on a scratch copy of the RTL (build/flow/try/pipe, not in the repository), the 32 wrong bits were registered at the compare rise and counted at the next rise. The slow setup slack rose to -0.17 ns. The worst path then runs from the step counter, launched on the CLK fall, through finish and the shortfall term into bit_errors, which is a half-cycle path. Both changes belong to the RTL, and a staged count raises done one rise later.
