Write driver, WEN to the flip of a written cell on a full bitline pair
.include ../../cells/sram_cell.spice
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* CONTROL
* Two 10 ns cycles, CLK low first. While CLK is low the bitlines precharge
* and the data latch is transparent. At the CLK rise, 5 ns into the cycle,
* pre_n rises and le falls. The word line rises 0.3 ns later and WEN 0.5 ns
* later, and both fall 4.9 ns after the CLK rise. The first cycle writes 0
* into a cell holding 1 (BL falls), the second writes 1 back (BLB falls).
vpre pre_src 0 pwl(0 0 5n 0 5.1n {vdd} 10.1n {vdd} 10.2n 0 15n 0 15.1n {vdd} 20.1n {vdd} 20.2n 0)
vle le_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10.1n 0 10.2n {vdd} 15n {vdd} 15.1n 0 20.1n 0 20.2n {vdd})
vd d_src 0 pwl(0 0 11n 0 11.1n {vdd})
vwl wl_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.9n {vdd} 10n 0 15.3n 0 15.4n {vdd} 19.9n {vdd} 20n 0)
vwen wen_src 0 pwl(0 0 5.5n 0 5.6n {vdd} 9.9n {vdd} 10n 0 15.5n 0 15.6n {vdd} 19.9n {vdd} 20n 0)
xpre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4
xle le_src vss vss vdd vdd le sky130_fd_sc_hd__buf_2
xle_n le_src vss vss vdd vdd le_n sky130_fd_sc_hd__inv_2
xd d_src vss vss vdd vdd d sky130_fd_sc_hd__buf_2
xwl wl_src vss vss vdd vdd wl sky130_fd_sc_hd__buf_4
xwen wen_src vss vss vdd vdd wen sky130_fd_sc_hd__buf_4

* LINE LOADS
* WEN also reaches the 15 other write drivers, about 4.3 fF each with their
* share of the line. The word line has its 31.6 fF of wire in the core and
* the access gates of the 15 other columns, about 2.2 fF each.
cwen_others wen vss 65f
cwl_others wl vss 65f

* BLOCK UNDER TEST
xdriver d le le_n wen bl blb vdd vss write_driver

* BITLINE PAIR
* Sixteen cells, the first one written, the others holding 0 and 1 in turn
* with their word lines low; the core's precharge and equalize devices; the
* sense amplifier's input pair and tail, off as during a write, with its
* internal nodes held at VDD; and the bitline wire of the extracted core.
xcell0 bl blb wl vdd vss sram_cell
xcell1 bl blb vss vdd vss sram_cell
xcell2 bl blb vss vdd vss sram_cell
xcell3 bl blb vss vdd vss sram_cell
xcell4 bl blb vss vdd vss sram_cell
xcell5 bl blb vss vdd vss sram_cell
xcell6 bl blb vss vdd vss sram_cell
xcell7 bl blb vss vdd vss sram_cell
xcell8 bl blb vss vdd vss sram_cell
xcell9 bl blb vss vdd vss sram_cell
xcell10 bl blb vss vdd vss sram_cell
xcell11 bl blb vss vdd vss sram_cell
xcell12 bl blb vss vdd vss sram_cell
xcell13 bl blb vss vdd vss sram_cell
xcell14 bl blb vss vdd vss sram_cell
xcell15 bl blb vss vdd vss sram_cell
xpre_bl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xequalize bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_bl vdd bl sense_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsense_blb vdd blb sense_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsense_tail sense_tail vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cwire_bl bl vss 4.50f
cwire_blb blb vss 4.55f

.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell2.q)={vdd} v(xcell3.q)=0 v(xcell4.q)={vdd} v(xcell5.q)=0
.ic v(xcell6.q)={vdd} v(xcell7.q)=0 v(xcell8.q)={vdd} v(xcell9.q)=0 v(xcell10.q)={vdd}
.ic v(xcell11.q)=0 v(xcell12.q)={vdd} v(xcell13.q)=0 v(xcell14.q)={vdd} v(xcell15.q)=0

.control
save v(wen) v(bl) v(blb) v(xcell0.q) v(xcell0.qb)
tran 2p 20.5n
let half = supply / 2
let low = 0.1 * supply
let split = v(xcell0.q) - v(xcell0.qb)
let wen_first = -1
let wen_second = -1
let flip_first = -1
let flip_second = -1
let bl_low = -1
let blb_low = -1
meas tran wen_first when v(wen)=$&half rise=1
meas tran wen_second when v(wen)=$&half rise=2
meas tran flip_first when split=0 fall=1 td=$&wen_first
meas tran flip_second when split=0 rise=1 td=$&wen_second
meas tran bl_low when v(bl)=$&low fall=1 td=$&wen_first
meas tran blb_low when v(blb)=$&low fall=1 td=$&wen_second
meas tran q_first find v(xcell0.q) at=9.8n
meas tran q_second find v(xcell0.q) at=19.8n
let high = supply - low
if q_first < low and q_second > high and flip_first > wen_first and flip_second > wen_second and bl_low > wen_first and blb_low > wen_second
  let write_zero_ns = (flip_first - wen_first) * 1e9
  let write_one_ns = (flip_second - wen_second) * 1e9
  let write_ns = max(write_zero_ns, write_one_ns)
  let bitline_ns = max(bl_low - wen_first, blb_low - wen_second) * 1e9
  echo "write_zero_ns = $&write_zero_ns"
  echo "write_one_ns = $&write_one_ns"
  echo "write_ns = $&write_ns"
  echo "bitline_ns = $&bitline_ns"
else
  echo "write_driver_write: the cell did not take both writes, no figures"
end
.endc
.end
