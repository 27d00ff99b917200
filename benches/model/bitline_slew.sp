Bitline slew of one extracted column, worst row read
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* PRECHARGE AND WORD LINE
* Precharge ends at 1 ns and the word line of the read row rises at 1.3 ns.
vpre pre_src 0 pulse(0 {vdd} 0.95n 100p 100p 4.9n 10n)
xprebuf pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__clkbuf_16
vword word_src 0 pulse(0 {vdd} 1.25n 100p 100p 4.9n 10n)
xwordbuf word_src vss vss vdd vdd @WORD_LINE@ sky130_fd_sc_hd__clkbuf_8

* COLUMN CIRCUITS
* Write driver off with its latch closed, sense amplifier in reset.
vhigh high_src 0 {vdd}
vlow low_src 0 0
@INPUTS@

* EXTRACTED CORE AND ONE COLUMN
@MACRO@

* ARRAY START
@START@

.control
set num_threads=1
option klu
save v(@WORD_LINE@) v(@FALLING@) v(@HOLDING@)
tran 2p 2.5n 0 10p
let split = v(@HOLDING@) - v(@FALLING@)
let from = @FROM@ * supply
let to = @TO@ * supply
let from_at = -1
let to_at = -1
meas tran from_at when split=$&from rise=1
meas tran to_at when split=$&to rise=1
if from_at > 0 and to_at > from_at
  let bitline_slew_mv_per_ns = (to - from) / (to_at - from_at) * 1e3 / 1e9
  echo "bitline_slew_mv_per_ns = $&bitline_slew_mv_per_ns"
else
  echo "bitline_slew: the split did not pass @FROM@ and @TO@ of VDD"
end
.endc
.end
