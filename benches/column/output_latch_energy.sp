Output latch, energy a read
.csparam supply={vdd}

* SUPPLIES
* The latch has its own meter, so the loads' inverters and the input drivers
* stay out of its charge.
vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd vdd_latch 0

* AMPLIFIER OUTPUTS
* Driven as in output_latch_delay.sp. Reset clears the latch, then set moves
* both outputs and a second reset moves them back. A third reset finds the
* latch already reset, as a read that repeats the held bit. A 0 V source in
* each input carries the charge that the amplifier's reset puts on the latch.
vset set_src 0 pwl(0 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0)
vreset reset_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0 18n 0 18.1n {vdd} 21n {vdd} 21.1n 0)
xset set_src vss vss vdd vdd set_drive sky130_fd_sc_hd__inv_1
xreset reset_src vss vss vdd vdd reset_drive sky130_fd_sc_hd__inv_1
camp_set set_drive vss 30f
camp_reset reset_drive vss 30f
vin_set set_drive set_n 0
vin_reset reset_drive reset_n 0

* BLOCK UNDER TEST
xlatch set_n reset_n q qb vdd_latch vss output_latch

* OUTPUT LOADS
xload_q  q  vss vss vdd vdd q_load  sky130_fd_sc_hd__inv_1
xload_qb qb vss vss vdd vdd qb_load sky130_fd_sc_hd__inv_1
cwire_q  q  vss 5f
cwire_qb qb vss 5f

.control
save v(q) v(qb) i(vmeter) i(vin_set) i(vin_reset)
tran 2p 24n

* A read runs from the input's fall to 2.7 ns after its rise, the input
* charge over the rise alone.
let toggle_charge = -1
let hold_charge = -1
let toggle_input = -1
let hold_input = -1
meas tran toggle_charge integ i(vmeter) from=5.5n to=11.8n
meas tran hold_charge integ i(vmeter) from=17.5n to=23.8n
meas tran toggle_input integ i(vin_set) from=8.5n to=11.8n
meas tran hold_input integ i(vin_reset) from=20.5n to=23.8n
meas tran q_set find v(q) at=11n
meas tran q_held find v(q) at=23n
if q_set > 0.9 * supply and q_held < 0.1 * supply and toggle_charge > 0 and toggle_input > 0 and hold_input > 0
  let toggle_fj = toggle_charge * supply * 1e15
  let toggle_input_fj = toggle_input * supply * 1e15
  let hold_fj = hold_charge * supply * 1e15
  let hold_input_fj = hold_input * supply * 1e15
  let toggle_total_fj = toggle_fj + toggle_input_fj
  let hold_total_fj = hold_fj + hold_input_fj
  echo "toggle_fj = $&toggle_fj"
  echo "toggle_input_fj = $&toggle_input_fj"
  echo "toggle_total_fj = $&toggle_total_fj"
  echo "hold_fj = $&hold_fj"
  echo "hold_input_fj = $&hold_input_fj"
  echo "hold_total_fj = $&hold_total_fj"
else
  echo "output_latch_energy: the latch did not follow set and reset, no figures"
end
.endc
.end
