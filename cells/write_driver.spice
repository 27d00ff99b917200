.subckt write_driver d le le_n wen bl blb vdd vss

* DATA LATCH
* Transparent while le is high, which is only during precharge.
xip1 sp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.89 ps=2.26 $ input stage, speed from pin to store
xip2 x le_n sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.89 $ clocked pull-up
xin2 x le sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ clocked pull-down
xin1 sn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ input stage
xfp1 fp y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ keeper, minimum
xfp2 x le fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ keeper clock, off while transparent
xfn2 x le_n fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ keeper clock
xfn1 fn y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ keeper, minimum
xyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ store, d when latched
xyn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pull-up

* PULL-DOWNS
* BL falls to write a 0 and BLB falls to write a 1. The two 1.0 um devices in
* series are about 0.8 times one 0.63 um access device, but about three times
* the cell pull-up, so BL reaches ground well inside the word-line pulse.
xbla bl wen blm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=2.21 $ series pair, about 0.8 times the cell access device
xbld blm x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=2.21 ps=2.58 $ x is high when d is 0
xbba blb wen bbm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=2.21 $ series pair
xbbd bbm y vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=2.21 ps=2.58 $ y is high when d is 1
.ends write_driver
