knight-drive EAM driver channel
===============================

knight-drive is a DC-coupled linear driver channel for an electroabsorption-modulated laser, for 28 GBd PAM4 on
an optical I/O chiplet, in IHP SG13G2. It takes a differential signal from 50 Ω sources and drives the EAM anode
single-ended through a bond wire. The output stage is a breakdown-voltage doubler: an auxiliary pair moves the
cascode bases with the output, so that two stacked npn13G2 devices share a swing that one could not hold. The
front end runs from 2.5 V and the output stage from 3.3 V. A DC production test path reads the gain and level
linearity at a test pin, stepped by an on-chip sequencer.

::

                VCC_FE                                                     VCC_OUT        EAM_BIAS
                  |                                                           |              |
   INP/INN --> input_buffer --> level_shifter --> vga --> bvd_core + output_network --> OUTP --- bond wire --> EAM
               50 ohm rsil,     R||C, tracking    HBT pair, RE,   main pair, cascodes,     |
               emitter          sink              triode MOS,     aux pair, keep-alive,    OUTN (pad only)
               followers                          varactor,       30 ohm back-term,
                                                  400 pH peaking  12 ohm damping, VA
   bias (delta-VBE and VBE/R reference with start-up, mirrors) --> every block
   test_block: 2-bit DAC --> INP/INN nodes, 1/4 tap <-- OUTP, PMOS follower --> TEST
   sequencer (SystemVerilog, VDD_DIG) --> test_block translators

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 22 46

   * - Pin
     - Kind
     - Range
     - Function
   * - INP, INN
     - input
     - common mode VCC_FE − 0.05 V, up to 1.2 Vppd
     - Signal input, terminated on chip by 50 Ω rsil to VCC_FE on each pin. About 284 mVppd gives 750 mVpp at the
       EAM at maximum gain (tt, the pam4 bench's input_vppd in the CI run below, transistors with the
       extracted core).
   * - OUTP
     - output
     - 1.6 to 4.0 V
     - To the EAM anode through the bond wire.
   * - OUTN
     - output
     - 1.6 to 4.0 V
     - Unused side, pad only, with a 15 Ω back-termination that keeps its cascode out of saturation at the PAM4 peak.
   * - EAM_BIAS
     - bias
     - 4.0 to 6.0 V
     - EAM cathode return, MIM-decoupled on chip. The photocurrent flows from here through the EAM into OUTP.
   * - VGAIN
     - analog input
     - 0 to VCC_FE
     - Gain control, maximum at VCC_FE.
   * - VPEAK
     - analog input
     - 0 to VCC_FE
     - Peaking control of the VGA's MOS varactors.
   * - VSHIFT
     - analog input
     - 0 to VCC_FE
     - Trim of the level shifter's sink.
   * - TEST
     - output
     - 1.0 to 2.1 V in test mode
     - Test-pin follower, off (pulled down by its load) in data mode.
   * - TCK, TRST_N, TSTART
     - input
     - VDD_DIG levels
     - Tester clock (10 MHz or slower), reset (active low) and start, with on-chip pull-downs.
   * - TSTROBE
     - output
     - VDD_DIG levels
     - One strobe in the last cycle of each test level.
   * - VCC_FE, VCC_OUT, VDD_DIG
     - supply
     - 2.5 V ± 5%, 3.3 V ± 5%, 1.2 V ± 10%
     - Front end, output stage, sequencer. The channel starts in any power-up order, but output-stage HBTs see
       VCE above 1.6 V while one supply is up without the other and during fast ramps of both (pending).
   * - GND
     - supply
     - 0 V
     - One substrate ground.

Specification
-------------

The figures are from the CI run of commit 0177477 (``.ci/run`` in a fresh clone), taken from its specification
table and per-corner values. "Transistors, extracted core" means the channel benches with the drawn output core as
its extracted layout and every other block as schematic. The model rows come from the Verilog-A model fitted to
those transistors at each corner in the same run. The pending rows and their analysis are listed under Open items.

Every row except the level-step row is judged at the corners without device mismatch, so its worst figure is the
worst corner's, not the part's. The rows for the rejection of VCC_FE ripple and the peak VCE of the output stage are
met at the corners without device mismatch. Under device mismatch the bleed law does not hold, and the rejection of
VCC_FE ripple and the peak VCE of the output stage fail in many samples (see the bias note).

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 18 12 10

   * - Row
     - Limit
     - Typical (tt)
     - Worst (corner)
     - From
     - Run
   * - −3 dB bandwidth at maximum gain, source EMF to EAM, against the 1 MHz gain
     - at least 18 GHz
     - 42.9 GHz
     - 20.7 GHz (ss_hot)
     - transistors, extracted core
     - CI 0177477
   * - Stretch: the same bandwidth
     - at least 25 GHz
     - 42.9 GHz
     - 20.7 GHz (ss_hot), missed at ss_cold and ss_hot
     - transistors, extracted core
     - CI 0177477
   * - Swing at 1 dB compression, 10 mA, VCC_OUT 3.135 V
     - at least 1.0 Vpp
     - 1.32 Vpp
     - 1.29 Vpp (ss_hot)
     - transistors, extracted core
     - CI 0177477
   * - Peak VCE of the output stage, overdriven, 0 to 10 mA, VCC_OUT 3.465 V, no device mismatch
     - at most 1.6 V
     - 1.573 V
     - 1.595 V (ss_cold)
     - transistors, extracted core
     - CI 0177477
   * - Rejection of VCC_FE ripple at the EAM, DC to 1 GHz, no device mismatch
     - at least 30 dB
     - 33.0 dB
     - 32.3 dB (ff_hot), worst at 50 MHz
     - transistors, extracted core
     - CI 0177477
   * - Level step at TEST over the tap ratio against the output step, 20 mismatch samples, 0 and 10 mA
     - at most 5%
     - 0.66 to 0.89%
     - 1.00% (ss_hot)
     - transistors, extracted core
     - CI 0177477
   * - Ratio of level mismatch, 28 GBd PRBS13Q, 750 mVpp, 10 mA
     - at least 0.95
     - 0.937
     - 0.932 (ff_hot), missed
     - model
     - CI 0177477
   * - Model bandwidth against the transistors
     - at most 10%
     - 0.07%
     - 0.71% (ss_hot)
     - model and transistors
     - CI 0177477
   * - Power from both rails, photocurrent excluded
     - at most 450 mW
     - 313 mW
     -
     - transistors, extracted core
     - CI 0177477
   * - Smallest PAM4 eye at the EAM, PRBS7, 750 mVpp, 10 mA
     - at least 150 mV
     - 220 mV
     - 217 mV (ff_cold)
     - transistors, extracted core
     - CI 0177477
   * - Bias start-up, ramps in both orders and a zero-current start
     - 0.95 to 1.05
     - 0.999
     - 0.975 (ss_cold)
     - transistors, extracted core
     - CI 0177477
   * - Sequencer self-checking bench, failures
     - 0
     - 0
     -
     - logic in Icarus around the model
     - CI 0177477
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     -
     - logic in Icarus
     - CI 0177477
   * - Sequencer route violations, worst setup and hold slack, slow and fast, 5% derate
     - 0, at least 0 ns
     - 0, 14.23 ns, 0.136 ns
     -
     - stock flow
     - CI 0177477
   * - TEST at each strobe against its settled value (project row)
     - at most 1% of a step
     - 0.010%
     - 0.019% (ss_cold)
     - transistors, extracted core
     - CI 0177477
   * - Gain from the source EMF to the EAM at 1 GHz (project row)
     - at least −0.56 dB
     - 2.78 dB
     - 2.18 dB (ss_hot)
     - transistors, extracted core
     - CI 0177477
   * - PAM4 outer levels set by the bench (project row)
     - 0.73 to 0.77 Vpp
     - 0.763 Vpp
     - 0.748 Vpp (ss_hot)
     - transistors, extracted core
     - CI 0177477
   * - Ratio of level mismatch of the PAM4 run (project row)
     - at least 0.96
     - 0.915
     - 0.908 (ff_hot), missed
     - transistors, extracted core
     - CI 0177477
   * - Base-collector forward voltage of the output stage in the PAM4 run, 10 mA and 0 mA (project rows)
     - at most 0.25 V and 0.30 V
     - 0.164 V, 0.223 V
     - 0.213 V (ss_cold), 0.245 V (ff_cold)
     - transistors, extracted core
     - CI 0177477
   * - Peak VCE of every HBT of the channel, input held (project row)
     - at most 1.6 V
     - 1.729 V
     - 1.785 V (ff_cold), missed on the VGA pair
     - transistors, extracted core
     - CI 0177477
   * - Collector current of one emitter stripe, input held (project row)
     - at most 3 mA
     - 2.64 mA
     - 2.97 mA (ff_hot)
     - transistors, extracted core
     - CI 0177477
   * - Model's ratio of level mismatch less the transistors' on a short PAM4 pattern (project row)
     - −0.02 to +0.02
     - +0.018
     - −0.005 (ss_hot) to +0.018 (tt)
     - model and transistors
     - CI 0177477

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VCC_FE
     - 2.375 to 2.625 V
   * - VCC_OUT
     - 3.135 to 3.465 V
   * - VDD_DIG
     - 1.08 to 1.32 V, or 0 V in data mode
   * - Temperature
     - 0 to 85 °C
   * - Load
     - EAM of 80 fF with 0 to 10 mA of photocurrent, behind a 0.25 nH bond wire (Q = 50 at 14 GHz)
   * - Source
     - two 50 Ω sources with 12 ps 20-80% edges

Every figure of this datasheet is from a simulation. The corners are the specification's: tt (2.5 V, 3.3 V,
27 °C) and ss and ff at 0 and 85 °C with both supplies at their low (ss) or high (ff) ends, with resistors,
capacitors and HBTs at the matching passive corners. Crossed corners are listed in the design review.

Controls
--------

.. list-table::
   :header-rows: 1

   * - Control
     - Range
     - Effect
   * - VGAIN
     - 0 to VCC_FE
     - Sets the gain. The DC gain from the source EMF to OUTP is 1.52 (3.6 dB) at VCC_FE at tt and 1.36 to 1.58 over the corners. It falls to 1.29 at 3/4 of VCC_FE and to 0.50 to 0.54 (about −6 dB) at VCC_FE/4 and below (model bench, transistor sweeps of the same run). The bandwidth and compression figures are at VCC_FE.
   * - VPEAK
     - 0 to VCC_FE
     - Sets the VGA's peaking varactors. Every figure here is at 1.25 V, and no other value is characterised.
   * - VSHIFT
     - 0 to VCC_FE
     - Trims the level shifter's sink. Every figure here is at 1.25 V, and no other value is characterised.

Main curves
-----------

The curves are drawn by ``make datasheet-plots`` from the run folders of the same CI run.

.. figure:: plots/response.png

   Gain from the source EMF to the EAM against its 1 MHz value, maximum gain, 10 mA, at tt and at the corner of
   least bandwidth (transistors, extracted core), with the model fitted at tt. At tt the response sags to −2.6 dB
   near 30 GHz and recovers before it falls, so its −3 dB point is 42.9 GHz; a sag 0.4 dB deeper would put it
   near 30 GHz.

.. figure:: plots/pam4_eye_tt.png

   PAM4 eye at the EAM, PRBS7 at 28 GBd, 750 mVpp, 10 mA, tt (transistors, extracted core).

.. figure:: plots/model_eye_tt.png

   PRBS13Q eye at the EAM, 28 GBd, 750 mVpp, 10 mA, from the model fitted at tt.

.. figure:: plots/compression.png

   Gain of a 1 GHz sine stepped in amplitude against its smallest step, 10 mA, VCC_OUT 3.135 V, at tt and at
   the corner of least swing (transistors, extracted core).

.. figure:: plots/photocurrent.png

   OUTP at rest against photocurrent at each corner (transistors, extracted core, from the model bench's
   transistor sweep). The slope is the output's DC resistance, about 42 Ω.

.. figure:: plots/bvd_core_layout.png

   The drawn output core, 5282 µm² (Magic script from the kit's device cells).

Test mode
---------

With TRST_N high and a start on TSTART, the sequencer enables the test path, steps the DAC through four input
levels for 8 TCK cycles each and strobes TSTROBE in the last cycle of each, and TEST carries 1/4 of OUTP through a
PMOS follower. The procedure, the computations and the pass limits are in the Production test procedure.

Open items
----------

These rows of the specification are not met and stand in ``signoff/pending`` with their analysis:

- Ratio of level mismatch on the model: 0.932 to 0.953 against 0.95. The model now follows the transistors' PAM4
  compression at 28 GBd (within 0.018 on a short pattern at every corner), so this row shows what the transistors
  reach. They compress all three steps within a symbol (0.908 to 0.957 on the PAM4 run, the slow corners best),
  which is not the static transfer (0.984 at tt) and did not move with the forward bias of the output stage at the
  peak, its emitter area or its degeneration.
- Ratio of level mismatch of the transistor PAM4 run (a project row): 0.908 to 0.957 against 0.96.
- Peak VCE of every HBT of the channel with the input held (a project row): 1.78 V on the VGA pair at ff_cold.
  The output-stage devices, which the specification's row covers, stay at 1.595 V or below.
- The stretch bandwidth of 25 GHz is missed at ss_cold and ss_hot.

The four-channel version is not built.
