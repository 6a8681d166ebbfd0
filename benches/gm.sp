Flarix transconductor gain, trim and distortion
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/flarix_bias.spice
.include spice/flarix_gm.spice
.include spice/flarix_cmfb.spice
.include benches/ring_standin.spice

.param b0=0 b1=0 b2=0 b3=1 vid=0 adif=0 bw=0 ai=1 ah=0
vdd vdd 0 {vdd}
vddb vdd vddb 0
vddg vdd vddg 0
vddc vdd vddc 0
vcm vcm 0 0.9
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
* channel, high for the 1 MHz channel
vbw bw 0 {vdd*bw}
* differential input around 0.8 V
vip inp 0 dc {0.8+vid/2} ac {ai/2} sin({0.8+vid/2} {adif/4} 1Meg)
vin inn 0 dc {0.8-vid/2} ac {-ai/2} sin({0.8-vid/2} {-adif/4} 1Meg)

* transconductor with its loop and the stand-in load
xb vbn vddb 0 flarix_bias
* boost_idle low, the mode gate's ramp in place as with the boost running
xg inp inn hp hn vbn vcmc t0 t1 t2 t3 bw 0 vddg 0 flarix_gm
xc hp hn vcm vbn vcmc bw vddc 0 flarix_cmfb
* R = 1/(fS CS), 12.5 kOhm or 25 kOhm
xring hp hn 0 flarix_ring_standin length={76 + 77.2 * bw}

* second copy with its outputs held at 0.9 V gives the short-circuit output current, and with them
* driven, the loss at H
xb2 vbn2 vdd 0 flarix_bias
xg2 inp inn sp sn vbn2 vcmc2 t0 t1 t2 t3 bw 0 vdd 0 flarix_gm
xc2 sp sn vcm vbn2 vcmc2 bw vdd 0 flarix_cmfb
vsp sp 0 dc 0.9 ac {ah/2}
vsn sn 0 dc 0.9 ac {-ah/2}

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hp hn vcmc vbn vsp#branch vsn#branch vdd#branch vddb#branch vddg#branch vddc#branch

* both channels, 2 MHz first
foreach channel 0 1
alterparam bw = $channel
alterparam ai = 1
alterparam ah = 0
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
reset
op
if $channel = 0
  let idd_gm_ua = vddg#branch*1e6
  let idd_cmfb_ua = vddc#branch*1e6
  let idd_bias_ua = vddb#branch*1e6
  let cm_error_mv = ((v(hp)+v(hn))/2-0.9)*1000
  print idd_gm_ua idd_cmfb_ua idd_bias_ua cm_error_mv
else
  let idd_gm_1mhz_ua = vddg#branch*1e6
  let idd_cmfb_1mhz_ua = vddc#branch*1e6
  let cm_error_1mhz_mv = ((v(hp)+v(hn))/2-0.9)*1000
  print idd_gm_1mhz_ua idd_cmfb_1mhz_ua cm_error_1mhz_mv
end

* gain and Gm over the sixteen codes
setplot const
let gdb = vector(16)*0
let gms = vector(16)*0
let ghs = 0
let c = 0
while c < 16
  let b = c%2
  alterparam b0 = $&b
  let b = floor(c/2)%2
  alterparam b1 = $&b
  let b = floor(c/4)%2
  alterparam b2 = $&b
  let b = floor(c/8)%2
  alterparam b3 = $&b
  reset
  ac lin 1 1k 1k
  let const.gdb[c] = db(mag(v(hp)-v(hn)))
  let const.gms[c] = mag(vsn#branch)*1000
  destroy
  let c = c + 1
end
* loss at H, the output conductance per side with H held at 0.9 V and driven, code 8, times R
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
alterparam ai = 0
alterparam ah = 1
reset
ac lin 1 1k 1k
let const.ghs = real(vsn#branch - vsp#branch)
destroy
setplot const
let steps = gdb[1,15] - gdb[0,14]
* Spans from the trim's centre code, 9, to codes 0 and 15. Code 8 keeps the nominal gain.
if $channel = 0
  let gm_code0_ms = gms[0]
  let gm_code8_ms = gms[8]
  let gm_code15_ms = gms[15]
  let gain_code0_db = gdb[0]
  let gain_code8_db = gdb[8]
  let gain_code15_db = gdb[15]
  let centre_code = 9
  let gain_code9_db = gdb[9]
  let span_low_db = gdb[9] - gdb[0]
  let span_high_db = gdb[15] - gdb[9]
  let step_max_db = vecmax(steps)
  let step_min_db = vecmin(steps)
  let ghr_code8 = ghs * 12.5e3
  print gm_code0_ms gm_code8_ms gm_code15_ms
  print gain_code0_db gain_code8_db gain_code9_db gain_code15_db
  print centre_code
  print span_low_db span_high_db step_max_db step_min_db
  print ghr_code8
  print steps
  let gdb_2mhz = gdb
else
  let gm_code0_1mhz_ms = gms[0]
  let gm_code8_1mhz_ms = gms[8]
  let gm_code15_1mhz_ms = gms[15]
  let gain_code0_1mhz_db = gdb[0]
  let gain_code8_1mhz_db = gdb[8]
  let gain_code9_1mhz_db = gdb[9]
  let gain_code15_1mhz_db = gdb[15]
  let span_low_1mhz_db = gdb[9] - gdb[0]
  let span_high_1mhz_db = gdb[15] - gdb[9]
  let step_max_1mhz_db = vecmax(steps)
  let step_min_1mhz_db = vecmin(steps)
  let ghr_code8_1mhz = ghs * 25e3
  * the 1 MHz channel's gain at code 9 less the 2 MHz channel's, each on its own R
  let centre_offset_1mhz_db = gdb[9] - gdb_2mhz[9]
  print gm_code0_1mhz_ms gm_code8_1mhz_ms gm_code15_1mhz_ms
  print gain_code0_1mhz_db gain_code8_1mhz_db gain_code9_1mhz_db gain_code15_1mhz_db
  print span_low_1mhz_db span_high_1mhz_db step_max_1mhz_db step_min_1mhz_db
  print ghr_code8_1mhz centre_offset_1mhz_db
  let steps_1mhz = steps
  let gdb_1mhz = gdb
  print steps_1mhz
end
end
alterparam bw = 0
alterparam ai = 1
alterparam ah = 0

* distortion, 100 mVpp differential, 1 MHz, one coherent period after 2 us, read by flarix.post
* Code 8 is the trimmed code at tt, code 15 and code 0 those of ss_cold and ff_hot.
alterparam adif = 0.1
foreach code 8 15 0
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 1
  if $code = 15
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
  end
  if $code = 0
    alterparam b3 = 0
  end
  reset
  tran 1n 3u 1.99u 1n
  wrdata gm_tone_code{$code}.txt v(hp) v(hn) vsp#branch vsn#branch
  destroy all
end
setplot const

* saturation margins with H at the window edges, 0.55 V and 1.25 V per side, code 8, both channels
* The tail and load halves read are the ones left on in the 1 MHz channel.
foreach channel 0 1
alterparam bw = $channel
if $channel = 0
  let vpk = 0.7/10^(gdb_2mhz[8]/20)
else
  let vpk = 0.7/10^(gdb_1mhz[8]/20)
end
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
let smin = vector(2)*0
let k = 0
foreach sgn 1 -1
  let vx = $sgn*vpk
  alterparam vid = $&vx
  alterparam adif = 0
  reset
  op
  let mv = vector(10)*0
  let mv[0] = @m.xg.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mv[1] = @m.xg.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mv[2] = @m.xg.xk1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xk1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mv[3] = @m.xg.xk2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xk2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mv[4] = @m.xg.xt1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mv[5] = @m.xg.xt2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xg.xt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mv[6] = abs(@m.xg.xl1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg.xl1.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[7] = abs(@m.xg.xl2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg.xl2.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[8] = abs(@m.xg.xc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg.xc1.msky130_fd_pr__pfet_01v8[vdsat])
  let mv[9] = abs(@m.xg.xc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg.xc2.msky130_fd_pr__pfet_01v8[vdsat])
  let const.smin[const.k] = vecmin(mv)
  let hpk = v(hp)
  let hnk = v(hn)
  print hpk hnk
  destroy
  let const.k = const.k + 1
end
setplot const
if $channel = 0
  let vdsat_margin_min_mv = vecmin(smin)*1000
  print vdsat_margin_min_mv
else
  let vdsat_margin_min_1mhz_mv = vecmin(smin)*1000
  print vdsat_margin_min_1mhz_mv
end
end
.endc
.end
