Sense amplifier offset search, one view and one held output
.include @HEADER@
.include @NETLIST@
.include @SCHEMATIC@
.include kit_cells.spice

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd vdd_block 0

* SENSE ENABLE
* As benches/offset.sp: a clkbuf_4 with 93 fF for the other 15 amplifiers.
vsae sae_in vss pulse(0 {vdd} 1n 100p 100p 2n 10n)
xsae_buf sae_in vss vss vdd vdd sae sky130_fd_sc_hd__clkbuf_4
csae_others sae vss 93f

* BITLINES
* Both lines sit around vdd-55mV, each through 100 kOhm onto 30 fF.
vbl  vdd bl_src  dc 0.055
vblb vdd blb_src dc 0.055
rbl  bl_src  bl  100k
rblb blb_src blb 100k
cbl  bl  vss 30f
cblb blb vss 30f

* BLOCK UNDER TEST
xsense bl blb sae sa_q_n sa_qb_n vdd_block vss @AMPLIFIER@
xlatch sa_q_n sa_qb_n q qb vdd_block vss output_latch

* OUTPUT LOADS
xload_q  q  vss vss vdd vdd q_load  sky130_fd_sc_hd__inv_1
xload_qb qb vss vss vdd vdd qb_load sky130_fd_sc_hd__inv_1
cwire_q  q  vss 5f
cwire_qb qb vss 5f

* HELD OUTPUT
@START@

.control
set num_threads=1
save v(sa_q_n) v(sa_qb_n)

* OFFSET SEARCH
* Bisection of v(bl)-v(blb) over +-80 mV, as in benches/offset.sp. Both ends
* are tried first and must give opposite reads.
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
.endc

.end
