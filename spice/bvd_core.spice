* BVD output core
.subckt bvd_core VOP VON COLP COLN MIDP MIDN CASBP CASBN AUXMIDP AUXMIDN AUXCB EP EN AUXEP AUXEN GND

* steer the main current, OUTN side
xq5a MIDN VOP EN GND npn13G2 Nx=10 ; two Nx=10 a side, 1.15 mA a stripe at rest, 2.6 mA held at bcs
xq5b MIDN VOP EN GND npn13G2 Nx=10 ; same as xq5a

* steer the main current, OUTP side
xq6a MIDP VON EP GND npn13G2 Nx=10 ; same as xq5a
xq6b MIDP VON EP GND npn13G2 Nx=10 ; same as xq5a

* degenerate the main pair
* The split tails leave no DC current in the resistor at rest.
xrd EN EP GND rppd w=60u l=0.7u b=0 ; 4.2 ohm, 2.1 ohm a side plus the devices' own re

* stack the main cascodes
xq7a COLN CASBN MIDN GND npn13G2 Nx=10 ; same area and current as the main devices
xq7b COLN CASBN MIDN GND npn13G2 Nx=10 ; same as xq7a
xq8a COLP CASBP MIDP GND npn13G2 Nx=10 ; same as xq7a
xq8b COLP CASBP MIDP GND npn13G2 Nx=10 ; same as xq7a

* drive the cascode bases in phase
xq9 AUXMIDN VOP AUXEN GND npn13G2 Nx=8 ; 0.9 mA a stripe at rest, 14 mA held
xq10 AUXMIDP VON AUXEP GND npn13G2 Nx=8 ; same as xq9
xrda1 AUXEN auxemid GND rppd w=20u l=0.72u b=0 ; 12.9 ohm, half of the auxiliary degeneration
xrda2 auxemid AUXEP GND rppd w=20u l=0.72u b=0 ; same as xrda1

* shield the auxiliary pair
xq11 CASBN AUXCB AUXMIDN GND npn13G2 Nx=8 ; matches the auxiliary device
xq12 CASBP AUXCB AUXMIDP GND npn13G2 Nx=8 ; same as xq11
.ends bvd_core
