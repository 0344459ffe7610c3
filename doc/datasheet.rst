Syltra datasheet
================

Syltra is a hard macro for IHP SG13G2 that reads one silicon strip. A charge-sensitive preamplifier
(CSA) with an NMOS input device, capacitively matched to a 32 pF strip, integrates the hole charge
on a 4.4 pF feedback capacitor, and a CR-RC² shaper turns the step into a semi-gaussian pulse that
falls from a baseline of about 2.36 V at OUT by 16.6 mV/MeV, peaking after about 716 ns. The analog channel runs from 3.0 to 3.6 V on the
kit's sg13_hv MOS devices, from -40 to 125 C. A sequencer in the 1.2 V domain powers the channel
down on PD and wakes it in a fixed sequence, and raises READY once the channel has settled.

::

    PD,CLK,RST_N -> [sequencer: always-on block + core on VDDS] -EN,RST_CSA,WAKE,RST_SH-> [lvlshift x4] -> bias, CSA, shaper
                        `-> READY          `- VDDD -> [power switch, off on PD] -> VDDS
    IREF -> [bias] -> IB_*, VBL, VCM
    IN -> Cc -> [CSA core + amplifier + follower] -FB-> [CR, pole-zero] -> [int1] -> [int2] -> 460 ohm, 95 pF -> OUT


The detector couples to the gate of the input device through a 120 pF capacitor, and a slow servo
holds the CSA output FB at VBL (1.5 V). A long triode PMOS across the feedback capacitor gives the
continuous reset and carries the detector leakage, and forty copies of it across the differentiator
cancel its pole. The CSA core is drawn and extracted; every figure below that involves the CSA comes
from its extracted netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 3.0 to 3.6 V
     - analog supply and substrate
   * - VDDD, VSSD
     - supply
     - 1.2 V ±10%
     - sequencer and level-shifter inputs
   * - IN
     - input
     - 1.5 V
     - detector anode (holes)
   * - OUT
     - output
     - 2.36 V baseline at tt
     - shaped pulse, falling from the baseline, into 20 pF
   * - IREF
     - input
     - about 0.7 V
     - 10 uA reference current, also in power-down
   * - PD
     - input
     - VDDD
     - power-down, active high; it drives the gate of the core's power switch, about 1 pF
   * - CLK
     - input
     - VDDD
     - 10 MHz sequencer clock; it may stop in power-down and in READY, and must stop in power-down
       for the power-down current below
   * - RST_N
     - input
     - VDDD
     - sequencer reset, active low; forces a cold start on the next release
   * - READY
     - output
     - VDDD
     - the channel has settled and takes charge

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Channel
     - Supply
   * - Power-down
     - PD high or RST_N low, at once
     - bias, CSA, shaper and output off; a keeper follows VBL on FB and sinks the leakage, keep-alive
       replicas hold the input gate and the Mf gate, the references stay on; PD also switches off the
       sequencer's counting core
     - VDDA and VDDD together at 3.6 V and 125 C with CLK stopped: 4.17 uA at fast_cold (VDDA 3.59,
       VDDD 0.58), 3.64 at tt, 3.52 at slow_hot (pd bench at each corner, extracted CSA core, the
       sequencer's routed cells, ``.ci/run`` on a clean clone of d66ba2e)
   * - Waking
     - PD low and RST_N high, through a two-stage synchroniser
     - bias on, WAKE bypasses the slow filters and the gate pseudo-resistor, then the shaper reset
       is released
     - rising to the active figure
   * - Ready
     - the sequence ends
     - every block on
     - 11.84 mW at 3.3 V, tt (channel bench, ``.ci/run`` on a clean clone of d66ba2e)

Entering power-down moves FB and the charge on Cc, so the wake-up depends on how long the channel
was powered down. RST_SH closes both integrators' resets while X is tied to FB, so the charge held in
the shaper returns into FB, and FB moves IN and Cc through Mf until the keeper has brought it back to
VBL.

Wake-up sequence
----------------

The sequencer counts on CLK. PD and RST_N act at once and asynchronously; their release passes a
two-stage synchroniser. The counts are the RTL's parameters.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles
     - EN
     - RST_CSA
     - WAKE
     - RST_SH
     - READY
   * - OFF
     - until release
     - 0
     - 0
     - 1 (0 while RST_N is low)
     - 1
     - 0
   * - BIAS
     - 100 (10 us)
     - 1
     - 0
     - 1
     - 1
     - 0
   * - RESET (cold start only)
     - 200 (20 us)
     - 1
     - 1
     - 1
     - 1
     - 0
   * - COLD (cold start only)
     - 50000 (5 ms)
     - 1
     - 0
     - 1
     - 1
     - 0
   * - WAKE (warm start only)
     - 30 (3 us)
     - 1
     - 0
     - 1
     - 1
     - 0
   * - SHAPER
     - 51 (5.1 us)
     - 1
     - 0
     - 0
     - 0
     - 0
   * - READY
     - until PD
     - 1
     - 0
     - 0
     - 0
     - 1

RST_N low sets a cold-start flag, so the first release after a reset runs the cold start (about
5.035 ms to READY), which sets the coupling capacitor and lets IN settle through the feedback PMOS.
Every later PD release runs the warm start, 18.4 us from the PD release to READY (channel bench,
tt, extracted core).

Results
-------

The channel's sign-off rows, at tt and at the worst corner, are the results table of the README; the
rows not met are listed under "Not run, and not met" below.

The drawn CSA core alone (``signoff run signoff/csa_core.toml``, SIGNOFF PASS with DRC, LVS and
extraction), its input noise through Cc at 500 kHz:

.. include:: results_core.rst

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - View
     - Run
     - Figure
   * - Self-checking testbench around the model (``tb/sequencer_tb.sv``)
     - ``sequencer`` bench, Icarus
     - 0 failed checks
   * - Reset test (``tb/reset_test.sv``)
     - ``sequencer`` bench, Icarus
     - 0 unknown outputs after reset
   * - Stock OpenROAD flow of both blocks, slow and fast corners, 5% derate, and the two joined under
       the top level (``flow/run.sh``)
     - ``make gates``, the same script as the ``flow`` bench
     - setup slack 49.38 ns, hold slack 0.126 ns, 0 routing violations
   * - Both routed blocks on transistors with the power switch, into the level shifters
     - ``switch`` bench, ``signoff sim`` at each corner
     - EN on the third clock edge after PD's release, VDDS up in 2.5 to 6.0 ns, VDDS dips 2.4 to 3.0%
       at the clock edges, WAKE and RST_SH never below 98.8% of VDDD

The counting core has 206 cells on 123.2 um by 123.2 um and runs on VDDS. The always-on block has
17 cells on VDDD, on 140 um by 140 um, because the platform's power ring needs a core of about
100 um. The power switch is a 400 um sg13_hv_pmos with 19 pF of sg13_hv_nmos gate on VDDS. It leaks
about 31 nA at ff and 125 C, and the core's rail sits at 3 to 14 mV in power-down (pd bench). With CLK
running at 10 MHz in power-down the always-on block draws about 1.2 uA more at ff and 125 C (a
scratch deck of the block alone). The flow's own KLayout DRC of the
first, single block (run once outside CI) reported only density and fill-coverage rules, which a
block without metal fill breaks; it has not been rerun on the two blocks. The flow's LVS is not run,
because it fails as installed.

.. image:: sequencer_routed_layout.png

Curves
------

.. image:: pulse_corners.png

The 50 MeV pulse of the gain bench at the four corners (extracted CSA core, the other blocks'
schematics).

.. image:: channel_tt.png

The whole circuit at tt from 10 us before the PD release after 2 ms of power-down (channel bench,
extracted core).

.. image:: enc_cdet.png

ENC against the detector capacitance at tt, zero leakage (noise bench, extracted core, ``make
enc-cdet``).

.. image:: linearity_corners.png

The peaks of the linearity bench against their best-fit line at the four corners, 0 nA (``make
linearity-plot``, extracted core). int2's output falls to about 0.3 V at 100 MeV at fast_cold, where
its sink compresses, so the largest charge bends down.

.. image:: records/model_linearity.png

The 64-charge linearity record on the model at tt, at 0 and 70 nA (``make model-linearity``).

.. image:: csa_core_layout.png

The drawn CSA core, 154,140 um².

Model
-----

``model/syltra_model.sv`` is a real-number SystemVerilog view of the macro for the chip's
simulations. It has the macro's pins (VDDA, IREF, IN as a current and OUT as reals) and contains the
sequencer's RTL, so its power states and wake-up follow the same counts as the macro.

.. list-table::
   :header-rows: 1

   * - Mode (``mode``)
     - OUT in the model
   * - OFF (0): EN low (PD high or RST_N low)
     - 1.523 V, the power-down level of the whole-circuit bench at tt
   * - unpowered: VDDA below 2.7 V or IREF below 5 uA
     - 0 V, whatever the sequencer does
   * - Waking (1): EN high, READY low
     - settles towards 1.553 V with 2 us while the shaper is in reset, then rises to the baseline with
       0.3 us once RST_SH is released
   * - Ready (2)
     - the baseline, from which OUT falls by the shaped pulse

During the first 7 us after EN rises the transistors' OUT rings by up to 0.16 V (channel bench, tt);
the model follows only its mean. The model's parameters are fitted at each corner by the ``model``
bench, and its defaults are the tt fit. Its shaper peak at 50 MeV against the transistors' gain bench
at the same corner is the README's row of the model against transistors.

Pulse train
-----------

A 20 kHz train of charges piles up at FB, since the feedback PMOS returns FB within 1% only after
100 to 250 us. On transistors at tt (``make train``, extracted core) the peak of ten charges 50 us
apart moves as below; the table is ``doc/records/train_transistors.txt``.

.. list-table::
   :header-rows: 1

   * - Charge per pulse
     - First peak
     - Lowest peak against the first
     - Lowest FB
   * - 50 MeV
     - 833.5 mV
     - 0.0% (the first is the lowest)
     - 0.976 V
   * - 100 MeV
     - 1650.2 mV
     - -0.03%
     - 0.396 V
   * - 120 MeV
     - 1950.3 mV
     - -1.47%
     - 0.166 V
   * - 150 MeV
     - 2179 mV (OUT clips)
     - -18.3%
     - 0.042 V

So at 20 kHz the channel keeps its peaks within 1% up to 100 MeV a pulse at tt, and the pile-up limit
lies between 100 and 120 MeV, where FB falls below its 0.35 V floor. The model's train
(``make model-train``, ``doc/records/model_train.txt``) is compared below.

The model, with its tt parameters and twenty charges a train, puts the limit between 100 and 110 MeV.

.. list-table::
   :header-rows: 1

   * - Charge per pulse
     - Lowest peak against the first, transistors
     - The same, model
   * - 50 MeV
     - 0.0%
     - -0.13%
   * - 100 MeV
     - -0.03%
     - -0.37%
   * - 120 MeV
     - -1.47%
     - -6.46%

The model compresses a deep second pulse as a whole through FB's knee, which has no time
dependence, while on transistors the charge that the CSA holds back reaches FB later. So the model
reads the train low above 100 MeV and its pile-up limit is the conservative one.

Not run, and not met
--------------------

The rows below are not met. Their figures come from ``.ci/run`` on a clean clone of d66ba2e (extracted
CSA core, the other blocks' schematics), and each is listed in ``signoff/pending``; the attempts
behind them are in the failure notes.

- Both ENC rows are met at tt, slow_hot and fast_cold: 776, 984 and 661 e- rms at 0 nA, and 978,
  1430 and 729 at 70 nA. At slow_cold the noise bench finds no operating point with WAKE open, so they
  have no figure there.
- The wake-up rows come from the channel bench's one case, a 2 ms power-down that starts 6.6 us after
  the cold start's READY. The 5 MeV charge 0.1 us after READY is 7.45% off the settled one at
  slow_hot, 1.35% at fast_cold, 1.28% at tt and 1.11% at slow_cold, against 1%. OUT at READY is 89 mV
  from the settled channel at slow_hot, 36 mV at tt and 32 mV at fast_cold, against 10 mV; at
  slow_cold the settled operating point is not found, so that row has no figure there. Both rows fail
  by more after shorter or longer power-downs, most at slow_hot, where the CSA's loop gain is low: its
  charge gain then depends on FB's level, and FB stays above VBL after the wake-up, since entering
  power-down moves it. No bench runs those power-downs, so they have no figure.
- Rows of our own: FB is 12.9 mV above VBL 1 ms after READY at fast_cold (0 nA); at 70 nA it is
  12.5 mV above at READY at slow_hot, and 18.7 mV at slow_hot, 13.5 at fast_cold and 10.9 at tt 1 ms
  later, against 10 mV. VBL and VCM have moved by 71 mV at slow_hot and 24 mV at tt from their
  power-down values at READY, against 2 mV; it is VCM, kicked at EN by int2's PMOS pair, and it
  reaches OUT with a DC gain of 1.57. The supply rejection at slow_hot is 0.066, 0.115 and 0.046 at
  100 kHz, 400 kHz and 1 MHz, against 0.030. The output noise changes by 52% at slow_hot, 13% at tt
  and 2.2% at fast_cold when its band starts at 0.1 Hz instead of 1 Hz, against 1%. The last two
  have no figure at slow_cold, where their benches find no operating point with WAKE open.

Not run:

- A 100 MeV charge at READY at the slow corners, and the flow's own DRC and LVS in CI. The
  sequencer's routed blocks run on transistors in the pd and switch benches only; every other bench
  co-simulates its RTL. The transistor pulse train runs at tt only. The crossing corners
  (``doc/crossings.rst``) ran once outside CI; there the noise bench finds no operating point at ss
  with bcs passives and 70 nA.
- Every figure involving the CSA comes from the extracted core with the other blocks' schematics,
  except the model rows, which compare the model with those transistors.
