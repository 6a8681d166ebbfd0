# Flarix

Flarix is a SKY130 hard macro for the baseband of a narrowband receiver. It is a third-order passive
switched-capacitor low-pass filter with a 2 MHz band edge at a 200 MHz clock. A degenerated
transconductor with a 4-bit gain trim turns the differential input into current, a ring of three
capacitors per side filters it, and the output drives the ADC's 1 pF differential sampling capacitor.
The complex poles come from switches and capacitors alone.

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
                                    +--------------+
```

## How it works

The inverting loop closes around all three capacitors of each side, so a sampling capacitor visits six
places (H+, M+, O+, H-, M-, O-) before it returns, and the move from O+ to H- inverts its charge. Six
sampling units of 370 fF of MIM plus about 32 fF of switches and 33 fF of extracted wiring, one phase
apart, give every node one transfer in each 5 ns phase, so each node sees a switched-capacitor
resistance R = 1/(fS CS) of about 11.5 kOhm at 200 MHz. The loop (1 + sRC)^3 + 1 gives a real pole
at 2/RC and a pair at 1/RC with Q = 1. The differential DC gain is Gm R, less the loss at H from the
transconductor's output resistance and the CMFB's sense resistors. The design follows the third-order
prototype of Lüleç's thesis, "A Continuous-Time Modelling and Design Approach for Oversampled Passive
Switched-Capacitor Filters", sections 3.2 and 5.1.

The switches are transmission gates of nfet_01v8_lvt and pfet_01v8. At ss, -40 C and 1.62 V such a
gate does not conduct around the 0.9 V common mode with its gates at the rails, so the six nfet phase
lines swing from vss to a boosted rail near 2.2 V, regulated against the bias and nearly independent
of vdd. The pfet lines stay at vdd. The boost stays off, with its rail at vdd, until the clock runs,
the bias runs and the mean of outp and outn has passed about 0.6 V, so that no boosted gate sees the
whole rail across its oxide while the ring charges at power-up. Every device that sees the whole rail
is a thick-oxide g5v0d10v5 device or sits under a cascode.

The gain is trimmed at production test. The production script applies a DC differential step, reads
the output at both levels, binary-searches the code whose gain lies nearest 20.0 dB, probes the
neighbouring code and keeps the nearer one (`flarix/trim.py`). The sixteen codes reach 2.67 dB below
and 2.62 dB above code 9, the centre of the trim, in steps of at most 0.48 dB, while code 8 carries the
nominal gain (gm bench at tt, schematic). The segment lengths sit a little off binary, because the
gain goes as the inverse of the degeneration and binary segments could not meet both spans and the
largest step with any margin.

## Blocks

| Block | File | Contents |
|---|---|---|
| Transconductor | spice/flarix_gm.spice | nfet_01v8_lvt pair with cascodes, split tails, res_high_po degeneration with near-binary series trim segments, PMOS loads from a replica of the tails, a small PMOS pair steered by the CMFB |
| CMFB | spice/flarix_cmfb.spice | 330 kOhm res_high_po sense resistors bypassed by MIM capacitors, five-transistor error amplifier with diode loads |
| Bias | spice/flarix_bias.spice | constant-gm beta multiplier with res_high_po, start-up branch |
| Filter core | spice/flarix_core.spice, layout/flarix_core.tcl | CH, CM, CO of 60, 65 and 44 cap_mim_m3_1 units of 6.65 um per side, six CS units of four, 36 transmission gates, drawn in Magic |
| Phase generator | spice/flarix_phasegen.spice | six non-overlap slices sensing the previous phase at its lines, and drivers, the nfet lines from the boosted rail |
| Boost | spice/flarix_boost.spice | cross-coupled doubler of thick-oxide switches run by clk, gated once a cycle by a clocked comparator against a reference from vbn, held off with the rail at vdd until the mean of outp and outn passes about 0.6 V and the clock runs |
| Sequencer | rtl/flarix_seq.sv | six-state one-hot ring that clears any illegal state within five clocks, with a two-flop reset synchroniser. `make` synthesises it with Yosys into sky130_fd_sc_hd cells and writes the transistor netlist that every whole-circuit run simulates (`flarix/seqnet.py`) |
| Top level | spice/flarix_top.spice | flarix_path (everything but the CMFB) and flarix_top, with estimated wire loads in spice/flarix_wires.spice |

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential signal, common mode 0.8 V |
| outp, outn | output | filtered differential output, common mode 0.9 V, to the ADC's 1 pF differential sampling capacitor (ADC interface below) |
| clk | input | 200 MHz clock |
| rst_n | input | sequencer reset, active low, and it must be high by the end of the supply ramp |
| t0, t1, t2, t3 | input | gain trim code, t3 the MSB, code 15 the highest gain |
| vcm | input | 0.9 V common-mode reference from the ADC |
| vdd, vss | supply | 1.62 V to 1.98 V, ground |

## ADC interface

The ADC samples outp and outn at 10 MS/s, one sample every 20 clocks and synchronous with clk. It tracks
for 50 ns of every 100 ns, and its 1 pF returns for the next track still holding the charge of its last
sample, because its converter senses the capacitor without moving its charge. At each reconnection the
capacitor then takes only the charge that the output moved in 100 ns, so it costs no DC gain, but it loads
the ring at 2 MHz, and the ring's capacitors are centred with this load.

| Parameter | Value |
|---|---|
| Sampling rate | 10 MS/s, fS / 20, synchronous with clk |
| Track time | 50 ns of every 100 ns |
| Sampling capacitor | 1 pF differential, across outp and outn while tracking |
| Charge at reconnection | that of the last sample, kept while holding |
| Sampling switch | at most about 0.95 kOhm a side from 0.5 V to 1.3 V, so that a track settles over about 26 time constants |

The benches build this load from a kit MIM capacitor between two kit transmission gates
(benches/drive.spice), with bench sources on their gates, tracking from a rising edge of clk. With the
clock stopped, as in the cmloop bench, the ADC stays tracking. The switch resistance is that of these
gates at ss_cold, read from an operating-point sweep (0.95 kOhm at 0.9 V). Gates of a third of this
width, near 3 kOhm, left a signal-dependent settling error on the capacitor that returned at each
reconnection and put the output's HD3 at -49 dBc at ss_cold (doc/failures.rst).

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

Every figure below comes from the schematic (transistor netlists with junction areas and estimated wire
loads, no layout), from `signoff run signoff/flarix.toml` on this landing. Corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and
capacitors low). The trim code is given beside each trimmed figure.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gain at 500 kHz, code 8, whole circuit (function) | 16 to 24 dB | 20.15 dB | not run | not run |
| DC gain after trim (trim) | 19.5 to 20.5 dB | 19.97 dB, code 8 | **19.42 dB, code 15** | 20.25 dB, code 0 |
| Response at 2 MHz, codes 0 and 15 (response) | -1.6 to -0.4 dB | -0.90, -0.95 dB | **-5.41, -7.36 dB** | -0.98, -1.04 dB |
| Rejection at 10 MHz, codes 0 and 15 (response) | at least 30 dB | 35.7 dB | 37.1 dB | 35.5 dB |
| HD3, 100 mVpp at 1 MHz, trimmed code (trim) | at most -50 dBc | -62.5 dBc, code 8 | **-24.5 dBc, code 15** | -61.5 dBc, code 0 |
| CM loop phase margin, six held phases, every code (cmloop) | at least 55 deg | 93.9 deg | 95.5 deg | 92.9 deg |
| Output CM error from 1 us after the supply ramp (powerup) | at most 50 mV | 0.6 mV | 49.0 mV | 14.0 mV |
| Supply current (function) | at most 1.2 mA | 0.85 mA | not run | not run |
| Gain after trim, five mismatch samples (trim) | 19.5 to 20.5 dB | 19.92 to 20.15 dB | | |
| Response at 2 MHz, five mismatch samples (response) | -1.6 to -0.4 dB | -0.89 to -0.97 dB | | |
| Output offset before trim, sigma of five samples (trim) | reported | 13.8 mV | | |
| Input noise, 10 kHz to 2 MHz, an estimate from .noise (noise) | at most 30 uVrms | 15.2 uVrms | 13.6 uVrms | 15.9 uVrms |
| Bias start-up after a 200 ns ramp (bias) | at most 500 ns | 116 ns | 194 ns | 89 ns |
| Sequencer and generator current (phasegen) | at most 250 uA | 67 uA | 58 uA | 81 uA |

The bold figures miss. At ss_cold the transmission gates of nfet_01v8_lvt and pfet_01v8 do not conduct
between about 0.8 V and 1.05 V, so the ring stops transferring charge around its 0.9 V common mode
(doc/design_review.rst, R18). The real-number model, the logic bench and the flow are
not built yet, and the filter core is not drawn. Each open item is listed in signoff/pending, which CI
prints.

Every whole-circuit run simulates 3 us or less, and the trim command makes at most six runs (five at
tt). The probes of one mismatch sample share one draw, since every run of a sample loads the same
seeded models: the offset read at each probe of a sample stays within a few millivolts. The bias
bench's 100 us ramp is the only longer run, and simulates the bias block alone in about a second.

The whole circuit takes about 46 s of CPU per simulated microsecond at tt (the function bench run
alone, 3 us in 145 s including model loading), against a budget of 30 s (doc/design_review.rst, R19). A whole `signoff run` took
23 minutes of wall time on 8 cores (9,990 s of CPU), inside CI's aim of 30 minutes.

![Whole circuit at tt](doc/plots/function_tt.png)

The plot is the function bench at tt, code 8 (schematic), drawn by `make plots` from the records of the
last signoff run.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45,
Yosys, the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest. Only a run whose last line
is SIGNOFF PASS is signed off. This landing ends SIGNOFF OPEN, with every miss on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer and writes its transistor netlist and nodeset under build/seq |
| `make typical` | the main job: the whole circuit at tt, printing its figures and the rows it meets |
| `make check` | the test command: the project's tests, then `signoff run` on each configuration in signoff/ |
| `signoff sim signoff/flarix.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what CI needs and runs `make check`.

## Documents

- doc/design_review.rst: the findings of the design review, their fixes and the runs that cover them.
- doc/failures.rst: the design failures met so far, with cause and fix.
