LNA input stack biased from cgm_ref, corner $corner
.lib cornerMOSlv.lib mos_$process
.lib cornerRES.lib res_$res
.lib cornerCAP.lib cap_$cap
.include cgm_ref.spice
.temp $temp

VDD vdd 0 dc $vdd
VREF vdd vdd_ref dc 0
VSTACK vdd vdd_stack dc 0
XREF vb vdd_ref 0 cgm_ref

* stack as in lna_core with its VSS on ground, output coil replaced by its DC resistance
VSS vss 0 dc 0
$stack
RLOAD d2 vdd_stack 3

* A guess for VB and the PMOS gates keeps the first Newton steps from leaving internal
* gate nodes singular, which ngspice would only get past with gmin or source stepping.
.nodeset $guess

* At ngspice's default reltol of 1e-3 a .op can land 0.2 % off in M1's current, as much
* as a 1 mV shift moves it, so every .op is solved to 1e-6.
.options reltol=1e-6

.control
set num_threads=1
set numdgt=10
op
let i_total = -i(VDD)
let i_reference = i(VREF)
let i_stack = i(VSTACK)
let i_m1 = $m1_current
let g_m1 = $m1_gm
let v_dsat1 = $m1_vdsat
let v_b = v(vb)
let v_g1 = v(g1)
let v_ds1 = v(d1)
let v_replica = v(xref.rep)
let v_kick = v(xref.kick)
let i_core = $core_current
let r_core = v(xref.rs) / i_core
print i_total i_reference i_stack i_m1 g_m1 v_dsat1 v_b v_g1 v_ds1 v_replica v_kick i_core r_core
$probes
.endc
.end
