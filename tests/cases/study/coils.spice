* Study stand-ins for the kit's coils: ideal inductors with a series resistance that gives
* Q = q end to end at 5 GHz, aluminium's temperature coefficient on it (tnom 27 C), and
* for inductor3 two equal halves coupled with k. No winding or substrate capacitance.
* lt is the inductance end to end. The geometry parameters are the kit's and are ignored.

.subckt inductor2 LA LB SUB w=0 s=0 d=0 nr_r=0 lt=1n q=10
LS LA N1 {lt}
RS N1 LB {3.14159265e10*lt/q} tc1=3.9e-3
.ends inductor2

.subckt inductor3 LA LC LB SUB w=0 s=0 d=0 nr_r=0 lt=1n q=10 k=0.5
LH1 LA N1 {lt/(2*(1+k))}
RH1 N1 LC {1.570796327e10*lt/q} tc1=3.9e-3
LH2 LC N2 {lt/(2*(1+k))}
RH2 N2 LB {1.570796327e10*lt/q} tc1=3.9e-3
KH LH1 LH2 {k}
.ends inductor3
