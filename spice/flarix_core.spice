* Flarix filter core

* Transmission gate
* At ss, -40 C and 1.62 V neither device conducts between about 0.8 V and 1.05 V, so the
* gate is open around the 0.9 V common mode there.
.subckt flarix_core_gate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 2.1 kOhm worst at tt with the pfet
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ twice the nfet for the upper half of the window
.ends flarix_core_gate

* Four MIM units of 6.65 um square, 92.5 fF each, the common-centroid unit of the array
.subckt flarix_core_bank top vss
xunit0 top vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
xunit1 top vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
xunit2 top vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
xunit3 top vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
.ends flarix_core_bank

.subckt flarix_core hp hn outp outn ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b vdd vss

* Every node totals about 14.8 CS with its gates and its wiring. CH leaves 0.52 pF for the
* transconductor and CMFB at H, and CO leaves 2 pF a side for the ADC's 1 pF differential sampling
* capacitor while it tracks. The counts were centred by simulation with the ADC's switched load, since
* it tracks only half the time and loads the ring at 2 MHz. Magic's extraction adds about 33 fF to each
* sampling unit and 0.4 pF to 0.5 pF to each ring node, most of it the MIM units' own plate coupling.

* CH, 60 units, 5.55 pF
xch_hp_0 hp vss flarix_core_bank
xch_hp_1 hp vss flarix_core_bank
xch_hp_2 hp vss flarix_core_bank
xch_hp_3 hp vss flarix_core_bank
xch_hp_4 hp vss flarix_core_bank
xch_hp_5 hp vss flarix_core_bank
xch_hp_6 hp vss flarix_core_bank
xch_hp_7 hp vss flarix_core_bank
xch_hp_8 hp vss flarix_core_bank
xch_hp_9 hp vss flarix_core_bank
xch_hp_10 hp vss flarix_core_bank
xch_hp_11 hp vss flarix_core_bank
xch_hp_12 hp vss flarix_core_bank
xch_hp_13 hp vss flarix_core_bank
xch_hp_14 hp vss flarix_core_bank

* CM, 65 units, 6.01 pF
xcm_mp_0 mp vss flarix_core_bank
xcm_mp_1 mp vss flarix_core_bank
xcm_mp_2 mp vss flarix_core_bank
xcm_mp_3 mp vss flarix_core_bank
xcm_mp_4 mp vss flarix_core_bank
xcm_mp_5 mp vss flarix_core_bank
xcm_mp_6 mp vss flarix_core_bank
xcm_mp_7 mp vss flarix_core_bank
xcm_mp_8 mp vss flarix_core_bank
xcm_mp_9 mp vss flarix_core_bank
xcm_mp_10 mp vss flarix_core_bank
xcm_mp_11 mp vss flarix_core_bank
xcm_mp_12 mp vss flarix_core_bank
xcm_mp_13 mp vss flarix_core_bank
xcm_mp_14 mp vss flarix_core_bank
xcm_mp_15 mp vss flarix_core_bank
xcm_mp_single0 mp vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65

* CO, 44 units, 4.07 pF
xco_outp_0 outp vss flarix_core_bank
xco_outp_1 outp vss flarix_core_bank
xco_outp_2 outp vss flarix_core_bank
xco_outp_3 outp vss flarix_core_bank
xco_outp_4 outp vss flarix_core_bank
xco_outp_5 outp vss flarix_core_bank
xco_outp_6 outp vss flarix_core_bank
xco_outp_7 outp vss flarix_core_bank
xco_outp_8 outp vss flarix_core_bank
xco_outp_9 outp vss flarix_core_bank
xco_outp_10 outp vss flarix_core_bank

* CH, 60 units, 5.55 pF
xch_hn_0 hn vss flarix_core_bank
xch_hn_1 hn vss flarix_core_bank
xch_hn_2 hn vss flarix_core_bank
xch_hn_3 hn vss flarix_core_bank
xch_hn_4 hn vss flarix_core_bank
xch_hn_5 hn vss flarix_core_bank
xch_hn_6 hn vss flarix_core_bank
xch_hn_7 hn vss flarix_core_bank
xch_hn_8 hn vss flarix_core_bank
xch_hn_9 hn vss flarix_core_bank
xch_hn_10 hn vss flarix_core_bank
xch_hn_11 hn vss flarix_core_bank
xch_hn_12 hn vss flarix_core_bank
xch_hn_13 hn vss flarix_core_bank
xch_hn_14 hn vss flarix_core_bank

* CM, 65 units, 6.01 pF
xcm_mn_0 mn vss flarix_core_bank
xcm_mn_1 mn vss flarix_core_bank
xcm_mn_2 mn vss flarix_core_bank
xcm_mn_3 mn vss flarix_core_bank
xcm_mn_4 mn vss flarix_core_bank
xcm_mn_5 mn vss flarix_core_bank
xcm_mn_6 mn vss flarix_core_bank
xcm_mn_7 mn vss flarix_core_bank
xcm_mn_8 mn vss flarix_core_bank
xcm_mn_9 mn vss flarix_core_bank
xcm_mn_10 mn vss flarix_core_bank
xcm_mn_11 mn vss flarix_core_bank
xcm_mn_12 mn vss flarix_core_bank
xcm_mn_13 mn vss flarix_core_bank
xcm_mn_14 mn vss flarix_core_bank
xcm_mn_15 mn vss flarix_core_bank
xcm_mn_single0 mn vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65

* CO, 44 units, 4.07 pF
xco_outn_0 outn vss flarix_core_bank
xco_outn_1 outn vss flarix_core_bank
xco_outn_2 outn vss flarix_core_bank
xco_outn_3 outn vss flarix_core_bank
xco_outn_4 outn vss flarix_core_bank
xco_outn_5 outn vss flarix_core_bank
xco_outn_6 outn vss flarix_core_bank
xco_outn_7 outn vss flarix_core_bank
xco_outn_8 outn vss flarix_core_bank
xco_outn_9 outn vss flarix_core_bank
xco_outn_10 outn vss flarix_core_bank

* Sampling unit u sits at place (k - 1 + u) mod 6 in phase k, places in the order hp mp outp hn mn outn.
* Its gate to place p therefore closes in phase ((p - u) mod 6) + 1.

* sampling unit 0, 370 fF
xcs_unit0 unit0 vss flarix_core_bank
xgate_unit0_hp unit0 hp ph1 ph1b vdd vss flarix_core_gate
xgate_unit0_mp unit0 mp ph2 ph2b vdd vss flarix_core_gate
xgate_unit0_outp unit0 outp ph3 ph3b vdd vss flarix_core_gate
xgate_unit0_hn unit0 hn ph4 ph4b vdd vss flarix_core_gate
xgate_unit0_mn unit0 mn ph5 ph5b vdd vss flarix_core_gate
xgate_unit0_outn unit0 outn ph6 ph6b vdd vss flarix_core_gate

* sampling unit 1, 370 fF
xcs_unit1 unit1 vss flarix_core_bank
xgate_unit1_hp unit1 hp ph6 ph6b vdd vss flarix_core_gate
xgate_unit1_mp unit1 mp ph1 ph1b vdd vss flarix_core_gate
xgate_unit1_outp unit1 outp ph2 ph2b vdd vss flarix_core_gate
xgate_unit1_hn unit1 hn ph3 ph3b vdd vss flarix_core_gate
xgate_unit1_mn unit1 mn ph4 ph4b vdd vss flarix_core_gate
xgate_unit1_outn unit1 outn ph5 ph5b vdd vss flarix_core_gate

* sampling unit 2, 370 fF
xcs_unit2 unit2 vss flarix_core_bank
xgate_unit2_hp unit2 hp ph5 ph5b vdd vss flarix_core_gate
xgate_unit2_mp unit2 mp ph6 ph6b vdd vss flarix_core_gate
xgate_unit2_outp unit2 outp ph1 ph1b vdd vss flarix_core_gate
xgate_unit2_hn unit2 hn ph2 ph2b vdd vss flarix_core_gate
xgate_unit2_mn unit2 mn ph3 ph3b vdd vss flarix_core_gate
xgate_unit2_outn unit2 outn ph4 ph4b vdd vss flarix_core_gate

* sampling unit 3, 370 fF
xcs_unit3 unit3 vss flarix_core_bank
xgate_unit3_hp unit3 hp ph4 ph4b vdd vss flarix_core_gate
xgate_unit3_mp unit3 mp ph5 ph5b vdd vss flarix_core_gate
xgate_unit3_outp unit3 outp ph6 ph6b vdd vss flarix_core_gate
xgate_unit3_hn unit3 hn ph1 ph1b vdd vss flarix_core_gate
xgate_unit3_mn unit3 mn ph2 ph2b vdd vss flarix_core_gate
xgate_unit3_outn unit3 outn ph3 ph3b vdd vss flarix_core_gate

* sampling unit 4, 370 fF
xcs_unit4 unit4 vss flarix_core_bank
xgate_unit4_hp unit4 hp ph3 ph3b vdd vss flarix_core_gate
xgate_unit4_mp unit4 mp ph4 ph4b vdd vss flarix_core_gate
xgate_unit4_outp unit4 outp ph5 ph5b vdd vss flarix_core_gate
xgate_unit4_hn unit4 hn ph6 ph6b vdd vss flarix_core_gate
xgate_unit4_mn unit4 mn ph1 ph1b vdd vss flarix_core_gate
xgate_unit4_outn unit4 outn ph2 ph2b vdd vss flarix_core_gate

* sampling unit 5, 370 fF
xcs_unit5 unit5 vss flarix_core_bank
xgate_unit5_hp unit5 hp ph2 ph2b vdd vss flarix_core_gate
xgate_unit5_mp unit5 mp ph3 ph3b vdd vss flarix_core_gate
xgate_unit5_outp unit5 outp ph4 ph4b vdd vss flarix_core_gate
xgate_unit5_hn unit5 hn ph5 ph5b vdd vss flarix_core_gate
xgate_unit5_mn unit5 mn ph6 ph6b vdd vss flarix_core_gate
xgate_unit5_outn unit5 outn ph1 ph1b vdd vss flarix_core_gate

.ends flarix_core
