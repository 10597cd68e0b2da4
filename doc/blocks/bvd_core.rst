BVD core
========

The core is the breakdown-voltage doubler of the output stage. The main pair (Q5, Q6) steers the 46 mA BVD tail
between the two collector nodes through the cascodes (Q7, Q8). The auxiliary pair (Q9, Q10) is driven from the same
bases, in phase with the main pair, and its collector current, through the auxiliary loads of the output network,
moves the cascode bases with the output. The output swing is therefore shared between the main device and its
cascode instead of falling on the cascode alone. The auxiliary pair has its own cascodes (Q11, Q12), because the
cascode bases sit 1.8 V to 2.4 V above the auxiliary emitters.

OUTP sits on the Q6/Q8 side, so OUTP rises when VOP - VON rises. The main bases take the VGA outputs directly, with
no emitter follower in between.

Each main device is two Nx=8 transistors with their own 4.2 ohm rppd emitter resistors (1.4 mA per emitter at rest,
2.7 mA per emitter when one side carries the whole tail). The degeneration is 48 mV in the resistors plus 41 mV in
the devices' own emitter resistance, about 90 mV in all. Note that V_E (the main emitter terminals) sits at 0.90 V and
the tail node at 0.85 V, because the resistor carries only half of the degeneration. The cascodes match the main
devices. Each auxiliary device is one Nx=8 with 12.9 ohm (90 mV at 7 mA). The core holds only transistors and emitter
resistors, so that it can be drawn as it stands.

Ports
-----

=========== ========= ==============================================================
Port        Kind      Connection
=========== ========= ==============================================================
VOP, VON    input     VGA outputs, common mode 1.80 V, about 50 ohm source
COLP, COLN  output    collector nodes (OUTP side, OUTN side) to the back-terminations
MIDP, MIDN  internal  main collectors and cascode emitters, keep-alive sinks
CASBP/CASBN internal  cascode bases, auxiliary loads R_A parallel C_A to VA
AUXMIDP/N   internal  auxiliary middle nodes, 0.1 mA keep-alive sinks
AUXCB       bias      auxiliary cascode bases, 0.4 V below VA, decoupled
TAIL        internal  BVD tail sink, 46 mA at tt
AUXTAIL     internal  auxiliary tail sink, 14 mA at tt
GND         supply    substrate
=========== ========= ==============================================================

Operating point at tt
---------------------

Simulated with the output network, VCC_OUT 3.3 V, IB_TAIL 200 uA, VOP and VON at 1.80 V through 50 ohm, and the
bench EAM load (photocurrent 0 and 10 mA). Currents are per transistor.

====== ============= ========= ================= ==================
Device Role          IC (mA)   VCE, Iph 0 (V)    VCE, Iph 10 mA (V)
====== ============= ========= ================= ==================
Q5a/b  main, OUTN    11.5      0.91              0.91
Q6a/b  main, OUTP    11.5      0.91              0.92
Q7a/b  cascode, OUTN 11.6      0.79              0.79
Q8a/b  cascode, OUTP 11.6      0.79              1.08
Q9     aux, OUTN     7.0       0.75              0.75
Q10    aux, OUTP     7.0       0.75              0.75
Q11    aux cascode   7.1       1.03              1.03
Q12    aux cascode   7.1       1.03              1.03
====== ============= ========= ================= ==================

Nodes at tt: V_E 0.90 V, TAIL 0.85 V, MIDP 1.82 V, CASBP 2.71 V, COLP 2.60 V (Iph 0) and 2.90 V (Iph 10 mA),
AUXCB 2.55 V, AUXMIDP 1.68 V.

Performance with the bench load
-------------------------------

The bench drives VOP and VON from ideal sources through 50 ohm each and loads OUTP with the 0.25 nH bond wire
(Q = 50 at 14 GHz), 80 fF to EAM_BIAS (5 V) and the photocurrent. Gain is from VOP - VON to the EAM voltage.

==================================================== =========== =========== ===========
Figure                                               tt          ss_cold     ff_hot
==================================================== =========== =========== ===========
Gain, settled DC (transient step, VCC_OUT 3.3 V)     9.3 dB
Gain at 1 GHz (AC, VCC_OUT 3.3, 3.135, 3.465 V)      8.7 dB      8.3 dB      8.8 dB
Self-heating step, 0.4 ns to 300 ns after a step     +0.6 dB
-3 dB bandwidth, VOP/VON nodes to EAM voltage        53 GHz      53 GHz      53 GHz
Peaking of the bond-wire section (against 1 GHz)     2.3 dB      1.7 dB      3.0 dB
Input capacitance per side, 1 to 20 GHz              210-190 fF  224-200 fF  198-186 fF
-3 dB bandwidth from the source EMF, plain 50 ohm    14 GHz      12 GHz      16 GHz
Swing at 1 dB compression, 1 GHz, VCC_OUT 3.135 V    1.34 Vpp    1.31 Vpp    1.31 Vpp
==================================================== =========== =========== ===========

The ss_cold column uses ss MOS with wcs resistors, capacitors and HBTs at 0 C and IB_TAIL 180 uA, and the ff_hot
column uses ff with bcs at 85 C and IB_TAIL 220 uA. The 1 GHz
compression was taken from 4 ns transients stepped in amplitude with 10 mA photocurrent (fundamental of the EAM
voltage). A slow DC sweep of the transfer curve at tt gives 1.35 Vpp and a DC gain of 9.2 dB at VCC_OUT 3.135 V.

The input capacitance, about 200 fF per side, sets the pole at VOP and VON. With a plain 50 ohm source it
limits the bandwidth to 14 GHz, so the VGA peaking inductors must be sized for this load. About 60 fF of it is
Miller capacitance of the main devices, because in a BVD the main collector swings with the cascode base.

Note that the ngspice AC analysis gets the self-heating of npn13G2 wrong at low frequency. At 1 MHz it reports the
gain 0.6 dB below the 1 GHz gain, while a transient step shows the settled gain 0.6 dB above it. With self-heating
turned off both analyses agree. You should take the low-frequency reference from a transient, not from AC.

Peak VCE with held overdrive
----------------------------

VOP and VON were held at 1.80 +- 0.45 V, then swapped with 12 ps (20-80%) edges, held 40 ns, and swapped back, at
VCC_OUT 3.465 V with photocurrent 0, 5 and 10 mA. Operating points at the same states agree with the end of each
hold within 30 mV, so the middle nodes have settled. The values below include both edges.

======================== ======= ======= =======
Worst VCE (V)            tt      ss_cold ff_hot
======================== ======= ======= =======
Q5, Q6 (main)            1.55    1.59    1.53
Q7, Q8 (cascode)         1.51    1.56    1.42
Q9, Q10 (aux)            1.14    1.12    1.18
Q11, Q12 (aux cascode)   1.26    1.35    1.14
======================== ======= ======= =======

The main device peaks at the crossover of a release, when the tail node drops to about 0.8 V while its collector
still sits at VA less the keep-alive VBE. The cascode peaks on the OUTP side with 10 mA photocurrent, at the held
high level plus about 50 mV of overshoot. Every device stays below the 1.6 V limit, but the main devices exceed the
1.5 V design target by up to 90 mV at ss_cold.

On-device VCE at 1 dB compression
---------------------------------

At VCC_OUT 3.135 V, 10 mA photocurrent and the 1 dB point, the OUTP-side main device Q6 falls to 0.43 V (tt),
0.44 V (ss_cold) and 0.43 V (ff_hot), while its cascode Q8 keeps 0.72 V, 0.81 V and 0.63 V. At 1.2 Vpp Q6 has 0.46 V.
The 0.55 V target for the main device is not met. The cause is VA, which follows VCC_OUT one to one (see the output
network note, section Design), and so sits about 0.17 V lower at VCC_OUT 3.135 V than a half-slope VA would. The
OUTN-side cascode Q7 has no photocurrent lift and falls to 0.38 V to 0.48 V at the same point.

Current sinks
-------------

The core contains no current sink. The tail and keep-alive sinks and their headroom are in the output network note.

What was simulated
------------------

Every figure in this note comes from the schematic, in block testbenches that were run while the block was designed and are not kept in the repository. The netlist has changed since in places, and the figures of the channel benches in the README take precedence. Simulated: operating points, AC, the DC transfer curve, the 1 GHz compression, the held-overdrive transients and
a small-signal step, with the output network and the bench load, at tt, and at ss_cold and ff_hot for the VCE,
compression and AC figures. Not simulated: the VGA driving the core, mismatch, ss_hot and ff_cold, PAM4 patterns,
and the drawn layout.
