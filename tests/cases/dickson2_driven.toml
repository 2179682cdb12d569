# dickson2 with a driven shunt at n1
# Hand sizes for the design-file and sizer tests, before any study.

name = "dickson2"
kit = "ihp-sg13g2"
stages = 2

[diode]
finger_width_um = 25.5
length_um = 0.175
fingers = 4
bodies = ["VSS", "VSS", "VSS", "VSS"]

[stage_capacitor]
width_um = 39.92
length_um = 39.92

[storage_capacitor]
width_um = 41.0
length_um = 41.0

[output_capacitor]
width_um = 55.0
length_um = 55.0
units = 3

[limiter]
form = "driven_n1"

[limiter.device]
finger_width_um = 10.0
length_um = 0.22
fingers = 4

[limiter.upper]
width_um = 0.5
length_um = 36.0
bends = 0

[limiter.lower]
width_um = 0.5
length_um = 20.0
bends = 0

[limiter.sense]
finger_width_um = 1.0
length_um = 1.0
fingers = 1

[limiter.sense_load]
width_um = 0.5
length_um = 60.0
bends = 0

[limiter.inverter]
finger_width_um = 2.0
length_um = 0.5
fingers = 1

[limiter.inverter_load]
width_um = 0.5
length_um = 50.0
bends = 2
