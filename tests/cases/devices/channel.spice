* Two-block channel for the HBT list
.subckt channel INP INN OUTP OUTN EAM_BIAS VGAIN VPEAK VSHIFT TEST TEN D0 D1 TRST_N TSTART VCC_FE VCC_OUT VDD_DIG GND
xbuf INP INN FOP FON VCC_FE GND input_buffer
xcore FOP FON OUTP OUTN GND bvd_core
.ends channel
