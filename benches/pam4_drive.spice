* PAM4 drive at the inputs
.include pam4_prbs7.spice

* drive the inputs from node drive
* The including bench sets vppd and node drive: the PRBS7 PAM4 of node pam, or a waveform of its own.
vcm cm 0 {vdd-0.1}
xpam pam 0 pam4_prbs7
eip srcp cm drive 0 {vppd/2}
ein srcn cm drive 0 {-vppd/2}
