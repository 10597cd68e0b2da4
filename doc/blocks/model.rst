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

The model's pins are INP, INN, OUTP, TEST, VGAIN, TEN, D0, D1, VCC_FE and GND, in that order. VCC_OUT, EAM_BIAS,
VPEAK and VSHIFT are not pins, because their effects are fitted at the corner's supplies and at VPEAK = VSHIFT =
1.25 V. OUTP drives the same bond wire and EAM load as the transistor benches (``benches/load.spice``).

Fit
---

The model bench (``measure/model_bench.py``, bench ``model``) runs one ngspice deck on the transistors
(``benches/model_transistors.spice``, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``), fits, compiles the
model and runs it. Each fit is a function of ``measure/fitting.py``.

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

Agreement and figures
---------------------

The bench prints the bandwidth of the transistors and of the model, both against their own gain at 1 MHz and
from the same 40-point-a-decade grid, and ``bw_error_pct``. It then drives the model with PRBS13Q at 28 GBd from
two 50 Ω sources with 20 ps edges (``measure.pam4.prbs13q_symbols``, IEEE Std 802.3 clause 120.5.11.2.1) at
10 mA, searches the drive by count (at most four runs) until the outer levels are within 1% of 750 mVpp, and prints
``model_swing_vpp``, ``model_eye_mv`` and ``rlm``. Every one of those figures is from the model.

The table is from the model bench in the CI run named in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors' bandwidth, extracted core (GHz)
     - Model's bandwidth (GHz)
     - bw_error_pct
     - Model rlm
     - Pole fit error (dB)
   * - tt
     - 42.29
     - 42.37
     - 0.19
     - 0.969
     - 0.44
   * - ss_cold
     - 20.19
     - 20.21
     - 0.11
     - 0.966
     - 0.27
   * - ss_hot
     - 20.01
     - 20.04
     - 0.15
     - 0.956
     - 0.20
   * - ff_cold
     - 43.92
     - 43.96
     - 0.09
     - 0.972
     - 0.60
   * - ff_hot
     - 43.83
     - 43.86
     - 0.08
     - 0.968
     - 0.46

At tt the transistors' response sags to −2.74 dB near 30 GHz and climbs again before it falls, so its first fall
through −3 dB is at 42.3 GHz. An earlier circuit sagged to −2.99 dB and read 29.8 GHz, and a first fit that missed
that sag by 0.01 dB read 41.7 GHz, so the fit weighs the band edge ten times, and it fails the bench if it misses
the transistors anywhere by more than 1 dB (see Design failures, Model bandwidth on a -2.99 dB dip).

The model's ratio of level mismatch is 0.956 at ss_hot, its worst corner, against the specification's 0.95. It is
set by the fitted compression and the slow corner's overshoot into the limiter. The transistors' own PAM4 run
gives 0.840 to 0.900 (row pam4_rlm, open), well below the model, because the transistors also compress the top
level within a symbol, which a static limiter after a linear filter cannot do. The model's ratio is therefore an
optimistic estimate of the channel's.

The planted circuit fault ``tests/faults/narrow_tail_resistor.patch`` draws one of the four BVD tail emitter
resistors at a tenth of its width. In the faults check of the same CI run the model fitted to that circuit gives
0.743 to 0.785 at the five corners, and the rlm_model row fails.

Limits of the model
-------------------

- Supply rejection is not modelled: VCC_FE only sets the termination's top.
- The poles are fitted at full VGAIN. Gain below full follows the DC law with the same poles.
- The compression is fitted at full VGAIN, 10 mA and the corner's supplies.
- The test path is fitted with the inputs open and 0 mA, as production test runs it.
- The bulk delay of the channel (under 1 ps after the fit) is left out.
