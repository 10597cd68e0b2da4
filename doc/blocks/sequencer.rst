Test sequencer
==============

The sequencer (``rtl/sequencer.sv``) lets a DC tester read the channel's gain and level linearity with three
slow pins. After a start it enables the test path, steps the DAC through codes 0 to 3, holds each code for 8 TCK
cycles and raises TSTROBE in the last cycle of each, so that the tester reads TEST four times. It then returns to
data mode by itself. The logic runs from VDD_DIG, and the test block's translators take its outputs to VCC_FE
levels.

A start is the first TCK rising edge at which TSTART is high after an edge at which it was low. Reset counts as an
edge with TSTART low, so a TSTART held high through the release of reset starts a sequence at the first rising
edge. A start while a sequence runs is ignored, so a sequence always ends after 32 cycles. TRST_N low resets every
register at once and puts the channel in data mode (TEN low, code 0, TSTROBE low). Both pins have on-chip
pull-downs, so an open or unpowered tester holds the channel in data mode.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - tck
     - input
     - Tester clock, 10 MHz or slower.
   * - trst_n
     - input
     - Asynchronous reset, active low.
   * - tstart
     - input
     - Start request, sampled on the rising edge of tck.
   * - ten
     - output
     - Test enable of the test block, high for 32 cycles.
   * - code[1:0]
     - output
     - DAC code, D1 is bit 1.
   * - tstrobe
     - output
     - High in the last cycle of each level.

TRST_N and TSTART go straight to the registers, with no synchroniser. The tester must drive them from TCK, as the
constraints assume (an input budget of 4 ns on a 20 ns clock).

Verification
------------

The self-checking bench (``seq_bench``) runs the sequencer in Icarus through ngspice's ``d_cosim`` around the
Verilog-A model of the channel, whose test path is fitted in the same run to the transistors at tt (see
Channel model). The tester resets the sequencer, starts it, starts it again inside the first
sequence, starts a third sequence and cuts it with a reset, then slows TCK from 10 MHz to 1 MHz and runs a full
sequence. ``measure/sequencer_check.py`` reads the run cycle by cycle and counts as failures:

- a code out of the order 0, 1, 2, 3, or a level held for other than 8 cycles;
- a strobe outside the last cycle of a level, or a missing one;
- TEST at a strobe more than 1% of the mean step away from the model's settled TEST for that code;
- an enable without a new start, a start while idle that begins no sequence, a sequence longer than 32 cycles, or
  one that ends early without a reset;
- a code or strobe while idle;
- other than two complete sequences (one at 1 MHz), one cut by reset and nine strobes.

The reset test (``seq_reset``, ``benches/sequencer_reset.sv``) drives every input unknown, asserts reset with TCK
and TSTART still unknown, then starts TCK and releases reset, and counts the output bits that are unknown at ten
sample points. The flow script (``seq_flow``, ``benches/seq_flow.sh``) runs the kit's stock OpenROAD flow from
synthesis to the final reports with the slow and fast corners in one session, a 20 ns clock and a ±5% derate
(``flow/sequencer``), and reads the route violations and the worst setup and hold slack from the flow's final
metrics.

The planted logic fault (``tests/faults/strobe_early.patch``) raises the strobe in the seventh cycle of each
level. A ``signoff sim`` run of the bench on a patched copy at tt counted 18 failures, and the faults check of
the CI run catches it.

The figures below are from the CI run named in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - seq_bench failures
     - 0
     - 0
   * - seq_reset unknown outputs
     - 0
     - 0
   * - seq_flow route violations
     - 0
     - 0
   * - seq_flow worst setup slack
     - 14.23 ns
     - at least 0
   * - seq_flow worst hold slack
     - 0.136 ns
     - at least 0
