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
and the two 2.65 ohm rppd degeneration resistors meet at EMID, which has 0.3 pF to ground in the output network.
The resistors carry no current at rest. Each auxiliary device is one Nx=8 with 12.9 ohm to the auxiliary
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
EMID        internal  degeneration centre tap, 0.3 pF to ground
AUXEP/AUXEN internal  auxiliary emitters, one tail each
GND         supply    substrate
=========== ========= ==============================================================

DC plan
-------

The stack is set by three sums. With VCC_OUT at its minimum the signal-path junctions must stay reverse biased at
rest, with VCC_OUT at its maximum the cut-off devices must stay under 1.6 V in held overdrive, and the tails must
keep 0.35 V in both. VA is a fixed 0.41 V below VCC_OUT (27.5 ohm carrying the 14 mA auxiliary current and the
0.6 mA OUTN offset below), and the main bases follow the VGA output common mode, which the bleed of the VGA sets to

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

The stack at the PAM4 peak
--------------------------

At a PAM4 outer level one side carries its rest current plus 12.5 mA, and its back-termination drops that from
VCC_OUT. The two stacked junctions of that side share what is left between the collector node and the emitter
node:

    V_BC,main + V_BC,cascode = V_E + V_BE,main + V_BE,cascode - V_collector

With 10 mA the photocurrent lifts COLP by 0.3 V, and at the top level OUTP's back-termination carries under 1 mA,
so a current fed into COLP could not help and would raise the cut-off cascode's held VCE by 30 ohm times that
current. With no photocurrent and VCC_OUT at 3.135 V at ss_cold, COLP falls from 2.46 V at rest to about 2.0 V at
the peak, where V_E near 0.53 V and two junctions held at 0 V need about 2.4 V. The cheaper measures have no room
there: the emitter level is set by the tail's 0.35 V floor at ss_cold, more emitter area costs bandwidth that the
extracted core does not have, and the excursion is the swing itself. About 0.4 V of combined forward bias is left,
shared by the OUTP main device and its cascode (0.21 and 0.20 V at ss_cold in the table below).

OUTN drives nothing but its pad, so its back-termination is 15 ohm. Its currents equal OUTP's, which keeps the
pair's transfer symmetric, and its collector rests 0.35 V higher, so that the OUTN cascode stays reverse biased at
its peak. In held overdrive a cut-off OUTN sits at VCC_OUT, below a cut-off OUTP with photocurrent, so its cascode
has room to spare. A 4.3 kohm from CASBN to ground therefore sets OUTN's cascode base, and with it a cut-off MIDN,
30 mV below OUTP's, which gives that room to the OUTN main device (see Peak VCE and stripe current).

The base-collector forward voltage that the plan allows at the PAM4 peak (largest of the main pair, the cascodes,
the auxiliary pair and its cascodes, in the pam4 bench at the corner's own supplies):

============================== ============ ==========================================
Photocurrent                   Allowed      Largest (corner)
============================== ============ ==========================================
10 mA (the PRBS7 run)          0.25 V       0.213 V (ss_cold), the OUTN main device
0 mA (a short PRBS7 run)       0.30 V       0.245 V (ff_cold), the OUTP cascode
============================== ============ ==========================================

The figures are from the pam4 bench in the CI run named in the README. The ratio of level mismatch at 0 mA is
within 0.006 of the 10 mA figure at every corner (0.913 to 0.953 against 0.908 to 0.957), so the forward bias that
the cascode takes at 0 mA does not compress the bottom step measurably. The rows pam4_vbc and pam4_vbc_dark hold the allowed values.

The ratio of level mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The landed channel's top step was 11% short (ratio 0.846 at tt). Copies of the pam4 deck that saved the core's
nodes traced it to the 2 pF that EMID then had to VCC_FE: at each transition into an outer level the emitters'
common mode rises by about 35 mV, because the emitters follow the higher base, and the capacitor draws that charge
out of both collectors at once. Halving OUTN's back-termination, which took the OUTN cascode from +0.27 V to
-0.21 V at its peak, left the ratio at 0.842. Without the capacitor the ratio is 0.941 at tt and the steps are
symmetric, and the 0.3 pF that the release needs costs 0.023 of it (0.918 at tt in the same copy).

What is left is a dynamic compression. The static transfer at the four PAM4 input levels gives 0.984 at tt, and a
quarter-amplitude PRBS7 run gives 0.986, the floor that linear ISI leaves in the level means. At full swing the
ratio did not move with the main devices' forward bias at the peak (0.14 V and 0.05 V gave 0.941 and 0.939), with
emitter area (Nx = 10, 0.947 on the schematic core against 0.947), or with the main degeneration (3.5 ohm, 0.948).
Without the neutralization devices it was 0.966 on the schematic core, but the bandwidth at ss_hot fell from 25.7 to
22.1 GHz there, which the extracted core (19.7 GHz with them) cannot give up. In the CI run named in the README the
slow corners reach 0.952 to 0.957 and tt and the fast corners 0.908 to 0.925, so pam4_rlm stays in
``signoff/pending``.

Stack at the peak, by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest base-collector voltage (V) of each device group during a PRBS7 PAM4 run at 750 mVpp, the lowest OUTP
collector node (V) and the ratio of level mismatch at the EAM, with VCC_OUT at both ends of its range at every
corner. The runs are ``signoff sim`` of a copy of the pam4 deck that prints each group's largest junction voltage
(the PRBS7 run at 10 mA, about 160 symbols, and the short run at 0 mA, about 70), extracted core, on the netlist of
commit 527ee2e. The OUTN cascode stays reverse biased everywhere, the OUTP cascode takes the forward bias with no
photocurrent, and the main devices take theirs with VCC_OUT at 3.135 V, the OUTN one about 30 mV more than before
its cascode base was lowered. At ff_cold with VCC_OUT at 3.135 V, a pairing that no locked corner runs, the OUTP
main device reaches 0.247 V with 10 mA against the 0.25 V allowed.

======= ======= ===== ====== ====== ========= ========= ========= ============= ======== =====
Corner  VCC_OUT Iph   Main N Main P Cascode N Cascode P Aux. pair Aux. cascodes COLP min RLM  
======= ======= ===== ====== ====== ========= ========= ========= ============= ======== =====
tt      3.135   0 mA  +0.195 +0.207 -0.241    +0.223    +0.074    +0.127        2.001    0.916
tt      3.135   10 mA +0.200 +0.201 -0.241    -0.075    +0.074    +0.128        2.301    0.911
tt      3.465   0 mA  +0.123 +0.133 -0.256    +0.223    -0.013    +0.140        2.308    0.928
tt      3.465   10 mA +0.128 +0.128 -0.256    -0.076    -0.013    +0.143        2.607    0.918
ss_cold 3.135   0 mA  +0.213 +0.212 -0.241    +0.204    +0.102    +0.115        2.049    0.953
ss_cold 3.135   10 mA +0.213 +0.207 -0.242    -0.123    +0.102    +0.115        2.376    0.957
ss_cold 3.465   0 mA  +0.137 +0.136 -0.256    +0.204    +0.014    +0.127        2.356    0.954
ss_cold 3.465   10 mA +0.137 +0.130 -0.256    -0.123    +0.014    +0.128        2.683    0.959
ss_hot  3.135   0 mA  +0.173 +0.170 -0.251    +0.197    +0.057    +0.117        2.045    0.951
ss_hot  3.135   10 mA +0.173 +0.164 -0.251    -0.132    +0.057    +0.117        2.375    0.952
ss_hot  3.465   0 mA  +0.080 +0.077 -0.263    +0.197    -0.045    +0.127        2.355    0.953
ss_hot  3.465   10 mA +0.080 +0.071 -0.264    -0.131    -0.045    +0.128        2.685    0.955
ff_cold 3.135   0 mA  +0.243 +0.252 -0.230    +0.245    +0.090    +0.160        1.946    0.925
ff_cold 3.135   10 mA +0.244 +0.247 -0.230    -0.025    +0.090    +0.160        2.216    0.916
ff_cold 3.465   0 mA  +0.179 +0.187 -0.247    +0.245    +0.008    +0.177        2.248    0.929
ff_cold 3.465   10 mA +0.179 +0.182 -0.247    -0.025    +0.008    +0.176        2.519    0.925
ff_hot  3.135   0 mA  +0.187 +0.197 -0.242    +0.241    +0.030    +0.161        1.944    0.893
ff_hot  3.135   10 mA +0.187 +0.191 -0.242    -0.030    +0.030    +0.160        2.217    0.898
ff_hot  3.465   0 mA  +0.111 +0.120 -0.258    +0.241    -0.063    +0.176        2.249    0.913
ff_hot  3.465   10 mA +0.112 +0.114 -0.258    -0.031    -0.063    +0.175        2.522    0.908
======= ======= ===== ====== ====== ========= ========= ========= ============= ======== =====

Supply paths from VCC_FE
------------------------

Every path from VCC_FE to the EAM goes through the output stage's currents, because the output stage runs from
VCC_OUT. The budget of each path, as rejection at the EAM:

=================================================== ====== ======= ======= ============================================
Path                                                DC     20 MHz  1 GHz   Held by
=================================================== ====== ======= ======= ============================================
VGA common mode into the main and auxiliary         40 dB  37 dB   42 dB   the bleed law with its zero, 100 pF on TOP
emitters, then the tails' self-heating, Early
effect and collector capacitance
Tail reference (IB_TAIL, copied about 230 times)    45 dB  50 dB   --      237 kohm and 1 pF on the mirror gate
EMID capacitor (0.3 pF)                             --     --      42 dB   returned to ground, TOP holds V_E
Beta helper, keep-alive and AUXCB mirrors           50 dB  50 dB   50 dB   cascoded bias outputs
Whole channel                                       34 dB  34 dB   36 dB
=================================================== ====== ======= ======= ============================================

In the CI run named in the README the psrr bench gives 32.3 dB at ff_hot to 33.0 dB at tt as the worst, always at
the 50 MHz tone, where the law overshoots before TOP's capacitor takes over. DC is 34.6 dB at ff_hot and 39.6 to
47.2 dB elsewhere, 20 MHz is 36.6 to 38.3 dB, and 700 MHz to 1 GHz is 36.5 to 40.0 dB. The whole channel misses its
34 dB aim by about 2 dB near 50 MHz.

Stack at rest
-------------

The tables list the nodes of the plan at rest, on the OUTP side, from the headroom bench (``signoff sim
signoff/eam_driver.toml headroom --at vcco=3.135,3.465 --at iph=0,0.01``, extracted core, other blocks schematic) on
the netlist of commit 527ee2e. Each corner keeps its own VCC_FE (2.5, 2.375 and 2.625 V). The collector node is
given with 0 and 10 mA of photocurrent, every other node at 0 mA, and each moves by less than 5 mV between the two.
The last two rows are the worst of both. OUTN's cascode base sits 30 mV below the OUTP one in the tables.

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
Main emitters           0.519  0.496   0.566  0.501   0.565
Tail emitters           0.098  0.095   0.094  0.102   0.101
Middle node             1.527  1.506   1.560  1.508   1.564
Cascode base            2.416  2.425   2.416  2.406   2.397
VA                      2.740  2.745   2.740  2.735   2.731
Collector, Iph 0        2.452  2.460   2.451  2.448   2.436
Collector, Iph 10 mA    2.752  2.788   2.782  2.719   2.709
AUXCB                   2.351  2.351   2.341  2.352   2.347
Auxiliary middle node   1.484  1.454   1.510  1.471   1.534
Auxiliary emitters      0.538  0.517   0.590  0.518   0.584
Largest vbc, signal     -0.037 -0.032  -0.035 -0.028  -0.025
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
Middle node             1.832  1.812   1.869  1.809   1.867
Cascode base            2.722  2.733   2.726  2.709   2.703
VA                      3.057  3.063   3.059  3.050   3.046
Collector, Iph 0        2.761  2.770   2.763  2.753   2.743
Collector, Iph 10 mA    3.061  3.098   3.094  3.024   3.016
AUXCB                   2.670  2.669   2.660  2.670   2.667
Auxiliary middle node   1.801  1.770   1.829  1.788   1.852
Auxiliary emitters      0.770  0.746   0.805  0.754   0.812
Largest vbc, signal     -0.023 -0.035  -0.036 -0.009  -0.006
Smallest VCE, sinks     0.430  0.443   0.483  0.374   0.414
======================= ====== ======= ====== ======= ======

The front-end nodes do not depend on VCC_OUT and are given once. The largest base-collector voltage of the signal
path is on the OUTN auxiliary cascode (Q11), whose base sits on AUXCB while its collector is OUTN's lowered cascode
base, at the fast corners and everywhere at 3.465 V, and on the OUTP cascode (Q8) or the VGA pair elsewhere. The
headroom_signal row judges it at 3.135 V only. The smallest sink VCE is on a level-shift trim tail, a VGA tail or a
BVD tail.

Peak VCE and stripe current
---------------------------

The vce bench holds the input across its whole range (1.2 Vppd at the source, in a DC sweep) with VCC_OUT at
3.465 V and 0, 5 and 10 mA of photocurrent. From the settled hold at -1 it then drives a 1.2 Vppd square wave (1 ns
a level) and a 1.2 Vppd PAM4 pattern, and from the settled hold at +1 the square's first excursion and its return.
From each hold it also drives bursts of 2, 4 and 10 UI at 28 GBd to the other level and back. Each transient starts
from the operating point of its hold, with every device at its held temperature, and runs at least 0.4 ns past its
last edge, by which every VCE is within a few millivolts of its held value. In the CI run named in the README the
output stage peaks at 1.595 V (ss_cold, 10 mA) and the held states at 1.570 V (ss_hot). The drawn core's stripe
current is bounded from its tails and keep-alive sinks, because its parallel devices lose their names in
extraction, and the largest is 2.97 mA (ff_hot).

When the input returns after a burst, the main device that was cut off turns on again. Its middle node is still at
the held level while both emitters dip at the crossing, because they follow the higher base, which passes the VGA's
common mode there. After a short burst the on-side base is also still in the undershoot of the VGA output's
large-signal ringing, so the emitters start lower. The 0.3 pF from EMID to ground slows the dip. It is kept small,
because every common-mode charge that it takes at a PAM4 transition comes out of both collectors at once (see The
stack at the PAM4 peak). It returns to ground, since the 100 pF on the VGA's TOP node holds the emitters' common
mode against VCC_FE ripple where the capacitor conducts, and it costs about 3 dB of the rejection at 1 GHz.

A cut-off cascode peaks when its side turns on again, because the middle node falls before the collector node. The
OUTP cascode, whose collector sits 0.3 V higher with 10 mA, peaks most at ss_cold, and the OUTP main device at the
hot corners. A lower VA moves VCE from the main device to the cascode, so VA sits where the two balance: 1.595 V on
the cascode at ss_cold and 1.594 V on the main device at ff_hot, both with 10 mA in the same CI run. The OUTN cascode has about 0.1 V
more room, which the OUTN offset passes to the OUTN main device, and the OUTN devices stay below the OUTP ones at
every corner. The OUTP side therefore keeps only about 5 mV to the limit. A VA that fell with temperature would
widen that, since the OUTP main device peaks hot and its cascode cold.

What was simulated
------------------

Every figure here comes from channel benches with the extracted core. Where a section names the CI run, the figure
is from the CI run named in the README; the peak table and the comparisons of the ratio of level mismatch come from
copies of the pam4 deck run with ``signoff sim`` on the netlists they name, which are not kept. The core alone is
judged by the core_vce row of ``signoff/bvd_core.toml`` (1.589 V at ss_cold in the same CI run, on the OUTP cascode
after a 2 UI burst). Not simulated:
mismatch in the core, the intermediate states of a power-up, and the four-channel version.
