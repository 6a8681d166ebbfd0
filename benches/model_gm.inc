* Transconductor, CMFB and bias for the model: Gm and its cubic term, the loss and capacitance at H
* Both copies hold their outputs at 0.9 V, so each CMFB settles where the loop would put it with the
* common mode exactly on vcm.
.param b0=0 b1=0 b2=0 b3=1

vsupply vdd 0 {vdd}
vcm vcm 0 0.9
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
* channel, bw set by flarix.model for each block run
vbw bw 0 {vdd * bw}

* input copy, differential input around 0.8 V, short-circuit output current
vip inp 0 dc 0.8 ac 0.5
vmirror mirror 0 1.6
ein inn mirror inp 0 -1
xbias1 vbn1 vdd 0 flarix_bias
* boost_idle low, the mode gate's ramp in place as with the boost running
xgm1 inp inn sp sn vbn1 vcmc1 t0 t1 t2 t3 bw 0 vdd 0 flarix_gm
xcmfb1 sp sn vcm vbn1 vcmc1 bw vdd 0 flarix_cmfb
vsp sp 0 0.9
vsn sn 0 0.9

* output copy, input at rest, outputs driven differentially
vrp restp 0 0.8
vrn restn 0 0.8
xbias2 vbn2 vdd 0 flarix_bias
xgm2 restp restn hp hn vbn2 vcmc2 t0 t1 t2 t3 bw 0 vdd 0 flarix_gm
xcmfb2 hp hn vcm vbn2 vcmc2 bw vdd 0 flarix_cmfb
vhp hp 0 dc 0.9 ac 0.5
vhn hn 0 dc 0.9 ac -0.5

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 8 15
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 0
  if $code = 8
    alterparam b3 = 1
  end
  if $code = 15
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
    alterparam b3 = 1
  end
  reset
  ac dec 1 1k 10meg
  wrdata model_gm_code{$code}_ac.txt vsp#branch vsn#branch vhp#branch vhn#branch
  destroy all
  dc vip 0.65 0.95 0.005
  wrdata model_gm_code{$code}_dc.txt v(inp) v(inn) vsp#branch vsn#branch
  destroy all
end
.endc
