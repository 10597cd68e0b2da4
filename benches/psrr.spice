* Front-end supply rejection
.include fixture.spice
.include datamode.spice

vgn vgain 0 {vdd}
vip srcp 0 dc {vdd-0.1}
vin srcn 0 dc {vdd-0.1}

* add ripple sources to VCC_FE
* The tone phases come from a search for a low crest factor (2.5, against 2.8 with equal phases), so the
* nine 4 mV tones peak at 21 mV.
.param ripple=4m
vfe vcc_fe fe1 dc {vdd} ac 1
vstep fe1 fe2 dc 0
vtone1 fe2 fe3 dc 0 sin(0 {ripple} 1meg 0 0 350)
vtone2 fe3 fe4 dc 0 sin(0 {ripple} 2meg 0 0 250)
vtone3 fe4 fe5 dc 0 sin(0 {ripple} 5meg 0 0 145)
vtone4 fe5 fe6 dc 0 sin(0 {ripple} 10meg 0 0 175)
vtone5 fe6 fe7 dc 0 sin(0 {ripple} 20meg 0 0 95)
vtone6 fe7 fe8 dc 0 sin(0 {ripple} 50meg 0 0 20)
vtone7 fe8 fe9 dc 0 sin(0 {ripple} 100meg 0 0 5)
vtone8 fe9 fe10 dc 0 sin(0 {ripple} 200meg 0 0 95)
vtone9 fe10 0 dc 0 sin(0 {ripple} 500meg 0 0 200)
vco vcc_out 0 {vcco}
vdg vdd_dig 0 {vdig}
veb eam 0 {veam}

.control
set wr_vecnames
set wr_singlescale
save vcc_fe anode eam

* sweep VCC_FE by 10 mV
* ngspice's AC gets the HBT self-heating term wrong below about 1 GHz, so the bench reads DC from a sweep,
* the band up to 500 MHz from a ripple transient and 700 MHz to 1 GHz from AC.
dc vstep -10m 10m 10m
let supply = v(vcc_fe)
let veam = v(anode)-v(eam)
wrdata psrr_dc.txt supply veam

* run the ripple transient
* It settles for 0.5 us before the 1 us window of the DFT. Its 100 ps step gives 20 points a cycle of the
* 500 MHz tone, and the data path needs no finer step here.
tran 100p 1.5u 0.4u 100p
let supply = v(vcc_fe)
let veam = v(anode)-v(eam)
wrdata psrr.txt supply veam

* read 700 MHz to 1 GHz in AC
ac lin 4 0.7g 1g
let gain_db = db(mag((v(anode)-v(eam))/v(vcc_fe)) + 1e-15)
wrdata psrr_ac.txt gain_db
.endc
.end
