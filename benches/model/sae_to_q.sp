SAE to Q and QB, sense amplifiers and output latches at the predicted split
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* SENSE ENABLE
* SAE starts to rise at 0.45 ns as a ramp whose 10% to 90% time is the one
* that the word-line-to-SAE run measured on the macro's own SAE driver, so a
* slow SAE edge reaches the amplifiers here too.
vsae sae 0 pulse(0 {vdd} 0.45n @SAE_RAMP@ 100p 4.9n 10n)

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
tran 2p 4n 0 10p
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
