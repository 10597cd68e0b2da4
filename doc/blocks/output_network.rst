Output network
==============

Design
------

The output network holds everything around the BVD core that is not drawn with it. Each collector node has a 30 ohm
rppd back-termination to VCC_OUT and a 12 ohm rppd series resistor to its pad. The series resistor damps the
second-order section formed by the collector node, the bond wire and the EAM, and it carries only the photocurrent,
so it lifts the EAM anode but not the collector. Each pad has a 40 fF estimate until a pad cell is chosen.

The cascode bases are loaded by R_A = 34 ohm in parallel with C_A = 216 fF from node VA. With the 12.9 ohm
degeneration of the auxiliary pair, the cascode base follows about 0.35 of the output swing. C_A also absorbs the
stored charge of a cascode that was saturated during held overdrive, which would otherwise kick the cascode base
0.4 V above VA at release.

VA is made by a 28.9 ohm rppd from VCC_OUT and decoupled by 3.75 pF. The whole 14 mA of the auxiliary pair flows
through it, so VA follows VCC_OUT one to one (2.89 V at 3.3 V, 3.06 V at 3.465 V) and does not track V_E. A VA that
moves half as much as VCC_OUT would need either a supply above VCC_OUT for a follower or a shunt current of several
milliamperes that rises with VCC_OUT, and neither fits the 1 mA budget. The value was chosen so that the main device
and its cascode reach about the same peak VCE with held overdrive at VCC_OUT 3.465 V. The cost is the on-device
VCE at compression at VCC_OUT 3.135 V, which is given in the BVD core note. The auxiliary cascode bases (AUXCB) sit
0.4 V below VA through 3.2 kohm and a 0.1 mA sink.

IB_OUT (100 uA) enters a diode-connected hv NMOS and is mirrored into five sinks: 0.35 mA on each main middle node
(MIDP, MIDN), so that a cut-off side keeps a defined VBE on its cascode, 0.1 mA on each auxiliary middle node for the
same reason, and 0.1 mA for AUXCB. Without the auxiliary keep-alive the off auxiliary device reached 1.66 V during
release.

IB_TAIL (200 uA) enters a diode-connected hv NMOS, whose node carries a 10 pF MIM that shunts supply ripple injected
by the bias output above about 30 MHz. It is scaled to 0.5 mA and turned around by an hv PMOS mirror from
VCC_OUT into an npn reference with a beta helper. The helper collector is on VCC_FE, to keep its VCE below 1.6 V. The
tail bases are fed from the helper through 100 ohm and decoupled by 30 pF. The BVD tail is two Nx=10 devices with
10.8 ohm each (46 mA), and the auxiliary tail one Nx=9 with 19.9 ohm (14 mA), both at about 1.5 mA per emitter. The
tail ratio is set by rppd ratios, so it follows IB_TAIL, and I_T x R_BT stays at 1.38 V over the rppd corners
(40.5 mA at ss_cold, 51.2 mA at ff_hot). Only two tail devices are used to keep the tail capacitance low.

VCC_OUT and EAM_BIAS each have 7.5 pF of MIM decoupling. EAM_BIAS carries nothing but MIM, because it can reach 6 V.
Estimated wire loads are placed on the collector nodes (10 fF), the cascode bases (5 fF) and the tail (5 fF).

Ports
-----

=========== ========= =============================================================
Port        Kind      Notes
=========== ========= =============================================================
COLP, COLN  internal  collector nodes from the core, 2.60 V at tt without photocurrent
MIDP, MIDN  internal  keep-alive sinks, 0.35 mA each
CASBP/CASBN internal  auxiliary loads from VA
AUXMIDP/N   internal  auxiliary keep-alive sinks, 0.1 mA each
AUXCB       bias out  auxiliary cascode bias, 2.55 V at tt
TAIL        internal  BVD tail, 46 mA at tt
AUXTAIL     internal  auxiliary tail, 14 mA at tt
OUTP, OUTN  output    pads, OUTP to the EAM through the bond wire, OUTN pad only
EAM_BIAS    bias      EAM cathode, 4.0 to 6.0 V, MIM decoupling only
IB_TAIL     bias in   200 uA at tt, V_ref/R_rppd law, input near 1.05 V
IB_OUT      bias in   100 uA constant, input near 1.05 V
VCC_OUT     supply    3.3 V
VCC_FE      supply    2.5 V, beta-helper collector only
GND         supply    substrate
=========== ========= =============================================================

Operating point at tt
---------------------

========================================= ===============================
Quantity                                  Value
========================================= ===============================
VA, AUXCB                                 2.89 V, 2.48 V
COLP, Iph 0 and 10 mA                     2.60 V, 2.90 V
OUTP, Iph 0 and 10 mA                     2.60 V, 3.02 V
TAIL, AUXTAIL                             0.85 V, 0.84 V
Tail bias (tbias), helper base (tdiode)   1.19 V, 2.01 V
IB_TAIL and IB_OUT inputs                 1.05 V, 1.05 V
BVD tail, auxiliary tail                  46.0 mA, 14.0 mA
VCC_OUT current (photocurrent excluded)   62.0 mA (205 mW)
VCC_FE current                            0.18 mA
========================================= ===============================

The VCC_OUT current splits into 46.0 mA of BVD tail, 14.0 mA of auxiliary tail, 0.7 mA of main keep-alive, 0.3 mA
for the auxiliary keep-alive and AUXCB, and 0.5 mA of tail reference. It is about 1 mA above the 61 mA budget.

BVD tail admittance
-------------------

The tail sink was driven alone with an AC source at its operating voltage.

=========================== ======== ======== ========
At 1 GHz                    tt       ss_cold  ff_hot
=========================== ======== ======== ========
abs(g_o + jwC_T) (mA/V)     0.62     0.63     0.63
=========================== ======== ======== ========

The capacitive part is 92 fF (0.58 mA/V), mostly collector capacitance of the two tail devices. The real part,
0.22 mA/V, comes from collector-to-base coupling into the 30 pF base decoupling. The 0.6 mA/V budget is missed by
about 5%. At 1 kHz the AC analysis reports 2 to 3 mA/V, which is electrothermal. Treat that figure with care,
because ngspice AC handles npn13G2 self-heating poorly (see the BVD core note). At those frequencies the held VGA
common mode keeps VCC_FE ripple out of the tail.

Headroom of the current sinks
-----------------------------

The minimum was taken over operating points at VCC_OUT 3.135 V and 3.465 V, photocurrent 0 and 10 mA, inputs
balanced and held at 1.80 +- 0.45 V, and over a 1 GHz transient at 0.3 Vppd input (the 1 dB point) at
VCC_OUT 3.135 V.

=================================== ============== ========= =========
Sink                                Kind           ss_cold   ff_hot
=================================== ============== ========= =========
Keep-alive, MIDP and MIDN           hv NMOS, VDS   1.35 V    1.38 V
Keep-alive, AUXMIDP and AUXMIDN     hv NMOS, VDS   1.38 V    1.56 V
AUXCB sink                          hv NMOS, VDS   2.32 V    2.41 V
IB_TAIL turn-around                 hv NMOS, VDS   1.80 V    1.86 V
Tail reference source               hv PMOS, VSD   1.07 V    1.25 V
BVD tail                            npn, VCE       0.59 V    0.65 V
Auxiliary tail                      npn, VCE       0.54 V    0.61 V
=================================== ============== ========= =========

The BVD tail node itself stays at or above 0.82 V (ss_cold) and 0.90 V (ff_hot). The hv NMOS sinks need about
0.4 V, and the npn tails carry about 1.5 mA per emitter, where 0.5 V keeps them out of saturation. The IB_TAIL
input sits at 1.09 V (ss_cold) and 1.02 V (ff_hot), and the IB_OUT input at 1.11 V and 1.00 V.

What was simulated
------------------

Every figure in this note comes from the schematic, in block testbenches that were run while the block was designed and are not kept in the repository. The netlist has changed since in places, and the figures of the channel benches in the README take precedence. Simulated, with the BVD core and the bench EAM load: operating points at tt, ss_cold and ff_hot, the tail
admittance, the sink headroom and the held-overdrive transients. IB_TAIL was set to 180 uA at ss_cold and 220 uA at
ff_hot to follow the rppd corner. Not simulated: start-up from zero bias current, the bias block driving the
inputs, supply ripple on VCC_FE through the whole chain, mismatch, ss_hot and ff_cold, and the current density
limits of the rppd resistors, which were not checked against the layout rules.
