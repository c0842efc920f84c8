6 dB pi attenuator between 50 ohm terminations, noise at ${temp} C
VS SRC 0 dc 0 ac 1
RS SRC IN 50
R1 IN 0 ${rshunt}
R2 IN OUT ${rseries}
R3 OUT 0 ${rshunt}
* load noise belongs to the receiver, not to the attenuator
RL OUT 0 50 noisy=0
.temp ${temp}
.control
set num_threads=1
set sqrnoise
noise v(OUT) VS lin 1 5e9 5e9 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise_rs inoise_spectrum
.endc
.end
