* Test sequence with the sequencer
.include fixture.spice
.include supplies.spice

.param iph=0
vgn vgain 0 {vdd}

* tester: reset, two starts, and a clock that slows from 10 MHz to 1 MHz
vrst trst_n 0 pwl(0 0 0.25u 0 0.251u {vdig})
vstart tstart 0 pwl(0 0 0.42u 0 0.421u {vdig} 0.7u {vdig} 0.701u 0 5.2u 0 5.201u {vdig} 7.5u {vdig} 7.501u 0)
vfast fast 0 pulse(0 {vdig} 50n 1n 1n 49n 100n)
vslow slow 0 pulse(0 {vdig} 4.5u 1n 1n 499n 1u)
bclock tck 0 v = time < 4.23u ? v(fast) : v(slow)

* sequencer in Icarus
abridge_in [tck trst_n tstart] [dtck dtrst dstart] tester_in
.model tester_in adc_bridge(in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=10p fall_delay=10p)
asequencer [dtck dtrst dstart] [dten dcode1 dcode0 dstrobe] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
abridge_out [dten dcode1 dcode0 dstrobe] [ten d1 d0 tstrobe] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdig} t_rise=1n t_fall=1n)
rstrobe tstrobe 0 1meg

.control
tran 2n 38u 0 20n
let half = v(vdd_dig)[0]/2

* strobes of the fast sequence
meas tran strobe_area integ v(tstrobe) from=0 to=4.2u
let strobes = floor(strobe_area/(2*half*100n) + 0.5)

* TEST at each strobe, fast and slow
meas tran fast1 find v(test) when v(tstrobe)=$&half rise=1
meas tran fast2 find v(test) when v(tstrobe)=$&half rise=2
meas tran fast3 find v(test) when v(tstrobe)=$&half rise=3
meas tran fast4 find v(test) when v(tstrobe)=$&half rise=4
meas tran slow1 find v(test) when v(tstrobe)=$&half rise=5
meas tran slow2 find v(test) when v(tstrobe)=$&half rise=6
meas tran slow3 find v(test) when v(tstrobe)=$&half rise=7
meas tran slow4 find v(test) when v(tstrobe)=$&half rise=8

* error in shares of the mean step
let step = abs(slow4-slow1)/3
let settle_error_pct = 100*abs(fast1-slow1)/step
if 100*abs(fast2-slow2)/step > settle_error_pct
  let settle_error_pct = 100*abs(fast2-slow2)/step
end
if 100*abs(fast3-slow3)/step > settle_error_pct
  let settle_error_pct = 100*abs(fast3-slow3)/step
end
if 100*abs(fast4-slow4)/step > settle_error_pct
  let settle_error_pct = 100*abs(fast4-slow4)/step
end
print strobes settle_error_pct
.endc
.end
