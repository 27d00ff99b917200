Batram read access, bitline split and read energy
.include ../cells/batram.spice
.include read_schedule.inc
.include array_start.inc
.csparam supply={vdd}

* SUPPLIES
* The macro has its own source so that energy_pj leaves out the bench cells.
vmacro vddm 0 {vdd}
vbench vdd 0 {vdd}

* CLOCK
* 100 MHz, low first. Rises at 5 ns and every 10 ns after.
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* INPUTS
* d_source plays read.vec; the bridge gives 100 ps edges into the kit buffers.
astim [write_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/read.vec")
abridge [write_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [write_s a3_s a2_s a1_s a0_s d15_s d14_s d13_s d12_s d11_s d10_s d9_s d8_s
+ d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s] ramp
.model ramp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

xbw write_s 0 0 vdd vdd write sky130_fd_sc_hd__buf_2
xba0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 a2_s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a3_s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbd0 d0_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 d2_s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 d3_s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 d4_s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 d5_s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 d6_s 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 d7_s 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbd8 d8_s 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbd9 d9_s 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xbd10 d10_s 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
xbd11 d11_s 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
xbd12 d12_s 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
xbd13 d13_s 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
xbd14 d14_s 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
xbd15 d15_s 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2

* MACRO
xdut clk write a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vddm 0 batram

* OUTPUT LOADS
* One inv_1 and 5 fF of wire on every Q and QB.
xlq0 q0 0 0 vdd vdd lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 0 0 vdd vdd lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 0 0 vdd vdd lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 0 0 vdd vdd lq3 sky130_fd_sc_hd__inv_1
xlq4 q4 0 0 vdd vdd lq4 sky130_fd_sc_hd__inv_1
xlq5 q5 0 0 vdd vdd lq5 sky130_fd_sc_hd__inv_1
xlq6 q6 0 0 vdd vdd lq6 sky130_fd_sc_hd__inv_1
xlq7 q7 0 0 vdd vdd lq7 sky130_fd_sc_hd__inv_1
xlq8 q8 0 0 vdd vdd lq8 sky130_fd_sc_hd__inv_1
xlq9 q9 0 0 vdd vdd lq9 sky130_fd_sc_hd__inv_1
xlq10 q10 0 0 vdd vdd lq10 sky130_fd_sc_hd__inv_1
xlq11 q11 0 0 vdd vdd lq11 sky130_fd_sc_hd__inv_1
xlq12 q12 0 0 vdd vdd lq12 sky130_fd_sc_hd__inv_1
xlq13 q13 0 0 vdd vdd lq13 sky130_fd_sc_hd__inv_1
xlq14 q14 0 0 vdd vdd lq14 sky130_fd_sc_hd__inv_1
xlq15 q15 0 0 vdd vdd lq15 sky130_fd_sc_hd__inv_1
xlqb0 qb0 0 0 vdd vdd lqb0 sky130_fd_sc_hd__inv_1
xlqb1 qb1 0 0 vdd vdd lqb1 sky130_fd_sc_hd__inv_1
xlqb2 qb2 0 0 vdd vdd lqb2 sky130_fd_sc_hd__inv_1
xlqb3 qb3 0 0 vdd vdd lqb3 sky130_fd_sc_hd__inv_1
xlqb4 qb4 0 0 vdd vdd lqb4 sky130_fd_sc_hd__inv_1
xlqb5 qb5 0 0 vdd vdd lqb5 sky130_fd_sc_hd__inv_1
xlqb6 qb6 0 0 vdd vdd lqb6 sky130_fd_sc_hd__inv_1
xlqb7 qb7 0 0 vdd vdd lqb7 sky130_fd_sc_hd__inv_1
xlqb8 qb8 0 0 vdd vdd lqb8 sky130_fd_sc_hd__inv_1
xlqb9 qb9 0 0 vdd vdd lqb9 sky130_fd_sc_hd__inv_1
xlqb10 qb10 0 0 vdd vdd lqb10 sky130_fd_sc_hd__inv_1
xlqb11 qb11 0 0 vdd vdd lqb11 sky130_fd_sc_hd__inv_1
xlqb12 qb12 0 0 vdd vdd lqb12 sky130_fd_sc_hd__inv_1
xlqb13 qb13 0 0 vdd vdd lqb13 sky130_fd_sc_hd__inv_1
xlqb14 qb14 0 0 vdd vdd lqb14 sky130_fd_sc_hd__inv_1
xlqb15 qb15 0 0 vdd vdd lqb15 sky130_fd_sc_hd__inv_1
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
cqb0 qb0 0 5f
cqb1 qb1 0 5f
cqb2 qb2 0 5f
cqb3 qb3 0 5f
cqb4 qb4 0 5f
cqb5 qb5 0 5f
cqb6 qb6 0 5f
cqb7 qb7 0 5f
cqb8 qb8 0 5f
cqb9 qb9 0 5f
cqb10 qb10 0 5f
cqb11 qb11 0 5f
cqb12 qb12 0 5f
cqb13 qb13 0 5f
cqb14 qb14 0 5f
cqb15 qb15 0 5f

* OUTPUT LATCH START
* Q starts at 0 in every column, so the first read moves the columns that read 1.
.ic v(xdut.xout0.set_node)=0 v(xdut.xout1.set_node)=0 v(xdut.xout2.set_node)=0 v(xdut.xout3.set_node)=0
.ic v(xdut.xout4.set_node)=0 v(xdut.xout5.set_node)=0 v(xdut.xout6.set_node)=0 v(xdut.xout7.set_node)=0
.ic v(xdut.xout8.set_node)=0 v(xdut.xout9.set_node)=0 v(xdut.xout10.set_node)=0 v(xdut.xout11.set_node)=0
.ic v(xdut.xout12.set_node)=0 v(xdut.xout13.set_node)=0 v(xdut.xout14.set_node)=0 v(xdut.xout15.set_node)=0

.save v(clk) v(xdut.sae) v(xdut.pre_n) v(xdut.wl15) v(xdut.wl_far) i(vmacro)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
.save v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
.save v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
.save v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)

.control
option klu
tran 20p $&stop_time 0 0.5n

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt v(clk) v(xdut.wl_far) v(xdut.sae) v(xdut.pre_n) v(xdut.bl0) v(xdut.blb0) v(q0) v(qb0)
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* READBACK
* Every read is checked just before the next CLK rise: Q above 90% and QB
* below 10% of VDD for a 1, the reverse for a 0.
let wrong = 0
let k = 0
while k < read_count
  let at = read{$&k}_rise + 9.9e-9
  let word = read{$&k}_word
  let c = 0
  while c < 16
    let bit = floor(word / 2^c) - 2 * floor(word / 2^(c + 1))
    meas tran qv find v(q{$&c}) at=$&at
    meas tran qbv find v(qb{$&c}) at=$&at
    if bit > 0.5
      if qv < high
        let wrong = wrong + 1
      end
      if qbv > low
        let wrong = wrong + 1
      end
    else
      if qv > low
        let wrong = wrong + 1
      end
      if qbv < high
        let wrong = wrong + 1
      end
    end
    let c = c + 1
  end
  let k = k + 1
end
echo "readback_errors = $&wrong"

* TIMED READS
* Access from the CLK pin at 50% to the latest of the 32 Q and QB crossings.
* The split is taken in the direction of the stored bit at each column's SAE crossing.
* Kickback is the largest fall of a column's high bitline from SAE at 10% to
* the CLK fall, and high_bitline_min the lowest level that it reaches there.
* wl_ns, wl15_ns and sae_ns run from the CLK pin to the far-end dummy word
* line, to the far end of wl15 and to SAE, each at 50%.
let access = 0
let split = 10
let energy = 0
let kick = 0
let high_min = 10
let word_line = 0
let real_line = 0
let sense = 0
let k = 0
while k < 2
  let rise = timed{$&k}_rise
  let word = timed{$&k}_word
  let from = rise - 1e-9
  meas tran clk_at when v(clk)=$&half rise=1 td=$&from
  meas tran sae_at when v(xdut.sae)=$&half rise=1 td=$&from
  meas tran sae_start when v(xdut.sae)=$&low rise=1 td=$&from
  meas tran wl_at when v(xdut.wl_far)=$&half rise=1 td=$&from
  meas tran wl15_at when v(xdut.wl15)=$&half rise=1 td=$&from
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&clk_at
  if wl_at - clk_at > word_line
    let word_line = wl_at - clk_at
  end
  if wl15_at - clk_at > real_line
    let real_line = wl15_at - clk_at
  end
  if sae_at - clk_at > sense
    let sense = sae_at - clk_at
  end
  let c = 0
  while c < 16
    let bit = floor(word / 2^c) - 2 * floor(word / 2^(c + 1))
    meas tran q_at when v(q{$&c})=$&half cross=1 td=$&clk_at
    meas tran qb_at when v(qb{$&c})=$&half cross=1 td=$&clk_at
    if q_at - clk_at > access
      let access = q_at - clk_at
    end
    if qb_at - clk_at > access
      let access = qb_at - clk_at
    end
    meas tran bl_v find v(xdut.bl{$&c}) at=$&sae_at
    meas tran blb_v find v(xdut.blb{$&c}) at=$&sae_at
    let column_split = (bl_v - blb_v) * (2 * bit - 1)
    if column_split < split
      let split = column_split
    end
    if bit > 0.5
      meas tran high_top max v(xdut.bl{$&c}) from=$&sae_start to=$&clk_fall
      meas tran high_bottom min v(xdut.bl{$&c}) from=$&sae_start to=$&clk_fall
    else
      meas tran high_top max v(xdut.blb{$&c}) from=$&sae_start to=$&clk_fall
      meas tran high_bottom min v(xdut.blb{$&c}) from=$&sae_start to=$&clk_fall
    end
    if high_top - high_bottom > kick
      let kick = high_top - high_bottom
    end
    if high_bottom < high_min
      let high_min = high_bottom
    end
    let c = c + 1
  end
  let to = clk_at + 10e-9
  meas tran charge integ i(vmacro) from=$&clk_at to=$&to
  let cycle_energy = -charge * supply
  if cycle_energy > energy
    let energy = cycle_energy
  end
  let k = k + 1
end

* PRECHARGE AND WORD-LINE GAP
* The far end of wl15 and the far-end dummy word line, each at 10%, against
* the precharge gates at 90% of VDD (10% of their swing), at both edges of the
* two timed reads, which select row 15. The smaller gap is the figure.
let gap = 1
let k = 0
while k < 2
  let from = timed{$&k}_rise - 1e-9
  meas tran pre_off when v(xdut.pre_n)=$&high rise=1 td=$&from
  foreach line wl_far wl15
    meas tran wl_on when v(xdut.$line)=$&low rise=1 td=$&from
    meas tran wl_off when v(xdut.$line)=$&low fall=1 td=$&wl_on
    meas tran pre_on when v(xdut.pre_n)=$&high fall=1 td=$&wl_on
    let rising_gap = wl_on - pre_off
    let falling_gap = pre_on - wl_off
    if rising_gap < gap
      let gap = rising_gap
    end
    if falling_gap < gap
      let gap = falling_gap
    end
  end
  let k = k + 1
end

if wrong = 0
  let access_ns = access * 1e9
  let split_mv = split * 1e3
  let energy_pj = energy * 1e12
  let gap_ps = gap * 1e12
  echo "access_ns = $&access_ns"
  echo "split_mv = $&split_mv"
  echo "energy_pj = $&energy_pj"
  echo "precharge_gap_ps = $&gap_ps"
  let kickback_mv = kick * 1e3
  let high_bitline_min_mv = high_min * 1e3
  let wl_ns = word_line * 1e9
  let wl15_ns = real_line * 1e9
  let sae_ns = sense * 1e9
  echo "kickback_mv = $&kickback_mv"
  echo "high_bitline_min_mv = $&high_bitline_min_mv"
  echo "wl_ns = $&wl_ns"
  echo "wl15_ns = $&wl15_ns"
  echo "sae_ns = $&sae_ns"
end
.endc
.end
