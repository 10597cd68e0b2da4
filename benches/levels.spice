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
vd0 d0 0 0
vd1 d1 0 0

* a few mismatch samples need 1 Gohm shunts, more iterations and stricter pivoting to find their operating point
.option rshunt=1e9 itl1=500 itl2=200 pivtol=1e-15 pivrel=1e-2

.control
op
let high = v(vdd_dig)

* codes 0 to 3 as one sweep, D0 inner
dc vd0 0 $&high $&high vd1 0 $&high $&high
let out = v(outp)
let test = v(test)

* step errors against the nominal tap ratio of 1/4
let error1 = 100*(4*(test[1]-test[0])/(out[1]-out[0]) - 1)
let error2 = 100*(4*(test[2]-test[1])/(out[2]-out[1]) - 1)
let error3 = 100*(4*(test[3]-test[2])/(out[3]-out[2]) - 1)
let step_error_pct = abs(error1)
if abs(error2) > step_error_pct
  let step_error_pct = abs(error2)
end
if abs(error3) > step_error_pct
  let step_error_pct = abs(error3)
end
let step1_mv = 1e3*(out[1]-out[0])
let step2_mv = 1e3*(out[2]-out[1])
let step3_mv = 1e3*(out[3]-out[2])
let test0_v = test[0]
let test1_v = test[1]
let test2_v = test[2]
let test3_v = test[3]
print step1_mv step2_mv step3_mv error1 error2 error3
print test0_v test1_v test2_v test3_v
print step_error_pct
.endc
.end
