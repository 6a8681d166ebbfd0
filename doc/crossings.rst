Crossings
=========

The locked corners move process, supply, temperature and the passives together. The crossings set
them against each other, so that a block meets the slow transistors with fast passives, and the other
way round. ``make crossings`` runs the shortest bench of each block once at each crossing, outside CI,
from crossings/flarix_crossings.toml, which includes signoff/flarix.toml and adds the two corners
below, with no mismatch. Every whole-circuit bench (trim, response, powerup) simulates the extracted
filter core with the other blocks as schematics, and the other benches simulate schematics alone. The logs are written to build/crossings/BENCH.log.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cross
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_cross
     - ff
     - 1.62 V
     - 85 C
     - high

The gain of the whole circuit rises with the transistors' current and falls with the resistors and the
capacitors, so slow_cross asks the trim for the lowest codes and fast_cross for the highest.

Runs
----

The runs below were made with ``make crossings`` on commit 7256be0. The ADC switches in
benches/drive.spice were widened and the boost's logic was changed after it (doc/failures.rst), and
the bias, cmfb and gm benches hold neither change, so their runs stand. The other benches were run
again on commit f9d01b5, in the second table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - slow_cross
     - fast_cross
   * - bias
     - bias_startup
     - at most 500 ns
     - 196 ns
     - 177 ns
   * - bias
     - bias_current
     - at least 20 uA
     - 39.3 uA
     - 37.5 uA
   * - cmfb
     - cmfb_alone_margin, codes 0 and 15
     - reported
     - 93.6 deg
     - 95.2 deg
   * - gm
     - gm_largest_step
     - at most 0.5 dB
     - 0.44 dB
     - 0.47 dB
   * - gm
     - trim_span_low, judged at tt
     - at least 2.6 dB
     - **2.47 dB**
     - 2.65 dB
   * - gm
     - trim_span_high, judged at tt
     - at least 2.6 dB
     - **2.41 dB**
     - **2.57 dB**
   * - gm
     - gm_headroom
     - at least 50 mV
     - **26.8 mV**
     - 51.8 mV
   * - gm
     - gm_pair_hd3, code 8
     - reported
     - -70.5 dBc
     - -75.5 dBc

Runs on commit f9d01b5
----------------------

``signoff sim crossings/flarix_crossings.toml BENCH --corner CROSSING --samples 0`` was run for the
benches below in clones of commit f9d01b5. On commit 7256be0 the trim had given -51.4 dBc at
slow_cross, code 2, and its run at fast_cross was stopped before it finished.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - slow_cross
     - fast_cross
   * - trim
     - gain after trim
     - 19.5 to 20.5 dB
     - 19.97 dB, code 2
     - 20.06 dB, code 15
   * - trim
     - hd3 at the trimmed code
     - at most -50 dBc
     - -63.1 dBc, code 2
     - -53.7 dBc, code 15
   * - gate
     - gate_on_resistance, 0.45 V to 1.35 V
     - at most 1.5 kOhm
     - 1.02 kOhm
     - 0.72 kOhm
   * - gate
     - gate_stress
     - at most 1.98 V
     - 1.89 V
     - 1.72 V
   * - phasegen
     - generator_current
     - at most 250 uA
     - 164 uA
     - 165 uA
   * - phasegen
     - phase_on_time
     - at least 4.2 ns
     - 4.51 ns
     - 4.53 ns
   * - phasegen
     - phase_gap
     - at least 150 ps
     - 350 ps
     - 325 ps
   * - powerup
     - cm_startup, codes 0 and 15
     - at most 50 mV
     - 15.3 mV
     - 4.4 mV
   * - powerup
     - powerup_stress
     - at most 1.98 V
     - 1.76 V
     - 1.77 V
   * - response
     - response_2mhz, codes 0 and 15
     - -1.6 to -0.4 dB
     - -1.25 dB, -1.18 dB
     - -1.19 dB, -1.14 dB
   * - response
     - rejection_10mhz
     - at least 30 dB
     - 33.7 dB
     - 34.2 dB

At fast_cross the boosted rail sits near 2.0 V rather than 2.2 V (gate bench, 2.006 V mean). Both
parts of its reference fall there: the threshold with ff and heat, and the bias resistor's drop,
which goes as the inverse of the resistor at constant gm, with the resistors high. The gates still
reach 0.72 kOhm there.

Misses
------

The trim's spans are planned at tt (trim_span_low and trim_span_high carry corners = tt), and the
crossings shrink them to 2.41 dB to 2.65 dB. The trim search itself still found a code inside 0 to 15
with the gain in its window at both crossings, which is what the spans are for. The response bench shows
the untrimmed range of the whole circuit there, in the runs on commit f9d01b5: codes 0 and 15 give 19.46
dB and 24.28 dB at slow_cross, and 14.81 dB and 20.03 dB at fast_cross. Code 15 at fast_cross lies 0.53
dB above the lower edge of the gain window, and code 0 at slow_cross 1.04 dB below its upper edge, which
is the margin the trim keeps at the crossings.

The transconductor's headroom falls to 26.8 mV at slow_cross, where the constant-gm current rises
with the low resistors and the thresholds rise with ss and the cold. It misses the plan's 50 mV at
ss_cold and ff_hot too, and stands on the pending list under gm_headroom. The pair still gives -70.5 dBc alone at code 8 there, and the trim bench's HD3
at the trimmed code meets its row at both crossings.

With the narrower ADC switches, HD3 at slow_cross was -51.4 dBc, 1.4 dB inside its row. The same
switches caused the -49.25 dBc at ss_cold that the first CI run of this landing found
(doc/failures.rst). With the wider ones it is -63.1 dBc there. The least margin is now at fast_cross,
-53.7 dBc at code 15, where the trim asks for the least degeneration and the headroom is 51.8 mV.

Stall level of the plain ring
-----------------------------

The boost's detector must trip well below the output common mode where the ring stalls with its nfet
lines at vdd. That level was read with the boost held off, in a copy of commit 9a0d09c whose detector
output is tied low, from the powerup bench at code 0 (signoff sim, extracted core, outside CI). The common
mode rises fast until the unboosted gates stop conducting with H near 0.88 V, and then creeps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output common mode at 0.8 us
     - At 2.85 us to 3 us
     - H at 3 us
   * - ss_cold
     - 0.663 V
     - 0.729 V
     - 0.883 V
   * - slow_cross
     - 0.726 V
     - 0.767 V
     - 0.886 V

The detector compares the mean of the outputs with 10/14 of the boost's reference. Its trip was read
by the trip bench, which raises both outputs together at 0.1 mV/ns with the bias and boost alone. The
figures below come from signoff sim of that bench on the boost of this landing (schematic, outside
CI). CI runs it at the three locked corners as a reported row (boost_trip).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip
     - Reference
     - Below the knee at 0.8 us
   * - tt
     - 0.439 V
     - 0.428 V
     -
   * - ss_cold
     - 0.455 V
     - 0.437 V
     - 208 mV
   * - ff_hot
     - 0.406 V
     - 0.427 V
     -
   * - slow_cross
     - 0.466 V
     - 0.449 V
     - 260 mV

At power-up the common mode rises at 3 mV/ns to 6 mV/ns, and the detector and the clock sampler lag it
by 10 ns to 20 ns, so the enable bench reads the common mode at 0.47 V to 0.55 V when the pump starts.
