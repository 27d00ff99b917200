Batram core read, word line to bitline split on the core alone
.include ../cells/sram_core.spice
.include ../cells/sense_amp.spice
.include ../cells/write_driver.spice
.csparam supply={vdd}

* SUPPLIES
* The core has its own source, apart from the bench buffers.
vcore vddc 0 {vdd}
vbench vdd 0 {vdd}
vlow low 0 0

* PRECHARGE
* Three 6 ns cycles. pre_n rises 0.75 ns into each and falls at 3.75 ns, so the
* first read follows the operating point and the others follow 3 ns of
* precharge, less than the macro gives.
vpre pre_src 0 pulse(0 {vdd} 0.75n 100p 100p 2.9n 6n)
xbpre pre_src 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_6

* WORD LINES
* Row 15 is read in the first and third cycles and row 0 in the second, each
* 0.25 ns after pre_n. buf_4 is about as strong as row_decoder_driver.
vwl15 wl15_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 12n)
vwl0 wl0_src 0 pulse(0 {vdd} 7n 100p 100p 2.4n 12n)
xbwl0 wl0_src 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_4
xbwl15 wl15_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_4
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

* CORE
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ pre_n vddc 0 sram_core

* COLUMN LOADS
* Every pair carries its sense amplifier, held in reset, and its disabled
* write driver, as in the macro. The data latch is held transparent so that
* its operating point is defined.
xbsae low 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbwen low 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xble vdd 0 0 vdd vdd le sky130_fd_sc_hd__buf_2
xble_n low 0 0 vdd vdd le_n sky130_fd_sc_hd__buf_2
xbd low 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xsense0 bl0 blb0 sae sa_q_n0 sa_qb_n0 vdd 0 sense_amp
xwrite0 d le le_n wen bl0 blb0 vdd 0 write_driver
xsense1 bl1 blb1 sae sa_q_n1 sa_qb_n1 vdd 0 sense_amp
xwrite1 d le le_n wen bl1 blb1 vdd 0 write_driver
xsense2 bl2 blb2 sae sa_q_n2 sa_qb_n2 vdd 0 sense_amp
xwrite2 d le le_n wen bl2 blb2 vdd 0 write_driver
xsense3 bl3 blb3 sae sa_q_n3 sa_qb_n3 vdd 0 sense_amp
xwrite3 d le le_n wen bl3 blb3 vdd 0 write_driver
xsense4 bl4 blb4 sae sa_q_n4 sa_qb_n4 vdd 0 sense_amp
xwrite4 d le le_n wen bl4 blb4 vdd 0 write_driver
xsense5 bl5 blb5 sae sa_q_n5 sa_qb_n5 vdd 0 sense_amp
xwrite5 d le le_n wen bl5 blb5 vdd 0 write_driver
xsense6 bl6 blb6 sae sa_q_n6 sa_qb_n6 vdd 0 sense_amp
xwrite6 d le le_n wen bl6 blb6 vdd 0 write_driver
xsense7 bl7 blb7 sae sa_q_n7 sa_qb_n7 vdd 0 sense_amp
xwrite7 d le le_n wen bl7 blb7 vdd 0 write_driver
xsense8 bl8 blb8 sae sa_q_n8 sa_qb_n8 vdd 0 sense_amp
xwrite8 d le le_n wen bl8 blb8 vdd 0 write_driver
xsense9 bl9 blb9 sae sa_q_n9 sa_qb_n9 vdd 0 sense_amp
xwrite9 d le le_n wen bl9 blb9 vdd 0 write_driver
xsense10 bl10 blb10 sae sa_q_n10 sa_qb_n10 vdd 0 sense_amp
xwrite10 d le le_n wen bl10 blb10 vdd 0 write_driver
xsense11 bl11 blb11 sae sa_q_n11 sa_qb_n11 vdd 0 sense_amp
xwrite11 d le le_n wen bl11 blb11 vdd 0 write_driver
xsense12 bl12 blb12 sae sa_q_n12 sa_qb_n12 vdd 0 sense_amp
xwrite12 d le le_n wen bl12 blb12 vdd 0 write_driver
xsense13 bl13 blb13 sae sa_q_n13 sa_qb_n13 vdd 0 sense_amp
xwrite13 d le le_n wen bl13 blb13 vdd 0 write_driver
xsense14 bl14 blb14 sae sa_q_n14 sa_qb_n14 vdd 0 sense_amp
xwrite14 d le le_n wen bl14 blb14 vdd 0 write_driver
xsense15 bl15 blb15 sae sa_q_n15 sa_qb_n15 vdd 0 sense_amp
xwrite15 d le le_n wen bl15 blb15 vdd 0 write_driver

* STORED DATA
* Row 0 holds 0 in even columns and 1 in odd ones, row 15 the reverse, so each
* read discharges BL in half the columns and BLB in the rest, and the read
* before it discharged the other line of every pair. Other rows hold 0.
.ic v(xcore.xr0c0.q)=0 v(xcore.xr0c1.q)={vdd} v(xcore.xr0c2.q)=0 v(xcore.xr0c3.q)={vdd} v(xcore.xr0c4.q)=0 v(xcore.xr0c5.q)={vdd} v(xcore.xr0c6.q)=0 v(xcore.xr0c7.q)={vdd} v(xcore.xr0c8.q)=0 v(xcore.xr0c9.q)={vdd} v(xcore.xr0c10.q)=0 v(xcore.xr0c11.q)={vdd} v(xcore.xr0c12.q)=0 v(xcore.xr0c13.q)={vdd} v(xcore.xr0c14.q)=0 v(xcore.xr0c15.q)={vdd}
.ic v(xcore.xr1c0.q)=0 v(xcore.xr1c1.q)=0 v(xcore.xr1c2.q)=0 v(xcore.xr1c3.q)=0 v(xcore.xr1c4.q)=0 v(xcore.xr1c5.q)=0 v(xcore.xr1c6.q)=0 v(xcore.xr1c7.q)=0 v(xcore.xr1c8.q)=0 v(xcore.xr1c9.q)=0 v(xcore.xr1c10.q)=0 v(xcore.xr1c11.q)=0 v(xcore.xr1c12.q)=0 v(xcore.xr1c13.q)=0 v(xcore.xr1c14.q)=0 v(xcore.xr1c15.q)=0
.ic v(xcore.xr2c0.q)=0 v(xcore.xr2c1.q)=0 v(xcore.xr2c2.q)=0 v(xcore.xr2c3.q)=0 v(xcore.xr2c4.q)=0 v(xcore.xr2c5.q)=0 v(xcore.xr2c6.q)=0 v(xcore.xr2c7.q)=0 v(xcore.xr2c8.q)=0 v(xcore.xr2c9.q)=0 v(xcore.xr2c10.q)=0 v(xcore.xr2c11.q)=0 v(xcore.xr2c12.q)=0 v(xcore.xr2c13.q)=0 v(xcore.xr2c14.q)=0 v(xcore.xr2c15.q)=0
.ic v(xcore.xr3c0.q)=0 v(xcore.xr3c1.q)=0 v(xcore.xr3c2.q)=0 v(xcore.xr3c3.q)=0 v(xcore.xr3c4.q)=0 v(xcore.xr3c5.q)=0 v(xcore.xr3c6.q)=0 v(xcore.xr3c7.q)=0 v(xcore.xr3c8.q)=0 v(xcore.xr3c9.q)=0 v(xcore.xr3c10.q)=0 v(xcore.xr3c11.q)=0 v(xcore.xr3c12.q)=0 v(xcore.xr3c13.q)=0 v(xcore.xr3c14.q)=0 v(xcore.xr3c15.q)=0
.ic v(xcore.xr4c0.q)=0 v(xcore.xr4c1.q)=0 v(xcore.xr4c2.q)=0 v(xcore.xr4c3.q)=0 v(xcore.xr4c4.q)=0 v(xcore.xr4c5.q)=0 v(xcore.xr4c6.q)=0 v(xcore.xr4c7.q)=0 v(xcore.xr4c8.q)=0 v(xcore.xr4c9.q)=0 v(xcore.xr4c10.q)=0 v(xcore.xr4c11.q)=0 v(xcore.xr4c12.q)=0 v(xcore.xr4c13.q)=0 v(xcore.xr4c14.q)=0 v(xcore.xr4c15.q)=0
.ic v(xcore.xr5c0.q)=0 v(xcore.xr5c1.q)=0 v(xcore.xr5c2.q)=0 v(xcore.xr5c3.q)=0 v(xcore.xr5c4.q)=0 v(xcore.xr5c5.q)=0 v(xcore.xr5c6.q)=0 v(xcore.xr5c7.q)=0 v(xcore.xr5c8.q)=0 v(xcore.xr5c9.q)=0 v(xcore.xr5c10.q)=0 v(xcore.xr5c11.q)=0 v(xcore.xr5c12.q)=0 v(xcore.xr5c13.q)=0 v(xcore.xr5c14.q)=0 v(xcore.xr5c15.q)=0
.ic v(xcore.xr6c0.q)=0 v(xcore.xr6c1.q)=0 v(xcore.xr6c2.q)=0 v(xcore.xr6c3.q)=0 v(xcore.xr6c4.q)=0 v(xcore.xr6c5.q)=0 v(xcore.xr6c6.q)=0 v(xcore.xr6c7.q)=0 v(xcore.xr6c8.q)=0 v(xcore.xr6c9.q)=0 v(xcore.xr6c10.q)=0 v(xcore.xr6c11.q)=0 v(xcore.xr6c12.q)=0 v(xcore.xr6c13.q)=0 v(xcore.xr6c14.q)=0 v(xcore.xr6c15.q)=0
.ic v(xcore.xr7c0.q)=0 v(xcore.xr7c1.q)=0 v(xcore.xr7c2.q)=0 v(xcore.xr7c3.q)=0 v(xcore.xr7c4.q)=0 v(xcore.xr7c5.q)=0 v(xcore.xr7c6.q)=0 v(xcore.xr7c7.q)=0 v(xcore.xr7c8.q)=0 v(xcore.xr7c9.q)=0 v(xcore.xr7c10.q)=0 v(xcore.xr7c11.q)=0 v(xcore.xr7c12.q)=0 v(xcore.xr7c13.q)=0 v(xcore.xr7c14.q)=0 v(xcore.xr7c15.q)=0
.ic v(xcore.xr8c0.q)=0 v(xcore.xr8c1.q)=0 v(xcore.xr8c2.q)=0 v(xcore.xr8c3.q)=0 v(xcore.xr8c4.q)=0 v(xcore.xr8c5.q)=0 v(xcore.xr8c6.q)=0 v(xcore.xr8c7.q)=0 v(xcore.xr8c8.q)=0 v(xcore.xr8c9.q)=0 v(xcore.xr8c10.q)=0 v(xcore.xr8c11.q)=0 v(xcore.xr8c12.q)=0 v(xcore.xr8c13.q)=0 v(xcore.xr8c14.q)=0 v(xcore.xr8c15.q)=0
.ic v(xcore.xr9c0.q)=0 v(xcore.xr9c1.q)=0 v(xcore.xr9c2.q)=0 v(xcore.xr9c3.q)=0 v(xcore.xr9c4.q)=0 v(xcore.xr9c5.q)=0 v(xcore.xr9c6.q)=0 v(xcore.xr9c7.q)=0 v(xcore.xr9c8.q)=0 v(xcore.xr9c9.q)=0 v(xcore.xr9c10.q)=0 v(xcore.xr9c11.q)=0 v(xcore.xr9c12.q)=0 v(xcore.xr9c13.q)=0 v(xcore.xr9c14.q)=0 v(xcore.xr9c15.q)=0
.ic v(xcore.xr10c0.q)=0 v(xcore.xr10c1.q)=0 v(xcore.xr10c2.q)=0 v(xcore.xr10c3.q)=0 v(xcore.xr10c4.q)=0 v(xcore.xr10c5.q)=0 v(xcore.xr10c6.q)=0 v(xcore.xr10c7.q)=0 v(xcore.xr10c8.q)=0 v(xcore.xr10c9.q)=0 v(xcore.xr10c10.q)=0 v(xcore.xr10c11.q)=0 v(xcore.xr10c12.q)=0 v(xcore.xr10c13.q)=0 v(xcore.xr10c14.q)=0 v(xcore.xr10c15.q)=0
.ic v(xcore.xr11c0.q)=0 v(xcore.xr11c1.q)=0 v(xcore.xr11c2.q)=0 v(xcore.xr11c3.q)=0 v(xcore.xr11c4.q)=0 v(xcore.xr11c5.q)=0 v(xcore.xr11c6.q)=0 v(xcore.xr11c7.q)=0 v(xcore.xr11c8.q)=0 v(xcore.xr11c9.q)=0 v(xcore.xr11c10.q)=0 v(xcore.xr11c11.q)=0 v(xcore.xr11c12.q)=0 v(xcore.xr11c13.q)=0 v(xcore.xr11c14.q)=0 v(xcore.xr11c15.q)=0
.ic v(xcore.xr12c0.q)=0 v(xcore.xr12c1.q)=0 v(xcore.xr12c2.q)=0 v(xcore.xr12c3.q)=0 v(xcore.xr12c4.q)=0 v(xcore.xr12c5.q)=0 v(xcore.xr12c6.q)=0 v(xcore.xr12c7.q)=0 v(xcore.xr12c8.q)=0 v(xcore.xr12c9.q)=0 v(xcore.xr12c10.q)=0 v(xcore.xr12c11.q)=0 v(xcore.xr12c12.q)=0 v(xcore.xr12c13.q)=0 v(xcore.xr12c14.q)=0 v(xcore.xr12c15.q)=0
.ic v(xcore.xr13c0.q)=0 v(xcore.xr13c1.q)=0 v(xcore.xr13c2.q)=0 v(xcore.xr13c3.q)=0 v(xcore.xr13c4.q)=0 v(xcore.xr13c5.q)=0 v(xcore.xr13c6.q)=0 v(xcore.xr13c7.q)=0 v(xcore.xr13c8.q)=0 v(xcore.xr13c9.q)=0 v(xcore.xr13c10.q)=0 v(xcore.xr13c11.q)=0 v(xcore.xr13c12.q)=0 v(xcore.xr13c13.q)=0 v(xcore.xr13c14.q)=0 v(xcore.xr13c15.q)=0
.ic v(xcore.xr14c0.q)=0 v(xcore.xr14c1.q)=0 v(xcore.xr14c2.q)=0 v(xcore.xr14c3.q)=0 v(xcore.xr14c4.q)=0 v(xcore.xr14c5.q)=0 v(xcore.xr14c6.q)=0 v(xcore.xr14c7.q)=0 v(xcore.xr14c8.q)=0 v(xcore.xr14c9.q)=0 v(xcore.xr14c10.q)=0 v(xcore.xr14c11.q)=0 v(xcore.xr14c12.q)=0 v(xcore.xr14c13.q)=0 v(xcore.xr14c14.q)=0 v(xcore.xr14c15.q)=0
.ic v(xcore.xr15c0.q)={vdd} v(xcore.xr15c1.q)=0 v(xcore.xr15c2.q)={vdd} v(xcore.xr15c3.q)=0 v(xcore.xr15c4.q)={vdd} v(xcore.xr15c5.q)=0 v(xcore.xr15c6.q)={vdd} v(xcore.xr15c7.q)=0 v(xcore.xr15c8.q)={vdd} v(xcore.xr15c9.q)=0 v(xcore.xr15c10.q)={vdd} v(xcore.xr15c11.q)=0 v(xcore.xr15c12.q)={vdd} v(xcore.xr15c13.q)=0 v(xcore.xr15c14.q)={vdd} v(xcore.xr15c15.q)=0

.save v(pre_n) v(wl0) v(wl15)
.save v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
.save v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
.save v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7)
.save v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15)

.control
option klu
tran 1p 18n 0 5p
let half = supply / 2
let high = 0.9 * supply
let wrong = 0
let split_row0 = 0
let split_row15 = 0
let early_row0 = 10
let early_row15 = 10
let restore = 0

* READS
* Each column's split is taken in the direction of its stored bit. A column
* that never reaches 100 mV, splits the wrong way first or is not fully split
* by the end of the word line counts as wrong.
let k = 0
while k < 3
  let row = 15 * (1 - k + 2 * floor(k / 2))
  let from = k * 6e-9
  let wl_at = -1
  let wl_off = -1
  let pre_at = -1
  meas tran wl_at when v(wl{$&row})=$&half rise=1 td=$&from
  meas tran wl_off when v(wl{$&row})=$&half fall=1 td=$&from
  meas tran pre_at when v(pre_n)=$&half fall=1 td=$&wl_off
  if wl_at < from
    let wrong = wrong + 1
  end
  if wl_off < wl_at
    let wrong = wrong + 1
  end
  if pre_at < wl_off
    let wrong = wrong + 1
  end
  let probe_at = wl_at + 100e-12
  let slowest = 0
  let early = 10
  let c = 0
  while c < 16
    let parity = c - 2 * floor(c / 2)
    let bl_falls = parity + (1 - row / 15) * (1 - 2 * parity)
    let direction = 2 * bl_falls - 1
    let signed = direction * (v(blb{$&c}) - v(bl{$&c}))
    let size = abs(v(blb{$&c}) - v(bl{$&c}))
    let split_at = -1
    let right = -1
    let late = -1
    meas tran split_at when size=0.1 rise=1 td=$&wl_at
    meas tran right find signed at=$&split_at
    meas tran late find signed at=$&wl_off
    meas tran early_v find signed at=$&probe_at
    if split_at < wl_at
      let wrong = wrong + 1
    end
    if split_at > wl_off
      let wrong = wrong + 1
    end
    if right < 0
      let wrong = wrong + 1
    end
    if late < half
      let wrong = wrong + 1
    end
    if split_at - wl_at > slowest
      let slowest = split_at - wl_at
    end
    if early_v < early
      let early = early_v
    end

    if bl_falls > 0.5
      let low_line = v(bl{$&c})
    else
      let low_line = v(blb{$&c})
    end
    * precharge restore, pre_n at 50% to the discharged line at 90%
    let back_at = -1
    meas tran back_at when low_line=$&high rise=1 td=$&pre_at
    if back_at < pre_at
      let wrong = wrong + 1
    end
    if back_at - pre_at > restore
      let restore = back_at - pre_at
    end
    let c = c + 1
  end

  if row = 0
    let split_row0 = slowest
    let early_row0 = early
  else
    if slowest > split_row15
      let split_row15 = slowest
    end
    if early < early_row15
      let early_row15 = early
    end
  end
  let k = k + 1
end

* FIGURES
if wrong = 0
  let split_ns = split_row0 * 1e9
  if split_row15 > split_row0
    let split_ns = split_row15 * 1e9
  end
  let split_row0_ns = split_row0 * 1e9
  let split_row15_ns = split_row15 * 1e9
  let split_100ps_row0_mv = early_row0 * 1e3
  let split_100ps_row15_mv = early_row15 * 1e3
  let restore_ns = restore * 1e9
  echo "split_ns = $&split_ns"
  echo "split_row0_ns = $&split_row0_ns"
  echo "split_row15_ns = $&split_row15_ns"
  echo "split_100ps_row0_mv = $&split_100ps_row0_mv"
  echo "split_100ps_row15_mv = $&split_100ps_row15_mv"
  echo "restore_ns = $&restore_ns"
else
  echo "core_read: $&wrong wrong column reads, no figures"
end
.endc
.end
