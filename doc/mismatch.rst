Mismatch
========

``make mismatch`` runs the tone bench at tt over 10 fixed-seed mismatch samples (configuration
benches/mismatch.toml, outside CI), since the input pair's offset adds to the electrode DC. The
core is extracted from its layout and the other blocks are simulated from their schematics.
The run was at commit 753fce5; each figure was read from the sample's waveforms with
gemline.benches, as the bench prints it.

.. list-table::
   :header-rows: 1

   * - Sample
     - High-range gain (dB)
     - With 50 mV electrode DC (dB)
     - Shift (dB)
     - Chopped input resistance (kOhm)
   * - 1
     - 60.60
     - 58.08
     - 2.51
     - 1196
   * - 2
     - 60.64
     - 57.04
     - 3.59
     - 1192
   * - 3
     - 60.61
     - 57.61
     - 3.00
     - 1205
   * - 4
     - 60.64
     - 57.52
     - 3.11
     - 1211
   * - 5
     - 60.61
     - 58.44
     - 2.18
     - 1182
   * - 6
     - 60.60
     - 58.11
     - 2.49
     - 1186
   * - 7
     - 60.60
     - 57.64
     - 2.95
     - 1205
   * - 8
     - 60.60
     - 58.00
     - 2.59
     - 1199
   * - 9
     - 60.66
     - 57.37
     - 3.29
     - 1191
   * - 10
     - 60.63
     - 57.82
     - 2.81
     - 1180

Every sample misses the specification's 0.5 dB, as the nominal tt run does (2.71 dB): the
shift spreads from 2.18 to 3.59 dB with the pair's offset, while the gain without DC stays
within 0.07 dB. The cause and the next attempt are in
Design failures (electrode DC tolerance, attempt 3).
