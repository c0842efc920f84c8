lna_core input device at the study bias, ${corner}
.lib cornerMOSlv.lib mos_${process}
.lib cornerRES.lib res_${res}
.lib cornerCAP.lib cap_${cap}
.include cgm_ref.spice

* M1 under the cascode, gate fed from the reference, small-signal drive on the gate
VSUP VDD 0 dc ${vdd}
XREF VB VDD 0 cgm_ref
RB VB G1 1meg
VG G1 GA dc 0 ac 1
CG GA 0 1
${m1}
XM2 D2 VDD D1 0 sg13_lv_nmos w=${m2_w}u l=${m2_l}u ng=${m2_ng} rfmode=1
VD VDD D2 dc 0
* the same M1 at VDS = 10 mV gives gd0
${m1_triode}
VT VDD_T 0 dc 0.01
EG GT 0 G1 0 1
.temp ${temp}

.control
set num_threads=1
op
let gm1 = ${gm1}
let gd0 = ${gd0}
let vgs1 = v(G1)
let rg1 = ${rg1}
print gm1 gd0 rg1 vgs1
ac lin 1 ${f0} ${f0}
let cgate = abs(imag(i(VG))) / (2*pi*${f0})
print cgate
alter @VG[acmag] = 0
alter @VD[acmag] = 1
ac lin 1 ${f0} ${f0}
let cdrain = abs(imag(i(VD))) / (2*pi*${f0})
print cdrain
.endc
.end
