* Input termination and emitter followers
.subckt input_buffer INP INN FOP FON IB_BUF VCC_FE GND

* termination
xrtp INP VCC_FE GND rsil w=4e-6 l=27.5e-6 b=0 ; 50 ohm to the rail
xrtn INN VCC_FE GND rsil w=4e-6 l=27.5e-6 b=0 ; 50 ohm to the rail

* followers
xqfp VCC_FE INP FOP GND npn13G2 Nx=2 ; 3.1 mA with the shifter current, near peak fT
xqfn VCC_FE INN FON GND npn13G2 Nx=2 ; 3.1 mA with the shifter current, near peak fT

* sink reference
xqr IB_BUF IB_BUF er GND npn13G2 Nx=1 ; 100 uA diode
xrr er GND GND rppd w=0.5e-6 l=11.63e-6 b=0 ; 6.2 kohm, 0.6 V drop keeps the sinks under 1.6 V VCE when the input is held high

* follower sinks
xqsp FOP IB_BUF esp GND npn13G2 Nx=2 ; 2.5 mA
xrsp esp GND GND rppd w=4e-6 l=3.16e-6 b=0 ; 222 ohm
xqsn FON IB_BUF esn GND npn13G2 Nx=2 ; 2.5 mA
xrsn esn GND GND rppd w=4e-6 l=3.16e-6 b=0 ; 222 ohm

* estimated wire loads
cwip INP GND 15f ; estimated wire load, pad to termination and follower
cwin INN GND 15f ; estimated wire load, pad to termination and follower
cwfp FOP GND 5f ; estimated wire load
cwfn FON GND 5f ; estimated wire load

.ends input_buffer
