CLK pin to the far-end word line, with the loads of the macro
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK AND INPUTS
* CLK rises at 2 ns. Address 15, a read, data 0.
vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vhigh high_src 0 {vdd}
vlow low_src 0 0
@INPUTS@

* MACRO WITHOUT ITS OUTPUT LATCHES
@MACRO@

* ARRAY START
@START@

.control
* The run starts from the .ic values without an operating point (uic),
* because the operating point of the whole macro takes minutes at ff_cold.
* CLK stays low for 2 ns, so precharge and the open latches settle first.
set num_threads=1
option klu
save v(clk) v(wl_far)
tran 5p 4n 0 20p uic
let half = supply / 2
let clk_at = -1
let wl_at = -1
meas tran clk_at when v(clk)=$&half rise=1
meas tran wl_at when v(wl_far)=$&half rise=1 td=$&clk_at
if clk_at > 0 and wl_at > clk_at
  let clk_to_wl_ns = (wl_at - clk_at) * 1e9
  echo "clk_to_wl_ns = $&clk_to_wl_ns"
else
  echo "clock_to_word_line: the far-end word line did not rise"
end
.endc
.end
