cgm_ref and LNA stack, mismatch draws at tt, $samples samples
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include cgm_ref.spice
.temp 27

* one sample, with its own supply branch
.subckt sample SUPPLY
VSAMPLE SUPPLY vdd dc 0
XREF vb vdd 0 cgm_ref
VSS vss 0 dc 0
$stack
RLOAD d2 vdd 3
.ends sample

VDD supply 0 dc 1.2
$copies

* A guess for VB and the PMOS gates keeps the first Newton steps from leaving internal
* gate nodes singular, which ngspice would only get past with gmin or source stepping.
.nodeset $guess

* At ngspice's default reltol of 1e-3 a .op can land 0.2 % off in M1's current, so
* every .op is solved to 1e-6.
.options reltol=1e-6

* The runner's .option seed puts the generator back to the job's seed at every reset, so
* a loop of resets would draw one sample over and over. The samples are copies of one
* circuit instead, each drawn once as the netlist is read, and one .op solves them all.
.control
set num_threads=1
let samples = $samples
let current = 0 * vector(samples)
let total = 0 * vector(samples)
let draw = 0 * vector(samples)
let replica = 0 * vector(samples)
op
$probes

* wrdata takes the scale of the current plot, so the samples are copied into a
* plot of their own whose scale is the sample number. The vectors start at zero and
* are made before the .op, so they outlive its plot and a sample left out shows as a repeat.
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
