* Transistors on the model bench's short PAM4 pattern
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice

* channel under test
xdut inp inn outp outn eam vgain vpeak vshift test ten d0 d1 trst_n tstart vcc_fe vcc_out vdd_dig 0 channel
.include @ROOT@/benches/load.spice
.include @ROOT@/benches/supplies.spice

vgn vgain 0 {vdd}
vten ten 0 0
vd0 d0 0 0
vd1 d1 0 0

* differential EMF from 50 ohm sources
* The pattern holds unit PAM4 levels, and drive sets its peak EMF.
.include @DIR@/pattern.spice
vcm cm 0 {vdd-0.1}
vdrive drive 0 @DRIVE@
bip srcp 0 v = v(cm) + 0.5*v(drive)*v(pattern)
bin srcn 0 v = v(cm) - 0.5*v(drive)*v(pattern)
rsp srcp inp 50
rsn srcn inn 50

.control
set wr_vecnames
set wr_singlescale
save anode eam
tran 0.25p @STOP@ 0 0.5p
let veam = v(anode)-v(eam)
wrdata @DIR@/@NAME@.txt veam
.endc
.end
