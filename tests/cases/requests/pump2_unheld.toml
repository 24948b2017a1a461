# pump2's request with the start-up row held to 20 us at every corner, as the
# specification states it. The start-up study found no sizing that meets it
# at ss beside the efficiency row, so the search is expected to fail and
# write nothing.
[request]
kit = "sky130"
stages = 2
vin = 0.45
fclk = 5e6
iload = 2e-6
cload = 100e-12
vout_min = 0.9
efficiency_min = 45
t90_max = 20
ripple_max = 20
area_max = 25000
parasitics = "extracted"
