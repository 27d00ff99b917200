.subckt row_decoder a0 a1 a2 a3 le le_n wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl_far vdd vss

* ADDRESS LATCHES
xlat0 a0 le le_n at0 ac0 vdd vss row_decoder_latch
xlat1 a1 le le_n at1 ac1 vdd vss row_decoder_latch
xlat2 a2 le le_n at2 ac2 vdd vss row_decoder_latch
xlat3 a3 le le_n at3 ac3 vdd vss row_decoder_latch

* PREDECODERS
xpl0 ac1 ac0 lo0 vdd vss row_decoder_predecode
xpl1 ac1 at0 lo1 vdd vss row_decoder_predecode
xpl2 at1 ac0 lo2 vdd vss row_decoder_predecode
xpl3 at1 at0 lo3 vdd vss row_decoder_predecode
xph0 ac3 ac2 hi0 vdd vss row_decoder_predecode
xph1 ac3 at2 hi1 vdd vss row_decoder_predecode
xph2 at3 ac2 hi2 vdd vss row_decoder_predecode
xph3 at3 at2 hi3 vdd vss row_decoder_predecode

* PREDECODER WIRE (estimated)
* Each line runs up the decoder past four NAND3 inputs, about 26 um at 0.2 fF/um.
clo0 lo0 vss 5.2f
clo1 lo1 vss 5.2f
clo2 lo2 vss 5.2f
clo3 lo3 vss 5.2f
chi0 hi0 vss 5.2f
chi1 hi1 vss 5.2f
chi2 hi2 vss 5.2f
chi3 hi3 vss 5.2f

* WORD-LINE DRIVERS
xrow0 hi0 lo0 wlen wl0 vdd vss row_decoder_driver
xrow1 hi0 lo1 wlen wl1 vdd vss row_decoder_driver
xrow2 hi0 lo2 wlen wl2 vdd vss row_decoder_driver
xrow3 hi0 lo3 wlen wl3 vdd vss row_decoder_driver
xrow4 hi1 lo0 wlen wl4 vdd vss row_decoder_driver
xrow5 hi1 lo1 wlen wl5 vdd vss row_decoder_driver
xrow6 hi1 lo2 wlen wl6 vdd vss row_decoder_driver
xrow7 hi1 lo3 wlen wl7 vdd vss row_decoder_driver
xrow8 hi2 lo0 wlen wl8 vdd vss row_decoder_driver
xrow9 hi2 lo1 wlen wl9 vdd vss row_decoder_driver
xrow10 hi2 lo2 wlen wl10 vdd vss row_decoder_driver
xrow11 hi2 lo3 wlen wl11 vdd vss row_decoder_driver
xrow12 hi3 lo0 wlen wl12 vdd vss row_decoder_driver
xrow13 hi3 lo1 wlen wl13 vdd vss row_decoder_driver
xrow14 hi3 lo2 wlen wl14 vdd vss row_decoder_driver
xrow15 hi3 lo3 wlen wl15 vdd vss row_decoder_driver

* DUMMY ROW
* Always selected, so its far end rises and falls with every word line. The
* control block waits for it before precharge, and the sense timer starts from it.
xrowd vdd vdd wlen wl_far vdd vss row_decoder_driver

* Each cell puts two access gates on its word line, one beside a high and one
* beside a low storage node, so the dummy carries 16 of each. The grounded
* ones have a full channel under the gate, a little heavier than a real
* access device in saturation, so the dummy falls no sooner than wl15.
xdum0 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum1 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum2 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum3 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum4 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum5 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum6 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum7 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum8 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum9 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum10 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum11 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum12 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum13 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum14 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum15 vdd wl_far vdd vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a high storage node
xdum16 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum17 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum18 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum19 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum20 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum21 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum22 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum23 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum24 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum25 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum26 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum27 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum28 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum29 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum30 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
xdum31 vss wl_far vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ access device beside a low storage node
* wire of the dummy line, as extracted on a word line of the drawn core
cwire wl_far vss 31.6f
.ends row_decoder

.subckt row_decoder_latch d le le_n q qb vdd vss

* Transparent while le is high. qb and q are buffered copies for the predecoders.
xip1 sp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.89 ps=2.26 $ input stage, speed from pin to store
xip2 x le_n sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.89 $ clocked pull-up
xin2 x le sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ clocked pull-down
xin1 sn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ input stage
xfp1 fp y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ keeper, minimum
xfp2 x le fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ keeper clock, off while transparent
xfn2 x le_n fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=1.05 $ keeper clock
xfn1 fn y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=1.05 ps=1.42 $ keeper, minimum
xyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ store, drives the keeper and one inverter
xyn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pull-up
xqp q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four predecoder gates and wire
xqn q x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up
xqbp qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four predecoder gates and wire
xqbn qb y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up
.ends row_decoder_latch

.subckt row_decoder_predecode a b out vdd vss
xp1 outb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xp2 outb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xn1 outb a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.89 $ series pair, twice the single NMOS
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.89 ps=2.26 $ series pair
xop out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four NAND3 inputs and 26 um of wire, about 18 fF
xon out outb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pull-up
.ends row_decoder_predecode

.subckt row_decoder_driver hi lo wlen wl vdd vss
* wlen arrives last, so it sits on the NMOS nearest the output
xp1 wlb hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up into the driver input
xp2 wlb lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xp3 wlb wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xn3 wlb wlen m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=2.73 $ three in series, three times the single NMOS
xn2 m2 lo m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.1323 pd=2.73 ps=2.73 $ three in series
xn1 m1 hi vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=2.73 ps=3.1 $ three in series
xdp wl wlb vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ rises 32 access gates and 32 fF of extracted wire, about 60 fF
xdn wl wlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the falling edge is not timed
.ends row_decoder_driver
