Flarix datasheet
================

Flarix is a channel-select low-pass filter for the baseband of a narrowband receiver, built as a SKY130
hard macro. A source-degenerated transconductor turns the differential input into current, and a
third-order passive switched-capacitor ring filters it with a 2 MHz band edge at a 200 MHz clock. The
output drives the ADC's 1 pF differential sampling capacitor directly. The complex poles come from
switches and capacitors alone, so the filter has no amplifier in its signal path beyond the input
transconductor. The DC gain of 20 dB is set at production test by a 4-bit code. With the bw pin high
the same clock runs the ring at half the rate, which gives a second channel with a 1 MHz band edge and
the same shape, and the transconductor halves its current so that the gain stays at 20 dB after trim.

The band edge follows fS CS / C and the gain follows Gm R with R = 1/(fS CS), so both track the clock
and the capacitor ratio. The process spread of the gain is left to the trim, while the shape of the
response depends on ratios of MIM capacitors and on the clock alone.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Quantity
     - Range
   * - Supply vdd
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - Clock clk
     - 200 MHz, rail to rail
   * - Input common mode
     - 0.8 V
   * - Common-mode reference vcm
     - 0.9 V, from the ADC
   * - Differential input for the distortion figure
     - 100 mVpp at 1 MHz

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential signal, common mode 0.8 V
   * - outp, outn
     - output
     - filtered differential output, common mode 0.9 V, to the ADC's sampling capacitor
   * - clk
     - input
     - 200 MHz clock
   * - rst_n
     - input
     - sequencer reset, active low, high by the end of the supply ramp
   * - t0, t1, t2, t3
     - input
     - gain trim code, binary, t3 the MSB, code 15 the highest gain
   * - bw
     - input
     - channel, low for the 2 MHz channel and high for the 1 MHz channel
   * - vcm
     - input
     - 0.9 V common-mode reference
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, ground

rst_n must be high by the end of the supply ramp. With the sequencer stopped no charge moves from the
transconductor to the output, and the output common mode cannot settle. While rst_n is low the sequencer holds its first state, and
since the release passes through two flops, the ring leaves that state two clocks after rst_n rises
(logic bench). bw may change with the part running. The sequencer takes it at a state boundary, and
the output common mode stays within 50 mV of 0.9 V through the change (modechange_cm under Performance).
Each channel needs its own trim code.

ADC interface
-------------

The output is designed for an ADC that samples outp and outn at fS / 20, synchronous with clk, which
is 10 MS/s in the 2 MHz channel and 5 MS/s in the 1 MHz channel. It tracks for half of each sample
period, and its capacitor returns to the next track
holding the charge of its last sample. The ring's capacitors are centred with this load, so the
response figures below hold for it. The switch resistance in the table is that of the kit gates that the
benches use, read at ss_cold from an operating-point sweep of one gate outside CI.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Parameter
     - Value
   * - Sampling rate
     - fS / 20, synchronous with clk, 10 MS/s with bw low and 5 MS/s with bw high
   * - Track time
     - 50 ns of every 100 ns with bw low, 100 ns of every 200 ns with bw high
   * - Sampling capacitor
     - 1 pF differential, across outp and outn while tracking
   * - Charge at reconnection
     - that of the last sample, kept while holding
   * - Sampling switch
     - at most about 0.95 kOhm a side from 0.5 V to 1.3 V

An ADC that clears its capacitor before each track costs about 0.8 dB of averaged gain, and the output
then falls by about 30% at every track start. Such a converter needs the trim to read through it, or a
buffer. These two figures come from a run outside CI at tt on the schematic core, recorded in the
README.

Gain trim
---------

The code on t0 to t3 shortens the transconductor's degeneration in near-binary series segments. The
gain rises with the code, and code 9 sits at the centre of the range at tt in both channels. With bw
high every segment doubles and a fixed mode segment is added, so each code keeps its step.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Property
     - Value (gm bench at tt, schematic, in the run named under Performance)
   * - Codes
     - 16, binary, gain rising with the code
   * - Reach below code 9
     - 2.66 dB with bw low, 2.72 dB with bw high
   * - Reach above code 9
     - 2.62 dB with bw low, 2.66 dB with bw high
   * - Largest step
     - 0.48 dB with bw low, 0.49 dB with bw high

The production test finds the code as follows. With the part powered and clocked, the tester holds the
input common mode at 0.8 V and sets code 8 with a DC differential input of +10 mV and then -10 mV,
waiting for the output to settle at each level and averaging it over two ADC periods. That gives the
gain at code 8 and the output offset before trim, which is not corrected, and the offset is referred
to the input. The tester then changes the code with the input held, reads the one level, and takes the
gain against the input less that offset. It binary-searches the code whose gain lies nearest 20.0 dB,
also reads the neighbouring code, since a plain search can end a whole step short, keeps the nearer of
the two, and reads that code again at both levels, so that the gain it records rests on the code's own
offset.

The first reading settles for 1.0 us from the end of a supply ramp of up to 200 ns, with the clock
running and rst_n high by the ramp's end, or for 1.0 us on a part already powered. A change of level
settles for 1.0 us and a change of code for 0.7 us. Run from the end of a 200 ns ramp, the search kept
codes 9, 14 and 2 at tt, ss_cold and ff_hot and recorded 19.93 dB, 20.05 dB and 19.90 dB (trim_powerup
bench, extracted core and sequencer, single runs at each corner outside CI; CI holds the row at
ss_cold). A search therefore takes 5.1 us to 5.8 us of test time. With bw high every settling time
and each reading doubles, since the ring runs at half the rate, and the tester searches and records a
code for that channel as well, with bw read back at every reading. Part of a mismatched part's offset
sits at the output, so a one-level probe can read up to 0.09 dB off, and where two neighbouring codes lie
nearly equally far from 20.0 dB the search can keep the farther one. The script that runs the search is
flarix/trim.py, and its figures in the table below come from the transistors of the whole circuit with
the extracted core and sequencer at each corner.

Performance
-----------

Every row below is held by ``signoff run`` at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).
Rows that are judged at tt alone give no figure at the other corners. A cell gives the figure at that
corner, or the range of the figures printed there, such as those of two trim codes or of the
mismatch samples. The netlist column says what was simulated.

- extracted core and sequencer: the whole circuit, with the filter core and the routed sequencer as
  extracted from their layouts by Magic (capacitance only) and the other blocks as schematics.
- extracted core: the filter core alone, extracted, in its own configuration.
- schematic, extracted sequencer: a block bench of the generator, the gates or the rail, with the
  routed sequencer extracted.
- extracted sequencer: the routed sequencer alone, in its own configuration.
- schematic: a block bench on schematics alone.
- extraction: a figure read from the extracted netlist itself.
- model: the real-number SystemVerilog model in Icarus, with its parameters from block simulations at
  that corner.
- RTL in Icarus and routed layout: the sequencer's logic bench and its stock OpenROAD flow, which no
  corner of the table bears on.

The codes column gives the trim codes behind the figure. A trimmed figure carries the code that the
production trim found at that corner beside it. The status is that of ``signoff run``, and a missed row
stands on the project's pending list with its reason.

.. include:: datasheet_results.rst

Signoff's own status calls the simulated rows of the main configuration "on the schematic", since the
transconductor, CMFB, bias, generator and boost have no layout yet, although every whole-circuit bench
simulates the extracted core and sequencer. The rows that miss are the thin-oxide stress over every
device at ff_hot (and at tt in the powerup bench), where vdd is the 1.98 V rating itself and the kit's
own inverters overshoot it, the transconductor's headroom against the plan's 50 mV margin, the
wiring of the sampling-unit nets, and the output common mode of the five mismatch samples 1 us after
power-up in the 1 MHz channel (cm_end_mismatch, 56.6 mV at worst in the run named above, with three
recorded attempts). Each stands on the pending list with its reason, and the two stress
rows carry out_of_reach with three recorded attempts. The stress that the boost adds is held by its own
rows and met at every corner.

Behavioural model
-----------------

A real-number SystemVerilog model (model/flarix_model.sv, run in Icarus) moves charge between the ring
capacitors phase by phase as the six sampling units rotate. It takes Gm and its cubic term at codes 0, 8
and 15, the loss at H, and the capacitance of every ring node and sampling unit from block simulations
at the same corner, the last from the extracted core. In the run named under Performance its DC gain lay
within 0.11 dB of the transistors' step on the extracted core at every corner (model_agreement above), so
it can stand in for records too long for a transistor run.
Its IM3 for two 100 mVpp tones at 14.0 MHz and 27.9 MHz, which fall at 100 kHz, is in the table above as
model_im3. doc/model_response_tt.txt holds the model's response from 100 kHz to 50 MHz at tt, written
by ``make model-sweep`` from the tt record of the same run. The model treats the coupling between ring
nets as capacitance to ground and has no charge injection.

Plots
-----

.. image:: plots/response_corners.png
   :alt: Response per corner

The model's response at each corner at code 8, with the response bench's transistor figures at 2 MHz
and 10 MHz for codes 0 and 15, from the run named above.

.. image:: plots/trim_corners.png
   :alt: Trim per corner

The codes that the production trim probed at each corner on the transistors, and the code it kept.

.. image:: plots/flarix_core_layout.png
   :alt: Filter core layout

The filter core as drawn, from ``make layout-plot``.
