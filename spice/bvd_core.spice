* BVD output core
.subckt bvd_core VOP VON COLP COLN MIDP MIDN CASBP CASBN AUXMIDP AUXMIDN AUXCB EP EN EMID AUXEP AUXEN GND

* steer the main current, OUTN side
xq5a MIDN VOP EN GND npn13G2 Nx=9 ; two Nx=9 a side, 1.3 mA a stripe at rest, 2.9 mA held at bcs
xq5b MIDN VOP EN GND npn13G2 Nx=9 ; same as xq5a

* steer the main current, OUTP side
xq6a MIDP VON EP GND npn13G2 Nx=9 ; same as xq5a
xq6b MIDP VON EP GND npn13G2 Nx=9 ; same as xq5a

* degenerate the main pair
* The tails are split, so these resistors carry no current at rest. The centre tap is decoupled in
* the network, so that the emitters cannot dip together when the pair switches. The kit draws rppd
* no shorter than 0.5 um (Rppd.e), so the width sets the value.
xrdn EN EMID GND rppd w=74.5u l=0.5u b=0 ; 2.65 ohm a side plus the devices' own re
xrdp EMID EP GND rppd w=74.5u l=0.5u b=0 ; same as xrdn

* stack the main cascodes
xq7a COLN CASBN MIDN GND npn13G2 Nx=9 ; same area and current as the main devices
xq7b COLN CASBN MIDN GND npn13G2 Nx=9 ; same as xq7a
xq8a COLP CASBP MIDP GND npn13G2 Nx=9 ; same as xq7a
xq8b COLP CASBP MIDP GND npn13G2 Nx=9 ; same as xq7a

* cancel the main pair's Miller capacitance
* Each middle node follows its cascode base, so the main base-collector capacitance is multiplied.
* These devices, emitter tied to base, put the same junction from each base to the other side's
* middle node, which moves the other way.
xq13a MIDP VOP VOP GND npn13G2 Nx=9 ; matches the main device's junction
xq13b MIDP VOP VOP GND npn13G2 Nx=9 ; same as xq13a
xq14a MIDN VON VON GND npn13G2 Nx=9 ; same as xq13a
xq14b MIDN VON VON GND npn13G2 Nx=9 ; same as xq13a

* drive the cascode bases in phase
xq9 AUXMIDN VOP AUXEN GND npn13G2 Nx=8 ; 0.9 mA a stripe at rest, 16 mA held at bcs
xq10 AUXMIDP VON AUXEP GND npn13G2 Nx=8 ; same as xq9
xrda1 AUXEN auxemid GND rppd w=20u l=0.72u b=0 ; 12.9 ohm, half of the auxiliary degeneration
xrda2 auxemid AUXEP GND rppd w=20u l=0.72u b=0 ; same as xrda1

* shield the auxiliary pair
xq11 CASBN AUXCB AUXMIDN GND npn13G2 Nx=8 ; matches the auxiliary device
xq12 CASBP AUXCB AUXMIDP GND npn13G2 Nx=8 ; same as xq11
.ends bvd_core
