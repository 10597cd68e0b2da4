* Peak VCE of the output stage
.include fixture.spice
.include supplies.spice
.include datamode.spice
.include pam4_drive.spice

.param vppd=1.2
vgn vgain 0 {vdd}

* input: held level plus a 1.2 Vppd square, then 1.2 Vppd PAM4
* In a DC analysis time is 0, where the square sits at -1, so hold = 0 and 2 give -1 and +1.
vhold hold 0 dc 0
vsquare square 0 pulse(-1 1 0.2n 20p 20p 0.98n 2n)
bdrive drive 0 v = v(hold) + (time < 4n ? v(square) : v(pam))

.control
let vce_peak_v = 0

* input held at -0.6 V and +0.6 V
dc vhold 0 2 2
let vce = vecmax(v(xdut.midn)-v(xdut.xcore.e5a))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.midn)-v(xdut.xcore.e5b))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.midp)-v(xdut.xcore.e6a))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.midp)-v(xdut.xcore.e6b))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.coln)-v(xdut.midn))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.colp)-v(xdut.midp))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.auxmidn)-v(xdut.xcore.e9))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.auxmidp)-v(xdut.xcore.e10))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.casbn)-v(xdut.auxmidn))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.casbp)-v(xdut.auxmidp))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.tail)-v(xdut.xnet.et1))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.tail)-v(xdut.xnet.et2))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.auxtail)-v(xdut.xnet.eta))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.xnet.tcoll)-v(xdut.xnet.eref))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(vcc_fe)-v(xdut.xnet.tbase))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let held_vce_v = vce_peak_v
print held_vce_v

* square, then PAM4
* A 2 ps step reads every peak within 5 mV of a 1 ps step, at tt and ss_cold.
tran 1p 7n 0 2p
let vce = vecmax(v(xdut.midn)-v(xdut.xcore.e5a))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.midn)-v(xdut.xcore.e5b))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.midp)-v(xdut.xcore.e6a))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.midp)-v(xdut.xcore.e6b))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.coln)-v(xdut.midn))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.colp)-v(xdut.midp))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.auxmidn)-v(xdut.xcore.e9))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.auxmidp)-v(xdut.xcore.e10))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.casbn)-v(xdut.auxmidn))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.casbp)-v(xdut.auxmidp))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.tail)-v(xdut.xnet.et1))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.tail)-v(xdut.xnet.et2))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.auxtail)-v(xdut.xnet.eta))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(xdut.xnet.tcoll)-v(xdut.xnet.eref))
if vce > vce_peak_v
  let vce_peak_v = vce
end
let vce = vecmax(v(vcc_fe)-v(xdut.xnet.tbase))
if vce > vce_peak_v
  let vce_peak_v = vce
end
print vce_peak_v
.endc
.end
