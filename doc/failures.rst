Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix that
followed. Figures come from schematic simulations at the typical corner unless stated.

OTA1 open-loop gain short of 80 dB
----------------------------------

The first OTA1 had NMOS loads, an NMOS common-source second stage and its CMFB on the
first-stage loads. It gave 62 dB. The sg13_lv NMOS has a low output resistance even at long
L (gm/gds near 30 at 50 uA with L = 8 um), so each stage gave about 30 dB. Cascoded loads and a
PMOS second stage reached 79 dB, but that version latched (next entry). The present OTA1 gives
71 dB (pm bench, A0 printed as ota1_a0_db). The 80 dB of the architecture's budget is not met;
the gain rows absorb the loss in the trim of Cf1.

OTA1 latched with its outputs at the supply
-------------------------------------------

With the cascoded version, the operating point and the first transients settled with gp, gn
and both outputs near 1.15 V. The input common mode equals the output common mode through the
pseudo-resistors and the settle path. Once it rises above about 0.75 V the PMOS tail runs out of
headroom, the pair starves, the NMOS loads pull the first-stage outputs low and the PMOS second
stage drives the outputs high. A CMFB that can only sink from the first stage cannot get out of
this state. A bleed current into the first-stage outputs lost to the loads' leakage, a clamp
device from the tail was starved with the tail, and a detector on the sensed common mode made a
second equilibrium at 0.86 V.

Fix: the first-stage loads are a diode for the common mode only (two 1 MOhm rppd from the
drains to the load gates), the second stage is NMOS, the CMFB drives the second-stage PMOS
sources, and 1 uA pull-downs hold the outputs low once the CMFB cuts those sources. With the
pair starved the outputs now fall by construction.

Common-mode loop oscillated rail to rail
----------------------------------------

With the CMFB on the first-stage loads the common-mode loop had a feedback factor of 1 and a
transconductance ten times the error amplifier's, over the Miller capacitor. It crossed near
30 MHz, above the pole of the load gates, and oscillated. Fix: the CMFB acts on the output stage,
its pair is degenerated (100 kOhm in OTA1, 200 kOhm in OTA2), and 20 um x 20 um MIM capacitors
across the sense resistors add a lead. cm1 is 61.5 deg and cm2 69.6 deg at tt (pm bench).

fb1 pseudo-resistors set fHP1 near 30 kHz
-----------------------------------------

With 0.15 um x 1.5 um pseudo-resistors and a 1.5 um x 1.5 um replica at 10 nA, each
pseudo-resistor was about 50 MOhm and the stage-1 high-pass sat near 30 kHz, close to the
carrier. Stage 1 lost 2.4 dB. Fix: 4 um long pseudo-resistors against a 2 um x 0.5 um replica
(W/L ratio 107), about 0.56 GOhm and fHP1 near 3 kHz.

Settle loops with 12 to 25 deg of margin
----------------------------------------

S1 and S2 closed through 300 kOhm and 200 kOhm of rppd as planned. The feedback factor then has
a pole near 40 kHz (R with Cin1 and Cp) and a zero near 5 MHz (R with Cf1). Both OTAs crossed
0 dB between the two, at 1 to 2 MHz, with 12 to 25 deg of margin (pm bench, all corners), and a
step rang for four cycles. Raising the resistor far enough (about 15 MOhm) would have made the
common mode of gp settle in 150 us instead of the 40 us of settle1.

Fix in fb1: a T-network (300 kOhm, 300 kOhm, and a 4.5 kOhm shunt switched to vcm1) gives
15.6 MOhm of transfer resistance, which puts the Cf1 zero near 130 kHz, below the crossover,
while gp sees about 306 kOhm to vcm1, so its common mode settles in a few microseconds and the
input common mode is held at vcm1 whatever the start. fb1 gains the port vcm1 for it. Fix in fb2:
S2 is a plain switch across Cf2, since OTA2 is stable as a follower. OTA1 settle margin is now
99 deg and OTA2's 67 deg at fast (pm bench).

fb2 input held by switch leakage
--------------------------------

In the high range the nine idle Cf2 units were grounded, so the open range switch saw the whole
input common mode across it. Its leakage was larger than the current of the pseudo-resistors,
and OTA2's input sat 0.1 V away from its output. Fix: the idle units are shorted to the output
instead, so no open switch on gp sees a DC drop.

Operating point through the transient fallback killed the logic
---------------------------------------------------------------

The first whole-channel runs gave no gain in the electrode DC case. The DC operating point
failed (gmin and source stepping) because, with settle1 and settle2 low, gp and gn hang on the
pseudo-resistors alone, and ngspice fell back to a transient operating point. d_cosim cannot
start Icarus a second time in one process, and that fallback counts as a first start, so the
logic never released the channel. alterparam and reset between cases failed the same way.
Fix: the co-simulation wrapper sends settle1, settle2 and rng inverted and inverting kit cells
restore them, so the operating point already sees the reset state with the settle paths closed
and converges by gmin stepping; the tone and startup benches run each case in its own ngspice
process.

Electrode DC tolerance, attempt 1
---------------------------------

With 50 mV of electrode DC the high-range gain fell by 1.7 dB at tt in the first whole-channel
run (tone bench, dc_shift_db); with the trimmed gain and the present common-mode references it
falls by 0.76 dB at tt, 0.38 dB at slow and 3.0 dB at fast.
The 2.4 mV of chopped DC at the pins becomes a +/-0.24 V square at OTA1's output. Its droop
through fHP1 and the settling at each chopper edge leave a 50 kHz ripple after the lpf, and the
value that Cin2 holds at the end of settle2 leaves an offset; stage 2 reaches 94% of its swing
and compresses the tone (94% of the swing in the first run). Not fixed yet. Candidates: a lower fHP1 once R2's decay allows it, a
second lpf pole, or settle2 ending on a quiet part of the chopper period.

Bias reference (bias cell)
--------------------------

- The ready threshold spread over corners (0.75 to 0.93 of final current) while the
  comparator legs used other finger widths than the core. Every matched NMOS now has 2 um
  fingers, and the spread is about 2%.
- rdy rose at low supply because the core current and its replica sagged together. Cascodes in
  the core and a supply check on leg A fixed it.
- The bias did not start during a supply ramp: the long trickle PMOS conducts only above about
  0.7 V. A 0.2 pF capacitor from vdd to the start node and holding that node high in power-down
  fixed it.
- A 1 ns rdy glitch when pd falls came through the mirror into the comparison node; 0.1 pF on
  that node removed it.
- rdy stayed low in 6 of 30 mismatch samples with small comparator devices (threshold sigma
  7.6%). Leg A is now the size of M1 with L = 8 um and a threshold near 0.8 of final; sigma is
  3.1%.
- The start-up kick overshot the current 3.6 times with rdy rising during it. A weaker kick and
  a 1:1 sense copy brought the overshoot to 18%.

OTA1's output common mode 100 mV off at slow
--------------------------------------------

At slow the outputs of OTA1 sat 100 mV below vcm1. The second-stage NMOS (L = 16 um) mirrored
the loads (L = 8 um) through their common gate node, and the two lengths have different
thresholds, so the second-stage current moved with the corner and the degenerated CMFB could not
follow. With the same L the offset is within 25 mV at all three corners.

Common-mode loops at slow
-------------------------

At slow the pm bench found OTA2's common-mode loop at 92 deg at 1 Hz in the low range, and
OTA1's with positive feedback at 1 Hz in normal mode (+23 dB at -180 deg). In both the tail
current source was in triode. For OTA2, vcm2 moved from 6/12 to 4/12 of vdd, which gives its tail
0.27 V at slow; cm2 is now above 63 deg at every corner. For OTA1 the cause is different: with
settle1 low, the pseudo-resistors carry the input pair's gate current and at slow they sit 90 mV
across, so gp is at 0.59 V, 90 mV above the outputs, and the tail has 76 mV left. Moving vcm1
to 4/12 of vdd did not remove it and raised the noise at tt from 23.9 to 26.0 nV/rtHz (more
gate-to-drain tunnelling), so vcm1 went back to 5/12. Not fixed yet: the pseudo-resistors need
more current than the pair's gate leakage at every corner, which moves fHP1 up.

Thick-oxide pair latched high at slow
-------------------------------------

With the sg13_hv pair (0.64 V of Vsg at slow) the operating point of OTA1 with DC feedback
from its outputs to its inputs settled at slow with the outputs at 0.65 V, the tail at vdd and
the pair off. The CMFB pair could not turn off its vcms side, because its tail ran into vdd, so
0.3 uA still reached M7 and M8 and held the outputs against the 1 uA pull-downs. A 0.5 uA bleed
into vcp removed that state but moved the output common mode by up to 150 mV in OTA2. Fix: two
NMOS pull-downs on each OTA's outputs with their gates on the sensed common mode vcms. They
carry little near 0.3 V and win over M7 and M8 once vcms nears vdd. The design review found the
first 2u/2u devices drew 6.5 uA at fast (D-R6), so they are 1u/4u.

Second stage in triode at a 0.3 V output
----------------------------------------

The thick-oxide pair needs the input and output common mode near 0.3 V, and the second-stage
NMOS at L = 8 um had a saturation voltage of 0.31 V there, so A0 fell to 56 dB. Loads and
second stage at L = 2 um (16u and 5u) keep the same ratio and bring the saturation voltage to
0.19 V; A0 is 63 to 68 dB open loop. OTA1's open-loop noise at 50 kHz rose from 3 to 5 nV/rtHz,
far inside its budget.

Common-mode loop too weak to hold vcm1
--------------------------------------

With 100 kOhm of degeneration the CMFB pair needed 120 mV of error at slow to shift its output by
1.7 uA, and OTA1's output common mode sat at 0.39 V with the tail squeezed to 65 mV. The input
common mode follows the output common mode through the pseudo-resistors, so the squeezed tail
closed a positive loop through the pair. 30 kOhm (OTA1) and 60 kOhm (OTA2) bring the error to
about +40 mV and -50 mV at the worst corners.

Pseudo-resistor replica starved at slow
---------------------------------------

The first bounded element used 0.15u/4u PMOS with bodies at vdd. Its replica needed a gate
below vss at slow (vpr1 clamped at 0.2 mV), and the element's current fell to 0.2 pA at slow
against 34 pA at tt. Bodies at vcm1 and a 0.6u/2u PMOS with a replica of 100 copies of it bring
vpr1 to 76 mV at slow; the bound is 43 to 261 pA over the corners.

fb2 tap loaded vcm2
-------------------

fb2's first divider returned each tap to vcm2 through 33 kOhm. The output common-mode error
(about -40 mV) then drove 40 nA per side into vcm2's 300 kOhm source, and the pr bench's fHP2
read 300 Hz because its test held the other output fixed. The two taps now meet in the middle of
one 1 MOhm, 10 kOhm, 10 kOhm, 1 MOhm chain between the outputs, so each tap sits at the output
common mode plus 1/101 of its output's swing, and no current flows into vcm2.

Operating points of the settled channel
---------------------------------------

ngspice's DC operating point of the whole static channel fails (gmin and source stepping, with
singular-matrix warnings inside the bias divider) and falls back to its 10 us transient. The
dcpath bench therefore powers up from zero with uic and settles for 60 ms, and the pr bench
holds only the bias cell and the pseudo-resistors, whose operating point converges. The pm and
noise benches need an operating point for .ac and .noise; an optran settle on the bias cell
stopped with 'timestep too small' at power-up, so they give no figure yet.

Electrode DC tolerance, attempt 2: bounded pseudo-resistor
----------------------------------------------------------

With the thick-oxide pairs and fb1's bounded element the 50 mV case at tt (tone bench on the
schematic core, Cf1 7 um, one lpf section) gave 56.81 dB against 59.07 dB without the DC, a
shift of 2.26 dB, with stage 2 at 1.28 of its swing. The probe case had measured the chopped
input resistance from the linearised record of its spiky current and read 2.9 MOhm, so the
electrodes started 2 mV from equilibrium and the pins drifted 79 uV over the window; the
probe now integrates its charge on the simulator's own time points (1.19 MOhm at tt on the
extracted core).

Cause: when settle1 ends, Cf1 keeps the output at zero while the input square stands at one of
its levels, so OTA1's output square sits G1 times the pins' DC off centre (about -0.14 V
differential at tt). The bounded element conducts its full current one way in one half period
and the other way in the next, so under a square larger than its 0.1 V knee it carries almost
no net current, and the offset decays only at about 0.2 V/ms. The output chopper turns the
offset into a 50 kHz square at the lpf, which passed it 12.5 dB down; stage 2 amplified it ten
times (ripple +/-0.25 V) and Cin2 kept the ripple's value at the instant settle2 ended
(+0.4 V of offset).

Fix tried: a second RC section in lpf, which takes the 50 kHz ripple 25 dB down for 0.15 dB
more loss at 1 kHz. The offset's slow decay stays; a DC path that sees the average over a whole
chopper period (a chopper-synchronous switched-capacitor servo sampling both phases) is the
candidate for the next attempt.

Electrode DC tolerance, attempt 3: second lpf section
-----------------------------------------------------

With the second RC section in lpf and Cf1 at 6.6 um, the tone bench at tt on the extracted core
gave 60.62 dB without and 57.91 dB with 50 mV of electrode DC, a shift of 2.71 dB. Stage 2 now
peaks at 0.62 of its swing instead of 1.28, and the plain and exponential baselines agree to
0.003 dB, so the loss is in the channel and not in the fit. The pins drifted -201 uV over the
window although they started at the equilibrium from the measured 1.19 MOhm.

Cause: with the input and output common modes at 3/12 of vdd, the electrode-DC square
(+/-0.165 V on each side) and the settle residual take one output of OTA1 down to about 0.1 V
each half period, below the 0.19 V that its second stage needs, so OTA1's loop gain collapses
for part of every period (design review D-R2). The first cut, with its outputs at 5/12 of vdd,
lost 0.76 dB. The row stays open with 2.71 dB at tt as its best figure on this design.

Next attempt: set OTA1's input common mode apart from its output common mode, so the outputs can
sit near 5/12 of vdd while the thick-oxide pair's inputs stay near 3/12. One way is to return
fb1's pseudo-resistor to a tap of a resistor chain between the outputs whose middle is pulled
down to ground, which also shows the element only a fraction of the square, keeping it in its
linear region so that the settle residual decays; its cost is the element's noise, which grows
as the square root of the tap ratio's inverse.

Supply check in the bias cell
-----------------------------

rdy must wait for about 1.0 V of supply. A replica of the thick-oxide pair cannot set that
threshold: its Vsg spreads 0.22 V over the corners. A check built from two pnpMPA diodes
(1 and 8 units) and a PTAT drop against vdd tripped at 1.02 to 1.06 V over the corners and
0 to 70 C. Its first comparator read 'ready' at 0.55 V with its mirror dead, and a symmetric
version at 0.60 V; swapping the inputs fixed that. But ngspice stopped with 'timestep too
small' at the trip in every bench that ramps the supply, naming the pnp, and only tighter
tolerances (five to eight times the CPU) got through it, so the check was taken out once.

Cause: not the pnp. With both pnps replaced by ideal diodes ngspice still stopped, naming the
diode; holding the gate of MAS (the check's output switch, in series in the ready circuit's leg
A) high let every one of six 1 ms ramps of 0.997 to 1.003 ms through at tt, where two or three
of six stalled before. The check's output switched the current of leg A abruptly at the trip.
A constant pnp base resistance, RC filters between the pnp nodes and the comparator, no
hysteresis and extra capacitance each seemed to help in single runs and failed over the six
perturbed ramps, so each change is now judged over six ramps.

Fix: the check's 'supply low' output kn drives a logic gate only, rdy = NOR(c, kn) in nor2
sizes, and leg A's switch is back on the 2/3 vdd tap as before. The trip sits at 1.040 V (tt),
1.054 V (slow) and 1.016 V (fast) on the 1 ms ramp of the startup bench (schematic core), and
at 1.054 V at 0 C and 1.016 V at 70 C at every process on the bias cell alone, so rdy rises at
1.08 V at ff and 70 C too. All 18 perturbed ramps (tt, slow, fast) ran through at the project's
tolerances. The bias draws 7.5 uA at tt and 2.7 nA with pd high. The startup bench's common
modes after the 1 ms ramp are now 42 mV (OTA1) and -27 mV (OTA2) from their references at
slow, where OTA1 ended 190 mV off before. The trip's spread under mismatch is not simulated.

Low-range DC path: gate current of the range switch
---------------------------------------------------

A small deck of the bias cell, fb2 and OTA2, settled for 3 s from power-up, put OTA2's input
22 mV above its output common mode at tt and 57 mV at fast in the low range (6 mV at slow),
and under 1 mV in the high range; the dcpath bench had settled stage 2 in the high range only.
Cause: in the low range the range switch XMR1N (thin-oxide NMOS, 2 um x 0.13 um) is on between
the idle Cf2 units and gp, and its gate current (13 pA at tt with 0.9 V on the gate, from an
operating point of the switch alone) flows into gp, where only fb2's pseudo-resistor, about
2 GOhm, takes it away. A thin-oxide TG in place of the PMOS-free switch on the other side
changed nothing. Fix: thick-oxide range switches (sg13_hv_nmos 4 um x 0.45 um, about 8 kOhm on
at slow), with no gate current in the kit's model: 0.7 mV at tt, 0.2 mV at slow, 3.7 mV at fast
in the small deck, and the dcpath bench now also settles a stage 2 in the low range (row
dcpath_in2_lo, 3.74 mV at fast, schematic stage 2).

Extracted core too slow to simulate
-----------------------------------

The first core layout drew each rppd as straight segments joined by Metal1, so Magic extracted
240 rppd devices and about 2,900 capacitors, and the pair as 120 fingers. A channel transient
ran two to four and a half times slower than with the schematic core. Each rppd is now one bent
body, the pair is one row of 14 fingers per device mirrored about a centre n-tap strip, and the
chopper and tail devices have 10 um fingers: the extracted core holds 7 rppd, 60 thick-oxide and
57 thin-oxide devices and 383 capacitors, and runs about 1.3 to 1.5 times the schematic core.
With the schematic's b = 0, LVS holds a bent resistor's centre line to its length within 1%, so
the legs are sized for that; the kit's model counts a bend a little shorter, which puts the
silicon about 0.9% low on RL and RS.

Operating points for pm and noise
---------------------------------

The pm and noise benches need a DC operating point for .ac and .noise. The whole static
channel's plain op converged by gmin stepping at tt and slow (about 70 s) but not at fast, and
an optran settle on the bias cell stopped with 'timestep too small' at power-up. A power-up
transient followed by .nodeset lines from its final state gave an op in 7 Newton iterations
for the first configuration, but moving to the next configuration in the same ngspice process
failed and fell back to the transient op, which the runner rejects. Each configuration now
runs in its own ngspice process, and the op from the nodesets still falls back in normal mode
(low range at tt and fast, both ranges at slow); settle mode converges everywhere.

Attempts on the failing low-range configuration at tt, from its expanded deck with nodesets:
ITL1 = 1000, gmin 1e-15, gshunt or rshunt at 1e-15 S, pivrel 0.1, vntol 1e-4, reltol 1e-3 and
noopiter all fell back; an explicit optran with the supplies at their DC values left the bias
cell in its zero-current state (no ramp to kick it), and with a 50 us supply ramp stopped with
'timestep too small'; a 600 ms power-up instead of 60 ms, and a dc sweep of the settle controls
or of the range bit from a configuration that converges, failed at their first point.

Bisecting: stage 1 with the bias cell and lpf (stage 2 removed) converges from the same
nodesets, and a small deck of the bias cell, fb2 and OTA2 reproduces the failure in the low range
in 20 s. It converges with fb2's element as its PMOS alone, or with its PMOS at 2 um instead of
8 um, or with the range switch between x1 and gp replaced by a short, and fails with that switch
as a thin- or thick-oxide NMOS, with or without the induced-gate-noise node of the MOS model
(SWIGN), and with nodesets or without. The low-range failure therefore sits with the on range
switch and fb2's PMOS-NMOS element together; its mechanism inside Newton is not found. Stage 1's
normal-mode loops are now measured with stage 2 held in settle mode (a state of the settle
sequence, between the falls of settle1 and settle2).

Cause found later in the same small deck: Newton's device-current test. OTA2's input in the low
range hangs on the pseudo-resistor and the on range switch, which carry a few pA, and at the
default abstol of 1 pA the test never settles from the transient's state; at 10 pA the op
converged 7 uV from the transient's input, at 100 pA 3 uV. The pm bench now takes its op at
abstol = 100 pA and fails a configuration whose op lies more than 2 mV from the settled
transient at either OTA input (the normal low-range op at tt lies 0.04 mV from it at OTA2's
input). At 10 pA the low-range configuration converged at fast but its broken netlist fell back
at tt; at 100 pA it converges at tt and fast and still falls back at slow, where pm_ota2_lo and
pm_cm2 have no figure. In the pm run at slow at commit db1f157 the normal low-range op converged
but 44.4 mV from the settled transient at OTA1's input and 4.4 mV at OTA2's, which the 2 mV
check refused (a Newton fixed point that loose a current test lets through is not always the
circuit's DC state), and the broken netlist's op fell back.

Loop gains of -1 in the pm bench
--------------------------------

Once stage 1's normal loops could be taken with stage 2 in settle mode, the pm bench printed
loops no real amplifier has: ``|T|`` = 0 dB at 180 deg flat over decades (stage 2 normal hi at
slow from 1 Hz to 1 MHz), and 'margins' of 0.2 deg or above 180 deg. Cause: each ac run drove
two injections at once, one stage's differential injection and the other stage's common-mode
current (1 A into its sense node). The common-mode response, about a million times the 1 V
differential injection, reached the other break as a differential signal through the extracted
core's asymmetry and the load, on both sides of the series source alike, so vx = vo, Tv = -1 and
T = -1 at every frequency. Fix: one injection per ac run, each record checked to carry its own
injection at its amplitude and every other one below a millionth of it. Checked at tt against a
loop broken by L/C pairs and its two-port: OTA1's loop 113.37 deg at 357 kHz both ways, OTA2's
79.72 deg at 4.50 MHz both ways. The margin is now the distance of the phase to the nearer of
+/-180 deg at the crossing, so that a loop that leads is not read as more than 180 deg.

Common-mode loop: where to break it
-----------------------------------

Each OTA's common-mode feedback has more than one path: the CMFB amplifier from the sense node
vcms to the output PMOS gates vcp, the start-up pull-downs MSU1/2 straight from vcms to the
outputs, the Miller capacitors through the first stage's common mode, and in settle mode fb1's
T-network, which makes vcm1 follow 0.6 of OTA1's output common mode. A current into vcms (the
first break) read 53.7 deg at tt and 53.5 deg at fast for OTA1 in normal mode, agreeing with an
L/C-broken two-port (53.0 deg at tt), but it leaves the Miller and reference paths closed and
read positive feedback at DC at slow, where the transients settle; a break at vcp (62.9 deg at
tt) leaves the pull-downs closed and, with the gates moved in the flattened netlist, made the
normal-mode op at tt fall back. In-phase injections at the OTA's output pins read below -30 dB
at every frequency, because the sense network and the pull-downs sit inside the pins. The bench
now breaks the common mode at the drains on each output node (every MOS drain or source on it
moved to a new node, a series source and a shunt current between), where every common-mode path
passes: cm1 90.9 deg at tt, 89.9 at slow, 94.6 at fast, checked at tt against an inductor break
(90.8 deg). That break also cuts the output stage's own loops, which close through the same
node, so its figure is not the CMFB loop's margin. The CMFB loop alone, with the output stage's
local loops closed, keeps the 53.7 deg reading of the vcms break, which the README and the
datasheet give as the row's figure (not met); the design was not changed for it.

Modes bench stopped at fast
---------------------------

The modes bench stopped at fast on the extracted core at 545 us with 'timestep too small; cause
unrecorded'. Cause: ngspice's PULSE source sets its next breakpoint from floor((t - td)/per),
which rounds down at some rising edges (545 us, 625 us, 1.085 ms at 50 kHz), so it lost the
breakpoint at the end of the rise and the step after the edge was 20 ns instead of 0.5 ns,
across the whole edge. That step's Newton iterate ran away (vdd at 260 V, 1 Ohm from its
source), PSP took the log of a negative number in a range switch of fb2 (found by stopping
ngspice at the first invalid floating-point operation under a debugger), and the NaN stayed in
the solution that every shorter retry starts from. A PULSE into 50 Ohm and 1 pF alone took a
first step of 1.5 ns at 545 us and 625 us and 0.5 ns at every other edge. Fix: the bench clock
is a repeating PWL (benches/clock.spice) that repeats from the middle of a low phase, so every
edge keeps both its breakpoints; modes, tone, psr and startup include it. At tt the modes
figures moved by 0.0004 dB; at fast the bench now runs through (function 0.41 dB).

Noise estimate at slow
----------------------

The noise bench's op falls back at slow (the whole channel in normal mode). Split by
configuration on the same deck at slow: with stage 2 held in settle mode the op converges
(stage 1 gain 122 at 50 kHz, electrode term 18.1 nV/rtHz), but the stage-2 term needs stage 2 in
normal mode, and with stage 1 held in settle mode instead the op still fell back. The row had no
figure at slow; the split was not built into the bench.

Fix: the pm bench's operating point (abstol = 100 pA, Operating points for pm and noise above),
with the same 2 mV check of the op against the settled transient at each OTA input. The whole
channel's normal-mode op then converges at slow, 0.40 mV from the transient at OTA1's input and
0.01 mV at OTA2's (signoff sim of the noise bench, core extracted): 22.18 nV/rtHz at slow,
22.76 at tt and 24.69 at fast.

Settle sequence after a long power-down
---------------------------------------

After a long pd with 50 mV of electrode DC the pins hold nearly the whole 50 mV and return to
their chopped equilibrium with the 0.8 ms mode, while settle2 ends 140 us after the reset. OTA1
clips for about 2.5 ms, and stage 2 then takes a large step at its input. fb2's bounded element,
seen through its 1/101 tap, brings stage 2 back with about 1/(2 pi fHP2), some 25 ms at tt, so
the channel recovers in roughly 0.1 s (estimate from fHP2 at tt, no run) instead of the seconds
of the first cut. A longer settle after reset would make every bench's transient several
milliseconds long; the logic's settle after a long power-down is not changed yet.

Logic flow: power grid on a small core
--------------------------------------

The stock OpenROAD flow of chop_ctrl at 20% core utilisation stopped in the power grid with
PDN-0185: the 51.36 um core was too narrow for the platform's TopMetal1 straps (13.6 um offset
plus 40 um of strap). A core utilisation of 10% (a 108 um die) let it through, and led to the
next failure.

Logic flow: density markers
---------------------------

flow_drc read 12 at tt (signoff sim of the flow bench): every marker was a global density rule
of the platform's KLayout deck (AFil.g/g1, AFil.g2/g3, M1-M5.j/k, M1-M5Fil.h/k, 35% at least over
the whole layout). Cause: the platform's core ring needed a 17.5 um margin that holds no cells
and no fill (57% of the 108 um die), Activ can come only from the cells and the decap fillers
(about 42% of a filled core), and the platform's fill placed no Metal1 between the row rails and
left Metal2 and Metal3 at about 35% of the routed core. The die read Activ 18.7%, Metal1 22.1%
and Metal2 to Metal5 15 to 20%. Fix: the die is the core plus a 0.96 um margin (60.48 um core,
62.4 um die), the power grid is the platform's without its ring (flow/pdn.tcl), and the fill
rules (flow/fill.json) add smaller shapes at the kit's fill spacing. The die then reads Activ
39.2%, Metal1 42.2%, Metal2 to Metal5 36.1 to 47.8% and TopMetal 30.2%, with 0 markers and
a worst slack of 0.1229 ns (fast hold; signoff sim of the flow bench at commit dfc91e8). Metal2
stands 1.1 points above its limit, so a change that adds Metal2 routing may bring a marker back.

Logic flow with an empty HOME
-----------------------------

With HOME empty, as in CI, KLayout and Yosys wrote /.klayout and /.local at the file system's
root. flow/run.sh now points HOME at build/flow/home for the flow's tools.

Model: stage 1 less loaded than in held phase
---------------------------------------------

The first model read the high-range gain 0.21 dB under the tone bench at tt (60.41 dB). Stage-1
transients with the choppers running, outside the bench, gave OTA1's gain at the carrier's
harmonics 17 to 21% above the held-phase ac (982 against 838 at 50 kHz), and a held-phase
transient matched the ac (840), so the difference came from the switching. Cause: the
demodulator connects the lpf to stage 1's outputs in turn; at baseband the lpf's input follows
the demodulated signal and draws next to nothing, so stage 1 runs less loaded than in held phase.
Fix: the model solves the switched load as a harmonic balance with stage 1's output impedance
and the lpf's input admittance from the block run; the error at tt fell to 0.04 dB (model
bench), and a chopped stage-1 gain of 117.4 from a transient with stiff pins against the
model's 117.3.

Model: low-range block run at slow
----------------------------------

The model's low-range block run, both stages in normal mode, fell back on the transient op at
slow, as the pm bench's normal low-range configuration does. Fix: that run holds stage 1 in
settle mode, and stage 1 comes from the high range's run, which the range does not touch; the
op then converges at every corner within 0.05 mV of the settled transient.

Whole-channel transients at reltol 5e-4
---------------------------------------

With reltol 5e-4 in the whole-channel decks (40% less CPU than 1e-4 at tt, the same figures
within 0.002 dB), the tone bench's transient at slow stopped at 23.9 us with 'timestep too small'
on the supply check's pnp (xbias.xqa), as the noise bench's power-up had at 97% of its ramp.
Fix: the same time-step aid, breakpoints every 0.25 us over the first 100 us on a bench node
alone; the tone bench at slow then runs every case (gain_hi 60.4411 dB, as at 1e-4) and the
modes bench too (function 0.626 dB against 0.627).
