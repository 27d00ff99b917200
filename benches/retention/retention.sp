Batram data retention with VDD lowered to 1.0 V and CLK held low
.include ../../cells/batram.spice
.include retention_schedule.inc
.include ../array_start.inc
.csparam supply={vdd}

* SUPPLIES
* Macro and bench cells share the dip, so no input rises above the macro's rail.
vmacro vddm 0 pwl(0 {vdd} {t_down} {vdd} {t_low} {vdd_hold} {t_up} {vdd_hold} {t_high} {vdd})
vbench vdd 0 pwl(0 {vdd} {t_down} {vdd} {t_low} {vdd_hold} {t_up} {vdd_hold} {t_high} {vdd})

* INPUTS AND CLOCK
* Every input is low through the dip, so the bridge level can stay at the write level.
astim [clk_d write_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] stimulus
.model stimulus d_source(input_file="$ROOT/benches/retention/retention.vec")
abridge [clk_d write_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [clk_s write_s a3_s a2_s a1_s a0_s d15_s d14_s d13_s d12_s d11_s d10_s d9_s d8_s
+ d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s] ramp
.model ramp dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

xclkbuf clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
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

* OUTPUT LATCH START
.ic v(xdut.xout0.set_node)=0 v(xdut.xout1.set_node)=0 v(xdut.xout2.set_node)=0 v(xdut.xout3.set_node)=0
.ic v(xdut.xout4.set_node)=0 v(xdut.xout5.set_node)=0 v(xdut.xout6.set_node)=0 v(xdut.xout7.set_node)=0
.ic v(xdut.xout8.set_node)=0 v(xdut.xout9.set_node)=0 v(xdut.xout10.set_node)=0 v(xdut.xout11.set_node)=0
.ic v(xdut.xout12.set_node)=0 v(xdut.xout13.set_node)=0 v(xdut.xout14.set_node)=0 v(xdut.xout15.set_node)=0

.save v(clk) v(vddm) v(xdut.wl_far)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)

.control
option klu
tran 50p $&stop_time 0 0.5n
let high = 0.9 * supply
let low = 0.1 * supply

* DIP
meas tran hold_vdd max v(vddm) from=$&hold_from to=$&hold_to
meas tran hold_wl max v(xdut.wl_far) from=$&hold_from to=$&hold_to

* READBACK
* Each read is checked just before the next CLK rise, as in the read bench.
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
echo "retention_errors = $&wrong"
.endc

.end
