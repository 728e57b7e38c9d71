# Single edges on the RC extraction at which an output of cmp42_2 or fa_tg_2 crosses 50 %
# again before it settles. CARRY should hold low in the first two states.

# CMP42_2 AT TT
[[case]]
cell = "cmp42_2"
corner = "tt"
pin = "X1"
edge = "rise"
state = {X2 = 1, X3 = 1, X4 = 0, CIN = 0}
slew_ps = 50
load_ff = 4.5
output = "CARRY"

[[case]]
cell = "cmp42_2"
corner = "tt"
pin = "X1"
edge = "rise"
state = {X2 = 1, X3 = 0, X4 = 1, CIN = 0}
slew_ps = 50
load_ff = 4.5
output = "CARRY"

[[case]]
cell = "cmp42_2"
corner = "tt"
pin = "X1"
edge = "rise"
state = {X2 = 1, X3 = 1, X4 = 0, CIN = 0}
slew_ps = 5
load_ff = 0.5
output = "CARRY"

[[case]]
cell = "cmp42_2"
corner = "tt"
pin = "X1"
edge = "rise"
state = {X2 = 1, X3 = 0, X4 = 1, CIN = 0}
slew_ps = 5
load_ff = 0.5
output = "CARRY"

# CMP42_2 AT SS
[[case]]
cell = "cmp42_2"
corner = "ss"
pin = "X1"
edge = "rise"
state = {X2 = 1, X3 = 1, X4 = 0, CIN = 0}
slew_ps = 50
load_ff = 0.5
output = "CARRY"

[[case]]
cell = "cmp42_2"
corner = "ss"
pin = "X1"
edge = "rise"
state = {X2 = 1, X3 = 1, X4 = 0, CIN = 0}
slew_ps = 50
load_ff = 4.5
output = "CARRY"

[[case]]
cell = "cmp42_2"
corner = "ss"
pin = "X1"
edge = "rise"
state = {X2 = 1, X3 = 0, X4 = 1, CIN = 0}
slew_ps = 50
load_ff = 0.5
output = "CARRY"

[[case]]
cell = "cmp42_2"
corner = "ss"
pin = "X1"
edge = "rise"
state = {X2 = 1, X3 = 0, X4 = 1, CIN = 0}
slew_ps = 50
load_ff = 4.5
output = "CARRY"

[[case]]
cell = "cmp42_2"
corner = "ss"
pin = "X1"
edge = "fall"
state = {X2 = 1, X3 = 0, X4 = 0, CIN = 0}
slew_ps = 5
load_ff = 0.5
output = "CARRY"

[[case]]
cell = "cmp42_2"
corner = "ss"
pin = "X1"
edge = "fall"
state = {X2 = 1, X3 = 1, X4 = 1, CIN = 0}
slew_ps = 5
load_ff = 0.5
output = "CARRY"

# FA_TG_2 AT TT
[[case]]
cell = "fa_tg_2"
corner = "tt"
pin = "A"
edge = "fall"
state = {B = 1, CIN = 0}
slew_ps = 500
load_ff = 0.5
output = "COUT"
