.subckt output_latch set_n reset_n q qb vdd vss

* NAND SR LATCH
* The input NMOS sits at the ground end of each stack. At the output end its
* gate load would follow the held state and skew the sense amplifier.
xps_set   set_node set_n    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ threshold, Q delay against hysteresis
xps_fb    set_node rst_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, holds only
xns_fb    set_node rst_node set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.0882 ad=0.2436 ps=1.89 pd=2.26 $ series pair, twice minimum
xns_set   set_mid  set_n    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.0882 ps=2.26 pd=1.89 $ as xns_fb
xpr_rst   rst_node reset_n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xps_set
xpr_fb    rst_node set_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, holds only
xnr_fb    rst_node set_node rst_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.0882 ad=0.2436 ps=1.89 pd=2.26 $ series pair, twice minimum
xnr_rst   rst_mid  reset_n  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.0882 ps=2.26 pd=1.89 $ as xnr_fb

* OUTPUT BUFFERS
xpq   q  rst_node vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ inv_1 and 5 fF of wire
xnq   q  rst_node vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xpq
xpqb  qb set_node vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ as xpq
xnqb  qb set_node vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xpq
.ends
