Far-end word line to SAE, with the 16 sense amplifiers on SAE
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK AND INPUTS
* CLK rises at 1 ns and the decoder's word-line enable at 1.5 ns, from a kit
* buffer, so the dummy row gives the timer its own edge.
vclk clk_src 0 pulse(0 {vdd} 0.95n 100p 100p 4.9n 10n)
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vwlen wlen_src 0 pulse(0 {vdd} 1.45n 100p 100p 4.9n 10n)
xwlenbuf wlen_src vss vss vdd vdd wlen_feed sky130_fd_sc_hd__clkbuf_4
vhigh high_src 0 {vdd}
vlow low_src 0 0
@INPUTS@

* CONTROL, TIMER, DECODER AND SENSE AMPLIFIERS
@MACRO@

.control
set num_threads=1
save v(wl_far) v(tmr) v(sae)
tran 2p 6n 0 10p
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let wl_at = -1
let tmr_at = -1
let sae_at = -1
let sae_low = -1
let sae_high = -1
meas tran wl_at when v(wl_far)=$&half rise=1
meas tran tmr_at when v(tmr)=$&half cross=1 td=$&wl_at
meas tran sae_at when v(sae)=$&half rise=1 td=$&wl_at
meas tran sae_low when v(sae)=$&low rise=1 td=$&wl_at
meas tran sae_high when v(sae)=$&high rise=1 td=$&wl_at
if wl_at > 0 and tmr_at > wl_at and sae_at > wl_at and sae_high > sae_low
  let wl_to_sae_ns = (sae_at - wl_at) * 1e9
  let sae_rise_ps = (sae_high - sae_low) * 1e12
  let timer_stage_ns = (tmr_at - wl_at) * 1e9
  echo "wl_to_sae_ns = $&wl_to_sae_ns"
  echo "sae_rise_ps = $&sae_rise_ps"
  echo "timer_stage_ns = $&timer_stage_ns"
else
  echo "word_line_to_sae: the timer output or SAE did not follow the word line"
end
.endc
.end
