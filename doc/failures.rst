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
