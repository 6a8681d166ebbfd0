Stress test deck, a switch cell inside a wrapper and a driver cell at the top
.include nowhere.spice
vsupply vdd 0 1.8
xdrive in line lineb vdd 0 drive
xwrap line lineb vdd 0 wrap
xlogic in out vdd 0 sky130_fd_sc_hd__inv_1

.subckt drive in ph phb vdd vss
xn ph in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp ph in rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xb phb ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
.ends drive

.subckt wrap on onb vdd vss
va a vss 0.9
vb b vss 0.91
xsw a b on onb vdd vss switch
.ends wrap

* a continuation line and an inline comment
.subckt switch a b on onb
+ vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 $ comment
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
.ends switch
.control
xbogus is not read
.endc
.end
