Design review findings
======================

Each table below lists the failing cases that a review found, with their severity, the fix that the design
carries (or the reason for none) and the run that covers it. The architecture and the output-stack DC plan were
each reviewed before they were built, by reviewers who had only the specification and the plan. The first
channel was reviewed from its netlists and its CI run. Unless a row or table says otherwise, a result is from the
channel benches with the extracted output core and every other block as schematic, in the CI run named in the
README, at the typical corner. A row that is still open at some corner stands in ``signoff/pending``.

Output-stack DC plan
--------------------

The plan that followed the first channel moves the VGA output common mode (the main bases) with temperature and
with VCC_OUT, instead of holding it at 1.80 V, and leaves VA a fixed drop below VCC_OUT:

    V_CM = 1.42 V + 0.33 mV/K x T + 0.7 x (VCC_OUT - 3.135 V)

The first version of the plan held V_CM at a lower fixed level. Its review found P1 to P10, the second version's
review found Q1 to Q10, and the version above fixes both.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - P1
     - Input held and then swapped with VCC_OUT at 3.465 V: the main device on the releasing side peaks at
       1.69 to 1.79 V while its middle node is still at the held level.
     - Blocks vce
     - V_CM rises with VCC_OUT, so the emitters rise with the stack. Neutralization devices and the split
       tails shorten the release.
     - vce bench, transient. 1.585 V worst (ss_cold).
   * - P2
     - The release transient of a saturated cascode kicks its base above VA.
     - Blocks vce
     - C_A of 216 fF across R_A, set on the release.
     - vce bench, transient.
   * - P3
     - An auxiliary device cut off in held overdrive has no defined middle node.
     - Blocks vce
     - 0.1 mA keep-alive on each auxiliary middle node.
     - vce bench, held sweep.
   * - P4
     - The bleed that holds V_CM was sized on the wrong sum of currents and saturates at ff.
     - Blocks headroom
     - The bleed now sits on a common-mode resistor above the VGA loads (see Q6).
     - headroom bench, all corners.
   * - P5
     - Main devices in saturation with the input held at ss_cold.
     - Degrades recovery
     - Lower V_CM at the cold end.
     - vce bench, held sweep.
   * - P6
     - Rest margins of the signal-path junctions under 10 mV at two corners.
     - Blocks headroom_signal
     - V_CM law and a level shift that follows VCC_FE one to one.
     - headroom bench. -0.027 V worst (ss_cold).
   * - P7
     - The cascode base follows too small a fraction of the swing for the split that the plan assumes.
     - Degrades vce
     - R_A 47 ohm with the 2 x 12.9 ohm auxiliary degeneration.
     - vce bench.
   * - P8
     - One VGA device carries 2.98 mA a stripe with the input held at ff_cold.
     - Blocks stripe_current
     - VGA tails of 6 mA a side (Nx=5 devices).
     - vce bench, ic_stripe_ma. 2.97 mA worst (ff_hot, the output core).
   * - P9
     - In test mode the DAC lowers the inputs by 75 mV, which leaves the VGA tail 0.325 V.
     - Degrades the test path
     - Tails now keep 0.37 V or more in data mode. Test mode is judged by its own rows.
     - levels and testmode rows.
   * - P10
     - VCC_OUT up before VCC_FE: the output stage sees 2.7 V VCE while its bases are at 0 V.
     - Blocks reliability in silicon
     - None yet. The start-up bench checks the final state only.
     - ``power_up_order`` in ``signoff/pending``.
   * - Q1
     - At the hot corners the cut-off main device reaches 1.61 to 1.63 V, because the held VBE falls.
     - Blocks vce
     - A temperature term of +0.33 mV/K in V_CM.
     - vce bench at ss_hot and ff_hot. 1.578 V and 1.568 V.
   * - Q2
     - Emitters dip together when the pair switches, which lifts the releasing main device.
     - Blocks vce
     - Degeneration split in two with a 2 pF centre tap to VCC_FE.
     - vce bench. A copy without the capacitor (``signoff sim``) peaks at 1.626 V (ss_hot).
   * - Q3
     - VGA pair at 1.61 V with the input held.
     - Blocks vce_channel
     - Open. The off device of the VGA sees the node above the loads less its pulled-down emitter.
     - vce_channel row, open.
   * - Q4
     - The output core carries 2.965 mA a stripe in held overdrive at ff_hot, too close to 3 mA.
     - Degrades stripe_current
     - Tail 3% lower (I_T x R_BT of 1.34 V).
     - vce bench. 2.97 mA.
   * - Q5
     - Bandwidth 16.7 GHz at ss_hot on the schematic, and peaking from the neutralization at ff.
     - Blocks bw
     - Neutralization devices matched to the main devices, and a 60 fF MIM across the VGA emitters.
     - ac bench. 19.4 GHz worst (ss_cold), 1.2 dB peaking worst (ff_hot).
   * - Q6
     - The bleed generator scaled from a 1/20 replica puts 30 mV of error on V_CM from mirror offsets.
     - Degrades headroom
     - One law, (VCC_FE - VBE)/R + VBE/R share - 0.7 (VCC_OUT - VBE)/R, scaled by the measured mirror
       ratio.
     - headroom bench, stack_base_v against the law. 7 to 56 mV below it.
   * - Q7
     - VCC_FE ripple moves V_CM above the generator's bandwidth, about -25 dB at the output.
     - Blocks psrr
     - Partly open. See the psrr row.
     - psrr bench, open.
   * - Q8
     - Power-up order: no safe operating area for VCC_OUT first.
     - Blocks reliability in silicon
     - As P10.
     - ``power_up_order`` in ``signoff/pending``.
   * - Q9
     - AUXCB drifts with the beta of the auxiliary cascodes.
     - Minor
     - A 2 mA sink through 362 ohm.
     - headroom bench.
   * - Q10
     - The tail reference runs at a different VCE from the tails, so the ratio drifts with heating.
     - Minor
     - 1 kohm collector resistor, so that the reference sits near 0.55 V like the tails.
     - headroom bench, stack_tail_emitter_v.

First channel
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - M1
     - Headroom at ss_hot and ss_cold with VCC_OUT at 3.135 V: main pair forward by 0.15 to 0.23 V, auxiliary
       pair by 0.42 V, BVD tail 0.56 V, VGA tail 0.31 V, and 13.1 GHz at ss_hot.
     - Blocks bw, swing, function
     - The DC plan above.
     - headroom bench and rows headroom_signal and headroom_sinks. -0.027 V and 0.374 V worst.
   * - M2
     - The ratio of level mismatch is 0.94 on the transistors, and the fixed drive gives 621 to 774 mVpp.
     - Blocks rlm_model
     - The pam4 bench sets its own input for 750 mVpp. Linearity is open.
     - pam4_swing and pam4_rlm rows, and the model's rlm_model row (open at ss_hot, see ``signoff/pending``).
   * - M3
     - 3.4 mA a stripe in the main device and 3.3 mA in the VGA, input held.
     - Blocks reliability
     - Core of 18 stripes a side, VGA tails of 6 mA.
     - stripe_current row. 2.97 mA worst.
   * - M4
     - VGA pair at 1.97 V held overdriven at ss_cold.
     - Blocks reliability
     - Partly. Cascoded level-shift sinks, follower sinks with 0.6 V of emitter drop, a MOS cascode on the
       bleed, a collector resistor on the beta helper. The VGA pair itself is open.
     - vce_channel row, open at 1.61 to 1.72 V (VGA pair).
   * - M5
     - Supply rejection below 1 GHz taken from AC, which gets self-heating wrong.
     - Hides a psrr failure
     - DC sweep, one ripple transient with nine tones read by a DFT, AC from 1 GHz.
     - psrr bench (open).
   * - M6
     - CI took 1585 s before anything was drawn.
     - Blocks CI on a 2-core machine
     - Shorter vce and swing benches, one held DC sweep instead of operating points.
     - ``.ci/run`` prints its wall and CPU time, and each bench's time beside its budget (README, section CI).
   * - M7
     - The vce bench wrote the same stanza 30 times, three benches repeated the PAM4 sources.
     - Minor
     - A generated HBT list (``measure/devices.py``, checked in CI), one include for the PAM4 drive.
     - CI compares the committed list with its generator.

Architecture
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - Input held overdriven with VCC_OUT at 3.465 V. The cut-off main device and its cascode carry the same
       leakage, so the main device takes VA less the VGA's low output, up to 1.8 V.
     - Blocks vce
     - Keep-alive sinks of 0.35 mA on each main middle node and 0.1 mA on each auxiliary middle node.
     - vce bench, held sweep. 1.578 V worst held (ss_hot).
   * - R2
     - 1 dB compression with VCC_OUT at 3.135 V: the on main device saturates early.
     - Blocks swing
     - The DC plan above. VA stays a fixed drop below VCC_OUT, and V_CM moves instead.
     - swing row. 1.24 Vpp worst (ss_hot).
   * - R3
     - Too little emitter degeneration, so P1dB is 0.91 Vpp at 85 C.
     - Blocks swing
     - 2 x 2.65 ohm rppd plus the devices' own emitter resistance.
     - swing row.
   * - R4
     - ss_cold leaves 0.19 V on the VGA tail.
     - Blocks bw, swing
     - A level shift that follows VCC_FE one to one and grows with temperature.
     - headroom_sinks row.
   * - R5
     - The 30 ohm, the bond wire and the EAM peak 5.8 dB at 39 GHz.
     - Blocks bw
     - 12 ohm series damping at each pad, 400 pH peaking inductors in the VGA loads.
     - ac bench, peaking_db. 1.2 dB worst (ff_hot).
   * - R6
     - The self-heating step near 29 MHz makes a bandwidth read against a mid-band gain optimistic.
     - Blocks bw
     - Bandwidth is read against the 1 MHz gain from a DC sweep. The model has a pole-zero pair for the step,
       with its time constant from a transistor step run.
     - ac bench, and the model_bw row.
   * - R7
     - Rejection at 1 GHz 33.7 dB with the planned tail admittance.
     - Degrades psrr
     - Decoupled bias gates, a 10 pF MIM on IB_TAIL.
     - psrr bench (open).
   * - R8
     - TEST strobed one clock after the code change is 13.5% short.
     - Hides a levels failure
     - Each level held for 8 TCK, strobe in the last.
     - testmode row.
   * - R9
     - VCC_FE up before VDD_DIG, or TRST_N and TSTART open, may turn the DAC on in data mode.
     - Blocks function in silicon
     - Pull-downs, reset means data mode, the translators need TEN and VDD_DIG.
     - function_no_logic_supply, function_no_logic_supply_test_off, levels_translators and seq_reset rows.
   * - R10
     - A fast supply ramp starts the bias without any start-up branch, so the startup row could not fail.
     - Startup row cannot fail
     - 1 ms ramps in both orders, and a start from zero current read after 3 us.
     - startup row, and the planted fault ``tests/faults/no_startup.patch``, which it catches.
   * - R11
     - The CI time budget had no line for the drawn core.
     - Minor
     - Added.
     - ``.ci/run`` prints its wall and CPU time, and each bench's time beside its budget (README, section CI).
   * - S1
     - A DC tester that leaves the inputs open doubles the node resistance seen by the DAC.
     - Hides a levels failure in production
     - The DAC is sized for open inputs, and a project row runs with 50 ohm sources attached.
     - levels and levels_inputs_terminated rows.

Work orders
-----------

One reviewer read the specification, the plan, the locked limits, the landed circuit and the work orders that
followed it, and hunted requirements that contradict each other or cannot be met or run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - N1
     - A base-collector limit of 0.3 V on the tails cannot hold at ss_cold, 3.135 V, 0 mA.
     - Blocks a row
     - Tails and sinks get a VCE floor of 0.35 V instead.
     - headroom_sinks row.
   * - N2
     - rlm at least 0.96 and a fixed drive cannot both hold over a 1.9 dB gain spread.
     - Blocks a row
     - The pam4 bench sets its own input for 750 mVpp, and a gain_1ghz row holds the reach.
     - pam4_swing and gain_1ghz rows.
   * - N3
     - A sequencer bench with no corner cannot run around a model that CI fits at a corner.
     - Blocks a row
     - seq_bench is a command bench with its blocks as cells, held at tt by its row, and fits the test path in
       the same run.
     - seq_bench row.
   * - N4
     - A psrr read at three frequencies misses the corners at 1.6 and 30 MHz.
     - Hides a failure
     - One ripple transient with nine tones, a DC sweep and AC from 1 GHz.
     - psrr row.
   * - N5
     - A compression fitted to a DC sweep includes the pair's electrothermal expansion and lifts the model's
       ratio by about 0.007.
     - Passes rlm_model falsely
     - The model's compression comes from an isothermal 1 GHz stepped sine, and the DC sweep sets only the gain.
     - model bench, rlm_model row.

Landed channel
--------------

The whole specification was built when this review ran. It repeated the CI run in a fresh clone, recomputed the
eyes and ratios of level mismatch from the pam4 waveforms, ran the fitted model on the transistors' own PRBS7
pattern, saved the core's nodes in a copy of the pam4 deck at tt, and took each bench's CPU time from the run
folders. The fixes are in the output-stack plan of the BVD core note.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - L1
     - PAM4 at 761 mVpp, 10 mA, tt: the OUTN cascode +0.27 V base-collector at its peak, the main devices
       +0.14 V, the top step 11% short, ratio of level mismatch 0.840 to 0.900.
     - Blocks linearity
     - The short top step came from the 2 pF on EMID, not from OUTN (halving OUTN's load cleared its cascode and
       left 0.842). EMID now has 0.3 pF to ground. OUTN's back-termination is 15 ohm, which keeps its cascode
       reverse biased at the peak.
     - pam4 bench, rows pam4_rlm, pam4_vbc and pam4_vbc_dark. Ratio 0.908 to 0.957 in the CI run named in the
       README, pam4_rlm still pending.
   * - L2
     - The fitted model on the same pattern: 0.967 against 0.847 at tt. rlm_model passed on a figure the
       transistors do not reach.
     - Passes rlm_model falsely
     - The model adds compression on edges, fitted to a short transistor PAM4 run at 28 GBd in each run.
     - model bench, row rlm_agreement. rlm_model pending (see the model note).
   * - L3
     - Supply rejection 17.1 dB at 1 GHz (ss_cold) and 24.6 dB at 20 MHz (ff_hot).
     - Blocks psrr
     - No capacitor from the output stage to VCC_FE, a zero on the bleed law, 100 pF on the VGA's TOP node, the
       tail mirror's gate filtered. The psrr bench reads 700 MHz to 1 GHz in AC.
     - psrr row. 32.3 dB worst (ff_hot, 50 MHz) in the CI run named in the README.
   * - L4
     - VGA pair 1.733 V VCE held overdriven (ff_cold).
     - Reliability
     - No fix in this plan (see Design failures and the pending list).
     - vce_channel row, pending.
   * - L5
     - CI 2071 s and 242 CPU-minutes on 8 cores.
     - Blocks landing on a 2-core machine
     - Levels from one operating point, the VDD_DIG 0 V row on a short bench, CPU time printed per bench.
     - CI's own print: 823 s and 88.4 CPU-minutes in the CI run named in the README.
   * - L6
     - Device mismatch: the bleed law fails; VCC_FE rejection far below 30 dB and output-stage VCE above 1.6 V in
       many samples.
     - Blocks psrr, vce
     - None; the datasheet says so.
     - Not covered: those rows run without mismatch.

Output-stack plan
-----------------

One reviewer had the specification and the first version of the output-stack plan (no capacitor on EMID, VA
25 mV lower, R_A 36 ohm, OUTN at 15 ohm, the three supply measures) and a scratch copy with the plan applied. It
ran 19 bench invocations with ``signoff sim`` and reported the findings below, and the plan was changed before it
was built. Rows S4 and S5 come from the plan's own check runs, which found the same two failures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - Start from zero current at tt: the tail reaches 0.081 of its forced-start current by the 3 us read,
       because the tail mirror's gate filter (237 kohm, 10 pF) settles in 11 us.
     - Blocks startup
     - 1 pF instead of 10 pF, a pole near 0.7 MHz.
     - startup row at every corner.
   * - S2
     - vce at ff_cold, 10 mA: the OUTP main device 1.601 V at the square-to-PAM4 step.
     - Blocks vce
     - VA back at 0.40 V below VCC_OUT, and 0.3 pF from EMID to ground slows the emitters' dip.
     - vce row, 1.595 V worst (ss_cold) in the CI run named in the README, with the bursts of S10.
   * - S3
     - vce at ss_cold, 10 mA: the OUTP cascode 1.607 V on the release from a settled hold. No VA passes both S2
       and S3.
     - Blocks vce
     - As S2: the capacitor lowers the main device's release, so VA returns to the balance of the landed channel.
     - vce row, both releases.
   * - S4
     - vce, vce_channel and stripe current gave no value at ss_hot, 5 mA, and at ss_cold, 0 mA: timestep too
       small on the bias start-up device during the transient.
     - Blocks rows in CI
     - The vce bench's transients take steps of 1 ps at most.
     - vce bench at every corner and photocurrent.
   * - S5
     - headroom_signal at rest, 0 mA: the OUTP cascode +0.016 to +0.024 V with R_A at 36 ohm.
     - Blocks headroom_signal
     - R_A back at 47 ohm (see Design failures).
     - headroom row, -0.028 V worst.
   * - S6
     - PAM4 at ff_cold with 3.135 V: 0.166 V base-collector, above the plan's 0.15 V.
     - Blocks a new row
     - With R_A at 47 ohm the main devices take more forward bias at the peak. The allowance was set from the
       runs at every corner: 0.25 V with 10 mA, 0.30 V with 0 mA.
     - rows pam4_vbc and pam4_vbc_dark.
   * - S7
     - Ratio of level mismatch 0.937 to 0.968 over the plan's table, below 0.96 at tt and the fast corners.
     - Blocks pam4_rlm
     - None found. The analysis and the attempts are in the BVD core note and the pending list.
     - pam4_rlm, pending.
   * - S8
     - vce_channel worse than landed: 1.854 V at ff_cold, 1.660 V at ss_hot.
     - Reliability
     - Not isolated beyond the emitters' capacitor. A damping resistor across the VGA's peaking inductors did
       not move it (1.715 V at ss_cold).
     - vce_channel, pending.
   * - S9
     - Rejection 32.05 dB at 50 MHz (ff_hot), short of the 34 dB aim, in a band the budget had no column for.
     - Degrades a margin
     - The budget names the band. The law's zero and TOP's capacitor were kept as they are.
     - psrr row, met.
   * - S10
     - 2 UI burst from a settled hold: Q5 1.614 V (ff_hot). Review of the fix: vce stalled (ff_cold, 0 mA).
     - Blocks vce
     - CASBN 30 mV, VA 12 mV lower; gmin 100 pS.
     - vce row, 1.595 V worst.

The reviewer found sound: the bandwidth (19.7 GHz at ss_hot extracted), the stripe current, the sinks' headroom,
start-up from supply ramps, the rejection with VCC_OUT at 3.135 V at ff_hot (33.8 dB), and the agreement of the
AC points at 700 MHz with a 600 MHz transient tone (42.2 against 43.2 dB). It did not check the model rows, levels
under mismatch, power, swing, testmode, crossed corners or the intermediate states of power-up, and it left open
whether a 15 ohm back-termination on the pad-only OUTN side reads on the specification's 30 ohm back-termination
on the output. The plan reads it as applying to OUTP, the output that drives the EAM.

Crossed corners
---------------

Each block's shortest bench was run once at the crossings that the specification's ranges allow, with
``make crossed`` (``sweeps/crossed.toml``, outside CI), on the output stack with OUTN's lowered cascode base (commit
527ee2e), in 4 minutes on 8 cores. The locked corners are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Crossing
     - headroom vbc, sink VCE (V)
     - ac bw (GHz)
     - ac gain at 1 GHz (dB)
     - vce output stage, channel (V)
     - levels (%)
     - startup
   * - ss, 0 C, high supplies
     - -0.034, 0.371
     - 20.5
     - 2.99
     - 1.598, 1.731
     - 0.74
     - no convergence
   * - ss, 85 C, high supplies
     - -0.048, 0.363
     - 20.2
     - 2.64
     - 1.557, 1.652
     - 0.81
     - 0.9964
   * - ff, 85 C, low supplies
     - -0.025, 0.456
     - 44.7
     - 2.28
     - **1.620**, 1.700
     - 0.78
     - 1.0000
   * - ff, 0 C, low supplies
     - -0.016, 0.398
     - 44.7
     - 2.46
     - 1.591, 1.739
     - 0.72
     - 1.0000
   * - ss, 0 C, bcs passives
     - -0.009, 0.364
     - 42.4
     - -0.21
     - **1.623**, 1.687
     - 0.76
     - 1.0000
   * - ss, 85 C, bcs passives
     - -0.023, 0.355
     - 42.4
     - -0.46
     - **1.635**, 1.635
     - 0.83
     - 1.0000
   * - ff, 0 C, wcs passives
     - -0.036, 0.378
     - 43.7
     - 5.46
     - 1.586, 1.788
     - 0.71
     - 0.9806
   * - ff, 85 C, wcs passives
     - -0.031, 0.419
     - 43.5
     - 5.17
     - 1.547, 1.733
     - 0.77
     - no convergence

The headroom runs use VCC_OUT 3.135 V and the vce runs VCC_OUT 3.465 V with 10 mA, as the rows do. The levels runs
leave mismatch out. Two cases fail, and each stands in ``signoff/pending``:

* The output stage reaches 1.620 to 1.635 V at three crossings (``crossed_vce``): fast HBTs with low supplies at
  85 C, and slow HBTs with bcs passives at both temperatures. The held states stay at or below 1.596 V, so most of
  each figure is the release. The crossings were not analysed further.
* The start-up bench stops with "timestep too small" in a supply ramp with slow HBTs and high supplies at 0 C, and
  with fast HBTs and wcs passives at 85 C (``crossed_startup``).

The vce_channel figures exceed 1.6 V at every crossing, as at the locked corners (VGA pair, open).
