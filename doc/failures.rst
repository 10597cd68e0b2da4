Design failures
===============

Each note gives what failed, its cause and its fix. The figures are from the schematic, in `signoff sim` runs of the benches on the netlist of that time, at the typical corner unless a corner is named.

Test sequence counted twice as fast
-----------------------------------

The first test-mode run strobed every 400 ns instead of every 800 ns, and
each strobe lasted well under a nanosecond. The input bridge of the sequencer
had separate low and high thresholds, so every clock edge passed through an
unknown state, and Verilog counts both 0 to x and x to 1 as a rising edge. The
bridge thresholds are now both set at half of VDD_DIG.

Supply ramps started from the full supply
-----------------------------------------

A ramp source with a DC value starts the transient from an operating point at
that DC value, because ngspice uses the DC value for the initial operating
point. The start-up bench therefore gives its ramp sources no DC value, so the
run begins from 0 V.

Supply rejection of 25 dB
-------------------------

The first channel rejected VCC_FE ripple by only 25.7 dB, worst between 1 and 10 MHz. An AC run with an ideal
IB_TAIL source gave 31.7 dB, so the ripple reached the 46 mA output-stage tail through the bias output. The tail
cascode gate and the shared cascode gate were decoupled to ground, so above their 1.6 MHz filter the mirror
drain-source voltages moved with the supply. All of these gates are now decoupled to VCC_FE, and a 10 pF MIM on
the receiving IB_TAIL node shunts the current that the output drain-to-well capacitance injects above 30 MHz.
The channel now rejects the ripple by 35.5 dB or more at every corner.

Supply rejection read in AC
---------------------------

The supply-rejection bench read the whole band in AC and gave 35.7 dB at tt. ngspice's AC gets the self-heating
term wrong below about 1 GHz (see the next note), and the rejection has its corners there: the bias filter near
1.6 MHz, and the MIM pole and the self-heating step near 30 MHz. The bench now reads DC from a sweep of VCC_FE, 1 to
500 MHz from one transient with nine 4 mV tones on VCC_FE, read by a DFT, and only 1 GHz in AC. At tt it gives
46.0 dB at DC, 30.8 dB at 10 MHz and 26.7 dB at 20 MHz, where AC gave 49.2, 40.3 and 38.4 dB, so the channel misses
the 30 dB of the specification. Tones of half the amplitude, or half the time step, move no point by more than
0.11 dB.

ngspice AC and HBT self-heating
-------------------------------

The first AC bench put the 1 MHz gain 0.7 dB below the 1 GHz gain, while a transient step showed the
low-frequency gain 0.8 dB above it. A single npn13G2 with a resistive load gave 10.9 dB in AC at 1 kHz,
12.4 dB at 1 GHz, 14.1 dB from a DC sweep and 14.1 dB from a slow transient step, so ngspice's AC analysis
gets the sign of the self-heating term wrong. The AC bench therefore takes its 1 MHz gain from a DC sweep and
uses the AC data from 1 GHz up, where the thermal nodes no longer follow.

Eye of 119 mV at the typical corner
-----------------------------------

With 100 pH peaking inductors in the VGA loads the whole channel reached 16.5 GHz and a 119 mV eye. The
VGA output pole with the real output stage (about 200 fF a side) was the limit, because the front-end
testbench had used a lighter load. The inductors went to 300 pH, which gave a 215 mV eye.

Bandwidth lost to wire loads
----------------------------

Adding the estimated wire loads to every block (15 fF on each input, 10 fF on each VGA output and a few fF
elsewhere) took the typical bandwidth from 18.3 to 16.6 GHz. The VGA peaking inductors are now 400 pH, which
gives 19.2 GHz at tt with no peaking, and a dip of 1.2 dB at ff_cold.

Peak VCE of 1.61 V
------------------

With VA 3.13 V at VCC_OUT 3.465 V the main devices reached 1.61 V on the square-wave edges, while the cascodes
stayed at 1.47 V. VA was lowered by 70 mV (28.9 ohm instead of 23.9 ohm), which brings both to 1.54 V at tt.

Convergence in the start-up and levels benches
----------------------------------------------

Ramps stalled with "timestep too small" in the bias HBTs, at a different corner after each small change of the
circuit, always where the reference loop snaps on from zero current. Step limits, integration methods and
tolerances each moved the failure to another corner. The bias HBTs (and the beta helper of the tail mirror) now run
without self-heating, which the kit leaves to the designer. Each dissipates well under 0.1 mW, so the thermal node
only added a state that stalled the step control. With that, every start passes at every corner. The start-up
bench keeps 1 Gohm shunts on every node so that the zero-current operating point converges. A uic start stalls at
its first step, so the zero-current start holds the reference gates at the supply through .ic instead.

A few of the 200 mismatch operating points of the levels bench did not converge either. That bench raises the DC
iteration limits (itl1 500, itl2 200), uses stricter pivoting (pivtol 1e-15, pivrel 1e-2) and the same shunts.

Test-mode run stopped at the end of the sequence
------------------------------------------------

The test-mode transient stopped with "timestep too small" where TEN and both code bits fall together. The
bridge from the sequencer drove them with 100 ps edges. With 1 ns edges, which the slow test path allows, the
run completes.

Compression read between coarse steps
-------------------------------------

The swing bench stepped the 1 GHz tone by a factor of 1.38 a step and read the 1 dB point by interpolating the
compression linearly in log amplitude. The compression steepens with amplitude, so the interpolation put P1dB 2.8%
low at tt (1.254 against 1.289 Vpp) and 3.3% low at ss_hot (1.131 against 1.169 Vpp). At the same amplitude the old
and the new bench give the same compression within 0.01 dB, and the old steps with the new timing give 1.253 and
1.131 Vpp. The bench now steps by a factor of about 1.1 around the 1 dB point.

PAM4 swing set from the gain at 1 GHz
-------------------------------------

An input set from the gain at 1 GHz alone gave 0.64 to 0.77 Vpp instead of 0.75 Vpp across the corners: the PAM4
levels are read at the sampling instant, so they follow the main cursor rather than the settled gain, and they
compress. A correction by the peak of a lone symbol left the fast corners 5 to 7% short, because there the widest
eye, where the post reads the levels, lies 7 ps before the peak of the levels. A peak-distortion eye, fitted to
the PAM4 waveforms, falls within 1/64 UI of the post's phase at every corner. The bench therefore reads the lone
symbols at the phase of their widest peak-distortion eye, and the swing now lands between 0.737 Vpp (ss_hot) and
0.754 Vpp (ff_hot).
