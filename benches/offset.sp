sense amplifier offset search

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd vdd_block 0

* SENSE ENABLE
* csae_others stands for the other 15 amplifiers on the macro's sae net (6.2 fF each).
vsae sae_in vss pulse(0 {vdd} 1n 100p 100p 2n 10n)
xsae_buf sae_in vss vss vdd vdd sae sky130_fd_sc_hd__clkbuf_4
csae_others sae vss 93f

* BITLINES
* Both lines sit around vdd-55mV, the common mode of a read with a 110 mV split.
* Each source hangs from vdd, so its value is the drop below the supply. The
* 100 kOhm source keeps the line nearly floating over the decision, as the cell
* does, so kickback stays on the 30 fF.
vbl  vdd bl_src  dc 0.055
vblb vdd blb_src dc 0.055
rbl  bl_src  bl  100k
rblb blb_src blb 100k
cbl  bl  vss 30f
cblb blb vss 30f

* BLOCK UNDER TEST
xsense bl blb sae sa_q_n sa_qb_n vdd_block vss sense_amp
xlatch sa_q_n sa_qb_n q qb vdd_block vss output_latch

* OUTPUT LOADS
xload_q  q  vss vss vdd vdd q_load  sky130_fd_sc_hd__inv_1
xload_qb qb vss vss vdd vdd qb_load sky130_fd_sc_hd__inv_1
cwire_q  q  vss 5f
cwire_qb qb vss 5f

* The latch starts holding 1 (q high).
.ic v(xlatch.rst_node)=0

.control
save v(sa_q_n) v(sa_qb_n)

* OFFSET SEARCH
* Bisect v(bl)-v(blb) over +-80 mV. Both ends are tried first and must give
* opposite reads. The read is taken from the two outputs 0.5 ns after sae.
let low = -0.08
let high = 0.08
let step = 0
let valid = 1
while step < 14
  if step = 0
    let diff = low
  else
    if step = 1
      let diff = high
    else
      let diff = (low + high) / 2
    end
  end
  let level_bl = 0.055 - diff / 2
  let level_blb = 0.055 + diff / 2
  alter vbl dc = $&level_bl
  alter vblb dc = $&level_blb
  tran 2p 1.9n
  let out_q = -10
  let out_qb = -10
  meas tran out_q find v(sa_q_n) at=1.85n
  meas tran out_qb find v(sa_qb_n) at=1.85n
  if out_q < -1
    let valid = 0
  end
  if out_qb < -1
    let valid = 0
  end
  if out_q < out_qb
    set read_one = 1
  else
    set read_one = 0
  end
  setplot const
  destroy all
  if step = 0
    if $read_one = 1
      let valid = 0
    end
  else
    if step = 1
      if $read_one = 0
        let valid = 0
      end
    else
      if $read_one = 1
        let high = diff
      else
        let low = diff
      end
    end
  end
  let step = step + 1
end
let offset = 1000 * (low + high) / 2
if valid
  echo "offset_mv = $&offset"
else
  echo "offset search failed or left +-80 mV"
end

* READ OF 0 WITH A 110 MV SPLIT
* bl is 110 mV below blb, so Q falls from the held 1. The energy covers the
* decision and the reset after sae falls.
save v(vdd) v(sae) v(q) v(qb) i(vmeter)
alter vbl dc = 0.11
alter vblb dc = 0
tran 2p 4.5n
let supply = v(vdd)[0]
let half = supply / 2
let t_sae = -1
let t_decide = -1
let t_q = -1
let t_qb = -1
meas tran t_sae when v(sae)=half rise=1
meas tran t_decide when v(sa_qb_n)=half fall=1
meas tran t_q when v(q)=half fall=1
meas tran t_qb when v(qb)=half rise=1
meas tran charge integ i(vmeter) from=0.9n to=4.5n
if t_sae > 0 and t_decide > 0 and t_q > 0 and t_qb > 0
  let sense_ns = (t_decide - t_sae) * 1e9
  let latch_ns = (max(t_q, t_qb) - t_decide) * 1e9
  let energy_fj = charge * supply * 1e15
  echo "sense_ns = $&sense_ns"
  echo "latch_ns = $&latch_ns"
  echo "energy_fj = $&energy_fj"
else
  echo "read of 0 did not complete"
end
.endc

.end
