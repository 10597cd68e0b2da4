* Level steps at the test pin
.include fixture.spice
.include supplies.spice

.param iph=0
vgn vgain 0 {vdd}

* test mode; the DC tester leaves the inputs open (input_source=1e9)
.param input_source=1e9
vsp srcp 0 {vdd-0.1}
vsn srcn 0 {vdd-0.1}
rsp srcp inp {input_source}
rsn srcn inn {input_source}
vten ten 0 {vdig}

* codes 0 to 3, each held 3 us
* A transient steps from each code to the next from the solution before it, so only code 0 is solved
* from scratch. A DC sweep can't do this here: it restarted gmin stepping at most of its points.
vd0 d0 0 pwl(0 0 3u 0 3.001u {vdig} 6u {vdig} 6.001u 0 9u 0 9.001u {vdig})
vd1 d1 0 pwl(0 0 6u 0 6.001u {vdig})

* a few mismatch samples need 1 Gohm shunts, more iterations and stricter pivoting to find their operating point
.option rshunt=1e9 itl1=500 itl2=200 pivtol=1e-15 pivrel=1e-2 noinit

* The levels are read long after each edge has settled, so a loose truncation error only saves time steps.
.option trtol=30

.control
* Deselect the transient operating point, so that a failed operating point stops the run instead of
* starting the codes from wherever a transient left the translators. Skip the direct Newton attempt,
* which fails from scratch in test mode and only costs time.
optran 0 1 1 0 10u 0

* step through the codes
save outp test
tran 10n 12u 0 1u
if $sim_status <> 0
  echo "error: the code sequence did not run to its end"
  quit 1
end

* levels at the end of each code
meas tran out0_v find v(outp) at=2.99u
meas tran out1_v find v(outp) at=5.99u
meas tran out2_v find v(outp) at=8.99u
meas tran out3_v find v(outp) at=11.99u
meas tran test0_v find v(test) at=2.99u
meas tran test1_v find v(test) at=5.99u
meas tran test2_v find v(test) at=8.99u
meas tran test3_v find v(test) at=11.99u

* step errors against the nominal tap ratio of 1/4
let error1 = 100*(4*(test1_v-test0_v)/(out1_v-out0_v) - 1)
let error2 = 100*(4*(test2_v-test1_v)/(out2_v-out1_v) - 1)
let error3 = 100*(4*(test3_v-test2_v)/(out3_v-out2_v) - 1)
let step_error_pct = abs(error1)
if abs(error2) > step_error_pct
  let step_error_pct = abs(error2)
end
if abs(error3) > step_error_pct
  let step_error_pct = abs(error3)
end
let step1_mv = 1e3*(out1_v-out0_v)
let step2_mv = 1e3*(out2_v-out1_v)
let step3_mv = 1e3*(out3_v-out2_v)
print step1_mv step2_mv step3_mv error1 error2 error3
print step_error_pct
.endc
.end
