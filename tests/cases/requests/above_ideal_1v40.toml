# 1.40 V from 0.45 V with two stages: at or above (N + 1) x vin = 1.35 V, so it
# must be refused before the search.
[request]
kit = "sky130"
stages = 2
vin = 0.45
fclk = 5e6
iload = 2e-6
cload = 100e-12
vout_min = 1.40
