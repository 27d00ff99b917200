Batram march self-test, BIST logic in d_cosim around the macro
.include ../cells/batram.spice
.include array_start.inc
.csparam supply={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* 100 MHz, low first, 50% crossings at 5 ns and every 10 ns after.
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* RESET
* Released in the middle of the first high phase, so the first operation
* goes out at the 10 ns fall and the last compare is at the 655 ns rise.
vrst rst_src 0 pwl(0 0 7.45n 0 7.55n {vdd})

* BIST
abist [clk_d rst_d
+ qh15 qh14 qh13 qh12 qh11 qh10 qh9 qh8 qh7 qh6 qh5 qh4 qh3 qh2 qh1 qh0
+ ql15 ql14 ql13 ql12 ql11 ql10 ql9 ql8 ql7 ql6 ql5 ql4 ql3 ql2 ql1 ql0
+ qbh15 qbh14 qbh13 qbh12 qbh11 qbh10 qbh9 qbh8 qbh7 qbh6 qbh5 qbh4 qbh3 qbh2 qbh1 qbh0
+ qbl15 qbl14 qbl13 qbl12 qbl11 qbl10 qbl9 qbl8 qbl7 qbl6 qbl5 qbl4 qbl3 qbl2 qbl1 qbl0]
+ [done_d write_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ errors9_d errors8_d errors7_d errors6_d errors5_d errors4_d errors3_d errors2_d errors1_d errors0_d]
+ bist
.model bist d_cosim(simulation="$ROOT/build/rtl/bist_cosim.so" delay=10p)

* CLOCK AND RESET INTO THE BIST
* The BIST takes CLK from the macro pin, after the kit buffer.
actl [clk rst_src] [clk_d rst_d] level_mid
.model level_mid adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* OUTPUT SAMPLING
* Each Q and QB goes through two bridges with a single threshold each, at 90%
* and at 10% of VDD. A bridge with a band between in_low and in_high would
* pass UNKNOWN, which the Verilator shim ignores, and a stalled output would
* keep its last good value.
aqh [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [qh15 qh14 qh13 qh12 qh11 qh10 qh9 qh8 qh7 qh6 qh5 qh4 qh3 qh2 qh1 qh0] level_high
aql [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [ql15 ql14 ql13 ql12 ql11 ql10 ql9 ql8 ql7 ql6 ql5 ql4 ql3 ql2 ql1 ql0] level_low
aqbh [qb15 qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0]
+ [qbh15 qbh14 qbh13 qbh12 qbh11 qbh10 qbh9 qbh8 qbh7 qbh6 qbh5 qbh4 qbh3 qbh2 qbh1 qbh0] level_high
aqbl [qb15 qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0]
+ [qbl15 qbl14 qbl13 qbl12 qbl11 qbl10 qbl9 qbl8 qbl7 qbl6 qbl5 qbl4 qbl3 qbl2 qbl1 qbl0] level_low
.model level_high adc_bridge(in_low={0.9*vdd} in_high={0.9*vdd} rise_delay=10p fall_delay=10p)
.model level_low adc_bridge(in_low={0.1*vdd} in_high={0.1*vdd} rise_delay=10p fall_delay=10p)

* MACRO INPUTS
adrive [write_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [write_s a3_s a2_s a1_s a0_s
+ d15_s d14_s d13_s d12_s d11_s d10_s d9_s d8_s d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s] ramp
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
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vdd 0 batram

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

* RESULT
* done and the error count come back as analog levels, read once at the end.
aresult [done_d errors9_d errors8_d errors7_d errors6_d errors5_d errors4_d errors3_d
+ errors2_d errors1_d errors0_d]
+ [done errors9 errors8 errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0] ramp

.control
save done errors0 errors1 errors2 errors3 errors4 errors5 errors6 errors7 errors8 errors9
option klu
tran 100p 670n 0 0.5n
let last = length(done) - 1
let half = supply / 2

* The count is printed only once the BIST reports done.
if done[last] gt half
  let count = (errors0[last] gt half) + 2 * (errors1[last] gt half) + 4 * (errors2[last] gt half)
  let count = count + 8 * (errors3[last] gt half) + 16 * (errors4[last] gt half)
  let count = count + 32 * (errors5[last] gt half) + 64 * (errors6[last] gt half)
  let count = count + 128 * (errors7[last] gt half) + 256 * (errors8[last] gt half)
  let count = count + 512 * (errors9[last] gt half)
  echo "bit_errors = $&count"
end
.endc
.end
