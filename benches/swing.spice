* Compression at 1 GHz
.include fixture.spice
.include supplies.spice
.include datamode.spice

vgn vgain 0 {vdd}

* amplitude steps, 4 ns each, 20 mV to 600 mV a side
vamp stepamp 0 pwl(0 0.02 4n 0.02 4.001n 0.0276 8n 0.0276 8.001n 0.0381 12n 0.0381 12.001n 0.0525 16n 0.0525
+ 16.001n 0.0725 20n 0.0725 20.001n 0.1 24n 0.1 24.001n 0.138 28n 0.138 28.001n 0.19 32n 0.19
+ 32.001n 0.262 36n 0.262 36.001n 0.33 40n 0.33 40.001n 0.4 44n 0.4 44.001n 0.48 48n 0.48 48.001n 0.6 52n 0.6)
bip srcp 0 v = {vdd-0.1} + v(stepamp)*sin(2*pi*1e9*time)
bin srcn 0 v = {vdd-0.1} - v(stepamp)*sin(2*pi*1e9*time)

.control
set wr_vecnames
set wr_singlescale
tran 1p 52n 0 2p
let amp = v(stepamp)
let vin = v(inp)-v(inn)
let veam = v(anode)-v(eam)
wrdata swing.txt amp vin veam
.endc
.end
