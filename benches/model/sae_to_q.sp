SAE to Q and QB, sense amplifiers and output latches at the predicted split
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* SENSE ENABLE
* SAE comes from the macro's own control and sense timer, so a slow SAE
* driver reaches the amplifiers here as it does in the macro. CLK rises at
* 0.5 ns and the far-end word line at 1.1 ns, both through kit buffers. The
* control's latch, precharge and write-enable outputs go to nets of their
* own, so the column circuits below keep the levels of a read at SAE.
vclk clk_src 0 pulse(0 {vdd} 0.45n 100p 100p 4.9n 10n)
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vwlfar wl_far_src 0 pulse(0 {vdd} 1.05n 100p 100p 4.9n 10n)
xwlfarbuf wl_far_src vss vss vdd vdd wl_far sky130_fd_sc_hd__clkbuf_4

* PRECHARGE OFF, WORD LINES LOW
* The bitlines float from their start values, as they do at SAE.
xprebuf high_src vss vss vdd vdd pre_n sky130_fd_sc_hd__clkbuf_16
vhigh high_src 0 {vdd}
vlow low_src 0 0
@INPUTS@

* CORE AND COLUMNS
@MACRO@

* OUTPUT LOADS
@LOADS@

* START
* Each pair starts @SPLIT@ V apart, and every output latch holds the
* complement of what its column reads.
@START@

.control
set num_threads=1
option klu
save v(sae) @SAVES@
tran 2p 5n 0 10p
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let sae_at = -1
let sae_low = -1
let sae_high = -1
meas tran sae_at when v(sae)=$&half rise=1
meas tran sae_low when v(sae)=$&low rise=1
meas tran sae_high when v(sae)=$&high rise=1
let last = -1
let wrong = 0
@MEASURES@
if sae_at > 0 and last > sae_at and wrong = 0 and sae_high > sae_low
  let sae_to_q_ns = (last - sae_at) * 1e9
  let sae_feed_rise_ps = (sae_high - sae_low) * 1e12
  echo "sae_to_q_ns = $&sae_to_q_ns"
  echo "sae_feed_rise_ps = $&sae_feed_rise_ps"
else
  echo "sae_to_q: not every Q and QB crossed"
end
.endc
.end
