.subckt sram_half bl wl q qb vdd vss
xpd q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cell ratio 1.6 over the access device holds read SNM at fast NMOS
xpu q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, so the access device overpowers it in a write
xpg bl wl q vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ above minimum for threshold matching, reads about 110 uA at ss_hot
.ends
