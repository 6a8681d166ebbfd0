Flarix common-mode loop stability with the ring stand-in load
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/flarix_bias.spice
.include spice/flarix_gm.spice
.include spice/flarix_cmfb.spice
.include benches/ring_standin.spice

.param b0=0 b1=0 b2=0 b3=1 av=0 ai=0 bw=0
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
* channel, high for the 1 MHz channel
vbw bw 0 {vdd*bw}
vip inp 0 0.8
vin inn 0 0.8

xb vbn vdd 0 flarix_bias
* boost_idle low, the mode gate's ramp in place as with the boost running
xg inp inn hp hn vbn vcmc_load t0 t1 t2 t3 bw 0 vdd 0 flarix_gm
xc hp hn vcm vbn vcmc_driver bw vdd 0 flarix_cmfb
* R = 1/(fS CS), 12.5 kOhm or 25 kOhm
xring hp hn 0 flarix_ring_standin length={76 + 77.2 * bw}

* loop opened at vcmc, Middlebrook's injections one at a time
vprobe vcmc_load vcmc_driver dc 0 ac {av}
iprobe 0 vcmc_load dc 0 ac {ai}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hp hn vcmc_load vcmc_driver vprobe#branch
* both channels, 2 MHz first, records cmfb_* and cmfb_1mhz_*
foreach channel 0 1
alterparam bw = $channel
set stem = cmfb
if $channel = 1
  set stem = cmfb_1mhz
end
alterparam av = 0
alterparam ai = 0
* static common-mode error at codes 0, 8 and 15
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
reset
op
let cm0 = ((v(hp)+v(hn))/2-0.9)*1000
if $channel = 0
  let cm_error_code0_mv = cm0
  print cm_error_code0_mv
else
  let cm_error_code0_1mhz_mv = cm0
  print cm_error_code0_1mhz_mv
end
alterparam b3 = 1
reset
op
let cm8 = ((v(hp)+v(hn))/2-0.9)*1000
if $channel = 0
  let cm_error_code8_mv = cm8
  print cm_error_code8_mv
else
  let cm_error_code8_1mhz_mv = cm8
  print cm_error_code8_1mhz_mv
end
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
op
let cm15 = ((v(hp)+v(hn))/2-0.9)*1000
if $channel = 0
  let cm_error_code15_mv = cm15
  print cm_error_code15_mv
else
  let cm_error_code15_1mhz_mv = cm15
  print cm_error_code15_1mhz_mv
end

* both injections at code 15 and code 0, read by flarix.post
foreach code 15 0
  if $code = 0
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
    alterparam b3 = 0
  end
  alterparam av = 1
  alterparam ai = 0
  reset
  ac dec 40 10k 1G
  wrdata {$stem}_code{$code}_state0_voltage.txt v(vcmc_driver) v(vcmc_load)
  alterparam av = 0
  alterparam ai = 1
  reset
  ac dec 40 10k 1G
  wrdata {$stem}_code{$code}_state0_current.txt i(vprobe)
  destroy all
end
end
.endc
.end
