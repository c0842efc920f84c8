rppd of the reference alone, mismatch draws at tt, $samples samples
.lib cornerRES.lib res_typ_mismatch
.temp 27

* every copy is a draw of its own, each returned to ground through its own probe
VR top 0 dc 1
$copies

.control
set num_threads=1
set numdgt=10
op
let samples = $samples
let conductance = 0 * vector(samples)
$probes
let average = mean(conductance)
let spread = sqrt(mean((conductance - average)^2) * samples / (samples - 1))
let relative = spread / average
print average relative
.endc
.end
