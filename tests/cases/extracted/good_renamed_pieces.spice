*********************************************************
*** lna_core, extracted in RC mode; one piece of a split net keeps its name and the others carry the extractor's (as hespeak.extract writes them)
*********************************************************
.SUBCKT lna_core RFIN RFOUT VB VDD VSS
* input network
XCPAD RFIN__1 VSS cap_cmim w=12.635u l=12.635u
XLPAD RFIN__1 TAPIN VSS inductor2 w=9.55u s=2.1u d=89.01u nr_r=2
XL34 VSS TAPIN NIN VSS inductor3 w=4.8u s=2.1u d=186.87u nr_r=4
XCTAP TAPIN VSS cap_cmim w=3.39u l=3.39u
XCB NIN G1__1 cap_cmim w=65.32u l=65.32u
XRB VB G1__1 VSS rhigh w=0.5u l=20u b=0
* cascode
XM1 D1 G1__2 VSS__1 VSS sg13_lv_nmos w=126.27u l=0.13u ng=6
+ rfmode=1
XM2 D2 VDD__2 _17_P10_nSD VSS sg13_lv_nmos w=79.53u l=0.13u ng=6 rfmode=1
XCDRAIN D2 VSS cap_cmim w=6.645u l=6.645u
* output network
XLM D2 DL12 VSS inductor2 w=9.02u s=2.1u d=172.81u nr_r=1 etched=1
XL12 DL12 TAPOUT NOUT VSS inductor3 w=7.23u s=2.1u d=172.29u nr_r=2
XLL TAPOUT VDD VSS inductor2 w=7.94u s=2.1u d=178.47u nr_r=3
XRF NOUT NRF VSS rppd w=1u l=1.22u b=0
XCF TAPIN NRF cap_cmim w=4.995u l=4.995u
XCOUT NOUT RFOUT cap_cmim w=20.75u l=20.75u
XCDEC1 VDD NDEC cap_cmim w=40u l=40u
XRDEC NDEC VSS VSS rppd w=30u l=2.125u b=0
XCBYP VDD VSS cap_cmim w=16.575u l=16.575u
* parasitic resistance
R1 RFIN RFIN__1 0.412851
R2 G1__1 G1__2 7.93104
R3 VSS VSS__1 0.0871362
R4 D1 _17_P10_nSD 1.20577
R5 VDD VDD__1 0.0514489
R6 VDD__1 VDD__2 0.233017
* parasitic capacitance
C1 RFIN__1 VSS 12.0364f
C2 G1__2 VSS 8.51127f
C3 G1__2 D1 2.30811f
C4 _17_P10_nSD VSS 5.77203f
C5 D2 VSS 14.1092f
C6 VDD__2 _17_P10_nSD 0.915376f
.ENDS lna_core
