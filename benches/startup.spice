* Bias start-up
.include fixture.spice

.param iph=0 start_level=0 fe_start=0 out_start=1m
vgn vgain 0 {vdd}
vten ten 0 0
vd0 d0 0 0
vd1 d1 0 0

* supplies ramp over 1 ms each, from start_level of their value
vfe vcc_fe 0 pwl(0 {start_level*vdd} {fe_start+10n} {start_level*vdd} {fe_start+1m} {vdd})
vco vcc_out 0 pwl(0 {start_level*vcco} {out_start+10n} {start_level*vcco} {out_start+1m} {vcco})
vdg vdd_dig 0 {vdig}
veb eam 0 {veam}

* input sources powered from the same rail
bip srcp 0 v = max(v(vcc_fe) - 0.1, 0)
bin srcn 0 v = max(v(vcc_fe) - 0.1, 0)
rsp srcp inp 50
rsn srcn inn 50

* bias state at the start of each run: gates pulled to 0 V force a start, gates at the
* supply hold the reference at zero current
.param zero_start=0
.ic v(xdut.xbias.ptat_gate)={zero_start*vdd} v(xdut.xbias.ctat_gate)={zero_start*vdd}
+ v(xdut.xbias.cascode_gate)={zero_start*vdd} v(xdut.xbias.tail_gate)={zero_start*vdd}
+ v(xdut.xbias.shift_diode)={zero_start*vdd} v(xdut.xbias.bleed_diode)={zero_start*vdd}

* 1 Gohm shunts let the zero-current operating point converge, and the runs keep short
* steps because the self-heating HBTs stall near zero current. A gmin of 10 pS lets the forced
* start of a reference without its kick pass 28 ns at ss_hot, where the default stalled.
.option rshunt=1e9 gmin=1e-11

.control
* forced start
alterparam start_level=1
reset
tran 10n 50u 0 10n
meas tran front_ref avg i(vfe) from=48u to=50u
meas tran output_ref avg i(vco) from=48u to=50u
set front_ref = "$&front_ref"
set output_ref = "$&output_ref"

* front end first, then output stage
alterparam start_level=0
alterparam fe_start=0
alterparam out_start=1m
reset
tran 1u 2.2m 0 1u
meas tran front_a avg i(vfe) from=2.15m to=2.2m
meas tran output_a avg i(vco) from=2.15m to=2.2m
let bias_ratio = front_a/$front_ref
print bias_ratio
let bias_ratio = output_a/$output_ref
print bias_ratio

* output stage first
alterparam fe_start=1m
alterparam out_start=0
reset
tran 1u 2.2m 0 1u
meas tran front_b avg i(vfe) from=2.15m to=2.2m
meas tran output_b avg i(vco) from=2.15m to=2.2m
let bias_ratio = front_b/$front_ref
print bias_ratio
let bias_ratio = output_b/$output_ref
print bias_ratio

* from zero current with the supplies up
* A uic start stalls at the first step in the self-heating HBT model, so the reference gates
* are held at the supply through .ic instead. The run is read after 3 us, because the 1 Gohm
* shunts alone start a reference with no kick within some tens of microseconds. Steps of 10 ns
* stalled at ff_hot where such a reference crept up, so the steps are 2 ns.
alterparam start_level=1
alterparam zero_start=1
reset
tran 2n 3u 0 2n
meas tran front_c avg i(vfe) from=2.8u to=3u
meas tran output_c avg i(vco) from=2.8u to=3u
let bias_ratio = front_c/$front_ref
print bias_ratio
let bias_ratio = output_c/$output_ref
print bias_ratio
.endc
.end
