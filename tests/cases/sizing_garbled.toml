# First-cut sizes of lna_core (IHP SG13G2).
# Lengths are in um. Coil geometry is the kit PCell's, where d is the inner diameter.
# A coil's target_nh is the inductance the geometry was picked for (modified Wheeler
# formula, octagonal coefficients); it is not read by the netlist or the layout.

[m1]
w_um = 60.0
l_um = 0.13
ng = 6

[m2]
w_um = 42.0
l_um = 0.13
ng = 6

# input centre-tapped coil (L3,4)
[l34]
target_nh = 2.9
w_um = 5.0
s_um = 2.1
d_um = 90.0
turns = 4

# output centre-tapped coil (L1,2)
[l12
target_nh = 9.0
w_um = 4.0
s_um = 2.1
d_um = 72.0
turns = 8

# series peaking coil to VDD
[ll]
target_nh = 1.3
w_um = 5.0
s_um = 2.1
d_um = 42.0
turns = 4

# feedback resistor, rppd (about 1.14 kohm)
[rf]
w_um = 1.0
l_um = 4.4

# gate bias feed, rhigh
[rb]
w_um = 0.5
l_um = 20.0

# gate blocking capacitor, cap_cmim
[cb]
w_um = 32.0
l_um = 32.0

# feedback DC block, cap_cmim
[cf]
w_um = 26.0
l_um = 26.0

# output DC block, cap_cmim
[cout]
w_um = 36.0
l_um = 36.0

# supply decoupling, VDD to VSS, cap_cmim repeated
# undamped bypass MIM, VDD to VSS
[cbyp]
w_um = 20.0
l_um = 20.0

[cdec]
w_um = 40.0
l_um = 40.0
count = 2

# rppd length of the benches' constant-gm reference
[bias]
rs_l_um = 76.1
