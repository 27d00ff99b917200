.subckt sense_amp bl blb sae sa_q_n sa_qb_n vdd vss

* INPUT PAIR AND TAIL
* Each input device is two 2/0.5 fingers, one in each input strip of a common
* centroid (dummy-A-B-dummy beside dummy-B-A-dummy). Junctions are as drawn,
* a shared S/D split between its devices.
xin_bl_1  bl_drain  bl  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.28 ad=0.28 ps=2.28 pd=2.28 $ 2 um2 a side for offset, left strip
xin_bl_2  bl_drain  bl  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.28 ad=0.28 ps=2.28 pd=2.28 $ right strip, diagonal to xin_bl_1
xin_blb_1 blb_drain blb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.28 ad=0.28 ps=2.28 pd=2.28 $ matched to xin_bl_1
xin_blb_2 blb_drain blb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.28 ad=0.28 ps=2.28 pd=2.28 $ matched to xin_bl_2
xdin_bl_1  bl_drain  vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.56 ad=0.28 ps=4.56 pd=2.28 $ dummy, outer neighbour of xin_bl_1
xdin_bl_2  bl_drain  vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.34 ad=0.28 ps=2.36 pd=2.28 $ dummy, outer neighbour of xin_bl_2
xdin_blb_1 blb_drain vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.56 ad=0.28 ps=4.56 pd=2.28 $ dummy, outer neighbour of xin_blb_1
xdin_blb_2 blb_drain vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.34 ad=0.28 ps=2.36 pd=2.28 $ dummy, outer neighbour of xin_blb_2
xtail_1 tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.21 ad=0.42 ps=1.78 pd=3.56 $ decision time against sae load, closes the left latch strip
xtail_2 tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.21 ad=0.42 ps=1.78 pd=3.56 $ as xtail_1, right strip

* CROSS-COUPLED LATCH
* The input pair leaves saturation with its gates near vdd, so the latch
* NMOS pair adds its threshold mismatch nearly one to one. It gets area too,
* two 1.5/0.3 fingers a side in a common centroid like the input pair. Each
* drain faces the other device of its strip, each source a dummy.
xnl_q_1  sa_q_n  sa_qb_n bl_drain  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.21 ad=0.42 ps=1.78 pd=3.56 $ mismatch, about 1 mV/mV to the input; left strip
xnl_q_2  sa_q_n  sa_qb_n bl_drain  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.21 ad=0.42 ps=1.78 pd=3.56 $ right strip, diagonal to xnl_q_1
xnl_qb_1 sa_qb_n sa_q_n  blb_drain vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.21 ad=0.42 ps=1.78 pd=3.56 $ matched to xnl_q_1
xnl_qb_2 sa_qb_n sa_q_n  blb_drain vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.21 ad=0.42 ps=1.78 pd=3.56 $ matched to xnl_q_2
xdnl_q_1  bl_drain  vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.21 ad=0.21 ps=1.78 pd=1.78 $ dummy, outer neighbour of xnl_q_1
xdnl_q_2  bl_drain  vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.34 ad=0.21 ps=2.36 pd=1.78 $ dummy, outer neighbour of xnl_q_2
xdnl_qb_1 blb_drain vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.21 ad=0.21 ps=1.78 pd=1.78 $ dummy, outer neighbour of xnl_qb_1
xdnl_qb_2 blb_drain vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.34 ad=0.21 ps=2.36 pd=1.78 $ dummy, outer neighbour of xnl_qb_2
xpl_q_1  sa_q_n  sa_qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.1418 ad=0.14 ps=1.33 pd=1.28 $ regeneration speed, little offset weight; two fingers share the drain
xpl_q_2  sa_q_n  sa_qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.3 ad=0.14 ps=2.6 pd=1.28 $ as xpl_q_1, source beside the well tap
xpl_qb_1 sa_qb_n sa_q_n  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.1418 ad=0.14 ps=1.33 pd=1.28 $ matched to xpl_q_1
xpl_qb_2 sa_qb_n sa_q_n  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.3 ad=0.14 ps=2.6 pd=1.28 $ matched to xpl_q_2

* RESET
xrs_q    sa_q_n    sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1418 ad=0.1176 ps=1.33 pd=1.4 $ minimum, sae load
xrs_qb   sa_qb_n   sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1418 ad=0.1176 ps=1.33 pd=1.4 $ minimum, sae load
xrs_bl   bl_drain  sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1176 ad=0.1176 ps=1.4 pd=1.4 $ minimum, sae load
xrs_blb  blb_drain sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1176 ad=0.1176 ps=1.4 pd=1.4 $ minimum, sae load
.ends
