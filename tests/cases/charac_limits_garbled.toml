# limits with a corner line that is not key = value
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp 27

[[spec]]
name = "phase_margin"
min = 55
