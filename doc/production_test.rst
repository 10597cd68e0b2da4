Production test procedure
=========================

The channel is tested at DC. The on-chip sequencer steps a 2-bit DAC on the input termination through four
levels, and a 1/4 tap on OUTP with a PMOS follower brings the output level to the TEST pin, so that you read the
channel's gain and level linearity with a DC meter and three slow logic pins. No RF equipment is needed, and the
EAM need not be attached.

Set-up
------

.. list-table::
   :header-rows: 1

   * - Pin
     - Connection
   * - VCC_FE
     - 2.500 V (2.375 to 2.625 V)
   * - VCC_OUT
     - 3.300 V (3.135 to 3.465 V)
   * - VDD_DIG
     - 1.200 V (1.08 to 1.32 V)
   * - EAM_BIAS
     - 5.0 V, or open when no EAM is attached
   * - INP, INN
     - open. The DAC is sized for open inputs. With 50 Ω sources left on them the levels halve, and the steps
       still read within the limit.
   * - VGAIN
     - VCC_FE (maximum gain)
   * - VPEAK, VSHIFT
     - 1.25 V
   * - OUTP, OUTN
     - open, or the EAM through its bond wire with no light
   * - TEST
     - the DC meter, at least 100 kΩ and at most 50 pF
   * - TCK, TRST_N, TSTART
     - tester drivers at VDD_DIG levels, all low at power-up
   * - TSTROBE
     - tester comparator at VDD_DIG / 2

Power up in any order. TRST_N and TSTART have on-chip pull-downs, so the channel stays in data mode until the
tester releases reset and starts a sequence.

Sequence
--------

1. Hold TRST_N low for at least one TCK cycle, then drive it high.
2. Run TCK at 10 MHz or slower. Drive TRST_N and TSTART from TCK's falling edge, so that they are stable at its
   rising edge (the flow times them with 4 ns of budget on a 20 ns clock).
3. Drive TSTART high for one or more cycles. The sequence starts at the first rising edge that sees it high, and a
   start during a sequence is ignored.
4. The sequencer holds codes 0, 1, 2 and 3 for 8 cycles each and raises TSTROBE in the last cycle of each code.
   Read TEST while TSTROBE is high. At 10 MHz TEST has settled to within @SETTLE@ of a step by then (testmode row).
5. After 32 cycles the channel returns to data mode by itself. Check that exactly four strobes were seen.

Results
-------

Call the four readings T0 to T3 and the nominal tap ratio r = 1/4. Compute:

- the output steps ΔO_k = (T_k − T_(k−1)) / r, for k = 1 to 3;
- the output span O_span = (T3 − T0) / r;
- the gain from the pins, G = O_span / 0.300 V, where 0.300 V is the DAC's nominal differential input span with
  the inputs open (−150, −50, +50 and +150 mV at tt);
- the step linearity, the largest of ΔO_k over the mean step, and the smallest.

The level steps read this way are within 5% of the true output steps at every corner under mismatch (levels row,
@LEVELS@ worst). The DAC's input span is not trimmed and moves with its reference current and the termination, by
@DACSPREAD@ over the corners, so G is a coarse reading of the gain. The steps are not equal even on a good part:
the outer codes drive the output to about ±0.46 V around its rest level, where the output stage already
compresses, so the middle step is the largest.

The figures below are from the levels bench (20 mismatch samples at each corner, 0 mA) in the CI run named in the
README, read from its run logs.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, nominal
     - Lowest over corners and samples
     - Highest over corners and samples
     - Pass limits
@TABLE@

What a failure points to
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Observation
     - Likely cause
   * - No TSTROBE, or other than four strobes
     - VDD_DIG, TCK, TRST_N or TSTART, or the sequencer.
   * - Four strobes, TEST near 0 V at all of them
     - The test enable never reached the test block: its translator, or VDD_DIG at the translator, or the
       follower's bias.
   * - T0 outside its window, span within its window
     - The output's rest level: VCC_OUT, the back-termination, the output tail's bias, or the follower's offset.
   * - Span low, T0 within its window
     - Gain: VGAIN, the VGA or its bias, or the DAC reference current.
   * - Span near zero
     - A broken signal path: input buffer, level shifter, VGA or output stage, or the DAC's sinks.
   * - One step far from the others
     - Compression or clipping in the output stage (headroom, tail current), or a DAC segment out of ratio.
