Simulation windows and step limits
==================================

Every whole-circuit bench runs for as long as its reading needs to settle and no longer. Each window
below was checked once, outside CI, by a run at tt with twice the window, and each bench that reads no
distortion was run at a 0.5 ns and a 0.1 ns step limit. A window or a step limit is kept where every
figure of its rows moved by less than a tenth of the row's margin, the distance of the tt figure from
its nearest limit. All runs are `signoff sim` of one bench at tt on the extracted core, with the other
blocks as schematics and the sequencer as the kit-cell netlist of synthesis, except where the routed
extraction is named. A reported row has no limit, so it has no margin, and its move is given as it is.

Windows
-------

.. list-table::
   :header-rows: 1
   :widths: 16 14 40 30

   * - Bench
     - Window
     - Run at twice the window
     - Verdict
   * - response, corner run
     - 2.6 us a code
     - 2 MHz response moved 0.017 dB at code 0 and 0.027 dB at code 15, rejection 0.22 dB and 0.25 dB
     - kept, a tenth of the margins is 0.039 dB and 0.32 dB
   * - response, mismatch sample
     - 1.5 us a code
     - the sample's timing at nominal tt read code 15 0.048 dB from the run of twice the corner
       window, code 0 0.018 dB. A 1.6 us run moved code 0 away by 0.04 dB and code 15 towards it, so
       the distance is the scatter of a 500 ns reading at code 15, not settling
     - **missed**, a tenth of the mismatch row's margin is 0.042 dB. The window is kept and the miss
       stands on the pending list (response_sample_window)
   * - function
     - 1.5 us
     - a 4 us run (2.7 times the window) gave 0.0125 dB of gain and 0.0006 mA of supply current
     - kept, a tenth of the margins is 0.37 dB and 0.018 mA
   * - cmstep
     - 1.6 us, the step at 800 ns
     - settling 12 ns longer, since the short run's last period still lies 0.25 mV short of the final
       level
     - kept, reported row
   * - trim
     - first step 1.0 us, level 1.0 us, code change 0.7 us, reading 0.2 us, tone 1 us and a 1 us window
     - every time doubled and the first step at 2.4 us kept code 9, with the trimmed gain 0.019 dB away
       and HD3 0.38 dB away (first step at 1.2 us in the HD3 pair)
     - kept, a tenth of the margins is 0.044 dB and 1.5 dB
   * - model, transistor step
     - the trim's first two-level step, 2.0 us
     - the model agreement read 0.0821 dB with the first step at 1.0 us and 0.0802 dB at 1.2 us
     - kept, a tenth of the margin is 0.022 dB
   * - powerup
     - 1.3 us a code, 1.1 us after the ramp
     - common-mode error, rail-well forward bias, enable time and the worst stress of the two codes
       unchanged, stress at code 0 0.1 mV higher, a peak that repeats every clock cycle
     - kept
   * - enable
     - 1.2 us, 1 us after the ramp
     - enable time unchanged, output common mode 0.245 mV apart
     - kept, a tenth of the margin is 4.9 mV

Step limits
-----------

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Bench
     - 0.5 ns against 0.1 ns at tt
     - Verdict
   * - response
     - 2 MHz response 0.007 dB and 0.001 dB, rejection 0.010 dB and 0.011 dB apart
     - 0.5 ns
   * - function
     - gain 0.005 dB, supply current 0.007 mA apart
     - 0.5 ns
   * - cmstep
     - settling 0.2 ns apart
     - 0.5 ns
   * - trim, mismatch sample
     - the search alone kept code 9, gain 0.005 dB and offset 0.003 mV apart
     - 0.5 ns for samples, 0.1 ns for the corner runs, which read HD3
   * - model, transistor step
     - model agreement 0.005 dB apart
     - 0.5 ns
   * - enable
     - enable time 0.02 ns and output common mode 0.02 mV apart, the rail wells' forward bias 10.7 mV
       apart
     - 0.5 ns, and the bench no longer prints the rail wells, which the powerup bench reads
   * - powerup
     - stress read 2.10 V against 1.978 V
     - 0.1 ns

CPU times were taken with other runs on the machine, so they only hint at the saving. The response
deck at tt took 286 s at 0.5 ns against 363 s at 0.1 ns under about the same load. The README gives
the cost of a microsecond from a run with nothing else on the machine.
