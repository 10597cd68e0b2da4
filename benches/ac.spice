* AC response at maximum gain
.include fixture.spice
.include supplies.spice
.include datamode.spice

vgn vgain 0 {vdd}

* differential EMF, 1 V in AC
vcm cm 0 {vdd-0.1}
vdif dif 0 dc 0 ac 1
eip srcp cm dif 0 0.5
ein srcn cm dif 0 -0.5

.control
set wr_vecnames
set wr_singlescale

* low-frequency gain from a DC sweep
* ngspice's AC gets the HBT self-heating term wrong below a few hundred MHz, while a DC
* sweep settles the thermal nodes as they settle at 1 MHz.
dc vdif -2m 2m 2m
let veam = v(anode)-v(eam)
wrdata dc.txt veam

ac dec 40 1e8 1e11
let gain_db = db(mag(v(anode)-v(eam)) + 1e-15)
wrdata ac.txt gain_db
.endc
.end
