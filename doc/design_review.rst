Design review
=============

The plan was reviewed once before design, by reviewers who had only the specification, the
locked limits and the plan. The table keeps each finding, its severity, the fix and the bench or
test that covers it, with its result on the schematic at tt (1.2 V, 27 C) unless a corner is
named. R10 to R12 were found while designing and changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - R1
     - Electrode capacitors start uncharged; with 50 mV of electrode DC OTA1 stays clipped
       through the fit window.
     - serious
     - Each electrode capacitor starts at its chopped equilibrium by ``.ic``; the tone fit
       carries DC, slope and an exponential; the bench prints the pins' drift.
     - tone bench (pins' drift over the window printed as pins_drift_dc_uv); pytest case
       ``step.txt`` (DC step and exponential).
   * - R2
     - Electrode DC kept on Cf1 after settle1 clips stage 2.
     - serious
     - fb1's pseudo-resistors are biased from a replica in bias for fHP1 near 3 kHz; the tone
       bench prints the stage-2 output peak against its swing.
     - tone bench, dc_tolerance: 0.76 dB at tt, 0.38 dB at slow, 3.0 dB at fast, not met; see
       Design failures, electrode DC tolerance.
   * - R3
     - Settle mode makes an unstable follower of OTA1.
     - serious
     - Planned: S1 through 300 kOhm. That gave 12 to 25 deg (R10). Now: a T-network in fb1 and a
       plain switch in fb2; the pm bench measures normal and settle mode and prints the worse.
     - pm bench: ota1 98 deg, ota2_hi 81 deg, ota2_lo 81 deg, cm1 60 deg, cm2 75 deg at tt;
       at least 55 deg at slow and fast except cm1 at slow (R11).
   * - R4
     - Sampled kT/C noise of the switched input lies outside the held-phase estimate.
     - serious
     - The noise bench prints sampled_nv and with_sampling_nv beside in_nv.
     - noise bench: in_nv 24.7, sampled_nv 10.4, with_sampling_nv 26.8 nV/rtHz at tt.
   * - R5
     - OTA1 at 8 nV/rtHz is out of reach.
     - moderate
     - OTA1 budget 11.5 nV/rtHz, about 50 uA per input device.
     - noise bench: the noise row is 24.7 at tt, 22.1 at slow and 30.5 nV/rtHz at fast, not met
       at fast (R11).
   * - R6
     - Finite loop gain and beta1 in the gain budget.
     - moderate
     - A0 at least 80 dB, GBW1 90 to 150 MHz.
     - pm bench: A0 about 70 dB and A0 x f-3dB about 45 MHz at tt. Not met; the loss is absorbed
       in the Cin1/Cf1 trim, and the gain rows hold at every corner (60.0 to 60.2 dB and
       40.1 to 40.4 dB).
   * - R7
     - No reset on a supply ramp with pd low.
     - moderate
     - bias gives rdy; chop_ctrl resets on pd or not rdy.
     - startup bench: run rises 36 us after rdy on the 10 us ramp, 38 us on the 1 ms ramp;
       logic bench cases with rdy low and pd low (0 failures).
   * - R8
     - Cin2 keeps the tone at settle2 release.
     - moderate
     - fHP2 at most 5 Hz at every corner; the fit carries DC and slope.
     - tone bench; pytest case ``drift.txt``. fHP2 itself is not yet measured by a bench.
   * - R9
     - CPU time of a whole-channel transient.
     - moderate
     - chop_ctrl's gate netlist runs in Icarus through d_cosim; every .tran sets its maximum step.
     - tone bench: 119 to 128 s of CPU for one 1.2 ms transient (cpu_s over three cases); the
       2.4 ms modes transient took 238 s, over the budget, and stands in the pending list.
   * - R10
     - The planned 300 kOhm settle resistor puts a pole near 40 kHz and a zero near 5 MHz in the
       settle loop's feedback factor; both OTAs cross between them with 12 to 25 deg.
     - serious
     - fb1: a T-network of 300 kOhm, 300 kOhm and 4.5 kOhm to vcm1 (15.6 MOhm of transfer
       resistance, 306 kOhm from gp to vcm1), so fb1 gains the port vcm1. fb2: S2 straight
       across Cf2, as OTA2 is stable as a follower.
     - pm bench, settle mode, every corner.
   * - R11
     - The thin-oxide input pairs draw gate current (about 0.2 nA in OTA1 at tt, more at 70 C);
       fb1's pseudo-resistors carry it, and its shot noise reaches the input.
     - serious
     - OTA2's pair was cut to 20 um x 1 um. OTA1's pair stays at 600 um x 1 um per side: half
       the area made tt worse (24.4 against 23.9 nV/rtHz) and fast barely better. At slow the
       same gate current through the pseudo-resistors lifts gp by 90 mV and OTA1's common-mode
       loop turns positive at 1 Hz.
     - noise bench: 30.5 nV/rtHz at fast, not met; pm bench: no cm1 margin at slow.
   * - R12
     - d_cosim cannot start Icarus a second time in one ngspice process, and ngspice's
       transient operating-point fallback counts as a first start; the logic then stays dead.
     - serious
     - One transient per process (tone and startup run their cases as separate processes); the
       bridge outputs whose reset value is 1 cross inverted, so the operating point sees the
       settle switches closed and converges without the fallback.
     - tone and startup benches; every channel bench measures when run rises.
