.subckt sense_timer in rd out vdd vss

* The tracking stage falls through an access-sized and a pull-down-sized NMOS
* in series, the path of the bitcell read current, into a replica bitline of
* 16 access drains, so its delay follows the cell's bitline slew over process,
* voltage and temperature. The pull-down-sized device takes the read flag on
* its gate, so the stage fires on reads only.

* TRACKING STAGE
xt1p t1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges the replica bitline, as a bitline's precharge device
xt1a t1 in t1m vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.0662 pd=1.84 ps=1.47 $ as the cell access device
xt1d t1m rd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=2.21 ps=2.58 $ as the cell pull-down, on while rd is high

* REPLICA BITLINE
xrb0 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb1 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb2 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb3 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb4 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb5 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb6 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb7 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb8 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb9 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb10 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb11 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb12 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb13 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb14 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row
xrb15 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ off access device of an unselected row

* RESTORING INVERTER
xr1p out t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the precharge interlock and the sense-enable buffer
xr1n out t1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ falls after the word line, not timed
.ends sense_timer
