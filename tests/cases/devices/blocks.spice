* Blocks for the HBT list
.subckt input_buffer INP INN FOP FON VCC_FE GND
xqfp VCC_FE INP FOP GND npn13G2 Nx=4 ; follower
xqsp FOP bias esp GND npn13G2 Nx=2 ; sink
xrsp esp GND GND rppd w=4u l=1u b=0
.ends input_buffer
.subckt bvd_core VOP VON COLP COLN GND
xq5a COLN VOP
+ tail GND npn13G2 Nx=9 ; continued line
xq13a COLP VOP VOP GND npn13G2 ; no Nx
.ends bvd_core
