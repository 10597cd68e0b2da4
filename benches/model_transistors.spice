* Transistor runs for the channel model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice

* channel under test
xdut inp inn outp outn eam vgain vpeak vshift test ten d0 d1 trst_n tstart vcc_fe vcc_out vdd_dig 0 channel
.include @ROOT@/benches/load.spice
.include @ROOT@/benches/supplies.spice

vgn vgain 0 {vdd}
vten ten 0 0
vd0 d0 0 0
vd1 d1 0 0

* differential EMF from 50 ohm sources
* dif carries the DC sweep and AC, step the thermal step, and wave the 1 GHz sine, whose peak is
* stepamp times scale.
vcm cm 0 {vdd-0.1}
vdif dif 0 dc 0 ac 1
vstep step 0 pulse(0 0 0.2n 10p 10p 1 2)
vscale scale 0 0
vamp stepamp 0 pwl(0 0.05 2n 0.05 2.001n 0.2 4n 0.2 4.001n 0.35 6n 0.35 6.001n 0.45 8n 0.45
+ 8.001n 0.55 10n 0.55 10.001n 0.65 12n 0.65 12.001n 0.75 14n 0.75)
bwave wave 0 v = v(stepamp)*v(scale)*sin(2*pi*1e9*time)
bip srcp 0 v = v(cm) + 0.5*(v(dif) + v(step) + v(wave))
bin srcn 0 v = v(cm) - 0.5*(v(dif) + v(step) + v(wave))
rsp srcp inp 50
rsn srcn inn 50

* probes of the output impedance and the follower
iinj 0 outp dc 0 ac 0
itest 0 test dc 0

.control
set wr_vecnames
set wr_singlescale
let top = @VDD@
let quarter = top/4
let high = @VDIG@

* output level against photocurrent
dc ieam 0 10m 5m
let outp = v(outp)
wrdata @DIR@/photo.txt outp
alter ieam dc = 10m

* low-frequency gain against VGAIN, 10 mA
* VGAIN is swept at two EMFs, because a two-source DC sweep upsets the sweeps that follow it.
alter vdif dc = -2m
dc vgn 0 $&top $&quarter
let emf = v(dif)
let vin = v(inp)-v(inn)
let gain_control = v(vgain)
let outp = v(outp)
wrdata @DIR@/gain_low emf vin gain_control outp
alter vdif dc = 2m
dc vgn 0 $&top $&quarter
let emf = v(dif)
let vin = v(inp)-v(inn)
let gain_control = v(vgain)
let outp = v(outp)
wrdata @DIR@/gain_high emf vin gain_control outp
alter vdif dc = 0

* AC from the input, then into the output
ac dec 40 1e9 1e11
let emf_per_volt = 1/mag(v(outp)[0])
set emf_per_volt = "$&emf_per_volt"
let outp_re = real(v(outp))
let outp_im = imag(v(outp))
let load_re = real(i(vbond))
let load_im = imag(i(vbond))
let vin_re = real(v(inp)-v(inn))
let vin_im = imag(v(inp)-v(inn))
let anode_re = real(v(anode))
let anode_im = imag(v(anode))
let pin_re = real(v(inp))
let pin_im = imag(v(inp))
let source_re = real(v(srcp))
let source_im = imag(v(srcp))
wrdata @DIR@/ac_drive.txt outp_re outp_im load_re load_im anode_re anode_im vin_re vin_im pin_re pin_im source_re source_im
alter @vdif[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e9 1e11
let outp_re = real(v(outp))
let outp_im = imag(v(outp))
let load_re = real(i(vbond))
let load_im = imag(i(vbond))
wrdata @DIR@/ac_load.txt outp_re outp_im load_re load_im
alter @iinj[acmag] = 0
alter @vdif[acmag] = 1

* thermal step
alter @vstep[pulse] = [ 0 20m 0.2n 10p 10p 1 2 ]
tran 20p 40n 0 100p
let vin = v(inp)-v(inn)
let outp = v(outp)
wrdata @DIR@/step.txt vin outp
alter @vstep[pulse] = [ 0 0 0.2n 10p 10p 1 2 ]

* isothermal compression at 1 GHz
* stepamp holds the output peaks from the small-signal gain at 1 GHz, 0.05 V as the reference and six
* from 0.2 to 0.75 V around the 1 dB point. Each lasts 2 ns, and the fit reads its last whole cycle.
alter vscale dc = $emf_per_volt
tran 10p 14n 0 10p
let amp = v(stepamp)
let vin = v(inp)-v(inn)
let outp = v(outp)
wrdata @DIR@/sine.txt amp vin outp
alter vscale dc = 0

* test path, inputs open, 0 mA
alter ieam dc = 0
alter rsp = 1e9
alter rsn = 1e9
op
let pin_p = v(inp)
let pin_n = v(inn)
let outp = v(outp)
wrdata @DIR@/rest.txt pin_p pin_n outp
alter vten dc = $&high
* Each code gets an operating point of its own: a DC sweep from one code to the next can land on
* another solution of the test-mode circuit.
foreach msb 0 1
  foreach lsb 0 1
    let level = $msb*high
    alter vd1 dc = $&level
    let level = $lsb*high
    alter vd0 dc = $&level
    op
    let pin_p = v(inp)
    let pin_n = v(inn)
    let outp = v(outp)
    let test = v(test)
    wrdata @DIR@/level$msb$lsb pin_p pin_n outp test
  end
end

* follower output resistance, code 3
foreach current -5u 5u
  alter itest dc = $current
  op
  let test = v(test)
  wrdata @DIR@/follower$current test
end
.endc
.end
