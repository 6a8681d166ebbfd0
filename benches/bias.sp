Flarix bias start-up after a supply ramp
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/flarix_bias.spice

.param trmp=200n
vdd vdd 0 pwl(0 0 10n 0 {10n+trmp} {vdd})
* the bias block draws through its own probe
vsb vdd vddb 0
xb vbn vddb 0 flarix_bias
* gate load of vbn as the transconductor and the CMFB present it
xlt1 dl vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=4
xlt2 dl vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=4
xlr1 dl vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xlr2 dl vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xlc dl vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
vdl dl 0 0.5

* gear integration keeps the supply-current probe free of trapezoidal ringing
.options method=gear

.control
set num_threads=1
save vbn vsb#branch
foreach ramp 200n 100u
  alterparam trmp = $ramp
  reset
  let tend = 10n + $ramp
  let tstop = tend + 2u
  let tmax = 1n + $ramp/1000
  tran 1n $&tstop 0 $&tmax
  let ib = vsb#branch
  let ifin = ib[length(ib)-1]
  let band = abs(ib - ifin)/ifin - 0.01
  meas tran worst_after max band from=$&tend
  if worst_after < 0
    meas tran in_band find band at=$&tend
    let startup_ns = 0*abs(in_band)
  else
    meas tran t_in when band=0 fall=last
    let startup_ns = (t_in - tend)*1e9
  end
  let ifinal_ua = ifin*1e6
  echo ramp $ramp
  print startup_ns ifinal_ua
  destroy all
end
.endc
.end
