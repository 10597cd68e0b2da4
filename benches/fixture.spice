* Channel fixture
.include ../spice/lumped_inductor.spice
.include ../spice/input_buffer.spice
.include ../spice/level_shifter.spice
.include ../spice/vga.spice
.include ../spice/bvd_core.spice
.include ../spice/output_network.spice
.include ../spice/bias.spice
.include ../spice/test_block.spice
.include ../spice/channel.spice

.param iph=0.01 veam=5 vpeak=1.25 vshift=1.25 acfe=0

* channel under test
xdut inp inn outp outn eam vgain vpeak vshift test ten d0 d1 trst_n tstart vcc_fe vcc_out vdd_dig 0 channel

* controls
vpk vpeak 0 {vpeak}
vsh vshift 0 {vshift}

* EAM behind the bond wire
xbond outp anode 0 lumped_inductor l=0.25n q=50 f0=14g cp=10f
ceam anode eam 80f
ieam eam anode {iph}

* test pin load
rtest test 0 100k
ctest test 0 50p
