* Channel model in the channel's load
.include @ROOT@/spice/lumped_inductor.spice
.include @DIR@/model_parameters.spice
.param vdd=@VDD@ vcco=@VCCO@ vdig=@VDIG@

* model under test
ndut inp inn outp test vgain ten d0 d1 vcc_fe 0 eam_fitted
.include @ROOT@/benches/load.spice
.include @ROOT@/benches/supplies.spice
vgn vgain 0 {vdd}

* differential EMF from 50 ohm sources
* The pattern holds unit PAM4 levels, and drive sets its peak EMF.
.include @DIR@/pattern.spice
vcm cm 0 {vdd-0.1}
vdif dif 0 dc 0 ac 1
vdrive drive 0 @DRIVE@
bip srcp 0 v = v(cm) + 0.5*(v(dif) + v(drive)*v(pattern))
bin srcn 0 v = v(cm) - 0.5*(v(dif) + v(drive)*v(pattern))
rsp srcp inp 50
rsn srcn inn 50
.include @DIR@/logic.spice
.control
pre_osdi @DIR@/eam_driver.osdi
set wr_vecnames
set wr_singlescale
@ANALYSIS@
.endc
.end
