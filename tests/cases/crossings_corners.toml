# Two crossings among other tables, for the crossings reader.
include = "signoff/nyala_front.toml"

[[corner]]
name = "ss_bcs_hot"
process = "ss"
vdd = 1.14
temp = 85
res = "bcs"   # low rppd
cap = "bcs"
params = {vdd33 = 3.0}

[[spec]]
name = "gain_ss_bcs_hot"
min = 11.5

[[corner]]
name = "iref_low"
process = "tt"
vdd = 1.2
temp = 27
params = {vdd33 = 3.3, iref = 8.5e-6}
