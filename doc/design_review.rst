Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
a second reading of the plan and the specification added three cases (C1 to C3). The review of the
first cut added R10 to R17. Each case below was
worked with numbers; the table gives our fix, or the reason for none, and the run that covers it.
Runs are the benches of ``signoff/syltra.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-down reset IN and FB, so every wake-up had to recharge Cc through the servo and lost the
       Mf drop of the leakage.
     - Fails the wake-up rows and linearity at 70 nA.
     - In power-down the reset stays open, a keeper on a 1 uA tail follows VBL on FB and sinks the
       leakage, VGF comes from a keep-alive replica of Mf, and WAKE stays closed through
       power-down so a keep-alive replica of M1 holds the gate.
     - channel bench (power-down held 2 ms), rows ``fb_at_ready`` and ``fb_after_ready`` at every
       corner at 0 nA and at tt at 70 nA; pd bench, ``power_down_current`` with the keep-alive
       branches on. A 100 MeV pulse 20 us after READY at slow_cold and slow_hot is not run; the
       channel bench's largest charge is 50 MeV.
   * - R2
     - The CSA in reset has a feedback factor near 0.9 and no stability check.
     - Blocks the design.
     - 20 kOhm of rppd in series with the reset switch.
     - stability bench, ``csa_reset_phase_margin`` at 0 and 32 pF at every corner.
   * - R3
     - The drawn CSA core needs DRC, LVS and extraction, which a configuration of kind models lacks.
     - Blocks sign-off.
     - A configuration of kind analog for csa_core comes with its layout.
     - ``signoff run signoff/csa_core.toml``: DRC, LVS (35 devices, 12 ports), extraction and
       ``core_input_noise`` at every corner, SIGNOFF PASS; every bench of the channel simulates the
       extracted core.
   * - R4
     - An integrating servo and the Rp Cc integrator make two integrators with one zero.
     - Fails stability.
     - The servo is a differential pair into a diode at M1's current density, a finite gain below
       one, so Rp Cc is the only integrator.
     - stability bench, ``servo_phase_margin`` (WAKE open) at 0 and 32 pF at every corner. The
       stability bench runs at zero leakage only.
   * - R5
     - The ENC budget did not add up.
     - Fails both ENC rows.
     - N = 20, int1 op-amp at 3.3 nV/sqrt(Hz), Mf of 5.6 MOhm, filtered references and fold
       currents, a stated band of 1 Hz to 1 GHz.
     - noise bench, ``enc_zero_leakage``, ``enc_70na`` and ``noise_band``, with each stage's share
       (its own output noise less the previous stage's, carried to OUT). Those shares add up to the
       total by construction, so they are no independent check; a split by source with noiseless
       model cards is not built yet.
   * - R6
     - The pole-zero divider and the CSA load took 3 to 5% of sensitivity.
     - Fails ``sensitivity_typical``.
     - A follower inside the CSA loop drives FB; int1's gain is set from the whole-chain gain run.
     - gain bench at tt with ten samples and at the four corners; the ss-with-bcs crossing gave
       17.95 mV/MeV (``make crossings``, before the later reference and int2 changes, not repeated).
   * - R7
     - 345 ns time constants leave no peaking-time margin at slow_hot.
     - Fails ``peaking_time``.
     - Time constants of 315 ns.
     - gain bench ``tp_ns`` at every corner.
   * - R8
     - Mf of 5 MOhm or more makes a 40 us recovery impossible.
     - Weakens margin.
     - Recovery stated as 100 to 250 us; linearity charges start from a settled baseline. The gate
       pseudo-resistor's well is on G, so the servo, which rails after a large charge, no longer
       draws charge off the gate through its junction at 125 C.
     - csa_step bench, row ``csa_recovery``, 97 to 148 us over the corners. The 20 kHz train of ten
       charges on transistors at tt (``make train``) keeps every peak within 0.03% at 100 MeV and
       loses 1.5% at 120 MeV, where FB falls to 0.17 V, so the pile-up limit lies between 100 and
       120 MeV; the same train on the model (``make model-train``) is compared in the datasheet.
   * - R9
     - Breaking the CSA loop by voltage injection overstates the loop gain fifteen times.
     - False pass.
     - Tian's method at the AOUT to FB break.
     - stability bench, ``csa_phase_margin`` and our own row ``csa_closed_loop_peaking`` (at most
       1 dB, the peaking of a second-order loop at 55 degrees), which drives the closed CSA with a
       current at IN and takes the peaking of its transimpedance above 300 kHz. At tt Tian's method
       gives 73 and 78 degrees at 0 and 32 pF, and the closed loop shows no peaking (0.00 dB at both);
       the other corners are in the datasheet's results.
   * - C1
     - After a cold start at 70 nA READY rises while FB still falls toward its limit, because IN has
       not settled through Mf.
     - Fails linearity at 70 nA after a cold start.
     - The cold start closes the reset for 20 us with WAKE closed, opens it, and keeps WAKE closed for
       COLD_CYCLES (5 ms) while IN settles through Mf, then raises READY.
     - channel bench at 70 nA, which runs the full 5 ms cold start with the clock stopped inside it:
       FB - VBL is 0.02 mV at the cold-start READY (``fb_vbl_cold_mv``, tt). The other corners
       run it at 0 nA only.
   * - C2
     - The first power-down release after a reset could take the warm path with Cc never set up.
     - Fails the first wake-up.
     - A flag set by RST_N and cleared by a completed cold start; any release while it is set runs
       the cold start.
     - channel bench (RST_N released in power-down, then a cold start, a power-down and a warm start).
   * - C3
     - The servo's margin was judged only with WAKE open, where the loop is nearly inert.
     - Weakens margin.
     - The servo's transconductance stays small with WAKE closed (no boost).
     - stability bench, own rows ``servo_wake_phase_margin`` and
       ``servo_wake_reset_phase_margin`` at 0 and 32 pF at every corner.
   * - R10
     - The back end and the references set the noise: 2849 e- at tt, 117 uV of OUT's 171 uV above
       1 MHz from int2 and the buffer at a noise gain of three, 57 uV from 1 to 10 Hz because each
       reference reached OUT with a DC gain near eight.
     - Fails both ENC rows and ``noise_band``.
     - Most of the gain moved into int1 (2.78), int2 at 2.5 with its baseline lifted by a resistor from its summing node to ground, an inverting unity buffer at 6 kOhm, and one reference VCM of 80 pF shared by the three stages, which reaches OUT with a DC gain of 0.43. Not enough: 1370 e- rms at tt, see the review of the chain change (D2, D4).
     - noise bench at every corner and both leakages, rows ``enc_zero_leakage``, ``enc_70na`` and ``noise_band``, with each stage's share printed and their sum. Pending.
   * - R11
     - VDDA reached OUT with a gain of 0.90 at 100 kHz and 1.80 at 400 kHz, because M1's drain
       followed VDDA through a cascode gate filtered to VDDA and fed the input through Cgd.
     - The channel is unusable on a real supply.
     - The fold cascode gate is a current into a resistor to ground, filtered to ground; the fold source is cascoded with a VDDA-referenced gate and 30 pF on its bias.
     - psrr bench, own rows ``supply_rejection_100k``, ``_400k`` and ``_1m`` at every corner. FB follows VDDA at 0.002 at tt; OUT is held back by the references (pending).
   * - R12
     - After 2 ms of power-down FB was 22 mV (0 nA) and 43 mV (70 nA) above VBL at READY and 109 and
       131 mV 1 ms later, because X floated up in power-down and the pole-zero copies of Mf moved
       charge onto Cc.
     - Fails the wake-up baseline for any real spill gap.
     - X is tied to FB in power-down (tied to VCM it closed a loop through the keeper and the string),
       the op-amp output devices are held off in power-down, and the channel bench holds power-down
       for 2 ms with the clock stopped. The bias phase of the wake-up is 10 us, so the fold cascode
       gate settles before WAKE opens, and the keeper's pair is long and wide on a 1 uA tail.
     - channel bench, own rows ``fb_at_ready`` and ``fb_after_ready`` at every corner and their 70 nA
       forms at tt; hold bench. Met, with the servo's offset (-9.2 mV at slow_cold) and the keeper's
       drop at 70 nA (10.0 mV 1 ms after READY) close to the limit.
   * - R13
     - The keep-alive and fast reference strings disagreed by 26 to 29 mV, so the references relaxed
       for about 0.6 s after every wake-up.
     - Fails the wake-up baseline in use.
     - One 0.5 uA string serves power-down and operation for VCM, and VBL has a second string wired
       straight to its tap. VBL now holds within 0.6 mV; VCM is kicked by 20 to 24 mV at the bias start
       by the op-amp input pairs and held there.
     - channel bench, own row ``references_at_ready`` (2 mV) at every corner; startup bench prints the
       shift. Pending: cascoded op-amp pairs halved the kick but were not kept for their noise, and
       the rest comes from the pairs' sources (failure notes, CHANNEL).
   * - R14
     - OUT rang at 7 to 10 MHz for 2 us after PD release while the bias ramped.
     - Weakens margin.
     - The buffer and integrator op-amps were resized to keep their margin at half bias.
     - stability bench, own rows ``int1_half_bias_phase_margin``, ``int2_...`` and ``buf_...`` at 45 degrees at every corner.
   * - R15
     - At 3.0 V and 125 C the fold cascode had 90 mV: 12.8 mV/MeV, 3.64% FS and a 32.8% wake-up peak
       error at slow_hot.
     - Fails three locked rows at slow_hot.
     - Node A sits 0.6 V below the follower gate through a level shift, the fold sink carries 0.3 mA, and the cascode gate is ground-referenced.
     - gain, linearity and channel benches at every corner, and ``make crossings``.
   * - R16
     - The benches did not find the operating point with WAKE open at three corners, and one
       stability point came from the transient fallback.
     - Blocks sign-off of the ENC and servo rows.
     - The gate pseudo-resistor is about 0.5 GOhm, the stability bench's second injection starts from the first operating point, and the servo has a fixed sink.
     - stability rows have values at every corner. VBL no longer sits on a pseudo-resistor. The noise,
       supply and settled benches reach the point with WAKE open from one with WAKE and the shaper
       reset closed, with 10 TOhm from every node to ground and then 1 POhm, and abstol at 1e-14
       (failure notes, operating point with WAKE open at every corner); every corner converges.
   * - R17
     - Peaking time 935 ns at slow_hot against 950 ns.
     - Weakens margin.
     - Time constants set by int1 at 7.88 kOhm and 30.48 pF with the 6 kOhm buffer and 11 pF band limit.
     - gain bench ``tp_ns`` at every corner (525 to 902 ns is the aim).


The change of the chain's structure (the gain partition, the lifted int2, the unity buffer and the
single reference) was reviewed by a reviewer who had no part in it and had the specification, the
plan and the change. The findings are below, each with its run on the schematic; D3, D5 and D6
are fixed, the rest are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - int2 compresses on large pulses: at fast_cold 110 MeV takes S2 from 2.14 V to 0.20 V, below the
       0.4 V floor, because int2 sinks about 0.3 mA into its feedback and 0.4 mA into the buffer
       resistors with a 60 uA class A sink.
     - Fails linearity (1.33% FS at fast_cold, 0.61% at tt).
     - Closed by the quiet-channel change: int2 drives OUT through a passive pole, and its new
       PMOS-input op-amp sinks the falling edge with an NMOS output stage.
     - linearity bench: 0.10% tt, 0.13% slow_hot, 0.06% slow_cold, 0.15% fast_cold (signoff sim,
       0 nA).
   * - D2
     - The buffer op-amp's own noise reaches OUT at unity noise gain over its whole closed-loop band
       (8.3 nV/sqrt(Hz) at 10 MHz, 40 uV above 10 MHz).
     - Fails ENC at zero leakage.
     - Closed: the buffer is gone and a 460 ohm, 95 pF pole after int2 ends the band near 3 MHz (R21).
     - noise bench and ``make noise-split`` (``doc/noise.rst``).
   * - D3
     - Active power 12.08 mW at 3.3 V, 1.6 mW of it DC through the lift (214 uA) and the buffer
       resistors (280 uA).
     - Fails ``active_power``.
     - The buffer resistors carry half that current (D6), int2's resistors are doubled, which halves
       the lift, and the level shift runs at 25 uA. 11.79 mW.
     - channel bench ``power_mw`` at tt.
   * - D4
     - VCM is far noisier than its 80 pF suggest: 237 uV/sqrt(Hz) at 0.1 Hz and 180 uV rms from 0.01 Hz
       to 10 kHz, reaching OUT with a DC gain of 0.43.
     - Fails ``noise_band``.
     - Open. The source on VCM is not found yet.
     - noise bench (pending).
   * - D5
     - The stability bench finds no operating point at fast_cold in its plain run (singular matrix at a
       class AB sink gate in the int2 and half-bias int1 loads).
     - Fails the op-amp margin rows there.
     - The second injection of Tian's method moves by alter from the first operating point, so every
       corner converges without the transient fallback.
     - stability bench at fast_cold: every loop and half-bias row has its figure there (datasheet
       results).
   * - D6
     - The buffer resistors were 3 kOhm a side, not the 6 kOhm named, so the stability bench checked
       the buffer at half its real load.
     - Weakens margin.
     - 6 kOhm a side, Cb 11 pF for the same band, and the stability bench's buffer networks match.
     - gain bench (702 ns, 16.47 to 16.61 mV/MeV with ten samples, tt).
   * - D7
     - int1 reaches 2.605 V for 110 MeV at slow_cold and int2's baseline is 2.60 V at slow_hot, since
       VCM follows the resistor corner (1.37 to 1.67 V).
     - Weakens margin.
     - Open. References from a VDDA divider (0.4545 VDDA) remove it and were tried for linearity,
       but were not kept (D1).
     - linearity bench at slow_cold and slow_hot.
   * - D8
     - The shared VCM moves by -2.8 and +3.8 mV during a 110 MeV pulse at fast_cold and feeds int1 and
       int2 back through their inputs.
     - Weakens margin.
     - Open.
     - linearity bench at fast_cold.


The second review (R18 to R23), the review of the plan's revisions (R24 to R28) and a later case
(R29) are below with what was done about each. Figures come from ``signoff sim`` of the named bench
with the extracted core; the sign-off tables in the datasheet give every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The wake-up baseline was judged 1 ms after READY, while VCM relaxes over seconds.
     - A locked row read as met.
     - The channel bench's post runs the active operating point of the same channel
       (``bench/settled.sp``, ``tools/settled.py``) and judges OUT at READY against it.
     - ``wake_up_baseline`` at every corner (pending: VCM's kick at the bias start, issue of the
       references).
   * - R19
     - The 70 nA wake-up rows ran at tt only; FB - VBL was +18 mV 1 ms after READY at slow_hot.
     - Fails the wake-up at the highest leakage.
     - The rows run at every corner.
     - ``fb_at_ready_leakage``, ``fb_after_ready_leakage`` at every corner (pending where missed).
   * - R20
     - The references follow IREF times an absolute resistance.
     - Fails linearity at fast_cold, no IREF tolerance.
     - Open (references by ratio). Linearity now meets its row at fast_cold with the new output stage.
     - linearity bench at every corner.
   * - R21
     - The output buffer integrated its own noise up to 50 MHz.
     - Fails both ENC rows.
     - int2 drives OUT, followed by 460 ohm into 95 pF and the 20 pF load; int2's PMOS source has its
       gate filtered to VDDA.
     - noise bench at every corner and both leakages; ``doc/noise.rst``.
   * - R22
     - The fold's bias networks reached the input between 10 kHz and 1 MHz.
     - Fails both ENC rows.
     - VCP, VBP and VBNF behind 14 MOhm of rhigh, below 1 kHz, bypassed by WAKE; the IREF diode's
       gate for the active mirrors behind the same filter, which IREF keeps charged in power-down.
     - ``doc/noise.rst`` (fold filters 50 to 70 e- each at tt); ``wake_up_time``, ``fb_at_ready``.
   * - R23
     - ``make sim`` failed on a clean clone, and the channel bench started at full supply.
     - A command and a bench did less than they say.
     - ``make sim`` builds what it needs; ``.param ramp=1`` after the fixture, and the bench prints
       VDDA 100 ns into the run.
     - own row ``supply_ramp`` (at most 0.5 V).
   * - R24
     - The shaper's resistors stayed at 690 e-.
     - Fails ENC at slow_hot.
     - Cd of forty units; int1 at about half its impedance, int2 at 55% of its input resistance and
       half its feedback, time constants 11% longer and 15% of the gain moved into int1.
     - ``doc/noise.rst``: CR resistor, int1 and int2 resistors together about 420 e- at tt.
   * - R25
     - An output stage narrowed by its own pole slews and keeps its output noise.
     - Fails linearity.
     - The passive pole, as proposed; int2 sinks the falling edge with an NMOS.
     - linearity bench at every corner.
   * - R26
     - Ratio references alone break the fold's level tracking.
     - Fails sensitivity and linearity at IREF 8 uA.
     - Open, with the references.
     - not run.
   * - R27
     - Degenerating the fold source does not fit at 3.0 V.
     - Fails gain at slow_cold if chosen.
     - The source is not degenerated. The sink is not degenerated either (departure below).
     - gain and linearity benches at slow_cold and slow_hot.
   * - R28
     - A 1 kHz filter of capacitance cannot refill at wake-up.
     - Fails ``fb_after_ready``.
     - 14 MOhm of rhigh with 13 pF (VCP, VBNF); VBP has 52 pF behind its diode (departure below).
     - ``fb_at_ready`` and ``fb_after_ready`` at every corner.
   * - R29
     - Power-down read VDDA alone; the sequencer's routed cells leak 5.5 uA at ff and 125 C.
     - Fails ``power_down_current``.
     - Core behind a header on PD, a 17-cell always-on block, IB_KA at 0.25 uA.
     - pd and switch benches at every corner.
   * - R30
     - Entering power-down moves FB and Cc's charge: RST_SH returns the shaper's charge through X.
     - Wake-up rows fail by more after other power-down lengths, most at slow_hot.
     - Open (pending).
     - channel bench, one 2 ms power-down only.


The quiet-channel change departs from the plan's revisions in int2's op-amp (PMOS input), int1's
Miller capacitance, the lift switch, VBP's 52 pF and the undegenerated fold sink. One reviewer who had
no part in it read the specification, the plan and the change and ran the benches on it (signoff sim,
extracted core, at fff696e). The undegenerated sink, the lift on RSH's complement and int1's halved
Miller capacitance held; the findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - int2's PMOS tail jumps at EN and its pair kicks VCM (+33 mV at tt, +122 mV at slow_hot); the
       tap's 3 MOhm leaves it, and VCM reaches OUT with a gain of 1.57. Baseline 46 to 93 mV off the
       settled channel.
     - Fails ``wake_up_baseline``.
     - Open, with the references (pending).
     - channel bench at every corner.
   * - F2
     - The IREF filter is kicked by 6 mV at EN and relaxes over 0.18 ms, so every current is 7% high
       at READY: power 12.015 mW, ``fb_after_ready`` 11.0 mV at tt.
     - Fails ``active_power``.
     - WAKE bypasses the filter (11.84 mW and 9.4 mV at tt in the reviewer's trial).
     - channel bench ``power_mw``, ``fb_after_ready``.
   * - F3
     - VBP's 52 pF fills in 5 to 10 us through its 20 uA sink, so VCPF still rises when WAKE opens.
     - Weakens ``fb_after_ready``.
     - Open (pending with ``fb_after_ready``).
     - channel bench at slow_hot.
   * - F4
     - The 0.72 mA follower sink raises the follower's gate by 52 mV and leaves the fold cascode
       0.21 V at slow_hot; FB carries 0.042 of VDDA's ripple there (0.017 with 0.4 mA).
     - Fails supply rejection at slow_hot.
     - Open: a wider follower or a class AB sink (pending).
     - psrr bench at slow_hot.
   * - F5
     - A 100 TOhm shunt moved VCM by 43 mV at fast_cold, and slow_cold finds no operating point.
     - Figures measured wrongly or missing.
     - The last solve is at 1 POhm (VCM within 0.1 mV of its tap); slow_cold is pending.
     - noise, psrr and settled benches.
   * - F6
     - Noise from 0.1 to 1 Hz is all VCM's, 52% band change at slow_hot.
     - Fails ``noise_band``; ENC at slow_hot depends on the 1 Hz limit.
     - Open (pending).
     - noise bench ``band_change_pct``.
   * - F7
     - The 5 MeV wake-up peak misses at every corner (1.04 to 2.29%).
     - Fails ``wake_up_peak``.
     - Open (pending); F2's bypass takes part of it at tt.
     - channel bench.
   * - F8
     - int2's class A source leaves 88 uA after the lift, so OUT's return after 100 MeV lags by up to
       6.8%; the peak is not affected.
     - Weakens margin.
     - Open.
     - linearity bench (met).
   * - F9
     - The half-bias loops run in integrating mode, while the bias ramps with the shaper in reset;
       in reset int2 keeps 60.8 to 71 degrees.
     - Test gap.
     - Open.
     - the reviewer's reset-mode deck (not in the bench).
