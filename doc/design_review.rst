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

Second review: DC paths of the OTA inputs
-----------------------------------------

The first cut was reviewed again after it ran at all three corners, by reading its netlists and
waveforms and running probe decks (D1 to D9). The changed plan for the DC paths was then given,
with the specification only, to a reviewer who had no part in it (D-R1 to D-R9). Results are on
the schematic unless the row says otherwise. Figures marked "design run" come from the named
bench deck run with the corner's kit models while designing; the sign-off run in CI repeats them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - D1
     - fb1's pseudo-resistor (two PMOS, gate at a fixed bias) conducts one way only: 33 to
       36 nA at +0.24 V, 0.06 to 0.25 nA at -0.24 V; the electrode-DC square droops 20 to 33%
       each half period and the gain falls 1.2 dB (tt) to 4.0 dB (fast).
     - serious
     - A series PMOS-NMOS element per side. Whichever way the output swings, the device whose
       source sits at the input common mode limits the current to about 1/100 of its replica's
       8 nA, so the element is bounded and symmetric.
     - pr bench (design run): +66/-113 pA at +/-0.35 V at tt, +43/-50 pA at slow,
       +261/-539 pA at fast; the negative side includes the NMOS junction forward-biased at
       -0.05 V. Row pr_symmetry; tone bench dc case.
   * - D2
     - The thin-oxide input pairs' gate current is the largest stage-1 noise term at fast,
       through fb1's pseudo-resistors.
     - serious
     - Thick-oxide (sg13_hv) input pairs, which have no gate current in the kit's model, with
       their bodies on the tail. OTA1's open-loop input noise at 50 kHz is 4.9 to 5.3 nV/rtHz.
     - noise bench at every corner (its contributor list and the pairs' gate currents): CI
       run at 5eefa97, gate currents 0 pA on both pairs at tt; 22.8 nV/rtHz at tt and 24.7 at
       fast, no figure at slow.
   * - D3
     - fb2's pseudo-resistors (Vgs = 0, bodies at vdd) give OTA2's input no DC path; settled
       over 200 ms, OTA2's input sat 0.35 V above its output.
     - serious
     - OTA2's pair in thick oxide too; fb2 gets fb1's bounded element, longer, from gp to a
       1/101 tap of the output (a 1 MOhm, 10 kOhm, 1 MOhm chain between the outputs), with
       the PMOS body at vcm2; the switches on gp are NMOS only. fHP2 is re-planned below.
     - dcpath bench (design run at tt): OTA2's input 0.24 mV below its output common mode
       60 ms after power-up, moving 0.01 mV over the last 30 ms; rows dcpath_in1, dcpath_in2.
   * - D4
     - pm took half its loops at ngspice's 10 us transient-op fallback.
     - serious
     - Every operating point is settled; gemline.ngspice fails a run whose log shows the
       fallback.
     - pm and noise benches; tests/test_ngspice.py. CI run at 5eefa97: the check rejected the
       fallback in every pm configuration that hit it and in the noise bench at slow. pm at
       bf9d2b7 (each corner): stage 1's normal loops are taken with stage 2 held in settle
       mode, and every configuration converges except normal mode in the low range; at 1f95ef4
       the op at abstol 100 pA, checked against the settled transient, converges there too at
       tt and fast, so only pm_ota2_lo and pm_cm2 at slow have no figure (signoff/pending). The
       noise bench takes the same op at db1f157 and converges at every corner (signoff sim of
       the noise bench at each corner, core extracted: 22.76, 22.18 and 24.69 nV/rtHz at tt,
       slow and fast; the op within 0.40 mV of the settled transient at each OTA input).
   * - D5
     - Benches biased fb1's pseudo-resistors unlike the chip (replica body at its source in
       bias, at vdd in the benches) and used an ideal 5 uA for ib1.
     - serious
     - The replicas are 100 copies of the pseudo-resistor devices with the same bodies; every
       bench runs on the bias cell.
     - pr and dcpath benches run on the bias cell; fHP1 printed by pr: 4.4, 2.7 and 11.5 kHz
       at tt, slow and fast (CI run at 5eefa97).
   * - D6
     - The settle T-network loads vcm1, a 290 kOhm divider tap, so the common-mode loop moved
       its own reference in settle.
     - serious
     - 1 pF of MIM on vcm1 and on vcm2; vcm2 is fed from vcm1 through 100 kOhm.
     - pm bench in settle mode on the bias cell (bf9d2b7): OTA1's common-mode loop, broken at
       the output drains, 108.6, 109.7 and 111.0 deg at tt, slow and fast. The reference still
       follows 0.6 of OTA1's output common mode in settle mode (found by the pm bench's breaks).
   * - D7
     - rdy rose near 0.6 V of supply on a 1 ms ramp; the startup bench ran the OTAs open loop.
     - moderate
     - Start-up pull-downs on each OTA's outputs, gated by the sensed output common mode, so
       the state with a starved pair cannot hold. A supply check on rdy (pnp Vbe plus a PTAT
       drop against vdd), whose output enters the gate that drives rdy rather than switching a
       current leg (Design failures, supply check in the bias cell).
     - startup bench, which ramps both closed stages with the logic, at each corner (commit
       51e20e1, extracted core): rdy rises at 1.040, 1.054 and 1.016 V of the 1 ms ramp at tt,
       slow and fast, and both stages end within 42 mV of their references after either ramp;
       rows rdy_supply and startup_cm1/cm2 met.
   * - D8
     - The dc_shift figure depended on the fit, and the pins drifted by more than the tone over
       the window because the .ic equilibrium used the nominal Cin1.
     - serious
     - A probe case of the tone bench measures the corner's chopped input resistance from
       the charge its source delivers (1.19 MOhm at tt on the extracted core, against 0.94 MOhm
       from the plain formula), and the electrodes start at that equilibrium; the dc case's
       gain is fitted with two baselines and their spread printed; a pytest case holds a tone
       on a drift as large as the tone.
     - tone bench at tt (design run, extracted core): baselines agree to 0.003 dB (row
       dc_fit_spread), but the pins still drift -201 uV over the window (row pins_drift_dc,
       in signoff/pending): the electrode-DC case does not reach a steady state (Design
       failures, attempt 3).
   * - D9
     - ``make`` stopped at the first missed row and ran benches one at a time.
     - moderate
     - ``make`` runs every bench at tt in one parallel signoff run and fails only on a bench
       that measured nothing.
     - ``make`` on a clean clone; not run since the change (CI runs ``make test``).
   * - D-R1
     - With the thick-oxide pair's capacitance beta1 falls to about 1/170; with A0 of 63 to
       68 dB the loop-gain loss spreads 0.4 dB over the corners, and the capacitor ratio must
       be trimmed again.
     - serious
     - Cf1 retrimmed against the tone bench at tt.
     - tone bench, gain_hi and gain_lo at every corner.
   * - D-R2
     - At slow no common mode gives both the pair's tail and OTA1's output swing enough room:
       with the electrode-DC square an output reaches 0.11 V.
     - serious
     - Common modes at 3/12 of vdd; the second stage at L = 2 um saturates near 0.2 V.
     - tone bench dc case at slow.
   * - D-R3
     - fb2's Vgs = 0 pseudo-resistor with its body at vdd lets n-well leakage lift OTA2's
       input to 0.6 to 0.8 V when hot.
     - serious
     - As D3.
     - dcpath bench.
   * - D-R4
     - After a long power-down the pins hold nearly the whole 50 mV and settle with 0.8 ms,
       while settle2 ends at 140 us; stage 2 saturates and recovers only through fb2.
     - serious
     - Not built yet. fb2's bounded element behind its 1/101 tap brings stage 2 back in about
       1/(2 pi fHP2), some 25 ms at tt, instead of seconds (estimate, no run); the logic's
       settle after a long power-down is still to change.
     - Stands in signoff/pending (settle-after-pd). make recovery (tt, schematic core, its bench
       at commit f0c56c9): stage 2 at its limit from 1.5 to 17 ms after pd falls, the gain
       0.70 dB above the equilibrium run's 28 ms after it; not recovered by the stop time.
   * - D-R5
     - Settle ends before either OTA can work on a 1 ms ramp.
     - moderate
     - As D7.
     - Stands in signoff/pending.
   * - D-R6
     - The 2u/2u start-up pull-downs drew up to 6.5 uA at fast in normal operation.
     - moderate
     - 1u/4u.
     - pm bench (common-mode loops with the pull-downs in place, bf9d2b7): OTA1's loop broken at
       the output drains 90.9 deg at tt; broken at its sense node, which the pull-downs share
       with the CMFB pair, 53.7 deg (fff59d7), listed in signoff/pending.
   * - D-R7
     - The T-network shunts pull vcm1 during settle1 by 1.5 times the CMFB error.
     - minor
     - Decoupling (D6); the DC shift stays.
     - pm bench, settle mode (bf9d2b7): OTA1's common-mode loop 108.6 deg at tt.
   * - D-R8
     - The noise plan compared OTA1's open-loop density with the budget without the noise gain.
     - minor
     - The noise bench takes the closed-loop stage.
     - noise bench: 22.8 nV/rtHz at tt and 24.7 at fast, no figure at slow (CI run at 5eefa97);
       OTA1's term is 11.9 nV/rtHz at tt, led by its L = 2 um loads. At db1f157 (signoff sim at
       each corner, core extracted): 22.76, 22.18 and 24.69 nV/rtHz at tt, slow and fast, met.
   * - D-R9
     - The PMOS replica's sink has little headroom at slow (vpr1 near 37 mV with 0.15 um devices).
     - minor
     - The pseudo-resistor PMOS is 0.6u/2u and its replica 100 copies of it: vpr1 is 76 mV at
       slow.
     - pr bench prints vpr1.
