.subckt output_latch set_n reset_n q qb vdd vss

* NAND SR LATCH
* The input NMOS sits at the ground end of each stack. At the output end its
* gate load would follow the held state and skew the sense amplifier.
xps_set   set_node set_n    vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.165 ad=0.1918 ps=1.33 pd=1.43 $ switching threshold on the amplifier's slow fall
xps_fb    set_node rst_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.3192 ad=0.1918 ps=1.64 pd=1.43 $ minimum, holds only
xns_fb    set_node rst_node set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12705 ad=0.1113 ps=1.06 pd=1.37 $ minimum, its gate loads rst_node
xns_set   set_mid  set_n    vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.10395 ad=0.12705 ps=0.96 pd=1.06 $ stack pull-down on reset, against input load
xpr_rst   rst_node reset_n  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.165 ad=0.1918 ps=1.33 pd=1.43 $ as xps_set
xpr_fb    rst_node set_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.3192 ad=0.1918 ps=1.64 pd=1.43 $ as xps_fb
xnr_fb    rst_node set_node rst_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12705 ad=0.1113 ps=1.06 pd=1.37 $ as xns_fb
xnr_rst   rst_mid  reset_n  vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.10395 ad=0.12705 ps=0.96 pd=1.06 $ as xns_set

* OUTPUT BUFFERS
xpq   q  rst_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.3192 ad=0.2226 ps=1.64 pd=2.21 $ the rising output is the later one, inv_1 and 5 fF
xnq   q  rst_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1113 ad=0.1113 ps=1.37 pd=1.37 $ minimum, the falling output is a stage earlier
xpqb  qb set_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.3192 ad=0.2226 ps=1.64 pd=2.21 $ as xpq
xnqb  qb set_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1113 ad=0.1113 ps=1.37 pd=1.37 $ as xnq
.ends
