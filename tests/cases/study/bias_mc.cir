cgm_ref and LNA stack, mismatch draws at tt, seed $seed
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include cgm_ref.spice
.temp 27

VDD vdd 0 dc 1.2
XREF vb vdd 0 cgm_ref
VSS vss 0 dc 0
$stack
RLOAD d2 vdd 3

* A guess for VB and the PMOS gates keeps the first Newton steps from leaving internal
* gate nodes singular, which ngspice would only get past with gmin or source stepping.
.nodeset $guess

* At ngspice's default reltol of 1e-3 a .op can land 0.2 % off in M1's current, so
* every .op is solved to 1e-6.
.options reltol=1e-6

* A set rndseed inside .control comes after the netlist has been read, so setseed
* seeds the generator instead. Each reset reads the netlist again and draws every
* agauss anew. The vectors start at zero, so a sample left out shows as a repeat.
.control
set num_threads=1
setseed $seed
let samples = $samples
let current = 0 * vector(samples)
let total = 0 * vector(samples)
let draw = 0 * vector(samples)
let replica = 0 * vector(samples)
let index = 0
dowhile index < samples
  reset
  op
  let current[index] = $current
  let total[index] = -i(VDD)
  let draw[index] = $draw
  let replica[index] = $replica_draw
  let index = index + 1
end

* wrdata takes the scale of the current plot, so the samples are copied into a
* plot of their own whose scale is the sample number
setplot new
let sample = vector(samples)
setscale sample
let mc_current = current
let mc_total = total
let mc_draw = draw
let mc_replica = replica
set wr_singlescale
wrdata mc.txt mc_current mc_total mc_draw mc_replica
.endc
.end
