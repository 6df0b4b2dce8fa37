GEMLINE-CHOPPER datasheet
=========================

GEMLINE-CHOPPER is one chopper-stabilised neural-recording channel in IHP SG13G2. The electrode
pins feed the input chopper directly; a fully differential capacitive-feedback stage gives 40 dB
at the 50 kHz carrier, and an AC-coupled second stage adds 20 dB (high range) or 0 dB (low
range). The chopper clock, power-down and range bit are pins.

Every figure below names its source. "CI run" is the fresh-clone ``.ci/run`` at commit d0dec78:
``signoff run signoff/channel.toml`` and ``signoff/core.toml``, which simulate the core extracted
from its layout and every other block from its schematic, at tt (1.2 V, 27 C), slow (ss,
1.08 V, 0 C, R and C wcs) and fast (ff, 1.32 V, 70 C, R and C bcs). Figures marked "design run"
come from the named bench run alone while designing; "model" figures come from the channel's
model (gemline/model.py) fed by block runs of the same corner, in the same CI run. The fresh-clone
CI runs at commits 938ee47 and c03fc39 gave every figure again to the last digit, and at
7c9be80 again but for the noise row, within 0.0001 nV/rtHz.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared with the chip's logic
   * - inp, inn
     - input
     - recording and reference electrodes, straight to the input chopper
   * - outp, outn
     - output
     - differential output, common mode near 1/4 of vdd, for a 2 pF load each
   * - clk
     - input
     - 50 kHz chopper clock
   * - pd
     - input
     - power-down, active high; the channel restarts its settle sequence when it falls
   * - range_hi
     - input
     - 1 for 60 dB, 0 for 40 dB

Performance
-----------

Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, R and C wcs), fast (ff, 1.32 V, 70 C, R and
C bcs).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - high-range gain at 1 kHz (dB)
     - 59 to 61
     - 60.62
     - 60.44
     - 60.17
     - CI run, tone bench
   * - low-range gain at 1 kHz (dB)
     - 39 to 41
     - 40.63
     - 40.64
     - 40.36
     - CI run, tone bench
   * - gain shift with 50 mV of electrode DC (dB)
     - at most 0.5
     - 2.72
     - 1.19
     - 3.68
     - CI run, tone bench; not met
   * - input-referred noise at 1 kHz, .noise estimate (nV/rtHz)
     - at most 25
     - 22.76
     - 22.18
     - 24.69
     - CI run, noise bench (op at abstol 100 pA, checked against the settled transient)
   * - the same with the sampled kT/C term of the switched input (nV/rtHz)
     -
     - 24.99
     - 24.50
     - 26.59
     - CI run, noise bench (estimate; held-phase .noise cannot show this term)
   * - 2 kHz output tone with the 1 kHz input tone on (its second harmonic falls on the supply
       tone), referred to the input, worst of 10 mismatch samples (uVpk)
     - at most 10
     - 0.11
     -
     -
     - CI run, psr bench (the figure moves by some 0.03 uV with the step or the tolerance); the
       input tone's second harmonic and the supply tone add as phasors at 2 kHz, and the bench
       has not been run with the supply tone alone; the model's supply tone alone, without
       mismatch, is 0.110 at tt (Model, below)
   * - phase margin of OTA1's loop, worse of normal and settle mode (deg)
     - at least 55
     - 105.3
     - 102.1
     - 110.3
     - CI run, pm bench of both configurations
   * - phase margin of OTA2's loop, high range (deg)
     - at least 55
     - 79.6
     - 83.7
     - 73.9
     - CI run, pm bench
   * - phase margin of OTA2's loop, low range (deg)
     - at least 55
     - 79.6
     - no figure
     - 73.9
     - CI run, pm bench; the slow operating point falls back or lies 44 mV from the settled transient, and is refused
   * - phase margin of OTA1's common-mode loop, broken at its sense node (deg)
     - at least 55
     - 53.7
     - no figure
     - 53.5
     - not met (pending, cmfb-sense-break): pm bench at commit fff59d7 (signoff's channel
       configuration, core extracted), normal mode, the output stage's local loops closed; at
       slow the break read positive feedback at DC. The CI run's pm bench breaks the loop at the
       output drains instead (90.9, 89.9 and 94.6 deg, which signoff's pm_cm1 item takes), but
       that break also cuts the output stage's own loops, so it is not the CMFB loop's margin
       (see Design failures, common-mode loop)
   * - phase margin of OTA2's common-mode loop, broken at the output drains (deg)
     - at least 55
     - 77.2
     - no figure
     - 78.5
     - CI run, pm bench; at slow it needs the normal low-range configuration; as for OTA1, this
       break also cuts the output stage's own loops, and no figure of OTA2's loop broken at its
       sense node is given here
   * - power in either range (uW)
     - at most 300
     - 234
     - 155
     - 380
     - CI run, modes bench (the row holds tt)
   * - gain error after power-up and a range change (dB)
     - at most 1
     - 0.80
     - 0.63
     - 0.41
     - CI run, modes bench
   * - bias start-up, time to 10% of final current (us)
     - at most 20
     - 1.1
     - 1.6
     - 0.8
     - CI run, startup bench
   * - supply at which rdy rises on a 1 ms ramp (V)
     - at least 1.0
     - 1.040
     - 1.054
     - 1.016
     - CI run, startup bench
   * - OTA input against its output common mode, settled 60 ms (mV): OTA1, OTA2 high, OTA2 low
     - within 20
     - -0.52, -0.18, 0.63
     - -1.09, -0.10, 0.12
     - 0.17, -0.38, 3.74
     - CI run, dcpath bench
   * - low-range THD at 2 mVpk (dB)
     - at most -50 (stretch)
     - -45.0
     - -46.1
     - -40.3
     - CI run, tone bench (the row holds tt)
   * - chopped input resistance between the pins (MOhm)
     -
     - 1.21
     - 1.10
     - 1.33
     - CI run, tone bench probe case (see the model section)
   * - stage-1 high-pass fHP1 (kHz)
     -
     - 4.5
     - 2.7
     - 11.5
     - CI run, pr bench
   * - stage-2 high-pass fHP2, high and low range (Hz)
     -
     - 5.8, 0.63
     - 4.6, 0.40
     - 13.9, 1.2
     - CI run, pr bench
   * - OTA1 open-loop gain (dB) and gain-bandwidth (MHz)
     -
     - 61.3, 61.3
     - 61.9, 44.7
     - 59.2, 87.5
     - CI run, pm bench

Power-up and recovery
---------------------

rdy rises once the supply reaches 1.02 to 1.05 V (startup bench, 1 ms ramp, each corner; 1.08 V
on a 10 us ramp, whose end it follows), and the settle sequence runs from there: settle1 for two
clock periods and settle2 for seven after the reset ends, both stages closed and within 42 mV of
their common-mode references at the end of either ramp.

After a long power-down with 50 mV of electrode DC the pins hold nearly the whole 50 mV when pd
falls and return to their chopped equilibrium (2.42 mV) in about 5 ms, but stage 2 sits at its
negative limit from 1.5 to 17 ms after pd falls. The high-range gain was within 0.5 dB of the
equilibrium run's 57.50 dB from 20 to 25 ms after pd falls and 0.70 dB above it at 28 ms, still
rising as stage 2's output offset decays with its high-pass (make recovery, tt, schematic core,
one run of its bench at commit f0c56c9). The channel does not recover within the few
milliseconds aimed for, and how long it takes is not known from this run: at least 28 ms after a
long power-down with electrode DC.

Model
-----

The model gives gain per range, band edges, input-referred noise and the supply tone from block
runs of the same corner (benches/model.sp in held phase, its operating point settled and checked
as in the noise bench); the equations are gemline/model.py's docstring. Model figures from the
CI run, model bench:

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - slow
     - fast
   * - high-range gain at 1 kHz (dB)
     - 60.65
     - 60.50
     - 60.22
   * - the tone bench's transient, the same figure (dB)
     - 60.62
     - 60.44
     - 60.17
   * - model against transistors (dB), limit 0.3
     - 0.037
     - 0.061
     - 0.046
   * - low-range gain at 1 kHz (dB)
     - 40.81
     - 40.64
     - 40.41
   * - high range, lower and upper -3 dB edges (Hz)
     - 173, 4956
     - 185, 4194
     - 163, 5960
   * - input-referred noise at 1 kHz, high range (nV/rtHz)
     - 22.9
     - 22.4
     - 24.8
   * - supply tone at 2 kHz referred to the input, no mismatch (uVpk)
     - 0.110
     - 0.079
     - 0.101

The model's low-range gain lies 0.17, 0.00 and 0.05 dB above the tone bench's at tt, slow and
fast. Its chopped input resistance at tt is 1.05 MOhm; a chopped stage-1 transient (design run)
gave 0.99 MOhm, while the tone bench's probe case reads 1.21 MOhm in the CI run; the difference
is listed in signoff/pending (rin-probe). The model leaves out the kT Cin1 charge that each swap
samples onto the electrodes, the spread of OTA1's noise over the carrier's harmonics, and, in
the supply tone, mismatch, the clock generator and logic, and the switches' charge injection.

Logic flow
----------

chop_ctrl through the stock OpenROAD flow of the kit's platform (flow/run.sh; CI run, flow
bench): 25 cells in a 60.48 um core on a 62.4 um die, 0 routing, antenna and KLayout DRC
markers, and a worst slack of 0.123 ns (hold at fast; setup slack is about 9999 ns of the 20 us
clock period) over the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with the
flow's parasitics and a 5% derate.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - core (input chopper and OTA1)
     - 19,598
     - drawn: layout/core.tcl, CI run of signoff/core.toml (core.area_um2)
   * - MIM capacitors outside the core
     - about 33,000
     - sum of the schematics' cap_cmim areas (Cin1 13,700, lpf 7,600, OTA2 5,200, fb2 4,800,
       bias 1,800); not drawn
   * - channel
     - not known
     - only the core is drawn; the resistors, devices and wiring of the other blocks are not
       estimated here
