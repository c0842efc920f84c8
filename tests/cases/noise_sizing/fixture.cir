M1 of the LNA on a lossless L match at ${f0} Hz, rfmode=${rfmode}, tt
.lib cornerMOSlv.lib mos_tt

* port carrying the gate bias, shunt C and series L to the gate (sized below)
VP1 P 0 dc ${vgs} ac 1 portnum 1 z0 ${z0}
CP P 0 1e-21
LS P G 1e-15

* M1 instances, drain held at the bias VDS, drain current out as v(OUT)
${m1}
VD DS D dc 0
VDS DS 0 dc ${vds}
HOUT OUT 0 VD 1

* the same M1 at VDS = 10 mV gives gd0
${m1_triode}
VT DT 0 dc 0.01
EG GT 0 G 0 1
.temp 27

.control
set num_threads=1
op
let gm = ${gm}
let gd0 = ${gd0}
let rg = ${rg}
print gm gd0 rg

* gate impedance, network still negligible
ac lin 1 ${f0} ${f0}
let zgate = v(G) / ls#branch
let rin = real(zgate)
let xin = imag(zgate)
let cgate = -1 / (2*pi*${f0}*xin)
print rin xin cgate

* shunt C sets the source resistance at the gate, series L tunes out the rest
let q = ${q}
let rsource = ${z0} / (1 + q*q)
let cshunt = q / (2*pi*${f0}*${z0})
let lseries = (rsource*q - xin) / (2*pi*${f0})
alter CP = cshunt
alter LS = lseries
print q rsource cshunt lseries

set sqrnoise
noise v(OUT) VP1 lin 1 ${f0} ${f0} 1
wrdata noise.txt inoise_spectrum
.endc
.end
