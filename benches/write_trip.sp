Write trip voltage on BL of sram_cell storing 1

.include ../cells/sram_cell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vblb blb 0 {vdd}

* WORD LINE
vwl wlin 0 pwl(0 0 1n 0 1.1n {vdd})
xwl wlin vss vss vdd vdd wl sky130_fd_sc_hd__buf_2

* BITLINE
* BL follows a 400 ns ramp through a write-driver NMOS, so the cell fights a real source
* resistance as in a write. The ramp is slow because BL runs on past the static trip while
* the cell regenerates, and a fast ramp or a gate-driven driver reads the trip tens of mV low.
vramp ramp 0 pwl(0 {vdd} 2n {vdd} 402n 0)
xdriver bl vdd ramp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cbl bl vss 30f

* CELL
xcell bl blb wl vdd vss sram_cell
.ic v(bl)={vdd} v(xcell.q)={vdd} v(xcell.qb)=0

.control
save bl xcell.q xcell.qb
tran 20p 404n
set wr_singlescale
set wr_vecnames
wrdata trip.dat bl xcell.q xcell.qb
.endc

.end
