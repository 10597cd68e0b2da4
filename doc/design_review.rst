Design review findings
======================

The architecture of the channel was reviewed before any circuit was drawn. Each finding below has its failing case, its
severity, the fix that the design carries and the run that now covers it. The results are from the schematic,
in the CI run of commit 74f57e5 on 2026-12-20 (``signoff run signoff/eam_driver.toml``)
at the typical corner unless a corner is named. A row that is still open at some corner is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result at tt
   * - R1
     - Input held overdriven with VCC_OUT at 3.465 V. The cut-off main device and its cascode carry the same
       leakage, so the main device takes VA less the VGA's low output, up to 1.8 V. The middle node charges
       over microseconds, so a short transient misses it.
     - Blocks vce
     - Keep-alive sinks of 0.35 mA on each main collector and 0.1 mA on each auxiliary middle node. VA is set
       so that the cut-off main device and cascode share the stack (about 1.54 V each at tt).
     - vce bench, operating points with the input held at -0.6 V and +0.6 V and a transient. 1.55 V peak.
       Open at ss_cold (1.607 V).
   * - R2
     - 1 dB compression with VCC_OUT at 3.135 V. VA falls with VCC_OUT while the main base rises with VCC_FE,
       so the on main device saturates early.
     - Blocks swing
     - VGA common mode held at 1.80 V against ground by a tracking bleed. VA follows VCC_OUT one to one (the
       half-slope generator of the architecture would need a shunt regulator for 14 mA, see ``va_slope``).
     - swing bench with VCC_OUT at 3.135 V and 10 mA. 1.25 Vpp (1.13 Vpp worst, ss_hot).
   * - R3
     - 9 mV left for emitter degeneration, so P1dB is 0.91 Vpp at 85 C with a fixed tail current.
     - Blocks swing
     - About 90 mV of degeneration (48 mV in rppd, 41 mV in the devices). The BVD tail is a V/R_rppd current.
     - swing bench as above, and the ratio of level mismatch of the PAM4 bench, 0.947.
   * - R4
     - ss_cold leaves 0.19 V on the VGA tail, 0.09 V in test mode.
     - Blocks bw, swing, function at ss_cold
     - Level shift that tracks VCC_FE less two VBE. The DAC only sinks a fixed total, so the test-mode drop is
       a constant 75 mV (see ``dac_common_mode``).
     - pam4 bench, which printed the VGA tail voltage at every corner until the benches were held to the
       channel's pins. 0.428 V at tt, 0.349 V at ss_cold. No bench prints it now.
   * - R5
     - 30 ohm, the bond wire and the EAM peak 5.8 dB at 39 GHz, and the bandwidth collapses at ss_hot.
     - Blocks bw at ss_hot
     - 12 ohm rppd series damping at each pad, 400 pH peaking inductors in the VGA loads.
     - ac bench, peaking_db and dip_db. 0 dB and 0 dB at tt, dip -1.2 dB at ff_cold. bw is open at the slow
       corners (13.1 GHz at ss_hot).
   * - R6
     - The self-heating step near 29 MHz makes the gain below it 0.8 to 1.4 dB higher, so a bandwidth read
       against a mid-band gain is optimistic.
     - Blocks bw and model_bw
     - Bandwidth is read against the 1 MHz gain. The 1 MHz gain comes from a DC sweep, because ngspice's AC
       analysis gets the HBT self-heating term wrong (see the design failures).
     - ac bench, gain_1mhz_db 5.20 dB and gain_1ghz_db 4.43 dB (a 0.77 dB step), bw 19.2 GHz.
   * - R7
     - Supply rejection at 1 GHz is 33.7 dB with the planned tail admittance, not 36 dB.
     - Degrades psrr margin
     - Held VGA common mode. Every gate of the bias output stacks is decoupled to VCC_FE, so that the stack
       rides on the ripple, and a 10 pF MIM on the IB_TAIL input shunts what the output drains inject above
       30 MHz. The tail bias in the output network is filtered.
     - psrr bench. 35.7 dB at tt, 35.1 dB worst (ff_hot).
   * - R8
     - TEST strobed one clock after the code change is 13.5% short, while an operating point reports 2%.
     - Hides a levels failure
     - Each level is held for 8 TCK with the strobe in the last. Follower gm is 2.6 to 4.4 mS.
     - testmode bench, sequencer in d_cosim, TEST at each strobe against a 1 MHz run. 0.004% at tt, 0.011%
       worst (ff_hot). 4 strobes.
   * - R9
     - VCC_FE up before VDD_DIG, or TRST_N and TSTART left open, may turn the DAC on in data mode.
     - Blocks function in silicon
     - 500 kohm pull-downs on TRST_N and TSTART. Reset means data mode. The translators need both TEN and
       VDD_DIG to enable the DAC and the follower.
     - Rows function_no_logic_supply (231 mV at tt) and levels_translators (0.73% at tt). seq_reset is not
       built yet.
   * - R10
     - A fast supply ramp starts the bias loop without any start-up branch, so the startup row could not fail.
     - Startup row cannot fail
     - 1 ms ramps in both orders, and a start from zero current with the reference gates held at the supply.
     - startup bench, ratio 1.000 in every start at every corner. The planted start-up fault is not built yet.
   * - R11
     - The CI time budget had no line for the drawn core.
     - Minor
     - 3 minutes added to the budget.
     - ``.ci/run`` prints its run time.
   * - S1
     - A DC tester that leaves the high-speed inputs open doubles the node resistance, so a DAC sized with the
       50 ohm sources attached doubles its levels and the outer steps compress.
     - Hides a levels failure in production
     - Production test leaves INP and INN open, and the DAC is sized for the open 50 ohm nodes (outer levels
       +-150 mV). The levels and testmode benches run with the inputs open.
     - levels (0.95% worst at tt over 20 samples and both photocurrents) and the row levels_inputs_terminated,
       which runs the same steps with 50 ohm sources attached (0.74% at tt).
