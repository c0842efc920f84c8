* constant-gm reference for the LNA input device, kit devices only
* Units are repeated as instances rather than m=, so that each one is a draw of its
* own in the kit's mismatch libraries.

.subckt cgm_ref VB VDD VSS

* core, NMOS side (diode and resistor device in the ratio 1 to 8)
XND1 gn gn VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XND2 gn gn VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XNR1 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR2 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR3 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR4 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR5 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR6 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR7 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR8 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR9 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR10 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR11 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR12 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR13 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR14 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR15 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XNR16 gp gn rs VSS sg13_lv_nmos w=10u l=10u ng=1
XRS rs VSS VSS rppd w=4u l=76.1u b=0

* core, PMOS mirror
XPD1 gp gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4
XPD2 gp gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4
XPN1 gn gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4
XPN2 gn gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4

* mirror output into the replica, three times a core branch
XPO1 VB gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4
XPO2 VB gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4
XPO3 VB gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4
XPO4 VB gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4
XPO5 VB gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4
XPO6 VB gp VDD VDD sg13_lv_pmos w=40u l=5u ng=4

* replica of M1 and its cascode
* The replica is four levels of 0.13 um segments in series, each level five 6.67 um fingers,
* drawn when M1 was three instances of 5.9 um fingers; M1 is now one device of 17.8 um
* fingers. A stack of 0.13 um segments keeps the threshold M1 has at that length
* and follows M1 over temperature and process, where one long device did not, at about
* a fifth of M1's current density. M1's rfmode=1 card adds only gate and substrate
* resistors and charge terms to the same DC model, so the replica uses rfmode=0.
* The cascode's gate is on VDD, as M2's is. Its width puts the replica's drain within
* 25 mV of VDS1 at tt, slow_hot and hot_lowres. At the fast corners the drain sits up
* to 0.1 V below VDS1, which raises M1's current by about 2 %.
XRC1 VB VDD rep VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRPA1 rep VB r1 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPA2 rep VB r1 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPA3 rep VB r1 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPA4 rep VB r1 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPA5 rep VB r1 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPB1 r1 VB r2 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPB2 r1 VB r2 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPB3 r1 VB r2 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPB4 r1 VB r2 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPB5 r1 VB r2 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPC1 r2 VB r3 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPC2 r2 VB r3 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPC3 r2 VB r3 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPC4 r2 VB r3 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPC5 r2 VB r3 VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPD1 r3 VB VSS VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPD2 r3 VB VSS VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPD3 r3 VB VSS VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPD4 r3 VB VSS VSS sg13_lv_nmos w=6.67u l=0.13u ng=1
XRPD5 r3 VB VSS VSS sg13_lv_nmos w=6.67u l=0.13u ng=1

* start-up
* XSU1 holds kick high while the core is off, so XSU3 pulls gp down. Once gn
* rises, XSU2 sinks XSU1's microamp and XSU3 is off.
XSU1 kick VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
XSU2 kick gn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XSU3 gp kick VSS VSS sg13_lv_nmos w=1u l=1u ng=1

.ends cgm_ref
