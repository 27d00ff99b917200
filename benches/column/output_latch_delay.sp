Output latch, amplifier output to Q and QB
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* AMPLIFIER OUTPUTS
* Both inputs rest high and one falls at a time, as the sense amplifier's
* outputs do. Each comes from an inv_1 loaded by camp. The amplifier's other
* output dips while it decides and slows the latch, which an inverter does
* not do, so camp is more than the amplifier's own node holds. At 45 fF the latch
* time is at least the mean one behind the extracted amplifier in the offset
* bench at every corner; 30 fF covered only the amplifier's schematic.
* Reset first clears the latch, then set and reset each move both outputs.
vset set_src 0 pwl(0 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0)
vreset reset_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0)
xset set_src vss vss vdd vdd set_n sky130_fd_sc_hd__inv_1
xreset reset_src vss vss vdd vdd reset_n sky130_fd_sc_hd__inv_1
camp_set set_n vss 45f
camp_reset reset_n vss 45f

* BLOCK UNDER TEST
xlatch set_n reset_n q qb vdd vss output_latch

* OUTPUT LOADS
xload_q  q  vss vss vdd vdd q_load  sky130_fd_sc_hd__inv_1
xload_qb qb vss vss vdd vdd qb_load sky130_fd_sc_hd__inv_1
cwire_q  q  vss 5f
cwire_qb qb vss 5f

.control
save v(set_n) v(reset_n) v(q) v(qb)
tran 2p 17n
let half = supply / 2
let set_at = -1
let reset_at = -1
let q_up = -1
let qb_down = -1
let q_down = -1
let qb_up = -1
meas tran set_at when v(set_n)=$&half fall=1
meas tran q_up when v(q)=$&half rise=1 td=5n
meas tran qb_down when v(qb)=$&half fall=1 td=5n
meas tran reset_at when v(reset_n)=$&half fall=2
meas tran q_down when v(q)=$&half fall=1 td=11n
meas tran qb_up when v(qb)=$&half rise=1 td=11n
meas tran fall_high when v(set_n)=$&supply*0.9 fall=1
meas tran fall_low when v(set_n)=$&supply*0.1 fall=1
meas tran q_set find v(q) at=10.9n
meas tran q_reset find v(q) at=16.9n
if set_at > 0 and q_up > set_at and qb_down > set_at and reset_at > 0 and q_down > reset_at and qb_up > reset_at and q_set > 0.9 * supply and q_reset < 0.1 * supply
  let set_ns = (max(q_up, qb_down) - set_at) * 1e9
  let reset_ns = (max(q_down, qb_up) - reset_at) * 1e9
  let latch_ns = max(set_ns, reset_ns)
  let input_fall_ps = (fall_low - fall_high) * 1e12
  echo "set_ns = $&set_ns"
  echo "reset_ns = $&reset_ns"
  echo "latch_ns = $&latch_ns"
  echo "input_fall_ps = $&input_fall_ps"
else
  echo "output_latch_delay: the latch did not follow set and reset, no figures"
end
.endc
.end
