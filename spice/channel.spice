* EAM driver channel
.subckt channel INP INN OUTP OUTN EAM_BIAS VGAIN VPEAK VSHIFT TEST TEN D0 D1 TRST_N TSTART VCC_FE VCC_OUT VDD_DIG GND

* bias
xbias IB_BUF IB_LS IB_VGA IB_BLEED IB_TAIL IB_OUT VCC_FE VCC_OUT GND bias

* front end
xbuf INP INN FOP FON IB_BUF VCC_FE GND input_buffer
xshift FOP FON LSP LSN VSHIFT IB_LS VCC_FE GND level_shifter
xvga LSP LSN VOP VON VGAIN VPEAK IB_VGA IB_BLEED VCC_FE GND vga

* output stage
xcore VOP VON COLP COLN MIDP MIDN CASBP CASBN AUXMIDP AUXMIDN AUXCB EP EN EMID AUXEP AUXEN GND bvd_core
xnet COLP COLN MIDP MIDN CASBP CASBN AUXMIDP AUXMIDN AUXCB EP EN EMID AUXEP AUXEN OUTP OUTN EAM_BIAS IB_TAIL IB_OUT VCC_OUT VCC_FE GND output_network

* production test path
xtest INP INN OUTP TEST TEN D0 D1 TRST_N TSTART VCC_FE VDD_DIG GND test_block

.ends channel
