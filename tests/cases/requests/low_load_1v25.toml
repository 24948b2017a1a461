# 1.25 V at 0.2 uA from 0.45 V with two stages, which a pump can meet (the
# second review's case 4). The clock is left to the search within the range
# the accuracy cases cover.
[request]
kit = "sky130"
stages = 2
vin = 0.45
fclk = [1e6, 5e6]
iload = 0.2e-6
cload = 100e-12
vout_min = 1.25
