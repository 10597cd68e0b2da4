BVD core
========

The core is the breakdown-voltage doubler of the output stage. The main pair (Q5, Q6) steers the BVD tail between
the two collector nodes through the cascodes (Q7, Q8). The auxiliary pair (Q9, Q10) is driven from the same bases,
in phase with the main pair, and its collector current moves the cascode bases with the output through the
auxiliary loads of the output network. The output swing is therefore shared between a main device and its cascode.
The auxiliary pair has its own cascodes (Q11, Q12). OUTP sits on the Q6/Q8 side, so OUTP rises when VOP - VON rises.
The main bases take the VGA outputs directly, with no emitter follower in between.

Each main device and each cascode is two Nx=9 transistors (18 stripes a side), so that a side that carries both
tails in held overdrive stays under 3 mA a stripe. The tails are split, one a side at the emitter nodes EN and EP,
and the two 2.65 ohm rppd degeneration resistors meet at EMID, which the output network decouples to VCC_FE with
2 pF. The resistors carry no current at rest. Each auxiliary device is one Nx=8 with 12.9 ohm to the auxiliary
centre tap.

In a BVD the middle node of each side follows its cascode base, so the main device's base-collector capacitance is
multiplied by the swing of the middle node. Q13 and Q14 (two Nx=9 each, emitter tied to base) put the same
junction from each main base to the other side's middle node, which moves the other way, and cancel most of it.

The core holds only transistors and resistors, so that it is drawn as it stands (see the BVD core layout note).
Every channel bench simulates its extracted layout.

Ports
-----

=========== ========= ==============================================================
Port        Kind      Connection
=========== ========= ==============================================================
VOP, VON    input     VGA outputs, common mode on the law below, 50 ohm and 400 pH
COLP, COLN  output    collector nodes (OUTP side, OUTN side) to the back-terminations
MIDP, MIDN  internal  main collectors and cascode emitters, keep-alive sinks
CASBP/CASBN internal  cascode bases, auxiliary loads R_A parallel C_A to VA
AUXMIDP/N   internal  auxiliary middle nodes, keep-alive sinks
AUXCB       bias      auxiliary cascode bases, decoupled
EP, EN      internal  main emitters, one split tail each
EMID        internal  degeneration centre tap, 2 pF to VCC_FE
AUXEP/AUXEN internal  auxiliary emitters, one tail each
GND         supply    substrate
=========== ========= ==============================================================

DC plan
-------

The stack is set by three sums. With VCC_OUT at its minimum the signal-path junctions must stay reverse biased at
rest, with VCC_OUT at its maximum the cut-off devices must stay under 1.6 V in held overdrive, and the tails must
keep 0.35 V in both. VA is a fixed 0.40 V below VCC_OUT (28 ohm carrying the 14 mA auxiliary current), and the main
bases follow the VGA output common mode, which the bleed of the VGA sets to

    V_CM = 1.42 V + 0.33 mV/K x T + 0.7 x (VCC_OUT - 3.135 V)

so that the emitters rise with VCC_OUT and the cut-off main device and cascode share the larger stack. The
temperature term makes up for the held VBE, which falls at the hot corners.

The slow cold corner sets the floor. At ss_cold with VCC_OUT at 3.135 V the main VBE is about 0.92 V, and the
sum from the tail ground to the collector node at rest is

    0.095 V (tail emitter) + 0.40 V (tail VCE) + 0.92 V (main VBE) + 0.10 V (main reverse margin)
    + 0.92 V (cascode VBE) + 0.03 V (cascode reverse margin) = 2.47 V

against a collector node of 2.46 V with no photocurrent (VCC_OUT less 30 ohm times the side current). The tail's
emitter drop therefore has to stay at about 0.1 V, and the plan has no room for a base-collector limit on the tails,
which hold a VCE floor instead.

Stack at rest
-------------

The tables list the nodes of the plan at rest, on the OUTP side, from the headroom bench (``signoff sim
signoff/eam_driver.toml headroom --at vcco=...``, extracted core, other blocks schematic) on the netlist of the CI
run named in the README. Each corner keeps its own VCC_FE (2.5, 2.375 and 2.625 V). The collector node is given with
0 and 10 mA of photocurrent, and every other node moves by less than 5 mV between the two.

VCC_OUT at 3.135 V:

======================= ====== ======= ====== ======= ======
Node (V)                tt     ss_cold ss_hot ff_cold ff_hot
======================= ====== ======= ====== ======= ======
Input pins              2.450  2.324   2.317  2.581   2.574
Follower outputs        1.554  1.411   1.470  1.667   1.720
VGA bases               1.361  1.382   1.373  1.332   1.306
VGA emitters            0.477  0.468   0.525  0.438   0.477
Node above the loads    1.717  1.718   1.722  1.714   1.717
VGA output CM           1.405  1.413   1.419  1.397   1.396
Main emitters           0.519  0.496   0.566  0.502   0.565
Tail emitters           0.098  0.095   0.094  0.102   0.101
Middle node             1.535  1.514   1.568  1.516   1.572
Cascode base            2.424  2.434   2.424  2.414   2.405
VA                      2.748  2.754   2.748  2.744   2.739
Collector, Iph 0        2.453  2.461   2.451  2.449   2.437
Collector, Iph 10 mA    2.753  2.788   2.782  2.720   2.710
AUXCB                   2.351  2.351   2.341  2.352   2.347
Auxiliary middle node   1.484  1.454   1.510  1.471   1.534
Auxiliary emitters      0.538  0.517   0.590  0.518   0.584
Largest vbc, signal     -0.029 -0.027  -0.028 -0.035  -0.031
Smallest VCE, sinks     0.421  0.401   0.409  0.374   0.414
======================= ====== ======= ====== ======= ======

VCC_OUT at 3.465 V:

======================= ====== ======= ====== ======= ======
Node (V)                tt     ss_cold ss_hot ff_cold ff_hot
======================= ====== ======= ====== ======= ======
VGA output CM           1.637  1.643   1.635  1.634   1.623
Node above the loads    1.950  1.948   1.938  1.951   1.945
Main emitters           0.750  0.725   0.781  0.738   0.792
Tail emitters           0.101  0.098   0.097  0.106   0.104
Middle node             1.842  1.822   1.879  1.819   1.877
Cascode base            2.732  2.743   2.736  2.719   2.712
VA                      3.066  3.073   3.068  3.059   3.056
Collector, Iph 0        2.761  2.771   2.764  2.754   2.744
Collector, Iph 10 mA    3.061  3.099   3.095  3.025   3.017
AUXCB                   2.670  2.669   2.660  2.670   2.667
Auxiliary middle node   1.801  1.771   1.829  1.788   1.852
Auxiliary emitters      0.770  0.746   0.805  0.754   0.812
Largest vbc, signal     -0.030 -0.028  -0.028 -0.036  -0.032
Smallest VCE, sinks     0.430  0.443   0.483  0.374   0.414
======================= ====== ======= ====== ======= ======

The front-end nodes do not depend on VCC_OUT and are given once. The largest base-collector voltage of the signal
path is on a cascode (Q8) at every corner, and the smallest sink VCE is on a level-shift trim tail or a BVD tail.

Peak VCE and stripe current
---------------------------

The vce bench holds the input across its whole range (1.2 Vppd at the source, in a DC sweep), then drives a
1.2 Vppd square wave and a 1.2 Vppd PAM4 pattern, with VCC_OUT at 3.465 V and 0, 5 and 10 mA of photocurrent. The
output stage peaks at 1.585 V (ss_cold, on the square wave's release) and the held states at 1.578 V. The
drawn core's stripe current is bounded from its tails and keep-alive sinks, because its parallel devices lose their
names in extraction, and the largest is 2.97 mA (ff_hot).

Without the 2 pF on EMID the transient peak is 1.626 V at ss_hot, because both emitters dip together while the pair
switches. The capacitor returns to VCC_FE and not to ground: the VGA output common mode follows VCC_FE above a few
megahertz, and a capacitor to ground turned that ripple into output current (15.8 dB of rejection at 1 GHz).

What was simulated
------------------

Every figure here comes from channel benches with the extracted core (the headroom and vce benches, and the ac,
swing and pam4 benches quoted in the README), on the netlist of the CI run named in the README. The core alone is
judged by the core_vce row of ``signoff/bvd_core.toml``. Not simulated: mismatch in the core, and the four-channel
version.
