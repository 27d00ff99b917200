.subckt control clk write wl_far tmr le le_n pre_n wlen wen sae rd vdd vss

* CLOCK INPUT
xclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pin load kept to about 4 fF for the clock buffer
xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls at the CLK rise, which starts every access
xclkip clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the word-line enable gate only
xclkin clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up

* WRITE LATCH
* Transparent while le is high, which is only during precharge.
xwlip1 wsp write vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.89 ps=2.26 $ input stage, minimum for speed
xwlip2 wx le_n wsp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.89 $ clocked pull-up
xwlin2 wx le wsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ clocked pull-down
xwlin1 wsn write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ input stage
xwlfp1 wfp wrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ keeper, minimum
xwlfp2 wx le wfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ keeper clock, off while transparent
xwlfn2 wx le_n wfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ keeper clock
xwlfn1 wfn wrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ keeper, minimum
xwrlp wrl wx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latched WRITE, drives the keeper and two gates
xwrln wrl wx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pull-up
xrdp rd wrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read flag for the sense timer
xrdn rd wrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pull-up

* PRECHARGE INTERLOCK
* idle rises only once the far-end word line, wen and the timer output are all
* low. The three series PMOS against single NMOS put its threshold near a
* quarter of VDD, and the two stages after it add the rest of the margin.
xidp1 idm1 wl_far vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=2.73 $ series stack, three high for a low threshold
xidp2 idm2 wen idm1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.1323 pd=2.73 ps=2.73 $ series stack
xidp3 idle tmr idm2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=2.73 $ series stack
xidn1 idle wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-down against the stack
xidn2 idle wen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-down against the stack
xidn3 idle tmr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-down against the stack

* precharge request, low while CLK is low and the array is idle
xprp1 pnr clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends precharge at the CLK rise, drives three inverters
xprp2 pnr idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel pull-up
xprn1 pnr clkb prm vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=4.21 $ two in series, twice the single NMOS
xprn2 prm idle vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.21 as=0.58 pd=4.21 ps=4.58 $ two in series

* PRECHARGE DRIVER
xpr1p pr1 pnr vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of three to the final stage
xpr1n pr1 pnr vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends precharge, as strong as the pull-up
xpr2p pre_n pr1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 48 precharge gates and 60 um of wire, about 65 fF
xpr2n pre_n pr1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turns precharge on, half the pull-up

* LATCH ENABLE
* le follows CLK rise in three stages so the input latches close inside the hold time.
xlep le pnr vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 21 latches and their wire, about 55 fF
xlen le pnr vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the latches, half the pull-up
xlnp le_n le vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load as le
xlnn le_n le vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pull-up

* WORD-LINE ENABLE
* wlen waits for CLK high and for the precharge gates to be off.
xwep1 wlenb clki vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel pull-up
xwep2 wlenb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel pull-up
xwen1 wlenb clki wem vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1575 pd=3.58 ps=3.21 $ series pair
xwen2 wem pre_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1575 as=0.435 pd=3.21 ps=3.58 $ series pair
xwdp wlen wlenb vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 17 NAND3 inputs and wire, about 60 fF
xwdn wlen wlenb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the pull-up

* WRITE ENABLE
xenp1 wenb wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel pull-up
xenp2 wenb wrl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel pull-up
xenn1 wenb wlen enm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.1575 pd=3.58 ps=3.21 $ series pair
xenn2 enm wrl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.1575 as=0.435 pd=3.21 ps=3.58 $ series pair
xedp wen wenb vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 write-driver enables and wire, about 60 fF
xedn wen wenb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the pull-up

* SENSE ENABLE
* The timer fires on reads only, so SAE is a plain buffer of its output.
xsap saeb tmr vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets only
xsan saeb tmr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fires SAE, fan-out of four to the driver
xsdp sae saeb vdd vdd sky130_fd_pr__pfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 16 sense-amplifier clocks and wire, about 110 fF
xsdn sae saeb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ resets the amplifiers, not timed

.ends control
