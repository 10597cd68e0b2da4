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

* channel under test
xdut inp inn outp outn eam vgain vpeak vshift test ten d0 d1 trst_n tstart vcc_fe vcc_out vdd_dig 0 channel
.include load.spice
