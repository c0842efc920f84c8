reference and stack devices alone at their tt operating point, length moved by 2 nm each way
.lib cornerMOSlv.lib mos_tt
.temp 27

$devices

.control
set num_threads=1
set numdgt=10
op
$probes
.endc
.end
