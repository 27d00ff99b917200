Read static noise margin of two sram_half in open loop

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbla bla 0 {vdd}
vblb blb 0 {vdd}

* WORD LINE
vwl wlin 0 dc {vdd}
xwl wlin vss vss vdd vdd wl sky130_fd_sc_hd__buf_2

* HALVES, LOOP OPEN
vin in 0 0
xa bla wl outa in vdd vss sram_half
xb blb wl outb in vdd vss sram_half

.dc vin 0 {vdd} 2m

.control
save in outa outb vbla#branch
run
let last = length(in) - 1
let iread = -1e6 * vbla#branch[last]
echo "read_ua = $&iread"
set wr_singlescale
set wr_vecnames
wrdata snm.dat outa outb
.endc

.end
