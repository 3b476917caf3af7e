# limits with a corner that has no temperature
[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
