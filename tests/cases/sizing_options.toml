# A hand-written sizing, neither searched nor simulated, that draws the parts the committed sizing
# leaves out: the gate-on-tap arrangement, a make-up coil, a drain capacitor and an etched coil.
# make netlist and make layout build it as the second sign-off cell, lna_core_options.
# It began as a copy of sizing_good.toml. Lengths are in um, and d is a coil's inner diameter.
# A coil's target_nh is the modified Wheeler formula's value for its geometry and target_q a
# nominal figure; neither is read by the netlist or the layout.

arrangement = "gate on tap"

[m1]
w_um = 60.0
l_um = 0.13
ng = 6

[m2]
w_um = 42.0
l_um = 0.13
ng = 6

# input centre-tapped coil (L3,4), etched; its LBE octagon holds about 34,000 um2
[l34]
target_nh = 2.9
target_q = 12.0
target_k = 0.5
w_um = 5.0
s_um = 2.1
d_um = 90.0
turns = 4
etched = true

# one-turn make-up coil from M2's drain to the output coil
[lm]
target_nh = 0.14
target_q = 8.0
w_um = 5.0
s_um = 2.1
d_um = 60.0
turns = 1

# output centre-tapped coil (L1,2)
[l12]
target_nh = 9.0
target_q = 10.0
target_k = 0.5
w_um = 4.0
s_um = 2.1
d_um = 72.0
turns = 8

# series peaking coil to VDD
[ll]
target_nh = 1.3
target_q = 10.0
w_um = 3.0
s_um = 2.1
d_um = 67.6
turns = 3

# drain capacitor to VSS
[cdrain]
w_um = 6.0
l_um = 6.0

# feedback resistor, rppd (about 1.14 kohm)
[rf]
w_um = 1.0
l_um = 4.4

# gate bias feed, rhigh
[rb]
w_um = 0.5
l_um = 20.0

# gate blocking capacitor, cap_cmim, on the input coil's centre tap
[cb]
w_um = 32.0
l_um = 32.0

# feedback DC block, cap_cmim, on the input coil's far end
[cf]
w_um = 26.0
l_um = 26.0

# output DC block, cap_cmim
[cout]
w_um = 36.0
l_um = 36.0

# undamped bypass MIM, VDD to VSS
[cbyp]
w_um = 20.0
l_um = 20.0

# supply decoupling, cap_cmim repeated, returned to VSS through rdec
[cdec]
w_um = 40.0
l_um = 40.0
count = 4

# damping resistor of the decoupling bank, rppd (about 10 ohm)
[rdec]
w_um = 30.0
l_um = 0.885

# rppd length of the benches' constant-gm reference
[bias]
rs_l_um = 76.1
