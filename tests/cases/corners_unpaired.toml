[[corner]]
name = "split"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "low"
