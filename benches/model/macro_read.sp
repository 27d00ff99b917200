Batram read of the worst row, whole macro
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.include batram_top.spice
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK AND INPUTS
* CLK rises at 2 ns with the read address already latched in precharge.
vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vhigh high_src 0 {vdd}
vlow low_src 0 0
@INPUTS@

* MACRO
xdut clk write a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vdd vss batram

* OUTPUT LOADS
@LOADS@

* START
* The read row holds the word and every other row its complement, and every
* output latch holds the complement, so all 32 outputs move.
@START@

.control
* The run starts from the .ic values without an operating point (uic),
* because the operating point of the whole macro takes minutes at ff_cold.
* CLK stays low for 2 ns, so precharge and the open latches settle first.
set num_threads=1
option klu
save v(clk) v(xdut.wl_far) v(xdut.sae) @SAVES@
tran 5p 6.9n 0 20p uic
let half = supply / 2
let clk_at = -1
let wl_at = -1
let sae_at = -1
meas tran clk_at when v(clk)=$&half rise=1
meas tran wl_at when v(xdut.wl_far)=$&half rise=1 td=$&clk_at
meas tran sae_at when v(xdut.sae)=$&half rise=1 td=$&clk_at
let last = -1
let wrong = 0
let split = 10
@MEASURES@
if clk_at > 0 and wl_at > clk_at and sae_at > wl_at and last > sae_at and wrong = 0
  let transistor_access_ns = (last - clk_at) * 1e9
  let transistor_wl_ns = (wl_at - clk_at) * 1e9
  let transistor_sae_ns = (sae_at - clk_at) * 1e9
  let transistor_split_mv = split * 1e3
  echo "transistor_access_ns = $&transistor_access_ns"
  echo "transistor_wl_ns = $&transistor_wl_ns"
  echo "transistor_sae_ns = $&transistor_sae_ns"
  echo "transistor_split_mv = $&transistor_split_mv"
else
  echo "macro_read: the read did not complete, $&wrong outputs wrong"
end
.endc
.end
