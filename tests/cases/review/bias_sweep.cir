lna_core gate bias sweep, tt, 27 C, 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include coils.spice
.include lna_core.spice

VSUP VDD 0 dc 1.2
VBIAS VB 0 dc 0.5
RIN RFIN 0 50
ROUT RFOUT 0 50
X1 RFIN RFOUT VB VDD 0 lna_core
.temp 27

.control
set num_threads=1
dc VBIAS 0.3 0.8 0.002
let idd = -i(VSUP)
wrdata bias.txt idd
.endc
.end
