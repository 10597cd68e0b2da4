* Supplies
vfe vcc_fe 0 dc {vdd} ac {acfe}
vco vcc_out 0 {vcco}
vdg vdd_dig 0 {vdig}
veb eam 0 {veam}
