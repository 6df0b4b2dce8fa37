GEMLINE-CHOPPER datasheet
=========================

GEMLINE-CHOPPER is one chopper-stabilised neural-recording channel in IHP SG13G2. The electrode
pins feed the input chopper directly; a fully differential capacitive-feedback stage gives 40 dB
at the 50 kHz carrier, and an AC-coupled second stage adds 20 dB (high range) or 0 dB (low
range). The chopper clock, power-down and range bit are pins.

Every figure below names its source. "CI run" is ``signoff run signoff/channel.toml`` (and
``signoff/core.toml`` for the core) in a fresh clone at commit 5eefa97, which simulates the
core extracted from its layout and every other block from its schematic. A figure that names
only its bench comes from ``signoff sim signoff/channel.toml`` of that bench at each corner on
the present design (tone, modes, psr, noise, startup, dcpath, pr at commit 51e20e1, pm at
commit bf9d2b7, its low-range rows at 1f95ef4), the core again extracted; .ci/run repeats them. Figures marked "design run"
come from the named bench run alone while designing.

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
     - 60.18
     - CI run, tone bench
   * - low-range gain at 1 kHz (dB)
     - 39 to 41
     - 40.63
     - 40.64
     - 40.36
     - CI run, tone bench
   * - gain shift with 50 mV of electrode DC (dB)
     - at most 0.5
     - 2.71
     - 1.17
     - 3.65
     - tone bench at each corner, extracted core; not met
   * - input-referred noise at 1 kHz, .noise estimate (nV/rtHz)
     - at most 25
     - 22.8
     - no figure
     - 24.7
     - noise bench, extracted core; the slow operating point falls back and is rejected
   * - the same with the sampled kT/C term of the switched input (nV/rtHz)
     -
     - 25.0
     -
     - 26.6
     - CI run, noise bench (estimate; held-phase .noise cannot show this term)
   * - supply tone referred to the input, worst of 10 mismatch samples (uVpk)
     - at most 10
     - 0.14
     -
     -
     - CI run, psr bench
   * - phase margin of OTA1's loop, worse of normal and settle mode (deg)
     - at least 55
     - 105.3
     - 102.1
     - 110.3
     - pm bench, extracted core
   * - phase margin of OTA2's loop, high range (deg)
     - at least 55
     - 79.6
     - 83.7
     - 73.9
     - pm bench
   * - phase margin of OTA2's loop, low range (deg)
     - at least 55
     - 79.6
     - no figure
     - 73.9
     - pm bench (op at abstol 100 pA, checked against the settled transient); the slow
       operating point falls back and is rejected
   * - phase margin of OTA1's common-mode loop, broken at the output drains (deg)
     - at least 55
     - 90.9
     - 89.9
     - 94.6
     - pm bench, extracted core; broken at its sense node instead, 53.7 at tt (see Design failures)
   * - phase margin of OTA2's common-mode loop (deg)
     - at least 55
     - 77.2
     - no figure
     - 78.5
     - pm bench; at slow it needs the normal low-range configuration, whose op falls back
   * - power in either range (uW)
     - at most 300
     - 232
     -
     -
     - CI run, modes bench
   * - gain error after power-up and a range change (dB)
     - at most 1
     - 0.80
     - 0.63
     - 0.41
     - modes bench, extracted core
   * - bias start-up, time to 10% of final current (us)
     - at most 20
     - 1.1
     - 1.6
     - 0.8
     - startup bench
   * - supply at which rdy rises on a 1 ms ramp (V)
     - at least 1.0
     - 1.040
     - 1.054
     - 1.016
     - startup bench
   * - OTA input against its output common mode, settled 60 ms (mV): OTA1, OTA2 high, OTA2 low
     - within 20
     - -0.52, -0.18, 0.63
     - -1.09, -0.10, 0.12
     - 0.17, -0.38, 3.74
     - dcpath bench
   * - low-range THD at 2 mVpk (dB)
     - at most -50 (stretch)
     - -45.0
     -
     -
     - CI run, tone bench
   * - chopped input resistance between the pins (MOhm)
     -
     - 1.19
     - 1.08
     - 1.30
     - CI run, tone bench probe case
   * - stage-1 high-pass fHP1 (kHz)
     -
     - 4.4
     - 2.7
     - 11.5
     - CI run, pr bench
   * - stage-2 high-pass fHP2, high and low range (Hz)
     -
     - 6.6, 0.66
     - 3.6, 0.29
     - 16.3, 1.3
     - CI run, pr bench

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
one run). The channel does not recover within the few milliseconds aimed for, and how long it
takes is not known from this run: at least 28 ms after a long power-down with electrode DC.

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
