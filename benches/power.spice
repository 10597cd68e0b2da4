* Power in data mode
.include fixture.spice
.include supplies.spice
.include datamode.spice
.include pam4_drive.spice

.param iph=0 vgain=1.6 vppd=0.4
vgn vgain 0 {vgain}

* PRBS7 PAM4 at the inputs
vdrive drive pam 0

.tran 0.5p 2.1n 0 1p
.meas tran front_a avg i(vfe) from=0.1n to=2.1n
.meas tran output_a avg i(vco) from=0.1n to=2.1n
.meas tran logic_a avg i(vdg) from=0.1n to=2.1n
.meas tran power_mw param='-(vdd*front_a + vcco*output_a + vdig*logic_a)*1e3'
.end
