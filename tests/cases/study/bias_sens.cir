cgm_ref and LNA stack, current of M1 against a 1 mV threshold shift of each device group, tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cgm_ref.spice
.temp 27

VDD vdd 0 dc 1.2
XREF vb vdd 0 cgm_ref
VSS vss 0 dc 0
$stack
RLOAD d2 vdd 3

* Every .op starts from the solved tt operating point, so that a 1 mV shift converges
* in a few Newton steps instead of falling back to gmin or source stepping.
.nodeset $guess

* At ngspice's default reltol of 1e-3 a .op can land 0.2 % off in M1's current, as much
* as a 1 mV shift moves it, so every .op is solved to 1e-6.
.options reltol=1e-6

.control
set num_threads=1
set numdgt=10
op
let i_nominal = $m1_current
print i_nominal
$shifts
.endc
.end
