cgm_ref start-up from the zero-current state and from a supply ramp, corner $corner, $variant
.lib cornerMOSlv.lib mos_$process
.lib cornerRES.lib res_$res
.lib cornerCAP.lib cap_$cap
.include cgm_ref.spice
.temp $temp

VDD vdd 0 dc $vdd pwl(0 0 $ramp $vdd)
XREF vb vdd 0 cgm_ref
VSS vss 0 dc 0
$stack
RLOAD d2 vdd 3

* The .op starts from the core's off state (NMOS gates low, PMOS gates at the
* supply). The transient ramps the supply up from zero, where its initial point is
* the zero-current state.
.nodeset v(vb)=0 v(g1)=0 $nodeset

.control
set num_threads=1
set numdgt=10
op
let i_offset_op = -i(VDD)
print i_offset_op
tran $step $stop
let i_release = -i(VDD)
wrdata release.txt i_release
.endc
.end
