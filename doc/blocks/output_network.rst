Output network
==============

Design
------

The output network holds everything around the BVD core that is not drawn with it. The OUTP collector node has the
30 ohm rppd back-termination to VCC_OUT, and each collector node has a 12 ohm rppd series resistor to its pad. OUTN
drives nothing but its pad, so its back-termination is 15 ohm. Its rest and peak currents equal OUTP's, so the
pair's transfer stays symmetric, and its collector rests 0.35 V higher, which keeps the OUTN cascode's
base-collector junction reverse biased at the PAM4 peak. In held overdrive a cut-off OUTN sits at VCC_OUT, below a
cut-off OUTP with photocurrent. The series resistor damps the
second-order section formed by the collector node, the bond wire and the EAM, and it carries only the photocurrent,
so it lifts the EAM anode but not the collector. Each pad has a 40 fF estimate until a pad cell is chosen.

The cascode bases are loaded by R_A = 47 ohm in parallel with C_A = 216 fF from node VA. C_A is set on the release
of a held overdrive, when a cascode that was saturated would otherwise kick its base above VA. A 4.3 kohm rppd from
CASBN to ground draws about 0.6 mA through OUTN's R_A, so OUTN's cascode base sits 30 mV below OUTP's in every
state. A cut-off OUTN collector stays at VCC_OUT, while a cut-off OUTP collector rises with the photocurrent, so
the OUTN cascode has room to spare in held overdrive, and the lower base passes it to the OUTN main device. VA is a
27.5 ohm rppd drop from VCC_OUT carrying the 14 mA auxiliary current and that offset current (0.41 V), decoupled by
3.75 pF, so VA follows VCC_OUT one to one. The stack tracks VCC_OUT through the VGA common mode instead (see the BVD
core note). The auxiliary cascode
bases (AUXCB) sit below VCC_OUT by 362 ohm carrying a 2 mA sink, which keeps the beta spread of the auxiliary
cascodes' base current under 10 mV.

IB_OUT (100 uA) enters a diode-connected hv NMOS and is mirrored into 0.35 mA keep-alive sinks on the main middle
nodes, 0.1 mA on the auxiliary middle nodes and the 2 mA AUXCB sink. A cut-off side therefore keeps a defined VBE on
its cascode in held overdrive.

IB_TAIL (200 uA) enters a diode-connected hv NMOS with a 10 pF MIM, which shunts what the bias output's drain
capacitance injects above about 30 MHz. The mirror gate that copies it sees the diode through 200 kohm (rhigh) with
another 10 pF, a pole near 80 kHz, because the tail copies IB_TAIL about 230 times and the bias output's own VCC_FE
sensitivity would otherwise reach the collectors. It is scaled to 0.485 mA and turned around by an hv PMOS mirror from
VCC_OUT into an npn tail reference (1.15 mA, 87 ohm, the tail's density) with a beta helper. The reference has a
1 kohm collector resistor, so that it runs near the tails' VCE and heats like them. The helper's collector returns
to VCC_FE through 2 kohm, which keeps it under 1.3 V VCE at ff. The tail bases are fed from the helper through
5.2 kohm and 100 ohm and decoupled by 30 pF.

The BVD tail is split, two Nx=10 devices on each main emitter node with 8.7 ohm each (0.10 V), and each auxiliary
emitter has one Nx=6 device with 14.3 ohm. I_T x R_BT is 1.34 V, and the tail is 44.8 mA at tt, 40.6 mA at ss_cold and 50.3 mA
at ff_hot, with the rppd corner (13.6, 12.2 and 15.3 mA in the auxiliary tails). These are operating points of a
copy of the headroom bench's deck, with the extracted core, on the netlist of an earlier CI run, and the tails
have not changed since. EMID, the centre tap of the main degeneration, has 0.3 pF to ground, which slows the
emitters' common dip on the release of a held overdrive (see the BVD core note).

VCC_OUT and EAM_BIAS each have 7.5 pF of MIM decoupling. EAM_BIAS carries nothing but MIM, because it can reach 6 V.

Ports
-----

=========== ========= =============================================================
Port        Kind      Notes
=========== ========= =============================================================
COLP, COLN  internal  collector nodes from the core, 2.61 V at tt and VCC_OUT 3.3 V
MIDP, MIDN  internal  keep-alive sinks, 0.35 mA each
CASBP/CASBN internal  auxiliary loads from VA, 4.3 kohm to ground on CASBN
AUXMIDP/N   internal  auxiliary keep-alive sinks, 0.1 mA each
AUXCB       bias out  auxiliary cascode bias, 0.78 V below VCC_OUT
EP, EN      internal  main emitters, split BVD tail, 22.5 mA each at tt
EMID        internal  degeneration centre tap, 0.3 pF to ground
AUXEP/AUXEN internal  auxiliary tails, 7 mA each at tt
OUTP, OUTN  output    pads, OUTP to the EAM through the bond wire, OUTN pad only
EAM_BIAS    bias      EAM cathode, 4.0 to 6.0 V, MIM decoupling only
IB_TAIL     bias in   200 uA at tt, V_ref/R_rppd law
IB_OUT      bias in   100 uA
VCC_OUT     supply    3.3 V
VCC_FE      supply    2.5 V, beta-helper collector
GND         supply    substrate
=========== ========= =============================================================

Operating point and headroom
----------------------------

The nodes of the stack at every corner, and the headroom of the tails, are in the BVD core note, from the
headroom bench. The hv NMOS sinks need about 0.4 V and have more than 1 V at every corner.

What was simulated
------------------

The channel benches simulate this block as schematic with the extracted core. The tail admittance and the sink
headroom tables of the first channel's block testbench were dropped, because the block has changed since. Not
simulated: mismatch, and the current density of the rppd resistors against the layout rules.
