* Data-mode drive
* sequencer outputs in reset
vten ten 0 0
vd0 d0 0 0
vd1 d1 0 0

* 50 ohm sources at the inputs
rsp srcp inp 50
rsn srcn inn 50
