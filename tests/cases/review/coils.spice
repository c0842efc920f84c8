* Ideal coil stand-ins for the study benches, Q = 10 end to end at 5 GHz
.param w5g = 3.14159265e10

* centre-tapped coil, halves aiding with k = 0.5
.subckt inductor3 LA LC LB SUB w=0 s=0 d=0 nr_r=0 lt=1n
LH1 LA N1 {lt/3}
RH1 N1 LC {w5g*lt/20}
LH2 LC N2 {lt/3}
RH2 N2 LB {w5g*lt/20}
KH LH1 LH2 0.5
.ends inductor3

.subckt inductor2 LA LB SUB w=0 s=0 d=0 nr_r=0 lt=1n
LS LA N1 {lt}
RS N1 LB {w5g*lt/10}
.ends inductor2
