* PAM4 eye at 28 GBd
.include fixture.spice
.include supplies.spice
.include datamode.spice
.include pam4_drive.spice

.param vppd=0.4 pam4_share=1
vgn vgain 0 {vdd}

* select the drive
* The drive is the PRBS7 PAM4 or a lone symbol at each outer level, plus the AC input. The parameters stand
* bare in the expression, because ngspice misreads a braced one in front of a product. The lone symbols start
* at 6 and 22 UI, so that they fall on the 1/64 UI grid of the correction.
vsymbols symbols 0 pwl(0 0 204.286p 0 224.286p 1 240p 1 260p 0 775.714p 0 795.714p -1 811.429p -1 831.429p 0)
bselect selected 0 v = pam4_share*v(pam) + (1-pam4_share)*v(symbols)
vdrive drive selected dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
save anode eam srcp srcn
save xdut.vop xdut.von xdut.midp xdut.midn xdut.casbp xdut.casbn xdut.colp xdut.coln xdut.auxmidp xdut.auxmidn xdut.auxcb
set target_vpp = 0.75

* estimate the input at 1 GHz
* AC near 1 GHz is isothermal, as the PAM4 levels are. Each analysis makes a new plot, so the figures carry
* over as variables.
ac lin 1 1g 1g
let small_signal_vppd = $target_vpp/(2*mag((v(anode)-v(eam))/(v(srcp)-v(srcn))))
print small_signal_vppd
set small_signal_vppd = "$&small_signal_vppd"

* correct it by lone symbols
* The pulse response is half the difference of the two lone symbols' responses. A peak-distortion eye picks
* the sampling phase as the post's widest eye does, and twice the pulse at that phase is the outer-level swing,
* with its compression. Cursors run from 3 UI before to 8 UI after.
alterparam pam4_share = 0
alterparam vppd = $small_signal_vppd
reset
tran 0.5580357p 1.25n 0 0.5p
linearize v(anode) v(eam)
let response = v(anode)-v(eam)

* find the pulse peak
* ngspice clips an index out of range with only a warning, so the bench stops itself instead.
let pulse = (response[128,1152] - response[1152,2176])/2
let peak = 0
let index = 1
while index < length(pulse)
  if pulse[index] > pulse[peak]
    let peak = index
  end
  let index = index + 1
end
if length(response) < 2177 | peak < 224 | peak > 480
  echo "error: the lone-symbol run does not hold every cursor"
  quit 1
end

* find the widest eye
let widest_eye = -1e3
let offset = -32
while offset <= 32
  let cursor = peak + offset
  let isi = -abs(pulse[cursor])
  let k = -3
  while k <= 8
    let isi = isi + abs(pulse[cursor + 64*k])
    let k = k + 1
  end
  if 2/3*pulse[cursor] - 2*isi > widest_eye
    let widest_eye = 2/3*pulse[cursor] - 2*isi
    let pulse_swing_vpp = 2*pulse[cursor]
  end
  let offset = offset + 1
end
if pulse_swing_vpp <= 0
  echo "error: the lone symbols give no swing"
  quit 1
end
let input_vppd = $small_signal_vppd*$target_vpp/pulse_swing_vpp
print pulse_swing_vpp input_vppd
set input_vppd = "$&input_vppd"

* run the PAM4, then a short run without photocurrent
* At 0 mA the OUTP collector sits 0.3 V lower, and its cascode is forward biased at the peak. The short run's
* 70 symbols cover every level and the delay search.
alterparam pam4_share = 1
alterparam vppd = $input_vppd
set bases = ( von vop casbp casbn von vop auxcb auxcb )
set collectors = ( midp midn colp coln auxmidp auxmidn casbp casbn )
foreach dark 0 1
  if $dark = 0
    reset
    tran 0.25p 5.671n 0 0.5p
  else
    alterparam iph = 0
    reset
    tran 0.25p 2.7n 0 0.5p
  end
  let veam = v(anode)-v(eam)

  * find the largest base-collector voltage of the main pair, the cascodes and the auxiliary pair
  let vbc = -1
  let k = 1
  while k <= 8
    set base = $bases[$&k]
    set collector = $collectors[$&k]
    let junction = vecmax(v(xdut.$base) - v(xdut.$collector))
    if junction > vbc
      let vbc = junction
    end
    let k = k + 1
  end
  if $dark = 0
    wrdata pam4.txt veam
    let vbc_pam4_v = vbc
    print vbc_pam4_v
  else
    wrdata pam4_dark.txt veam
    let vbc_pam4_dark_v = vbc
    print vbc_pam4_dark_v
  end
end
.endc
.end
