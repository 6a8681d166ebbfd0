Design review
=============

The plan was reviewed before any circuit existed, and the first circuits added findings of their own
(R18 to R20). A second review of the changed plan gave R21 to R28, and a reading of the drawn and
trimmed macro's netlists and records gave R29 to R34, and a reading of the changed plan's second channel
bandwidth gave R35 to R39. A reading of the landed start-up work with a
clean-clone CI run of it, and a review of the simulation budget, gave R40 to R50. Each finding keeps the failing case that showed
it, its severity, what was done, and the test or run that covers it. Where the covering run is not built yet, it is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A four-phase biquad behind a separate real pole reaches at most 28.9 dB at 10 MHz.
     - serious
     - The inverting loop closes around all three capacitors of each side, with six phases and six
       interleaved sampling units (flarix_core, flarix_phasegen, flarix_seq).
     - response bench (rej_10mhz_db) at every corner; the model bench's response record from 100 kHz
       to 50 MHz at every corner, and its long sweep at tt (make model-sweep)
   * - R2
     - H swings 1.27 times the output, so at code 15 at ff_hot the pair leaves saturation.
     - serious
     - HD3 is judged at the code that the production trim finds, and the H window of 0.55 V to 1.25 V
       is budgeted for the trimmed gain.
     - trim bench (hd3_dbc at the trimmed code) at every corner; gm bench (gm_headroom) at every
       corner; the crossing runs (doc/crossings.rst)
   * - R3
     - Harmonics were added in power, so the HD3 budget came out at -50.0 dBc.
     - serious
     - Budgets of -70, -66 and -68 dBc, added in amplitude.
     - trim bench (hd3_dbc); gm bench (gm_pair_hd3, the pair alone)
   * - R4
     - The switch drivers could need 520 uA and break the supply row.
     - serious
     - CS of 400 fF and tails of 2 x 320 uA. The generator was measured alone with its real gate load.
     - function bench (idd_ma) at tt; phasegen bench (generator_current) at every corner
   * - R5
     - The loss at H moved the 2 MHz point to -1.34 dB, and to -1.85 dB at +4.5% of the ratio.
     - serious
     - C/CS of about 14.8 with the loss at H and the ADC's switched load included (R24).
     - response bench at every corner and over five mismatch samples; core bench at every corner
   * - R6
     - Gm, gm and the degeneration factor disagreed, so code 8 gave 23.5 dB.
     - serious
     - Degeneration factor near 3, Gm 0.85 mS per output at code 8.
     - gm bench (gm_code0, gm_code8, gm_code15) at every corner; the model bench's transconductor
       run, whose Gm at the same codes sets the model's gain
   * - R7
     - A second pole near the CM loop's crossover left about 10 degrees of margin.
     - serious
     - The CMFB steers its own small PMOS pair, its error amplifier has diode loads, and MIM
       capacitors bypass the sense resistors.
     - cmloop bench at every corner, all six held phases and every code; powerup bench (reference
       step with the clock running)
   * - R8
     - Locked rows named benches that the plan did not have.
     - serious
     - The benches carry the names of the lock.
     - signoff run shows every row with a bench, or a pending row
   * - R9
     - A five-probe trim search is about 15 us of simulation in one command.
     - minor
     - The trim keeps one part powered through libngspice, as a tester does, and applies the codes in
       sequence, so each probe settles from the last instead of from power-up. A search takes about
       9.3 us in one session, and a mismatch sample skips the tone. Each reading averages two whole
       periods of the ADC. A search with every settling time 1.5 times as long (``python3 -m flarix.trim
       --stretch 1.5`` at tt on the extracted core, outside CI) found the same code, 9, with the gain 0.019 dB
       lower and HD3 within 0.4 dB of the normal search.
     - the CI wall time recorded in the README
   * - R10
     - The untrimmed gain spreads over 5.2 dB across the passive crossings.
     - serious
     - The trim reaches 2.67 dB below and 2.62 dB above code 9, its centre, in steps of at most
       0.48 dB (gm bench at tt, schematic). Code 8 carries the nominal gain, so from it the codes
       reach 2.32 dB down and 2.97 dB up. At the crossings the trim found code 2 at slow_cross and
       code 15 at fast_cross, each inside the gain window (doc/crossings.rst).
     - gm bench (trim_span_low, trim_span_high at tt); trim bench at every corner and at the
       crossings (make crossings, outside CI)
   * - R11
     - With the clock held, every sequencer state is a valid DC solution.
     - serious
     - .nodeset on the flops and on the generator's slice nodes selects the state, and the bench quits
       with an error unless exactly the selected phase line is high. Initial guesses on the analog
       nodes keep ngspice from falling back to gmin stepping, which drops the nodeset (R20).
     - cmloop bench; without the nodeset every state landed in state 1 (recorded in
       doc/failures.rst)
   * - R12
     - A plain binary search can end a whole step from the target.
     - minor
     - The search probes the neighbouring code and keeps the nearer one.
     - tests/test_trim.py, a target 0.7 of a step above each code, probed in both orders
   * - R13
     - Unequal ring capacitors are an option against the swing at H.
     - note
     - Equal capacitors are kept for the rejection margin.
     - none needed
   * - R14
     - Parallel trim branches make uneven steps.
     - serious
     - Series segments a little off binary, each shorted by a switch of about a tenth of its
       resistance. The largest step is 0.480 dB at tt, 0.485 dB at ss_cold and 0.463 dB at ff_hot
       (gm bench, schematic).
     - gm bench (gm_largest_step) at every corner; trim bench
   * - R15
     - The constant-gm current moves tails and loads out of saturation at the crossings.
     - serious
     - Tails sized for a Vdsat of about 0.09 V and loads for about 0.25 V. The smallest margin is
       33 mV at ss_cold (the pair), 43 mV at ff_hot (the cascode) and 26.8 mV at slow_cross, against
       the plan's 50 mV, which stays on the pending list (gm_headroom).
     - gm bench (gm_headroom) at every corner and at the crossings (doc/crossings.rst)
   * - R16
     - The CM loop has little gain at low frequency, and must charge 17 pC a side at power-up.
     - minor
     - Fixed loads from a replica of the tails, and a steering range of 0 to 86 uA a side at tt.
     - powerup bench (cm_error_mv, with the final error printed apart as cm_final_mv)
   * - R17
     - An illegal sequencer state must clear by itself.
     - minor
     - The state is a three-bit Johnson count whose middle bit takes a majority term, so either
       illegal code loads a legal one at the next clock (R31), and the reset is released through two
       flops.
     - logic bench in Icarus, on the RTL and on the gate netlist: each of the eight register values
       deposited, each legal within one clock; the release after reset; a planted fault that drops
       the majority term
   * - R18
     - At ss, -40 C and 1.62 V the transmission gates of nfet_01v8_lvt and pfet_01v8 do not conduct
       between about 0.8 V and 1.05 V (120 kOhm at 0.93 V against the budget of 1.5 kOhm, from a DC
       sweep of one gate outside CI), so the ring stops transferring charge around its 0.9 V common
       mode.
     - serious
     - The devices stay and the six nfet phase lines are driven from a boosted rail near 2.2 V
       (flarix_boost, R21). Wider gates, a body bias in an isolated well and a pfet_01v8_lvt were
       tried first and set aside (doc/failures.rst). The largest on-resistance from 0.45 V to 1.35 V
       is now 1.05 kOhm at ss_cold with the generator's real line (gate bench, schematic), and the
       ring filters at ss_cold (response bench, extracted core, -1.19 dB at 2 MHz).
     - gate bench (gate_on_resistance) at every corner; every whole-circuit bench at ss_cold
   * - R19
     - The whole circuit costs about 46 s of CPU per simulated microsecond at tt, against the budget of
       30 s, most of it in the 242 transistors of the sequencer's kit cells (196 since R31).
     - minor
     - KLU and a looser truncation-error tolerance (trtol = 20) took a 0.6 us run from 45 s to 25 s,
       with the output within 1e-4 of the default. The boost adds 86 transistors and the trim now
       keeps one session. With the extracted core, the boost and the switched ADC load the function
       bench now costs about 125 s of CPU per simulated microsecond at tt (the bench alone on the
       extracted core, a run outside CI), and CI runs far over its 30 minutes. Runs of 0.4 us outside
       CI put half of the time in the sequencer's cells. Device bypass saved a quarter but moved the
       function bench's gain by 0.21 dB, and Gear integration and a looser abstol saved nothing
       (doc/failures.rst). The cost stands on the pending list (simulation_cost).
     - the CI wall time recorded in the README
   * - R20
     - With the whole macro in the deck, the held-clock operating point needed gmin stepping, which
       drops every .nodeset, so all six runs measured state 1.
     - serious
     - The cmloop deck gives initial guesses for the ring and the sampling units, and takes those for
       the bias and vcmc from a first operating point at the same corner.
     - cmloop bench, whose phase check fails the run if the state is lost
   * - R21
     - A boost in proportion to vdd breaks the 1.98 V rating, a boosted line at power-up puts the
       whole rail across gate oxide, and a pull-up with its well on the line forward biases.
     - serious
     - The rail is regulated near 2.2 V against a reference from the bias (2.16 V to 2.20 V mean over
       the corners, gate bench), its pMOS wells sit on the rail, whose reservoir now sits between the
       rail and vdd (R30), and the boost stays off until the mean of outp and outn passes about
       0.45 V (R29), the bias runs and the clock runs. Thin-oxide stress in the gate bench is 1.89 V at ss_cold and 1.91 V at
       tt, but 2.10 V at ff_hot, where vdd is the 1.98 V rating itself and ordinary logic edges overshoot the rails
       (open, on the pending list). Gate-to-body is printed apart and not counted.
     - gate bench (gate_on_resistance, gate_stress) and powerup bench (powerup_stress) at every corner
   * - R22
     - An ADC that clears its capacitor loads O with G_O R = 0.25 and widens the swing at H beyond
       the headroom budget.
     - serious
     - The ADC keeps its charge while it holds. Every bench that includes benches/drive.spice loads
       the output with a kit MIM capacitor between two kit transmission gates, tracking 50 ns in
       every 100 ns. The clearing case was run once outside CI and is recorded in the README. The
       ADC's switches are wide enough to settle a track over about 26 time constants at ss_cold,
       since narrower ones distorted the output (doc/failures.rst).
     - trim bench (hd3_dbc) at every corner and at the crossings (doc/crossings.rst)
   * - R23
     - The gain was centred without the ADC's loss, and series segments make the top step the largest.
     - serious
     - The charge-keeping ADC adds no DC loss, so code 8 stays near 20 dB (trim bench at tt, 20.00 dB
       at code 8, schematic). The trim is centred at code 9 with segments a little off binary (R14).
     - gm bench (trim_span_low, trim_span_high, gm_largest_step); trim bench at every corner
   * - R24
     - A continuous model with a plain conductance missed the 0.4 dB that the switched ADC load costs
       at 2 MHz.
     - serious
     - The ring was centred by simulation with the switched load and 10 fF of estimated wiring on each
       sampling unit, at CH, CM and CO of 60, 65 and 44 MIM units (C/CS about 14.8). On the
       extracted core the whole circuit gives -1.11 dB to -1.16 dB at 2 MHz at tt, -1.11 dB to
       -1.13 dB at ss_cold and -1.18 dB to -1.25 dB at ff_hot, and 34.1 dB or more at 10 MHz
       (response bench, codes 0 and 15, CI run of commit f9d01b5).
     - response bench at every corner and over five mismatch samples
   * - R25
     - The core bench put ideal sources in place of IP blocks.
     - minor
     - The real-block drive lives in the main configuration, whose function, trim, response,
       powerup, cmloop and cmstep benches drive the extracted core from the transistor
       transconductor, CMFB, bias, boost, generator and sequencer with the ADC's switched load. The
       core's own bench holds the core alone on the stand-ins that its locked row names (R34). The
       phase on-time is read at the switch gates from the boosted edge (phasegen bench).
     - the whole-circuit benches of signoff/flarix.toml at every corner; phasegen bench
       (phase_on_time)
   * - R26
     - No bench held the binding rows on the extracted core, and a sampling unit wired across the
       array could carry 30 fF more than estimated while DRC and LVS stay clean.
     - serious
     - The core is drawn by layout/flarix_core.tcl with each sampling unit beside its own six gates
       and the ring nets as buses. signoff/flarix.toml simulates its extraction in every bench, and
       signoff/flarix_core.toml holds DRC, LVS and the core bench. The six unit nets extract within
       0.06 fF of each other. Their total of 32.7 fF misses the 10 fF wiring budget, most of it from
       the generator cells themselves (pending list). A planted fault routes one unit net the long
       way, adding 30 fF.
     - unit_net_spread on the extraction and the planted layout fault; every binding row on the
       extracted core
   * - R27
     - Holding rst_n low after the supply ramp leaves the output common mode unset.
     - serious
     - The pin table requires rst_n high by the end of the supply ramp, and the powerup bench releases
       it at 200 ns, exactly the end of its ramp, with the 1 us still counted from there.
     - powerup bench (cm_startup) at every corner
   * - R28
     - The ADC's sampling capacitor was treated as always connected.
     - serious
     - benches/drive.spice switches the capacitor as the ADC does, synchronous with clk. With the clock
       stopped (cmloop) it stays tracking.
     - function, response, trim, powerup and cmloop benches, which include benches/drive.spice
   * - R29
     - The boost's detector tripped near 0.65 V, 50 mV above its reference because its hold-off
       pull-up fought a 2.5 uA tail, and only about 10 mV below the 0.66 V where the plain ring
       stalls with the boost off at ss_cold, so a small offset could leave the boost off for good.
     - serious
     - The detector is a pMOS pair that compares the mean of the outputs with 10/14 of the boost's
       reference, near 0.44 V, and its hold-off pull-up is released through an RC about 130 ns after
       the bias runs and then carries no current. Its trip lies 11 mV to 18 mV above its reference at
       tt, ss_cold and slow_cross, and 20 mV below it at ff_hot, 208 mV below the stall level at
       ss_cold and 260 mV below it at slow_cross (doc/crossings.rst).
     - enable bench (boost_enable) at every corner and over five mismatch samples at ss_cold
       (boost_enable_mismatch); trip bench (boost_trip, reported); powerup bench (cm_startup)
   * - R30
     - The keeper's source junction charged the reservoir from vdd through every supply ramp, and in a
       slow ramp with rst_n high the boost could regulate to 2.2 V with vdd near 1.2 V, where the line
       drivers' thick pMOS devices, held off only by their gates at vdd, conduct. No precharge can
       hold the rail within 0.3 V of vdd while vdd is still low.
     - serious
     - The reservoir sits between the rail and vdd, so the rail follows every ramp. A second
       comparator stops the pump while the rail is above 1.44 times vdd. The pump's bottom-plate
       pull-ups are 0.2 um long, which slows the edge that lifted a flying node above the rail.
     - powerup bench (rail_well_forward) and enable bench at every corner; railramp bench
       (rail_above_vdd), a 2 us ramp with rst_n high and the outputs at 0.9 V, at every corner
   * - R31
     - From 001001 the one-hot ring stepped through 010010 and 100100, so phases 1 and 4, then 2 and
       5, then 3 and 6 were on together, and two sampling units tied each node to its opposite side.
     - minor
     - The sequencer is a three-bit Johnson count. Each of its eight register values decodes to one
       output at most, and a majority term on the middle bit loads a legal code from either illegal
       one at the next clock. Its netlist has 196 kit transistors where the ring had 242. With three
       bits there are eight register values, not the 64 of six flops, and the bench starts from each.
     - logic bench (logic_bench) on the RTL and the gate netlist, which counts every clock with
       outputs that are not neighbours as a failure; flow bench; cmloop bench with the count's
       nodeset; planted fault recovery_term_dropped
   * - R32
     - The 10 MHz rejection depends on the tone's phase against the ADC's 10 MS/s switching, which
       folds the tone onto itself, and the bench read one phase fixed by accident.
     - serious
     - The 10 MHz tone moves a quarter period at the step's reversal, and the two halves give the
       direct and folded terms H0 and H1. The rejection is read at the worst phase, where the output
       is abs(H0) + abs(H1). A first reading also showed that the ADC's edges kick the output at
       10 MHz in proportion to its DC level, so each code runs the step alone as well and that kick
       is taken out (doc/failures.rst). The single-phase figure is printed beside the worst one.
     - response bench (rejection_10mhz) at every corner, and tests of the solution on records of
       known H0 and H1 in both orders
   * - R33
     - The cmstep figure read the bench ADC's kick, 5 mV peak to peak of common-mode ripple at
       ff_hot, and gave 1442 ns.
     - minor
     - The cmstep post averages the common mode over each 100 ns ADC period before the 2.5 mV band
       is applied, and the bench ADC's nfet is 12/0.35 beside its 24/0.35 pfet, so the two release
       nearly equal charge at 0.9 V (adc_switch bench).
     - cmstep bench (cm_step_settling, reported) at every corner
   * - R34
     - R25 put the transistor macro into the core bench of the drawn core's configuration, where a
       bench that holds undrawn cells stands on its schematic item, so core_response_2mhz could not
       pass while the locked row names the core alone.
     - minor
     - The core bench holds the extracted core alone, on a Norton drive with the transconductor's Gm
       and loss at H at tt, a common-mode hold for the CMFB, the ADC's switched load, and phase lines
       from pulse sources at the generator's levels and edges. signoff/flarix_core.toml lists the
       core alone.
     - core bench (core_response_2mhz) in signoff/flarix_core.toml at every corner
   * - R35
     - With half of the CMFB's 45 uA of steering, the 1 MHz channel's ring brings H to 0.9 V only
       650 ns after the ramp at ss_cold, and the output common mode is 62 mV off 1 us after it.
     - serious
     - The CMFB keeps its whole steering range in both channels. With bw high the transconductor's
       mode tails turn off through a ramp, the loads follow them through their replica, and the
       steering pair keeps its current. A pull-down brings the loads' gate from vdd at power-up.
     - powerup_1mhz bench (powerup_1mhz_cm) at ss_cold in CI and at every corner in `make
       second-channel`; cmfb bench (cmfb_alone_margin_1mhz) at every corner
   * - R36
     - A leaner count or an event-driven sequencer barely moves the cost of a simulated microsecond.
     - serious for CI
     - The transistor sequencer stays, extracted from the routed block. The 1 MHz channel's rows run
       at the corners that the simulation budget names, and the cost stays on the pending list.
     - the README's table of simulated microseconds and the CI cost in signoff/pending
       (simulation_cost)
   * - R37
     - No practical precharge holds the rail within 0.3 V of vdd early in a ramp.
     - serious as written
     - As R30, the reservoir between the rail and vdd, judged by the forward bias of the rail-well
       junctions.
     - as R30
   * - R38
     - G_H R at code 8 spreads from 0.091 to 0.160 over the corners, and fixed sense resistors would
       set the two channels 0.026 apart.
     - minor
     - The CMFB's sense resistors switch with bw between 330 kOhm and 660 kOhm, about 28 R in each
       channel, and G_H R is judged within 0.05 of the centring value in both.
     - gm bench (loss_at_h, loss_at_h_1mhz) at every corner; the response rows of both channels
   * - R39
     - Scaling every degeneration resistor by one factor puts the 1 MHz channel's top trim step at
       0.58 dB.
     - moderate
     - The trim segments double exactly with bw, and a fixed mode segment in series takes the rest
       of the degeneration, sized so that the 1 MHz channel's untrimmed gain sits on the trim's
       centre.
     - gm bench (gm_largest_step_1mhz at every corner, trim_span_low_1mhz and trim_span_high_1mhz at
       tt); trim_1mhz bench (gain_1mhz)
   * - R40
     - A clean clone ran .ci/run in 7,223 s and 881 CPU-minutes on 8 cores, past CI's 7,200 s. Its
       whole-circuit benches simulated about 216 us.
     - serious
     - The budget is set in simulated microseconds. Each whole-circuit window is as short as its
       settling needs, the response bench makes one run a code, the trim's probes read one level, a
       mismatch sample runs only what a sampled row reads, and benches that read no distortion use a
       0.5 ns step limit. The README's table counts the microseconds of each bench.
     - the README's table of simulated microseconds, each window's run at twice its length
       (doc/simulation.rst), and the CI cost in signoff/pending (simulation_cost)
   * - R41
     - The sequencer's kit-cell netlists carry no junction areas and no wiring.
     - moderate
     - Every whole-circuit bench simulates the Magic extraction of the stock flow's routed block
       (capacitance only, with junction areas) through the layout key of flarix_seq.
     - signoff/flarix_seq.toml (DRC, LVS against the flow's final netlist, sequence_in_turn at every
       corner, planted fault sequence_outputs_swapped); every bench of signoff/flarix.toml
   * - R42
     - At 1.98 V and 85 C the kit's own inverters overshoot the 1.98 V rating on their edges, so the
       stress over every device at every instant cannot be met by vdd logic at ff_hot.
     - serious
     - gate_stress and powerup_stress carry out_of_reach with three recorded attempts each and a run of
       the kit's inverter chain at ff_hot (2.084 V with one inv_1 load, 2.037 V with four). Both stay
       printed as unmet, and a second figure holds what the boost adds (R47).
     - gate and powerup benches; benches/inverter_chain.sp (crossings/inverter_chain.toml, outside CI)
   * - R43
     - The output common mode's static error (-16.4 mV at ss_cold, +13.8 mV at ff_hot) was unexplained
       and not shown under mismatch.
     - moderate
     - The transconductor and its CMFB set it (README, Results). The enable bench prints the output
       common mode 1 us after the ramp.
     - cm_end_mismatch, five samples at ss_cold; cmfb block runs at the corners and supplies (README)
   * - R44
     - A budget of 130 us at 75 s a microsecond does not fit 60 minutes on the slower machine.
     - serious
     - As R40, with 110 us for the 2 MHz channel.
     - as R40
   * - R45
     - The 1 MHz channel at three corners would add about 72 us.
     - serious
     - In CI the 1 MHz channel's gain, HD3, response, rejection, mode change and supply current run
       at tt, its power-up and the boost's enable samples at ss_cold, and its phase margin at every
       corner by AC. `make second-channel` runs every row at the three corners and records them.
     - the CI rows of the 1 MHz channel; records/second_channel.md
   * - R46
     - The shortest windows leave little room, and a probe that reverses the input needs about 1.8 us.
     - moderate
     - The trim's probes read one level after a code change and settle 0.7 us. Each window was run at
       twice its length at tt, and the README lists what each run gave. The response bench's sample
       window misses that check by 6 mdB at code 15 (doc/simulation.rst).
     - the README's table; doc/simulation.rst
   * - R47
     - An out-of-reach stress row at ff_hot would hide stress that the boost adds.
     - serious
     - The gate and powerup benches print stress_boost_max_v, over every thin-oxide device with a
       terminal on the rail or an nfet phase line, read only while that terminal is above vdd.
     - gate_stress_boost and powerup_stress_boost at every corner; tests of the reading with a
       device whose boosted terminal is below vdd at its worst instant
   * - R48
     - The boost's enable samples run in the channel that does not bound them.
     - serious for that row
     - The enable bench runs with bw high, so the five samples at ss_cold read the channel that
       trips the detector latest.
     - boost_enable_mismatch and cm_end_mismatch, five samples at ss_cold with bw high
   * - R49
     - On 2 cores of a slow machine even the budget does not fit.
     - moderate, later
     - None yet. Fewer devices in the boost and the sequencer, and device bypass where no gain is read,
       are the levers left.
     - signoff/pending (simulation_cost)
   * - R50
     - The routed sequencer held 26 cells against the 14 that the benches simulated.
     - serious
     - The flow is set for a block inside the macro. It places no port buffers, its clock tree is one
       clkbuf_2 (flow/post_cts.tcl), and hold is repaired only where a corner misses. With bw's hold
       flop and the synchroniser's clock gate the routed block holds 20 cells and no hold buffer, and
       its extraction is what every bench simulates.
     - as R41; flow bench (flow_routed, flow_slack_slow, flow_slack_fast)
   * - R51
     - The trim read 1.0 us after a supply ramp kept too high a code, since the mode tails' gate still
       charged through its ramp.
     - moderate
     - A switch holds that gate at the bias until the boost runs.
     - trim_powerup_gain at ss_cold
