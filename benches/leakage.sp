Batram array leakage, core idle with precharge on
.include ../cells/sram_core.spice
.include core_start.inc

* SUPPLIES
* The core has its own source, so the buffers stay out of array_ua.
vcore vddc 0 {vdd}
vbench vdd 0 {vdd}

* IDLE INPUTS
* CLK held low: every word line low and the precharge gates on, each from a kit buffer.
vlow low 0 0
xbwl0 low 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbwl1 low 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xbwl2 low 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2
xbwl3 low 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_2
xbwl4 low 0 0 vdd vdd wl4 sky130_fd_sc_hd__buf_2
xbwl5 low 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_2
xbwl6 low 0 0 vdd vdd wl6 sky130_fd_sc_hd__buf_2
xbwl7 low 0 0 vdd vdd wl7 sky130_fd_sc_hd__buf_2
xbwl8 low 0 0 vdd vdd wl8 sky130_fd_sc_hd__buf_2
xbwl9 low 0 0 vdd vdd wl9 sky130_fd_sc_hd__buf_2
xbwl10 low 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
xbwl11 low 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
xbwl12 low 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
xbwl13 low 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
xbwl14 low 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
xbwl15 low 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2
xbpre low 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2

xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 
+ pre_n vddc 0 sram_core

.save i(vcore)

.control
option klu
tran 50p 40n 0 0.5n
meas tran charge integ i(vcore) from=20n to=40n
let array_ua = -charge / 20e-9 * 1e6
echo "array_ua = $&array_ua"
.endc
.end
