# Syltra

Syltra is an open hard macro for IHP SG13G2: one charge-sensitive preamplifier and CR-RC² shaper
channel that reads a 32 pF silicon strip collecting holes. OUT falls from a baseline of about 2.36 V
(tt) in a semi-gaussian pulse of 16.6 mV/MeV into 20 pF; it runs from 3.0 to 3.6 V on sg13_hv MOS from -40 to 125 C, and has a
power-down pin with a sequenced wake-up. Every block is transistors, the CSA core is drawn and
extracted, and the sequencer is SystemVerilog. A real-number SystemVerilog model of the channel,
fitted at each corner from block simulations, serves the chip's simulations, and the sequencer has
its own testbench, reset test and routed block from the stock OpenROAD flow.

```
            VDDD domain                          VDDA domain (3.0 to 3.6 V)
 PD,CLK,RST_N -> [sequencer: always-on block + core on VDDS] -EN,RST_CSA,WAKE,RST_SH-> [lvlshift x4] -> bias, CSA, shaper
                     `-> READY          `- VDDD -> [power_switch, off on PD] -> VDDS
 IREF -> [bias] -> IB_*, VBL, VCM (one 0.5 uA string, on in PD)
 IN -> Cc -> [csa_core M1 + csa_amp + follower] -FB-> [cr_pz] -X-> [int1] -> [int2] -> 460 ohm, 95 pF -> OUT
        `---- Cf, Mf, reset ----'    `-- servo holds FB at VBL through a pseudo-resistor to the M1 gate
```

## Design

The detector couples into the gate of M1 through Cc (120 pF), so the gate sits at M1's Vgs while IN and
FB sit at VBL = 1.5 V. M1 is 9600 um by 0.45 um in 960 fingers at 1.4 mA; `tools/enc_size.py` chose it by
capacitive matching from the thermal, flicker and shot ENC expressions for n = 2 of "Integrated
front-end for a large strip detector with E, ΔE and position measurements" (Randazzo et al.,
section 4.2), with device figures from the characterisation deck `tools/char_hv_nmos.sp`. The CSA is a
folded cascode with an NMOS follower inside the loop, Cf = 4.4 pF (10.06 mV/MeV at FB) and a long
triode PMOS Mf of 5.6 MOhm for continuous reset. M1's drain is held against VSSA: the fold cascode
gate is a current into a resistor to ground, and the fold source is itself cascoded from VDDA. A
finite-gain servo sets the gate through a weak-inversion pseudo-resistor of about 0.5 GOhm, so Rp·Cc is
its only integrator. WAKE bypasses the pseudo-resistor while the sequencer wakes the channel.

The differentiator is Cd = 40 Cf with forty copies of Mf across it for pole-zero cancellation, and
int1's 1.64 kOhm input resistor is the CR resistor. Most of the shaper's gain sits in int1 (3.1), ahead
of the noisier stages. int2 (2.2) drives OUT itself through a passive pole of 460 ohm into 95 pF and
the load, near 3 MHz, which takes out its noise above the shaper's band. int2 lifts its output
baseline to about 2.36 V through a 7 kOhm resistor from its summing node to ground, which an NMOS on
RST_SH's complement closes only while the shaper runs, so OUT falls from there. int1 runs on the
NMOS-input op-amp with half the former Miller capacitance, and int2 on a PMOS-input op-amp whose NMOS
output takes the falling edge; neither Miller capacitor carries VDDA's ripple to OUT. Both stages sit
on one reference, VCM, which reaches OUT with a DC gain of 1.57. A 0.5 uA
string sets VCM in power-down and in operation, behind a 30 GOhm pseudo-resistor that WAKE bypasses,
and a second 0.5 uA string is wired straight to VBL, which reaches the gate only through the servo
and the gate pseudo-resistor. In power-down the reset stays open, a 1 uA keeper follows VBL on FB
and sinks the leakage, X is tied to FB, the op-amp output devices are held off, and keep-alive
replicas hold VGF and the M1 gate. Entering power-down moves FB and the charge on Cc, so the wake-up
depends on how long the channel was powered down.

The CSA core (`layout/csa_core.tcl`) is drawn from the kit's Magic generators: M1 in eight
interdigitated groups of 120 fingers in one column, each in its own ptap ring, Cf beside M1's gate
end and Cc next to it, the switches in a row above, and a ptap guard ring around the core. Its area
is 154,136 um² (lvs bounding box, the CI run below). Every bench simulates the extracted core, whose fingers are merged back into the
eight drawn groups (`layout/merge_fingers.py`), because 960 one-finger devices stall ngspice's
operating point.

![CSA core layout](doc/csa_core_layout.png)

| Block | File | Contents |
|---|---|---|
| bias | `spice/bias.spice` | IREF mirrors gated by EN, keep-alive branch, a string each for VBL and VCM, VCM behind a filter |
| lvlshift | `spice/lvlshift.spice` | 1.2 V to VDDA level shifter |
| csa_core | `spice/csa_core.spice`, `layout/csa_core.tcl` | M1, Cc, Cf, Mf, reset switch with 20 kOhm, gate pseudo-resistor, WAKE switch |
| csa_amp | `spice/csa_amp.spice` | cascoded fold source, ground-referenced cascode, sink, follower, servo, keeper, replicas |
| cr_pz | `spice/cr_pz.spice` | Cd and the forty Mf copies |
| opamp | `spice/opamp.spice` | NMOS-input two-stage Miller op-amp of int1 |
| opamp_pmos | `spice/opamp_pmos.spice` | PMOS-input two-stage Miller op-amp of int2, which drives OUT |
| sequencer | `rtl/sequencer.sv` | power-up and wake-up sequence on a 10 MHz clock, an always-on block and a counting core |
| power_switch | `spice/power_switch.spice` | thick-oxide header of the core's supply VDDS, off on PD, and the rail's decoupling |

Parents: `spice/csa.spice`, `spice/integrator.spice`, `spice/channel.spice` and `spice/syltra.spice`
(the channel with the sequencer in co-simulation, through `spice/sequencer.spice`; the compiled logic
is named by `spice/sequencer_model.spice`). `spice/sequencer_gates.spice` is the sequencer on
transistors: both routed blocks, which `make gates` writes as subcircuits of the kit's cells, and the
power switch.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply and substrate |
| VDDD, VSSD | supply | 1.2 V ±10% | sequencer and level-shifter inputs |
| IN | input | 1.5 V | detector anode |
| OUT | output | 2.36 V baseline at tt, falling | shaped pulse into 20 pF |
| IREF | input | 0.7 V | 10 uA reference current, also in power-down |
| PD, CLK, RST_N | input | VDDD | power-down, 10 MHz clock, sequencer reset |
| READY | output | VDDD | the channel has settled |

## Sequencer

RST_N low resets the sequencer and sets a cold-start flag. PD high or RST_N low turns the bias off at
once; WAKE stays closed through power-down. On release the bias is enabled for 10 us, then either a cold
start (reset closed for 20 us, WAKE held for 5 ms while IN settles through Mf) or a warm start (WAKE for
3 us) follows, then the shaper reset is released and READY rises 5 us later. A warm wake-up takes
18.4 us from PD release to READY (channel bench, every corner, extracted core). The bias phase is that long because the fold cascode gate's filter
must settle before WAKE opens.

The sequencer leaks more in power-down than the channel draws, so its counting core (states, counter
and registered outputs) sits on its own supply VDDS behind a thick-oxide PMOS header that PD turns
off. A 17-cell always-on block on VDDD keeps the release synchroniser and the cold-start flag, holds
the core in reset until the release has passed the synchroniser, and puts the outputs at their
reset levels while the core is held or off. VDDS is back within 2.5 to 6 ns of PD's release, long
before the core leaves reset two clocks later (switch bench at every corner, routed cells with the
switch and level shifters on their schematics, clean-clone CI run of d66ba2e). The power-down current
assumes that CLK is stopped. A clock that keeps running adds about 1.2 uA at ff and 125 C in the
always-on block's clock tree and flops (a scratch deck of the routed block alone, outside CI).

`tb/sequencer_tb.sv` checks the sequencer inside the model: every state and its count, PD and RST_N
in every state, the cold-start flag, the counts at their limits and the order of the outputs, and it
prints the number of failed checks. `tb/reset_test.sv` counts the outputs left unknown after reset in
Icarus. `flow/run.sh` takes both blocks through the stock OpenROAD flow for ihp-sg13g2 with slow and
fast corners and a 5% derate, each with its own rails, then times them joined under the RTL's top
level with their parasitics, and prints the worst setup and hold slack and the router's violations.
The `switch` bench runs both routed blocks on transistors with the power switch and the level
shifters through a wake-up and a power-down at every corner.

![Routed sequencer](doc/sequencer_routed_layout.png)

## Model

`model/syltra_model.sv` has the macro's pins, with VDDA, IREF, IN (current) and OUT as reals, and
contains the sequencer itself. The CSA steps FB by Q/Cf with a rise pole, and FB returns through a
square-law Mf whose gate follows FB only at a limited slew, so a large charge recovers more slowly
than a small one, as on transistors. The shaper is the CR with its pole-zero copies, two integrators
and the output pole. OUT falls from its baseline by the shaped pulse. FB's drop and OUT's fall each
pass through a soft knee, x / (1 + (x/L)^n)^(1/n), for the CSA's loss of gain near its floor and for
int2's sink, and OUT stops at the sink's floor. The power-down and wake-up levels of OUT come from the
whole-circuit bench at tt.

The `model` bench fits these parameters at each corner from two block decks through the extracted
core. `bench/model_shaper.sp` runs the chain from FB to OUT, with a 10 MeV pulse for the shape and
the sensitivity and OUT's fall from 30 to 200 MeV for the knee. `bench/model_csa.sp` runs the CSA
with its detector and differentiator at the references of that channel run, with FB's deepest drop
from 50 to 200 MeV. The bench then runs the model in Icarus for 50 MeV and compares its fall with
the gain bench's transistors at the same corner, which the fit never sees. It also prints the
model's own INL over the linearity bench's eight charges (`model_inl_pct`). `tools/model_fit.py`
holds the fits, and the bench takes about 3 minutes a corner.

## Results

Figures are from `signoff run signoff/syltra.toml` in `.ci/run` on a clean clone of d66ba2e, whose
circuits and benches are those of main, at tt (3.3 V, 27 C) and at the worst of the four corners
(slow_hot: ss, wcs, 3.0 V, 125 C; slow_cold: ss, wcs, 3.0 V, -40 C; fast_cold: ff, bcs, 3.6 V, -40 C).
Every bench simulates the extracted CSA core and the other blocks' schematics. Rows not met at every
corner are in `signoff/pending` with their figures. The output noise by source is in `doc/noise.rst`
(`make noise-split`); the committed table comes from the design before the output stage changed, and
the failure notes give the split's steps on the present one.

| Row | Limit | tt | Worst corner | Bench | Status |
|---|---|---|---|---|---|
| ENC, 0 nA | at most 1000 e- rms | 776 | 984 at slow_hot, none at slow_cold | noise | pending |
| ENC, 70 nA | at most 1500 e- rms | 978 | 1430 at slow_hot, none at slow_cold | noise | pending |
| Sensitivity, whole circuit | 14.1 to 19.1 mV/MeV | 16.71 | 15.22 at slow_hot, 18.38 at fast_cold | channel | met |
| Peaking time | 500 to 950 ns | 716 | 579 at fast_cold, 889 at slow_hot | gain | met |
| Linearity, 2 to 100 MeV, 0 and 70 nA | at most 0.5% FS | 0.10 | 0.15 at fast_cold | linearity | met |
| Supply rejection, 100 kHz to 1 MHz | at most 0.030 | 0.017 | 0.115 at slow_hot, none at slow_cold | psrr | pending |
| Wake-up peak, 5 MeV 0.1 us after READY, after the bench's one power-down | at most 1% | 1.28 | 7.45 at slow_hot | channel | pending |
| Wake-up baseline at READY against the settled channel, after the bench's one power-down | at most 10 mV | 36 | 89 at slow_hot, none at slow_cold | channel | pending |
| Active power | at most 12 mW | 11.84 | (tt only) | channel | met |
| Power-down current, 3.6 V, 125 C, VDDA and VDDD (sequencer cells included, CLK stopped) | at most 5 uA | 3.64 (VDDA 3.53, VDDD 0.11) | 4.17 at fast_cold (VDDA 3.59, VDDD 0.58) | pd, with the routed sequencer's cells | met |
| Model against transistors, 50 MeV | at most 3% | 0.89 | 2.10 at slow_hot | model | met |

The channel bench's one power-down lasts 2 ms and starts 6.6 us after the cold start's READY. Both
wake-up rows fail by more after shorter or longer power-downs, most at slow_hot, where the CSA's loop
gain is low, so its charge gain depends on FB's level, which stays above VBL after the wake-up. No
bench runs those power-downs, so they have no figure here.

## Use

The project needs the `signoff` command (the sign-off of this project, `signoff help`), ngspice 45
with XSPICE and its Icarus co-simulation, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with the packages of `requirements.txt`, Magic for the drawn core, and OpenROAD,
Yosys with read_slang and OpenROAD-flow-scripts (`$FLOW_HOME`) for the sequencer's flow. Only a run that ends
in SIGNOFF PASS is signed off; this version ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer and the extracted core, runs the whole-circuit bench at tt, prints its rows (missed ones too) and writes `build/channel_out.png` |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the CSA core into `build/layout/` and writes its merged extraction |
| `make -j3 crossings` | each block's shortest bench at the crossing corners, into `build/crossings/results.txt` |
| `make tb` | the sequencer testbench and the reset test in Icarus, around the model |
| `make flow` | the sequencer's two blocks through the stock OpenROAD flow into `build/flow/` |
| `make gates` | the same flow in `build/gates/`, and both routed blocks as SPICE subcircuits of the kit's cells for the transistor benches |
| `make model` | the model bench at tt |
| `make model-linearity` | the 64-charge linearity record on the model, into `doc/records/` |
| `make model-train` | the 20 kHz train on the model, charges from 20 to 140 MeV, into `doc/records/` |
| `make train` | the 20 kHz train on transistors at tt, 50 to 150 MeV, into `doc/records/` |
| `make linearity-plot` | the linearity bench at the four corners, plotted into `doc/linearity_corners.png` |
| `make enc-cdet` | ENC against detector capacitance at tt, into `doc/records/` and `doc/enc_cdet.png` |
| `make noise-split` | the output noise by source at tt, one group of `bench/noise_groups.toml` switched off at a time, into `doc/noise.rst` |
| `make enc` | prints the ENC sizing table of M1 |
| `make char` | reruns the sg13_hv_nmos characterisation and rewrites `tools/hv_nmos.json` |

`.ci/run` installs the Python packages and calls `make test`.

## Documents

- `doc/datasheet.rst`: the macro for integration: ports, modes, the wake-up sequence, the drawn core's
  row at every corner, the curves and the rows not met.
- `doc/records/`: the records of the make targets above.
- `doc/design_review.rst`: the cases found in the plan and where each is covered.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: the crossing runs.
- `doc/noise.rst`: the output noise by source at tt, from `make noise-split`.
