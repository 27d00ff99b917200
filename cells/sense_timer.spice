.subckt sense_timer in out vdd vss

* Each tracking stage falls through an access-sized and a pull-down-sized NMOS
* in series, the path of the bitcell read current, so the delay follows the
* cell over process, voltage and temperature. Inverters restore the edges.

* STAGE 1
xt1p t1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets the stage after the word line falls
xt1a t1 in t1m vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.0662 pd=1.84 ps=1.47 $ as the cell access device
xt1d t1m vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=2.21 ps=2.58 $ as the cell pull-down, gate held on
xr1p r1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restoring inverter
xr1n r1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restoring inverter

* STAGE 2
xt2p t2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets the stage
xt2a t2 r1 t2m vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.0662 pd=1.84 ps=1.47 $ as the cell access device
xt2d t2m vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=2.21 ps=2.58 $ as the cell pull-down
xr2p out t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the precharge interlock and the sense-enable gate
xr2n out t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up
.ends sense_timer
