* PAM4 eye at 28 GBd
.include fixture.spice
.include supplies.spice
.include datamode.spice
.include pam4_prbs7.spice

.param vgain=1.6 vppd=0.4
vgn vgain 0 {vgain}

* PRBS7 PAM4, vppd outer levels at the pins
vcm cm 0 {vdd-0.1}
xpam pam 0 pam4_prbs7
eip srcp cm pam 0 {vppd/2}
ein srcn cm pam 0 {-vppd/2}

.control
set wr_vecnames
set wr_singlescale
op
let ve_v = (v(xdut.xcore.e5a)+v(xdut.xcore.e6a))/2
let bvd_tail_v = v(xdut.tail)
let va_v = v(xdut.xnet.va)
let vga_cm_v = (v(xdut.vop)+v(xdut.von))/2
let vga_tail_v = (v(xdut.xvga.ep)+v(xdut.xvga.en))/2
let outp_v = v(outp)
print ve_v bvd_tail_v va_v vga_cm_v vga_tail_v outp_v
tran 0.25p 5.671n 0 0.5p
let veam = v(anode)-v(eam)
wrdata pam4.txt veam
.endc
.end
