lna_core rf study bench, ideal-coil stand-ins, constant-gm bias, ${corner}
.lib cornerMOSlv.lib mos_${process}
.lib cornerRES.lib res_${res}
.lib cornerCAP.lib cap_${cap}
.include coils.spice
.include cgm_ref.spice
.include lna_core.spice

* supply and bias
VSUP VDD 0 dc ${vdd}
XREF VB VDD 0 cgm_ref
X1 RFIN RFOUT VB VDD 0 lna_core

* ports
VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 ${z0}
VP2 RFOUT 0 dc 0 ac 1 portnum 2 z0 ${z0}
.temp ${temp}

.control
set num_threads=1
op
let idd = -i(VSUP)
let id1 = ${id1}
let gm1 = ${gm1}
let vds1 = v(x1.d1)
let vdsat1 = ${vdsat1}
print idd id1 gm1 vds1 vdsat1
sp lin ${sp_points} ${sp_start} ${sp_stop}
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
set sqrnoise
noise v(RFOUT) VP1 lin ${noise_points} ${noise_start} ${noise_stop} 1
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
