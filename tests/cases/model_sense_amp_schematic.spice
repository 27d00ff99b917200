.subckt sense_amp bl blb sae sa_q_n sa_qb_n vdd vss

* INPUT PAIR AND TAIL
xin_bl  bl_drain  bl  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 um2 for offset
xin_blb blb_drain blb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xin_bl
xtail   tail sae vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ decision time against sae load

* CROSS-COUPLED LATCH
* The input pair leaves saturation with its gates near vdd, so the latch
* NMOS pair adds its threshold mismatch nearly one to one. It gets area too.
xnl_q  sa_q_n  sa_qb_n bl_drain  vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mismatch, about 1 mV/mV to the input
xnl_qb sa_qb_n sa_q_n  blb_drain vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ matched to xnl_q
xpl_q  sa_q_n  sa_qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regeneration speed, little offset weight
xpl_qb sa_qb_n sa_q_n  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xpl_q

* RESET
xrs_q    sa_q_n    sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, sae load
xrs_qb   sa_qb_n   sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, sae load
xrs_bl   bl_drain  sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, sae load
xrs_blb  blb_drain sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, sae load
.ends
