BVD core layout
===============

The output core of spice/bvd_core.spice is drawn by one Magic script, ``layout/bvd_core.tcl``. Every npn13G2 is
the kit's KLayout PCell (``layout/npn13g2.py``, one device size a run), read into Magic with ``gds readonly true``,
and the three rppd resistors come from Magic's own generator with ``bar 0`` and no guard ring. The script places
the devices, draws every wire and labels the 16 ports on metal in the top cell. Magic leaves EXTBlock (111/0) out of
the resistors, so ``layout/extblock.py`` adds it over each resistor's poly, 0.18 um around (Rppd.d).

``make layout`` writes ``build/layout/bvd_core.gds``, and ``make layout-plot`` draws the picture below from it.
The device sizes stand at the top of the script (``nx_main``, ``nx_aux``, ``rd``, ``rda``), one line each, and the
floorplan follows them: a main Nx of 9, a 40 um by 0.6 um degeneration resistor and 14 um by 0.9 um auxiliary
resistors were drawn that way and came out free of DRC errors (LVS then reports only the changed sizes).

.. image:: ../plots/bvd_core_layout.png

Placement
---------

The core is two rows of six devices, with the buses and the resistors below and above them::

      COLP bus (TopMetal2)
      COLN bus (TopMetal2)
  row C   Q7a   Q8a   Q11 | Q12   Q8b   Q7b      cascodes, collectors up
          middle channel: CASBN, CASBP (Metal4), MIDN, MIDP (Metal5)
  row M   Q5a   Q6a   Q9  | Q10   Q6b   Q5b      main and auxiliary pairs, bases down
      VOP bus, VON bus (Metal3)
      xrda1 | xrda2, joined at their south heads
      EN bus (TopMetal2)
      xrd
      EP bus (TopMetal2)

* The main pair is common-centroid in one row, ABBA: Q5a and Q5b (OUTN side) outside, Q6a and Q6b (OUTP side)
  inside, so that a gradient across the row moves both sides alike.
* Each cascode sits right above its own main device, so that each middle node is one Metal2 plate, 18.5 um wide,
  from the main collector to the cascode emitter, with no bus in the current path.
* The auxiliary pair and its cascodes sit in the middle, mirrored about the same axis as the main pair. Their two
  emitter resistors lie under them, mirrored too, and meet at the axis.
* All twelve devices have the same orientation. Neighbours share their substrate tie (npnG2.f), and the two rows
  are 6.6 um apart, which keeps their TRANS areas 1.29 um apart (npnG2.d asks 1.21 um). The outer ties of both rows
  are contacted and form the GND port.

Each pair of nets that differ only by side (VOP and VON, EN and EP, COLN and COLP, CASBN and CASBP, MIDN and MIDP)
runs on two parallel buses of the same layer, width and length. Every drop from a device crosses both buses and is
joined to its own one by a via, so that each side has the same length of wire and the same crossings. The emitters
and collectors of the main devices go up to TopMetal1 over the whole device and reach their buses on 4 um TopMetal1
drops with four TopVia2 cuts. The bases reach their buses on Metal2 drops from the middle of each base bar. The
cascode bases are joined at both ends of their bars through towers in the gaps between the devices, and the
auxiliary cascode collectors reach the same Metal4 buses on Metal3 risers.

Three choices keep the signal nodes light. The base drop leaves the middle of the bar with no strap along it: a
first draft with a Metal2 strap beside the emitter plate had 11.8 fF from VOP to EN, where the layout now has
4.5 fF. The Metal2 of each collector stack starts 0.68 um from the emitter plate, where the PCell's own collector
bar is 0.25 um from it. The base buses are 3 um apart and the collector buses 6 um apart.

Current density
---------------

The widths and cuts carry the held overdrive at the maximum current densities of the SG13G2 Process Specification,
section 2.15 (Maximum Current Densities, 11 years at 105 C): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1
15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA, TopVia1 1.4 mA and TopVia2 10 mA a cut.

==================================== ========= ==================================================== ===========
Path                                 Current   Drawn                                                Capacity
==================================== ========= ==================================================== ===========
Main emitter, plate to TopMetal1     25.5 mA   114 cuts on each of Via2 to Via4, 44 TopVia1         45.6 mA
Main collector to middle node        25.5 mA   90 Via1 cuts, Metal2 plate 18.5 um wide              36.0 mA
Main middle node to cascode emitter  25.5 mA   the same Metal2 plate                                37 mA
Cascode collector to TopMetal1       25.5 mA   90 cuts on each of Via1 to Via4, 22 TopVia1          30.8 mA
Main drop to its bus                 25.5 mA   TopMetal1 4 um wide, 4 TopVia2                       40 mA
EN, EP, COLN, COLP buses             51 mA     TopMetal2 4 um wide                                  64 mA
Degeneration resistor, each head     26 mA     146 cuts on each of Via1 to Via4, 188 TopVia1,       58.4 mA
                                               40 TopVia2, Metal5 5 um high
Auxiliary emitter, to TopMetal1      15 mA     93 cuts on each of Via2 to Via4, 34 TopVia1          37.2 mA
Auxiliary collector to middle node   15 mA     72 Via1 cuts, Metal2 plate 14.8 um wide              28.8 mA
Auxiliary cascode collector          15 mA     72 cuts on each of Via1 to Via4, 14 TopVia1          19.6 mA
Auxiliary emitter resistor heads     7.5 mA    48 Via1 to Via4 (18 TopVia1 at the emitter side),    8.2 mA
                                               Metal3 plate 4.1 um high between the middle heads
==================================== ========= ==================================================== ===========

The cut counts come from ``klayout -zz -rd gds=build/layout/bvd_core.gds -r layout/cuts.py``, which counts them in
the GDS. The PCell's own emitter fingers have eight Via1 cuts each, 0.32 mA a cut at 2.55 mA a finger, which the
kit draws and this layout does not change. The bases, the middle-node and cascode-base buses carry base and
keep-alive currents only, under 1 mA.

Results
-------

All figures below come from the extracted layout. ``signoff run signoff/bvd_core.toml -j 2`` (2026-12-20) gave:

* DRC: no violation in the kit's KLayout deck (density and antenna rules are not run for a cell).
* LVS: 15 devices and 16 ports match the schematic.
* Area: 5997 um2 (128.2 um by 46.8 um).
* Wiring capacitance: 366.9 fF in all, capacitance only (the kit's Magic deck, ``parasitics = "c"``).
* Fault: the planted fault ``tests/faults/base_bus_wrong_side.patch`` is caught by LVS.
* core_vce: missed at every corner; see below.

Wiring capacitance a net, from ``signoff extract signoff/bvd_core.toml bvd_core`` and
``python3 layout/netcap.py build/extracted/bvd_core.spice``. It includes the PCells' own metal, about 1.4 fF from base
to emitter and 1.5 fF from emitter to collector a device (Nx = 10), which Magic extracts like any wire:

=============== ======== ============ ======= =============== ======== ============ =======
Net             To GND   To nets      Total   Net             To GND   To nets      Total
=============== ======== ============ ======= =============== ======== ============ =======
VOP             8.2      10.9         19.2    VON             8.9      10.7         19.6
COLN            18.6     20.4         38.9    COLP            19.1     19.7         38.8
CASBN           9.1      28.1         37.2    CASBP           9.2      28.5         37.7
MIDN            6.2      37.8         44.0    MIDP            6.3      39.2         45.6
EN              25.7     59.9         85.5    EP              30.3     48.3         78.6
AUXEN           6.7      14.8         21.5    AUXEP           6.7      14.8         21.5
AUXMIDN         2.4      10.7         13.2    AUXMIDP         2.4      10.7         13.2
AUXCB           1.6      4.1          5.7
=============== ======== ============ ======= =============== ======== ============ =======

The two sides agree within 4% on every net but the emitters. EN and EP differ by 7 fF, because the EN bus runs
over the middle node of the auxiliary resistors (7.0 fF from EN to it) while the EP bus runs over bare substrate. At
the emitters, behind 2.1 ohm of degeneration and the devices' own re, that difference has no effect below 1 THz.
The largest coupling, 28.7 fF from EN to EP, lies across the 4.2 ohm resistor and does nothing either.

Bandwidth of the channel with this core: the ac bench, run by ``signoff sim`` at three corners on a copy of
signoff/eam_driver.toml whose ``[[cell]] bvd_core`` takes ``build/layout/bvd_core.gds`` (the copy is not part of the
project), gives:

=========================== ======= ======= =======
-3 dB bandwidth (GHz)       tt      ss_hot  ff_hot
=========================== ======= ======= =======
bvd_core schematic          15.0    10.7    21.3
bvd_core extracted          12.4    9.2     17.4
=========================== ======= ======= =======

The drawn core costs 17% of the bandwidth at tt, and the channel misses 18 GHz at tt even with the schematic core.
In the same deck at tt, by hand in ngspice: the extracted core with every capacitor taken out gives 15.0 GHz again,
without those on VOP and VON 13.7 GHz, without those on COLN and COLP 13.4 GHz, and without an estimate of the
PCells' own metal (each device's share subtracted, from an extraction of one lone PCell) 13.0 GHz. Most of the loss
is the length of the base and collector buses, about 106 um for the six-column row. The schematic blocks still
carry their estimated wire loads (10 fF on each of VOP, VON, COLP and COLN among them), which this extraction in
part replaces.

Peak VCE
--------

The bench ``benches/core_vce.spice`` drives VOP and VON through the VGA's load (50 ohm rppd and the 400 pH
inductor) to 1.40 V +- 0.40 V, held, then swapped at 1 ns with 12 ps edges and held to 3 ns, with the output
network, the bias block and the EAM load as schematic and VCC_OUT at 3.465 V. It prints the operating points of both
held states, the peak VCE of each of Q5 to Q12, and vce_peak_v, the largest. From the same
``signoff run signoff/bvd_core.toml -j 2`` (extracted) and from ``signoff sim signoff/bvd_core.toml core_vce
--schematic -j 2``, both with the photocurrent at 0 and 10 mA:

========= ============ ============= ============ =============
Corner    Held states  Peak, extr.   Peak device  Peak, schem.
========= ============ ============= ============ =============
tt        1.535 V      1.956 V       Q6           1.984 V
ss_cold   1.542 V      1.972 V       Q6           1.999 V
ss_hot    1.589 V      1.996 V       Q6           2.023 V
ff_cold   1.498 V      1.924 V       Q6           1.951 V
ff_hot    1.543 V      1.944 V       Q6           1.970 V
========= ============ ============= ============ =============

The photocurrent moves vce_peak_v by less than 1 mV. The row's limit is 1.6 V, so core_vce is missed at every corner
and stands in signoff/pending. The held states stay under the limit. The peak is on the main device Q6 at the
crossing of the swap: both bases pass about 1.24 V together, both emitter nodes fall to about 0.4 V, and the
cascode still holds MIDP near 2.36 V (tt, schematic, from the waveforms of the same deck). The next highest devices
are Q5 (1.71 V to 1.78 V) and, with 10 mA of photocurrent, the cascode Q8 (up to 1.59 V at ss_cold). The extracted
core peaks about 27 mV lower than the schematic, so the layout does not cause the miss.

Not done
--------

Wire resistance was not extracted (``parasitics = "c"``), mismatch was not simulated, and the core has no LEF. The
channel benches of signoff/eam_driver.toml still take the schematic core.
