* Lumped inductor
.subckt lumped_inductor a b gnd l=100p q=10 f0=14g cp=5f
* series loss sets Q at f0
l1 a mid {l}
r1 mid b {2*3.14159265*f0*l/q}
* shunt winding capacitance, half at each end
c1 a gnd {cp/2}
c2 b gnd {cp/2}
.ends lumped_inductor
