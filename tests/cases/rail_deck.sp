Rail test deck, wells on the rail inside a pump cell and a driver cell
.include nowhere.spice
vsupply vdd 0 1.8
xpump vdd rail 0 pump
xline in ph rail vdd 0 line

.subckt pump vdd out vss
xkeep out en vdd out sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xpass out sa fly out sky130_fd_pr__pfet_01v8 w=1 l=0.15
xiso iso en sub out sky130_fd_pr__nfet_01v8 w=1 l=0.15
xinv en sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pump

.subckt line in ph rail vdd vss
xdrive ph in rail rail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xlow ph in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends line
.end
