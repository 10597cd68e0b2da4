* Peak VCE and stripe current of the HBTs
.include fixture.spice
.include supplies.spice
.include datamode.spice
.include pam4_drive.spice
.include hbts.spice

.param vppd=1.2
vgn vgain 0 {vdd}

* A gmin of 100 pS: with the default 1 pS the square-and-PAM4 run stopped with timestep too small on the
* bias start-up device at the pattern's last edge (ff_cold, 0 mA).
.options gmin=1e-10

* input: a held level, a 1.2 Vppd square, short bursts and 1.2 Vppd PAM4
* In a DC analysis time is 0, where the square and the burst sit at -release, so hold from 0 to 2
* sweeps -1 to +1 with release at 1. Every transient starts from the operating point of its hold,
* with each device at its held temperature.
* The gates switch from square to PAM4 at 4 ns. A B-source that tests time misreads it in a DC
* sweep, so the switch is made by sources whose DC values pick the square.
vhold hold 0 dc 0
.param release=1 burst=71.43p mode=0
vsquare square 0 pulse({-release} {release} 0.2n 20p 20p 0.98n 2n)
vsquare_gate square_gate 0 pulse(1 0 4n 20p 20p 1 2)
vpam_gate pam_gate 0 pulse(0 1 4n 20p 20p 1 2)
vburst burst 0 pwl(0 {-release} 0.1n {-release} 0.12n {release} {0.1n+burst} {release} {0.12n+burst} {-release})
bdrive drive 0 v = v(hold) + (1 - {mode})*(v(square)*v(square_gate) + v(pam)*v(pam_gate)) + {mode}*v(burst)

.control
set current = ".qnpn13g2[ic]"
let count = $#hbt

* save the collector currents
* The drawn core's parallel devices lose their names in extraction, so its current comes from the
* network: a fully steered side carries both tails and its keep-alive.
save all
let n = 1
while n < count
  set name = $hbt[$&n]
  let k = n + 2
  let stage = $hbt[$&k]
  if stage < 2
    save @q.xdut.$name$current
  end
  let n = n + 7
end
save @n.xdut.xnet.xmkp.nsg13_hv_nmos[ids] @n.xdut.xnet.xmkn.nsg13_hv_nmos[ids]
save @n.xdut.xnet.xmkap.nsg13_hv_nmos[ids] @n.xdut.xnet.xmkan.nsg13_hv_nmos[ids]

* held levels over the whole input range
dc vhold 0 2 0.05
let vce_peak_v = 0
let vce_channel_v = 0
let ic_stripe_ma = 0
let n = 1
while n < count
  set name = $hbt[$&n]
  let k = n + 2
  let stage = $hbt[$&k]
  let k = n + 3
  set c = $hbt[$&k]
  let k = n + 5
  set e = $hbt[$&k]
  let k = n + 6
  let stripes = $hbt[$&k]
  let vce = vecmax(v($c) - v($e))
  if vce > vce_channel_v
    let vce_channel_v = vce
    set worst_channel = $name
  end
  if stage > 0 & vce > vce_peak_v
    let vce_peak_v = vce
    set worst_stage = $name
  end
  if stage < 2
    let ic = 1e3*vecmax(@q.xdut.$name$current)/stripes
    if ic > ic_stripe_ma
      let ic_stripe_ma = ic
      set worst_stripe = $name
    end
  end
  let n = n + 7
end

* bound the drawn core from its tails: two Nx=9 a side, one Nx=8 auxiliary device a side
let main_side = @q.xdut.xnet.xqt1a.qnpn13g2[ic] + @q.xdut.xnet.xqt1b.qnpn13g2[ic]
let main_side = main_side + @q.xdut.xnet.xqt2a.qnpn13g2[ic] + @q.xdut.xnet.xqt2b.qnpn13g2[ic]
let main_side = main_side + @n.xdut.xnet.xmkp.nsg13_hv_nmos[ids] + @n.xdut.xnet.xmkn.nsg13_hv_nmos[ids]
let ic = 1e3*vecmax(main_side)/18
if ic > ic_stripe_ma
  let ic_stripe_ma = ic
  set worst_stripe = "output core, main and cascode"
end
let aux_side = @q.xdut.xnet.xqta1.qnpn13g2[ic] + @q.xdut.xnet.xqta2.qnpn13g2[ic]
let aux_side = aux_side + @n.xdut.xnet.xmkap.nsg13_hv_nmos[ids] + @n.xdut.xnet.xmkan.nsg13_hv_nmos[ids]
let ic = 1e3*vecmax(aux_side)/8
if ic > ic_stripe_ma
  let ic_stripe_ma = ic
  set worst_stripe = "output core, auxiliary"
end
echo held: output stage $worst_stage, channel $worst_channel, stripe current $worst_stripe
let held_vce_v = vce_peak_v
print held_vce_v
print ic_stripe_ma

* square and PAM4 out of the hold at -1, the square's first excursion out of the hold at +1, and
* bursts of 2, 4 and 10 UI at 28 GBd out of each hold, each run at least 0.4 ns past its last edge
* Steps of 1 ps at most: with 2 ps the run at ss_cold without photocurrent stopped with timestep too small
* on the bias start-up device at a square edge.
set peak = "$&vce_peak_v"
set channel = "$&vce_channel_v"
set worst_run = "held levels"
foreach release 1 -1
  foreach burst 0 71.43e-12 142.86e-12 357.14e-12
    alterparam release = $release
    if $burst = 0
      alterparam mode = 0
      if $release = 1
        let stop = 5.6e-9
      else
        let stop = 1.62e-9
      end
    else
      alterparam mode = 1
      alterparam burst = $burst
      let stop = $burst + 520e-12
    end
    reset
    tran 1p $&stop 0 1p
    let vce_peak_v = $peak
    let vce_channel_v = $channel
    let n = 1
    while n < count
      set name = $hbt[$&n]
      let k = n + 2
      let stage = $hbt[$&k]
      let k = n + 3
      set c = $hbt[$&k]
      let k = n + 5
      set e = $hbt[$&k]
      let vce = vecmax(v($c) - v($e))
      if vce > vce_channel_v
        let vce_channel_v = vce
        set worst_channel = $name
      end
      if stage > 0 & vce > vce_peak_v
        let vce_peak_v = vce
        set worst_stage = $name
        set worst_run = "release $release, burst $burst s (0 for the square)"
      end
      let n = n + 7
    end
    set peak = "$&vce_peak_v"
    set channel = "$&vce_channel_v"
  end
end
echo overall: output stage $worst_stage, channel $worst_channel
echo output stage peak in the run with $worst_run
print vce_peak_v vce_channel_v
.endc
.end
