* Channel HBTs
* Each entry: instance, role (1 signal path, 2 tail or sink, 0 other), output stage (1) or not (0),
* collector, base, emitter, stripes.
* ground as a named node for the loops
vground ground 0 0

.control
set hbt = ( )
* bias
set hbt = ( $hbt xbias.xq1 0 0 xdut.xbias.ptat_base xdut.xbias.ptat_base ground 1 )
set hbt = ( $hbt xbias.xq2_0 0 0 xdut.xbias.ptat_gate xdut.xbias.ptat_base xdut.xbias.ptat_emitter 1 )
set hbt = ( $hbt xbias.xq2_1 0 0 xdut.xbias.ptat_gate xdut.xbias.ptat_base xdut.xbias.ptat_emitter 1 )
set hbt = ( $hbt xbias.xq2_2 0 0 xdut.xbias.ptat_gate xdut.xbias.ptat_base xdut.xbias.ptat_emitter 1 )
set hbt = ( $hbt xbias.xq2_3 0 0 xdut.xbias.ptat_gate xdut.xbias.ptat_base xdut.xbias.ptat_emitter 1 )
set hbt = ( $hbt xbias.xq2_4 0 0 xdut.xbias.ptat_gate xdut.xbias.ptat_base xdut.xbias.ptat_emitter 1 )
set hbt = ( $hbt xbias.xq2_5 0 0 xdut.xbias.ptat_gate xdut.xbias.ptat_base xdut.xbias.ptat_emitter 1 )
set hbt = ( $hbt xbias.xq2_6 0 0 xdut.xbias.ptat_gate xdut.xbias.ptat_base xdut.xbias.ptat_emitter 1 )
set hbt = ( $hbt xbias.xq2_7 0 0 xdut.xbias.ptat_gate xdut.xbias.ptat_base xdut.xbias.ptat_emitter 1 )
set hbt = ( $hbt xbias.xqcascode 0 0 xdut.xbias.cascode_gate xdut.xbias.ptat_base ground 1 )
set hbt = ( $hbt xbias.xqstartup 0 0 xdut.xbias.startup xdut.xbias.ptat_base ground 1 )
set hbt = ( $hbt xbias.xqctat 0 0 xdut.xbias.ctat_collector xdut.xbias.ctat_base ground 1 )
set hbt = ( $hbt xbias.xqctat_follower 0 0 xdut.xbias.ctat_gate xdut.xbias.ctat_collector xdut.xbias.ctat_base 1 )
set hbt = ( $hbt xbias.xqshift_top 0 0 xdut.xbias.shift_top xdut.xbias.shift_top xdut.xbias.shift_stack 1 )
set hbt = ( $hbt xbias.xqshift_bottom 0 0 xdut.xbias.shift_stack xdut.xbias.shift_stack ground 1 )
set hbt = ( $hbt xbias.xqshift_mirror 0 0 xdut.xbias.shift_mirror xdut.xbias.shift_stack ground 1 )
set hbt = ( $hbt xbias.xqshift_cascode 0 0 xdut.xbias.shift_diode xdut.xbias.shift_top xdut.xbias.shift_mirror 1 )
set hbt = ( $hbt xbias.xqbleed 0 0 xdut.xbias.bleed_top xdut.xbias.bleed_top ground 10 )
set hbt = ( $hbt xbias.xqbleed_mirror 0 0 xdut.xbias.bleed_mirror xdut.xbias.bleed_top ground 10 )
set hbt = ( $hbt xbias.xqbleed_cascode 0 0 xdut.xbias.bleed_diode xdut.xbias.shift_top xdut.xbias.bleed_mirror 10 )
* input buffer
set hbt = ( $hbt xbuf.xqfp 1 0 vcc_fe inp xdut.fop 2 )
set hbt = ( $hbt xbuf.xqfn 1 0 vcc_fe inn xdut.fon 2 )
set hbt = ( $hbt xbuf.xqr 0 0 xdut.ib_buf xdut.ib_buf xdut.xbuf.er 1 )
set hbt = ( $hbt xbuf.xqsp 2 0 xdut.fop xdut.ib_buf xdut.xbuf.esp 2 )
set hbt = ( $hbt xbuf.xqsn 2 0 xdut.fon xdut.ib_buf xdut.xbuf.esn 2 )
* level shifter
set hbt = ( $hbt xshift.xqr 0 0 xdut.ib_ls xdut.ib_ls xdut.xshift.er 1 )
set hbt = ( $hbt xshift.xqmp 2 0 xdut.lsp xdut.ib_ls xdut.xshift.emp 2 )
set hbt = ( $hbt xshift.xqmn 2 0 xdut.lsn xdut.ib_ls xdut.xshift.emn 2 )
set hbt = ( $hbt xshift.xqa1 0 0 xdut.lsp xdut.xshift.ba xdut.xshift.ea 1 )
set hbt = ( $hbt xshift.xqa2 0 0 xdut.lsn xdut.xshift.ba xdut.xshift.ea 1 )
set hbt = ( $hbt xshift.xqb1 0 0 xdut.fop xdut.xshift.bb xdut.xshift.eb 1 )
set hbt = ( $hbt xshift.xqb2 0 0 xdut.fon xdut.xshift.bb xdut.xshift.eb 1 )
set hbt = ( $hbt xshift.xqta 2 0 xdut.xshift.ea xdut.ib_ls xdut.xshift.eta 1 )
set hbt = ( $hbt xshift.xqtb 2 0 xdut.xshift.eb xdut.ib_ls xdut.xshift.etb 1 )
* VGA
set hbt = ( $hbt xvga.xq1 1 0 xdut.von xdut.lsp xdut.xvga.ep 5 )
set hbt = ( $hbt xvga.xq2 1 0 xdut.vop xdut.lsn xdut.xvga.en 5 )
set hbt = ( $hbt xvga.xqtr 0 0 xdut.ib_vga xdut.ib_vga xdut.xvga.etr 1 )
set hbt = ( $hbt xvga.xqtx 0 0 xdut.xvga.tpd xdut.ib_vga xdut.xvga.etx 1 )
set hbt = ( $hbt xvga.xqtd 0 0 xdut.xvga.tbd xdut.xvga.tbd xdut.xvga.etd 1 )
set hbt = ( $hbt xvga.xqtp 2 0 xdut.xvga.ep xdut.xvga.tbd xdut.xvga.etp 10 )
set hbt = ( $hbt xvga.xqtn 2 0 xdut.xvga.en xdut.xvga.tbd xdut.xvga.etn 10 )
set hbt = ( $hbt xvga.xqbr 0 0 xdut.ib_bleed xdut.ib_bleed xdut.xvga.ebr 1 )
set hbt = ( $hbt xvga.xqbx 0 0 xdut.xvga.bpd xdut.ib_bleed xdut.xvga.ebx 1 )
set hbt = ( $hbt xvga.xqbd 0 0 xdut.xvga.bbd xdut.xvga.bbd xdut.xvga.ebd 1 )
set hbt = ( $hbt xvga.xqbp 2 0 xdut.von xdut.xvga.bbd xdut.xvga.ebp 6 )
set hbt = ( $hbt xvga.xqbn 2 0 xdut.vop xdut.xvga.bbd xdut.xvga.ebn 6 )
* output core
set hbt = ( $hbt xcore.xq5a 1 1 xdut.midn xdut.vop xdut.en 9 )
set hbt = ( $hbt xcore.xq5b 1 1 xdut.midn xdut.vop xdut.en 9 )
set hbt = ( $hbt xcore.xq6a 1 1 xdut.midp xdut.von xdut.ep 9 )
set hbt = ( $hbt xcore.xq6b 1 1 xdut.midp xdut.von xdut.ep 9 )
set hbt = ( $hbt xcore.xq7a 1 1 xdut.coln xdut.casbn xdut.midn 9 )
set hbt = ( $hbt xcore.xq7b 1 1 xdut.coln xdut.casbn xdut.midn 9 )
set hbt = ( $hbt xcore.xq8a 1 1 xdut.colp xdut.casbp xdut.midp 9 )
set hbt = ( $hbt xcore.xq8b 1 1 xdut.colp xdut.casbp xdut.midp 9 )
set hbt = ( $hbt xcore.xq9 1 1 xdut.auxmidn xdut.vop xdut.auxen 8 )
set hbt = ( $hbt xcore.xq10 1 1 xdut.auxmidp xdut.von xdut.auxep 8 )
set hbt = ( $hbt xcore.xq11 1 1 xdut.casbn xdut.auxcb xdut.auxmidn 8 )
set hbt = ( $hbt xcore.xq12 1 1 xdut.casbp xdut.auxcb xdut.auxmidp 8 )
set hbt = ( $hbt xcore.xq13a 0 1 xdut.midp xdut.vop xdut.vop 9 )
set hbt = ( $hbt xcore.xq13b 0 1 xdut.midp xdut.vop xdut.vop 9 )
set hbt = ( $hbt xcore.xq14a 0 1 xdut.midn xdut.von xdut.von 9 )
set hbt = ( $hbt xcore.xq14b 0 1 xdut.midn xdut.von xdut.von 9 )
* output network
set hbt = ( $hbt xnet.xqref 0 1 xdut.xnet.tcoll xdut.xnet.tbref xdut.xnet.eref 1 )
set hbt = ( $hbt xnet.xqhelp 0 1 vcc_fe xdut.xnet.tdiode xdut.xnet.tbase 1 )
set hbt = ( $hbt xnet.xqt1a 2 1 xdut.en xdut.xnet.tbias xdut.xnet.et1a 10 )
set hbt = ( $hbt xnet.xqt1b 2 1 xdut.en xdut.xnet.tbias xdut.xnet.et1b 10 )
set hbt = ( $hbt xnet.xqt2a 2 1 xdut.ep xdut.xnet.tbias xdut.xnet.et2a 10 )
set hbt = ( $hbt xnet.xqt2b 2 1 xdut.ep xdut.xnet.tbias xdut.xnet.et2b 10 )
set hbt = ( $hbt xnet.xqta1 2 1 xdut.auxen xdut.xnet.tbias xdut.xnet.eta1 6 )
set hbt = ( $hbt xnet.xqta2 2 1 xdut.auxep xdut.xnet.tbias xdut.xnet.eta2 6 )
.endc
