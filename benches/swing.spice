* Compression at 1 GHz
.include fixture.spice
.include supplies.spice
.include datamode.spice

vgn vgain 0 {vdd}

* step the amplitude
* A step of 20 mV a side gives the reference gain, and six from 170 to 290 mV bracket the 1 dB point. Each
* lasts 2.5 ns and starts at a zero crossing of the tone, and the post reads one whole cycle from its middle.
vamp stepamp 0 pwl(0 0.02 2.5n 0.02 2.501n 0.17 5n 0.17 5.001n 0.19 7.5n 0.19 7.501n 0.21 10n 0.21
+ 10.001n 0.235 12.5n 0.235 12.501n 0.26 15n 0.26 15.001n 0.29 17.5n 0.29)
bip srcp 0 v = {vdd-0.1} + v(stepamp)*sin(2*pi*1e9*time)
bin srcn 0 v = {vdd-0.1} - v(stepamp)*sin(2*pi*1e9*time)

.control
set wr_vecnames
set wr_singlescale
save stepamp inp inn anode eam
* run at 10 ps
* The step resolves the tone up to its fifth harmonic.
tran 10p 17.5n 0 10p
let amp = v(stepamp)
let vin = v(inp)-v(inn)
let veam = v(anode)-v(eam)
wrdata swing.txt amp vin veam
.endc
.end
