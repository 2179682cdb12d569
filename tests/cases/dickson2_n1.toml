# dickson2 with the shunt at n1
# The sizes of the second landing, trial 16 of the sizer's study dickson2_n1 (Sizer, "Re-sizing
# dickson2"), kept as the test case of the shunt at n1 after the block moved to the driven form.

name = "dickson2"
kit = "ihp-sg13g2"
stages = 2

# 102 um diodes in 4 fingers of 25.5 um, 0.175 um long. Magic extracts every finger as its
# own device, and with 20 fingers of 5 um one extracted transient took 62 s against 5.7 s.
[diode]
finger_width_um = 25.5
length_um = 0.175
fingers = 4
bodies = ["VSS", "VSS", "VSS", "VSS"]

# 2.40 pF, 14.2 times the 0.168 pF of the two diodes on each odd node (tt, zero bias)
[stage_capacitor]
width_um = 39.92
length_um = 39.92

[storage_capacitor]
width_um = 41.0
length_um = 41.0

# 13.6 pF in three units
[output_capacitor]
width_um = 55.0
length_um = 55.0
units = 3

# Shunt at n1 with its gate at 0.354 of VOUT
[limiter]
form = "shunt_n1"

[limiter.device]
finger_width_um = 3.7
length_um = 0.22
fingers = 4

[limiter.upper]
width_um = 0.5
length_um = 47.0
bends = 2

[limiter.lower]
width_um = 0.5
length_um = 15.0
bends = 4
