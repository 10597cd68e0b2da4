* Channel controls and loads
.param iph=0.01 veam=5 vpeak=1.25 vshift=1.25 acfe=0

* controls
vpk vpeak 0 {vpeak}
vsh vshift 0 {vshift}

* EAM behind the bond wire
* vbond carries the load current that the model's fit reads.
vbond outp bond 0
xbond bond anode 0 lumped_inductor l=0.25n q=50 f0=14g cp=10f
ceam anode eam 80f
ieam eam anode {iph}

* test pin load
rtest test 0 100k
ctest test 0 50p
