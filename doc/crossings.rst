Crossings
=========

Before the corners count as closed, each block's shortest bench runs once at the crossings of
the specification's ranges. ``make crossings`` runs the configuration benches/crossings.toml
outside CI: the pr bench (bias cell, fb1 and fb2) and the dcpath bench (both stages with their
loads on the bias cell, settled 60 ms from power-up). The figures below are from that run on
the schematics of commit 4d25997; the core was not extracted in it.

.. list-table::
   :header-rows: 1

   * - Corner
     - fHP1 (kHz)
     - fHP2 high, low (Hz)
     - fb1 element at +/-0.35 V (pA)
     - OTA1, OTA2 input against output common mode (mV)
     - OTA1, OTA2 output common mode against vcm (mV)
   * - ss, 1.32 V, 0 C
     - 3.38
     - 5.7, 0.46
     - +52, -69
     - 0.11, -0.07
     - +35, -28
   * - ff, 1.08 V, 70 C
     - 8.68
     - 28.8, 2.0
     - +273, -1969
     - 0.24, -0.46
     - +16, -28
   * - sf, 1.2 V, 27 C
     - 3.87
     - 6.7, 0.62
     - +66, -91
     - 0.33, -0.23
     - +30, -27
   * - fs, 1.2 V, 27 C
     - 4.32
     - 7.5, 0.62
     - +74, -157
     - 0.14, -0.38
     - +21, -31
   * - ff, res and cap wcs
     - 4.74
     - 6.7, 0.59
     - +102, -259
     - 0.24, -0.85
     - +17, -31
   * - ss, res and cap bcs
     - 4.28
     - 6.8, 0.57
     - +67, -87
     - 0.02, -0.07
     - +32, -29

Both DC paths hold at every crossing: each OTA input sits within 1 mV of its output common
mode after 60 ms.

One case misses the project's own pr_symmetry row (a ratio of 0.33 to 3): at ff, 1.08 V and
70 C the element passes -1969 pA at -0.35 V against +273 pA at +0.35 V (ratio 0.14). With the
common mode at 0.27 V there, the bench's -0.35 V puts the output end 80 mV below vss, so the
NMOS's drain junction to the substrate conducts, hot. The output never goes below vss in the
channel, whose largest square is +/-0.15 V on each side, so the channel is not mended for this
case; it stands in signoff/pending as crossing-pr-ff-low-hot.
