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
     - Signal input, terminated on chip by 50 Ω rsil to VCC_FE on each pin. 400 mVppd gives 750 mVpp at the EAM
       at maximum gain.
   * - OUTP
     - output
     - 1.6 to 4.0 V
     - To the EAM anode through the bond wire.
   * - OUTN
     - output
     - 1.6 to 4.0 V
     - Unused side, pad only, with the same back-termination.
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
     - Front end, output stage, sequencer. Any power-up order.
   * - GND
     - supply
     - 0 V
     - One substrate ground.

Specification
-------------

@SPECTABLE@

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
     - @VGAINTEXT@
   * - VPEAK
     - 0 to VCC_FE
     - Sets the VGA's peaking varactors. Every figure here is at 1.25 V, and no other value is characterised.
   * - VSHIFT
     - 0 to VCC_FE
     - Trims the level shifter's sink. Every figure here is at 1.25 V, and no other value is characterised.

Main curves
-----------

@CURVES@

Test mode
---------

With TRST_N high and a start on TSTART, the sequencer enables the test path, steps the DAC through four input
levels for 8 TCK cycles each and strobes TSTROBE in the last cycle of each, and TEST carries 1/4 of OUTP through a
PMOS follower. The procedure, the computations and the pass limits are in the Production test procedure.

Open items
----------

@OPEN@
