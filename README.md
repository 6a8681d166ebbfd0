# Flarix

Flarix is a SKY130 hard macro for the baseband of a narrowband receiver. It is a third-order passive
switched-capacitor low-pass filter with a 2 MHz band edge at a 200 MHz clock. A degenerated
transconductor with a 4-bit gain trim turns the differential input into current, a ring of three
capacitors per side filters it, and the output drives the ADC's 1 pF differential sampling capacitor.
The complex poles come from switches and capacitors alone. With the bw pin high the same 200 MHz clock
runs the ring at fS = 100 MHz for a second channel with a 1 MHz band edge and the same shape, and the
transconductor halves its tails and doubles its degeneration, so the gain stays at 20 dB after trim.

```
            +-----------+   hp/hn   +--------------------------------------+   outp/outn
 inp/inn -->| flarix_gm |---------->| flarix_core                          |------------> ADC, 1 pF
            | t0..t3    |     |     |  CH -- CM -- CO per side, six CS     |
            +-----------+     |     |  units rotating H+ M+ O+ H- M- O-    |
                 ^   ^        |     +--------------------------------------+
           vcmc  |   | vbn    |                 ^ ph1..ph6, ph1b..ph6b
            +-------------+   |     +-----------------+   s1..s6   +------------+
   vcm ---->| flarix_cmfb |<--+     | flarix_phasegen |<-----------| flarix_seq |<-- clk, rst_n
            +-------------+         +-----------------+            +------------+
            +-------------+                  ^ rail
            | flarix_bias |--> vbn  +--------------+
            +-------------+         | flarix_boost |<-- clk, vbn, outp/outn
                                    +--------------+--> boost_idle, to flarix_gm
```

## How it works

The inverting loop closes around all three capacitors of each side, so a sampling capacitor visits six
places (H+, M+, O+, H-, M-, O-) before it returns, and the move from O+ to H- inverts its charge. Six
sampling units of 370 fF of MIM plus about 32 fF of switches and 33 fF of extracted wiring (the unitnets
bench of the CI run), one phase apart, give every node one transfer in each 5 ns phase, so each node
sees a switched-capacitor resistance R = 1/(fS CS) of about 11.5 kOhm at 200 MHz. The loop (1 + sRC)^3 +
1 gives a real pole at 2/RC and a pair at 1/RC with Q = 1. The differential DC gain is Gm R, less the
loss at H from the transconductor's output resistance and the CMFB's sense resistors. The design follows
the third-order prototype of Lüleç's thesis, "A Continuous-Time Modelling and Design Approach for
Oversampled Passive Switched-Capacitor Filters", sections 3.2 and 5.1.

The switches are transmission gates of nfet_01v8_lvt and pfet_01v8. At ss, -40 C and 1.62 V such a
gate does not conduct around the 0.9 V common mode with its gates at the rails, so the six nfet phase
lines swing from vss to a boosted rail near 2.2 V, regulated against the bias and nearly independent
of vdd. The pfet lines stay at vdd. The boost stays off, with its rail at vdd, until the clock runs,
the bias runs and the mean of outp and outn has passed about 0.45 V, so that no boosted gate sees the
whole rail across its oxide while the ring charges at power-up. That trip lies more than 200 mV below
the 0.66 V where the ring would stall with its gates at vdd at ss_cold, so an offset of the detector
cannot leave the boost off. The rail's reservoir sits between the rail and vdd, so the rail follows
every ramp of vdd and no junction of a well on the rail is forward biased, and the pump stops while
the rail is above 1.44 times vdd, which keeps the line drivers' thick pMOS devices off in a slow ramp.
Every device that sees the whole rail is a thick-oxide g5v0d10v5 device or sits under a cascode.

The gain is trimmed at production test. The production script (`flarix/trim.py`) reads code 8 at both
levels of a DC differential step, which gives its gain and the output offset before trim, and refers
that offset to the input. Each later probe changes the code with the input held and reads that one
level, as a tester would, since a code change moves the output by a third of the step at most and
settles sooner than a reversal. The script binary-searches the code whose gain lies nearest 20.0 dB,
probes the neighbouring code, keeps the nearer one and reads it again at both levels, so that the
reported gain rests on that code's own offset. The sixteen codes reach 2.66 dB below and 2.62 dB above
code 9, the centre of the trim, in steps of at most 0.48 dB, and code 8 carries the nominal gain with
the ring's stand-in resistor (gm bench at tt, schematic). The segment lengths sit a little off binary,
because the gain goes as the inverse of the degeneration and binary segments could not meet both spans
and the largest step with any margin.

The search may start 1.0 us after the end of the supply ramp. The transconductor's mode tails take
their gate from the bias through a 250 kOhm ramp, which keeps their change slow through a change of bw,
and a switch beside the ramp holds that gate at the bias until the boost first runs, so at power-up it
settles with the bias rather than over the ramp's 4 us. The trim_powerup bench runs the production
script from a 200 ns supply ramp with the clock running from the start and code 8 and the step's first
level on the pins before it. It keeps codes 9, 14 and 2 at tt, ss_cold and ff_hot, the codes that the
trim bench keeps from the operating point, and records 19.93 dB, 20.05 dB and 19.90 dB (extracted core
and sequencer, `signoff sim` at each corner before the CI run named under Results, which holds it at
ss_cold).

Part of a mismatched part's offset is not input-referred, so a one-level probe can read up to 0.09 dB
off that code's two-level gain (fourth of five mismatch samples at tt, trim bench, extracted core, a run
outside CI). The reported gain is always the two-level one, but where two neighbouring codes lie nearly
equally far from 20.0 dB the search can keep the farther. That sample kept code 10, whose one-level probe read
20.09 dB and its two-level reading 20.18 dB, against 19.75 dB for code 9 at one level, so code 9 may
have lain nearer. Reading both neighbours at both levels would mend it for about
1.7 us more of a close search.

## Blocks

| Block | File | Contents |
|---|---|---|
| Transconductor | spice/flarix_gm.spice | nfet_01v8_lvt pair with cascodes, tails of two halves whose mode half turns off through a 250 kOhm ramp with bw high, bypassed while the boost is idle, res_high_po degeneration with near-binary series trim segments that double with bw and a fixed mode segment, PMOS loads mirrored from a replica whose tails split like the main tails, so that the loads follow the tails through a change of bw, a pull-down that brings the loads' gate from vdd at power-up, a small PMOS pair steered by the CMFB |
| CMFB | spice/flarix_cmfb.spice | res_high_po sense resistors of 330 kOhm, 660 kOhm with bw high, bypassed by MIM capacitors, five-transistor error amplifier with diode loads, whose steering range stays whole in both channels |
| Bias | spice/flarix_bias.spice | constant-gm beta multiplier with res_high_po, start-up branch |
| Filter core | spice/flarix_core.spice, layout/flarix_core.tcl | CH, CM, CO of 60, 65 and 44 cap_mim_m3_1 units of 6.65 um per side, six CS units of four, 36 transmission gates, drawn in Magic |
| Phase generator | spice/flarix_phasegen.spice | six non-overlap slices sensing the previous phase at its lines, and drivers, the nfet lines from the boosted rail |
| Boost | spice/flarix_boost.spice | cross-coupled doubler of thick-oxide switches run by clk, gated once a cycle by a clocked comparator against a reference from vbn and by a second one that holds the rail below 1.44 vdd, held off with the rail at vdd until the mean of outp and outn passes about 0.45 V and the clock runs, with its reservoir from the rail to vdd, and an idle output high while it is off |
| Sequencer | rtl/flarix_seq.sv | three-bit Johnson count decoded to six states, in which every register value sets one output at most and either illegal code loads a legal one at the next clock, with a two-flop reset synchroniser whose clock is held high once reset is released. With bw high the state advances on every second clock edge, and bw is taken at a state boundary. `make` synthesises it with Yosys into sky130_fd_sc_hd cells, places and routes it in the stock OpenROAD flow as a block inside the macro (20 cells, no port buffers, one clock buffer, no hold buffer), and extracts the routed layout, which every whole-circuit run simulates |
| Top level | spice/flarix_top.spice | flarix_path (everything but the CMFB) and flarix_top, with estimated wire loads in spice/flarix_wires.spice |

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential signal, common mode 0.8 V |
| outp, outn | output | filtered differential output, common mode 0.9 V, to the ADC's 1 pF differential sampling capacitor (ADC interface below) |
| clk | input | 200 MHz clock |
| rst_n | input | sequencer reset, active low, and it must be high by the end of the supply ramp |
| t0, t1, t2, t3 | input | gain trim code, t3 the MSB, code 15 the highest gain |
| bw | input | channel, low for the 2 MHz channel and high for the 1 MHz channel, taken by the sequencer at a state boundary and free to change with the clock running |
| vcm | input | 0.9 V common-mode reference from the ADC |
| vdd, vss | supply | 1.62 V to 1.98 V, ground |

## ADC interface

The ADC samples outp and outn at 10 MS/s, one sample every 20 clocks and synchronous with clk. It tracks
for 50 ns of every 100 ns, and its 1 pF returns for the next track still holding the charge of its last
sample, because its converter senses the capacitor without moving its charge. At each reconnection the
capacitor then takes only the charge that the output moved in 100 ns, so it costs no DC gain, but it loads
the ring at 2 MHz, and the ring's capacitors are centred with this load. In the 1 MHz channel the ADC
samples at 5 MS/s and tracks for 100 ns of every 200 ns, which keeps its load in the same proportion to
the ring at fS = 100 MHz.

| Parameter | Value |
|---|---|
| Sampling rate | fS / 20, synchronous with clk, 10 MS/s in the 2 MHz channel and 5 MS/s in the 1 MHz channel |
| Track time | half of each sample period, 50 ns of 100 ns and 100 ns of 200 ns |
| Sampling capacitor | 1 pF differential, across outp and outn while tracking |
| Charge at reconnection | that of the last sample, kept while holding |
| Sampling switch | at most about 0.95 kOhm a side from 0.5 V to 1.3 V, so that a track settles over about 26 time constants, and releasing equal charge from both plates of each gate |

The benches build this load from a kit MIM capacitor between two kit transmission gates
(benches/drive.spice), with bench sources on their gates, tracking from a rising edge of clk. With the
clock stopped, as in the cmloop bench, the ADC stays tracking. Each gate is an nfet_01v8_lvt of 12/0.35
beside a pfet_01v8_lvt of 24/0.35, whose charges cancel near the 0.9 V common mode. The adc_switch
bench reads at most 0.86 kOhm from 0.5 V to 1.3 V at ss_cold, and -3.8 fC to 1.7 fC into each output
as the ADC opens over the three corners (runs outside CI). Gates of a third of the width, near 3 kOhm,
left a signal-dependent settling error on the capacitor that returned at each reconnection and put the
output's HD3 at -49 dBc at ss_cold, and an nfet of 0.15 um put 9.6 fC into each output at ff_hot,
which made the output common mode ripple with the ADC's edges (doc/failures.rst).

An ADC that clears its capacitor before each track draws 1 pF times the differential output at every
sample. Two runs outside CI (whole circuit at tt, code 8, schematic core, the trim's DC step of 10 mV
over 2.4 us, one of them with a further switch that shorts both plates from 1 ns after each hold starts
to 1 ns before the next track) gave the figures below. The clearing ADC loses 0.81 dB of averaged gain
and 1.07 dB of sampled gain, and the output falls by 30% at every track start, so such a converter
needs the trim to read through it, or a buffer.

| Figure | Charge-keeping ADC | Clearing ADC |
|---|---|---|
| DC gain, output averaged | 20.00 dB | 19.19 dB |
| DC gain, as the ADC samples it at the end of a track | 19.99 dB | 18.92 dB |
| Fall of the output at a track start | 0.3% | 30.0% |

## Results

The figures below come from `signoff run` on signoff/flarix.toml, signoff/flarix_core.toml and
signoff/flarix_seq.toml in a run of `.ci/run` on a clean clone of commit d7c8183, which ended SIGNOFF
OPEN, SIGNOFF OPEN and SIGNOFF PASS with every miss on the pending list. Every
whole-circuit bench simulates the extracted filter core and the extracted routed sequencer (Magic,
capacitance only) with the other blocks as schematics, marked "extracted core and sequencer". The
generator, gate and slow-ramp benches simulate the extracted sequencer with schematic blocks, marked
"schematic, extracted sequencer", and a block bench with neither simulates schematics alone, marked
"schematic". Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The trim code is given beside each trimmed
figure. The model's figures come from the real-number model in Icarus, marked "model". The crossings
are in doc/crossings.rst, and doc/datasheet.rst gives every row of the run.

| Figure (bench, netlist) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gain at 500 kHz, code 8 (function, extracted core and sequencer) | 16 to 24 dB | 19.75 dB | 17.76 dB | 21.82 dB |
| Supply current (function, extracted core and sequencer) | at most 1.2 mA | 1.113 mA | | |
| DC gain after trim (trim, extracted core and sequencer) | 19.5 to 20.5 dB | 19.94 dB, code 9 | 20.05 dB, code 14 | 19.91 dB, code 2 |
| DC gain after trim from a 200 ns supply ramp (trim_powerup, extracted core and sequencer) | 19.5 to 20.5 dB | | 20.05 dB, code 14 | |
| HD3, 100 mVpp at 1 MHz, trimmed code (trim, extracted core and sequencer) | at most -50 dBc | -65.4 dBc, code 9 | -58.5 dBc, code 14 | -61.9 dBc, code 2 |
| Response at 2 MHz, codes 0 and 15 (response, extracted core and sequencer) | -1.6 to -0.4 dB | -1.12, -1.18 dB | -1.09, -1.13 dB | -1.21, -1.33 dB |
| Rejection at 10 MHz, worst phase, codes 0 and 15 (response, extracted core and sequencer) | at least 30 dB | 33.2 dB | 33.3 dB | 32.9 dB |
| CM loop phase margin, six held phases, every code (cmloop, extracted core and sequencer) | at least 55 deg | 84.5 deg | 87.5 deg | 83.8 deg |
| Output CM error from 1 us after the supply ramp, codes 0 and 15 (powerup, extracted core and sequencer) | at most 50 mV | 1.2 mV | 16.7 mV | 14.9 mV |
| Thin-oxide stress through power-up, out of reach (powerup, extracted core and sequencer) | at most 1.98 V | **1.990 V** | 1.775 V | **2.219 V** |
| Thin-oxide stress that the boost adds through power-up (powerup, extracted core and sequencer) | at most 1.98 V | 1.607 V | 1.666 V | 1.649 V |
| Largest forward bias of a rail-well junction, codes 0 and 15 (powerup, extracted core and sequencer) | at most 0.4 V | 0.308 V | 0.241 V | 0.351 V |
| Boost running after the supply ramp, codes 0 and 15 (powerup, extracted core and sequencer) | at most 450 ns | 175 ns | 205 ns | 135 ns |
| Rail above vdd in a 2 us ramp with rst_n high (railramp, schematic, extracted sequencer) | at most 0.8 V | 0.571 V | 0.575 V | 0.568 V |
| Detector trip, and its distance from the reference (trip, schematic) | reported | 0.439 V, 11 mV | 0.455 V, 18 mV | 0.406 V, -20 mV |
| Gain after trim, five mismatch samples (trim, extracted core and sequencer) | 19.5 to 20.5 dB | 19.78 to 20.17 dB, codes 9 and 10 | | |
| Response at 2 MHz, codes 0 and 15, five mismatch samples (response, extracted core and sequencer) | -1.6 to -0.4 dB | -1.10 to -1.24 dB | | |
| Output offset before trim, sigma of five samples (trim, extracted core and sequencer) | reported | 9.7 mV | | |
| Input noise, 10 kHz to 2 MHz, an estimate from .noise (noise, schematic) | at most 30 uVrms | 14.7 uVrms | 13.1 uVrms | 15.6 uVrms |
| Bias start-up after a 200 ns ramp (bias, schematic) | at most 500 ns | 116 ns | 194 ns | 89 ns |
| Bias current 2 us after the ramp (bias, schematic) | at least 20 uA | 40.7 uA | 28.3 uA | 56.5 uA |
| Sequencer and generator current (phasegen, schematic, extracted sequencer) | at most 250 uA | 211 uA | 199 uA | 245 uA |
| Shortest phase on-time at the gates (phasegen, schematic, extracted sequencer) | at least 4.2 ns | 4.49 ns | 4.38 ns | 4.61 ns |
| Smallest gap between phases (phasegen, schematic, extracted sequencer) | at least 150 ps | 313 ps | 361 ps | 247 ps |
| Gate on-resistance, 0.45 V to 1.35 V (gate, schematic, extracted sequencer) | at most 1.5 kOhm | 0.85 kOhm | 1.36 kOhm | 0.61 kOhm |
| Thin-oxide stress, boost, generator and gates, out of reach (gate, schematic, extracted sequencer) | at most 1.98 V | 1.949 V | 1.795 V | **2.105 V** |
| Thin-oxide stress that the boost adds, boost, generator and gates (gate, schematic, extracted sequencer) | at most 1.98 V | 1.770 V | 1.771 V | 1.873 V |
| Largest trim step (gm, schematic) | at most 0.5 dB | 0.48 dB | 0.47 dB | 0.47 dB |
| Trim reach below and above code 9 (gm, schematic) | at least 2.6 dB | 2.66 dB, 2.62 dB | | |
| G_H R at code 8, nominal 12.5 kOhm (gm, schematic) | 0.075 to 0.175 | 0.128 | 0.103 | 0.151 |
| Headroom of pair, cascodes, tails and loads (gm, schematic) | at least 50 mV | 55.2 mV | **33.9 mV** | **43.0 mV** |
| Transconductance at code 8 (gm, schematic) | reported | 0.874 mS | 0.771 mS | 0.996 mS |
| HD3 of the pair alone, code 8 (gm, schematic) | reported | -75.7 dBc | -69.6 dBc | -80.5 dBc |
| CM margin of transconductor and CMFB alone, codes 0 and 15 (cmfb, schematic) | reported | 84.5 deg | 85.8 deg | 83.7 deg |
| CM settling after a 50 mV step of vcm, ADC periods averaged (cmstep, extracted core and sequencer) | reported | 391 ns | 438 ns | 368 ns |
| Response at 2 MHz, code 8, core alone on a Norton drive (core in flarix_core.toml, extracted core) | -1.6 to -0.4 dB | -1.19 dB | -1.15 dB | -1.23 dB |
| Wiring of a sampling-unit net, largest (unitnets, extraction) | at most 10 fF | **32.7 fF** | | |
| Wiring spread of the six sampling-unit nets (unitnets, extraction) | at most 2 fF | 0.05 fF | | |
| Sequence faults of the routed sequencer alone (sequence in flarix_seq.toml, extracted sequencer) | at most 0 | 0 | 0 | 0 |
| Model DC gain against the transistors' step, code 8 (model, model and extracted core and sequencer) | at most 0.3 dB | 0.085 dB | 0.058 dB | 0.103 dB |
| IM3 at 100 kHz, tones at 14.0 and 27.9 MHz, code 8 (model, model) | reported | -69.2 dBc | -66.3 dBc | -74.9 dBc |
| Logic bench failures, RTL and routed gate netlist (logic, Icarus) | at most 0 | 0 | | |
| Outputs unknown after reset (logic, Icarus) | at most 0 | 0 | | |
| Routing and DRC violations (flow, stock OpenROAD flow) | at most 0 | 0 | | |
| Worst slack at ss_n40C_1v60 and ff_n40C_1v95, 5% derate (flow, routed) | at least 0 ns | 0.259 ns, 0.140 ns | | |

signoff's own report calls every simulated row of signoff/flarix.toml "on the schematic", since the
transconductor, CMFB, bias, generator and boost have no layout yet, and the model's rows too. Every
whole-circuit bench simulates the extracted core and the extracted routed sequencer, and the block
benches of the generator, the gate and the rail (phasegen, gate, railramp) the extracted sequencer. The
core's own row in signoff/flarix_core.toml and the sequencer's in signoff/flarix_seq.toml stand on
their extractions. The bold figures miss, and each stands in signoff/pending with its reason.

At ff_hot vdd is 1.98 V, the rating itself, and the kit's own inv_1 driven by an inv_4 puts 2.084 V
across its devices there with one inv_1 load and 2.037 V with four (benches/inverter_chain.sp, the kit
cells extracted with junction areas, run outside CI with `signoff sim crossings/inverter_chain.toml
inverter_chain --corner ff_hot`). With that run and three recorded attempts each, gate_stress and
powerup_stress carry out_of_reach and print as unmet. The stress that the boost adds is held by two
rows of its own, read over every thin-oxide device with a terminal on the rail or an nfet phase line
while that terminal is above vdd, and both are met at every corner. Each line driver's thick pull-up
now has its own gate inverter, which keeps the lines within 5 mV of the rail on their falling edges
(doc/failures.rst), at the cost of a ringing en2b node that raised powerup_stress to 1.990 V at tt.

The output common mode's static error is set at H by the transconductor and its CMFB, not by the ring.
The cmfb block bench alone gives -16.3 mV at ss_cold and +13.8 mV at ff_hot, the whole circuit's
figures within 0.1 mV (cmfb bench at each corner and at 1.62 V and 1.98 V, schematic, runs outside CI). The fixed PMOS loads, mirrored from a replica of the tails,
carry 85.3%, 87.4% and 88.7% of the tail current at ss_cold, tt and ff_hot, while the steering pair
gives about 12.6% at zero error at every corner, so the steering falls 4.5 uA short at ss_cold and
6.2 uA over at ff_hot. The diode-loaded error pair turns a common-mode error into only 0.31 mS to
0.48 mS of steering a side, which makes those currents -16 mV and +14 mV. About a third of it follows
the supply (-4.9 mV and +2.9 mV at tt with 1.62 V and 1.98 V) and two thirds process and temperature.
The enable bench, with bw high, reads the output common mode over the ADC period that ends 1 us after
the ramp in five mismatch samples at ss_cold, and it lay 38.5 mV to 56.6 mV below 0.9 V there, still
settling towards its static error.

The response bench makes one run a code. The 10 MHz tone rises alone over the first 300 ns and is
read from 300 ns to 600 ns and, moved a quarter period later, from 800 ns to 1.1 us, with the
differential level at zero in both, so that neither the ADC's level-dependent kick nor its mixing of
the 2 MHz tone reaches them. The two phases give the direct and folded terms, and the rejection is
taken at the worst phase, where the output is abs(H0) + abs(H1). A ramp to 20 mV a side with the 2 MHz
tone then starts at 1.1 us, and a fit over the last 500 ns, 1 us after the ramp starts, gives the DC
gain from the slope and the 2 MHz response. A mismatch sample runs the ramp alone, since no sampled
row reads the rejection.

The 1 MHz channel's rows, from the same run, are below. Rows held at one corner in CI give no figure
at the others, and `make second-channel` was not run for this landing.

| Figure, bw high (bench, netlist) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC gain after trim (trim_1mhz, extracted core and sequencer) | 19.5 to 20.5 dB | 19.98 dB, code 9 | | |
| HD3, 100 mVpp at 0.5 MHz, trimmed code (trim_1mhz, extracted core and sequencer) | at most -50 dBc | -67.7 dBc, code 9 | | |
| Response at 1 MHz, codes 0 and 15 (response_1mhz, extracted core and sequencer) | -1.6 to -0.4 dB | -1.14, -1.20 dB | | |
| Rejection at 5 MHz, worst phase, codes 0 and 15 (response_1mhz, extracted core and sequencer) | at least 30 dB | 33.6 dB | | |
| Supply current (response_1mhz, extracted core and sequencer) | at most 0.8 mA | 0.694 mA | | |
| CM loop phase margin, six held phases, every code (cmloop_1mhz, extracted core and sequencer) | at least 55 deg | 85.8 deg | 88.1 deg | 84.9 deg |
| Output CM error from 1 us after the ramp, codes 0 and 15 (powerup_1mhz, extracted core and sequencer) | at most 50 mV | | 29.3 mV | |
| Boost running after the ramp, codes 0 and 15 (powerup_1mhz, extracted core and sequencer) | at most 450 ns | | 395 ns | |
| Output CM through a change of bw, code 8 (modechange, extracted core and sequencer) | at most 50 mV | 23.8 mV | | |
| Boost running, code 8, five mismatch samples (enable, extracted core and sequencer) | at most 450 ns | | 390 to 403 ns | |
| Output CM over the ADC period ending 1 us after the ramp, five mismatch samples (enable, extracted core and sequencer) | at most 50 mV | | **38.5 to 56.6 mV** | |
| Largest trim step (gm, schematic) | at most 0.5 dB | 0.49 dB | 0.48 dB | 0.48 dB |
| Trim reach below and above code 9 (gm, schematic) | at least 2.6 dB | 2.72 dB, 2.66 dB | | |
| G_H R at code 8, nominal 25 kOhm (gm, schematic) | 0.075 to 0.175 | 0.142 | 0.123 | 0.168 |
| G_H R at code 8, the ring's R at the corner (model bench, transconductor schematic and extracted core) | 0.075 to 0.175, the plan's budget | 0.132 | 0.101 | **0.1775** |
| Response at 1 MHz, code 8 (model) | reported | -1.25 dB | -1.18 dB | -1.36 dB |
| Rejection at 5 MHz (model) | reported | 34.7 dB | 34.8 dB | 34.5 dB |

The 2 MHz channel's G_H R with the ring's R at each corner reads 0.119, 0.085 and 0.160 (model bench).
Both bold figures stand on the pending list (cm_end_mismatch with three recorded attempts in
doc/attempts, loss_at_h).

All six planted faults were caught (the phase line driver returned to vdd, a sampling-unit net
routed the long way, a trim segment drawn twice its length, the sequencer's majority term dropped, bw
taken in the middle of a state, and two of the sequencer's output decodes exchanged in the routed
block).

## Simulation budget

CI's cost is the whole-circuit time its benches simulate, times the cost of one simulated microsecond.
Each window is as short as its reading needs to settle, each was checked by a run at tt with twice the
window, and every bench that reads no distortion runs at a 0.5 ns step limit where its figures at tt
agreed with 0.1 ns (doc/simulation.rst). The table counts the runs of one CI run.

| Bench | Runs per CI run | Simulated per run | Simulated per CI run |
|---|---|---|---|
| response, corner runs | 3 corners, codes 0 and 15 | 2.6 us | 15.6 us |
| response, mismatch samples | 5 samples at tt, codes 0 and 15 | 1.5 us | 15.0 us |
| trim, corner runs | 3 corners | 7.1 us to 7.8 us, search and HD3 tone | 22.7 us |
| trim, mismatch samples | 5 samples at tt | 5.1 us to 5.8 us, search alone | 26.2 us |
| model, the transistors' step | 3 corners | 2.0 us | 6.0 us |
| powerup | 3 corners, codes 0 and 15 | 1.3 us | 7.8 us |
| enable, bw high | 5 samples at ss_cold | 1.2 us | 6.0 us |
| function | 3 corners | 1.5 us | 4.5 us |
| cmstep | 3 corners | 1.6 us | 4.8 us |
| response_1mhz | tt, codes 0 and 15 | 5.2 us | 10.4 us |
| trim_1mhz | tt | 14.2 us, search and HD3 tone | 14.2 us |
| powerup_1mhz | ss_cold, codes 0 and 15 | 1.4 us | 2.8 us |
| modechange | tt | 2.55 us | 2.55 us |
| trim_powerup | ss_cold | 6.0 us, the 0.2 us ramp and the search alone | 6.0 us |
| Whole circuit in one CI run | | | 144.6 us |

The benches that the plan counts in its 110 us simulate 108.6 us (the enable samples among them, now with
bw high), and the 1 MHz channel's own benches 30.0 us against its 25 us. The trim from power-up, which
the plan does not count, adds 6.0 us, so CI simulates 144.6 us in all against the plan's 135 us. The 1 MHz channel's search runs on its own powered part rather than after the 2 MHz
channel's, since a change of bw on one part needs a settling as long as a first step, and its readings
settle twice as long as the 2 MHz channel's, so it alone takes 14.2 us. The slow-ramp deck (railramp) runs the boost, generator, sequencer and bias without the core and the
transconductor, 2.3 us at each corner, 6.9 us in all. The core bench of signoff/flarix_core.toml runs
the extracted core alone for two 3 us runs at each corner. The trim's search takes 5.1 us when its last
probe is the final code and 5.8 us when the final code lies one code change back, so its share moves by
about a microsecond with the codes that the corners and samples give.

The run of `.ci/run` on a clean clone of commit d7c8183 that gave the figures above, with nothing else
on the machine (8 cores) and an empty HOME, took 3,426 s of wall time and 273 CPU-minutes, of which the
main configuration's rows took 2,900 s. Its trim_1mhz run started 26 minutes after the first simulation
and ended 22 minutes later, the last simulation of the main configuration. Of the time that the main
configuration's benches spent simulating, the trim took 31%, the response bench 16%, trim_1mhz 9%, the
model bench 8%, response_1mhz 5%, cmloop and cmloop_1mhz 4% each, powerup 4%, and railramp, cmstep,
trim_powerup, function and enable 2% each, read from the run folders' file times with up to eight runs
side by side. Earlier clean-clone runs took 1,991 s (commit b203484), 4,126 s (commit fdeb38c, stopped
on the core configuration), and 2,446 s and 7,223 s on two machines for the landing before b203484. One microsecond of the function deck at tt, cut to 1 us
with its operating point, took 79.7 s of CPU alone on the machine of the run of commit b203484 after that run, against 83.4 s for
the landed deck (commit 0c4bf4e) run the same way just before it, 0.96 of the landed cost against the
plan's 0.85. The 0.5 ns step limit saved a fifth to a quarter of the CPU in the
benches that use it (runs made with other work on the machine, doc/simulation.rst), and the routed
sequencer's extraction, with 686 wiring capacitors and junction areas, and the line drivers' new
gate inverters take most of that back. simulation_cost therefore stays on the pending list.

![Whole circuit at tt](doc/plots/function_tt.png)

![Response per corner](doc/plots/response_corners.png)

![Trim per corner](doc/plots/trim_corners.png)

The plots are drawn by `make plots` from the records of that run: the function bench at tt, code 8, on
the extracted core and sequencer; the model bench's response at each corner, at code 8, with the
response bench's transistor figures at 2 MHz and 10 MHz for codes 0 and 15; and the trim's probes at
each corner, with the code it kept.

## Real-number model

The model (model/flarix_model.sv, in Icarus) moves charge phase by phase as the circuit does. The
transconductor pushes i = Gm v - G3 v^3 into H+ and the negative into H-, less the loss G_H at each H
node, and the current integrates on the H island, CH with the unit that sits there, in ten steps of each
5 ns phase. At each phase boundary the six units leave their places with their island's voltage and
share charge at the next place, and the ADC's capacitor joins O+ and O- for ten phases in twenty and keeps
its charge while it holds. Gm follows the series law of the trim between codes 0, 8 and 15, with 1/Gm
linear in the code.

With bw high the model moves charge at fS = 100 MHz, 10 ns a phase, with the ADC tracking ten phases in
twenty, and takes Gm, G_H and the cubic term from the transconductor's block run with bw high at the same
corner. The model bench records both channels' responses from 100 kHz to 50 MHz at every corner.

The model bench (`python3 -m flarix.model`) takes the parameters from two block runs at the corner. The
transconductor, CMFB and bias run with both outputs held at 0.9 V, as in the gm bench. AC gives Gm and the
output admittance, whose real part is G_H and whose imaginary part is the capacitance that the
transconductor and CMFB add at H, and a DC sweep over 150 mV each way gives the cubic term. The simulated
core, which is the extraction, runs alone with every gate held open and every net held at 0.9 V, and AC
reads the capacitance of each ring node and sampling unit to everything else, with the estimated wiring
outside the core and a kit capacitor of the ADC's size. The model's DC gain is read with the production
trim's step and timing, and compared with that step of the whole circuit on one powered part at code 8.
The response is referred to a step held 4 us. IM3 is read at 100 kHz from two tones at 14.0 and 27.9 MHz
of 100 mVpp differential each, relative to the output that a 100 kHz tone of the same amplitude gives.
The model takes the coupling between ring nets as capacitance to ground, and the ADC switches' own
capacitance is left out.

The figures below come from the model bench in the CI run of the Results. The transistor gain simulates the extracted core and sequencer with the other blocks as schematics, the
parameters come from the transconductor's schematic and the extracted core, and every other figure is the
model's, at code 8.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC gain, transistors (trim step, extracted core and sequencer) | reported | 19.592 dB | 17.594 dB | 21.671 dB |
| DC gain, model (trim step) | reported | 19.677 dB | 17.652 dB | 21.774 dB |
| Distance of the model from the transistors | at most 0.3 dB | 0.085 dB | 0.058 dB | 0.103 dB |
| Response at 2 MHz (model) | reported | -1.22 dB | -1.14 dB | -1.31 dB |
| Rejection at 10 MHz (model) | reported | 34.7 dB | 34.9 dB | 34.6 dB |
| IM3 at 100 kHz, two tones of 100 mVpp (model) | reported | -69.2 dBc | -66.3 dBc | -74.9 dBc |
| Gm at codes 0, 8, 15 (gm block run, schematic) | reported | 0.668, 0.874, 1.233 mS | 0.590, 0.771, 1.084 mS | 0.765, 0.996, 1.398 mS |
| G_H R at code 8, the ring's R at the corner (gm block run, schematic, and extracted core) | at most 0.15 | 0.119 | 0.085 | **0.160** |
| Sampling unit CS (core block run, extracted) | reported | 430.7 fF | 486.9 fF | 378.6 fF |
| Node totals over CS, H, M, O (extracted core) | about 14.8 | 15.3, 15.2, 15.1 | 15.3, 15.3, 15.1 | 15.3, 15.2, 15.1 |

At tt the model's 2 MHz point lies 0.03 dB to 0.09 dB below that of the response bench at codes 0 and 15
in the CI run of the Results, and its 10 MHz rejection 1.5 dB above the bench's worst phase. The
transistors' step is the trim's first two-level step, 1.0 us at each level at a 0.5 ns step limit, and
the model reads its own step with the same timing. G_H R at ff_hot is over the plan's
0.15 and stands on the pending list (loss_at_h). `make model-sweep` runs the model from 100 kHz to
50 MHz at the parameters of a tt record and writes doc/model_response_tt.txt. Run on the tt record of the
CI run of commit 58a1672, it gave the committed file unchanged, and it was not run again on this landing.

## Layout

The filter core is drawn by one Magic script, layout/flarix_core.tcl, from the kit's device generators,
and `make layout` writes build/layout/flarix_core.gds. Each sampling unit of four MIM units sits beside
its own six transmission gates in the centre strip, the six ring nets run as buses along it, and the CH,
CM and CO units of both sides lie above and below in a common-centroid array, interleaved about the
centre line, with dummy units in a column at each end and a row along each outer edge. The core measures
46,185 um2 (signoff's area figure in the CI run). `signoff run signoff/flarix_core.toml` runs DRC in the
kit's KLayout deck and Magic's full rules, LVS by Magic's extraction and Netgen against
spice/flarix_core.spice, and the core bench, which drives the extracted core alone from a Norton
stand-in for the transconductor, the ADC's switched load and phase lines from sources at the
generator's levels and edges. Every bench of signoff/flarix.toml simulates the same extraction in
place of the schematic core.

The sequencer is laid out by the stock OpenROAD flow (`make flow`, flow/config.mk), set for a block
inside the macro, since its outputs drive the generator's slices beside it and are no chip pins. The
flow places no port buffers, flow/post_cts.tcl cuts the clock tree that TritonCTS builds for the five
flops down to its root clkbuf_2, and hold is repaired only where the slow or fast corner misses, which
with the synchroniser's clock gated needs no buffer at either corner. The routed block holds 20 cells
(264 transistors in its extraction). `make` draws each pin shape in its metal, since the flow's stream-out
draws ports in the pin purpose alone, and `signoff extract` writes the extraction (capacitance only,
with junction areas) that every bench of signoff/flarix.toml simulates through the cell's layout key.
`signoff run signoff/flarix_seq.toml` runs DRC and LVS against the flow's final netlist, and its
sequence bench clocks the extracted block alone at 200 MHz with each output loaded as by a generator
slice and counts the periods whose high output is not the next in turn and any spell of two outputs
that are not neighbours. The other analog blocks are not drawn yet.

![Filter core layout](doc/plots/flarix_core_layout.png)

The plot is drawn by `make layout-plot` from the GDS with KLayout.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 and
libngspice, Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with the stock OpenROAD flow under
`$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest. Only a run whose last
line is SIGNOFF PASS is signed off. This landing ends SIGNOFF OPEN, with every miss on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, places and routes it in the stock flow, extracts the routed block and writes the cmloop nodeset, under build/seq and build/extracted |
| `make typical` | the main job: the whole circuit at tt, printing its figures and the rows it meets |
| `make check` | the test command: the project's tests, then `signoff run` on each configuration in signoff/ |
| `make layout` | draws the filter core in Magic into build/layout/flarix_core.gds |
| `make layout-plot` | draws doc/plots/flarix_core_layout.png from that GDS |
| `make logic` | the sequencer's self-checking bench and reset test in Icarus, on the RTL and the gate netlist |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, outputs and logs in build/flow |
| `make model` | compiles the real-number model in Icarus with lossless parameters |
| `make model-sweep` | the model's response from 100 kHz to 50 MHz at the parameters of the last model bench run at tt |
| `make plots` | draws the plots of doc/plots from the records of the last signoff run (needs matplotlib) |
| `make datasheet RUN="..."` | writes doc/datasheet_results.rst from the records of the last signoff run of both configurations, naming that run |
| `make crossings` | the shortest bench of each block at the two crossings, outside CI, logs in build/crossings |
| `signoff sim signoff/flarix.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what CI needs and runs `make check`.

## Documents

- doc/datasheet.rst: the macro as a receiver designer uses it, with every row at every corner.
- doc/design_review.rst: the findings of the design review, their fixes and the runs that cover them.
- doc/failures.rst: the design failures met so far, with cause and fix.
- doc/crossings.rst: the runs at the crossings of process, supply, temperature and passives.
- doc/simulation.rst: the runs that set each whole-circuit window and step limit.
- doc/attempts/: the three recorded attempts behind each row that stands out of reach.
