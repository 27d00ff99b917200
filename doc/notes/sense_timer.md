# Sense timer and dummy word line

The sense timer starts from the far end of the dummy word line (wl_far) in the row decoder. Its one tracking stage precharges a node t1 while the word line is low, and on a read discharges it through an access-sized (0.63/0.15 um) and a pull-down-sized (1.0/0.15 um) NMOS in series, the path of the cell's read current. A restoring inverter gives the timer output tmr, and two inverters in the control block make SAE from it.

## Dummy word line

The dummy used to carry 16 access gates and the extracted wire of a word line, while a real word line carries 32 gates, two for every cell (design review, finding 13). It now carries 32: 16 with drain and source on vdd, like the access device beside a cell's high storage node and a precharged bitline, and 16 with both on vss, like the one beside the low node. The grounded ones have a full channel under the gate, a little more than a real access device in saturation, so the dummy falls no sooner than wl15.

The read bench now measures CLK to word line on wl15 of the extracted core as well as on the dummy (wl15_ns and wl_ns), and takes the precharge gap on both, keeping the smaller. With the 32 gates the dummy reaches 50% 4 to 7 ps after wl15 at every corner, and the gap's worst case stays at ff_cold (`signoff sim signoff/batram.toml read`, each corner, column circuits drawn):

| Corner | tt | ss_hot | ff_cold | fastn_hot | slown_cold |
|---|---|---|---|---|---|
| CLK to wl15 at 50% (ns) | 0.440 | 0.622 | 0.320 | 0.539 | 0.520 |
| CLK to dummy at 50% (ns) | 0.445 | 0.628 | 0.324 | 0.546 | 0.525 |
| Precharge gap, smaller of the two lines (ps) | 166 | 252 | 110 | 202 | 211 |

## Replica bitline

With only the inverter's gate and its own drains on t1, the stage followed logic delay: normalised to tt, word line to SAE moved within 3% of CLK to word line, not with the cell's slew (design review, finding 14). t1 now carries a replica bitline of 16 off access devices (0.63/0.15 um, gate, source and bulk on vss), the drains of the unselected cells of a column. Their junctions outweigh the inverter, so the replica's discharge by the cell's read path sets the stage's delay.

The stage got slower, and SAE later. Read bench at ss_hot on the extracted core with the column circuits still schematics, before and after the replica (`signoff sim signoff/batram.toml read --corner ss_hot`; the dummy's 32 gates came in the same step):

| Figure at ss_hot | Before | After |
|---|---|---|
| Read access (ns) | 1.361 | 1.477 |
| CLK to SAE at 50% (ns) | 0.887 | 1.006 |
| Split at SAE, lowest column (mV) | 1121 | 1470 |

## Tracking

The stage discharges t1 to the inverter's threshold, a fixed fraction of VDD, so the time that it should follow is the time the bitline takes to fall by a fixed fraction of VDD, VDD / slew. Model bench on the drawn column circuits (`signoff sim signoff/batram.toml model --corner tt,ss_hot,ff_cold,fastn_hot,slown_cold -j 3`), each figure normalised to tt:

| Corner | Stage, wl_far to tmr | Word line to SAE | 1 / slew | VDD / slew |
|---|---|---|---|---|
| tt | 1.000 (0.158 ns) | 1.000 (0.264 ns) | 1.000 (6461 mV/ns) | 1.000 |
| ss_hot | 1.525 | 1.458 | 1.806 | 1.625 |
| ff_cold | 0.668 | 0.706 | 0.613 | 0.674 |
| fastn_hot | 1.127 | 1.161 | 1.313 | 1.182 |
| slown_cold | 1.336 | 1.269 | 1.365 | 1.229 |

The stage follows VDD / slew within 1% at ff_cold and within 4 to 9% elsewhere. Word line to SAE also holds the SAE gate and driver, about 0.1 ns of logic at tt, which follow logic delay, so it tracks less closely (10% short at ss_hot). The split at SAE therefore still spreads over the corners, from 1174 mV at ss_hot to 1591 mV at ff_cold on the read bench, but every split is far above what the sense margin needs.

## Design failures

**Operating point of the BIST deck at ff_cold.** The first replica kept the stage's 0.42/0.15 um precharge PMOS. In the first CI run with the replica, the BIST at ff_cold ran out of its 35 minutes: its log held only the initial operating point, written 21 minutes after the start. On a copy of that deck cut to 0.2 ns, ngspice's dynamic and true gmin stepping both failed and only source stepping found the operating point (3803 iterations against 1384 without the replica). During gmin stepping every junction of the 16 replica devices puts its gmin on t1, which a 0.42 um PMOS could not hold up, so the timer output and the control block behind it started from the other state, and in the BIST deck the Q outputs feed back through the BIST into the macro's inputs. With the precharge PMOS at 0.84/0.15 um, the size of a bitline's own precharge device, dynamic gmin stepping completed in 1760 iterations on the same copy. The operating point is the same, t1 at VDD and tmr low.
