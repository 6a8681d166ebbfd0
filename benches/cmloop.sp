Flarix common-mode loop margin with the clock held in each phase, every trim code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=0 code=0 state=1 reset_release=1n vcm_level=0.9 reference_step=0 clock_on=0 reset_start=1
.include benches/cmloop_common.inc
.end
