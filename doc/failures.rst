Design failures
===============

Each failure met while building the first cut, with its cause and its fix. The figures come from
schematic runs made while designing, outside CI, unless a bench of signoff/flarix.toml is named.

Bias held a 2 uA state at ss_cold
---------------------------------

The first start-up branch kicked vbn. At ss_cold a transient from a supply ramp settled at about 2 uA
instead of 28 uA, while the operating point showed the right current. The kick now pulls the PMOS
mirror's gate (vbp) towards vss, and a sense device on vbn turns it off. The bias bench ramps the
supply in a transient for this reason and never trusts the operating point.

Short input pair loaded H too much
----------------------------------

With the pair alone at L = 0.35 um, the transconductor's output resistance gave G_H R of about 0.43
against the budget of 0.15. Cascodes of nfet_01v8_lvt were added above the pair, which brought G_H R
to 0.12 to 0.16 over the corners.

Transmission gates too weak at tt
---------------------------------

Gates of W = 2 um and 4 um reached 3.2 kOhm at 1.06 V at tt. They were widened to 3 um and 6 um
(2.1 kOhm). At ss_cold the gates still do not conduct around 0.9 V. That failure is open (finding R18
of the design review).

Held states collapsed to state 1
--------------------------------

With .nodeset on the sequencer's flops alone, the generator's slices, which form a ring through the
phase lines, made the first Newton solve fail. ngspice then used gmin stepping, which keeps a nodeset
only for its first step, and every held-clock run landed in the reset state. The same happened again
once the whole macro was in the deck. The fix is a nodeset on the slice nodes too (written by
flarix.seqnet) and initial guesses on the ring, the bias and vcmc in the cmloop deck. Fixed guesses
taken at tt sent ss_cold into gmin stepping, so the deck now takes the bias and vcmc guesses from a
first operating point at the same corner.

Nodeset written for the wrong hierarchy
---------------------------------------

The nodeset file was generated with the sequencer's standalone prefix, and make did not rebuild it when
the prefix in the Makefile changed, so ngspice refused the cmloop deck. The rule now depends on the
Makefile.

Measures that ngspice did not run
---------------------------------

A .meas in the netlist of a deck whose control block starts the transient with `run` was never
evaluated, and a measure of v(outp,outn) failed when only v(outp) and v(outn) were saved. Every
measure now sits in the control block on vectors built there. Two-argument min and max in the phase
generator bench failed under the sign-off start-up file and are written out with abs.

Whole circuit over its simulation budget
----------------------------------------

The first whole-circuit run took about 85 s of CPU per simulated microsecond with a 0.1 ns step limit
and Gear integration. Dropping the step limit, using KLU and setting trtol = 20 brought it to about
46 s per microsecond with the output within 1e-4 of the default. It is still over the budget of 30 s
(finding R19).

With the extracted core, the boost and the ADC's switches the cost rose to about 110 s per microsecond.
The function deck of the CI run at tt was cut to 0.4 us and run by hand outside CI, with one change at
a time. The deck as it stands took 44 s, with 4.8 Newton iterations per time point and three quarters
of the time in loading the devices. The sequencer's kit cells (242 transistors) took half of it, since
the same deck with ideal pulses in place of the sequencer took 22 s. The boost took a seventh of it
(38 s without it). Neither can leave a whole-circuit run, so they only show where the time goes. Three
settings of the simulator were tried.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Setting
     - CPU for 0.4 us
     - Outcome
   * - as in CI (KLU, trtol = 20)
     - 44 s
     - reference
   * - device bypass (bypass = 1)
     - 33 s
     - rejected, since the function bench's 3 us at tt gave 19.54 dB against 19.75 dB
   * - Gear integration
     - 57 s
     - slower
   * - abstol of 1e-10 A and 1e-9 A
     - 66 s, 67 s
     - no fewer iterations (25,249 and 25,195 against 25,358), and slower under the load of the
       other runs

The cost therefore stays over its budget, and simulation_cost stays on the pending list.

CMFB sense resistors under 20 R at ff_hot
-----------------------------------------

The sense resistors were sized at 265 kOhm, 20 R at tt. At ff_hot the switched-capacitor resistance
rises to 14.3 kOhm with the low MIM, while res_high_po falls with its low corner, so they came to
241 kOhm against 286 kOhm. They are now 330 kOhm at tt, about 300 kOhm at ff_hot.

Binary trim segments left no margin
-----------------------------------

With binary series segments the gain goes as the inverse of the degeneration, so codes 0 and 15 reach
2.6 dB from code 9 with a top step under 0.5 dB only for a segment ratio dR/X between about 0.058 and
0.059, and the top step at ss_cold is 1% larger than at tt (gm bench, schematic). The segment lengths
now sit a little off binary, fitted by simulation of the sixteen codes, which leaves about 0.02 dB on
the upper span and on the largest step and 0.07 dB on the lower span at tt.

Ring centred for a fixed ADC capacitor
--------------------------------------

With the ADC's capacitor switched as the converter samples it, the response at 2 MHz moved from
-0.90 dB and -0.95 dB to -1.31 dB and -1.37 dB at codes 0 and 15 (response bench at tt, schematic, old
counts). The ring was re-centred with the switched load and 10 fF of estimated wiring on each sampling
unit, at CH, CM and CO of 60, 65 and 44 MIM units.

Sampling unit wiring lowered the gain
-------------------------------------

The 10 fF of estimated wiring on each sampling unit raises CS by 2.5%, so R = 1/(fS CS) falls and the
DC gain fell by 0.20 dB at every code (response bench at tt, schematic). The fixed part of the
degeneration was shortened and the segments refitted, so that code 8 again gives 20.0 dB.

Pump charging switches stopped a threshold below vdd
----------------------------------------------------

The boost's first doubler gated each thick-oxide charging nfet from the other flying capacitor, which
the regulation holds near the rail. At ss_cold that gate sat about 2.3 V against a threshold of about
1.3 V with the source near vdd, so each capacitor recharged only to 1.1 V to 1.3 V and the rail
reached 2.0 V after 200 ns. A small unloaded doubler now drives those gates from vdd to nearly twice
vdd (schematic runs of the gate bench's circuit at ss_cold, outside CI).

Pump transfer switches weak at ss_cold
--------------------------------------

The thick pfets that pass each flying capacitor to the rail were gated by the other flying capacitor,
which left them about 1.2 V of gate drive against a threshold near 1 V at ss_cold. Widened to 12 um,
they still left the rail at 2.0 V after 200 ns. Their gates now swing from vss to vdd, which holds
them off because the rail never exceeds vdd by their threshold. Gated by nand gates after each bottom
plate, the flying node rose 1 V above the rail for about 2.5 ns in every 100 ns before its switch
conducted, forward biasing its drain into the well on the rail. Each gate now switches a stage ahead
of its bottom plate at both edges, which costs no charge, and with 12 um switches and bottom-plate
edges near 0.5 ns the node stays within 0.35 V of the rail at ff_hot.

Pump returned its charge to vdd
-------------------------------

With the two bottom plates switched by one inverter apart, each charging switch stayed on while its
capacitor rose, and the boost drew 153 uA at ff_hot to deliver 27 uA. Non-overlapping phases from two
nor gates brought it to about 110 uA (schematic runs at ff_hot, outside CI).

Regulation rested with req at mid-rail
--------------------------------------

A continuous comparator of 5 uA with an inverter settled at the point where req sat near mid-rail,
partly driving the pump with the gating logic conducting through. A Schmitt trigger after it made req
a logic level, but the comparator took about 10 ns to follow the rail, which then swung 0.25 V. The
comparator is now clocked and decides once a cycle while clk is low.

Clocked comparator undecided at ss_cold
---------------------------------------

With nMOS inputs near 0.64 V the comparator did not decide within 2.5 ns at ss_cold, and with regular
pMOS inputs their threshold near 0.9 V left too little drive. pfet_01v8_lvt inputs decide at every
corner.

Comparator held its last decision
---------------------------------

Its outputs drove the set-reset latch directly, and the latch's state loaded the two outputs unequally,
so each decision stood until the rail was 0.15 V past its target at ff_hot. Two inverters now take
equal loads whatever the latch holds.

Reference lower than planned at ss_cold
---------------------------------------

The reference copies the bias current through a pfet mirror. At ss_cold the copying nfet's drain sat
near 0.3 V against 0.59 V in the bias, so it carried less current, and the reference came out 0.675 V
at ss_cold against 0.711 V at ff_hot with six resistor units. Four units put both near 0.63 V.

Clock sampler stopped near 1.2 V
--------------------------------

The two passes of the clock sampler shared charge between a node of under 1 fF and run, so with the
leak run settled near 1.2 V at tt. A 10 fF capacitor on the middle node lets each transfer land near
vdd.

Line sense coupled the boosted edges
------------------------------------

A thick-oxide inverter sensing the previous nfet line coupled each 2.2 V edge into its output, 0.3 V
below vss and 0.15 V above vdd, which put 1.92 V on a thin gate at ss_cold (gate bench, ss_cold). A thin
clamp with its gate at vdd now passes the line below vdd less its threshold to a thin inverter, and a
weak keeper lifts the clamp's output to vdd while the line is high. The inverter is short, since at
L = 0.5 um its gate coupled the clamp's fast edge 0.29 V below vss at ff_hot.

Stacked gates kicked past the rails
-----------------------------------

The middles of stacked gates in the boost, its weakly held latch nodes and the transfer gates under
the 2 V swing of the flying capacitors were kicked up to 0.25 V beyond the rails, 2.05 V from drain to
source at tt. The latch is now written by one pfet on each side, small MIM capacitors hold the stack
middles and the latch nodes, and the transfer gates have their own drivers.

Thin-oxide stress at ff_hot, open
---------------------------------

At ff_hot vdd is 1.98 V, the rating itself, so any overshoot of a logic node beyond the rails counts
against the 1.98 V row. The boost's and the generator's ordinary gates overshoot by 0.07 V to 0.1 V on
fast edges. The same measurement on the generator as first landed, with its lines at vdd, gave 2.25 V
at ff_hot (a schematic run outside CI). The gate stress row stays on the pending list, and so does the
power-up stress row (below).

Held-clock operating point with the boost
-----------------------------------------

With the boost in flarix_path, the cmloop operating points fell into gmin stepping again, which drops
the sequencer's nodeset. flarix.seqnet now writes a nodeset for the boost's latches and pump nodes, all
set to the boost held off with the clock stopped. A first version named the rail inside the boost,
which is a port, and ngspice refused the deck.

Boost turned on during the supply ramp
--------------------------------------

In a schematic run of the powerup deck at ss_cold, code 15, the common-mode detector's output m1 was
held up only by a long pfet, which does not conduct below about 0.9 V of supply. m1 floated, the
inverter after it pulled it 0.4 V below vss as vdd rose, and the boost turned on at 137 ns with the
ring at 0 V. The pump could not run without the bias, so the rail stayed near 0.6 V with the keeper
off, and the ring only started once the detector corrected itself at about 300 ns. The pMOS passes of
the clock sampler could not pull run below their threshold, and its leak needs the bias. A 10 fF
capacitor from m1 to vdd now lifts m1 with the supply, and the passes are transmission gates. At
ff_hot the detector's lvt devices still leaked m1 to mid-rail before the bias ran, and the boost
turned on for 40 ns during the ramp. The detector's output is now also gated by a sense of the bias
current, which holds the boost off until vbn carries current.

ADC sampler distorted the output at ss_cold
-------------------------------------------

The first CI run of this landing found HD3 of -49.25 dBc at ss_cold, at code 14, against -50 dBc. A
run of the whole circuit at ss_cold, code 15, with the 1 MHz tone, read HD3 at every ring
node: -51.9 dBc at H, -54.6 dBc at M and -48.7 dBc at the output, so the distortion arose at the output.
These runs were made outside CI on the extracted core. The bench's ADC switches, kit transmission gates
of 4 um and 8 um with their gates at vdd, reach about 3 kOhm at ss_cold, three times the 0.95 kOhm
swept for the wider gates below, and settle the 1 pF over only eight time constants in 50 ns. The charge that their signal-dependent settling left on the capacitor
came back at every reconnection. Switches three times as wide gave -58.4 dBc at the output, and ideal
100 Ohm switches gave -57.6 dBc, in runs of the same deck. benches/drive.spice now uses the wider
switches, and the README's ADC interface states the switch resistance that the filter needs. The trim
bench at ss_cold then gave -61.7 dBc at code 14.

Boost logic kicked past the rails during power-up
-------------------------------------------------

The first CI run of this landing found power-up stress of 2.263 V at ff_hot and over 1.98 V at tt. In
the powerup bench's record at ff_hot, code 0, g in the boost fell to -0.26 V while gb stood at 2.0 V,
long after the ramp. When g fell, the pfet that it gates in the nor for nb turned on beside the
output, drew the stack's middle node down, and coupled g below vss through the gate. With the pfets of
both nor gates reordered so that the last input sits next to vdd, the same bench gave 2.220 V at
ff_hot and 2.046 V at tt, now at the comparator's output inverters, where the latch's 0.1 ns edges
reached lpb and lqb through the gate overlaps and lifted them 0.19 V past vdd. A MIM capacitor of
about 8 fF on g, lpb and lqb gave 2.197 V at ff_hot, in a nor gate of the generator, and 1.978 V at
tt, in the comparator's reset device. The figures after the first come from runs of the powerup bench
outside CI, on the extracted core and with the earlier, narrower ADC switches. ff_hot stays on the
pending list, as for the gate bench.

Loss at H over its budget at ff_hot
-----------------------------------

The model bench's transconductor run reads G_H R at code 8 as 0.119 at tt, 0.091 at ss_cold and 0.160
at ff_hot, against the plan's 0.15, from `signoff sim signoff/flarix.toml model` at each corner. Both
factors rise at ff_hot. G_H is 12.1 uS there against 10.2 uS at tt, and R = 1/(fS CS) is 13.2 kOhm
against 11.6 kOhm, since the MIM is low. Which devices lower the output resistance was not looked
into. The response rows still hold at ff_hot, so nothing was changed, and the budget stands on the
pending list (loss_at_h).

Model read its step gain high
-----------------------------

The model's first DC reading lay 0.024 dB above Gm R in the lossless case. The mean over the reading
window interpolated its last point across the change of level, so part of the new level leaked into
the old one. The model bench now averages over whole held phases only, and the lossless ring reads Gm R
exactly once settled (tests/test_model.py).

Icarus refused the model's arrays and the bench's references
------------------------------------------------------------

Icarus 13 has no unpacked array parameters, so the model takes each ring node and sampling unit as its
own real parameter and gathers them by index in small functions. It also has no ref ports, so the reset
test picks each copy's state by a function, and it refuses a force from an automatic variable, so the
logic bench forces one module-level variable onto the six state nets. In the gate netlist a forced flop
output is held through one rising edge and released 1 ns after it, since a released net at once takes
its flop's output again.

Power-up reset missed by the RTL
--------------------------------

A variable set to 0 in its declaration makes no event at time zero, so the RTL's negedge reset did not
fire for a reset held low from power-up, while the kit's cell models did. Both logic benches now start
rst_n unknown and drive it low 0.5 ns later, as at the start of the supply ramp.

Flow's fanout count crashed OpenROAD
------------------------------------

sta::max_fanout_violation_count crashed OpenROAD with signal 11 when no fanout limit was set. The flow's
timing script counts slew and capacitance violations only.

Flow synthesised its own netlist
--------------------------------

The first flow script let the stock flow synthesise the RTL, which gave or4 and nor2 cells where the
netlist of every whole-circuit run has or3 and nor3. The flow now takes the netlist that make writes
(SYNTH_NETLIST_FILES), so the routed block holds the simulated cells with the clock tree and hold
buffers that the flow adds.

Illegal sequencer states joined opposite nodes
----------------------------------------------

The one-hot ring cleared an illegal state by loading s1 only when s1 to s5 were low, but it shifted
every hot bit meanwhile. From 001001 it stepped through 010010, 100100 and 001000, so phases 1 and 4,
then 2 and 5, then 3 and 6 were on together for 5 ns each. Each generator slice waits only for its
predecessor, so two sampling units tied each node to its opposite side. The sequencer is now a three-bit
Johnson count. Four of its outputs decode all three bits and two decode two, so each of the six legal
codes sets one output and each of the illegal codes 010 and 101 sets one output too. The middle bit
takes a majority term that loads a legal code from either illegal one at the next edge. The netlist has
five flops and 196 kit transistors, where the ring had eight flops and 242.

Synthesis mapped a power-gating cell
------------------------------------

Given the Johnson count, ABC took the isolation cell lpflow_isobufsrc_1 for one output and a clock
inverter for the feedback. The first is meant for power-gated domains and the second for clock trees,
so neither belongs in plain logic. The synthesis script now keeps ABC off the lpflow and clk cells.

Recovery judged from the outputs
--------------------------------

The first logic bench for the Johnson count took a one-hot output as a legal state. The illegal codes
010 and 101 each set one output, so a plain Johnson count that swaps them forever passed the recovery
check and was caught only by the order check that follows. The bench now reads legality from the count
register itself, and the planted fault recovery_term_dropped fails the recovery check as well.

Common-mode settling read the ADC's kick
----------------------------------------

The cmstep bench's deck applied its 2.5 mV band to the output common mode itself, and at ff_hot read
1442 ns in the CI run of the drawn core. Its bench ADC's 24/0.35 pfet released more charge than its
12/0.15 nfet as the ADC opened, 9.6 fC into each output at ff_hot, so the common mode carried 5 mV
peak to peak locked to the ADC's edges, and the band was last left 48 ns before the run ended. The
cmstep post now averages the common mode over each 100 ns period of the ADC from its track edges
before the band is applied, and the ADC's nfet is 12/0.35, which puts -3.8 fC to 1.7 fC into each
output over the three corners (adc_switch bench). The cmstep bench then reads 435 ns at tt, 499 ns at
ss_cold and 390 ns at ff_hot, with 1.7 mV, 1.4 mV and 3.4 mV of ripple left in the last period (cmstep
bench, extracted core). The old reading of the band on the common mode itself gives 498 ns on the
same ff_hot record. An nfet of the pfet's size, the first try at equal charge, put -11 fC to -16 fC
into each output, since its overdrive at 0.9 V is the larger (hand runs of the same circuit).

Rejection read the ADC's kick as the tone
-----------------------------------------

The first worst-phase reading of the response bench gave 28.7 dB at tt, below the 30 dB row, and 30.7 dB
at the single phase against 34.2 dB in the CI run. The ADC's edges kick the output at 10 MHz in
proportion to its DC level, so the kick reverses with the step. On the core bench at tt with the tones
removed, the output carried 1.17 mV at 10 MHz, against about 2.1 mV from the tone itself, so the bench
read the tone plus the high level's kick in one half and the tone less it in the other. The old single
phase lay in the low half, where the kick partly cancelled the tone. Each code now also runs the step
alone, whose 10 MHz output in each half is taken out before the direct and folded terms are solved.
The response bench, codes 0 and 15 on the extracted core, then reads 33.07 dB to 33.08 dB at the
worst phase at tt, 33.23 dB to 33.26 dB at ss_cold and 32.81 dB to 32.86 dB at ff_hot. The old
phase's reading, rebuilt from the same two runs with the low level's kick, gives 34.21 dB, 34.23 dB and
34.00 dB, against 34.2 dB, 34.1 dB and 34.1 dB in the CI run. The folded term lies 19.5 dB to 19.8 dB
below the direct one. The run of the step alone doubles the response bench's cost, to about 910 s of
CPU a corner.

Boost enable tripped next to the stall level
--------------------------------------------

The common-mode detector's hold-off pull-up stayed on and fought the 2.5 uA tail, so the trip sat near
0.65 V of output common mode, 50 mV above its 0.60 V reference. With the boost held off (a copy of
commit 9a0d09c with its detector output tied low, powerup deck at code 0, extracted core, runs outside
CI), the plain ring levels off near 0.66 V by 0.8 us at ss_cold and near 0.73 V at slow_cross, and then
creeps to 0.729 V and 0.767 V by 3 us. The detector now compares the mean of the outputs with 10/14 of
the reference, about 0.45 V, on a pMOS pair, since an nMOS pair near 0.45 V starves its tail at
ss_cold. Its hold-off pull-up carries no current once released.

Boost ran with the ring near 0 V
--------------------------------

The first hold-off of the new detector was released as the bias sense fell. cmref rises about 100 ns
after the bias, and the hold's long pfet was too weak to beat the mirror's leakage, so m1 sat near
mid-rail, and the enable bench at ff_hot (signoff sim, extracted core) showed the boost running from
20 ns to 70 ns after the ramp with the ring at 0.03 V. The hold now releases through an RC of about
130 ns after the bias runs, and its pfet is 1 um by 0.5 um. The enable bench then gave one rise of the
enable at each of tt, ss_cold and ff_hot.

Pump's transfers forward-biased the rail's wells at ff_hot
----------------------------------------------------------

With the reservoir moved to vdd, the enable bench at ff_hot (signoff sim, extracted core) read 0.455 V
of forward bias on the source of a transfer switch, whose flying node rose above the rail in the
pump's first steps after the enable, while the boost ran too early (above). Bottom-plate pull-ups at
L = 0.3 um slow the rising edge that lifts the flying node. With the later hold the same bench read
0.264 V, but the pump then took over 200 ns to raise the rail at ss_cold, and the gate bench at ss_cold
read 3.18 kOhm with a mean rail of 2.02 V. With the pull-ups back at L = 0.15 um the enable bench at
ff_hot read 0.418 V. At L = 0.2 um it reads 0.350 V, and the gate bench at ss_cold 1.317 kOhm
(both runs in a copy of the final tree, outside CI).

Thin-oxide stress at ff_hot, third attempt
------------------------------------------

The gate bench at ff_hot (signoff sim, schematic blocks) gave 2.104 V before this attempt, from drain
to gate of a bottom-plate driver of the pump. The driver's input inverter overshot vdd by 0.05 V as the
nor gate before it rose in under 0.1 ns, while the flying capacitor pulled the bottom plate 0.07 V
below vss as the other plate fell. Each try below slowed edges and was run on that bench at ff_hot.

.. list-table::
   :header-rows: 1

   * - Change
     - Stress
     - Where
   * - Detector, rail limit and reservoir of this landing, drivers as landed
     - 2.104 V
     - gate to drain of a bottom-plate nfet
   * - Inverters before the bottom-plate drivers and drivers of the transfer-switch gates at half width
     - 2.105 V
     - the same device on the other side
   * - The same, with the bottom-plate drivers at L = 0.3 um and the nor gates' pull-ups at half width
     - 2.172 V
     - drain to source of a bottom-plate pfet at 9 ns, the plate held weakly below vss
   * - Bottom-plate pull-ups alone at L = 0.3 um
     - 2.149 V
     - drain to source of a bottom-plate pfet at 7 ns

Halving the inverters lightened the nor gates' load and made their edges faster, and weaker bottom-plate
drivers let the flying capacitors push the plates further past the rails. The pull-ups stay at
L = 0.2 um for the rail's wells (above). With them the gate bench gives 2.105 V at ff_hot, gate to
drain of a bottom-plate nfet, and 1.949 V at tt. The clean-clone CI run of commit e9628dd gives the same
2.105 V, read there as drain to source of a bottom-plate pfet. The powerup bench at ff_hot (extracted core) gives
2.198 V, gate to drain of the first device in a generator slice's enable gate, as the feedback
inverter's output fb rises past vdd while the enable falls below vss. Two slower feedback inverters
were run on the powerup bench at ff_hot, code 0 alone, in copies of the merged tree outside CI. With
its pull-up at half width the stress fell to 2.187 V, and with both its devices at L = 0.3 um to
2.188 V, and the worst moved in both to the gate of the slice's turn-off pull-up, driven by the
sequencer's output cell. The first cost 40 ps of on-time at ss_cold (phasegen bench, 4.383 ns). Neither
was kept, since the row stays missed by 0.2 V while the on-time margin shrinks.

Held state lost at ss_cold
--------------------------

The first clean-clone CI run of this landing stopped in the cmloop bench at ss_cold, code 0, where state
2 came up with phase 1's lines set. With the boost's new detector, delayed hold and rail limit, the held
operating point at ss_cold needed more than ngspice's default 100 Newton iterations, and the gmin
stepping that followed dropped the sequencer's nodeset. The deck now allows 1000 iterations, and a run
of states 2 and 3 at ss_cold, code 0, converged without gmin stepping and held each state (signoff sim,
extracted core, outside CI). At tt and ff_hot the operating points converged before and after.


HD3 followed the length of the trim's search
--------------------------------------------

The trim switched its 1 MHz tone on by altering the source with no delay, so the sine's phase counted
from time zero and the tone began with a step of whatever value the sine had when the search ended. The
ring's ringing from that step was still comparable with the 0.1 mV third harmonic after 1 us, and HD3
read -66.8 dBc at tt against -63.9 dBc in a run with twice the search timing (trim bench, extracted core,
runs outside CI). The tone now starts at zero phase when it is switched on, and the two runs then gave
-65.1 dBc and -65.5 dBc.

Rail-well reading moved with the step limit
-------------------------------------------

At a 0.5 ns step limit the enable bench read the rail wells' forward bias 10.7 mV lower than at 0.1 ns
(0.2945 V against 0.3052 V at tt), more than a tenth of the margin that the 0.4 V limit leaves. No row
reads that figure from the enable bench, so the bench runs at 0.5 ns without it, and rail_well_forward
reads it from the powerup bench at 0.1 ns.

The ADC mixed the 2 MHz tone beside the 10 MHz tone
---------------------------------------------------

In the first one-run response deck the 2 MHz tone stayed on while the 10 MHz tone was read over 300 ns
stretches, and code 0 at tt read 19.6 dB of rejection against 33.1 dB before. The ADC's 10 MS/s
sampling moves the 2 MHz output to 8 MHz and 12 MHz, which a 300 ns stretch cannot part from 10 MHz.
The 2 MHz tone now starts with the ramp, after both 10 MHz stretches, and the ramp's reading fits the
mixing products at 8, 12, 18, 22, 28 and 32 MHz as well.

The response ramp was read before it settled
--------------------------------------------

Read from 0.7 us to 1.2 us after its start, the ramp's slope gave 17.40 dB of DC gain at code 0 at tt,
where a run of twice the window gave 17.25 dB, and the 2 MHz response read 0.18 dB low. The ring's error
falls only about seven times every 300 ns, so the reading now starts 900 ns after the ramp does. A ramp
of 10 mV a side was still moving by 0.07 dB from one 100 ns step of the window to the next at code 15,
because the 2 MHz tone's start rings the ring by an amount that does not follow the ramp, so the ramp
reaches 20 mV a side.

The 10 MHz tone's move rang the output
--------------------------------------

Moving the 10 MHz tone a quarter period in 1 ns leaves a 6 mV ring at the output, which moved the second
stretch's reading by up to 1 dB when the stretch started at the move. The second stretch starts 200 ns
after it.

The common-mode step came before the common mode had settled
------------------------------------------------------------

With the vcm step at 400 ns the cmstep bench at ff_hot read a move of 18.5 mV for the 50 mV step, since
the output common mode starts from the operating point 110 mV high there and was still 13 mV off at
400 ns. The step now comes at 800 ns in a 1.6 us run.

The routed sequencer's ports lay on no metal
--------------------------------------------

The stock flow's stream-out draws each port of the routed sequencer in the pin purpose only, and the clk
label sat at 0.40 um, beyond the routed wire that starts at 0.46 um. Magic therefore found no port on any
signal net, and the first LVS of the extraction failed with 117 nets against 109. `make` now draws each
pin shape in its metal before the extraction (`python3 -m flarix.flow --layout`).

The clock tree would not shrink
-------------------------------

For five flops TritonCTS built a root buffer and two branch buffers whatever cluster size, diameter or
buffer distance it was given. flow/post_cts.tcl moves the flops onto the root buffer's net and removes
the branch buffers before timing is repaired. The hold repair at the fast corner still finds the count's
reset removal check 52 ps short, so one dlygate4sd3_1 stayed after the second synchroniser flop. With
the synchroniser's clock gated the hold repair adds no buffer, and the routed block holds 20 cells.

Phase line kicked above vdd at its falling edge
-----------------------------------------------

The thick pull-up pfet and the cascoded pull-down of each nfet phase line shared one gate node, so the
pfet's channel and overlap charge reached the line before the pull-down conducted and lifted it about
38 mV above the rail. With the routed sequencer's extraction in place, 13 ns after the supply ramp at
ff_hot, with the rail at 1.967 V and the ring still at 0 V, that put ph1 at 2.000 V and a core switch at
1.984 V from gate to drain, and the boosted-stress row of the powerup bench missed. The pfet's gate now
has its own inverter with a weak pull-up, so it rises after the pull-down's gate, and the lines stay
within 5 mV of the rail (1.565 V at ff_hot). Four sizings were run on the powerup and phasegen benches
at ff_hot: a long pull-up drew 255.7 uA in the generator bench, the kept one 249.2 uA, a smaller en2b
nfet 248.9 uA and the landed en2b inverter 253.3 uA. The lighter en2b node now rings on successive time
points at its turn-on, and the stress over every device in the powerup bench rose to 2.220 V at ff_hot
and 1.990 V at tt (from 2.193 V and 1.978 V), at the gate to drain of the en2b inverter's nfet. That row
stays out of reach at ff_hot, and its tt figure is now over the rating too.

Sequencer ports compared by order
---------------------------------

The flow's final netlist lists its ports by name, with bw first, so flarix.seqnet rejected it as a
netlist whose ports differ from the RTL's. The check had compared the port order, which matched only
while the RTL's order was also alphabetical. seqnet now compares the set of ports and writes the
subcircuit in the RTL's order.

Logic bench judged a cut phase by process order
-----------------------------------------------

The first logic bench with bw flagged a phase out of turn after a deposited register value. It switched
its phase tracking on at the same instant as the sample after a rising edge, so the order of the two
processes decided whether the deposit's cut phase was judged. Tracking now switches only at a falling
edge.

Load halves' gate passed by a pfet
----------------------------------

The pass device of the mode half of each fixed load was first a pfet, which cannot pass vbl (near
0.48 V at tt, below its threshold from the source side). The mode halves ran on a gate a few mV off,
and the output common mode moved by 7 mV in the 2 MHz channel (gm bench, tt). The pass device is now an
nfet with the complement of bw on its gate.

Halved load diode moved the mirror
----------------------------------

Splitting the load diode into two 6.8 um devices, one of them switched with bw, moved the mirror by the
narrow-width effect (a 6.8 um pfet at l = 2 carries 9% more than half of a 13.6 um one near threshold)
and the output common mode by about 9 mV in the 2 MHz channel (gm bench, tt). The replica and its diode
now stay whole in both channels, which costs about 10 uA in the 1 MHz channel.

Loads halved exactly with the tails
-----------------------------------

With the fixed loads halved exactly with the tails, the steering pair carried half its current in the
1 MHz channel, the error amplifier sat unbalanced and the output common mode sat 50 mV high (gm bench,
tt). The switched part of each load is therefore a little larger than the part that stays on (113 um and
87 um), so the loads carry 30 uA less than the tails in both channels and the steering pair keeps its
operating point (0.39 mV at tt).

New nodes without a guess dropped the held state
------------------------------------------------

With the switched transconductor and CMFB, the cmloop deck's first operating point fell back to gmin
stepping, which dropped the sequencer's nodeset, and state 2 of code 0 came up with a phase line at the
wrong level (cmloop and cmloop_1mhz at tt). The new nodes had no guess: the transconductor's mode gates
and the complement of bw, and with bw high the CMFB's sense midpoints, which float behind 330 kOhm once
their switches open. The deck now guesses them.

Headroom read from the wrong channel's gain
-------------------------------------------

The gm bench first read the headroom with the swing taken from the last channel's gain at code 8, which
after the channel loop was the 1 MHz channel's, and gm_headroom read 46.8 mV at ff_hot in place of
42.8 mV. Each channel now takes its own gain.

Synchroniser clocked on every edge
----------------------------------

With bw the sequencer gained a hold flop and its gates, and the generator bench read 259.3 uA at ff_hot
against the 250 uA row. The two synchroniser flops took every clock edge though their data stays high
once reset is released. Their clock is now clk or sync2_q, held high after the release, and the same
bench reads 244.4 uA at ff_hot.

Held state lost behind the synchroniser's clock gate
----------------------------------------------------

After the synchroniser's clock gate the cmloop deck's operating point with state 2 held came up in
state 1 (code 0, tt). The sequencer's nodeset set the two synchroniser flops' inner clock nodes as for
clk low, while their clock is high once reset is released, and the first Newton solve left the held
state. flarix.seqnet now sets those two flops' clock nodes high.

Phase move of the stop tone within 1 ns
---------------------------------------

The response decks first moved the stop tone's phase by a quarter period within 1 ns. In the 1 MHz
channel the step this put into the input still rang at 1 mV to 2 mV, as large as the 5 MHz output, in
the second reading stretch 400 ns later. The move now follows a raised cosine over the deck's move
time, 300 ns in the 1 MHz channel and 1 ns in the 2 MHz channel.

Mode halves switched at once moved H by 0.5 V
---------------------------------------------

The first switched transconductor gave each tail and each fixed load a mode half, whose gate was
switched with bw. On bw falling the load halves' gate node, pulled to vdd in the 1 MHz channel, shared
its charge with vbl, which rose from 0.48 V to 1.0 V and held the loads off for about 250 ns. vbn dipped
from 0.55 V to 0.41 V, H fell by 0.5 V and the modechange bench read 354.7 mV at tt against 50 mV. The
loads are now one device a side, mirrored from a replica whose tails split like the main tails, so the
loads follow the tails through vbl. The mode tails' gate ramps through about 250 kOhm, and the cascode
gate has its own replica that stays whole. The modechange bench reads 23.9 mV at tt in the CI run of commit fdeb38c (extracted core and sequencer,
other blocks schematic).

Narrow replica tails spread the common mode
-------------------------------------------

An intermediate form of the replica had 4.5 um and 5.5 um tails and the offset current of the cascode
gate mirrored from the load diode. The static output common mode spread from -35 mV to +82 mV over the
corners (gm bench). With the replica twice as wide (9.4 um pair, 8.75 um and 11.25 um tails) and the
cascode gate on a replica of its own, the spread is -12.6 mV to +13.7 mV in the 2 MHz channel and
-3.2 mV to +12.7 mV in the 1 MHz channel (gm bench, schematic, CI run of commit fdeb38c).

Loads' gate slow from vdd at power-up
-------------------------------------

With one load device a side, the replica alone had to bring 800 um2 of load gate down from vdd at
power-up, while the cascodes' own replica already let the tails conduct. In the 1 MHz channel the
outputs stayed near 0 V until 550 ns after the start of the ramp, and the powerup_1mhz bench read
259.2 mV and a boost enable at 860 ns at ss_cold. A pull-down now takes the loads' gate while a 1/100
copy of a load carries less than a sink of 1/380 of a fixed tail, and by those sizes releases it near a
third of the loads' current in the 1 MHz channel. A pull-down of 1 um read 455 ns and one of 3 um 395 ns
(powerup_1mhz at ss_cold, outside CI). In the CI run of commit fdeb38c the powerup_1mhz bench reads
29.3 mV and 395 ns at ss_cold, and the 2 MHz channel's powerup bench 15.7 mV and 285 ns there
(extracted core and sequencer, other blocks schematic).

Mode gate ramp on res_xhigh_po
------------------------------

The mode tails' 250 kOhm ramp resistor was first a res_xhigh_po, which ngspice runs slowly and without
its temperature coefficient. It is a res_high_po of 0.35 um by 250 um.

Core deck without the response drive's new parameters
-----------------------------------------------------

The response drive gained the window scale, the tones' frequencies and the phase move's time as
parameters of the deck that includes it, and only the response decks were given them. The core deck of
signoff/flarix_core.toml, which includes the same drive, then stopped the clean-clone run of commit
fdeb38c on undefined parameters. It now sets them as the 2 MHz response deck does.

Trim read too soon after power-up
---------------------------------

The mode tails' gate charged through its 250 kOhm ramp alone at power-up. At ss_cold it lay 44 mV below
the bias 1 us after a 200 ns supply ramp, and its charging current held vbn up to 6 mV low. The first level of
the trim's code-8 step read about 1 dB low, the false offset that the step gave was applied to every
later probe, and the production trim run from that ramp kept code 15 and recorded 20.52 dB
(trim_powerup at ss_cold, extracted core and sequencer). A switch beside the ramp now holds the gate at
the bias until the boost first runs. The gate then lies 2.6 mV high 1 us after the ramp, from the
tails' coupling as the ring starts (both gate figures from a power-up deck of the whole circuit at
ss_cold, run outside CI), and the same run keeps code 14 and records 20.05 dB, as the trim
bench does from the operating point. The powerup bench's boost enable came 205 ns after the ramp at ss_cold,
against 285 ns in the CI run of commit fdeb38c, and modechange read 23.8 mV at tt (runs of `signoff sim`
outside CI).


Trim stop missed in the 1 MHz channel
-------------------------------------

With the ramp bypass in place, the clean-clone run of `.ci/run` on commit ebc4650 ran trim_1mhz at tt
past its stop at 10.2 us. The script asked ngspice to stop when time equals the target, which ngspice
tests to within a few ulps, and the transient went on towards its 80 us end for 75 minutes before that
run was ended. A run of `signoff sim` on the same netlist missed the same stop, while the same sequence
stepped in stops of 10 ns passed 10.2 us at the usual pace. The trim script and the modechange deck now
stop when time is at or past the target. ngspice still puts a breakpoint there, so the run lands on it.
