* Tracking level shifter with trim
.subckt level_shifter FOP FON LSP LSN VSHIFT IB_LS VCC_FE GND

* shift network
xrlp FOP LSP GND rppd w=1e-6 l=1.08e-6 b=0 ; 350 ohm, VGA base current costs under 2% of its degeneration
xclp FOP LSP cap_cmim w=36e-6 l=36e-6 ; 1.9 pF, matches the VGA input time constant
xrln FON LSN GND rppd w=1e-6 l=1.08e-6 b=0 ; 350 ohm, VGA base current costs under 2% of its degeneration
xcln FON LSN cap_cmim w=36e-6 l=36e-6 ; 1.9 pF, matches the VGA input time constant

* reference
xqr IB_LS IB_LS er GND npn13G2 Nx=1 ; 100 uA diode
xrr er GND GND rppd w=0.5e-6 l=1.65e-6 b=0 ; 1 kohm, 0.1 V drop

* fixed sinks
xqmp cmp IB_LS emp GND npn13G2 Nx=2 ; 0.5 mA
xrmp emp GND GND rppd w=2e-6 l=0.785e-6 b=0 ; 137 ohm
xqmn cmn IB_LS emn GND npn13G2 Nx=2 ; 0.5 mA
xrmn emn GND GND rppd w=2e-6 l=0.785e-6 b=0 ; 137 ohm

* cascode the sinks
* A held input lifts LSP by 0.5 V, which would put 1.8 V across a plain sink.
xrcas1 VCC_FE cas GND rppd w=1e-6 l=20.4e-6 b=0 ; 5.4 kohm, cascode bases at 0.557 of VCC_FE, apart from the trim divider, which is too weak to share
xrcas2 cas GND GND rppd w=1e-6 l=25.8e-6 b=0 ; 6.8 kohm, 0.2 mA, so that the base currents move it under 20 mV
xqcp LSP cas cmp GND npn13G2 Nx=2 ; same as the sink
xqcn LSN cas cmn GND npn13G2 Nx=2 ; same as the sink

* trim inputs
xrbb1 VCC_FE bb GND rppd w=0.5e-6 l=71e-6 b=0 ; 36.9 kohm, 0.52 of VCC_FE keeps the trim tails out of the knee
xrbb2 bb GND GND rppd w=0.5e-6 l=77e-6 b=0 ; 40 kohm
xrba1 VSHIFT ba GND rppd w=0.5e-6 l=77e-6 b=0 ; 40 kohm, VSHIFT/2 + 0.27 VCC_FE
xrba2 VCC_FE ba GND rppd w=0.5e-6 l=142.6e-6 b=0 ; 74 kohm
xrba3 ba GND GND rppd w=0.5e-6 l=167.4e-6 b=0 ; 87 kohm

* trim pair
* The VCC_FE/2 side returns its current to the follower outputs, so that its VCE stays near 1.1 V.
xqa1 LSP ba ea GND npn13G2 Nx=1 ; trim share of LSP
xqa2 LSN ba ea GND npn13G2 Nx=1 ; trim share of LSN
xqb1 FOP bb eb GND npn13G2 Nx=1 ; matches xqa1
xqb2 FON bb eb GND npn13G2 Nx=1 ; matches xqa2
xrdeg ea eb GND rppd w=0.5e-6 l=9.35e-6 b=0 ; 5 kohm, linear over VSHIFT 0.25 to 2.25 V

* trim tails
xqta ea IB_LS eta GND npn13G2 Nx=1 ; 0.1 mA, copy of the reference
xrta eta GND GND rppd w=0.5e-6 l=1.65e-6 b=0 ; 1 kohm
xqtb eb IB_LS etb GND npn13G2 Nx=1 ; 0.1 mA, copy of the reference
xrtb etb GND GND rppd w=0.5e-6 l=1.65e-6 b=0 ; 1 kohm

* estimated wire loads
cwlp LSP GND 5f ; estimated wire load
cwln LSN GND 5f ; estimated wire load

.ends level_shifter
