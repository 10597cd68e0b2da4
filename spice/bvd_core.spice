* BVD output core
.subckt bvd_core VOP VON COLP COLN MIDP MIDN CASBP CASBN AUXMIDP AUXMIDN AUXCB TAIL AUXTAIL GND

* steer the main current, OUTN side
xq5a MIDN VOP e5a GND npn13G2 Nx=8 ; two Nx=8 a side, 1.4 mA/emitter at rest, 2.7 mA/emitter fully steered
xq5b MIDN VOP e5b GND npn13G2 Nx=8 ; same as xq5a
xr5a e5a TAIL GND rppd w=60u l=0.7u b=0 ; 4.2 ohm, 48 mV here plus 41 mV inside the device
xr5b e5b TAIL GND rppd w=60u l=0.7u b=0 ; same as xr5a

* steer the main current, OUTP side
xq6a MIDP VON e6a GND npn13G2 Nx=8 ; same as xq5a
xq6b MIDP VON e6b GND npn13G2 Nx=8 ; same as xq5a
xr6a e6a TAIL GND rppd w=60u l=0.7u b=0 ; same as xr5a
xr6b e6b TAIL GND rppd w=60u l=0.7u b=0 ; same as xr5a

* stack the main cascodes
xq7a COLN CASBN MIDN GND npn13G2 Nx=8 ; same area and current as the main devices
xq7b COLN CASBN MIDN GND npn13G2 Nx=8 ; same as xq7a
xq8a COLP CASBP MIDP GND npn13G2 Nx=8 ; same as xq7a
xq8b COLP CASBP MIDP GND npn13G2 Nx=8 ; same as xq7a

* drive the cascode bases in phase
xq9 AUXMIDN VOP e9 GND npn13G2 Nx=8 ; 0.9 mA/emitter at rest, 14 mA fully steered
xr9 e9 AUXTAIL GND rppd w=20u l=0.72u b=0 ; 12.9 ohm, 90 mV at 7 mA like the main pair
xq10 AUXMIDP VON e10 GND npn13G2 Nx=8 ; same as xq9
xr10 e10 AUXTAIL GND rppd w=20u l=0.72u b=0 ; same as xr9

* shield the auxiliary pair
xq11 CASBN AUXCB AUXMIDN GND npn13G2 Nx=8 ; matches the auxiliary device
xq12 CASBP AUXCB AUXMIDP GND npn13G2 Nx=8 ; same as xq11

* estimated wire loads
cwmp MIDP GND 3f ; estimated wire load
cwmn MIDN GND 3f ; estimated wire load
cwap AUXMIDP GND 2f ; estimated wire load
cwan AUXMIDN GND 2f ; estimated wire load
cwat AUXTAIL GND 3f ; estimated wire load
.ends bvd_core
