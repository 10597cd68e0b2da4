* Production test path
.subckt test_block INP INN OUTP TEST TEN D0 D1 TRST_N TSTART VCC_FE VDD_DIG GND

* pin pull-downs
xrtrst_pull TRST_N GND GND rhigh w=0.5u l=184u b=0 ; 500 kohm, 2.6 uA at 1.32 V
xrtstart_pull TSTART GND GND rhigh w=0.5u l=184u b=0 ; 500 kohm, 2.6 uA at 1.32 V

* enable translator
* The pull-down needs both TEN and VDD_DIG, and the pull-up is a resistor, so that the
* enable is defined low whenever the logic supply is absent. VDD_DIG only sees a gate.
xrten_pull VCC_FE ten_low GND rhigh w=0.5u l=92u b=0 ; 250 kohm, 10 uA when asserted
xten_switch ten_low TEN ten_series GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; strong against 10 uA at 1.08 V
xten_supply ten_series VDD_DIG GND GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; strong against 10 uA at 1.08 V
xten_inv_n test_enable ten_low GND GND sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; inverter
xten_inv_p test_enable ten_low VCC_FE VCC_FE sg13_hv_pmos w=20u l=0.5u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u ; sources the 200 uA reference

* D0 translator
xrd0_pull VCC_FE d0_low GND rhigh w=0.5u l=92u b=0 ; 250 kohm, 10 uA when high
xd0_switch d0_low D0 GND GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; strong against 10 uA at 1.08 V
xd0_inv_n d0_high d0_low GND GND sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inverter
xd0_inv_p d0_high d0_low VCC_FE VCC_FE sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; inverter
xd0_buf_n d0_return d0_high GND GND sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inverter
xd0_buf_p d0_return d0_high VCC_FE VCC_FE sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; inverter

* D1 translator
xrd1_pull VCC_FE d1_low GND rhigh w=0.5u l=92u b=0 ; 250 kohm, 10 uA when high
xd1_switch d1_low D1 GND GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; strong against 10 uA at 1.08 V
xd1_inv_n d1_high d1_low GND GND sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inverter
xd1_inv_p d1_high d1_low VCC_FE VCC_FE sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; inverter
xd1_buf_n d1_return d1_high GND GND sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inverter
xd1_buf_p d1_return d1_high VCC_FE VCC_FE sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; inverter

* DAC reference
xrdac_ref test_enable dac_ref GND rppd w=1u l=30u b=0 ; 7.8 kohm, 200 uA at tt
xdac_diode dac_ref dac_ref GND GND sg13_hv_nmos w=20u l=0.5u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u ; reference unit

* DAC segments
* The segments only sink. A matched source into each node would have to lift one node above
* VCC_FE with the inputs open, so the input common mode drops instead by a fixed 75 mV in
* every code (25 ohm times the 3 mA total).
xmsb_sink msb_tail dac_ref GND GND sg13_hv_nmos w=200u l=0.5u ng=20 ad=39.5p as=39.5p pd=217.9u ps=217.9u ; 2 mA, ten units
xmsb_to_inn INN d1_high msb_tail GND sg13_hv_nmos w=40u l=0.5u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u ; steering switch
xmsb_to_inp INP d1_return msb_tail GND sg13_hv_nmos w=40u l=0.5u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u ; steering switch
xlsb_sink lsb_tail dac_ref GND GND sg13_hv_nmos w=100u l=0.5u ng=10 ad=20.5p as=20.5p pd=114.1u ps=114.1u ; 1 mA, five units
xlsb_to_inn INN d0_high lsb_tail GND sg13_hv_nmos w=20u l=0.5u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u ; steering switch
xlsb_to_inp INP d0_return lsb_tail GND sg13_hv_nmos w=20u l=0.5u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u ; steering switch

* output tap
xrtap1 OUTP tap_upper GND rppd w=2u l=192u b=0 ; 25 kohm unit, 3 sigma ratio 0.3%
xrtap2 tap_upper tap_middle GND rppd w=2u l=192u b=0 ; 25 kohm unit
xrtap3 tap_middle tap GND rppd w=2u l=192u b=0 ; 25 kohm unit
xrtap4 tap GND GND rppd w=2u l=192u b=0 ; 25 kohm unit, ratio 1/4

* follower bias
xfollower_sink follower_gate dac_ref GND GND sg13_hv_nmos w=30u l=0.5u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u ; 1.5 units, 300 uA
xfollower_diode follower_gate follower_gate VCC_FE VCC_FE sg13_hv_pmos w=200u l=2u ng=20 ad=39.5p as=39.5p pd=217.9u ps=217.9u ; matches the source
xfollower_off follower_gate test_enable VCC_FE VCC_FE sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the source off
xfollower_source TEST follower_gate VCC_FE VCC_FE sg13_hv_pmos w=200u l=2u ng=20 ad=39.5p as=39.5p pd=217.9u ps=217.9u ; long channel for gain

* test follower
xfollower GND tap TEST TEST sg13_hv_pmos w=500u l=0.5u ng=50 ad=96.5p as=96.5p pd=529.3u ps=529.3u ; gm above 2 mS, body on source

* estimated wire loads
cwdp INP GND 5f ; estimated wire load, DAC switch to the input node
cwdn INN GND 5f ; estimated wire load, DAC switch to the input node
cwtap tap GND 5f ; estimated wire load
cwtest TEST GND 20f ; estimated wire load, run to the pad
cwen test_enable GND 5f ; estimated wire load
.ends test_block
