[[corner]]
name = "fast_low"
process = "ff"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "slow_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
