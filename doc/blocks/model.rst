Channel model
=============

``model/eam_driver.va`` is a behavioural model of the whole channel in Verilog-A, compiled by OpenVAF and run in
ngspice. It carries the long records that the transistors cannot run in CI (the PRBS13Q pattern) and lets the
sequencer's self-checking bench run around the channel in microseconds. The model has no parameter of its own
that is typed in. The model bench fits every parameter to transistor runs of the channel, with the extracted
output core, at the corner of that run, and the fitted card lives only in that run folder.

The model uses only continuous-time operators (``ddt`` and algebra). OpenVAF compiles ``cross``, ``timer``,
``transition``, ``idtmod`` and ``absdelay`` but runs them wrongly, so the logic inputs are read through smooth
``tanh`` thresholds and the bulk delay of the channel is left out.

Equations
---------

The signal runs through these stages in order.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Stage
     - Equation
   * - Input termination
     - Each pin has ``r_term`` to VCC_FE, ``c_in`` to GND and the buffer's base current ``i_base``.
   * - Gain against VGAIN
     - x = gain · law(c) · (V(INP) − V(INN)), with c = VGAIN / ``vgain_full`` − 1 and
       law = 1 + c (``law1`` + c (``law2`` + c ``law3``)).
   * - Self-heating step
     - (k + s τ) / (1 + s τ), with k = ``thermal_ratio`` and τ = ``thermal_tau``. The gain at DC is k times the
       isothermal gain.
   * - Poles and zero
     - 1 / (1 + s ``tau_real``), then (1 + s ``tau_zero``) / (s²/ω1² + s/(ω1 ``q1``) + 1), then
       1 / (s²/ω2² + s/(ω2 ``q2``) + 1), with ω = 2π ``f1``, 2π ``f2``. The output is u.
   * - Compression
     - y = L(u) + ``even`` · L(u)² / S, with the limiter L(u) = u / (1 + \|u/S\|^n)^(1/n), S = ``saturation`` and
       n = ``sharpness``.
   * - Compression on edges
     - y is raised by a_f (q − q_f) + a_s (q − q_s) + b_f (r − r_f) + b_s (r − r_s), with q = L²/S, r = L³/S², and
       q_f, r_f and q_s, r_s those signals through 1 / (1 + s τ) with τ = ``edge_tau_fast`` and ``edge_tau_slow``.
       a_f, a_s, b_f and b_s are ``square_fast``, ``square_slow``, ``cube_fast`` and ``cube_slow``.
   * - Output level
     - A source of ``v_rest`` + y + ``shift_linear`` · i + ``shift_square`` · i² behind ``r_backterm`` drives the
       collector node, which has ``c_collector`` to GND and ``r_damping`` to OUTP. OUTP has ``c_pad``. i is the
       current from OUTP into the collector node, low-passed with ``shift_tau`` (1 ns), so that the photocurrent
       lifts the output by the transistors' DC amount while the network keeps its own impedance at speed.
   * - Test DAC
     - With TEN high, each code sinks ``dac_pK`` from INP and ``dac_nK`` from INN.
   * - Tap and follower
     - With TEN high, TEST is driven from ``tap_offset`` + ``tap_gain`` · V(OUTP) through ``r_follower``. With TEN
       low it floats, and the load pulls it to GND.

Each edge term is a square or a cube of the output less its own lagged copy, so it is zero for a held level and for
a small signal about rest. The DC transfer, the test path and the small-signal response are therefore set by the
other stages alone, and the edge terms act only while a large step settles. They carry what the transistors do at
28 GBd and the 1 GHz sine does not show: on the landed output stack at tt a step into the top level arrived short
and a step into the bottom level overshot, while the held levels agreed with the limiter within 3 mV.

The model's pins are INP, INN, OUTP, TEST, VGAIN, TEN, D0, D1, VCC_FE and GND, in that order. VCC_OUT, EAM_BIAS,
VPEAK and VSHIFT are not pins, because their effects are fitted at the corner's supplies and at VPEAK = VSHIFT =
1.25 V. OUTP drives the same bond wire and EAM load as the transistor benches (``benches/load.spice``).

Fit
---

The model bench (bench ``model``, ``python3 -m measure.model_bench``) runs one ngspice deck on the transistors
(``benches/model_transistors.spice``, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``), fits, compiles the
model, and then runs the transistors and the model on a short PAM4 pattern (``benches/model_pattern.spice``)
to fit the edge terms. The transistor runs are in ``measure/model_transistors.py``, the fits in
``measure/model_fit.py`` (each fit a function of ``measure/fitting.py``), and the model runs in
``measure/model_runs.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Transistor run
     - Fitted
     - How
   * - OUTP against photocurrent, 0, 5 and 10 mA
     - ``v_rest``, ``shift_linear``, ``shift_square``
     - quadratic through the three points
   * - DC sweeps of VGAIN at −2 and +2 mV EMF, 10 mA
     - ``law1`` to ``law3``, and the DC gain
     - cubic through the five gains
   * - AC from 1 to 100 GHz with the input driven, then with 1 A injected into OUTP
     - ``r_term``, ``c_in``, the output network, then the poles and zero
     - least squares on the complex response (below)
   * - Step of 20 mV EMF, 40 ns
     - ``thermal_tau``
     - a + b e^(−t/τ) after the first nanosecond
   * - 1 GHz sine stepped over seven amplitudes of 2 ns (0.1 to 1.5 Vpp at OUTP)
     - ``saturation``, ``sharpness``, ``even``
     - fundamental against the smallest step, and the second harmonic
   * - Operating points of codes 0 to 3 with the inputs open, 0 mA, and ±5 µA into TEST
     - DAC currents, ``tap_gain``, ``tap_offset``, ``r_follower``
     - see below
   * - Short PAM4 pattern at 28 GBd, 750 mVpp, 10 mA, 44 symbols in 0.5 ps steps
     - ``edge_tau_fast``, ``edge_tau_slow``, ``square_fast``, ``square_slow``, ``cube_fast``, ``cube_slow``
     - least squares on samples and level means (below)

The output network is fitted first, to the source impedance at OUTP (the injected voltage over the current that
does not flow into the bond wire). The poles are then fitted to the transistors' OUTP over the model's own input
divider and network, loaded by the measured bond wire and EAM, so that they take up what the network fit missed.
The fit weighs 5 to 50 GHz three times and 0.6 to 1.4 times the transistors' bandwidth ten times, and fits a bulk
delay that the model leaves out. ``thermal_ratio`` is the DC gain from the EMF over the model's isothermal gain
from the EMF. ``tau_real`` settles at its floor of 0.1 ps at every corner, so the response is set by the two
complex pairs and the zero.

The compression is taken isothermally from the stepped sine, not from the DC sweep, because the pair's
temperature difference at full steering would expand the DC transfer. The limiter's input is the linear output
amplitude that the fitted poles give at 1 GHz.

The model has no common-mode path, while the DAC only sinks and drops the input common mode by 75 mV. The fit
therefore sets each code's differential DAC current so that the model's DC transfer gives the transistors' OUTP in
that code, and keeps the common-mode current as measured. The equivalent input differs from the measured pins by 0.1
to 3.2 mV. The tap and follower are fitted to TEST unloaded by 100 kΩ, because the model's follower drives the same
load.

Short pattern and edge fit
--------------------------

The short pattern is a de Bruijn cycle of the four levels (16 symbols, every transition once) played twice, led by
its own last 8 symbols and followed by its first 4. The 32 symbols that are read hold every one of the 16
transitions exactly twice, the transition into the first one included. The drive is found by count. The model
without its edge terms is searched to 750 mVpp within 1% on those symbols (at most four runs), the transistors run
at that drive, and if their outer levels are more than 3% from 750 mVpp they run once more at the drive scaled to
750 mVpp. A third miss fails the bench.

The fit reads the transistors' waveform at five phases, from 0.3 UI before to 0.3 UI after their own sampling
phase, and the model's at the same instants less the bulk delay of the pole fit. It also reads the mean of each
level at each phase, weighed three times, because the ratio of level mismatch depends on those means. The four
edge coefficients move the model's output linearly, so the bench runs the model once with all of them at zero and
once with each at one, and solves the least squares exactly. It does this with ``edge_tau_fast`` at 8, 11, 16 and
22 ps, ``edge_tau_slow`` at twice that, and keeps the time constants with the smallest residual. The bench prints
the rms miss of the fitted model on the samples as ``edge_error_mv``.

Agreement and figures
---------------------

The bench prints the bandwidth of the transistors and of the model, both against their own gain at 1 MHz and
from the same 40-point-a-decade grid, and ``bw_error_pct``.

It then reads the short pattern on the transistors and on the fitted model at the same drive with
``measure.pam4.analyse``, each waveform at its own sampling phase, and prints ``transistor_swing_vpp``,
``transistor_rlm``, ``transistor_eye_mv``, ``model_short_rlm``, ``model_short_eye_mv`` and ``rlm_agreement``, the
model's ratio of level mismatch less the transistors'. The fit reads the same 32 symbols, so ``rlm_agreement``
shows how closely the fitted form follows the transistors rather than how it does on a pattern that it has not
seen. On these 32 symbols the ratio of level mismatch moves by more than 0.1 across the open eye (at tt from 0.86
at the widest eye to 0.96 a third of a UI later, where the eye is 20 mV smaller), so each waveform's own choice of
phase matters, and a model whose eyes differ by a few millivolts can pick another phase. The fit reads five phases
across the eye for that reason.

Last, the bench drives the model with PRBS13Q at 28 GBd from two 50 Ω sources with 20 ps edges
(``measure.pam4.prbs13q_symbols``, IEEE Std 802.3 clause 120.5.11.2.1) at 10 mA, searches the drive by count from
the transistors' drive (at most four runs) until the outer levels are within 1% of 750 mVpp, and prints
``model_swing_vpp``, ``eye_mv`` and ``rlm``. Every one of those three figures is from the model.

The table is from the model bench in the CI run named in the README, on the output stack with OUTN's lowered cascode
base. Bandwidths are
on the transistors with the extracted core, and on the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors' bandwidth (GHz)
     - bw_error_pct
     - Transistors' rlm, short pattern
     - rlm_agreement
     - Model rlm, PRBS13Q
     - Model eye_mv, PRBS13Q
     - edge_error_mv
   * - tt
     - 42.93
     - 0.07
     - 0.928
     - +0.018
     - 0.937
     - 187.3
     - 4.98
   * - ss_cold
     - 20.75
     - 0.66
     - 0.957
     - −0.004
     - 0.953
     - 202.4
     - 3.13
   * - ss_hot
     - 20.70
     - 0.71
     - 0.952
     - −0.005
     - 0.946
     - 199.2
     - 2.52
   * - ff_cold
     - 44.53
     - 0.13
     - 0.942
     - +0.013
     - 0.944
     - 175.8
     - 7.05
   * - ff_hot
     - 44.43
     - 0.12
     - 0.923
     - +0.012
     - 0.932
     - 174.2
     - 6.65

At tt the transistors' response sags to −2.6 dB near 30 GHz and climbs again before it falls, so its first fall
through −3 dB is at 42.9 GHz. An earlier circuit sagged to −2.99 dB and read 29.8 GHz, and a first fit that missed
that sag by 0.01 dB read 41.7 GHz, so the fit weighs the band edge ten times, and it fails the bench if it misses
the transistors anywhere by more than 1 dB (see Design failures, Model bandwidth on a -2.99 dB dip, and Model
bandwidth on a sag at -3 dB).

On the landed output stack, before the re-plan, the cards fitted by the model bench of commit 9d90cc7 were run by
hand on the pam4 bench's PRBS7 (127 symbols after 16 of lead-in) and compared with the transistors on the same
symbols at the same drive (a scratch command bench, not kept). The model's ratio of level mismatch was within 0.004
of the transistors' at tt, ss_hot and ff_hot (0.845 against 0.846 at tt), and its eyes within 1 to 4 mV. That check
was not repeated on the re-planned stack.

The model's ratio of level mismatch on PRBS13Q is 0.932 to 0.953 over the corners, below the specification's 0.95
at four of them, and it follows the transistors, which give 0.908 to 0.957 on PRBS7 (row pam4_rlm) and 0.923 to
0.957 on the short pattern. Rows pam4_rlm and rlm_model both stand in ``signoff/pending``. An earlier model with the
limiter alone gave 0.95 to 0.97 on the landed stack, where the transistors gave 0.84 to 0.90, and passed rlm_model
on a figure that the transistors did not reach (see Design failures, Model level mismatch from a limiter fitted at
1 GHz).

The smallest PRBS13Q eye of the model is judged by the project row eye_model (at least 150 mV, 174.2 mV at ff_hot
to 202.4 mV at ss_cold). On the short pattern the model's smallest eye is within 1 mV of the transistors' at
ss_cold, ss_hot and ff_hot, 7 mV above at ff_cold and 10 mV (4.6%) at tt (``model_short_eye_mv`` against
``transistor_eye_mv`` in the same CI run), so the row stands on a model that is slightly optimistic at tt. It is smaller than the transistors' eye on the pam4 bench's PRBS7, because PRBS13Q holds
longer runs and rarer neighbours. The planted circuit fault ``tests/faults/narrow_tail_resistor.patch`` draws one
of the four BVD tail emitter resistors at a tenth of its width. On the landed stack it took the model's eye to
136 mV at ff_hot, but on the re-planned stack only to 153 to 157 mV at the fast corners, so eye_model no longer
caught it, and in the CI run named in the README it gives 146 mV at ff_cold and 152 mV at ff_hot. The faulty side
compresses on edges in a way that the model's edge terms cannot follow, and in the same run its rlm_agreement was
−0.033 at ss_cold and −0.028 at ss_hot, so the fault fails rlm_agreement, the row that its entry names.

Limits of the model
-------------------

- Supply rejection is not modelled: VCC_FE only sets the termination's top.
- The poles are fitted at full VGAIN. Gain below full follows the DC law with the same poles.
- The compression and the edge terms are fitted at full VGAIN, 10 mA and the corner's supplies, and the edge terms
  at 750 mVpp only. At other swings they scale with the square and the cube of the output, which has not been
  compared with the transistors.
- The edge terms are fitted to 32 symbols. Their cross-check on PRBS7 is a hand run, not part of CI.
- The sequencer bench (``measure/sequencer_bench.py``) fits the model without the short pattern, so its card has
  no edge terms. It reads only settled test levels, where those terms are zero.
- The test path is fitted with the inputs open and 0 mA, as production test runs it.
- The bulk delay of the channel (under 1 ps after the fit) is left out.
