[[corner]]
name = "ss_bcs_hot"
process = "ss"
vdd 1.14
temp = 85
