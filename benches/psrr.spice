* Front-end supply rejection
.include fixture.spice
.include supplies.spice
.include datamode.spice

.param acfe=1
vgn vgain 0 {vdd}
vip srcp 0 dc {vdd-0.1}
vin srcn 0 dc {vdd-0.1}

.control
set wr_vecnames
set wr_singlescale
ac dec 20 1e3 1e10
let gain_db = db(mag(v(anode)-v(eam)) + 1e-15)
wrdata psrr.txt gain_db
.endc
.end
