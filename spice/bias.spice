* Bias reference and mirrors
.subckt bias IB_BUF IB_LS IB_VGA IB_BLEED IB_TAIL IB_OUT VCC_FE VCC_OUT GND

* delta-VBE core
* Self-heating is off in every bias HBT. Each dissipates well under 0.1 mW, and the thermal
* nodes stall the transient where the loop snaps on from zero current.
xptat1 ptat_mid1 ptat_gate VCC_FE VCC_FE sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 10 uA, L=2u for matching
xptat1_cascode ptat_base cascode_gate ptat_mid1 ptat_mid1 sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; same as mirror
xptat2 ptat_mid2 ptat_gate VCC_FE VCC_FE sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 10 uA, L=2u for matching
xptat2_cascode ptat_gate cascode_gate ptat_mid2 ptat_mid2 sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; same as mirror
xq1 ptat_base ptat_base GND GND npn13G2 Nx=1 selft=0 ; unit emitter
xq2_0 ptat_gate ptat_base ptat_emitter GND npn13G2 Nx=1 selft=0 ; eight units, ratio 8
xq2_1 ptat_gate ptat_base ptat_emitter GND npn13G2 Nx=1 selft=0 ; same as xq2_0
xq2_2 ptat_gate ptat_base ptat_emitter GND npn13G2 Nx=1 selft=0 ; same as xq2_0
xq2_3 ptat_gate ptat_base ptat_emitter GND npn13G2 Nx=1 selft=0 ; same as xq2_0
xq2_4 ptat_gate ptat_base ptat_emitter GND npn13G2 Nx=1 selft=0 ; same as xq2_0
xq2_5 ptat_gate ptat_base ptat_emitter GND npn13G2 Nx=1 selft=0 ; same as xq2_0
xq2_6 ptat_gate ptat_base ptat_emitter GND npn13G2 Nx=1 selft=0 ; same as xq2_0
xq2_7 ptat_gate ptat_base ptat_emitter GND npn13G2 Nx=1 selft=0 ; same as xq2_0
xrptat ptat_emitter GND GND rppd w=2u l=41.5u b=0 ; 5.4 kohm, VT ln8 at 10 uA

* cascode gate
xcascode_bias cascode_gate cascode_gate VCC_FE VCC_FE sg13_hv_pmos w=1.6u l=2u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; narrow, leaves 0.3 to 0.5 V on each mirror
xqcascode cascode_gate ptat_base GND GND npn13G2 Nx=1 selft=0 ; copy of the core current

* start-up
* The zero-current state is an equilibrium of the core, so the kick is needed. It pulls the
* mirror and cascode gates low until the core sinks more than the 4 uA of the pull-up.
xrstartup VCC_FE startup GND rhigh w=0.5u l=220u b=0 ; 600 kohm pull-up
xqstartup startup ptat_base GND GND npn13G2 Nx=1 selft=0 ; sinks 10 uA when running
xkick_ptat ptat_gate startup GND GND sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, off below 0.1 V
xkick_cascode cascode_gate startup GND GND sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, off below 0.1 V

* VBE over R
xctat_feed ctat_feed_mid ptat_gate VCC_FE VCC_FE sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 10 uA into the VBE cell
xctat_feed_cascode ctat_collector cascode_gate ctat_feed_mid ctat_feed_mid sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; same as mirror
xqctat ctat_collector ctat_base GND GND npn13G2 Nx=1 selft=0 ; unit emitter at 10 uA
xqctat_follower ctat_gate ctat_collector ctat_base GND npn13G2 Nx=1 selft=0 ; drives the resistor
xrctat ctat_base GND GND rppd w=1u l=280u b=0 ; 73 kohm, 10 uA at 27 C
xctat_diode ctat_mid ctat_gate VCC_FE VCC_FE sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 10 uA, L=2u for matching
xctat_diode_cascode ctat_gate cascode_gate ctat_mid ctat_mid sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; same as mirror

* temperature-stable outputs
xbuffer_ptat buffer_mid ptat_gate VCC_FE VCC_FE sg13_hv_pmos w=33.33u l=2u ng=3 ad=7.999p as=7.999p pd=45.88u ps=45.88u ; 100 uA, PTAT share
xbuffer_ctat buffer_mid ctat_gate VCC_FE VCC_FE sg13_hv_pmos w=66.67u l=2u ng=7 ad=14.1p as=14.1p pd=79.15u ps=79.15u ; 100 uA, VBE/R share
xbuffer_cascode IB_BUF cascode_gate buffer_mid buffer_mid sg13_hv_pmos w=100u l=2u ng=10 ad=20.5p as=20.5p pd=114.1u ps=114.1u ; same density as the pair
xvga_ptat vga_mid ptat_gate VCC_FE VCC_FE sg13_hv_pmos w=33.33u l=2u ng=3 ad=7.999p as=7.999p pd=45.88u ps=45.88u ; 100 uA, PTAT share
xvga_ctat vga_mid ctat_gate VCC_FE VCC_FE sg13_hv_pmos w=66.67u l=2u ng=7 ad=14.1p as=14.1p pd=79.15u ps=79.15u ; 100 uA, VBE/R share
xvga_cascode IB_VGA cascode_gate vga_mid vga_mid sg13_hv_pmos w=100u l=2u ng=10 ad=20.5p as=20.5p pd=114.1u ps=114.1u ; same density as the pair
xout_ptat out_mid ptat_gate VCC_FE VCC_FE sg13_hv_pmos w=33.33u l=2u ng=3 ad=7.999p as=7.999p pd=45.88u ps=45.88u ; 100 uA, PTAT share
xout_ctat out_mid ctat_gate VCC_FE VCC_FE sg13_hv_pmos w=66.67u l=2u ng=7 ad=14.1p as=14.1p pd=79.15u ps=79.15u ; 100 uA, VBE/R share
xout_cascode IB_OUT cascode_gate out_mid out_mid sg13_hv_pmos w=100u l=2u ng=10 ad=20.5p as=20.5p pd=114.1u ps=114.1u ; same density as the pair

* tail output
* The tail cascode has its own RC-filtered gate, decoupled to VCC_FE like the mirror gates, so
* that the whole output stack rides on VCC_FE ripple and the 46 mA tail does not see it.
xtail_ptat tail_mid ptat_gate VCC_FE VCC_FE sg13_hv_pmos w=66.67u l=2u ng=7 ad=14.1p as=14.1p pd=79.15u ps=79.15u ; 200 uA, PTAT share
xtail_ctat tail_mid ctat_gate VCC_FE VCC_FE sg13_hv_pmos w=133.3u l=2u ng=13 ad=26.87p as=26.87p pd=148.8u ps=148.8u ; 200 uA, VBE/R share
xtail_cascode IB_TAIL tail_gate tail_mid tail_mid sg13_hv_pmos w=200u l=2u ng=20 ad=39.5p as=39.5p pd=217.9u ps=217.9u ; same density as the pair
xrtail_filter cascode_gate tail_gate GND rppd w=0.5u l=100u b=0 ; 52 kohm, no DC current
xctail_filter tail_gate VCC_FE cap_cmim w=36u l=36u ; 1.9 pF, gate follows VCC_FE above 1.6 MHz

* level-shift tracking
xrshift VCC_FE shift_top GND rppd w=1u l=63.84u b=0 ; 16.6 kohm, 58 uA at tt
xqshift_top shift_top shift_top shift_stack GND npn13G2 Nx=1 selft=0 ; 2 VBE stack
xqshift_bottom shift_stack shift_stack GND GND npn13G2 Nx=1 selft=0 ; 2 VBE stack
xqshift_mirror shift_mirror shift_stack GND GND npn13G2 Nx=1 selft=0 ; copies the stack current
xqshift_cascode shift_diode shift_top shift_mirror GND npn13G2 Nx=1 selft=0 ; holds the mirror at one VBE
* The gain is twice what the stack alone needs, so that the shift follows VCC_FE one to one.
* The offset mix lets the shift grow with temperature as the VGA's VBE falls.
xshift_offset_ptat shift_offset_mid ptat_gate VCC_FE VCC_FE sg13_hv_pmos w=25u l=2u ng=2 ad=6.625p as=6.625p pd=38.56u ps=38.56u ; 0.75 V / 16.6 kohm, PTAT share
xshift_offset_ctat shift_offset_mid ctat_gate VCC_FE VCC_FE sg13_hv_pmos w=20.4u l=2u ng=2 ad=5.4p as=5.4p pd=32.4u ps=32.4u ; VBE/R share
xshift_offset_cascode shift_diode cascode_gate shift_offset_mid shift_offset_mid sg13_hv_pmos w=45.4u l=2u ng=4 ad=10.6p as=10.6p pd=58.9u ps=58.9u ; same as mirror
xshift_diode shift_mid shift_diode VCC_FE VCC_FE sg13_hv_pmos w=12u l=2u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; 12 uA difference current
xshift_diode_cascode shift_diode cascode_gate shift_mid shift_mid sg13_hv_pmos w=12u l=2u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; same as mirror
xshift_out shift_out_mid shift_diode VCC_FE VCC_FE sg13_hv_pmos w=100u l=2u ng=10 ad=20.5p as=20.5p pd=114.1u ps=114.1u ; ratio 8.3, 100 uA at tt
xshift_out_cascode IB_LS cascode_gate shift_out_mid shift_out_mid sg13_hv_pmos w=100u l=2u ng=10 ad=20.5p as=20.5p pd=114.1u ps=114.1u ; same as mirror

* bleed tracking
* The bleed sets the VGA output common mode. Its reference is (VCC_FE - VBE)/R plus a share
* of VBE/R, less 0.7 (VCC_OUT - VBE)/R, so that the common mode ignores VCC_FE and rises 0.7 V per
* volt of VCC_OUT, as the output stack needs.
xrbleed VCC_FE bleed_top GND rppd w=1u l=36.8u b=0 ; 9.6 kohm, R of the law, 400 times the VGA's 24 ohm
xcbleed_law VCC_FE bleed_top cap_cmim w=25.8u l=25.8u ; 1 pF, zero near 16 MHz against the pole of the law's mirrors
xqbleed bleed_top bleed_top GND GND npn13G2 Nx=10 selft=0 ; low density, near the VBE/R cell
xqbleed_mirror bleed_mirror bleed_top GND GND npn13G2 Nx=10 selft=0 ; copies the diode current
xqbleed_cascode bleed_diode shift_top bleed_mirror GND npn13G2 Nx=10 selft=0 ; holds the mirror at one VBE
xrbleed_supply VCC_OUT supply_top GND rppd w=1u l=49u b=0 ; 12.75 kohm, R/0.7 less the mirror's loss
xqbleed_supply supply_top supply_top GND GND npn13G2 Nx=1 selft=0 ; diode
xqbleed_supply_mirror bleed_top supply_top GND GND npn13G2 Nx=1 selft=0 ; takes 0.7 (VCC_OUT - VBE)/R from the diode
xbleed_offset bleed_offset_mid ctat_gate VCC_FE VCC_FE sg13_hv_pmos w=43u l=2u ng=4 ad=10.1p as=10.1p pd=56.2u ps=56.2u ; VBE/R, sets the level and the slope over temperature
xbleed_offset_cascode bleed_top cascode_gate bleed_offset_mid bleed_offset_mid sg13_hv_pmos w=43u l=2u ng=4 ad=10.1p as=10.1p pd=56.2u ps=56.2u ; same as mirror
xbleed_diode bleed_mid bleed_diode VCC_FE VCC_FE sg13_hv_pmos w=25u l=2u ng=2 ad=6.625p as=6.625p pd=38.56u ps=38.56u ; 36 uA at tt
xbleed_diode_cascode bleed_diode cascode_gate bleed_mid bleed_mid sg13_hv_pmos w=25u l=2u ng=2 ad=6.625p as=6.625p pd=38.56u ps=38.56u ; same as mirror
xbleed_out bleed_out_mid bleed_diode VCC_FE VCC_FE sg13_hv_pmos w=100u l=2u ng=10 ad=20.5p as=20.5p pd=114.1u ps=114.1u ; ratio 4
xbleed_out_cascode IB_BLEED cascode_gate bleed_out_mid bleed_out_mid sg13_hv_pmos w=100u l=2u ng=10 ad=20.5p as=20.5p pd=114.1u ps=114.1u ; same as mirror

* gate decoupling
xcptat_gate VCC_FE ptat_gate cap_cmim w=30u l=30u ; 1.35 pF, gate follows VCC_FE
xcctat_gate VCC_FE ctat_gate cap_cmim w=30u l=30u ; 1.35 pF, gate follows VCC_FE
xccascode_gate VCC_FE cascode_gate cap_cmim w=30u l=30u ; 1.35 pF, gate follows VCC_FE

* estimated wire loads
* Each output runs across the die to its block.
cwbuf IB_BUF GND 20f ; estimated wire load
cwls IB_LS GND 20f ; estimated wire load
cwvga IB_VGA GND 20f ; estimated wire load
cwbleed IB_BLEED GND 20f ; estimated wire load
cwtail IB_TAIL GND 20f ; estimated wire load
cwout IB_OUT GND 20f ; estimated wire load
.ends bias
