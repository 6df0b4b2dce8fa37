Mismatch
========

``make mismatch`` runs the tone bench at tt over 10 fixed-seed mismatch samples (configuration
benches/mismatch.toml, outside CI), since the input pair's offset adds to the electrode DC. The
core is extracted from its layout and the other blocks are simulated from their schematics.
Each figure below was read from the sample's run log, as the bench prints it.

The run started at commit accc98c (the bias cell's supply check on rdy and fb2's thick-oxide range
switches in place). The tone deck changed while it ran: samples 1 to 5 ran at reltol 1e-4,
samples 6 to 10 at the deck's reltol 5e-4 of commit e772527, and sample 10 also with the
power-up time-step aid of the following commit. At tt without mismatch the two tolerances gave
the same gain to 0.001 dB and the same shift to 0.002 dB (the comparison in the tone deck).

.. list-table::
   :header-rows: 1

   * - Sample
     - High-range gain (dB)
     - With 50 mV electrode DC (dB)
     - Shift (dB)
     - Chopped input resistance (kOhm)
   * - 1
     - 60.58
     - 58.63
     - 1.95
     - 1177
   * - 2
     - 60.62
     - 57.65
     - 2.98
     - 1198
   * - 3
     - 60.55
     - 57.08
     - 3.47
     - 1208
   * - 4
     - 60.60
     - 57.23
     - 3.37
     - 1191
   * - 5
     - 60.59
     - 57.53
     - 3.06
     - 1207
   * - 6
     - 60.60
     - 57.69
     - 2.91
     - 1202
   * - 7
     - 60.59
     - 58.68
     - 1.91
     - 1201
   * - 8
     - 60.61
     - 57.27
     - 3.35
     - 1227
   * - 9
     - 60.61
     - 57.93
     - 2.69
     - 1211
   * - 10
     - 60.61
     - 58.00
     - 2.61
     - 1215

Every sample misses the specification's 0.5 dB, as the nominal tt run does (2.71 dB): the
shift spreads from 1.91 to 3.47 dB with the pair's offset, while the gain without DC stays
within 0.07 dB (60.55 to 60.62 dB). The cause and the next attempt are in Design failures
(electrode DC tolerance, attempt 3).

An earlier run, at commit 753fce5 (before the supply check and the thick-oxide range switches),
spread the shift from 2.18 to 3.59 dB with the gain within 60.60 to 60.66 dB.
