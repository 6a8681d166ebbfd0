Flarix phase generator, boost and sequencer with the switch gate load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/seq/flarix_seq.spice
.include spice/flarix_phasegen.spice
.include spice/flarix_boost.spice
.include spice/flarix_bias.spice

.param vdd=1.8

* Supplies
* The generator, boost and sequencer draw from vdd alone, so i(vdd) is their current. The bias that
* sets vbn has its own source.
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vbp vbp 0 {vdd}
vmid vmid 0 {vdd/2}
vhalf vhalf 0 {vdd/2}

* Clock and reset
vclk clkgen 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clkgen clk 50
vrst rstgen 0 pwl(0 0 14.5n 0 14.6n {vdd})
rrst rstgen rst_n 50

xbias vbn vdd_bias 0 flarix_bias
* 2 MHz channel
vbw bw 0 0
xseq clk rst_n bw s1 s2 s3 s4 s5 s6 vdd 0 flarix_seq
xgen s1 s2 s3 s4 s5 s6 ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b rail vdd 0 flarix_phasegen
xboost clk vbn outp outn rail boost_idle vdd 0 flarix_boost

* Ring common mode at the boost's sense inputs, and the rail's wire
voutp outp 0 0.9
voutn outn 0 0.9
cwrail rail 0 15f

* Switch gates on each line, source and drain at mid-rail, the nfet gates on the boosted lines
.subckt nload g vmid vss
xm1 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm2 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm3 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm4 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm6 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
cw g vss 20f
.ends nload
.subckt pload g vmid vbp
xm1 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm2 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm3 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm4 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm5 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm6 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
cw g 0 20f
.ends pload

xln1 ph1 vmid 0 nload
xln2 ph2 vmid 0 nload
xln3 ph3 vmid 0 nload
xln4 ph4 vmid 0 nload
xln5 ph5 vmid 0 nload
xln6 ph6 vmid 0 nload
xlp1 ph1b vmid vbp pload
xlp2 ph2b vmid vbp pload
xlp3 ph3b vmid vbp pload
xlp4 ph4b vmid vbp pload
xlp5 ph5b vmid vbp pload
xlp6 ph6b vmid vbp pload

.control
set num_threads=1
save v(vdd) v(vhalf) i(vdd) v(rail) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph1b) v(ph2b) v(ph3b) v(ph4b) v(ph5b) v(ph6b)
tran 20p 220n

* Reset releases at 14.5 ns and the ring first moves at the 26 ns edge. The rail is up by 100 ns at
* every corner, and three whole 30 ns cycles follow from the 126 ns edge.
let tstart = 126n
let tstop = 216n
let vh = v(vhalf)[0]
let errors = 0

* The nfet lines are read at half the rail and the pfet lines at half vdd, so each edge counts from
* the middle of its own swing.
let rail_mean = 0
meas tran rail_mean avg v(rail) from=$&tstart to=$&tstop
if rail_mean = 0
  let errors = errors + 1
  echo "ERROR rail measure failed"
end
meas tran rail_low min v(rail) from=$&tstart to=$&tstop
meas tran rail_high max v(rail) from=$&tstart to=$&tstop
let vn = rail_mean / 2

let idd = 1
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
if idd = 1
  let errors = errors + 1
  echo "ERROR supply current measure failed"
end
let idd_ua = -idd * 1e6

* Lines by index, pn is the nfet line and pb the pfet line
let pn1 = v(ph1)
let pn2 = v(ph2)
let pn3 = v(ph3)
let pn4 = v(ph4)
let pn5 = v(ph5)
let pn6 = v(ph6)
let pb1 = v(ph1b)
let pb2 = v(ph2b)
let pb3 = v(ph3b)
let pb4 = v(ph4b)
let pb5 = v(ph5b)
let pb6 = v(ph6b)

* No two switches on at once, counted on every time point after the start
let after = time ge tstart
let non = (pn1 gt vn) + (pn2 gt vn) + (pn3 gt vn) + (pn4 gt vn) + (pn5 gt vn) + (pn6 gt vn)
let nonb = (pb1 lt vh) + (pb2 lt vh) + (pb3 lt vh) + (pb4 lt vh) + (pb5 lt vh) + (pb6 lt vh)
let sw = ((pn1 gt vn) | (pb1 lt vh)) + ((pn2 gt vn) | (pb2 lt vh)) + ((pn3 gt vn) | (pb3 lt vh))
let sw = sw + ((pn4 gt vn) | (pb4 lt vh)) + ((pn5 gt vn) | (pb5 lt vh)) + ((pn6 gt vn) | (pb6 lt vh))
let overlap_max = vecmax(sw * after)
let order_errors = 0
if vecmax(non * after) > 1 | vecmax(nonb * after) > 1 | overlap_max > 1
  let order_errors = order_errors + 1
  echo "ERROR two phases on at once"
end

let on_min = 1
let gapn_min = 1
let gapb_min = 1
let gapx_min = 1
let slot_min = 1
let slot_max = 0

* Two-argument min and max are written out, since ngspice's own take one vector.

* For each phase in each cycle, its turn-on, its turn-off and the previous phase's turn-off.
* A previous turn-off that is not found in the 4.5 ns before a turn-on is an overlap.
let c = 0
while c < 3
  let ws = tstart + c * 30n
  set p = 6
  foreach k 1 2 3 4 5 6
    let rn = -1
    let fp = -1
    meas tran rn when pn$k=$&vn rise=1 from=$&ws
    meas tran fp when pb$k=$&vh fall=1 from=$&ws
    let fn = -1
    let rp = -1
    meas tran fn when pn$k=$&vn fall=1 from=$&rn
    meas tran rp when pb$k=$&vh rise=1 from=$&fp
    let ton = (rn + fp - abs(rn - fp)) / 2
    let tlook = ton - 4.5n
    let pfn = -1
    let prp = -1
    meas tran pfn when pn$p=$&vn fall=last from=$&tlook to=$&ton
    meas tran prp when pb$p=$&vh rise=last from=$&tlook to=$&ton
    let ton$k = ton
    if rn < 0 | fp < 0 | fn < 0 | rp < 0 | pfn < 0 | prp < 0
      let errors = errors + 1
      echo "ERROR phase $k edge missing or phase $p still on, cycle $&c"
    else
      let span = (fn - rn + rp - fp - abs(fn - rn - rp + fp)) / 2
      let on_min = (on_min + span - abs(on_min - span)) / 2
      let gapn_min = (gapn_min + rn - pfn - abs(gapn_min - rn + pfn)) / 2
      let gapb_min = (gapb_min + fp - prp - abs(gapb_min - fp + prp)) / 2
      let last_off = (pfn + prp + abs(pfn - prp)) / 2
      let gapx_min = (gapx_min + ton - last_off - abs(gapx_min - ton + last_off)) / 2
    end
    set p = $k
  end
  * Order: each phase turns on one slot after the previous one
  set p = 6
  foreach k 1 2 3 4 5 6
    let d = ton$k - ton$p
    if d < 0
      let d = d + 30n
    end
    let slot_min = (slot_min + d - abs(slot_min - d)) / 2
    let slot_max = (slot_max + d + abs(slot_max - d)) / 2
    set p = $k
  end
  let c = c + 1
end
if slot_min < 4.5n | slot_max > 5.5n
  let order_errors = order_errors + 1
  echo "ERROR phases out of order, turn-on spacing $&slot_min to $&slot_max"
end

if errors > 0
  echo "ERROR $&errors measures failed, no figures printed"
  quit 1
end
let on_min_ns = on_min * 1e9
let gap_min_ps = gapx_min * 1e12
let gapn_min_ps = gapn_min * 1e12
let gapb_min_ps = gapb_min * 1e12
echo "idd_ua = $&idd_ua"
echo "rail_mean_v = $&rail_mean"
echo "rail_min_v = $&rail_low"
echo "rail_max_v = $&rail_high"
echo "on_min_ns = $&on_min_ns"
echo "gap_min_ps = $&gap_min_ps"
echo "gapn_min_ps = $&gapn_min_ps"
echo "gapb_min_ps = $&gapb_min_ps"
echo "order_errors = $&order_errors"
if order_errors > 0
  quit 1
end
.endc
.end
