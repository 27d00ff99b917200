Bitline slew of one extracted column, worst row read
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* PRECHARGE AND WORD-LINE ENABLE
* Precharge ends at 1 ns and the decoder's word-line enable rises at 1.3 ns.
vpre pre_src 0 pulse(0 {vdd} 0.95n 100p 100p 4.9n 10n)
xprebuf pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__clkbuf_16
vwlen wlen_src 0 pulse(0 {vdd} 1.25n 100p 100p 4.9n 10n)
xwlenbuf wlen_src vss vss vdd vdd wlen_feed sky130_fd_sc_hd__clkbuf_4

* COLUMN CIRCUITS AND ADDRESS
* Write driver off with its latch closed, sense amplifier in reset, address 15.
vhigh high_src 0 {vdd}
vlow low_src 0 0
@INPUTS@

* EXTRACTED CORE, DECODER AND ONE COLUMN
@MACRO@

* ARRAY START
@START@

.control
* The full split is read near the end of the run, after the low bitline has
* reached ground at every corner. Two reads 0.25 ns apart must agree.
set num_threads=1
option klu
save v(@WORD_LINE@) v(@FALLING@) v(@HOLDING@)
tran 2p 3.5n 0 10p
let split = v(@HOLDING@) - v(@FALLING@)
let half = supply / 2
let from = @FROM@ * supply
let to = @TO@ * supply
let full_late = -1
let full_early = -1
let word_at = -1
let from_at = -1
let to_at = -1
let deep_at = -1
meas tran full_early find split at=3.2n
meas tran full_late find split at=3.45n
let deep = @DEEP@ * full_late
meas tran word_at when v(@WORD_LINE@)=$&half rise=1
meas tran from_at when split=$&from rise=1
meas tran to_at when split=$&to rise=1
meas tran deep_at when split=$&deep rise=1
if word_at > 0 and from_at > word_at and to_at > from_at and deep_at > to_at and abs(full_late - full_early) < 0.005 * supply
  let slope = (to - from) / (to_at - from_at)
  let bitline_slew_mv_per_ns = slope * 1e3 / 1e9
  let bitline_onset_ns = (from_at - from / slope - word_at) * 1e9
  let bitline_deep_mv = deep * 1e3
  let bitline_deep_ns = (deep_at - word_at) * 1e9
  let bitline_full_mv = full_late * 1e3
  echo "bitline_slew_mv_per_ns = $&bitline_slew_mv_per_ns"
  echo "bitline_onset_ns = $&bitline_onset_ns"
  echo "bitline_deep_mv = $&bitline_deep_mv"
  echo "bitline_deep_ns = $&bitline_deep_ns"
  echo "bitline_full_mv = $&bitline_full_mv"
else
  echo "bitline_slew: the split did not pass @FROM@ and @TO@ of VDD and @DEEP@ of its full split after the word line, and settle"
end
.endc
.end
