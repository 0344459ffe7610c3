Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix. Figures come from
the named bench at tt on the schematic unless another corner is given.

CSA
---

Follower headroom
   With VBL at 1.6 V the NMOS follower put node A at FB + 1.02 V, 2.62 V at tt and more at ss, above
   what the fold source and its cascode leave at 3.0 V. VBL and VCM1 moved to 1.5 V, which still
   leaves FB 1.1 V of swing above 0.35 V, and VCM2 and VCM3 to 1.8 V.

Follower slew
   A falling FB pushes the CR resistor's current (about 0.3 mA for the largest pulse) into the
   follower, which an NMOS follower can only sink through its current source. The sink is 0.4 mA.

Operating point with WAKE open
   The first pseudo-resistors (back-to-back PMOS with gate on source) were several TOhm, more than
   the simulator's 1 TOhm gmin across each junction, so the operating point of G, and of VGF behind a
   similar filter, was set by gmin and the CSA sat with FB 0.8 V off. The gate pseudo-resistor is now
   a weak-inversion PMOS whose gate comes from a 25 nA replica at VSRV (55 GOhm at 27 C, 30 GOhm at
   125 C, 100 GOhm at -40 C), VGF has no filter, and the configuration sets gmin to 1e-15.

Power-down operating point
   With the bias off, the shaper nodes and the filtered references have no DC path worth the name
   and the operating point does not converge. The power-down and whole-circuit benches start from
   zero with a 1 us supply ramp (uic), the way the macro powers up.

CSA loop margin
   The fold node D carries M1's 13 pF of drain capacitance, a pole near 86 MHz, and the loop crossed
   at 154 MHz with 30 degrees of margin (stability, 32 pF). A 4 pF capacitor at node A brought the
   crossing to 34 MHz and the margin to 73 degrees at 32 pF and 62 degrees at 0 pF.

Bias noise in the fold currents
   The reference chain's noise, mirrored up 82 times into the 1.65 mA fold source and 25 times into
   the fold sink, was 80% of the output noise at 300 kHz (366 nV/sqrt(Hz), noise). The fold source,
   cascode and sink gates now sit behind RC filters. Pseudo-resistor filters removed the noise but
   broke the operating point of the stability and noise benches at tt, so the filters are 500 kOhm of
   rppd and 10 pF, bypassed by WAKE.

Servo range and the cold-start reset
   The first servo (5 uA into a diode at M1's current density) could move the gate by about 24 mV
   and carry 5 uA, so a reset of 20 cycles left IN at 1.03 V with FB at 1.54 V, and FB fell 12 mV/us
   after READY while IN charged through Mf (channel, tt). The servo now has a 20 uA tail and a 1:4
   mirror (40 uA either way into the gate), its output diode is trimmed to put FB within 3 mV of VBL at
   tt, and the cold-start reset lasts 200 cycles (20 us).

Gate kick at power-down
   When PD turns the fold source off, M1's drain falls by 2.9 V and pulls the gate down by about
   150 mV through M1's drain capacitance. With WAKE open only the pseudo-resistor could restore it.
   WAKE now stays closed through every power-down and through the bias wait, so the keep-alive replica
   of M1 holds the gate. At 70 nA FB is still 76 mV off at READY (channel, tt), which stays open.

Charge pulse area
   The channel bench's charges had 1 ns edges around 8 ns of flat top, 9 ns of area, and read the
   sensitivity 10% low. They have 9 ns of flat top now.

CSA margin at 0 pF
   After the servo and filter changes the margin at 0 pF fell to 49 degrees (stability, tt). The
   compensation at node A went from 4 pF to 10 pF, giving 70 degrees at 0 pF.

Headroom at slow_hot
   At 3.0 V and 125 C node A sat at 2.60 V with the fold node at 2.69 V, so the PMOS cascode had
   90 mV across it and the CSA lost open-loop gain: a 5 MeV step read 36 mV instead of 50 mV
   (csa_step, slow_hot). One attempt doubled the fold source to 3300 um, raised the cascode gate and
   widened the follower to 1200 um. The cascode then had 270 mV and the slow_hot gain rose from 11.6
   to 14.5 mV/MeV (gain), but the stability bench's operating point with WAKE open no longer
   converged at tt, so that change was not kept. Node A now sits 0.6 V below the follower gate (50 uA
   through 12 kOhm), at 1.8 to 2.0 V. The 5 MeV step reads 46.3 mV at slow_hot and 44.9 mV at
   slow_cold (csa_step, Cf at wcs), and the channel gives 14.56 and 14.73 mV/MeV (gain, no mismatch).

Level shift pole
   The 12 kOhm shift with the follower's gate capacitance put a pole near the CSA crossing, and the
   margin at 0 pF fell to 32 degrees (stability, tt). A 2 pF capacitor across the resistor restored
   73 degrees.

Supply rejection
   VDDA reached OUT with a gain of 1.80 at 400 kHz, because the fold cascode gate was filtered to
   VDDA and M1's drain followed the supply into its gate-drain capacitance. The cascode gate is now
   10 uA into rppd to ground, which gave 0.22 at 400 kHz (psrr, tt). The rest came in four steps:

   - The cascode's well was on VDDA, so the body effect moved the drain. Its well is on its source.
   - VBP, filtered to VDDA, missed 2.1% of the ripple because the fold source's gate-drain
     capacitance sees the quiet drain, and 13 mS turned that into 0.27 mA. The fold source is
     cascoded with a gate referenced to VDDA, VBP has 30 pF, and the filter resistors are drawn over
     an n-well on VDDA. VBP now follows within 0.07%.
   - A plain PMOS mirror into the cascode gate's resistor carried 6.8% of the ripple through its
     output conductance, and IB_CSA carries 0.4% of it from the bias cell. The mirror is cascoded and
     gated from the filtered VBP.
   - FB now follows VDDA at 0.0023 at 100 and 400 kHz (psrr, tt), against 0.76. OUT is 0.029,
     0.021 and 0.028 at 100 kHz, 400 kHz and 1 MHz; most of that comes from the shaper references
     (VCM1 and VCM2 follow VDDA at 0.6 to 0.9%), and 0.095 at slow_hot.

Servo offset at the corners
   The servo's gain near one left FB 70 to 130 mV from VBL at the corners once the fold currents
   changed, since its output diode was trimmed to one operating point. A fixed 28 uA sink now leaves
   12 uA in the diode, a gain near three, and FB sits 8.5 mV below to 7 mV above VBL at the four
   corners (operating point, WAKE closed). The WAKE loop then crossed higher and kept 45.6 degrees at
   fast_cold with 32 pF. A 10 pF capacitor on VSRV made that 24.7 degrees. A lag network on the
   servo input (a third of the gain above 160 kHz) gives 65.8 degrees (stability, fast_cold).

Gate node leakage
   The PMOS WAKE switch in csa_core, with its well and gate on VDDA, leaks 1.1 pA at fast_cold and
   10 pA at slow_hot into G. Across the 55 GOhm pseudo-resistor that put VSRV 60 to 70 mV below G and
   FB 40 mV low with WAKE open at slow_hot, and at fast_cold the servo loop gain stayed below one. The
   pseudo-resistor's replica now sets about 0.5 GOhm (Rp Cc still 60 ms), and FB sits within 12 mV of
   VBL with WAKE open at every corner. Dropping that PMOS, or putting its well on VSRV, would remove
   the leak at its source.

Stability bench operating point
   The second operating point, after alterparam and reset, fell back on a transient at fast_cold.
   The second injection now moves by alter, and every corner converges without the fallback.

Power-down hold
   The gate hold replica sat 9 to 29 mV below the operating gate, which lands on Cc at wake-up
   because WAKE holds G at the replica through power-down. Its width now puts it within 1 to 11 mV.
   With X held at 1.5 V in power-down (a scratch emulation of the shaper's fix), the hold bench gives
   FB - VBL of -11.6 mV at READY and -2.4 mV 1 ms later (tt, 0 nA). The error at READY is M1's drain
   still 41 mV low when WAKE opens, through the gate-drain capacitance. The cascode gate's filter is
   now opened in power-down; dropping its WAKE bypass instead gave -74 mV at READY.
   With the sequencer's 5 ms cold WAKE the 70 nA run stopped at the release (timestep too small at a
   100 ns step limit), so the bench keeps a 1 ms cold WAKE. At 70 nA, with X held, it gives -13.1 mV
   at READY and -0.5 mV 1 ms later (tt), and FB is still 56 mV low when power-down starts.

Power-down current read during start-up
   The power-down bench took its current 20 to 40 us after power-up, while the 0.5 uA keep-alive
   string was still charging the reference filters and the op-amp inputs, and read 6.7 to 9.8 uA.
   With WAKE held as the sequencer holds it in power-down and the current taken after 800 us, the
   channel draws 3.31 to 3.43 uA at 3.6 V and 125 C (pd, all corners). Its first timepoint also
   failed at fast_cold with a 200 ns step, so the bench steps from 10 ns.

Sensitivity
   The first chain gave 15.04 mV/MeV (gain, tt); the int1 gain was raised from 1.52 to 1.72. The bias
   filters later took 2.7% of gain through the operating point, and int1 was retuned to Rf = 6.17 kOhm.

SHAPER
------

Kit devices as subcircuits
   sg13_hv_nmos and sg13_hv_pmos are subcircuits, so M instance lines failed with 'could not find a
   valid modelname'. Every device is an X instance, and ratios come from fingers, never m=.

Right-half-plane zero in the integrator op-amp
   Rz of 1.5 kOhm was below 1/gm6 and left 56 degrees of open-loop margin. Rz is sized against the
   output stage's transconductance.

int1 op-amp noise
   The input pair as one device gave 5.3 nV/sqrt(Hz), from channel noise, flicker and the 35 Ohm of
   gate resistance the model lumps into each instance. The pair is 1000 um / 1 um a side in four
   instances with a tail of 30 x IB (3.28 nV/sqrt(Hz) at 500 kHz).

int2 relaxation
   On a 1 V step int2 lost its virtual ground and OUT came out 9% low, because a class-A sink of
   12 x IB could not take the Miller current. A class-AB sink is driven from D2 through 4 pF and
   400 kOhm. Its extra transconductance raised int1's crossing to 84 to 126 MHz (53 degrees at
   slow_cold), so Rz went from 1.5 kOhm to 900 Ohm.

Buffer peaking time
   With Cc of 20 pF the buffer's bandwidth gave 963 ns of peaking at slow_hot. Cc is 12 pF with a
   tail of 18 x IB and a class-AB sink; Rz of 1.3 kOhm puts the zero on the 20 pF pole (66 degrees).

Reference noise gain
   At DC OUT was 4 VCM1 - 6 VCM2 + 3 VCM3, so each filtered reference reached OUT with a gain near
   eight. The shaper stages now share one filtered node, VCM. int2 lifts its baseline with a resistor
   from its summing node to ground, and the buffer is an inverting unity stage around VCM, so OUT is
   about 0.43 VCM at DC and the lift adds no reference noise.

Lift current in power-down
   The lift resistor gave the off int2 a DC path, and the power-down current rose to 167 uA (pd, tt,
   3.6 V, 125 C). The resistor returns to VSSA through an NMOS switch on EN (3.38 uA afterwards).

Buffer at half bias
   With 4 kOhm resistors the buffer had to sink 0.21 mA at OUT, more than its 14 x IB sink at half
   bias, so the half-bias loop had no gain. The resistors are 6 kOhm (0.14 mA, Cb 22 pF for the same
   1.2 MHz band) and the sink is 36 x IB.

Op-amp flicker noise
   The integrator op-amp's follower noise was 122 nV/sqrt(Hz) at 100 Hz with a corner near 200 kHz,
   set by the input pair and the loads. Both pairs are twice the area (L of 2 um) and the loads
   four times longer, which halves it at 100 Hz.

Buffer noise band
   Cc of 60 pF with a tail of 24 x IB halved the buffer's noise band but slewed on the largest pulses
   (linearity 0.97% FS, tt). The buffer keeps 30 pF and 18 x IB.

Active power
   The lift and the buffer's resistors draw 0.36 mA from int2, and the operating point at tt takes
   11.97 mW at 3.3 V (noise bench point). A tail of 24 x IB in the integrator op-amps saved 0.3 mW
   but lost the noise bench's operating point at tt and raised ENC at 70 nA to 1512 e- rms, so the
   tail stays at 30 x IB.

BIAS AND LOGIC
--------------

Slow references at enable
   The taps were still at 0 V at EN, since an 80 uA mirror hung on the always-on gate took
   microseconds to pull down with 0.5 uA. The fast string has its own diode, switched with EN.

Tap switches and leakage
   Tap switches with their wells on VDDA barely conducted at 1.6 V, so they are transmission gates.
   At 125 C transmission-gate leakage held the filtered outputs 170 mV above the taps; the bypass is a
   PMOS alone with its well on the tap.

Reference filters and gmin
   The back-to-back diode-connected filter pseudo-resistors (TOhm) left VBL at 6 mV in the power-down
   operating point. They are weak-inversion PMOS biased by 5 nA replicas at each tap (about 30 GOhm).

Two reference strings
   The keep-alive string held VBL at 1.473 V and the fast string drove 1.4997 V at wake-up, so the
   held references relaxed for 0.6 s after READY. The fast string is gone. One string of 0.5 uA
   serves both modes, WAKE (closed through power-down) ties the filters to the taps, and the unit
   length sets 1.500 V. The references move by at most 0.42 mV between power-down and 20 us after
   release at every corner (startup).

X in power-down
   With int1 off, X floated to 1.76 V and the pole-zero copies pulled FB up. An NMOS on ENB ties X
   to VCM in power-down; X sits 0.03 mV from VCM and FB at 1.499 V (pd, tt, 3.6 V, 125 C).

String flicker
   The reference node was 28 uV/sqrt(Hz) at 1 Hz, the keep-alive mirror's flicker on the 2.9 MOhm
   tap, and the band change was 50%. PMOS mirror devices of 20 um by 20 um and an 80 pF filter
   brought it to 6.5% (noise, tt). The NMOS unit stays at one 2.4 um by 4 um finger, because a
   long device no longer matched the reference diode and moved the taps. Four VBL filter units in
   place of one broke the noise bench's operating point with WAKE open at tt, so VBL keeps 20 pF.

Operating point with WAKE open
   The noise bench's point does not converge at slow_hot and fast_cold (transient fallback fails with
   'timestep too small'). ngspice flags the buffer's rppd segments at slow_hot, and int1's input
   resistor, int1's class-AB sink gate and the detector diode at fast_cold. Solving first with WAKE
   closed converges, but ngspice starts the next point afresh, so that did not help.

Sequencer
   Icarus needed an explicit cast on an enumerated ternary, rewritten as if and else. WAKE dropped for
   0.25 us in the release synchroniser at a cold start; the hold term now uses not-EN. The
   co-simulation shim reported time reversal when ngspice stepped back; the timescale is 1 ns / 1 ns.

WAKE hazard at the bias start
   WAKE was the OR of wake_q and not-EN, two flops that changed in opposite directions on the clock
   edge that entered BIAS (and at PD entry during the wake-up), so the synthesised gates could put a
   short low pulse on WAKE, which opens the gate's bypass for that moment. wake_q is now cleared by
   RST_N alone and set in OFF, so it is already high when EN rises and stays high when PD drops EN. The
   outputs at the pins are unchanged (sequencer testbench, failures = 0).

Sequencer testbench
   Icarus's ``$isunknown`` flagged known vectors and gave 188 false failures, so the testbench tests
   for unknowns with a reduction XOR against ``1'bx``. A reset held low from time 0 by a declaration
   initialiser makes no edge in Icarus, so the outputs stayed unknown until a clock edge; the reset
   test drives RST_N by assignment, which Icarus sees at time 0. That case is a simulation artefact,
   not a fault of the sequencer.

Gain bench step control
   In one of the ten mismatch samples the WAKE release at 1 us stalled ngspice's step control
   (timestep too small). The gain bench limits its step to 5 ns; the ten samples then give 16.49 to
   16.67 mV/MeV.

Channel bench run time
   The 10 MHz clock through the kit buffer costs 95% of the whole-circuit run (75 s against 3.6 s for
   20 us). The bench keeps the buffered clock, runs at the default reltol and keeps its timeline to
   150 us.

MODEL AND FLOW
--------------

Charge lost between model steps
   A 10 ns charge that lined up with the model's 2 ns steps brought only 80% of its charge, because IN
   was sampled once a step. The model now integrates IN between its own events, so a pulse brings its
   whole charge whatever the step.

Shaper gain of the model
   The least-squares fit of the shaper's response put the model's gain 1.4% under the transistors'
   10 MeV peak of the shaper deck. The gain was then set on that peak through the CSA's fitted step,
   but once OUT fell from 2.36 V that route put the model 2.3% over the transistors at slow_cold
   (model bench), because the fitted CSA lets FB fall back more slowly over the first microsecond
   than the transistors do. SENS_MV_MEV is now the 10 MeV pulse's own fall per MeV, and
   the time constants come from the fit.

CSA deck of the model
   The model's CSA deck still loaded FB with int1's old 3.7 kOhm input resistor and held VBL and VCM
   at 1.5 V, where the channel has 1.475 kOhm and references from 1.37 V (fast_cold) to 1.71 V
   (slow_hot). With the right resistor FB overshoots into the CR for about 200 ns on large charges,
   so the drops for FB's knee are taken from 250 ns after the charge. At slow_hot's 1.71 V the CSA's
   step per MeV grows from 8.2 mV at 5 MeV to 8.7 mV at 50 MeV, in the deck as in the channel, and
   the model, linear below its knees, stays 2.5% under the transistors at 50 MeV there.

Singular matrix at slow_cold
   Every operating point of the model's block decks at slow_cold warns of a singular matrix before
   ngspice's dynamic gmin stepping converges, and the model bench first failed on that warning. It now
   fails on errors, aborts, 'timestep too small' and the transient fallback only.

Model fault with no figure
   The first model fault, the Mf replica sink ten times too long, left FB unrecovered within the
   csa_step bench's 400 us, so ``csa_recovery`` had no value at all. The planted length is five times
   too long, which gives 244 to 348 us over the corners, a measured miss.

Flow synthesis hook
   The hook that checks the sequencer's SYNTHESIS branch failed with 'invalid command name "-show"',
   because in the flow's Yosys Tcl ``eval`` is Tcl's own command; it is called through ``tee -q -s
   result.string eval -show cold_limit``. The flow's Yosys also runs quietly, so the hook prints its
   own line for the check.

SIZING SCRIPT AND MEASUREMENTS
------------------------------

Characterisation
   The deck's temperature did not change, because reset undoes option temp; it is set after each
   reset. Noise runs aborted because the gate source had no AC value. PSP's cgg leaves out the
   overlaps and read half the AC gate current, so cgsol and cgdol are added. The gate-referred noise
   fit gave a thermal factor of 0.11 in weak inversion, because Cgd feeds the gate to the drain; the
   drain-current noise is fitted instead.

Choice of size
   The chosen W moved with the optimiser's noise; the tolerance is tight and W is rounded to 100 um.

Phase margin past a resonance
   The CSA's loop gain turns through +180 degrees at high gain near 1 MHz, and the unwrapped phase
   gave a margin of 391 degrees. The margin is taken modulo 360 degrees, negative when unstable.

LAYOUT
------

Figures here come from the csa_core configuration on the drawn core, or from the named bench at tt
on the channel with the extracted core.

Single gate contact on the small devices
   Drawn with only the upper gate contact, the reset, WAKE, Mf and Mp devices failed pSD.i and
   pSD.j (pSD enclosure of a PFET gate and space to an NFET gate, 0.40 um in ThickGateOx). They
   now have both contacts. The lower one gets a Metal2 pad for the minimum area, and the source
   and drain leads step 0.5 um outward before they drop, to clear it.

Gate Metal2 of the input device
   With a gate via on each of the 120 fingers, the gate bar's Metal2 came within 0.21 um of the
   end of every strip's Metal2 (1936 M2.b errors). The gate bar is Metal1 only, and the gate is
   tapped at two points a group, midway between two strips.

rppd without EXTBlock
   Magic's GDS has no EXTBlock (111/0) on rppd, so the resistor was not extracted. Its body also
   carries no GatPoly, and a first cover of the poly heads alone extracted two 0.43 um resistors.
   The build now adds EXTBlock over the body and heads, grown by 0.18 um.

Kit via procedures and units
   The kit's via procedures read the box in internal units. Called while the script worked in
   microns they refused every via with only a message, so the script switches units around them.

Stale cell views
   Magic's load read the .mag views of the previous run, and every device was drawn twice over the
   old one. The script deletes the old views first.

One device a finger
   Magic extracts M1 as 960 one-finger transistors. With them the channel's noise bench at tt took
   173 s instead of 22 s and reached its operating point only through the transient fallback, with
   meaningless figures. The build merges the fingers back into the eight groups of 120 (ng = 120),
   and the noise bench then takes 28 s with a direct operating point. A scrap of poly at the
   resistor's end, tied only to wiring capacitance, left the matrix singular and gets 1e15 Ohm to
   ground, as the sign-off extraction gives it.

CHANNEL
-------

Figures here come from the merged channel with the extracted core, at tt.

Buffer resistors at half their value
   The output buffer's resistors were drawn as 750 Ohm segments, 3 kOhm a side, where the design
   named 6 kOhm, so int2 drove 280 uA of DC into OUT's path and the stability bench checked the buffer
   at half its real load. The segments are now 6 kOhm a side and Cb is 11 pF, which keeps the
   2.4 MHz band and the peaking time (702 ns, gain, tt). int1's feedback went to 7.88 kOhm for
   16.47 to 16.61 mV/MeV over ten samples.

Sensitivity fault on the extracted core
   The planted fault of five Cf units patched the schematic, which the benches no longer simulate once
   the core is extracted, so signoff refused the run as not an extraction of the cell. A Cf of other
   unit sizes in both the layout script and the schematic shorted or opened plates in the drawn array.
   The sensitivity fault is now a digit slip in int1's feedback resistor.

Gate servo after the cold start
   In the hold bench the servo output VSRV falls from 0.55 V to near 0 V within 20 us of the WAKE
   release after the cold start, and FB settles 294 mV below VBL (hold, tt, extracted core). This is
   the hold bench's short cold wait, not the servo. IN charges through Mf and is still 0.32 V below
   FB when WAKE opens after 1 ms, and with the gate free FB then follows IN. The sequencer waits
   5 ms, and the channel bench gives -0.5 mV at the cold-start READY (channel, tt). The hold bench
   keeps its 1 ms wait and carries no row.

References in power-down
   VBL and VCM sat at 1.48 V while the channel ran with WAKE closed and at 1.67 V in power-down. The
   tie of X to VCM closed a loop in power-down: the pole-zero copies carried FB's level into VCM, VCM
   and VBL shared the string's tap, and the keeper made FB follow VBL. Its gain was near 0.9, so tens
   of nA that the op-amp output stages leaked into the shaper network raised the tap by 0.17 V. X is
   now tied to FB, VBL has a string of its own wired straight to its tap, and the op-amp output
   devices are held off in power-down (D2 to VDDA, the sink gate to VSSA). VCM now holds 1.5095 V
   through power-down (channel, tt).

Power-down entry with the output stages held
   With D2 held at VDDA but the op-amp sinks still biased while their gates discharged, the sinks
   pulled the shaper outputs low when PD was asserted, and through the tie of X they took FB to
   0.06 V for 150 us. IN followed through Cf and was still 29 mV below FB at the wake-up. The sink
   gates are now pulled to VSSA with ENB.

Operating point with WAKE open at the corners
   The noise and supply benches found no operating point at the cold corners. With the reference
   switches opened one at a time the point converged every time, so the cause was the two
   pseudo-resistor nodes VBL and VCM together. VBL no longer has one. A 0.3 GOhm VCM pseudo-resistor
   converged at every corner but raised ENC from 1456 to 1673 e- rms and the band change from 4% to
   29% (noise, tt), so VCM keeps 30 GOhm. The benches now allow 5000 Newton steps with a gmin factor
   of 2. A factor of 1.5 solved slow_cold at 70 nA but lost slow_hot, so neither setting solves all
   eight noise points (see the pending list).

Active power of the merged channel
   The lift of int2 (0.21 mA), the buffer resistors and the cascoded fold source took the channel to
   12.40 mW. int2's resistors are now twice their value (rin 3.2 kOhm, rf 8 kOhm, cf 30 pF, rsh
   14.12 kOhm), which halves the lift current, and the CSA's level shift runs at 25 uA through
   24 kOhm. The channel takes 11.79 mW (channel, tt). int2's share of the output noise rose from 4% to
   8%.

References kicked at the bias start
   When EN rises, VCM drops by 20 to 24 mV within a microsecond and the tap recovers only over 0.3 ms
   through the string, so VCM is held at the kicked level when WAKE opens (channel, tt). The charge
   comes from the op-amp input pairs, whose gates sit on VCM, as their tails start. VBL on its own
   string no longer moves with it. VCM's kick stays; 2 mV would need about ten times its 80 pF.
   The cascoded pairs of the first supply-rejection attempt halved it to 12.9 mV (hold, tt), since
   the drains no longer swing by 1 V. The rest, about 1 pC, comes from the sources: a pair whose
   gate sits on VCM and whose current starts from zero moves its source by about 0.4 V as the tail
   starts, so no change inside the op-amps removes it without bias current in power-down. A third
   attempt drove VCM during the wake-up from a 5 uA follower of the tap, switched in by EN and WAKE
   together, with the bypass open meanwhile. VCM at READY came within 0.3, 1.0, 2.4 and 1.9 mV of its
   held value at tt, slow_cold, slow_hot and fast_cold (hold), but the startup bench, which holds
   WAKE longer, showed the follower's own offset of about -9 mV and a bias settling time of 3.1 us
   against 0.11 us, and its output floats once it is off. It was not kept; a follower with a
   trimmed or chopped offset is what is left.

Wake-up peak reference
   The settled 5 MeV pulse came 70 us after the 50 MeV pulse, while FB was still recovering through
   Mf, and it came out 12% low (channel, tt). It now comes 470 us after the 50 MeV pulse.

FB after the wake-up
   FB at READY and 1 ms later is set by IN at the WAKE release. With the gate held through the wake-up,
   the servo brings FB to VBL by moving the gate, IN floats on Cc, and after the release FB relaxes to
   IN through Mf in about 25 us. A CSA reset during the wake-up would set IN to FB at zero leakage, but
   it would also clear the Mf drop that carries 70 nA, so it was not added. The attempts below ran on
   the hold bench (2 ms of power-down from the active operating point, warm wake-up, extracted core),
   which gives the channel bench's FB figures within 1 mV in 2 minutes. Before them, FB - VBL was
   -14.8 mV at READY and +9.2 mV 1 ms later at tt, -33.1 and +4.1 mV at slow_cold, and -4.3 and
   +15.8 mV at fast_cold.

   1. The fold cascode gate VCPF was still 113 mV low when WAKE opened (slow_cold). In power-down VCP
      collapses, at EN the held VCPF is switched onto it, and the 10 uA that sets VCP starts only
      once VCS has come down from VDDA. After the release VCPF rose through its 1 MOhm filter, M1's
      drain followed, and its gate-drain capacitance moved FB by -45 mV 10 us later. Leaving VCS
      unclamped in power-down changed nothing (-33.2 mV at READY), since VCS still drifted to 2.44 V.
   2. The bias phase of the sequencer is now 100 cycles (10 us), so VCPF settles before WAKE opens:
      -8.7 mV at READY at slow_cold and +1.5 mV at tt. With 80 cycles slow_cold gave -14.5 mV. The
      wake-up takes 18.4 us (channel, tt).
   3. A 2.5 us RC on the follower sink's gate, discharged at once in power-down, kept FB from
      falling to ground at the bias start, where Mf, with IN 1.5 V above FB, moved IN by about 6 mV.
      It brought the late figure from +10.1 to -4.6 mV at tt, but at fast_cold FB then floated while
      int1 started, int1's ringing reached FB through the CR capacitor, and the run stopped
      (timestep too small). It was not kept.
   4. The keeper's input pair (4 um by 1 um) has its drains about 1 V apart, and held FB 8.0 mV above
      VBL at the end of power-down at fast_cold and 3.7 mV at tt, which IN followed through Mf. At
      4 um length the keeper holds FB within 3.7 mV at the four corners. With the second and fourth,
      FB - VBL is 0.6 and 6.2 mV at tt (channel) and at most -9.1 mV at READY (slow_cold) and 8.7 mV
      1 ms later (fast_cold) over the corners (hold).
   5. At 70 nA the keeper sinks the leakage, which costs I/gm, and FB - VBL was 3.2 mV at READY and
      15.1 mV 1 ms later (channel, tt). A 1 uA tail gave 2.3 and 10.8 mV, and the pair at 32 um width,
      deeper in weak inversion, 1.8 and 9.0 mV (hold, tt). The power-down current rises to 4.25 uA
      (pd, slow_hot at 3.6 V and 125 C).

   What is left is the servo's own offset with WAKE closed (-9.7 mV at slow_cold) at READY and the
   drift of IN during the bias start 1 ms later.

Wake-up peak at slow_hot
   The 5 MeV pulse at READY against the settled one was 13.5% off at slow_cold and 3.2% at slow_hot
   (channel). Three changes brought it down: the settled reference pulse moved to 470 us after the
   50 MeV pulse, the 10 us bias phase and the longer keeper (1.05% at slow_cold, 1.14% at slow_hot),
   and the gate pseudo-resistor's well on G (0.97% at slow_cold, 1.12% at slow_hot, 0.81% at tt).
   slow_hot still misses the 1% row. The likely cause, not yet checked by a run: FB sits 2.4 mV above
   VBL at READY there and relaxes over about 25 us, so Mf and its pole-zero copies are not yet at
   their settled point for the first pulse.

Gate charge after a large pulse at 125 C
   At slow_hot FB came back from the 100 MeV step to 10.4 mV (1.2%) above its level before the
   step and stayed there, so ``csa_recovery`` had no figure (csa_step, slow_hot). The servo rails
   VSRV to ground for about 50 us while FB is far below VBL. The gate pseudo-resistor had its well on
   VSRV, so its drain junction on G was forward-biased by 0.53 V, which at 125 C drew 1.3 pC off the
   gate and moved IN by 11 mV. Its well is now on G, in the schematic and in the drawn core. FB then
   returns within 0.5 mV, and the recovery takes 97 to 148 us over the corners (csa_step).
   The same path had taken charge off the gate during every pulse large enough to rail the servo,
   and the sensitivity rose by 2.4% to 17.10 mV/MeV without it (gain, tt). int1's feedback is now
   7.67 kOhm with 31.32 pF, the same time constant, for 16.64 mV/MeV.

Supply rejection
   OUT follows VDDA at 0.033 at 400 kHz and 0.062 at 1 MHz (psrr, tt). VCM carries 0.75% of the
   ripple through the gate-drain capacitance of the input pairs, but it is not the main path: with
   VCM held by 1 F in a scratch copy of the psrr deck OUT rose to 0.049 and 0.069. Each op-amp's own
   rejection dominates, since D2 follows VDDA and the first stage must supply the Miller current
   through Cc, and in the channel the VCM path partly cancels it. Three attempts, none kept:

   1. NMOS cascodes on all three input pairs, their gate from a second diode on the IB reference,
      PMOS loads of twice the width, and Cc returned to the cascode source: 0.0032, 0.0080 and
      0.0133 (psrr, tt) and 0.0122 at 1 MHz at fast_cold, every op-amp margin above 76 degrees and
      81 degrees at half bias, and linearity 0.44% at fast_cold. But ENC rose from 1456 to
      6495 e- rms (noise, tt): the buffer's cascode gate noise reaches its input scaled by the
      cascode's gm over the pair's, and with Cc on the cascode source its own channel noise is no
      longer degenerated. slow_cold found no operating point for the psrr bench.
   2. The same with Miller compensation kept in the buffer: 0.0132, 0.0528 and 0.124 at OUT (scratch
      copy, tt), worse than before, because the cancelling VCM path is gone.
   3. Cascodes in int1 and int2 only: 0.0119, 0.0498 and 0.118 (scratch copy, tt).

   A buffer with a PMOS pair and an NMOS output stage, whose D2 sits against VSSA, or a separate
   common-gate compensation stage with a filtered gate, is what is left.

Linearity at fast_cold
   With bcs resistors the string puts VCM at 1.37 V, so int2's baseline is 2.14 V and its output
   falls to 0.31 V at 100 MeV, where its sink compresses. Three attempts, none enough:

   1. int2's resistors doubled: from 0.87% to 0.73% of full scale (linearity, fast_cold).
   2. The cascoded op-amps of the first supply-rejection attempt, whose wider loads leave int2 more
      swing: 0.44%, but they were not kept for their noise.
   3. VCM and VBL from dividers of VDDA (44 units tapped at 20) in place of the IREF-fed strings, so
      that they rise at 3.6 V instead of falling with the resistor corner: 0.63% at fast_cold and
      0.17 to 0.38% at the other corners. VBL at 1.64 V lifted node A to within about 0.25 V of M1's
      drain, the fold cascode left saturation near the baseline, and small charges lost 8% of their
      gain. The fold cascode gate follows the resistor corner, so VBL must too. Not kept.

   Until the gate pseudo-resistor's well moved to G, the servo drew charge off the gate during every
   pulse above about 10 MeV, which cost 5% of the gain from 10 to 35 MeV at fast_cold and made up
   most of the error. What is left is int2's compression at 100 MeV (0.88% at fast_cold, 0.37% at tt and 0.14 to 0.19% at the slow corners, linearity).

Wake-up baseline against a late window
   The channel bench took OUT's final baseline as its mean over a window 1 ms after READY, and read
   0.18 mV at tt. VCM is kicked at the bias start and relaxes through 30 GOhm and 80 pF over seconds,
   so that window was not final (design review R18). The bench now runs the active operating point of
   the same channel (``bench/settled.sp``, WAKE open), which ``tools/settled.py`` composes in the run's
   folder with the run's corner, leakage and cells, and judges OUT at READY against it. This gives
   11.6 mV at tt, 9.8 mV at slow_hot and 12.1 mV at fast_cold (channel, 0 nA). At slow_cold that
   operating point is not found (design review R16), so ``baseline_err_mv`` has no figure there and the
   row fails at that corner alone. The old figure is still printed as ``baseline_window_mv``.

Supply ramp of the channel bench
   The channel bench set ramp=1 before it included the fixture, whose own ramp=0 came later and won,
   so the supplies started at full value under uic. The bench now sets it after the fixture and
   prints VDDA 100 ns into the run, which the row ``supply_ramp`` holds (0.33 V at tt, 0.30 V at
   slow_cold, channel). With the ramp the cold start still reaches READY with FB 0.5 mV below VBL at
   tt and 9.9 mV below at slow_cold, and the wake-up figures at tt are unchanged to three digits. The power-down bench
   sets ramp=1 before the fixture in the same way and has not been changed.

FB rows at 70 nA at tt only
   The 70 nA wake-up rows ran at tt only, so slow_hot, where the leakage is highest, was not judged
   (design review R19). Both rows now run at every corner. FB - VBL 1 ms after READY is +18.1 mV at
   slow_hot and +10.1 mV at fast_cold, both outside the 10 mV row, and +5.0 mV at slow_cold (channel,
   70 nA).

Power-down state and stale figures in the documents
   The README and the datasheet said that power-down keeps the CSA's charge state, so that a wake-up
   starts from the operating point. It does not. When PD is asserted on a ready channel, RST_SH closes
   both integrators' resets while X is tied to FB, the shaper's charge returns into FB, and FB moves IN
   and Cc through Mf until the keeper has brought it back, so the wake-up depends on how long the
   channel was powered down. The channel bench runs one power-down, 2 ms from 6.6 us after the cold
   start's READY, and the wake-up rows fail by more after other power-downs, most at slow_hot; no
   project bench runs those, so they have no figure. The sentences are withdrawn, the case is pending
   (power-down-length), and the circuit is unchanged.

   The same documents kept figures of earlier circuits: OUT's 0.67 V baseline of the former output
   buffer, and the datasheet's included results table from 6df5a7f, before int2 drove OUT through the
   output pole (it read ``wake_up_baseline`` as met and int2's margin without the pole). The table is
   withdrawn; the README's results, from the clean-clone CI run of d66ba2e, are the one table.

   The wake-up peak at slow_hot read 2.29% in the full signoff run before the IREF filter's WAKE
   bypass, 7.50% in signoff sim before the keep-alive reference went to 0.25 uA, and 7.45% in the
   clean-clone CI runs of d66ba2e and 920a43b. Which change between the first two moved it was not
   looked into. VCM's kick at EN (24.0 mV at tt through a DC gain of 1.57, 38 mV) matches the 36 mV
   baseline error at tt, but the peak is measured from the baseline before the charge, so the kick
   does not explain a 5 MeV charge 7.45% low. The cause given now, the CSA's low loop gain at slow_hot
   with FB above VBL after the wake-up, has not been checked by a project run.

ENC ATTEMPTS
------------

The ENC rows are not met after the seven attempts below; they stay open. These are the attempts, all on the noise bench at tt with zero leakage
and integrating 1 Hz to 1 GHz, on the schematic until the fifth and with the extracted core from the sixth.

1. First whole chain: 7500 e- rms (452 uV at OUT, 6.0e-8 V per electron). At 300 kHz the reference
   chain's noise mirrored into the fold currents was 80% of the output density.
2. Pseudo-resistor filters on the fold source, cascode and sink gates: 6000 e- rms (360 uV). The
   in-band density fell from 366 to 107 nV/sqrt(Hz), but 300 uV now came from 1 to 10 Hz, the kT/C
   noise of the 2 pF VCM filters behind 30 GOhm, and 100 uV from 3 to 30 MHz, the buffer and int2
   resistors over the buffer's bandwidth. The operating point with WAKE open stopped converging in the
   stability bench, so the filters became rppd.
3. RC filters of 500 kOhm and 10 pF: 6049 e- rms (noise, tt). The filter resistors' own noise is now
   7% each of the density at 300 kHz.

4. Reference filter capacitors from 2 pF to 20 pF and 0.5 pF across the buffer's 40 kOhm feedback
   (a 20 ns pole, 4 ns more peaking time): 2849 e- rms (noise, tt), 2925 e- rms at 70 nA, and the
   band change from 15.6% to 30.8%, since the remaining noise sits lower. With 2 pF across the
   feedback ENC was 2365 e- rms, but the peaking time grew by 73 ns at tt, too much for slow_hot.

5. Gain partition (int1 at 2.78, int2 at 2.5 with a lift from ground, unity buffer at 6 kOhm with
   22 pF), one reference node of 80 pF, op-amp pairs of twice the area: 1385 e- rms at 0 nA and
   1499 e- rms at 70 nA (noise, tt), band change 6.5%, 1458 e- rms at slow_cold. The stage split
   (own output noise less the previous stage's noise carried forward, times the gain to OUT) gives
   the CSA 44%, int1 with the CR resistor 17%, int2 3% and the buffer 36% at tt. The CSA alone is
   then about 920 e- rms, mostly a rising density at FB below 100 kHz. The buffer's share is the
   op-amp's own noise over its 10 MHz band (about 8 nV/sqrt(Hz) from 3 to 20 MHz at OUT).

6. The fifth attempt with the CSA's new fold (cascoded source, ground-referenced cascode gate) and the
   extracted core: 1370 e- rms at 0 nA and 1485 e- rms at 70 nA (noise, tt, extracted core), band
   change 4.2%, shares CSA 41%, int1 16%, int2 5%, buffer 38%. At slow_hot 1603 e- rms and
   1907 e- rms at 70 nA, band change 21%. slow_cold and fast_cold give no operating point with WAKE
   open (see the CHANNEL section). The review of the chain change found the buffer op-amp's own noise
   unfiltered at unity noise gain (8.3 nV/sqrt(Hz) at 10 MHz at OUT) and VCM far noisier than its
   80 pF suggest (237 uV/sqrt(Hz) at 0.1 Hz).

7. VBL on its own string, X tied to FB in power-down, int2's resistors doubled, and the benches
   solving the operating point with WAKE open: 1456 e- rms at 0 nA and 1565 e- rms at 70 nA (noise,
   tt, extracted core), 1257 to 1733 e- rms over the corners. The output spectrum puts 49% of the
   output power between 10 kHz and 1 MHz, 16% between 1 and 10 MHz and 28% between 10 and 100 MHz,
   where the signal gain is down by 10^5 and OUT still carries 9 nV/sqrt(Hz): the buffer's output
   stage (its sink and M6) into the closed-loop output impedance. Four times Cb cut the noise to
   79 uV but the signal by 17% (1526 e- rms), and twice the buffer's compensation cut it to 85 uV but
   the signal by 5% (1452 e- rms). With the buffer's noise above 1 MHz gone the rest would still be
   about 1170 e- rms, so the CSA and int1 must come down too.

What was left after the fourth attempt: reference filters with a corner well below 0.1 Hz (larger capacitors, a slower
pseudo-resistor that still leaves a well-posed operating point), a band limit on the buffer and lower
resistances in int2 and the buffer, and fold-current filters with a lower corner.

8. The quiet channel (output pole after int2, Cd of forty units, fold filters of 14 MOhm rhigh, IREF
   filter): 779 to 789 e- rms at tt, 982 to 999 at slow_hot, 670 at slow_cold and 672 at fast_cold,
   1421 at slow_hot and 70 nA (noise, extracted core, signoff sim at each corner). The steps and what
   each gave at tt are in the QUIET CHANNEL section.

QUIET CHANNEL
-------------

Figures here come from ``signoff sim`` of the named bench with the extracted core, at tt unless named.

int2 sinking the output pole
   With int2 on the NMOS-input op-amp at 5 uA driving 460 ohm into 115 pF, a 100 MeV pulse read 4.5%
   low: the class AB sink could not pull the pole's current and D2 railed (linearity 1.97% FS). A
   7.5 uA bias fixed it (S2 within 0.3% from 10 to 100 MeV), and the PMOS-input op-amp below now
   sinks that edge with its NMOS output stage (linearity 0.10%, 0.15% at fast_cold).

Operating point with WAKE open, false solution
   After the output stage changed, the noise bench's operating point put VCM at 2 mV and OUT at 0.23 V.
   The pseudo-resistors' currents lie below the default abstol, so Newton accepted it. The benches now
   solve first with WAKE and the shaper reset closed, then open them with abstol 1e-14. At slow_hot
   and slow_cold Newton still failed from there; 10 TOhm from every node to ground makes it converge,
   and a last solve at 1 POhm brings VCM back within 0.1 mV of its tap (it was 29 mV low at 10 TOhm).
   The noise bench measures its gain last, since a solve from the pulse's tail took gmin stepping, and
   it finds its plots by name, since their numbers moved with the extra solves.

Replica bypass on VGREP
   A 10 pF capacitor from VGREP to VSRV, meant to keep the replica's noise off the gate, held the
   pseudo-resistor's gate while the gate moved on a pulse, so it conducted and a 20 MeV charge read 12%
   low (linearity). Removed; the replica runs at 10 nA instead of 25 nA (gate pseudo-resistor's bias
   from 172 to 125 e-). At 5 nA every operating point took five times the Newton steps.

Supply rejection of the op-amps
   Three attempts on the shaper's op-amps, with the CSA and bias on a quiet supply showing 0.004 at
   1 MHz as the floor (psrr, scratch copies):

   1. Both integrators on a PMOS-input op-amp with its 4 pF class AB capacitor: 0.014, 0.023 and
      0.068. The class AB capacitor pins the PMOS source's gate to D2, which sits against VSSA, so
      the source carries VDDA's ripple into OUT. Without it: 0.0013, 0.0080 and 0.0114.
   2. The same with int1's class AB capacitor at 1 pF, or int1's source at 6 x IB: 0.022 and 0.026 at
      1 MHz, but int1 could no longer source the CR current at the start of a pulse and the gain fell
      to 13.2 and 11.6 mV/MeV (gain).
   3. Kept: int1 on the NMOS-input op-amp (its PMOS output sources that current) with half its Miller
      capacitance and a 1.8 kOhm zero resistor, because the ripple that Cc carries from D2 goes with
      Cc squared; int2 on the PMOS-input op-amp without class AB. 0.006, 0.014 and 0.017 at tt, met at
      slow_cold and fast_cold.

   slow_hot stays at 0.063, 0.117 and 0.051, because FB itself carries 0.042 of the ripple at 400 kHz
   there (0.005 at slow_cold). M1's drain follows VDDA at 3.7% at 125 C. A fourth attempt lowered node
   A by 0.1 V (level shift 0.7 V), VCP by 6% and widened the source cascode: 0.135 at 400 kHz. A fifth
   widened the fold source and lowered VCS: 0.038 at tt and no operating point at slow_hot. Neither was
   kept. The fold's levels follow the reference corner (VBL 1.71 V at slow_hot), so the fix goes with
   the references.

PMOS load of high overdrive
   A 16u/8u NMOS load in int2's PMOS-input op-amp, meant to cut its gm, left the mirror output below
   its saturation voltage at M6's gate level, and the first stage lost its gain (noise, OUT 10 uV).
   Back to 56u/8u.

Fold headroom for the follower
   The follower's sink doubled (0.72 mA for the CR current of Cd = 40 Cf), which raised its gate by
   about 0.1 V and left the fold cascode 0.21 V at slow_hot (D 2.35 V, A 2.14 V).

Keep-alive stack
   Four stacks of four keep-alive units carried 3.3% less than one unit, so VCM fell to 1.46 V and the
   baseline to 2.28 V. The units are 2.48 um wide.

Noise steps at tt (noise bench, 0 nA)
   - Output pole, buffer removed, N = 40, int2 at half impedance: 1486 to 1085 e- rms.
   - Fold filters of 14 MOhm rhigh: 848.
   - VBP on 52 pF, keep-alive stack: 811.
   - Op-amps for supply rejection (above): 842.
   - Replica at 10 nA, IREF filter: 825.
   - Pole back to 460 ohm and 95 pF, 10% of the gain into int1, time constants 5% longer, VCM on
     160 pF: 788 (slow_hot 999).
   - Time constants 6% longer and 5% more gain in int1: 779 (slow_hot 982).

POWER-DOWN CURRENT
------------------

Figures here come from ``signoff sim`` of the named bench, with the CSA core extracted and the
sequencer's routed cells from the kit's cell netlist. The pd bench runs at 3.6 V and 125 C, the
switch bench at each corner's own supply and temperature.

Sequencer leakage not counted
   The power-down bench read VDDA alone, and every transistor bench ran the sequencer as a
   co-simulated model that draws nothing from VDDD. With the routed block's 202 cells on VDDD the
   macro drew 9.90 uA at fast_cold (VDDA 4.40, VDDD 5.50) and 5.35 uA at tt (4.33 and 1.03), against
   5 uA (pd). A 2-input gate leaks 5 to 30 nA at ff and 125 C and a flop 70 to 90 nA, so no smaller
   logic would fit. The counting core now sits on a switched rail behind a thick-oxide PMOS header
   on PD, a 17-cell always-on block keeps the release synchroniser and the cold-start flag and holds
   the outputs at their reset levels, and IB_KA runs at 0.25 uA with a four-unit diode that keeps its
   gate, so every keep-alive current stays. The row reads 4.17 uA at fast_cold (VDDA 3.59, VDDD 0.58).

Keep-alive diode at a quarter of the current
   One 1u/16u diode for IB_KA at 0.25 uA sat up to 17 mV above the 1u/4u diode at 1 uA at -40 C and
   raised every keep-alive current by up to 12% (ss, -40 C, 3.0 V). Four 1u/4u units in series hold
   the gate within 2 mV, and the mirrored currents move by 0.5 to 1.2% (scratch copy of the pd deck).
   The CSA step, stability and model CSA decks still fed IB_KA from an ideal 1 uA source, which ran
   every keep-alive mirror at four times its current, so the Mf bias fault escaped at tt (138 us of
   recovery against 250). Those sources are at 0.25 uA.

Power-down bench at full supply
   The bench set ``ramp=1`` before it included the fixture, whose ``ramp=0`` then started the supplies
   at full value. The bench now sets it after the fixture, as the channel bench does.

Clock tree of the always-on block
   The flow gave the always-on block's three flops a two-level tree of sg13g2_buf_4 and a dummy load,
   about 0.19 uA at ff and 125 C by the cells' own leakage, and would have buffered its ports. Its
   clock tree now takes sg13g2_buf_1 with no dummy load and its ports have no buffers. Routed, with
   one delay cell from hold repair, the block leaks 0.48 uA at ff, 125 C and 1.32 V (a scratch deck of
   the block alone with PD asserted).

Rail droop at the clock edges
   A 200 um header with 9 pF of 10 um long MOS gate let VDDS dip 4.8% at each clock edge (switch, tt),
   because the long gate's channel could not charge within the edge. A 400 um header and 19 pF of
   2 um long gate hold the dip to 2.4 to 3.0% at every corner.

Switched-sequencer bench
   Started from an operating point with PD asserted, the core's floating nodes gave none at slow_cold,
   and the transient fallback ran for minutes. Started from zero with uic, ngspice's step control
   stalled as the rail came up, on the kit buffers that drove RST_N, PD and CLK and at a relative
   tolerance of 1e-3. The bench drives the inputs through 200 ohm and keeps the configuration's
   tolerance of 1e-4 (2 minutes a corner).

Cell pins read by the netlist writer
   ``tools/gates_spice.py`` stripped block comments before line comments, so the kit's '//*****'
   banner lines opened block comments that swallowed 80 of the 84 cell modules, and the check for an
   unconnected input ran on four cells only. The routed netlists had every input connected, so the
   written subcircuits were right. Both comment kinds now go in one pass, and a cell with no module
   is an error.

Clock running in power-down
   With CLK running at 10 MHz and PD asserted, the always-on block draws 1.68 uA at ff, 125 C and
   1.32 V against 0.48 uA with CLK stopped (a scratch deck of the block alone), so a running clock
   would take the row to about 5.4 uA there. A latch-based gate on the block's clock made it worse
   after clock-tree synthesis (1.42 uA running, 0.73 uA stopped), and was left out. CLK must stop in
   power-down, as the datasheet says.
