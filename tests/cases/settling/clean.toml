# Single edges of an inverter, whose output crosses 50 % once, for the bench against the tables.

[[case]]
cell = "inv_4"
corner = "tt"
pin = "A"
edge = "rise"
state = {}
slew_ps = 50
load_ff = 9
output = "Y"

[[case]]
cell = "inv_4"
corner = "tt"
pin = "A"
edge = "fall"
state = {}
slew_ps = 50
load_ff = 9
output = "Y"
