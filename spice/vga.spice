* Variable-gain amplifier with peaking
.subckt vga LSP LSN VOP VON VGAIN VPEAK IB_VGA IB_BLEED VCC_FE GND

* pair
xq1 VON LSP ep GND npn13G2 Nx=5 ; 6 mA, 12 mA held stays under 3 mA a stripe
xq2 VOP LSN en GND npn13G2 Nx=5 ; same as xq1

* loads
* The common-mode resistor carries the tails and the bleed, so that the bleed sink stays off the
* signal nodes.
xrcm VCC_FE top GND rppd w=40e-6 l=3.42e-6 b=0 ; 24 ohm, small enough that the tails alone never drop more than the law allows
xctop top GND cap_cmim w=258e-6 l=258e-6 ; 100 pF, holds the node above the law's bandwidth, 66 MHz with the 24 ohm
xrlp VON lp GND rppd w=20e-6 l=3.58e-6 b=0 ; 50 ohm
xlp lp top GND lumped_inductor l=400p q=10 f0=14g ; series peaking against about 220 fF of output-stage input and wiring
xrln VOP ln GND rppd w=20e-6 l=3.58e-6 b=0 ; 50 ohm
xln ln top GND lumped_inductor l=400p q=10 f0=14g ; series peaking against about 220 fF of output-stage input and wiring

* degeneration and gain control
* The triode MOS sits between two fixed resistors, so that it sees about half of the emitter
* swing. Its channel resistance rises with its own swing, and across the whole emitter swing it
* would set most of the VGA's compression.
xre ep en GND rppd w=1e-6 l=0.75e-6 b=0 ; 265 ohm, sets the minimum gain
xrgp ep gp GND rppd w=7.4e-6 l=0.5e-6 b=0 ; 27 ohm, half the series share
xrgn gn en GND rppd w=7.4e-6 l=0.5e-6 b=0 ; same as xrgp
xmg gp VGAIN gn GND sg13_hv_nmos w=52e-6 l=0.45e-6 ng=8 ad=11.84e-12 as=11.84e-12 pd=69.6e-6 ps=69.6e-6 ; 44 ohm at VGAIN = VCC_FE, 98 ohm with the resistors

* emitter peaking
xcpk ep en cap_cmim w=6.8e-6 l=6.8e-6 ; 69 fF, zero near 11 GHz with the degeneration at ss_hot, lifts the sag near 30 GHz at tt

* peaking varactors
xmvp ep VPEAK ep GND sg13_hv_nmos w=10e-6 l=1e-6 ng=2 ad=2.65e-12 as=2.65e-12 pd=16.1e-6 ps=16.1e-6 ; about 12 to 45 fF from emitter to VPEAK
xmvn en VPEAK en GND sg13_hv_nmos w=10e-6 l=1e-6 ng=2 ad=2.65e-12 as=2.65e-12 pd=16.1e-6 ps=16.1e-6 ; about 12 to 45 fF from emitter to VPEAK

* tail reference boost
* IB_VGA is copied 1:1 and scaled up to 0.8 mA by a PMOS mirror, so that the tail devices run at the reference's current density.
xqtr IB_VGA IB_VGA etr GND npn13G2 Nx=1 ; 100 uA diode
xrtr etr GND GND rppd w=0.5e-6 l=2.6e-6 b=0 ; 1.5 kohm
xqtx tpd IB_VGA etx GND npn13G2 Nx=1 ; 1:1 copy
xrtx etx GND GND rppd w=0.5e-6 l=2.6e-6 b=0 ; 1.5 kohm
xmtp1 tpd tpd VCC_FE VCC_FE sg13_hv_pmos w=20e-6 l=1e-6 ng=4 ad=4.55e-12 as=4.55e-12 pd=26.8e-6 ps=26.8e-6 ; diode
xmtp2 tbd tpd VCC_FE VCC_FE sg13_hv_pmos w=120e-6 l=1e-6 ng=24 ad=23.4e-12 as=23.4e-12 pd=133e-6 ps=133e-6 ; 6x, 0.6 mA
xqtd tbd tbd etd GND npn13G2 Nx=1 ; 0.6 mA diode
xrtd etd GND GND rsil w=1e-6 l=6e-6 b=0 ; 50 ohm

* tails
xqtp ep tbd etp GND npn13G2 Nx=10 ; 6 mA, same density as xqtd
xrtp etp GND GND rsil w=10e-6 l=6e-6 b=0 ; 5 ohm
xqtn en tbd etn GND npn13G2 Nx=10 ; same as xqtp
xrtn etn GND GND rsil w=10e-6 l=6e-6 b=0 ; 5 ohm

* bleed reference boost
xqbr IB_BLEED IB_BLEED ebr GND npn13G2 Nx=1 ; 145 uA diode at tt
xrbr ebr GND GND rppd w=0.5e-6 l=2.6e-6 b=0 ; 1.5 kohm
xqbx bpd IB_BLEED ebx GND npn13G2 Nx=1 ; 1:1 copy
xrbx ebx GND GND rppd w=0.5e-6 l=2.6e-6 b=0 ; 1.5 kohm
xmbp1 bpd bpd VCC_FE VCC_FE sg13_hv_pmos w=20e-6 l=1e-6 ng=4 ad=4.55e-12 as=4.55e-12 pd=26.8e-6 ps=26.8e-6 ; diode
xmbp2 bbd bpd VCC_FE VCC_FE sg13_hv_pmos w=220e-6 l=1e-6 ng=44 ad=42.9e-12 as=42.9e-12 pd=247e-6 ps=247e-6 ; 11x, 1.6 mA
xqbd bbd bbd ebd GND npn13G2 Nx=1 ; 1.6 mA diode, near the sink density
xrbd ebd GND GND rppd w=2e-6 l=0.5e-6 b=0 ; 97 ohm

* limit the bleed
* With VCC_FE up and VCC_OUT absent the law asks for about 100 mA. A copy of the reference
* current into 2 kohm turns the clamp on near 0.75 V, about 40 mA of bleed, and leaves it off at
* the law's largest bleed.
xmbs bsense bpd VCC_FE VCC_FE sg13_hv_pmos w=20e-6 l=1e-6 ng=4 ad=4.55e-12 as=4.55e-12 pd=26.8e-6 ps=26.8e-6 ; copy of the reference
xrbs bsense GND GND rppd w=0.5e-6 l=3.6e-6 b=0 ; 2 kohm
xqclamp bbd bsense GND GND npn13G2 Nx=1 ; pulls the bleed diode down

* bleed
* The cascode holds the bleed sink near 0.5 V, which would otherwise see 1.8 V when VCC_OUT is
* high and the bleed is small. It is a MOS, so that its gate draws no current from the divider.
xrbleed_gate1 VCC_FE bleed_gate GND rppd w=0.5e-6 l=22.7e-6 b=0 ; 12 kohm, gate at 0.76 of VCC_FE
xrbleed_gate2 bleed_gate GND GND rppd w=0.5e-6 l=72.6e-6 b=0 ; 38 kohm, 50 uA, as the gate draws nothing
xcbleed bleed_gate GND cap_cmim w=26e-6 l=26e-6 ; 1 pF, AC ground for the cascode gate
xmbleed_cascode top bleed_gate bleed_collector GND sg13_hv_nmos w=600e-6 l=0.45e-6 ng=60 ad=138e-12 as=138e-12 pd=804e-6 ps=804e-6 ; wide, VGS near 1.2 V at 26 mA
xqbleed bleed_collector bbd ebleed GND npn13G2 Nx=14 ; 16 mA at tt, 29 mA at the cold end of the law, 40 mA clamped
xrbleed ebleed GND GND rppd w=18.5e-6 l=0.5e-6 b=0 ; 10.5 ohm, 10 times the diode current

* estimated wire loads
cwop VOP GND 10f ; estimated wire load, run to the output-stage bases
cwon VON GND 10f ; estimated wire load, run to the output-stage bases
cwep ep GND 3f ; estimated wire load
cwen en GND 3f ; estimated wire load
cwgp gp GND 1f ; estimated wire load
cwgn gn GND 1f ; estimated wire load

.ends vga
