rppd of the reference alone, mismatch draws at tt
.lib cornerRES.lib res_typ_mismatch
.temp 27

VR top 0 dc 1
XRS top 0 0 rppd w=$width l=$length b=0

* seeded as in bias_mc.cir
.control
set num_threads=1
set numdgt=10
setseed $seed
let samples = $samples
let index = 0
let conductance = vector(samples)
dowhile index < samples
  reset
  op
  let conductance[index] = -i(VR)
  let index = index + 1
end
let average = mean(conductance)
let spread = sqrt(mean((conductance - average)^2) * samples / (samples - 1))
let relative = spread / average
print average relative
.endc
.end
