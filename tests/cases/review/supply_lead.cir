lna_core S-parameters with a ${lead_nh} nH supply lead, ${dec}, tt, 27 C, 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include coils.spice
.include lna_core.spice

* ports
VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
VP2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

* bias and supply
VBIAS VB 0 dc ${vb}
VSUP VSUP 0 dc 1.2
${lead}
X1 RFIN RFOUT VB VDD 0 lna_core
.temp 27

.control
set num_threads=1
op
let idd = -i(VSUP)
print idd
sp lin 1991 0.1e9 20e9
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
