# dickson2 with length_um = nan in [stage_capacitor], which build refuses (written by tests/cases/design_cases.py)
# First sizes from the hand calculation (dickson2 first sizes)

name = "dickson2"
kit = "ihp-sg13g2"
stages = 2

# 100 um diodes in 4 fingers of 25 um. Magic extracts every finger as its own
# device, and with 20 fingers of 5 um one extracted transient took 62 s against 5.7 s.
[diode]
finger_width_um = 25.0
length_um = 0.13
fingers = 4
bodies = ["VSS", "VSS", "VSS", "VSS"]

# 1.95 pF, sixteen times the 0.12 pF of the two diodes on each odd node
[stage_capacitor]
width_um = 36.0
length_um = nan

[storage_capacitor]
width_um = 40.0
length_um = 40.0

# 12.3 pF in two units. One 5 pF unit left 27 to 32 mV of ripple after extraction,
# most of it the swing of n3 coupled through D4.
[output_capacitor]
width_um = 64.0
length_um = 64.0
units = 2

# Shunt at VOUT with its gate at 0.6 of VOUT
[limiter]
form = "shunt_vout"

[limiter.device]
finger_width_um = 1.0
length_um = 0.13
fingers = 1

[limiter.upper]
width_um = 0.5
length_um = 50.0
bends = 2

[limiter.lower]
width_um = 0.5
length_um = 45.0
bends = 4
