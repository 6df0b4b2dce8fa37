* WHOLE-CHANNEL TRANSIENT SETTINGS, shared by the tone, modes, psr and recovery decks

* MAXIMUM STEP: each deck's tran takes 0.5 us. The tone bench's high-range case at tt gave
* 60.6192 dB with 0.2 us and with 0.5 us (under 0.0001 dB apart), in 13% less CPU (310 against
* 355 s); the chopper edges set most steps.

* TOLERANCE: reltol 5e-4 for the whole-channel transients, over the configuration's 1e-4. The
* tone bench at tt with 5e-4 and a 0.5 us step, against the CI run at 2622b9d (1e-4, 0.2 us):
* gain_hi 60.6183 against 60.6192 dB, dc_shift 2.7127 against 2.7111 dB, gain_lo 40.6338 against
* 40.6345 dB, thd_lo -44.971 against -45.006 dB, pins_drift_dc -200.1 against -200.9 uV, in 215
* against 310 s of CPU (1e-4 with the 0.5 us step). The psr figure, some 0.1 uV against a 10 uV
* limit, moves by 0.03 uV with the step or the tolerance (sample 1).
.options reltol=5e-4

* TIME-STEP AID
* Breakpoints every 0.25 us over the first 100 us, on a bench node alone: at reltol 5e-4 the
* supply check's pnp stopped the slow-corner power-up with 'timestep too small' at 23.9 us (tone
* bench, high range); with these breakpoints it runs through, as in the noise and pm benches.
vtick tick 0 pulse(0 1 0 0.1u 0.1u 0.05u 0.25u 400)
rtick tick 0 1k
