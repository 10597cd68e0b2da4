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

The channel starts in any power-up order, but output-stage HBTs see VCE above 1.6 V while one supply is up without
the other and during fast ramps of both (pending). TRST_N and TSTART have on-chip pull-downs, so the channel stays
in data mode until the tester releases reset and starts a sequence.

Sequence
--------

1. Hold TRST_N low for at least one TCK cycle, then drive it high.
2. Run TCK at 10 MHz or slower. Drive TRST_N and TSTART from TCK's falling edge, so that they are stable at its
   rising edge (the flow times them with 4 ns of budget on a 20 ns clock).
3. Drive TSTART high for one or more cycles. The sequence starts at the first rising edge that sees it high, and a
   start during a sequence is ignored.
4. The sequencer holds codes 0, 1, 2 and 3 for 8 cycles each and raises TSTROBE in the last cycle of each code.
   Read TEST while TSTROBE is high. At 10 MHz TEST has settled to within 0.007% of a step by then (testmode row).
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
1.00% worst). The DAC's input span is not trimmed and moves with its reference current and the termination, from
247 mV (ss_cold) to 376 mV (ff_hot) against 299 mV at tt, so G is a coarse reading of the gain. The steps are not
equal even on a good part. The outer codes drive the output to about ±0.43 V around its rest level at tt, and
further at ff_hot, where the DAC is strongest and the output stage compresses. With mismatch moving the rest level along that curve, one step
can fall to 0.71 of the mean at ff_hot, so the linearity limits only catch gross faults. The level-step accuracy
itself, the tap against the true output, is what the levels row holds to 5%.

The figures below are from the CI run named in the README. The lowest and highest values are from the run logs of
the levels bench (20 mismatch samples at each corner, 0 mA), the tt values from the model bench's transistor
operating points at tt (no mismatch), and the supply currents from the power bench at tt. The limits leave about
10% beyond the simulated range. The VCC_OUT current window is set around the tt value only, because the power bench
runs at tt alone. The VCC_FE current in data mode is recorded and has no pass limit, because device mismatch moves
the VGA bleed that dominates it. Neither the limits nor the readings have been compared with silicon.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, nominal
     - Lowest over corners and samples
     - Highest over corners and samples
     - Pass limits
   * - T0
     - 1.265 V
     - 1.126 V (ff_hot)
     - 1.350 V (ss_cold)
     - 1.10 to 1.40 V
   * - T3
     - 1.481 V
     - 1.369 V (ss_hot)
     - 1.557 V (ff_cold)
     - 1.34 to 1.59 V
   * - T3 − T0
     - 216 mV
     - 163 mV (ss_cold)
     - 316 mV (ff_hot)
     - 140 to 350 mV
   * - Output span O_span
     - 0.864 V
     - 0.651 V
     - 1.266 V
     - 0.56 to 1.40 V
   * - Gain G
     - 2.88
     - 2.17
     - 4.22
     - 1.9 to 4.7
   * - Largest step over the mean step
     - 1.04
     - 1.007
     - 1.33 (ff_hot)
     - at most 1.40
   * - Smallest step over the mean step
     - 0.98
     - 0.71 (ff_hot)
     - 0.997
     - at least 0.45
   * - Strobes in one sequence
     - 4
     - 4
     - 4
     - exactly 4
   * - VCC_FE current, data mode
     - 39.6 mA
     -
     -
     - record it; no pass limit
   * - VCC_OUT current, data mode, no photocurrent
     - 64.8 mA
     -
     -
     - 50 to 80 mA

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
