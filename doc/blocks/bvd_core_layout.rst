BVD core layout
===============

The output core of spice/bvd_core.spice is drawn by one Magic script, ``layout/bvd_core.tcl``. Every npn13G2 is
the kit's KLayout PCell (``layout/npn13g2.py``, one device size a run), read into Magic with ``gds readonly true``,
and the four rppd resistors come from Magic's own generator with ``bar 0`` and no guard ring. The script places
the devices, draws every wire and labels the 17 ports on metal in the top cell. Magic leaves EXTBlock (111/0) out of
the resistors, so ``layout/extblock.py`` adds it over each resistor's poly, 0.18 um around (Rppd.d).

``make layout`` writes ``build/layout/bvd_core.gds``, and ``make layout-plot`` draws the picture below from it. The
picture is the drawn layout, not a simulation. The device sizes stand at the top of the script (``nx_main``,
``nx_aux``, ``rd``, ``rda``), one line each, and the floorplan follows them.

The kit draws no rppd shorter than 0.5 um: Magic's generator refuses a shorter one, and the DRC deck flags it
(Rppd.e). The two degeneration resistors are therefore 74.5 um by 0.5 um in the schematic and the layout, which
gives 2.684 ohm at tt where 60 um by 0.35 um gave 2.683 ohm; the channel's bandwidth at tt is 22.77 GHz with either.

.. image:: ../plots/bvd_core_layout.png

Placement
---------

The core is four columns of three rows, with the auxiliary block and the resistors below them::

      COLP bus, COLN bus (TopMetal2, 10 um apart)
  row C   Q7a    Q8a   |  Q8b    Q7b      cascodes, collectors up
          middle channel: MIDN, ground shield, MIDP (Metal5); CASBP, CASBN (Metal3)
  row M   Q5a    Q6a   |  Q6b    Q5b      main pair, bases down
          base channel: VOP and VON (Metal3), changing tracks at the axis
  row N   Q13a   Q14a  |  Q14b   Q13b     neutralization devices, turned over, bases up
   xrda1         Q9    |  Q10        xrda2    auxiliary pair, turned over, and its emitter resistors
                 Q11   |  Q12                 auxiliary cascodes, collectors down
          xrdn (EN north, EMID south) over xrdp (EMID north, EP south)

* The main pair is common-centroid in one row, ABBA: Q5a and Q5b (OUTN side) outside, Q6a and Q6b (OUTP side)
  inside, so that a gradient across the row moves both sides alike.
* Each cascode sits right above its own main device, so that each middle node is one Metal2 plate, 16.65 um wide,
  from the main collector to the cascode emitter, with no bus in the current path.
* Each neutralization device sits right under the main device whose base it shares, turned over so that both base
  bars face the base channel: one Metal2 strap joins the two bars, crosses both base tracks and is joined to its own.
  The neutralization device's emitter plate is widened over its base bar and tied to it along the whole bar. Its
  collector goes up a Metal4 riser in the gap beside it to the other side's middle bus. Q13a and Q14a share the gap
  between Q5a and Q6a, mirrored about its centre, and Q14b and Q13b the other gap, so that both sides see the same
  riser.
* The auxiliary pair and its cascodes sit under row N, mirrored about the same axis as the main pair, turned over so
  that the bases of Q9 and Q10 reach the base channel on short risers up the axis gap of row N. Their emitter
  resistors lie beside them under the outer columns, mirrored too.
* The two degeneration resistors lie one over the other under the auxiliary block. EN reaches xrdn on a TopMetal2
  strap down the west edge and EP reaches xrdp down the east edge; the EMID heads meet in the middle.
* Neighbours in a row share their substrate tie (npnG2.f). Rows N, M and C stand 7.1 um and 7.6 um apart, which
  leaves room for the channels between them; the auxiliary rows stand 6.6 um apart and share their ties with the row
  above. The ties carry contacts along the outer rings of row N and of the auxiliary block and on the outer sides of
  rows N, M and C, joined by Metal1 strips; they form the GND port.

Each pair of nets that differ only by side (VOP and VON, EN and EP, COLN and COLP, CASBN and CASBP, MIDN and MIDP)
runs on two parallel buses of the same layer, width and length. Every drop from a device crosses both buses and is
joined to its own one by a via, so that each side has the same length of wire and the same crossings. The upper base
track lies beside the emitter stacks of row M, so VOP takes it west of the axis and VON east of it; they change
tracks at the axis, where VOP passes under VON once on Metal2.

Four choices keep the signal nodes light. The base drops leave the middle of the bars with no strap along them. The
collector buses run 10 um apart and 3 um clear of the collector pads, with 2 um drops that widen only under their
own bus. A grounded Metal5 shield runs between the two middle buses. The cascode-base buses run 0.4 um apart: the
9 fF between them holds the two cascode bases together when a held overdrive is released, which takes about 3 mV off
the cascodes' peak VCE and costs no bandwidth.

Current density
---------------

The widths and cuts carry the held overdrive at the maximum current densities of the SG13G2 Process Specification,
section 2.15 (Maximum Current Densities, 11 years at 105 C): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1
15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA, TopVia1 1.4 mA and TopVia2 10 mA a cut. Held overdriven, one side
carries 53 mA, 26.5 mA in each of its main devices and cascodes, 26 mA through the degeneration and 16 mA through one
auxiliary side.

==================================== ========= ==================================================== ===========
Path                                 Current   Drawn                                                Capacity
==================================== ========= ==================================================== ===========
Main emitter, plate to TopMetal1     26.5 mA   105 cuts on each of Via2 to Via4, 40 TopVia1         42.0 mA
Main collector to middle node        26.5 mA   80 Via1 cuts, Metal2 plate 16.65 um wide             32.0 mA
Cascode collector to TopMetal1       26.5 mA   80 cuts on each of Via1 to Via4, 38 TopVia1          32.0 mA
Main emitter drop to its bus         26.5 mA   TopMetal1 4 um wide, 4 TopVia2                       40 mA
Cascode collector drop to its bus    26.5 mA   TopMetal1 2 um wide, 3 TopVia2                       30 mA
COLN, COLP buses, each half          26.5 mA   TopMetal2 2 um wide, fed from the port in the middle 32 mA
EN, EP buses                         53 mA     TopMetal2 3.9 um wide                                62 mA
Degeneration resistor, each head     26 mA     181 cuts on each of Via1 to Via4, 85 TopVia1,        72.4 mA
                                               36 TopVia2; TopMetal2 bar 2 um, strap 3 um wide
Auxiliary emitter, to TopMetal1      16 mA     93 cuts on each of Via2 to Via4, 34 TopVia1,         37.2 mA
                                               TopMetal1 2.2 um wide out to the resistor
Auxiliary collector to middle node   16 mA     72 Via1 cuts, Metal2 plate 14.8 um wide              28.8 mA
Auxiliary cascode collector          16 mA     72 cuts on each of Via1 to Via4, 34 TopVia1          28.8 mA
Auxiliary emitter resistor heads     7.4 mA    48 cuts on each of Via1 to Via4, 22 or more TopVia1, 19.2 mA
                                               TopMetal1 strap 1.95 um wide between the resistors
==================================== ========= ==================================================== ===========

The cut counts come from ``klayout -zz -rd gds=build/layout/bvd_core.gds -r layout/cuts.py``, which counts them in
the GDS. The auxiliary resistors carry what one side draws above its tail, 7.4 mA at most (ff_cold, from the held
states of the core_vce bench). The PCell's own emitter fingers have eight Via1 cuts each, 0.37 mA a cut at 2.94 mA a
finger, which the kit draws and this layout does not change. The bases, the middle-node and cascode-base buses and
the neutralization devices carry base and keep-alive currents only, under 1 mA.

Results
-------

All figures below come from the extracted layout unless they say otherwise. ``signoff run signoff/bvd_core.toml -j
2`` (2026-12-20) gave:

* DRC: no violation in the kit's KLayout deck (density and antenna rules are not run for a cell).
* LVS: 20 devices and 17 ports match the schematic.
* Area: 5282 um2 (84.4 um by 62.6 um), where the previous drawing took 5997 um2.
* Wiring capacitance: 439.0 fF in all, capacitance only (the kit's Magic deck, ``parasitics = "c"``).
* Fault: the planted fault ``tests/faults/base_bus_wrong_side.patch`` is caught by LVS.

The core_vce row is met at every corner, with 11 mV to spare at ss_cold (see Peak VCE).

Wiring capacitance a net, from ``signoff extract signoff/bvd_core.toml bvd_core`` and ``python3 layout/netcap.py
build/extracted/bvd_core.spice``, for the previous drawing of the previous schematic (main devices Nx = 10, no
neutralization devices) and for this one. Magic extracts the PCells' own metal like any wire; the column "PCells"
estimates that share from an extraction of one lone PCell of each size (for Nx = 9: 1.3 fF from emitter to base,
1.3 fF from emitter to collector, 1.7 fF from emitter, 1.1 fF from collector and 0.9 fF from base to the substrate).
The neutralization devices have their emitter on the base, so they add 7.6 fF of their own metal to each base net:

=============== ========================= ========================= ================
Net             Before: total (PCells)    After: total (PCells)     After: to GND
=============== ========================= ========================= ================
VOP, VON        19.2, 19.6 (7.3)          24.2, 23.8 (14.9)         9.5, 9.1
COLN, COLP      38.9, 38.8 (5.6)          28.6, 29.0 (5.1)          17.5, 17.8
MIDN, MIDP      44.0, 45.6 (15.2)         52.1, 50.8 (18.8)         15.7, 15.2
CASBN, CASBP    37.2, 37.7 (7.5)          38.3, 38.6 (6.9)          7.1, 7.0
EN, EP          85.5, 78.6 (9.6)          89.9, 90.1 (8.6)          29.7, 33.4
EMID            (no such net)             53.7                      14.6
AUXEN, AUXEP    21.5, 21.5                25.2, 25.3                7.8, 7.8
AUXMIDN, P      13.2, 13.2                11.9, 11.9                2.5, 2.5
AUXCB           5.7                       5.7                       1.6
=============== ========================= ========================= ================

Beyond the PCells' own metal, the wiring on the base nets fell from 12 fF to 9 fF and on the collector nets from
33 fF to 24 fF; the middle nets rose from 29 to 33 fF (the shield and the neutralization collectors), and the
cascode bases stayed near 31 fF. The two sides agree within 3% on every net. The largest couplings between the sides
are 2.6 fF from VOP to VON, 1.8 fF from COLN to COLP and 1.9 fF from MIDN to MIDP, and 9.1 fF from CASBN to CASBP.

Bandwidth of the channel with this core: the ac bench, run by ``signoff sim`` at three corners on a copy of
signoff/eam_driver.toml whose ``[[cell]] bvd_core`` takes ``build/layout/bvd_core.gds`` (the copy is not part of the
project), gives:

=========================== ======= ======= =======
-3 dB bandwidth (GHz)       tt      ss_hot  ff_cold
=========================== ======= ======= =======
bvd_core schematic          22.8    14.7    41.0
bvd_core extracted          18.7    12.6    26.4
=========================== ======= ======= =======

The drawn core costs 18% of the bandwidth at tt. In the same deck at tt, by hand in ngspice: with only an estimate
of the PCells' own metal in place of the extracted capacitors the channel gives 21.1 GHz; taking the extracted
capacitors of VOP and VON out gives 21.1 GHz, of COLN and COLP 19.6 GHz, of the middle nodes 19.2 GHz, of the emitter
nodes 19.2 GHz and of the cascode bases 18.9 GHz. Per femtofarad, the coupling from a base to its own middle node
(the Miller capacitance) costs most (0.34 GHz), then VOP to VON (0.23 GHz) and a base to ground (0.11 GHz); the
coupling from a base to the other side's middle node, which the neutralization devices add on purpose, raises the
bandwidth. These figures are indicative: the channel's front end
is being redesigned, and the schematic blocks still carry their estimated wire loads (10 fF on each of VOP and VON
among them), which this extraction in part replaces.

Peak VCE
--------

The bench ``benches/core_vce.spice`` drives VOP and VON through the VGA's load (50 ohm rppd and the 400 pH
inductor) from the VGA's common mode, 1.42 V + 0.33 mV/K x T + 0.7 x (VCC_OUT - 3.135 V), a B-source with
``temper`` (1.660 V at tt, 1.651 V at 0 C and 1.679 V at 85 C with VCC_OUT at 3.465 V), +- 0.30 V a side, with the
output network, the bias block and the EAM load as schematic. It sweeps the held level across the whole range in 41
steps. From the settled hold of each polarity it then drives bursts of 2, 4 and 10 UI at 28 GBd and of 1 ns to the
other level and back, with 12 ps edges, each from the operating point of its hold and run 0.4 ns past its return in
steps of 0.5 ps (steps of 1 ps read 2 mV low at ss_cold). It prints each device's VCE at both held ends and its
largest over the sweep, its peak in each burst, and vce_peak_v, the largest of all. The list of devices includes
the neutralization devices, whose VCE is the reverse voltage on their junction. The figures below are the worse of
the photocurrent at 0 and 10 mA (10 mA at every corner), from ``signoff sim signoff/bvd_core.toml core_vce`` on the
extracted layout and with ``--schematic``, on the netlist of commit 527ee2e:

========= ============= ============= =============================== ============= =========
Corner    Swept held    Peak, extr.   Peak device and burst           Peak, schem.  Device
========= ============= ============= =============================== ============= =========
tt        1.533 V       1.570 V       Q6, 2 UI from the VON hold      1.573 V       Q6
ss_cold   1.549 V       1.589 V       Q8, 2 UI from the VOP hold      1.587 V       Q8
ss_hot    1.532 V       1.556 V       Q6, 4 UI from the VON hold      1.559 V       Q6
ff_cold   1.524 V       1.572 V       Q6, 2 UI from the VON hold      1.572 V       Q6
ff_hot    1.508 V       1.533 V       Q6, 2 UI from the VON hold      1.537 V       Q6
========= ============= ============= =============================== ============= =========

The row's limit is 1.6 V, so core_vce is met at every corner, with 11 mV to spare at ss_cold. The held states
peak at the edge of full steering, not at the ends of the range. The transient peaks are on the OUTP side: on the
main device Q6 as it turns on again at the end of a burst, and at ss_cold on the cascode Q8 as its side turns on
from cut-off. The OUTN devices stay lower, because OUTN's cascode base sits 30 mV below OUTP's (see the output
network note). The extracted core and the schematic agree within 4 mV.

Not done
--------

Wire resistance was not extracted (``parasitics = "c"``), mismatch was not simulated, and the core has no LEF.
