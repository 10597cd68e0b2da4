* Variable-gain amplifier with peaking
.subckt vga LSP LSN VOP VON VGAIN VPEAK IB_VGA IB_BLEED VCC_FE GND

* pair
xq1 VON LSP ep GND npn13G2 Nx=5 ; 8 mA, 1.6 mA per emitter near peak fT
xq2 VOP LSN en GND npn13G2 Nx=5 ; 8 mA, 1.6 mA per emitter near peak fT

* loads
xrlp VON lp GND rppd w=20e-6 l=3.58e-6 b=0 ; 50 ohm
xlp lp VCC_FE GND lumped_inductor l=400p q=10 f0=14g ; series peaking against about 220 fF of output-stage input and wiring
xrln VOP ln GND rppd w=20e-6 l=3.58e-6 b=0 ; 50 ohm
xln ln VCC_FE GND lumped_inductor l=400p q=10 f0=14g ; series peaking against about 220 fF of output-stage input and wiring

* degeneration and gain control
xre ep en GND rppd w=1e-6 l=0.75e-6 b=0 ; 265 ohm, sets the minimum gain
xmg ep VGAIN en GND sg13_hv_nmos w=26e-6 l=0.45e-6 ng=4 ad=5.92e-12 as=5.92e-12 pd=34.8e-6 ps=34.8e-6 ; 88 ohm at VGAIN = VCC_FE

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
xmtp2 tbd tpd VCC_FE VCC_FE sg13_hv_pmos w=170e-6 l=1e-6 ng=34 ad=33.1e-12 as=33.1e-12 pd=188e-6 ps=188e-6 ; 8.5x, 0.83 mA
xqtd tbd tbd etd GND npn13G2 Nx=1 ; 0.83 mA diode
xrtd etd GND GND rsil w=1e-6 l=6e-6 b=0 ; 50 ohm

* tails
xqtp ep tbd etp GND npn13G2 Nx=10 ; 8 mA, same density as xqtd
xrtp etp GND GND rsil w=10e-6 l=6e-6 b=0 ; 5 ohm
xqtn en tbd etn GND npn13G2 Nx=10 ; 8 mA, same density as xqtd
xrtn etn GND GND rsil w=10e-6 l=6e-6 b=0 ; 5 ohm

* bleed reference boost
xqbr IB_BLEED IB_BLEED ebr GND npn13G2 Nx=1 ; 100 uA diode
xrbr ebr GND GND rppd w=0.5e-6 l=2.6e-6 b=0 ; 1.5 kohm
xqbx bpd IB_BLEED ebx GND npn13G2 Nx=1 ; 1:1 copy
xrbx ebx GND GND rppd w=0.5e-6 l=2.6e-6 b=0 ; 1.5 kohm
xmbp1 bpd bpd VCC_FE VCC_FE sg13_hv_pmos w=20e-6 l=1e-6 ng=4 ad=4.55e-12 as=4.55e-12 pd=26.8e-6 ps=26.8e-6 ; diode
xmbp2 bbd bpd VCC_FE VCC_FE sg13_hv_pmos w=100e-6 l=1e-6 ng=20 ad=19.8e-12 as=19.8e-12 pd=113e-6 ps=113e-6 ; 5x, 0.48 mA
xqbd bbd bbd ebd GND npn13G2 Nx=1 ; 0.48 mA diode
xrbd ebd GND GND rppd w=0.5e-6 l=1.85e-6 b=0 ; 1.1 kohm, 0.55 V drop

* bleeds
* The 0.55 V emitter drop keeps the bleed VCE near 1.25 V.
xqbp VON bbd ebp GND npn13G2 Nx=6 ; 5.7 mA, holds the output at 1.80 V
xrbp ebp GND GND rppd w=4e-6 l=1.05e-6 b=0 ; 86 ohm
xqbn VOP bbd ebn GND npn13G2 Nx=6 ; 5.7 mA, holds the output at 1.80 V
xrbn ebn GND GND rppd w=4e-6 l=1.05e-6 b=0 ; 86 ohm

* estimated wire loads
cwop VOP GND 10f ; estimated wire load, run to the output-stage bases
cwon VON GND 10f ; estimated wire load, run to the output-stage bases
cwep ep GND 3f ; estimated wire load
cwen en GND 3f ; estimated wire load

.ends vga
